mostly-null gmid: sg13_lv_nmos and sg13_lv_pmos over gm/ID

* ==============================================================================
* gmid.sp   lv device charts, VGS swept at fixed VDS
* ==============================================================================

* Every device is 5 um wide in one finger, with its source and bulk at ground.
* The PMOS gate follows the NMOS gate with the opposite sign, so one sweep
* takes both types.

.include ip/bias.spice

vsupply   vdd      0     {vdd}
iref_src  vdd      iref  10u
xbias     vdd 0 iref vbn vbdac  bias

* ---- NMOS, one per length ----------------------------------------------------
vgn       gn       0     0
vdn       dn       0     0.3
xn0p13    dn  gn  0  0  sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn0p25    dn  gn  0  0  sg13_lv_nmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn0p45    dn  gn  0  0  sg13_lv_nmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn0p5     dn  gn  0  0  sg13_lv_nmos w=5u l=0.5u  as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn0p75    dn  gn  0  0  sg13_lv_nmos w=5u l=0.75u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn1       dn  gn  0  0  sg13_lv_nmos w=5u l=1u    as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn2       dn  gn  0  0  sg13_lv_nmos w=5u l=2u    as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn3       dn  gn  0  0  sg13_lv_nmos w=5u l=3u    as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn12      dn  gn  0  0  sg13_lv_nmos w=5u l=12u   as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn40      dn  gn  0  0  sg13_lv_nmos w=5u l=40u   as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---- PMOS, one per length ----------------------------------------------------
egp       gp       0     gn  0  -1
vdp       dp       0     -0.3
xp0p13    dp  gp  0  0  sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp0p25    dp  gp  0  0  sg13_lv_pmos w=5u l=0.25u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp0p45    dp  gp  0  0  sg13_lv_pmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp0p5     dp  gp  0  0  sg13_lv_pmos w=5u l=0.5u  as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp0p75    dp  gp  0  0  sg13_lv_pmos w=5u l=0.75u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp1       dp  gp  0  0  sg13_lv_pmos w=5u l=1u    as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp2       dp  gp  0  0  sg13_lv_pmos w=5u l=2u    as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp3       dp  gp  0  0  sg13_lv_pmos w=5u l=3u    as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp12      dp  gp  0  0  sg13_lv_pmos w=5u l=12u   as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp40      dp  gp  0  0  sg13_lv_pmos w=5u l=40u   as=1.7p ad=1.7p ps=10.68u pd=10.68u

.control
set filetype = binary

* ---- DAC branch of the bias block --------------------------------------------
* Its mirror is not made of the reference diode's fingers, so its current is
* read here rather than taken from the width ratio.
op
let branch_ua = 1e6 * @n.xbias.xmbr.nsg13_lv_nmos[ids]
let reference_ua = 1e6 * @n.xbias.xmd.nsg13_lv_nmos[ids]
write bias branch_ua reference_ua
let value = v(vdd)
set supply = "$&value"

