mostly-null fine_step: fine DAC bit steps, half cell and linearity in the follower at DC

* ==============================================================================
* fine_step.sp   Fine bit steps averaged over the chopper phases
* ==============================================================================

.include benches/follower.spice
vtie      sense    out  0
vvin      vin_src  0    0.8

.control
* Offsets are V(out) - V(vin) with the loop closed and coarse code 100000 with
* th high, as in chopped operation. Each fine setting is read in both phases,
* with the gates at code XOR phase, and the two offsets averaged, so the
* chopped terms drop out.
op
let value = v(vdd)
set supply = "$&value"

* ---- phase average at code 000000, each bit alone, and 111111 ---------------------
* fh takes the done level of each phase (high in phase 0, low in phase 1). The
* setting 64 is code 000000 with the half cell back on its search side.
foreach setting 0 1 2 4 8 16 32 63 64
  let settled = 1 - floor($setting / 64)
  let code = $setting - 64 * floor($setting / 64)
  set settled = "$&settled"
  set code = "$&code"
  foreach phase 0 1
    alter vphase dc = $phase * $supply
    let level = $supply * abs($settled - $phase)
    alter vfh dc = $&level
    foreach bit 0 1 2 3 4 5
      let level = $supply * abs(floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)) - $phase)
      alter vf$bit dc = $&level
    end
    op
    let value = v(out) - v(vin)
    set offset$phase = "$&value"
  end
  let value = 500 * ($offset0 + $offset1)
  set average_$setting = "$&value"
end

* ---- figures --------------------------------------------------------------------
setplot const
let lsb_uv = 1000 * ($average_63 - $average_0) / 63
let bit0_lsb = 1000 * ($average_1 - $average_0) / lsb_uv
let bit1_lsb = 1000 * ($average_2 - $average_0) / lsb_uv
let bit2_lsb = 1000 * ($average_4 - $average_0) / lsb_uv
let bit3_lsb = 1000 * ($average_8 - $average_0) / lsb_uv
let bit4_lsb = 1000 * ($average_16 - $average_0) / lsb_uv
let bit5_lsb = 1000 * ($average_32 - $average_0) / lsb_uv
let half_lsb = 1000 * ($average_0 - $average_64) / lsb_uv

* DNL at each carry, from 2^k - 1 to 2^k, and of bit 0 itself
let dnl0 = abs(bit0_lsb - 1)
let dnl1 = abs(bit1_lsb - bit0_lsb - 1)
let dnl2 = abs(bit2_lsb - bit1_lsb - bit0_lsb - 1)
let dnl3 = abs(bit3_lsb - bit2_lsb - bit1_lsb - bit0_lsb - 1)
let dnl4 = abs(bit4_lsb - bit3_lsb - bit2_lsb - bit1_lsb - bit0_lsb - 1)
let dnl5 = abs(bit5_lsb - bit4_lsb - bit3_lsb - bit2_lsb - bit1_lsb - bit0_lsb - 1)
let dnl_lsb = dnl0
foreach k 1 2 3 4 5
  if dnl$k > dnl_lsb
    let dnl_lsb = dnl$k
  end
end
print lsb_uv bit0_lsb bit1_lsb bit2_lsb bit3_lsb bit4_lsb bit5_lsb half_lsb dnl_lsb
.endc

.end
