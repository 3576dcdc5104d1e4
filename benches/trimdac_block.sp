mostly-null trimdac_block: bit currents, linearity, output conductance and saturation margins of the trim DAC

* ==============================================================================
* trimdac_block.sp   Trim DAC on the bias block, trim nodes held
* ==============================================================================

.include ip/bias.spice

* ---- supply and bias block ---------------------------------------------------
vsupply   vdd    0      {vdd}
iref_src  vdd    iref   10u
xbias     vdd 0 iref vbn vbdac  bias
cw_vbdac  vbdac  0      20f

* ---- block -------------------------------------------------------------------
vt0       t0     0      0
vt1       t1     0      0
vt2       t2     0      0
vt3       t3     0      0
vt4       t4     0      0
vt5       t5     0      0
vth       th     0      0
vtrimp    trimp  0      {vdd - 0.4}
vtrimn    trimn  0      {vdd - 0.4}  ac 1
xdut      vdd 0 vbdac t0 t1 t2 t3 t4 t5 th trimp trimn  trimdac

* ---- saturation replicas -----------------------------------------------------
* Each replica copies the terminal voltages of one array device, so its saturation
* voltage is read from the bench and the figure holds on the extracted netlist,
* whose devices are renamed. The half unit is two unit fingers in series and is
* judged as the one 0.3u x 80u device that it forms.
.subckt unitcopy sink vbdac
esink     d      0      sink   0  1
xunit     d      vbdac  0      0  sg13_lv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends unitcopy

.subckt halfcopy sink vbdac
esink     d      0      sink   0  1
xunit     d      vbdac  0      0  sg13_lv_nmos w=0.3u l=80u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends halfcopy

.subckt cascodecopy steer vcas sink
esteer    d      0      steer  0  1
evcas     g      0      vcas   0  1
esink     s      0      sink   0  1
xcascode  d      g      s      0  sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends cascodecopy

.subckt halfcascodecopy steer vcas sink
esteer    d      0      steer  0  1
evcas     g      0      vcas   0  1
esink     s      0      sink   0  1
xcascode  d      g      s      0  sg13_lv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends halfcascodecopy

xu0       xdut.sink0  vbdac  unitcopy
xu1       xdut.sink1  vbdac  unitcopy
xu2       xdut.sink2  vbdac  unitcopy
xu3       xdut.sink3  vbdac  unitcopy
xu4       xdut.sink4  vbdac  unitcopy
xu5       xdut.sink5  vbdac  unitcopy
xuh       xdut.sinkh  vbdac  halfcopy
xc0       xdut.steer0 xdut.vcas xdut.sink0  cascodecopy
xc1       xdut.steer1 xdut.vcas xdut.sink1  cascodecopy
xc2       xdut.steer2 xdut.vcas xdut.sink2  cascodecopy
xc3       xdut.steer3 xdut.vcas xdut.sink3  cascodecopy
xc4       xdut.steer4 xdut.vcas xdut.sink4  cascodecopy
xc5       xdut.steer5 xdut.vcas xdut.sink5  cascodecopy
xch       xdut.steerh xdut.vcas xdut.sinkh  halfcascodecopy

.control
* Vectors that outlive each analysis are kept in the const plot, and values
* cross from an analysis to it through variables.
op
let value = v(vdd)
set supply = "$&value"

* ---- codes 0 to 63 as bit patterns -------------------------------------------
setplot const
let code = vector(64)
let weight = 2 ^ vector(6)
let bits = vector(6)

