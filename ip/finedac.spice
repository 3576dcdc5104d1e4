.subckt finedac vdd vss vbdac f0 f1 f2 f3 f4 f5 fh trimp trimn
xs0    pref   vbdac  vss    vss  sg13_lv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1    pref   vbdac  vss    vss  sg13_lv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2    pref   vbdac  vss    vss  sg13_lv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3    pref   vbdac  vss    vss  sg13_lv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpd    pref   pref   vdd    vdd  sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpo    nref   pref   vdd    vdd  sg13_lv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpb    vlad   pref   vdd    vdd  sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnd    nref   nref   vss    vss  sg13_lv_nmos w=16u l=8u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xns    n5     nref   vss    vss  sg13_lv_nmos w=16u l=8u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xlift  vlad   vlad   knee   vss  sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xknee  knee   nref   vss    vss  sg13_lv_nmos w=16u l=8u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xl5a   m5     vlad   n5     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl5b   t5     vlad   m5     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5    n4     vlad   n5     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl4a   m4     vlad   n4     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl4b   t4     vlad   m4     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4    n3     vlad   n4     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3a   m3     vlad   n3     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3b   t3     vlad   m3     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3    n2     vlad   n3     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2a   m2     vlad   n2     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2b   t2     vlad   m2     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2    n1     vlad   n2     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl1a   m1     vlad   n1     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl1b   t1     vlad   m1     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1    n0     vlad   n1     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl0a   m0     vlad   n0     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl0b   t0     vlad   m0     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm0    nh     vlad   n0     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlha   mh     vlad   nh     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlhb   th     vlad   mh     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlda   md     vlad   nh     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xldb   td     vlad   md     vss  sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xswp5  trimp  f5_n   t5     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswn5  trimn  f5_buf t5     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswp4  trimp  f4_n   t4     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswn4  trimn  f4_buf t4     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswp3  trimp  f3_n   t3     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswn3  trimn  f3_buf t3     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswp2  trimp  f2_n   t2     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswn2  trimn  f2_buf t2     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswp1  trimp  f1_n   t1     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswn1  trimn  f1_buf t1     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswp0  trimp  f0_n   t0     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswn0  trimn  f0_buf t0     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswph  trimp  fh_n   th     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswnh  trimn  fh_buf th     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswd   trimp  vdd    td     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvn5 f5_n   f5     vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvp5 f5_n   f5     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbufn5 f5_buf f5_n   vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbufp5 f5_buf f5_n   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xinvn4 f4_n   f4     vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvp4 f4_n   f4     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbufn4 f4_buf f4_n   vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbufp4 f4_buf f4_n   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xinvn3 f3_n   f3     vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvp3 f3_n   f3     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbufn3 f3_buf f3_n   vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbufp3 f3_buf f3_n   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xinvn2 f2_n   f2     vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvp2 f2_n   f2     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbufn2 f2_buf f2_n   vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbufp2 f2_buf f2_n   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xinvn1 f1_n   f1     vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvp1 f1_n   f1     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbufn1 f1_buf f1_n   vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbufp1 f1_buf f1_n   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xinvn0 f0_n   f0     vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvp0 f0_n   f0     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbufn0 f0_buf f0_n   vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbufp0 f0_buf f0_n   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xinvnh fh_n   fh     vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvph fh_n   fh     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbufnh fh_buf fh_n   vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbufph fh_buf fh_n   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
cw_vlad vlad vss 5f
cw_n5 n5 vss 3f
.ends finedac
