* ==============================================================================
* ota.spice   Two-stage Miller OTA with nulling resistor
* ==============================================================================
.subckt ota vdd vss inp inn out vbn trimp trimn

* ---- input pair ----
* 26 um2 each, gm/ID 13 at 18 uA; the low gm/ID drops the tail so M1/M2 stay
* saturated at vin 0.9 V and 1.08 V. L stays at 2u because a larger gate loads
* inn through the 1.5 kOhm feedback switch and costs phase margin.
xm1   trimp  inn    tail   vss  sg13_lv_nmos w=13u   l=2u   ng=2  as=4.42p  ad=2.47p  ps=27.36u pd=13.76u
xm2   trimn  inp    tail   vss  sg13_lv_nmos w=13u   l=2u   ng=2  as=4.42p  ad=2.47p  ps=27.36u pd=13.76u

* ---- mirror load ----
* gm/ID 20 keeps VSG low, L 0.5u keeps the mirror pole above 5x UGF
xm3   trimp  trimp  vdd    vdd  sg13_lv_pmos w=60u   l=0.5u ng=6  as=14.4p  ad=11.4p  ps=82.88u pd=62.28u
xm4   trimn  trimp  vdd    vdd  sg13_lv_pmos w=60u   l=0.5u ng=6  as=14.4p  ad=11.4p  ps=82.88u pd=62.28u

* ---- tail ----
* 18 unit fingers, 36 uA
xm5   tail   vbn    vss    vss  sg13_lv_nmos w=72u   l=12u  ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u

* ---- output stage ----
* gm/ID 20 at 140 uA, L 0.7u for gds6 at low VSD
xm6   out    trimn  vdd    vdd  sg13_lv_pmos w=560u  l=0.7u ng=56 as=109.4p ad=106.4p ps=601.9u pd=581.3u
* 66 unit fingers, gm/ID 10 and L 12u for gds7
xm7   out    vbn    vss    vss  sg13_lv_nmos w=264u  l=12u  ng=66 as=51.36p ad=50.16p ps=297.7u pd=289.1u

* ---- compensation ----
* Rz is about 2.9 kOhm (8/gm6). The zero sits below p2 and adds phase lead
* at crossover, because M6's gate (about 2 pF) pulls p2 close to the UGF.
xrz   trimn  zc     vss         rppd     w=1u  l=11u b=0
* 1.02 pF at typical
xcc   zc     out                cap_cmim w=26u l=26u

* ---- wire loads ----
* common-centroid pair and tail strap, about 30 um
cw_tail  tail   vss  5f
* short link between Rz and Cc
cw_zc    zc     vss  3f
* mirror and DAC feeds, about 60 um each
cw_trimp trimp  vss  10f
cw_trimn trimn  vss  10f

.ends ota
