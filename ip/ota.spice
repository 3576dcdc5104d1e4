* ==============================================================================
* ota.spice   Two-stage Miller OTA with nulling resistor
* ==============================================================================
.subckt ota vdd vss inp inn out vbn trimp trimn

* ---- input pair ----
* 32 um2 each for about 1.2 mV sigma(Vos). gm/ID 11.5 at 31 uA (tt), 14 cold and
* 8.7 hot, so gm1/Cc holds 20 MHz at ss, 1.08 V, 125 C. L 2u keeps gm/gds near
* 25 with the drain 0.15 V to 0.2 V above the tail at vin 0.9 V.
xm1   trimp  inn    tail   vss  sg13_lv_nmos w=16u   l=2u    ng=4  as=4.24p  ad=3.04p  ps=26.12u pd=17.52u
xm2   trimn  inp    tail   vss  sg13_lv_nmos w=16u   l=2u    ng=4  as=4.24p  ad=3.04p  ps=26.12u pd=17.52u

* ---- mirror load ----
* gm/ID 20 (tt) keeps VSG near VSG6 and M1 out of triode at vin 0.9 V.
* L 0.5u holds the mirror pole above 5x UGF with the DAC drains on trimp.
xm3   trimp  trimp  vdd    vdd  sg13_lv_pmos w=100u  l=0.5u  ng=10 as=22p    ad=19p    ps=124.4u pd=103.8u
xm4   trimn  trimp  vdd    vdd  sg13_lv_pmos w=100u  l=0.5u  ng=10 as=22p    ad=19p    ps=124.4u pd=103.8u

* ---- tail ----
* 31 unit fingers, 62 uA
xm5   tail   vbn    vss    vss  sg13_lv_nmos w=124u  l=12u   ng=31 as=24.16p ad=24.16p ps=140.1u pd=140.1u

* ---- output stage ----
* 190 uA at 0.36 uA/um: gm/ID 20 (tt), 23 cold, 16 hot. L 0.45u keeps the gate
* near 1.2 pF (the first cut had 2 pF), so Rz can stay near 2/gm6.
xm6   out    trimn  vdd    vdd  sg13_lv_pmos w=540u  l=0.45u ng=54 as=105.6p ad=102.6p ps=581.1u pd=560.5u
* 90 unit fingers, L 12u for gds7
xm7   out    vbn    vss    vss  sg13_lv_nmos w=360u  l=12u   ng=90 as=69.6p  ad=68.4p  ps=402.8u pd=394.2u

* ---- compensation ----
* About 580 Ohm at tt, 2.3/gm6. The drawn layout adds about 0.1 pF on trimn
* and 0.06 pF on trimp, and at 1.5/gm6 the extracted follower kept only 54 deg
* with ss devices at -40 C and the fast corner's passives.
xrz   trimn  zc     vss         rppd     w=1u  l=2u   b=0
* 1.45 pF at typical
xcc   zc     out                cap_cmim w=31u l=31u

.ends ota
