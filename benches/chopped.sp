mostly-null chopped: default calibration, chopped calibration on a cal edge, chopped operation

* ==============================================================================
* chopped.sp   Whole buffer through the chopped sequence
* ==============================================================================

.param t_release = 6u
.param t_cal     = {t_release + 8u}
.param t_stop    = {t_cal + 46u}
.param period    = 500n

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

* ---- requests: chop high from power-up, one cal edge after the first done ----------
* chop is already high at reset release, which must still run the default search.
vchop     chop     0   pwl(0 0 1u {vdd})
vcal      cal      0   pwl(0 0 {t_cal} 0 {t_cal + 1n} {vdd})
vload     load     0   0
vcode_in  code_in  0   0

* ---- buffer -------------------------------------------------------------------
.include ip/core.spice
xcore     vdd 0 iref vin vcm out out
+         t0 t1 t2 t3 t4 t5 done sel_in sel_cm close_fb open_fb fire comp
+         phase f0 f1 f2 f3 f4 f5 fh  core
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
.save v(vdd) v(out) v(vin) v(rst_n) v(cal) v(done) v(phase)
+     v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(fc0) v(fc1) v(fc2) v(fc3) v(fc4) v(fc5)
+     i(vsupply)

.control
set filetype = binary
run
write chopped.raw
.endc

.end
