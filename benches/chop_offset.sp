mostly-null chop_offset: offset of the follower in each chopper phase, X and E, and the fine span

* ==============================================================================
* chop_offset.sp   Chopped and unchopped offset at the reset codes
* ==============================================================================

.include benches/follower.spice
vtie      sense    out  0
vvin      vin_src  0    0.8

.control
* Offsets are V(out) - V(vin) with the loop closed, coarse code 100000 and th
* low as after reset. In phase 1 both choppers cross, and the SAR drives the
* fine gates with fine XOR phase and the fine half cell with done XOR phase.
op
let value = v(vdd)
set supply = "$&value"
alter vth dc = 0

* ---- phase offsets at fine codes 100000, 000000 and 111111 ----------------------
foreach code 32 0 63
  * phase 0: gates as the code, half cell low
  alter vphase dc = 0
  alter vfh dc = 0
  foreach bit 0 1 2 3 4 5
    let level = $supply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vf$bit dc = $&level
  end
  op
  let value = v(out) - v(vin)
  set phase0_$code = "$&value"

  * phase 1: gates inverted, half cell high
  alter vphase dc = $supply
  alter vfh dc = $supply
  foreach bit 0 1 2 3 4 5
    let level = $supply * (1 - floor($code / 2^$bit) + 2 * floor($code / 2^($bit + 1)))
    alter vf$bit dc = $&level
  end
  op
  let value = v(out) - v(vin)
  set phase1_$code = "$&value"
end

* ---- figures --------------------------------------------------------------------
* The chopped part X changes sign with the phase, E does not. The fine span is
* the move of E from code 100000 to either end.
setplot const
let phase0_mv = 1000 * $phase0_32
let phase1_mv = 1000 * $phase1_32
let x_mv = 500 * ($phase0_32 - $phase1_32)
let e_mv = 500 * ($phase0_32 + $phase1_32)
let fine_down_mv = 500 * ($phase0_0 + $phase1_0) - e_mv
let fine_up_mv = 500 * ($phase0_63 + $phase1_63) - e_mv
let fine_step_uv = 1000 * (fine_up_mv - fine_down_mv) / 63
let fine_reach_mv = abs(fine_up_mv)
if abs(fine_down_mv) < fine_reach_mv
  let fine_reach_mv = abs(fine_down_mv)
end
* ends on one side of the reset code reach nothing
if fine_down_mv * fine_up_mv >= 0
  let fine_reach_mv = 0
end
let fine_cover = 1.5 * abs(e_mv) / (fine_reach_mv + 1e-9)
print phase0_mv phase1_mv x_mv e_mv
print fine_down_mv fine_up_mv fine_step_uv fine_reach_mv fine_cover
.endc

.end
