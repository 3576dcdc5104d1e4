mostly-null trim_step: trim step, bit steps and span of the follower at DC

* ==============================================================================
* trim_step.sp   Trim step and span in the closed follower
* ==============================================================================

.include benches/follower.spice
vtie      sense    out  0
vvin      vin_src  0    0.8

.control
* Offsets are V(out) - V(vin) with the loop closed through S_fb and th high, as
* in normal mode. Values cross between operating points through variables.
op
let value = v(vdd)
set supply = "$&value"

* ---- reference codes -----------------------------------------------------------
* code 100000 is the follower's own setting
let value = v(out) - v(vin)
set mid = "$&value"

* the reset state, code 100000 with th low, as calibrate reads offset before trim
alter vth dc = 0
alter vfh dc = 0
op
let value = v(out) - v(vin)
set reset = "$&value"
alter vth dc = $supply
alter vfh dc = $supply

alter vt5 dc = 0
op
let value = v(out) - v(vin)
set zero = "$&value"

foreach k 0 1 2 3 4 5
  alter vt$k dc = $supply
end
op
let value = v(out) - v(vin)
set full = "$&value"
foreach k 0 1 2 3 4 5
  alter vt$k dc = 0
end

* ---- one bit at a time from code 000000 --------------------------------------------
foreach k 0 1 2 3 4 5
  alter vt$k dc = $supply
  op
  let value = 1000 * (v(out) - v(vin) - $zero)
  set bit$k = "$&value"
  alter vt$k dc = 0
end

* ---- follower gain error at code 100000 ---------------------------------------------
* out - vin moves by -(vin - 0.8 V)/(1 + A), where A is the loop gain at DC
alter vt5 dc = $supply
foreach level 0.7 0.9
  alter vvin dc = $level
  op
  let value = v(out) - v(vin)
  set follow$level = "$&value"
end

setplot const
let bit0_mv = $bit0
let bit1_mv = $bit1
let bit2_mv = $bit2
let bit3_mv = $bit3
let bit4_mv = $bit4
let bit5_mv = $bit5
let lsb_mv = 1000 * ($full - $zero) / 63
let span_down_mv = 1000 * ($zero - $mid)
let span_up_mv = 1000 * ($full - $mid)
let zero_mv = 1000 * $zero
let reset_mv = 1000 * $reset
let half_mv = 1000 * ($mid - $reset)
let follow_low_mv = 1000 * $follow0.7
let follow_high_mv = 1000 * $follow0.9
print lsb_mv bit0_mv bit1_mv bit2_mv bit3_mv bit4_mv bit5_mv span_down_mv span_up_mv
print zero_mv reset_mv half_mv follow_low_mv follow_high_mv
.endc

.end
