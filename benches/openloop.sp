mostly-null openloop: DC gain and unity-gain frequency with 2 pF

* ==============================================================================
* openloop.sp   Loop broken for AC at sense, closed for DC
* ==============================================================================

.include benches/follower.spice
vvin      vin_src  0  0.8

* ---- loop break: 1 GH holds the DC point, 1 F brings the AC drive -------------
lbreak    out      sense    1g
cdrive    sense    drive    1
vdrive    drive    0        dc 0 ac 1

.control
set filetype = binary
foreach level 0.7 0.8 0.9
  alter vvin dc = $level
  ac dec 40 0.1 10g
  write open_$level v(out) v(sense)
end
.endc

.end
