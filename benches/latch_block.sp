mostly-null latch_block: trip point and decision time of the comparator

* ==============================================================================
* latch_block.sp   Slow input ramp through 2 MHz decisions
* ==============================================================================

.param period = 500n
.param span   = 10m
.param t_ramp = 25u

vsupply   vdd      0       {vdd}

* ---- inputs as in the buffer ----------------------------------------------------
* inp is the OTA output with its 2 pF load, inn is vcm through 1 kOhm
vinp      inp_src  0       pwl(0 {0.8 - span} 1u {0.8 - span} {1u + t_ramp} {0.8 + span})
rinp      inp_src  inp     1k
cinp      inp      0       2p
vinn      inn_src  0       0.8
rinn      inn_src  inn     1k

* ---- fire as the SAR drives it, high for half a period ---------------------------
vfire     fire     0       pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})

xdut      vdd 0 inp inn fire comp  latch
ccomp     comp     0       5f

.options method = gear reltol = 1e-4
.save v(vdd) v(inp) v(inn) v(comp)

.control
tran 1n 26.5u
let threshold = v(vdd)[0] / 2

* Input just before the first decision with inp above inn, and the delay
* after that fire edge. The first microsecond is skipped, because the SR
* latch settles there from its operating point.
meas tran t_flip when v(comp) = $&threshold rise = 1 from = 1u
let fire_edge = 250n + 0.5n + floor((t_flip - 250n) / 500n) * 500n
let before_edge = fire_edge - 2n
meas tran at_inp find v(inp) at = $&before_edge
meas tran at_inn find v(inn) at = $&before_edge
let trip = at_inp - at_inn
let decision_ns = (t_flip - fire_edge) * 1e9
let offset_mv = trip * 1e3
let resolution_mv = 2 * 10m * 500n / 25u * 1e3
echo "offset_mv = $&offset_mv"
echo "decision_ns = $&decision_ns"
echo "resolution_mv = $&resolution_mv"
.endc

.end
