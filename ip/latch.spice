* ==============================================================================
* latch.spice   StrongARM comparator with SR output latch
* ==============================================================================

.subckt latch vdd vss inp inn fire comp

* ---- fire buffer ----
* minimum inverter, fire sees about 2 fF
xfire1n  fireb  fire   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfire1p  fireb  fire   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives the tail and four precharge gates, about 60 fF
xfire2n  eval   fireb  vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=2  as=0.68p ad=0.38p ps=5.36u pd=2.76u
xfire2p  eval   fireb  vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u

* ---- tail ----
* Narrow, so it limits the pair's current. The pair then runs at a higher
* gm/ID and integrates for longer before the cross-coupled devices
* conduct, which divides their offset. A 4u/0.13u tail in triode left
* 3.2 mV of trip sigma at ff, 1.08 V, 125 C even with a 32u pair. 1u/2u
* gave 1.6 mV there (extracted) but took 13 ns to decide at ss, 1.08 V,
* 125 C, where the buffer's trip bench reads comp 12 ns after fire.
* 2u/0.5u gives 2.1 mV and 5.7 ns.
xtail    tail   eval   vss   vss  sg13_lv_nmos w=2u   l=0.5u  ng=2  as=0.68p ad=0.38p ps=5.36u pd=2.76u

* ---- input pair ----
* 16 um2 each for sigma(dVT) 1.4 mV, L 1u keeps the 2 nm L spread at 0.2 %
xin_p    mid_n  inp    tail  vss  sg13_lv_nmos w=16u  l=1u    ng=8  as=3.64p ad=3.04p ps=23.64u pd=19.04u
xin_n    mid_p  inn    tail  vss  sg13_lv_nmos w=16u  l=1u    ng=8  as=3.64p ad=3.04p ps=23.64u pd=19.04u

* ---- kickback reservoir ----
* inp carries the 2 pF output load, but inn has only its gate and a source
* of some kOhm. When eval rises, the channel charge of the pair then pulls
* inn about ten times further than inp and moves the trip point by more
* than 30 mV. inn therefore gets about 2 pF as well, so that the kick stays
* common mode.
xcinn    inn    vss   cap_cmim w=36u l=36u

* ---- cross-coupled pair ----
* 4 um2 each, wide and short. The trip point follows these devices more
* closely as L grows, so four times the area at the old W/L (8u/1u) only
* took the sigma from 4.6 mV to 4.4 mV, and 4u/2u gave 9.8 mV.
xlatn_n  out_n  out_p  mid_n vss  sg13_lv_nmos w=16u  l=0.25u ng=8  as=3.64p ad=3.04p ps=23.64u pd=19.04u
xlatn_p  out_p  out_n  mid_p vss  sg13_lv_nmos w=16u  l=0.25u ng=8  as=3.64p ad=3.04p ps=23.64u pd=19.04u
xlatp_n  out_n  out_p  vdd   vdd  sg13_lv_pmos w=16u  l=0.25u ng=8  as=3.64p ad=3.04p ps=23.64u pd=19.04u
xlatp_p  out_p  out_n  vdd   vdd  sg13_lv_pmos w=16u  l=0.25u ng=8  as=3.64p ad=3.04p ps=23.64u pd=19.04u

* ---- precharge ----
* 1u at minimum L resets the four nodes to vdd well inside the 250 ns
* precharge, and adds little capacitance to the regenerating nodes
xpre_on  out_n  eval   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_op  out_p  eval   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_mn  mid_n  eval   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_mp  mid_p  eval   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- output buffers ----
* Near balance out_n and out_p fall together to about 0.5 V before they
* split. The buffers are skewed low (strong NMOS, weak long PMOS) so that
* they do not switch in that common dip, which would glitch comp. They
* also keep the SR latch from kicking the out nodes, which shifted the
* trip point by up to 2 mV with the previous decision.
xbuf_nn  set    out_n  vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuf_np  set    out_n  vdd   vdd  sg13_lv_pmos w=0.5u l=0.5u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuf_pn  reset  out_p  vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuf_pp  reset  out_p  vdd   vdd  sg13_lv_pmos w=0.5u l=0.5u  ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- SR latch ----
* NOR pair, holds while set and reset are both low in precharge. PMOS 4x
* NMOS because two PMOS sit in series in each gate.
xsr_qn1  q      reset  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsr_qn2  q      qb     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsr_qp1  sr_q   reset  vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsr_qp2  q      qb     sr_q  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsr_bn1  qb     set    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsr_bn2  qb     q      vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsr_bp1  sr_qb  set    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsr_bp2  qb     q      sr_qb vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- output ----
* drives the a-to-d bridge and about 5 fF of wiring
xout_n   comp   qb     vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_p   comp   qb     vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dummy load on q, matching the output inverter on qb
xdum_n   qdum   q      vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdum_p   qdum   q      vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends latch