* ---- sweeps ------------------------------------------------------------------
save @n.xn0p13.nsg13_lv_nmos[ids] @n.xn0p13.nsg13_lv_nmos[gm] @n.xn0p13.nsg13_lv_nmos[gds] @n.xn0p13.nsg13_lv_nmos[vdss] @n.xn0p13.nsg13_lv_nmos[cgg]
save @n.xn0p25.nsg13_lv_nmos[ids] @n.xn0p25.nsg13_lv_nmos[gm] @n.xn0p25.nsg13_lv_nmos[gds] @n.xn0p25.nsg13_lv_nmos[vdss] @n.xn0p25.nsg13_lv_nmos[cgg]
save @n.xn0p45.nsg13_lv_nmos[ids] @n.xn0p45.nsg13_lv_nmos[gm] @n.xn0p45.nsg13_lv_nmos[gds] @n.xn0p45.nsg13_lv_nmos[vdss] @n.xn0p45.nsg13_lv_nmos[cgg]
save @n.xn0p5.nsg13_lv_nmos[ids] @n.xn0p5.nsg13_lv_nmos[gm] @n.xn0p5.nsg13_lv_nmos[gds] @n.xn0p5.nsg13_lv_nmos[vdss] @n.xn0p5.nsg13_lv_nmos[cgg]
save @n.xn0p75.nsg13_lv_nmos[ids] @n.xn0p75.nsg13_lv_nmos[gm] @n.xn0p75.nsg13_lv_nmos[gds] @n.xn0p75.nsg13_lv_nmos[vdss] @n.xn0p75.nsg13_lv_nmos[cgg]
save @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gds] @n.xn1.nsg13_lv_nmos[vdss] @n.xn1.nsg13_lv_nmos[cgg]
save @n.xn2.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[gm] @n.xn2.nsg13_lv_nmos[gds] @n.xn2.nsg13_lv_nmos[vdss] @n.xn2.nsg13_lv_nmos[cgg]
save @n.xn3.nsg13_lv_nmos[ids] @n.xn3.nsg13_lv_nmos[gm] @n.xn3.nsg13_lv_nmos[gds] @n.xn3.nsg13_lv_nmos[vdss] @n.xn3.nsg13_lv_nmos[cgg]
save @n.xn12.nsg13_lv_nmos[ids] @n.xn12.nsg13_lv_nmos[gm] @n.xn12.nsg13_lv_nmos[gds] @n.xn12.nsg13_lv_nmos[vdss] @n.xn12.nsg13_lv_nmos[cgg]
save @n.xn40.nsg13_lv_nmos[ids] @n.xn40.nsg13_lv_nmos[gm] @n.xn40.nsg13_lv_nmos[gds] @n.xn40.nsg13_lv_nmos[vdss] @n.xn40.nsg13_lv_nmos[cgg]
save @n.xp0p13.nsg13_lv_pmos[ids] @n.xp0p13.nsg13_lv_pmos[gm] @n.xp0p13.nsg13_lv_pmos[gds] @n.xp0p13.nsg13_lv_pmos[vdss] @n.xp0p13.nsg13_lv_pmos[cgg]
save @n.xp0p25.nsg13_lv_pmos[ids] @n.xp0p25.nsg13_lv_pmos[gm] @n.xp0p25.nsg13_lv_pmos[gds] @n.xp0p25.nsg13_lv_pmos[vdss] @n.xp0p25.nsg13_lv_pmos[cgg]
save @n.xp0p45.nsg13_lv_pmos[ids] @n.xp0p45.nsg13_lv_pmos[gm] @n.xp0p45.nsg13_lv_pmos[gds] @n.xp0p45.nsg13_lv_pmos[vdss] @n.xp0p45.nsg13_lv_pmos[cgg]
save @n.xp0p5.nsg13_lv_pmos[ids] @n.xp0p5.nsg13_lv_pmos[gm] @n.xp0p5.nsg13_lv_pmos[gds] @n.xp0p5.nsg13_lv_pmos[vdss] @n.xp0p5.nsg13_lv_pmos[cgg]
save @n.xp0p75.nsg13_lv_pmos[ids] @n.xp0p75.nsg13_lv_pmos[gm] @n.xp0p75.nsg13_lv_pmos[gds] @n.xp0p75.nsg13_lv_pmos[vdss] @n.xp0p75.nsg13_lv_pmos[cgg]
save @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gds] @n.xp1.nsg13_lv_pmos[vdss] @n.xp1.nsg13_lv_pmos[cgg]
save @n.xp2.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gds] @n.xp2.nsg13_lv_pmos[vdss] @n.xp2.nsg13_lv_pmos[cgg]
save @n.xp3.nsg13_lv_pmos[ids] @n.xp3.nsg13_lv_pmos[gm] @n.xp3.nsg13_lv_pmos[gds] @n.xp3.nsg13_lv_pmos[vdss] @n.xp3.nsg13_lv_pmos[cgg]
save @n.xp12.nsg13_lv_pmos[ids] @n.xp12.nsg13_lv_pmos[gm] @n.xp12.nsg13_lv_pmos[gds] @n.xp12.nsg13_lv_pmos[vdss] @n.xp12.nsg13_lv_pmos[cgg]
save @n.xp40.nsg13_lv_pmos[ids] @n.xp40.nsg13_lv_pmos[gm] @n.xp40.nsg13_lv_pmos[gds] @n.xp40.nsg13_lv_pmos[vdss] @n.xp40.nsg13_lv_pmos[cgg]
save v(gn)
foreach vds 0.15 0.18 0.2 0.25 0.3 0.33 0.4 0.45 0.6
  alter vdn dc = $vds
  alter vdp dc = -$vds
  dc vgn 0 $supply 5m
  write sweep_$vds
end
.endc

.end
