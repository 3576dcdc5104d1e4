mostly-null bias_block: DAC branch and current of the bias block on its loads

* ==============================================================================
* bias_block.sp   Bias block alone, OTA and DAC gates as loads
* ==============================================================================

* ---- supplies and reference --------------------------------------------------
* The reference has its own supply, so vsupply carries the block's branches only.
vsupply   vdd      0      {vdd}
vrefsup   vref     0      {vdd}
iref_src  vref     iref   10u
xdut      vdd 0 iref vbn vbdac  bias

* ---- vbn: OTA tail and M7 ----------------------------------------------------
vtail     tail     0      0.3
vout      out      0      0.8
xm5       tail     vbn    0      0  sg13_lv_nmos w=160u  l=12u  ng=40  as=31.6p  ad=30.4p  ps=183.8u pd=175.2u
xm7       out      vbn    0      0  sg13_lv_nmos w=320u  l=12u  ng=80  as=62p    ad=60.8p  ps=359u   pd=350.4u
cw_vbn    vbn      0      15f

* ---- vbdac: the trim DAC's 63 unit fingers and its half unit ------------------
* Unit drains are held at the cascode sources' level. The half unit is two
* fingers in series, as in the DAC.
vsink     sink     0      0.3
vsinkh    sinkh    0      0.3
xunits    sink     vbdac  0      0  sg13_lv_nmos w=18.9u l=40u  ng=63  as=6.426p ad=6.426p ps=80.64u pd=80.64u
xhalf1    sinkh    vbdac  stackh 0  sg13_lv_nmos w=0.3u  l=40u         as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xhalf0    stackh   vbdac  0      0  sg13_lv_nmos w=0.3u  l=40u         as=0.102p ad=0.102p ps=1.28u  pd=1.28u
cw_vbdac  vbdac    0      20f

.control
op
let unit_na = -1e9 * i(vsink) / 63
let half_na = -1e9 * i(vsinkh)
let dac_branch_ua = 64 * unit_na / 1000
let reference_ua = -1e6 * i(vrefsup)
let bias_current_ua = -1e6 * (i(vsupply) + i(vrefsup))
let branch_ratio = dac_branch_ua / reference_ua
let vbn_mv = 1000 * v(vbn)
let vbdac_mv = 1000 * v(vbdac)
let pbd_mv = 1000 * v(xdut.pbd)
echo "unit_na = $&unit_na"
echo "half_na = $&half_na"
echo "dac_branch_ua = $&dac_branch_ua"
echo "branch_ratio = $&branch_ratio"
echo "bias_current_ua = $&bias_current_ua"
echo "vbn_mv = $&vbn_mv"
echo "vbdac_mv = $&vbdac_mv"
echo "pbd_mv = $&pbd_mv"
.endc

.end
