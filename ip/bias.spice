* ==============================================================================
* bias.spice   Reference mirror and trim DAC unit bias
* ==============================================================================
.subckt bias vdd vss iref vbn vbdac

* ---- reference diode ----
* 5 fingers of 4u x 12u at 10 uA, the unit finger of the tail and M7.
* gm/ID is about 10, so M7 has a high Early voltage. Drawn as five separate
* fingers between dummies, as the tail's are, so no diffusion is shared.
xmd   iref   iref   vss    vss  sg13_lv_nmos w=20u   l=12u ng=5  as=6.8p   ad=6.8p   ps=43.4u  pd=43.4u
* Series rppd (about 0.6 kOhm) separates the iref pin from the gate line, so the
* tail's kickback is filtered by the mirror gates before it reaches the bench source.
xriso iref   vbn    vss         rppd w=1u l=2u b=0

* ---- DAC branch ----
* 6.7 uA at tt, not the 5.25 uA of the width ratio, because one 10.5u finger
* does not scale from the diode's 4u fingers. Iu = Ibranch/64 = 105 nA sets a
* trim step of 0.51 mV at typical.
xmbr  pbd    vbn    vss    vss  sg13_lv_nmos w=10.5u l=12u ng=1  as=3.57p  ad=3.57p  ps=21.68u pd=21.68u
* 1:1 PMOS mirror, L 2u for matching. Each finger is drawn alone, ABBA
* between dummies, so the drains have no shared diffusion either.
xmpd  pbd    pbd    vdd    vdd  sg13_lv_pmos w=8u    l=2u  ng=2  as=2.72p  ad=2.72p  ps=17.36u pd=17.36u
xmpm  vbdac  pbd    vdd    vdd  sg13_lv_pmos w=8u    l=2u  ng=2  as=2.72p  ad=2.72p  ps=17.36u pd=17.36u
* 64 DAC unit fingers (0.3u x 40u), so the units mirror it exactly. Drawn as
* the DAC's own rows, one finger each, so every finger has both its ends.
xmdac vbdac  vbdac  vss    vss  sg13_lv_nmos w=19.2u l=40u ng=64 as=6.528p ad=6.528p ps=81.92u pd=81.92u

.ends bias
