mostly-null offset_reset: offset of the follower in the reset state

* ==============================================================================
* offset_reset.sp   Code 100000 with th low, one operating point
* ==============================================================================

.include benches/follower.spice
vtie      sense    out  0
vvin      vin_src  0    0.8

.control
* calibrate reads offset before trim in this state
alter vth dc = 0
alter vfh dc = 0
op
let reset_mv = 1000 * (v(out) - v(vin))
print reset_mv
.endc

.end
