mostly-null ota_block: OTA and bias alone, open loop with 2 pF, device margins

* ==============================================================================
* ota_block.sp   OTA open-loop gain, phase and saturation margins
* ==============================================================================

vsupply   vdd      0        {vdd}
iref_src  vdd      iref     10u

xbias     vdd 0 iref vbn vbdac                   bias
xdut      vdd 0 inp inn out vbn trimp trimn      ota
cload     out      0        2p

* ---- trim DAC at its normal-mode code ------------------------------------------
* Code 100000 with th high puts 31 units on trimp and 32.5 on trimn. The unit is
* Ibranch/64 of the bias block (about 74 nA at tt). The capacitors stand for the
* switch drains and the DAC rail.
itrimp    trimp    0        2.3u
itrimn    trimn    0        2.4u
cdacp     trimp    0        10f
cdacn     trimn    0        10f

* ---- input through the bench source impedance ---------------------------------
vvin      vin_src  0        0.8
rvin      vin_src  inp      1k

* ---- loop break: 1 GH holds the DC point, 1 F brings the AC drive ------------
* The 1.5 kOhm resistor stands for S_fb at slow, 1.08 V.
lbreak    out      sense    1g
cdrive    sense    drive    1
vdrive    drive    0        dc 0 ac 1
rfb       sense    inn      1.5k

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
