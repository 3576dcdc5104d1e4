mostly-null oppoint: device regions and offset terms, follower at DC

* ==============================================================================
* oppoint.sp   Saturation margins and systematic offset
* ==============================================================================

.include benches/follower.spice
vtie      sense    out  0
vvin      vin_src  0    0.8

.control
* ---- offset terms at vin 0.8 V ------------------------------------------------
* reset state, code 100000 with th low: net correction +Iu/2
alter vth dc = 0
alter vfh dc = 0
op
let value = v(vdd)
set supply = "$&value"
let value = v(out) - v(vin)
set off_reset = "$&value"

* code 011111 with th high: net correction -Iu/2
alter vt5 dc = 0
alter vt4 dc = $supply
alter vt3 dc = $supply
alter vt2 dc = $supply
alter vt1 dc = $supply
alter vt0 dc = $supply
alter vth dc = $supply
alter vfh dc = $supply
op
let value = v(out) - v(vin)
set off_low = "$&value"

* code 100001 with th low: one step above the reset code
alter vt5 dc = $supply
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vth dc = 0
alter vfh dc = 0
op
let value = v(out) - v(vin)
set off_step = "$&value"
let offset_reset_mv = 1000 * $off_reset
let systematic_mv = 500 * ($off_reset + $off_low)
let quarter_step_mv = 500 * ($off_reset - $off_low)
let lsb_mv = 1000 * ($off_step - $off_reset)
print offset_reset_mv systematic_mv quarter_step_mv lsb_mv

* ---- saturation margins at vin 0.7 V and 0.9 V, normal mode --------------------
alter vt0 dc = 0
alter vth dc = $supply
alter vfh dc = $supply
foreach level 0.7 0.9
  alter vvin dc = $level
  op
  echo "vin = $level"
  let margin_m1 = abs(@n.xcore.xota.xm1.nsg13_lv_nmos[vds]) - abs(@n.xcore.xota.xm1.nsg13_lv_nmos[vdss])
  let margin_m2 = abs(@n.xcore.xota.xm2.nsg13_lv_nmos[vds]) - abs(@n.xcore.xota.xm2.nsg13_lv_nmos[vdss])
  let margin_m5 = abs(@n.xcore.xota.xm5.nsg13_lv_nmos[vds]) - abs(@n.xcore.xota.xm5.nsg13_lv_nmos[vdss])
  let margin_m7 = abs(@n.xcore.xota.xm7.nsg13_lv_nmos[vds]) - abs(@n.xcore.xota.xm7.nsg13_lv_nmos[vdss])
  let margin_m3 = abs(@n.xcore.xota.xm3.nsg13_lv_pmos[vds]) - abs(@n.xcore.xota.xm3.nsg13_lv_pmos[vdss])
  let margin_m4 = abs(@n.xcore.xota.xm4.nsg13_lv_pmos[vds]) - abs(@n.xcore.xota.xm4.nsg13_lv_pmos[vdss])
  let margin_m6 = abs(@n.xcore.xota.xm6.nsg13_lv_pmos[vds]) - abs(@n.xcore.xota.xm6.nsg13_lv_pmos[vdss])
  let margin_md = abs(@n.xcore.xbias.xmd.nsg13_lv_nmos[vds]) - abs(@n.xcore.xbias.xmd.nsg13_lv_nmos[vdss])
  let margin_mbr = abs(@n.xcore.xbias.xmbr.nsg13_lv_nmos[vds]) - abs(@n.xcore.xbias.xmbr.nsg13_lv_nmos[vdss])
  let margin_mdac = abs(@n.xcore.xbias.xmdac.nsg13_lv_nmos[vds]) - abs(@n.xcore.xbias.xmdac.nsg13_lv_nmos[vdss])
  let margin_mpd = abs(@n.xcore.xbias.xmpd.nsg13_lv_pmos[vds]) - abs(@n.xcore.xbias.xmpd.nsg13_lv_pmos[vdss])
  let margin_mpm = abs(@n.xcore.xbias.xmpm.nsg13_lv_pmos[vds]) - abs(@n.xcore.xbias.xmpm.nsg13_lv_pmos[vdss])
  let margin_u5_0 = abs(@n.xcore.xtrim.xu5_0.nsg13_lv_nmos[vds]) - abs(@n.xcore.xtrim.xu5_0.nsg13_lv_nmos[vdss])
  let margin_u0_0 = abs(@n.xcore.xtrim.xu0_0.nsg13_lv_nmos[vds]) - abs(@n.xcore.xtrim.xu0_0.nsg13_lv_nmos[vdss])
  let margin_cas5 = abs(@n.xcore.xtrim.xcas5.nsg13_lv_nmos[vds]) - abs(@n.xcore.xtrim.xcas5.nsg13_lv_nmos[vdss])
  let margin_cas4 = abs(@n.xcore.xtrim.xcas4.nsg13_lv_nmos[vds]) - abs(@n.xcore.xtrim.xcas4.nsg13_lv_nmos[vdss])
  let margin_cas3 = abs(@n.xcore.xtrim.xcas3.nsg13_lv_nmos[vds]) - abs(@n.xcore.xtrim.xcas3.nsg13_lv_nmos[vdss])
  let margin_cas2 = abs(@n.xcore.xtrim.xcas2.nsg13_lv_nmos[vds]) - abs(@n.xcore.xtrim.xcas2.nsg13_lv_nmos[vdss])
  let margin_cas1 = abs(@n.xcore.xtrim.xcas1.nsg13_lv_nmos[vds]) - abs(@n.xcore.xtrim.xcas1.nsg13_lv_nmos[vdss])
  let margin_cas0 = abs(@n.xcore.xtrim.xcas0.nsg13_lv_nmos[vds]) - abs(@n.xcore.xtrim.xcas0.nsg13_lv_nmos[vdss])
  let margin_cash = abs(@n.xcore.xtrim.xcash.nsg13_lv_nmos[vds]) - abs(@n.xcore.xtrim.xcash.nsg13_lv_nmos[vdss])
  let margin_knee = abs(@n.xcore.xtrim.xknee.nsg13_lv_nmos[vds]) - abs(@n.xcore.xtrim.xknee.nsg13_lv_nmos[vdss])
  print margin_m1 margin_m2 margin_m5 margin_m7 margin_m3 margin_m4 margin_m6 margin_md margin_mbr margin_mdac margin_mpd margin_mpm margin_u5_0 margin_u0_0 margin_cas5 margin_cas4 margin_cas3 margin_cas2 margin_cas1 margin_cas0 margin_cash margin_knee
  print v(out) v(xcore.trimp) v(xcore.trimn) v(xcore.xota.tail)
end
.endc

.end
