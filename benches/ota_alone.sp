mostly-null ota_alone: OTA open-loop gain and unity-gain frequency with 2 pF

* ==============================================================================
* ota_alone.sp   OTA alone, loop broken for AC at inn
* ==============================================================================

vsupply   vdd      0      {vdd}

* ---- tail bias: bench current into a diode of the tail's unit finger ----------
ibias     vdd      vbn    10u
xmd       vbn      vbn    0      0   sg13_lv_nmos w=20u l=12u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u

* ---- trim DAC stand-in at the normal-mode code (100000, th high) -------------
itrimp    trimp    0      2.3u
itrimn    trimn    0      2.4u

* ---- input through the bench source impedance ---------------------------------
vvin      vin_src  0      0.8
rvin      vin_src  inp    1k

xdut      vdd 0 inp inn out vbn trimp trimn  ota
cload     out      0      2p

* ---- loop break: 1 GH holds the DC point, 1 F brings the AC drive ------------
lbreak    out      inn    1g
cdrive    inn      drive  1
vdrive    drive    0      dc 0 ac 1

.control
ac dec 40 0.1 10g
* inn is the inverting input, so the open-loop gain is -out/inn
let gain_db = db(v(out) / v(inn))
meas ac dc_gain_db find gain_db at=0.1
meas ac ugf_hz when gain_db=0 fall=1
let ugf_mhz = ugf_hz / 1e6
print dc_gain_db ugf_mhz
.endc

.end
