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

* ---- normal mode: input switch and loop closed, mid-scale code, done high ----
vsel_in   sel_in   0     {vdd}
vsel_cm   sel_cm   0     0
vclose    close_fb 0     {vdd}
vopen     open_fb  0     0
vfire     fire     0     0
vt5       t5       0     {vdd}
vt4       t4       0     0
vt3       t3       0     0
vt2       t2       0     0
vt1       t1       0     0
vt0       t0       0     0
vth       th       0     {vdd}

* ---- default mode: chopper in phase 0, fine code 100000, fine half with done ----
vphase    phase    0     0
vf5       f5       0     {vdd}
vf4       f4       0     0
vf3       f3       0     0
vf2       f2       0     0
vf1       f1       0     0
vf0       f0       0     0
vfh       fh       0     {vdd}

.include ip/core.spice
xcore     vdd 0 iref vin vcm out sense
+         t0 t1 t2 t3 t4 t5 th sel_in sel_cm close_fb open_fb fire comp
+         phase f0 f1 f2 f3 f4 f5 fh  core
cload     out   0  2p
ccomp     comp  0  5f
