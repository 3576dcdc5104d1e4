mostly-null latch_trip: trip point and decision time of the comparator alone, by bisection

* ==============================================================================
* latch_trip.sp   One decision per run, inp bisected
* ==============================================================================

.param search_steps = 10
.param overdrive = 1m
.csparam search_steps = {search_steps}
.csparam overdrive = {overdrive}

vsupply   vdd      0       {vdd}

* ---- inputs as in the buffer ----------------------------------------------------
* inp is the open OTA's output, about 1/gm6 with its 2 pF load, and inn is
* vcm through 1 kOhm
vinp      inp_src  0       pwl(0 0.8 1 0.8)
rinp      inp_src  inp     300
cinp      inp      0       2p
vinn      inn_src  0       0.8
rinn      inn_src  inn     1k

* ---- fire from the SAR's bridge, 1 ns edges ---------------------------------------
* The second decision, 100 ns after the first, is only read for its delay.
vfire     fire     0       pwl(0 0 10n 0 11n {vdd} 60n {vdd} 61n 0 110n 0 111n {vdd})

xdut      vdd 0 inp inn fire comp  latch
ccomp     comp     0       5f

.options method = gear reltol = 1e-4 chgtol = 1e-16
.save v(vdd) v(inp) v(inn) v(comp)

.control
* ---- trip point -------------------------------------------------------------------
* Ten steps over 128 mV resolve 0.125 mV. below and above keep inp - inn of the
* closest runs on either side, read 1 ns before fire.
let low = -64m
let high = 64m
let below = -1
let above = 1
let runs = 0
while runs < search_steps
  let middle = (low + high) / 2
  let level = 0.8 + middle
  alter @vinp[pwl] = [ 0 $&level 1 $&level ]
  tran 0.5n 35n 0 0.5n
  let threshold = v(vdd)[0] / 2
  let difference = v(inp) - v(inn)
  meas tran decided find v(comp) at = 34n
  meas tran at_fire find difference at = 9n
  if decided > threshold
    let high = middle
    let above = at_fire
  else
    let low = middle
    let below = at_fire
  end
  let runs = runs + 1
end

* The bracket stays at its 2 V start where every run fell on one side.
if above - below < 0.1
  let trip_mv = 1000 * (above + below) / 2
  let trip_abs_mv = abs(trip_mv)
  let bracket_uv = 1e6 * (above - below)
  echo "trip_mv = $&trip_mv"
  echo "trip_abs_mv = $&trip_abs_mv"
  echo "bracket_uv = $&bracket_uv"
else
  echo "no trip point within the inp range"
end

* ---- decision time ----------------------------------------------------------------
* A low decision 10 mV under the trip point, then one 1 mV above it. The delay
* runs from the middle of the second fire edge to comp at half the supply.
let trip = 0.8 + (above + below) / 2
let first = trip - 10m
let second = trip + overdrive
alter @vinp[pwl] = [ 0 $&first 70n $&first 71n $&second ]
tran 0.5n 140n 0 0.5n
let threshold = v(vdd)[0] / 2
meas tran t_comp when v(comp) = $&threshold rise = 1 from = 110n
let decision_ns = (t_comp - 110.5n) * 1e9
echo "decision_ns = $&decision_ns"
.endc

.end
