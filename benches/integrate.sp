mostly-null integrate: integration gain and decision offset of the open OTA

* ==============================================================================
* integrate.sp   One integration period at two trial codes
* ==============================================================================

.param t_open  = 300n

* ---- supply, reference and inputs through 1 kOhm --------------------------------
vsupply   vdd      0     {vdd}
iref_src  vdd      iref  10u
vvin      vin_src  0     0.8
rvin      vin_src  vin   1k
vvcm      vcm_src  0     0.8
rvcm      vcm_src  vcm   1k

* ---- search state: inp on vcm, th low, fire held low ------------------------------
* The loop opens at t_open with 1 ns edges, as the SAR's bridge drives it, and
* the output is read just before the edge that would fire the latch.
vsel_in   sel_in   0     0
vsel_cm   sel_cm   0     {vdd}
vclose    close_fb 0     pwl(0 {vdd} {t_open} {vdd} {t_open + 1n} 0)
vopen     open_fb  0     pwl(0 0 {t_open} 0 {t_open + 1n} {vdd})
vfire     fire     0     0
vth       th       0     0
vphase    phase    0     0
vf5       f5       0     {vdd}
vf4       f4       0     0
vf3       f3       0     0
vf2       f2       0     0
vf1       f1       0     0
vf0       f0       0     0
vfh       fh       0     0
vt5       t5       0     0
vt4       t4       0     {vdd}
vt3       t3       0     {vdd}
vt2       t2       0     {vdd}
vt1       t1       0     {vdd}
vt0       t0       0     {vdd}

.include ip/core.spice
xcore     vdd 0 iref vin vcm out out
+         t0 t1 t2 t3 t4 t5 th sel_in sel_cm close_fb open_fb fire comp
+         phase f0 f1 f2 f3 f4 f5 fh  core
cload     out   0  2p
ccomp     comp  0  5f

.options method = gear reltol = 1e-4
.save v(out) v(vcm) v(vdd)

.control
* Codes 011111 and 100001 lie one step either side of the reset code, so the
* closed-loop offsets before opening bracket zero at every corner.
tran 1n 0.85u
let offset = v(out) - v(vcm)
let value = v(vdd)[0]
set supply = "$&value"
meas tran low_closed find offset at = 0.29u
meas tran low_fired  find offset at = 0.799u
set low_closed = "$&low_closed"
set low_fired = "$&low_fired"

alter vt5 dc = $supply
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
tran 1n 0.85u
let offset = v(out) - v(vcm)
meas tran high_closed find offset at = 0.29u
meas tran high_fired  find offset at = 0.799u
set high_closed = "$&high_closed"
set high_fired = "$&high_fired"

* Out is the closed-loop offset plus the gain times the input offset, so the
* slope of fired against closed between the codes is 1 + G. The zero of the
* fired line, read on the closed-loop scale, is where the latch sees no offset.
setplot const
let slope = ($high_fired - $low_fired) / ($high_closed - $low_closed)
let gain = slope - 1
let zero_mv = 1000 * ($low_closed - $low_fired / slope)
echo "gain = $&gain"
echo "decision_zero_mv = $&zero_mv"
let low_mv = 1000 * $low_closed
let high_mv = 1000 * $high_closed
echo "low_closed_mv = $&low_mv"
echo "high_closed_mv = $&high_mv"
.endc

.end
