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

* ---- modes tied off: no cal, no load ------------------------------------------------
vcal      cal      0   0
vload     load     0   0
vcode_in  code_in  0   0

* ---- top level with the offset source ------------------------------------------
* The wiring of the core, with the bench's own offset in series with the pair's
* non-inverting input, between the switches' node and the OTA's pin. A positive
* offset_mv raises out above vin.
.subckt core_offset vdd vss iref vin vcm out sense
+ t0 t1 t2 t3 t4 t5 th sel_in sel_cm close_fb open_fb fire comp

xbias    vdd vss iref vbn vbdac                          bias

xota     vdd vss inp_pin inn out vbn trimp trimn         ota
voffset  inp_pin inp  {offset_mv * 1m}

xtrim    vdd vss vbdac t0 t1 t2 t3 t4 t5 th trimp trimn  trimdac

xs_in    vdd vss vin   inp sel_in                        tgate
xs_cm    vdd vss vcm   inp sel_cm                        tgate
xs_fb    vdd vss sense inn close_fb                      tgate
xs_int   vdd vss vcm   inn open_fb                       tgate

xlatch   vdd vss out vcm fire comp                       latch

* route loads of the core
cw_trimp  trimp  vss  15f
cw_trimn  trimn  vss  15f
cw_inn    inn    vss  10f
cw_inp    inp    vss  10f
cw_sense  sense  vss  20f
cw_out    out    vss  15f
cw_vcm    vcm    vss  20f
cw_vbn    vbn    vss  15f
cw_vbdac  vbdac  vss  20f

.ends core_offset

* ---- buffer -------------------------------------------------------------------
xcore     vdd 0 iref vin vcm out out
+         t0 t1 t2 t3 t4 t5 done sel_in sel_cm close_fb open_fb fire comp  core_offset
cload     out  0  2p
ccomp     comp 0  5f

* ---- SAR through d_cosim ------------------------------------------------------
abits_in  [clk rst_n comp cal load code_in code_in code_in code_in code_in code_in]
+         [dclk drst_n dcomp dcal dload dci5 dci4 dci3 dci2 dci1 dci0]  to_logic
adut      [dclk drst_n dcomp dcal dload dci5 dci4 dci3 dci2 dci1 dci0]
+         [dt5 dt4 dt3 dt2 dt1 dt0 dsel_in dsel_cm dclose_fb dopen_fb dfire ddone
+          dc5 dc4 dc3 dc2 dc1 dc0 drange]  sar
abits_out [dt5 dt4 dt3 dt2 dt1 dt0 dsel_in dsel_cm dclose_fb dopen_fb dfire ddone
+          dc5 dc4 dc3 dc2 dc1 dc0 drange]
+         [t5 t4 t3 t2 t1 t0 sel_in sel_cm close_fb open_fb fire done
+          c5 c4 c3 c2 c1 c0 range]  to_analog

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
