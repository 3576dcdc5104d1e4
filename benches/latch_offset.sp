mostly-null latch_offset: trip point and kickback of the comparator in the buffer, by bisection

* ==============================================================================
* latch_offset.sp   One decision per run in the core, vin bisected
* ==============================================================================

* The follower settles on vin, the switches then take the decide state and fire rises 20 ns later,
* so vin sets out. vin is bisected on comp, and the trip point is out - vcm just before the edge.

* The step is held to 0.5 ns, because the latch alone stopped with "timestep
* too small" at 1 ns. The bisection runs stop 12 ns after fire, because the
* core's operating point and transient set the model bench's time, and one last
* run reads the kickback.

.param t_open = 10n
.param t_fire = 30n
.param search_steps = 10
.csparam search_steps = {search_steps}

* ---- supply, reference and inputs through 1 kOhm -----------------------------
vsupply   vdd      0     {vdd}
iref_src  vdd      iref  10u
vvin      vin_src  0     0.8
rvin      vin_src  vin   1k
vvcm      vcm_src  0     0.8
rvcm      vcm_src  vcm   1k

* ---- follower on vin, then the decide state ----------------------------------
* When fire rises in the search, S_cm and S_int hold both inputs on vcm, S_fb is
* open and done is low. The edges are 1 ns, as the SAR's bridge drives them.
vsel_in   sel_in   0     pwl(0 {vdd} {t_open} {vdd} {t_open + 1n} 0)
vsel_cm   sel_cm   0     pwl(0 0 {t_open} 0 {t_open + 1n} {vdd})
vclose    close_fb 0     pwl(0 {vdd} {t_open} {vdd} {t_open + 1n} 0)
vopen     open_fb  0     pwl(0 0 {t_open} 0 {t_open + 1n} {vdd})
vfire     fire     0     pwl(0 0 {t_fire} 0 {t_fire + 1n} {vdd})
vth       th       0     0
vphase    phase    0     0
vf5       f5       0     {vdd}
vf4       f4       0     0
vf3       f3       0     0
vf2       f2       0     0
vf1       f1       0     0
vf0       f0       0     0
vfh       fh       0     0
vt5       t5       0     {vdd}
vt4       t4       0     0
vt3       t3       0     0
vt2       t2       0     0
vt1       t1       0     0
vt0       t0       0     0

.include ip/core.spice
xcore     vdd 0 iref vin vcm out out
+         t0 t1 t2 t3 t4 t5 th sel_in sel_cm close_fb open_fb fire comp
+         phase f0 f1 f2 f3 f4 f5 fh  core
cload     out   0  2p
ccomp     comp  0  5f

.options method = gear reltol = 1e-4
.save v(vdd) v(out) v(vcm) v(comp)

.control
* ---- trip point --------------------------------------------------------------
* below and above keep the out - vcm of the closest runs on either side. Ten
* steps over 256 mV resolve 0.25 mV, a few uV at the input once divided by the
* integration gain. The range is wide because the open OTA integrates its own
* offset for 20 ns before fire, which moves out by up to 80 mV at 16 mV of
* offset.
let low = -128m
let high = 128m
let below = -1
let above = 1
let runs = 0
let unsettled = 0
while runs < search_steps
  let middle = (low + high) / 2
  let level = 0.8 + middle
  alter vvin dc = $&level
  tran 1n 43n 0 0.5n
  let threshold = v(vdd)[0] / 2
  let difference = v(out) - v(vcm)
  meas tran decided find v(comp) at = 42n
  meas tran at_fire find difference at = 29n
  if abs(decided - threshold) < 0.8 * threshold
    let unsettled = unsettled + 1
  end
  if decided > threshold
    let high = middle
    let above = at_fire
  else
    let low = middle
    let below = at_fire
  end
  let runs = runs + 1
end

* The bracket stays at its 2 V start where every run fell on one side. A
* comp still between 10 % and 90 % of the supply 12 ns after fire would be
* read in transit, so no trip point is printed then.
if unsettled > 0
  echo "comp not settled 12 ns after fire in $&unsettled runs"
else
if above - below < 0.1
  let offset_mv = 1000 * (above + below) / 2
  let bracket_uv = 1e6 * (above - below)
  echo "offset_mv = $&offset_mv"
  echo "bracket_uv = $&bracket_uv"
else
  echo "no trip point within the vin range"
end
end

* ---- kickback at the fire edge onto out and vcm ------------------------------
* Out drifts with the OTA's own offset while the loop is open, so the slope over
* the 4 ns before the edge is taken off before the largest excursion within
* 40 ns is read. This longer run stopped once with "timestep too small" at
* slow, so it takes the lower charge tolerance that the latch alone needed.
option chgtol = 1e-16
tran 1n 71n 0 0.5n
meas tran out_early find v(out) at = 25n
meas tran out_before find v(out) at = 29n
meas tran vcm_before find v(vcm) at = 29n
let slope = (out_before - out_early) / 4n
let kick_out = v(out) - out_before - slope * (time - 29n)
let kick_vcm = v(vcm) - vcm_before
meas tran out_high max kick_out from = 30.5n to = 70n
meas tran out_low min kick_out from = 30.5n to = 70n
meas tran vcm_high max kick_vcm from = 30.5n to = 70n
meas tran vcm_low min kick_vcm from = 30.5n to = 70n
let kick_out_mv = 1000 * max(out_high, -out_low)
let kick_vcm_mv = 1000 * max(vcm_high, -vcm_low)
let drift_mv_per_us = slope * 1e-3
echo "kick_out_mv = $&kick_out_mv"
echo "kick_vcm_mv = $&kick_vcm_mv"
echo "drift_mv_per_us = $&drift_mv_per_us"
.endc

.end
