mostly-null chopper_block: CH1 and CH2 on-resistance and charge per phase edge, schematic

* ==============================================================================
* chopper_block.sp   Chopper path resistance and edge charge, both blocks
* ==============================================================================

.include ip/chopper.spice
.include ip/chopper_trim.spice

.param rs = 1k

vsupply   vdd      0        {vdd}

* ---- phase, one rising and one falling edge -----------------------------------
* The DC value is the static phase of the resistance runs, the pulse is the
* transient's. Both reach the block's own drivers directly.
vphase    phase    0        dc 0 pulse(0 {vdd} 20n 1n 1n 99n 200n)

* ---- on-resistance: 1 mV from a and b to c and d --------------------------------
vs1a      s1a      0        0.8
vs1b      s1b      0        0.8
vs1c      s1c      0        0.799
vs1d      s1d      0        0.799
xstatic1  vdd 0 s1a s1b s1c s1d phase  chopper
vs2a      s2a      0        0.6
vs2b      s2b      0        0.6
vs2c      s2c      0        0.599
vs2d      s2d      0        0.599
xstatic2  vdd 0 s2a s2b s2c s2d phase  chopper_trim

* ---- CH1 edge charge: inp and inn through 1 kOhm, pair gates on c and d -------
v1a       hold1a   0        0.8
v1b       hold1b   0        0.8
r1a       hold1a   a1       {rs}
r1b       hold1b   b1       {rs}
cw1a      a1       0        10f
cw1b      b1       0        10f
xch1      vdd 0 a1 b1 c1 d1 phase  chopper
cg1c      c1       0        0.1p
cg1d      d1       0        0.1p

* ---- CH2 edge charge: trim nodes through 1 kOhm, mirror line and M6 gate ------
* The trim nodes sit near vdd - 0.48 V. The same 0.5 pF is placed on c and d so
* that the difference between the sides is the chopper's own.
v2a       hold2a   0        {vdd - 0.48}
v2b       hold2b   0        {vdd - 0.48}
r2a       hold2a   a2       {rs}
r2b       hold2b   b2       {rs}
cw2a      a2       0        15f
cw2b      b2       0        15f
xch2      vdd 0 a2 b2 c2 d2 phase  chopper_trim
cg2c      c2       0        0.5p
cg2d      d2       0        0.5p

.options method = gear reltol = 1e-4

.control
op
let value = v(vdd)
set supply = "$&value"

* ==============================================================================
* On-resistance of each path in each phase
* ==============================================================================

* CH1 at the signal levels, CH2 at the trim node levels. Values are kept in
* variables, because every op starts a new plot.
set worst_1 = 0
set worst_2 = 0
foreach use 1 2
  if $use = 1
    set levels = ( 0.70 0.80 0.90 )
  else
    set levels = ( 0.55 0.60 0.65 0.70 0.75 )
  end
  foreach level $levels
    let below = $level - 0.001
    set below = "$&below"
    alter vs{$use}a dc = $level
    alter vs{$use}b dc = $level
    alter vs{$use}c dc = $below
    alter vs{$use}d dc = $below

    alter vphase dc = 0
    op
    let ron = 0.001 / abs(i(vs{$use}c))
    set ron_ac = "$&ron"
    let ron = 0.001 / abs(i(vs{$use}d))
    set ron_bd = "$&ron"
    alter vphase dc = $supply
    op
    let ron = 0.001 / abs(i(vs{$use}c))
    set ron_bc = "$&ron"
    let ron = 0.001 / abs(i(vs{$use}d))
    set ron_ad = "$&ron"

    let tag = $level * 100
    set tag = "$&tag"
    echo "ron_ch{$use}_ac_0p{$tag}_ohm = $ron_ac"
    echo "ron_ch{$use}_bd_0p{$tag}_ohm = $ron_bd"
    echo "ron_ch{$use}_ad_0p{$tag}_ohm = $ron_ad"
    echo "ron_ch{$use}_bc_0p{$tag}_ohm = $ron_bc"
    if $use = 1
      let worst = max(max($worst_1, $ron_ac), max($ron_bd, max($ron_ad, $ron_bc)))
      set worst_1 = "$&worst"
    else
      let worst = max(max($worst_2, $ron_ac), max($ron_bd, max($ron_ad, $ron_bc)))
      set worst_2 = "$&worst"
    end
  end
end
alter vphase dc = 0
echo "ron_ch1_ohm = $worst_1"
echo "ron_ch2_ohm = $worst_2"

* ==============================================================================
* Charge per edge
* ==============================================================================

