mostly-null range: calibration of a part whose offset lies beyond the trim span

* ==============================================================================
* range.sp   Whole buffer with an input offset added, SAR in d_cosim
* ==============================================================================

.param t_release = 6u
.param t_stop    = {t_release + 7.6u}
.param period    = 500n
.param offset_mv = 40

* ---- supply and reference ramp ------------------------------------------------
vsupply   vdd      0   pwl(0 0 1u {vdd})
iref_src  vdd      iref pwl(0 0 1u 10u)

* ---- inputs through 1 kOhm, vin held at the common mode ----------------------------
vvin      vin_src  0   pwl(0 0 1u 0.8)
rvin      vin_src  vin 1k
vvcm      vcm_src  0   pwl(0 0 1u 0.8)
rvcm      vcm_src  vcm 1k

* ---- clock and reset, 1 ns edges ------------------------------------------------
vclk      clk      0   pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
vrst      rst_n    0   pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})

* ---- modes tied off: no cal, no load, no chop ---------------------------------------
vcal      cal      0   0
vload     load     0   0
vchop     chop     0   0
vcode_in  code_in  0   0

* ---- top level with the offset source ------------------------------------------
* A copy of the core's wiring, with the bench's own offset in series with the
* pair's non-inverting gate, between CH1 and the OTA's pin. A positive
* offset_mv raises out above vin. tests/test_core_copy.py fails on any other
* difference from ip/core.spice.
.subckt core_offset vdd vss iref vin vcm out sense
+ t0 t1 t2 t3 t4 t5 th sel_in sel_cm close_fb open_fb fire comp
+ phase f0 f1 f2 f3 f4 f5 fh

* ---- bias -------------------------------------------------------------------
xbias    vdd vss iref vbn vbdac                          bias

* ---- amplifier ----------------------------------------------------------------
xota     vdd vss pair_pin pair_n out vbn trimp trimn mirror drive  ota
voffset  pair_pin pair_p  {offset_mv * 1m}

* ---- choppers -----------------------------------------------------------------
* CH1 swaps the pair's gates, CH2 the first-stage node that is the mirror's
* diode and the one that drives M6. Phase 0 gives the unchopped amplifier.
xch1     vdd vss inp   inn   pair_p pair_n phase         chopper
xch2     vdd vss trimp trimn mirror drive  phase         chopper_trim

* ---- trim ---------------------------------------------------------------------
* The coarse DAC sits before CH2 and is chopped with the pair. The fine DAC's
* gates come from the SAR as code XOR phase, so its current follows CH2 and it
* acts on what CH2 leaves unchopped.
xtrim    vdd vss vbdac t0 t1 t2 t3 t4 t5 th trimp trimn  trimdac
xfine    vdd vss vbdac f0 f1 f2 f3 f4 f5 fh trimp trimn  finedac

* ---- phase switches -----------------------------------------------------------
xs_in    vdd vss vin   inp sel_in                        tgate
xs_cm    vdd vss vcm   inp sel_cm                        tgate
xs_fb    vdd vss sense inn close_fb                      tgate
xs_int   vdd vss vcm   inn open_fb                       tgate

* ---- comparator ---------------------------------------------------------------
xlatch   vdd vss out vcm fire comp                       latch

* ---- route loads ----------------------------------------------------------------
* Lengths from the floorplan in the datasheet, on Metal3 at 0.1 fF/um (kit's
* nominal extraction rules, 12 aF/um2 and 31 aF/um a side, for a 0.5 um line
* with its neighbours)
cw_trimp  trimp  vss  18f   $ 150 um, DAC beside the mirror, 30 um on to the fine DAC
cw_trimn  trimn  vss  18f   $ 150 um, beside trimp
cw_mirror mirror vss  5f    $ 50 um, CH2 beside the mirror
cw_drive  drive  vss  5f    $ 50 um, CH2 to M6 and Rz
cw_inn    inn    vss  10f   $ 100 um, S_fb and S_int to CH1
cw_inp    inp    vss  10f   $ 100 um, S_in and S_cm to CH1
cw_pairp  pair_p vss  3f    $ 30 um, CH1 beside the pair
cw_pairn  pair_n vss  3f    $ 30 um
cw_sense  sense  vss  20f   $ 200 um, load pin back to S_fb
cw_out    out    vss  15f   $ 150 um, output to the latch
cw_vcm    vcm    vss  20f   $ 200 um, pin to S_cm, S_int and the latch
cw_vbn    vbn    vss  15f   $ 150 um, bias to the tail and M7
cw_vbdac  vbdac  vss  23f   $ 200 um, bias to the DAC array, 30 um on to the fine DAC

.ends core_offset

* ---- buffer -------------------------------------------------------------------
xcore     vdd 0 iref vin vcm out out
+         t0 t1 t2 t3 t4 t5 done sel_in sel_cm close_fb open_fb fire comp
+         phase f0 f1 f2 f3 f4 f5 fh  core_offset
cload     out  0  2p
ccomp     comp 0  5f

* ---- SAR through d_cosim ------------------------------------------------------
abits_in  [clk rst_n comp cal load chop code_in code_in code_in code_in code_in code_in]
+         [dclk drst_n dcomp dcal dload dchop dci5 dci4 dci3 dci2 dci1 dci0]  to_logic
adut      [dclk drst_n dcomp dcal dload dchop dci5 dci4 dci3 dci2 dci1 dci0]
+         [dt5 dt4 dt3 dt2 dt1 dt0 dsel_in dsel_cm dclose_fb dopen_fb dfire ddone
+          drange dphase dfc5 dfc4 dfc3 dfc2 dfc1 dfc0
+          df5 df4 df3 df2 df1 df0 dfh]  sar
abits_out [dt5 dt4 dt3 dt2 dt1 dt0 dsel_in dsel_cm dclose_fb dopen_fb dfire ddone
+          drange dphase dfc5 dfc4 dfc3 dfc2 dfc1 dfc0
+          df5 df4 df3 df2 df1 df0 dfh]
+         [t5 t4 t3 t2 t1 t0 sel_in sel_cm close_fb open_fb fire done
+          range phase fc5 fc4 fc3 fc2 fc1 fc0
+          f5 f4 f3 f2 f1 f0 fh]  to_analog

.model sar       d_cosim    simulation = "$ROOT/build/sar/sar_cosim.so"
.model to_logic  adc_bridge in_low = {vdd / 2} in_high = {vdd / 2}
+                           rise_delay = 100p fall_delay = 100p
.model to_analog dac_bridge out_low = 0 out_high = {vdd} out_undef = {vdd / 2}
+                           t_rise = 1n t_fall = 1n

.options method = gear reltol = 1e-4
.tran 10n {t_stop}
.save v(vdd) v(out) v(vin) v(vcm) v(rst_n) v(done) v(range)
+     v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)

.control
set filetype = binary
run
write range.raw
.endc

.end
