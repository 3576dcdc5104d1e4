* ==============================================================================
* finedac.spice   Fine trim DAC, M-2M divider of 4 Iu
* ==============================================================================
.subckt finedac vdd vss vbdac f0 f1 f2 f3 f4 f5 fh trimp trimn

* ---- 4 Iu reference ----------------------------------------------------------
* Four unit fingers of the coarse DAC, each its own instance, are the only load
* this block puts on vbdac. They sink from a PMOS diode rather than from the
* ladder, because at 1.08 V and 125 C a finger needs 0.37 V with margin and the
* trim nodes may sit at 0.53 V, which leaves the ladder too little headroom.
xs0     pref    vbdac   vss     vss  sg13_lv_nmos w=0.3u l=40u   as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  $ unit finger
xs1     pref    vbdac   vss     vss  sg13_lv_nmos w=0.3u l=40u   as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xs2     pref    vbdac   vss     vss  sg13_lv_nmos w=0.3u l=40u   as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xs3     pref    vbdac   vss     vss  sg13_lv_nmos w=0.3u l=40u   as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u

* ---- mirrors ------------------------------------------------------------------
* Strong inversion in the PMOS, because the kit's output conductance in weak
* inversion turned the 0.5 V difference in VSD into a 47 % error at fast. Every
* device of one mirror is built from fingers of one width, because 1u and 4u
* single devices of the same W/L differed by a factor of 2 in current. The
* branches run at 16 Iu and 32 Iu, so that the bias and the ladder's gates
* settle within the 6 us reset. At 2 Iu they took 100 us, and the buffer's
* offset drifted by 0.1 mV through the default search.
xpd     pref    pref    vdd     vdd  sg13_lv_pmos w=1u   l=5u         as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ small, only 4 Iu charges it
xpo     nref    pref    vdd     vdd  sg13_lv_pmos w=4u   l=5u   ng=4  as=1.06p   ad=0.76p   ps=8.12u   pd=5.52u   $ 16 Iu
xpb     vlad    pref    vdd     vdd  sg13_lv_pmos w=8u   l=5u   ng=8  as=1.82p   ad=1.52p   ps=13.64u  pd=11.04u  $ 32 Iu, charges the ladder's gates
xnd     nref    nref    vss     vss  sg13_lv_nmos w=8u   l=16u  ng=4  as=2.12p   ad=1.52p   ps=14.12u  pd=9.52u   $ 16 Iu, VDSsat near 4 Ut
xns     n5      nref    vss     vss  sg13_lv_nmos w=2u   l=16u        as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ the 4 Iu source, 32 um2 for 2 % match

* ---- ladder gate bias ---------------------------------------------------------
* xknee copies the source at half its current and sits in triode at about
* 0.7 Ut. xlift, diode connected and far denser than the ladder, lifts n5 above
* the knee by the difference of the two gate voltages.
xknee   knee    nref    vss     vss  sg13_lv_nmos w=32u  l=16u  ng=16 as=6.68p   ad=6.08p   ps=42.68u  pd=38.08u  $ 16 copies of xns at 32 Iu
xlift   vlad    vlad    knee    vss  sg13_lv_nmos w=4.8u l=40u  ng=16 as=1.002p  ad=0.912p  ps=12.08u  pd=10.88u  $ 16 unit fingers at 32 Iu

* ---- M-2M ladder --------------------------------------------------------------
* Every device is one 1u x 20u unit on vlad. Node nk passes half its current up
* the 2M leg (xlka, xlkb) to terminal tk and half along xmk. nh ends in two 2M
* legs, the half cell and a dump leg. The units are small because the ladder's
* nodes carry nA and charge its channels: 4u x 80u units left the offset
* settling for 20 us. 20 um2 still holds the DNL near 0.2 LSB nominal and
* within 0.5 LSB over eight draws.
xl5a    m5      vlad    n5      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xl5b    t5      vlad    m5      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xm5     n4      vlad    n5      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xl4a    m4      vlad    n4      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xl4b    t4      vlad    m4      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xm4     n3      vlad    n4      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xl3a    m3      vlad    n3      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xl3b    t3      vlad    m3      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xm3     n2      vlad    n3      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xl2a    m2      vlad    n2      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xl2b    t2      vlad    m2      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xm2     n1      vlad    n2      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xl1a    m1      vlad    n1      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xl1b    t1      vlad    m1      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xm1     n0      vlad    n1      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xl0a    m0      vlad    n0      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xl0b    t0      vlad    m0      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xm0     nh      vlad    n0      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xlha    mh      vlad    nh      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xlhb    th      vlad    mh      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xlda    md      vlad    nh      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xldb    td      vlad    md      vss  sg13_lv_nmos w=1u   l=20u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* ---- steering switches -------------------------------------------------------
* One small size for every bit. The legs are pinched off, so a switch's drop and
* mismatch do not reach the division, and the gate charge stays near 1.5 fC a
* trim node. At the highest trim level a switch is close to saturation. At
* 1.08 V and 125 C the legs are not pinched off at the lowest trim level, and
* the division there leans on trimp and trimn sitting together.
* The dump leg's 0.5 LSB goes to trimp through an always-on switch, so its
* terminal sits with the others. CH2 chops it away as it does the coarse DAC.
xswp5   trimp   f5_n    t5      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xswn5   trimn   f5_buf  t5      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xswp4   trimp   f4_n    t4      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xswn4   trimn   f4_buf  t4      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xswp3   trimp   f3_n    t3      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xswn3   trimn   f3_buf  t3      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xswp2   trimp   f2_n    t2      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xswn2   trimn   f2_buf  t2      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xswp1   trimp   f1_n    t1      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xswn1   trimn   f1_buf  t1      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xswp0   trimp   f0_n    t0      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xswn0   trimn   f0_buf  t0      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xswph   trimp   fh_n    th      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xswnh   trimn   fh_buf  th      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xswd    trimp   vdd     td      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u

* ---- gate drivers ------------------------------------------------------------
* minimum inverters, bit -> _n (trimp switch) -> _buf (trimn switch)
xinvn5  f5_n    f5      vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xinvp5  f5_n    f5      vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xbufn5  f5_buf  f5_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xbufp5  f5_buf  f5_n    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xinvn4  f4_n    f4      vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xinvp4  f4_n    f4      vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xbufn4  f4_buf  f4_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xbufp4  f4_buf  f4_n    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xinvn3  f3_n    f3      vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xinvp3  f3_n    f3      vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xbufn3  f3_buf  f3_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xbufp3  f3_buf  f3_n    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xinvn2  f2_n    f2      vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xinvp2  f2_n    f2      vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xbufn2  f2_buf  f2_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xbufp2  f2_buf  f2_n    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xinvn1  f1_n    f1      vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xinvp1  f1_n    f1      vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xbufn1  f1_buf  f1_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xbufp1  f1_buf  f1_n    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xinvn0  f0_n    f0      vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xinvp0  f0_n    f0      vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xbufn0  f0_buf  f0_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xbufp0  f0_buf  f0_n    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xinvnh  fh_n    fh      vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xinvph  fh_n    fh      vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
xbufnh  fh_buf  fh_n    vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xbufph  fh_buf  fh_n    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u

* ---- wire loads ---------------------------------------------------------------
* estimated until the block is drawn, 0.1 fF/um
cw_vlad   vlad    vss  6f    $ 60 um, gate line along the ladder
cw_n5     n5      vss  4f
cw_pref   pref    vss  4f
cw_nref   nref    vss  4f
cw_trimp  trimp   vss  6f    $ 60 um, switch row
cw_trimn  trimn   vss  6f
.ends finedac
