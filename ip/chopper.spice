* ==============================================================================
* chopper.spice   CMOS changeover for the pair's gates (CH1)
* ==============================================================================
.subckt chopper vdd vss a b c d phase

* ---- pass pairs ----
* The PMOS carries the current. Each PMOS has its own well tied to its c or d
* side, which lowers |VT| by about 70 mV against a vdd well. 24u keeps the
* block below 400 Ohm over 0.7 V to 0.9 V at slow, and wider switches cost
* more phase margin through their capacitance on inn than their resistance
* saves. The NMOS adds conduction at the fast corner's low input levels and is
* kept small for its junctions. The shared inner diffusion faces a and b, the
* outer ones the well's side.
xp_ac    a       phase_buf c       c    sg13_lv_pmos w=24u   l=0.13u ng=2   as=8.16p    ad=4.56p    ps=49.36u  pd=24.76u
xn_ac    a       phase_n   c       vss  sg13_lv_nmos w=4u    l=0.13u        as=1.36p    ad=1.36p    ps=8.68u   pd=8.68u
xp_bd    b       phase_buf d       d    sg13_lv_pmos w=24u   l=0.13u ng=2   as=8.16p    ad=4.56p    ps=49.36u  pd=24.76u
xn_bd    b       phase_n   d       vss  sg13_lv_nmos w=4u    l=0.13u        as=1.36p    ad=1.36p    ps=8.68u   pd=8.68u
xp_ad    a       phase_n   d       d    sg13_lv_pmos w=24u   l=0.13u ng=2   as=8.16p    ad=4.56p    ps=49.36u  pd=24.76u
xn_ad    a       phase_buf d       vss  sg13_lv_nmos w=4u    l=0.13u        as=1.36p    ad=1.36p    ps=8.68u   pd=8.68u
xp_bc    b       phase_n   c       c    sg13_lv_pmos w=24u   l=0.13u ng=2   as=8.16p    ad=4.56p    ps=49.36u  pd=24.76u
xn_bc    b       phase_buf c       vss  sg13_lv_nmos w=4u    l=0.13u        as=1.36p    ad=1.36p    ps=8.68u   pd=8.68u

* ---- gate drivers ----
* phase_n turns the phase 0 NMOS off and the phase 1 PMOS on one inverter delay
* before phase_buf moves the other two, so the PMOS overlap for 0.17 ns to
* 0.33 ns at each edge and join a, b, c and d briefly. The nodes on either side sit within
* millivolts of each other in the buffer, and a plain chain keeps the block's
* operating point free of feedback.
xinv_n   phase_n   phase    vss  vss  sg13_lv_nmos w=1u    l=0.13u        as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u  $ two 24u PMOS and two 4u NMOS gates
xinv_p   phase_n   phase    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u        as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u
xbuf_n   phase_buf phase_n  vss  vss  sg13_lv_nmos w=1u    l=0.13u        as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u  $ the same load
xbuf_p   phase_buf phase_n  vdd  vdd  sg13_lv_pmos w=2u    l=0.13u        as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u

* ---- wire loads ----
* estimated until the block is drawn: 20 um of Metal1 and Metal2 a net
cw_a     a        vss  2f
cw_b     b        vss  2f
cw_c     c        vss  2f
cw_d     d        vss  2f
cw_n     phase_n    vss  4f
cw_buf   phase_buf  vss  4f
.ends chopper
