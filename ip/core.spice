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

.ends core
