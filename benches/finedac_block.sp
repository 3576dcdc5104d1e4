mostly-null finedac_block: bit steps, linearity, margins and edge charge of the fine trim DAC (schematic)

* ==============================================================================
* finedac_block.sp   Fine and coarse DAC on the bias block
* ==============================================================================

.include ip/bias.spice
.include ip/trimdac.spice
.include ip/finedac.spice

* ---- supply and bias block ---------------------------------------------------
vsupply   vdd    0      {vdd}
iref_src  vdd    iref   10u
xbias     vdd 0 iref vbn vbdac  bias
cw_vbdac  vbdac  0      20f

* ---- coarse DAC, bit 0 is the reference ----------------------------------------
vt0       t0     0      0
xcoarse   vdd 0 vbdac t0 0 0 0 0 0 0 trimp trimn  trimdac

* ---- block ---------------------------------------------------------------------
vf0       f0     0      0
vf1       f1     0      0
vf2       f2     0      0
vf3       f3     0      0
vf4       f4     0      0
vf5       f5     0      0
vfh       fh     0      0
vtrimp    trimp  0      {vdd - 0.45}
vtrimn    trimn  0      {vdd - 0.45}
xdut      vdd 0 vbdac f0 f1 f2 f3 f4 f5 fh trimp trimn  finedac

* ---- saturation replicas -----------------------------------------------------
* Each replica copies the terminal voltages of one device, so the margin is read
* from the bench and holds on a netlist whose devices are renamed. Sizes follow
* the block. The ladder's MSB leg ends in xl5b, which pinches off at t5 and is
* the source's cascode, and the LSB leg in xl0b, which has the least headroom.
.param unit_w = 1u  unit_l = 20u  source_w = 2u  source_l = 16u
.param mirror_w = 1u  mirror_l = 5u   bias_w = 1u  bias_l = 5u

.subckt ncopy drain gate source  w=1u l=1u
edrain    d      0      drain   0  1
egate     g      0      gate    0  1
esource   s      0      source  0  1
xdevice   d      g      s       0  sg13_lv_nmos w={w} l={l} as={0.34u*w} ad={0.34u*w} ps={2*w+0.68u} pd={2*w+0.68u}
.ends ncopy

.subckt pcopy drain gate supply  w=1u l=1u
edrain    d      0      drain   0  1
egate     g      0      gate    0  1
esupply   s      0      supply  0  1
xdevice   d      g      s       s  sg13_lv_pmos w={w} l={l} as={0.34u*w} ad={0.34u*w} ps={2*w+0.68u} pd={2*w+0.68u}
.ends pcopy

xfinger   xdut.pref  vbdac      0          ncopy  w=0.3u       l=40u
xsource   xdut.n5    xdut.nref  0          ncopy  w={source_w} l={source_l}
xcascode  xdut.t5    xdut.vlad  xdut.m5    ncopy  w={unit_w}   l={unit_l}
xlsb      xdut.t0    xdut.vlad  xdut.m0    ncopy  w={unit_w}   l={unit_l}
xmirror   xdut.nref  xdut.pref  vdd        pcopy  w={mirror_w} l={mirror_l}
xbiasp    xdut.vlad  xdut.pref  vdd        pcopy  w={bias_w}   l={bias_l}

.control
op
let value = v(vdd)
set supply = "$&value"

setplot const
let code = vector(64)
let weight = 2 ^ vector(6)
let bits = vector(6)

* ---- charge per gate edge ------------------------------------------------------
* All seven gates rise together (code 0 to 63 and the half cell), as a phase edge
* moves them with the fine code at either end. The charge is what flows into
* each trim node beyond its settled current before and after the edge.
alter vf0 pulse = ( 0 $supply 10n 1n 1n 1 2 )
alter vf1 pulse = ( 0 $supply 10n 1n 1n 1 2 )
alter vf2 pulse = ( 0 $supply 10n 1n 1n 1 2 )
alter vf3 pulse = ( 0 $supply 10n 1n 1n 1 2 )
alter vf4 pulse = ( 0 $supply 10n 1n 1n 1 2 )
alter vf5 pulse = ( 0 $supply 10n 1n 1n 1 2 )
alter vfh pulse = ( 0 $supply 10n 1n 1n 1 2 )
tran 20p 60n
meas tran ip_before avg i(vtrimp) from=2n to=9n
meas tran in_before avg i(vtrimn) from=2n to=9n
meas tran ip_after avg i(vtrimp) from=50n to=60n
meas tran in_after avg i(vtrimn) from=50n to=60n
meas tran qp_total integ i(vtrimp) from=5n to=50n
meas tran qn_total integ i(vtrimn) from=5n to=50n
let q_trimp_fc = 1e15 * (qp_total - ip_before * 5.5n - ip_after * 39.5n)
let q_trimn_fc = 1e15 * (qn_total - in_before * 5.5n - in_after * 39.5n)
print q_trimp_fc q_trimn_fc
setplot const
alter vf0 dc = 0
alter vf1 dc = 0
alter vf2 dc = 0
alter vf3 dc = 0
alter vf4 dc = 0
alter vf5 dc = 0
alter vfh dc = 0

