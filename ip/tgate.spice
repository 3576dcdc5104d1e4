* ==============================================================================
* tgate.spice   CMOS transmission gate with own enable drivers
* ==============================================================================
.subckt tgate vdd vss a b en

* ---- pass pair ----
* PMOS carries 0.7 V to 0.9 V at 1.08 V, sized for 1.5 kOhm at ss and -40 C
xpass_p  a       en_n    b       vdd  sg13_lv_pmos w=12u   l=0.13u ng=4   as=3.18p    ad=2.28p    ps=20.12u  pd=13.52u
xpass_n  a       en_buf  b       vss  sg13_lv_nmos w=3u    l=0.13u ng=2   as=1.02p    ad=0.57p    ps=7.36u   pd=3.76u  $ adds conduction below 0.7 V at tt and ff

* ---- enable drivers ----
xinv_n   en_n    en      vss     vss  sg13_lv_nmos w=0.6u  l=0.13u        as=0.204p   ad=0.204p   ps=1.88u   pd=1.88u  $ drives the 12u PMOS gate
xinv_p   en_n    en      vdd     vdd  sg13_lv_pmos w=1.2u  l=0.13u        as=0.408p   ad=0.408p   ps=3.08u   pd=3.08u
xbuf_n   en_buf  en_n    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u        as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u  $ minimum
xbuf_p   en_buf  en_n    vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u        as=0.204p   ad=0.204p   ps=1.88u   pd=1.88u
.ends tgate