* The trim nodes sit at vdd less the mirror's VSG, 0.27 V to 0.49 V over the
* corners and crossings (oppoint, vin 0.7 V to 0.9 V), so the levels follow the
* supply over that range. The lowest comes first, where the units and cascodes
* have least headroom. Nothing lower is run because the buffer never puts its
* trim nodes there, and at ss, 125 C the saturated steering switches would
* then hold the cascodes in triode.
foreach drop 0.49 0.38 0.27
  let value = $supply - $drop
  set level = "$&value"
  alter vtrimp dc = $level
  alter vtrimn dc = $level
  echo "level = $level"

  * bit currents into trimn, each against code 000000
  op
  let value = -i(vtrimn)
  set zero = "$&value"
  foreach k 0 1 2 3 4 5
    alter vt$k dc = $supply
    op
    let value = 1e9 * (-i(vtrimn) - $zero)
    set current = "$&value"
    setplot const
    let bits[$k] = $current
    alter vt$k dc = 0
  end
  alter vth dc = $supply
  op
  let value = 1e9 * (-i(vtrimn) - $zero)
  set current = "$&value"
  alter vth dc = 0

  * The ideal unit is the mean of the array's 63 units in the same draw, so the
  * bit errors hold the units' spread about their mean and no gain error. The
  * bias block stays out of the reference, because it may be simulated from its
  * extracted layout, where its devices are renamed.
  setplot const
  let half_na = $current
  let iu_na = 6 * mean(bits) / 63
  let ideal = weight * iu_na
  let bit0_na = bits[0]
  let bit1_na = bits[1]
  let bit2_na = bits[2]
  let bit3_na = bits[3]
  let bit4_na = bits[4]
  let bit5_na = bits[5]
  let error = 100 * (bits / ideal - 1)
  let bit0_error_pct = error[0]
  let bit1_error_pct = error[1]
  let bit2_error_pct = error[2]
  let bit3_error_pct = error[3]
  let bit4_error_pct = error[4]
  let bit5_error_pct = error[5]
  let half_error_pct = 100 * (half_na / (iu_na / 2) - 1)
  print iu_na
  print bit0_na bit1_na bit2_na bit3_na bit4_na bit5_na half_na
  print bit0_error_pct bit1_error_pct bit2_error_pct bit3_error_pct bit4_error_pct bit5_error_pct half_error_pct

  * linearity over the 64 codes from the bit currents, end-point LSB
  let total = 0 * code
  foreach k 0 1 2 3 4 5
    let total = total + bits[$k] * (floor(code / weight[$k]) - 2 * floor(code / (2 * weight[$k])))
  end
  let lsb_na = total[63] / 63
  let dnl = (total[1,63] - total[0,62]) / lsb_na - 1
  let inl = total / lsb_na - code
  let dnl_lsb = vecmax(abs(dnl))
  let inl_lsb = vecmax(abs(inl))
  print lsb_na dnl_lsb inl_lsb

  * saturation margins and output conductance, every bit steered to trimn
  foreach k 0 1 2 3 4 5 h
    alter vt$k dc = $supply
  end
  op
  let unit = vector(7)
  let unit[0] = v(xdut.sink0) - @n.xu0.xunit.nsg13_lv_nmos[vdss]
  let unit[1] = v(xdut.sink1) - @n.xu1.xunit.nsg13_lv_nmos[vdss]
  let unit[2] = v(xdut.sink2) - @n.xu2.xunit.nsg13_lv_nmos[vdss]
  let unit[3] = v(xdut.sink3) - @n.xu3.xunit.nsg13_lv_nmos[vdss]
  let unit[4] = v(xdut.sink4) - @n.xu4.xunit.nsg13_lv_nmos[vdss]
  let unit[5] = v(xdut.sink5) - @n.xu5.xunit.nsg13_lv_nmos[vdss]
  let unit[6] = v(xdut.sinkh) - @n.xuh.xunit.nsg13_lv_nmos[vdss]
  let cascode = vector(7)
  let cascode[0] = v(xdut.steer0) - v(xdut.sink0) - @n.xc0.xcascode.nsg13_lv_nmos[vdss]
  let cascode[1] = v(xdut.steer1) - v(xdut.sink1) - @n.xc1.xcascode.nsg13_lv_nmos[vdss]
  let cascode[2] = v(xdut.steer2) - v(xdut.sink2) - @n.xc2.xcascode.nsg13_lv_nmos[vdss]
  let cascode[3] = v(xdut.steer3) - v(xdut.sink3) - @n.xc3.xcascode.nsg13_lv_nmos[vdss]
  let cascode[4] = v(xdut.steer4) - v(xdut.sink4) - @n.xc4.xcascode.nsg13_lv_nmos[vdss]
  let cascode[5] = v(xdut.steer5) - v(xdut.sink5) - @n.xc5.xcascode.nsg13_lv_nmos[vdss]
  let cascode[6] = v(xdut.steerh) - v(xdut.sinkh) - @n.xch.xcascode.nsg13_lv_nmos[vdss]
  let margin_unit_mv = 1000 * vecmin(unit)
  let margin_cascode_mv = 1000 * vecmin(cascode)
  let sink_mv = 1000 * v(xdut.sink5)
  let vcas_mv = 1000 * v(xdut.vcas)
  print margin_unit_mv margin_cascode_mv sink_mv vcas_mv
  ac lin 1 1 1
  let gout_ns = 1e9 * real(-i(vtrimn))
  print gout_ns
  foreach k 0 1 2 3 4 5 h
    alter vt$k dc = 0
  end
end
.endc

.end
