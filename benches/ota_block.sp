mostly-null ota_block: OTA with its neighbours, open loop with 2 pF, device margins

* ==============================================================================
* ota_block.sp   OTA open-loop gain, phase and saturation margins
* ==============================================================================

* The OTA's neighbours are the project's own blocks, wired as in the core with
* the core's route loads.
.include ip/bias.spice
.include ip/trimdac.spice
.include ip/tgate.spice
.include ip/latch.spice
.include ip/chopper.spice
.include ip/chopper_trim.spice

* ---- supply, reference and inputs --------------------------------------------
vsupply   vdd      0        {vdd}
iref_src  vdd      iref     10u
vvin      vin_src  0        0.8
rvin      vin_src  inp      1k
vvcm      vcm_src  0        0.8
rvcm      vcm_src  vcm      1k

* ---- normal mode: code 100000, th high, S_fb closed, latch idle, phase 0 -----
vt5       t5       0        {vdd}
vt4       t4       0        0
vt3       t3       0        0
vt2       t2       0        0
vt1       t1       0        0
vt0       t0       0        0
vth       th       0        {vdd}
vclose    close_fb 0        {vdd}
vfire     fire     0        0
vphase    phase    0        0

* ---- blocks ------------------------------------------------------------------
xbias     vdd 0 iref vbn vbdac                                  bias
xch1      vdd 0 inp inn pair_p pair_n phase                     chopper
xdut      vdd 0 pair_p pair_n out vbn trimp trimn mirror drive  ota
xch2      vdd 0 trimp trimn mirror drive phase                  chopper_trim
xtrim     vdd 0 vbdac t0 t1 t2 t3 t4 t5 th trimp trimn          trimdac
xs_fb     vdd 0 sense inn close_fb                              tgate
xlatch    vdd 0 out vcm fire comp                               latch
cload     out      0        2p
ccomp     comp     0        5f

* ---- route loads, as in the core ---------------------------------------------
cw_trimp  trimp    0        15f
cw_trimn  trimn    0        15f
cw_mirror mirror   0        5f
cw_drive  drive    0        5f
cw_inn    inn      0        10f
cw_inp    inp      0        10f
cw_pairp  pair_p   0        3f
cw_pairn  pair_n   0        3f
cw_sense  sense    0        20f
cw_out    out      0        15f
cw_vcm    vcm      0        20f
cw_vbn    vbn      0        15f
cw_vbdac  vbdac    0        20f

* ---- loop break: 1 GH holds the DC point, 1 F brings the AC stimulus ---------
lbreak    out      sense    1g
cstimulus sense    stimulus 1
vstimulus stimulus 0        dc 0 ac 1

.control
set filetype = binary
foreach level 0.7 0.8 0.9
  alter vvin dc = $level
  op

  * ---- saturation margins, VDS - VDSsat ----
  let margin_m1 = abs(@n.xdut.xm1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm1.nsg13_lv_nmos[vdss])
  let margin_m2 = abs(@n.xdut.xm2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm2.nsg13_lv_nmos[vdss])
  let margin_m3 = abs(@n.xdut.xm3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm3.nsg13_lv_pmos[vdss])
  let margin_m4 = abs(@n.xdut.xm4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm4.nsg13_lv_pmos[vdss])
  let margin_m5 = abs(@n.xdut.xm5.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm5.nsg13_lv_nmos[vdss])
  let margin_m6 = abs(@n.xdut.xm6.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm6.nsg13_lv_pmos[vdss])
  let margin_m7 = abs(@n.xdut.xm7.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm7.nsg13_lv_nmos[vdss])
  let gm6 = @n.xdut.xm6.nsg13_lv_pmos[gm]
  let idd = -i(vsupply)
  write margin_$level margin_m1 margin_m2 margin_m3 margin_m4 margin_m5 margin_m6 margin_m7 gm6 idd

  * ---- open loop ----
  ac dec 40 0.1 10g
  write open_$level v(out) v(sense)
end

.endc

.end