* The charge into each side is the current through its 1 kOhm, integrated over
* the 95 ns after the edge, long after the nodes have settled. The junction
* leakage of the hot corner is taken out as the mean of the settled currents on
* either side of the edge. The peak is the largest running charge within the
* edge, before the closing pair returns it.
tran 10p 200n
let rise = 15n
let fall = 115n
let stop = 200n
let late = 199n
foreach use 1 2
  let current_a = -i(v{$use}a)
  let current_b = -i(v{$use}b)
  let into_a = integ(current_a)
  let into_b = integ(current_b)
  meas tran before_a find into_a at = $&rise
  meas tran after_a  find into_a at = $&fall
  meas tran end_a    find into_a at = $&stop
  meas tran before_b find into_b at = $&rise
  meas tran after_b  find into_b at = $&fall
  meas tran end_b    find into_b at = $&stop
  meas tran leak0_a  find current_a at = $&rise
  meas tran leak1_a  find current_a at = $&fall
  meas tran leak2_a  find current_a at = $&late
  meas tran leak0_b  find current_b at = $&rise
  meas tran leak1_b  find current_b at = $&fall
  meas tran leak2_b  find current_b at = $&late
  meas tran peak_rise_a max into_a from = $&rise to = $&fall
  meas tran dip_rise_a  min into_a from = $&rise to = $&fall
  meas tran peak_fall_a max into_a from = $&fall to = $&stop
  meas tran dip_fall_a  min into_a from = $&fall to = $&stop

  let rise_a = 1e15 * (after_a - before_a - 0.5 * (leak0_a + leak1_a) * (fall - rise))
  let rise_b = 1e15 * (after_b - before_b - 0.5 * (leak0_b + leak1_b) * (fall - rise))
  let fall_a = 1e15 * (end_a - after_a - 0.5 * (leak1_a + leak2_a) * (stop - fall))
  let fall_b = 1e15 * (end_b - after_b - 0.5 * (leak1_b + leak2_b) * (stop - fall))
  let rise_diff = rise_a - rise_b
  let fall_diff = fall_a - fall_b
  let peak_a = 1e15 * max(max(peak_rise_a - before_a, before_a - dip_rise_a), max(peak_fall_a - after_a, after_a - dip_fall_a))
  echo "charge_ch{$use}_rise_a_fc = $&rise_a"
  echo "charge_ch{$use}_rise_b_fc = $&rise_b"
  echo "charge_ch{$use}_rise_diff_fc = $&rise_diff"
  echo "charge_ch{$use}_fall_a_fc = $&fall_a"
  echo "charge_ch{$use}_fall_b_fc = $&fall_b"
  echo "charge_ch{$use}_fall_diff_fc = $&fall_diff"
  echo "charge_ch{$use}_peak_fc = $&peak_a"

  let rise_{$use} = max(abs(rise_a), abs(rise_b))
  let fall_{$use} = max(abs(fall_a), abs(fall_b))
  let diff_{$use} = max(abs(rise_diff), abs(fall_diff))
end
let charge_rise = max(rise_1, rise_2)
let charge_fall = max(fall_1, fall_2)
let charge_diff = max(diff_1, diff_2)
echo "charge_rise_fc = $&charge_rise"
echo "charge_fall_fc = $&charge_fall"
echo "charge_diff_fc = $&charge_diff"

* ---- residual estimates, worst edge, 1 MHz chopping ----
* CH1's charge on one side through the 1 kOhm source at vin, CH2's difference
* between the sides through gm1 at tt (416 uS) on the first-stage nodes
let inject_ch1 = 1e6 * 2 * 1e6 * max(rise_1, fall_1) * 1e-15 * 1e3
let inject_ch2 = 1e6 * 2 * 1e6 * diff_2 * 1e-15 / 416e-6
echo "inject_ch1_uv = $&inject_ch1"
echo "inject_ch2_uv = $&inject_ch2"

* ---- driver skew at each edge, CH1 ----
let half = $supply / 2
* phase_n leads phase_buf by one inverter, which is how long the PMOS of both
* sides conduct together
meas tran lead_rise  when v(xch1.phase_n) = $&half fall = 1
meas tran lag_rise   when v(xch1.phase_buf) = $&half rise = 1
meas tran lead_fall  when v(xch1.phase_n) = $&half rise = 1
meas tran lag_fall   when v(xch1.phase_buf) = $&half fall = 1
let skew_rise = 1e12 * (lag_rise - lead_rise)
let skew_fall = 1e12 * (lag_fall - lead_fall)
echo "skew_rise_ps = $&skew_rise"
echo "skew_fall_ps = $&skew_fall"
.endc

.end
