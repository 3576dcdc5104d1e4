mostly-null power_up: follower offset and fine DAC bias after power-up

* ==============================================================================
* power_up.sp   Supply ramp, then the offset as the bias settles
* ==============================================================================

* ---- supply, reference and inputs, ramped as in calibrate -----------------------
vsupply   vdd      0     pwl(0 0 1u {vdd})
iref_src  vdd      iref  pwl(0 0 1u 10u)
rvin      vin_src  vin   1k
vvin      vin_src  0     pwl(0 0 1u 0.8)
vvcm      vcm_src  0     pwl(0 0 1u 0.8)
rvcm      vcm_src  vcm   1k

* ---- reset state: loop closed on vcm, code 100000, th low, phase 0 ---------------
vsel_in   sel_in   0     0
vsel_cm   sel_cm   0     pwl(0 0 1u {vdd})
vclose    close_fb 0     pwl(0 0 1u {vdd})
vopen     open_fb  0     0
vfire     fire     0     0
vt5       t5       0     pwl(0 0 1u {vdd})
vt4       t4       0     0
vt3       t3       0     0
vt2       t2       0     0
vt1       t1       0     0
vt0       t0       0     0
vth       th       0     0
vphase    phase    0     0
vf5       f5       0     pwl(0 0 1u {vdd})
vf4       f4       0     0
vf3       f3       0     0
vf2       f2       0     0
vf1       f1       0     0
vf0       f0       0     0
vfh       fh       0     0

.include ip/core.spice
xcore     vdd 0 iref vin vcm out out
+         t0 t1 t2 t3 t4 t5 th sel_in sel_cm close_fb open_fb fire comp
+         phase f0 f1 f2 f3 f4 f5 fh  core
cload     out   0  2p
ccomp     comp  0  5f

.options method = gear reltol = 1e-4
.save v(out) v(vcm) v(xcore.xfine.vlad)

.control
* The offset at 40 us is the settled one. Reset is released at 6 us in the
* calibration benches, so the offset's distance from it then is what the first
* decisions see.
tran 100n 40u
let offset = 1000 * (v(out) - v(vcm))
meas tran settled_mv find offset at = 40u
meas tran ladder_v   find v(xcore.xfine.vlad) at = 40u
meas tran offset_4us find offset at = 4u
meas tran ladder_4us find v(xcore.xfine.vlad) at = 4u
meas tran offset_6us find offset at = 6u
meas tran ladder_6us find v(xcore.xfine.vlad) at = 6u
meas tran offset_8us find offset at = 8u
meas tran ladder_8us find v(xcore.xfine.vlad) at = 8u
meas tran offset_10us find offset at = 10u
meas tran ladder_10us find v(xcore.xfine.vlad) at = 10u
let error_4us_uv = 1000 * (offset_4us - settled_mv)
let error_6us_uv = 1000 * (offset_6us - settled_mv)
let error_8us_uv = 1000 * (offset_8us - settled_mv)
let error_10us_uv = 1000 * (offset_10us - settled_mv)
let ladder_4us_mv = 1000 * (ladder_4us - ladder_v)
let ladder_6us_mv = 1000 * (ladder_6us - ladder_v)
let ladder_8us_mv = 1000 * (ladder_8us - ladder_v)
let ladder_10us_mv = 1000 * (ladder_10us - ladder_v)
print settled_mv error_4us_uv error_6us_uv error_8us_uv error_10us_uv
print ladder_4us_mv ladder_6us_mv ladder_8us_mv ladder_10us_mv
.endc

.end
