mostly-null latch_offset: trip point and kickback of the comparator, by bisection

* ==============================================================================
* latch_offset.sp   One decision per run, input bisected
* ==============================================================================

* Each run fires once at 250 ns with the input held, as the buffer holds out
* through an integration, and the input of the next run is bisected on comp.
* Twelve runs resolve 10 uV in under a quarter of latch_block's simulated time.
* Draws at slow stopped with "timestep too small" on inp, at 1 ns steps and
* again at 0.5 ns. The step is held to 0.5 ns and chgtol lowered, which ran
* ten draws at each of tt, slow and fast.

.param period = 500n
.param span   = 20m

vsupply   vdd      0       {vdd}

* ---- inputs as in the buffer ----------------------------------------------------
* inp is the OTA output with its 2 pF load, inn is vcm through 1 kOhm
vinp      inp_src  0       0.8
rinp      inp_src  inp     1k
cinp      inp      0       2p
vinn      inn_src  0       0.8
rinn      inn_src  inn     1k

vfire     fire     0       pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})

xdut      vdd 0 inp inn fire comp  latch
ccomp     comp     0       5f

.options method = gear reltol = 1e-4 chgtol = 1e-16
.save v(vdd) v(inp) v(inn) v(comp)

.control
let low = -20m
let high = 20m
let runs = 0
while runs < 12
  let middle = (low + high) / 2
  let level = 0.8 + middle
  alter vinp dc = $&level
  tran 1n 480n 0 0.5n
  let threshold = v(vdd)[0] / 2
  meas tran decided find v(comp) at = 470n
  if decided > threshold
    let high = middle
  else
    let low = middle
  end
  let runs = runs + 1
end
let offset_mv = 1000 * (low + high) / 2
echo "offset_mv = $&offset_mv"

* ---- kickback at the fire edge onto out (2 pF) and vcm (1 kOhm) -------------------
* the larger excursion within 50 ns of the edge, against the value just before
meas tran inp_before find v(inp) at = 249n
meas tran inp_high max v(inp) from = 250.5n to = 300n
meas tran inp_low min v(inp) from = 250.5n to = 300n
meas tran inn_before find v(inn) at = 249n
meas tran inn_high max v(inn) from = 250.5n to = 300n
meas tran inn_low min v(inn) from = 250.5n to = 300n
let kick_out_mv = 1000 * max(inp_high - inp_before, inp_before - inp_low)
let kick_vcm_mv = 1000 * max(inn_high - inn_before, inn_before - inn_low)
echo "kick_out_mv = $&kick_out_mv"
echo "kick_vcm_mv = $&kick_vcm_mv"
.endc

.end
