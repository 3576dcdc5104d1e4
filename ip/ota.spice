* ==============================================================================
* ota.spice   Two-stage Miller OTA with nulling resistor
* ==============================================================================
.subckt ota vdd vss inp inn out vbn trimp trimn mirror drive

* ---- input pair ----
* 32 um2 each for about 1.3 mV sigma(Vos). 40 uA each, gm1 416 uS at tt
* (gm/ID 10.4) and 497 uS at slow, so gm1/Cc holds 22 MHz and an integration
* gain of 70 at 1.08 V and 125 C. A 24u x 3u pair added gate charge on inn and
* cost the follower 12 deg at ss, -40 C.
xm1   trimp  inn    tail   vss  sg13_lv_nmos w=16u   l=2u    ng=4  as=4.24p  ad=3.04p  ps=26.12u pd=17.52u
xm2   trimn  inp    tail   vss  sg13_lv_nmos w=16u   l=2u    ng=4  as=4.24p  ad=3.04p  ps=26.12u pd=17.52u

* ---- mirror load ----
* gm/ID 19 at 43 uA (tt) keeps VSG near VSG6 and M1 out of triode at vin 0.9 V.
* L 0.5u keeps the gate line (mirror) at 0.52 pF (tt), so the mirror pole
* stays above 4x UGF with the DAC drains and route load added.
xm3   trimp  mirror vdd    vdd  sg13_lv_pmos w=100u  l=0.5u  ng=10 as=22p    ad=19p    ps=124.4u pd=103.8u
xm4   trimn  mirror vdd    vdd  sg13_lv_pmos w=100u  l=0.5u  ng=10 as=22p    ad=19p    ps=124.4u pd=103.8u

* ---- tail ----
* 40 unit fingers, 80 uA
xm5   tail   vbn    vss    vss  sg13_lv_nmos w=160u  l=12u   ng=40 as=31.6p  ad=30.4p  ps=183.8u pd=175.2u

* ---- output stage ----
* 171 uA, gm6 3.4 mS (gm/ID 20) at tt and 4.0 mS at slow, with 0.58 pF of gate.
* W/L sets VSG6 level with VSG3 at the mirror current, so the systematic offset
* stays within about one trim step. L 0.35u rather than 0.45u gave 4.6 deg at
* ss, -40 C for 0.6 dB of DC gain at tt.
xm6   out    drive  vdd    vdd  sg13_lv_pmos w=360u  l=0.35u ng=36 as=71.4p  ad=68.4p  ps=394.3u pd=373.7u
* 80 unit fingers, L 12u for gds7
xm7   out    vbn    vss    vss  sg13_lv_nmos w=320u  l=12u   ng=80 as=62p    ad=60.8p  ps=359u   pd=350.4u

* ---- compensation ----
* About 1.35 kOhm at tt, 4.6/gm6, which puts the zero under p2 once the route
* and drawn loads sit on drive and out. Each um of length (257 Ohm) gave about
* 3 deg at ss, -40 C with the fast corner's passives.
xrz   drive  zc     vss         rppd     w=1u  l=5u   b=0
* 1.45 pF at typical
xcc   zc     out                cap_cmim w=31u l=31u

.ends ota
