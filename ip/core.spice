* ==============================================================================
* core.spice   Buffer top level, blocks and switches wired
* ==============================================================================

.subckt core vdd vss iref vin vcm out sense
+ t0 t1 t2 t3 t4 t5 th sel_in sel_cm close_fb open_fb fire comp

* ---- bias -------------------------------------------------------------------
xbias    vdd vss iref vbn vbdac                          bias

* ---- amplifier ----------------------------------------------------------------
xota     vdd vss inp inn out vbn trimp trimn             ota

* ---- trim ---------------------------------------------------------------------
xtrim    vdd vss vbdac t0 t1 t2 t3 t4 t5 th trimp trimn  trimdac

* ---- phase switches -----------------------------------------------------------
xs_in    vdd vss vin   inp sel_in                        tgate
xs_cm    vdd vss vcm   inp sel_cm                        tgate
xs_fb    vdd vss sense inn close_fb                      tgate
xs_int   vdd vss vcm   inn open_fb                       tgate

* ---- comparator ---------------------------------------------------------------
xlatch   vdd vss out vcm fire comp                       latch

* ---- route loads ----------------------------------------------------------------
* Lengths from the floorplan in the datasheet, on Metal3 at 0.1 fF/um (kit's
* nominal extraction rules, 12 aF/um2 and 31 aF/um a side, for a 0.5 um line
* with its neighbours)
cw_trimp  trimp  vss  15f   $ 150 um, DAC beside the mirror
cw_trimn  trimn  vss  15f   $ 150 um, beside trimp
cw_inn    inn    vss  10f   $ 100 um, S_fb and S_int to the pair
cw_inp    inp    vss  10f   $ 100 um, S_in and S_cm to the pair
cw_sense  sense  vss  20f   $ 200 um, load pin back to S_fb
cw_out    out    vss  15f   $ 150 um, output to the latch
cw_vcm    vcm    vss  20f   $ 200 um, pin to S_cm, S_int and the latch
cw_vbn    vbn    vss  15f   $ 150 um, bias to the tail and M7
cw_vbdac  vbdac  vss  20f   $ 200 um, bias to the DAC array

.ends core
