mostly-null settle: 0.7 V to 0.9 V steps into 2 pF

* ==============================================================================
* settle.sp   Follower step response, both edges
* ==============================================================================

.include benches/follower.spice
vtie      sense    out  0

* ---- steps with 1 ns edges at 1 us and 2 us -----------------------------------
vvin      vin_src  0    pwl(0 0.7 1u 0.7 1.001u 0.9 2u 0.9 2.001u 0.7)

.options method = gear reltol = 1e-4
.tran 0.2n 3u
.save v(out)

.control
set filetype = binary
run
write settle.raw
.endc

.end
