* ==============================================================================
* follower.spice   Buffer in normal mode for the small-signal benches
* ==============================================================================

* The including deck drives vin_src, and ties or breaks the loop between
* out and sense.

vsupply   vdd      0     {vdd}
iref_src  vdd      iref  10u
rvin      vin_src  vin   1k
vvcm      vcm_src  0     0.8
rvcm      vcm_src  vcm   1k

* ---- normal mode: input switch and loop closed, done high ----
* trim_code and chop_phase default to the reset code 100000 and phase 0. The
* fine code is 100000 and its half cell is on done XOR phase, so both gate
* levels follow chop_phase as the SAR drives them.
.param trim_code = 32
.param chop_phase = 0
.param fine_gate = {1 - chop_phase}
vsel_in   sel_in   0     {vdd}
vsel_cm   sel_cm   0     0
vclose    close_fb 0     {vdd}
vopen     open_fb  0     0
vfire     fire     0     0
vt5       t5       0     {vdd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
vt4       t4       0     {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vt3       t3       0     {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vt2       t2       0     {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vt1       t1       0     {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vt0       t0       0     {vdd * (trim_code - 2 * floor(trim_code / 2))}
vth       th       0     {vdd}

* ---- choppers held in one phase, fine code 100000 XOR phase ----
vphase    phase    0     {vdd * chop_phase}
vf5       f5       0     {vdd * fine_gate}
vf4       f4       0     {vdd * chop_phase}
vf3       f3       0     {vdd * chop_phase}
vf2       f2       0     {vdd * chop_phase}
vf1       f1       0     {vdd * chop_phase}
vf0       f0       0     {vdd * chop_phase}
vfh       fh       0     {vdd * fine_gate}

.include ip/core.spice
xcore     vdd 0 iref vin vcm out sense
+         t0 t1 t2 t3 t4 t5 th sel_in sel_cm close_fb open_fb fire comp
+         phase f0 f1 f2 f3 f4 f5 fh  core
cload     out   0  2p
ccomp     comp  0  5f
