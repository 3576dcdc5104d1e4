* ==============================================================================
* chopper_trim.spice   PMOS changeover for the trim nodes (CH2)
* ==============================================================================
.subckt chopper_trim vdd vss a b c d phase

* ---- pass devices ----
* The trim nodes sit at vdd - VSG3, 0.60 V at ss, 1.08 V, -40 C, where a PMOS
* with its well on its c or d side is barely above threshold and an NMOS with
* its gate at vdd is off at every corner. So the switches are PMOS alone. The
* resistance of the switch to drive makes a pole with the first-stage node, and
* width adds as much capacitance there as it takes off resistance: 32u (about
* 0.8 kOhm at 0.60 V) gives the follower most margin at 1.08 V without losing
* any at 1.32 V. All four are one size, so each first-stage node takes as much
* channel charge from the closing switch as it gets from the opening one.
* The shared inner diffusions face a and b, the outer ones the well's side.
xp_ac    a       phase_buf c       c    sg13_lv_pmos w=32u   l=0.13u ng=4   as=8.48p    ad=6.08p    ps=50.12u  pd=33.52u
xp_bd    b       phase_buf d       d    sg13_lv_pmos w=32u   l=0.13u ng=4   as=8.48p    ad=6.08p    ps=50.12u  pd=33.52u
xp_ad    a       phase_n   d       d    sg13_lv_pmos w=32u   l=0.13u ng=4   as=8.48p    ad=6.08p    ps=50.12u  pd=33.52u
xp_bc    b       phase_n   c       c    sg13_lv_pmos w=32u   l=0.13u ng=4   as=8.48p    ad=6.08p    ps=50.12u  pd=33.52u

* ---- gate drivers ----
* phase_n turns the phase 1 pair on one inverter delay before phase_buf turns
* the phase 0 pair off, so the mirror's diode is never left open at an edge.
xinv_n   phase_n   phase    vss  vss  sg13_lv_nmos w=1u    l=0.13u        as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u  $ two 32u PMOS gates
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
.ends chopper_trim