* ---- static figures at three trim levels -------------------------------------
* The trim nodes sit 0.40 V to 0.55 V below the supply in the buffer, and within
* a few mV of each other. The lowest level comes first, where the headroom of
* the source and the ladder is least.
foreach drop 0.55 0.45 0.40
  let value = $supply - $drop
  set level = "$&value"
  alter vtrimp dc = $level
  alter vtrimn dc = $level
  echo "level = $level"

  * coarse bit 0, the unit current Iu
  op
  let value = -i(vtrimn)
  set zero = "$&value"
  alter vt0 dc = $supply
  op
  let value = 1e9 * (-i(vtrimn) - $zero)
  set unit = "$&value"
  alter vt0 dc = 0

  * fine bit steps into trimn, each against code 0
  foreach k 0 1 2 3 4 5
    alter vf$k dc = $supply
    op
    let value = 1e9 * (-i(vtrimn) - $zero)
    set current = "$&value"
    setplot const
    let bits[$k] = $current
    alter vf$k dc = 0
  end
  alter vfh dc = $supply
  op
  let value = 1e9 * (-i(vtrimn) - $zero)
  set current = "$&value"
  alter vfh dc = 0

  * linearity over the 64 codes, end-point LSB of the array itself
  setplot const
  let iu_na = $unit
  let half_na = $current
  let total = 0 * code
  foreach k 0 1 2 3 4 5
    let total = total + bits[$k] * (floor(code / weight[$k]) - 2 * floor(code / (2 * weight[$k])))
  end
  let lsb_na = total[63] / 63
  let lsb_ratio = lsb_na / (iu_na / 16)
  let step = bits / lsb_na
  let bit0_lsb = step[0]
  let bit1_lsb = step[1]
  let bit2_lsb = step[2]
  let bit3_lsb = step[3]
  let bit4_lsb = step[4]
  let bit5_lsb = step[5]
  let half_lsb = half_na / lsb_na
  let dnl = (total[1,63] - total[0,62]) / lsb_na - 1
  let dnl_lsb = vecmax(abs(dnl))
  print iu_na lsb_na lsb_ratio
  print bit0_lsb bit1_lsb bit2_lsb bit3_lsb bit4_lsb bit5_lsb half_lsb dnl_lsb

  * saturation margins and switch drop with every bit on trimn
  foreach k 0 1 2 3 4 5 h
    alter vf$k dc = $supply
  end
  op
  let source_margin_mv = 1000 * (v(xdut.n5) - @n.xsource.xdevice.nsg13_lv_nmos[vdss])
  let finger_margin_mv = 1000 * (v(xdut.pref) - @n.xfinger.xdevice.nsg13_lv_nmos[vdss])
  let cascode_margin_mv = 1000 * (v(xdut.t5) - v(xdut.m5) - @n.xcascode.xdevice.nsg13_lv_nmos[vdss])
  let lsb_leg_margin_mv = 1000 * (v(xdut.t0) - v(xdut.m0) - @n.xlsb.xdevice.nsg13_lv_nmos[vdss])
  let mirror_margin_mv = 1000 * (v(vdd) - v(xdut.nref) - abs(@n.xmirror.xdevice.nsg13_lv_pmos[vdss]))
  let bias_margin_mv = 1000 * (v(vdd) - v(xdut.vlad) - abs(@n.xbiasp.xdevice.nsg13_lv_pmos[vdss]))
  let switch_drop_mv = 1000 * (v(trimn) - v(xdut.t5))
  foreach k 4 3 2 1 0 h
    let drop = 1000 * (v(trimn) - v(xdut.t$k))
    if drop > switch_drop_mv
      let switch_drop_mv = drop
    end
  end
  let n5_mv = 1000 * v(xdut.n5)
  let knee_mv = 1000 * v(xdut.knee)
  let vlad_mv = 1000 * v(xdut.vlad)
  print source_margin_mv finger_margin_mv cascode_margin_mv lsb_leg_margin_mv
  print mirror_margin_mv bias_margin_mv switch_drop_mv n5_mv knee_mv vlad_mv
  foreach k 0 1 2 3 4 5 h
    alter vf$k dc = 0
  end
end
.endc

.end
