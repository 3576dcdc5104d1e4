* ==============================================================================
* core.spice   Buffer top level, blocks and switches wired
* ==============================================================================

.subckt core vdd vss iref vin vcm out sense
+ t0 t1 t2 t3 t4 t5 th sel_in sel_cm close_fb open_fb fire comp
+ phase f0 f1 f2 f3 f4 f5 fh

* ---- bias -------------------------------------------------------------------
xbias    vdd vss iref vbn vbdac                          bias

* ---- amplifier ----------------------------------------------------------------
xota     vdd vss pair_p pair_n out vbn trimp trimn mirror drive  ota

* ---- choppers -----------------------------------------------------------------
* CH1 swaps the pair's gates, CH2 the first-stage node that is the mirror's
* diode and the one that drives M6. Phase 0 gives the unchopped amplifier.
xch1     vdd vss inp   inn   pair_p pair_n phase         chopper
xch2     vdd vss trimp trimn mirror drive  phase         chopper_trim

* ---- trim ---------------------------------------------------------------------
* The coarse DAC sits before CH2 and is chopped with the pair. The fine DAC's
* gates come from the SAR as code XOR phase, so its current follows CH2 and it
* acts on what CH2 leaves unchopped.
xtrim    vdd vss vbdac t0 t1 t2 t3 t4 t5 th trimp trimn  trimdac
xfine    vdd vss vbdac f0 f1 f2 f3 f4 f5 fh trimp trimn  finedac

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
cw_trimp  trimp  vss  18f   $ 150 um, DAC beside the mirror, 30 um on to the fine DAC
cw_trimn  trimn  vss  18f   $ 150 um, beside trimp
cw_mirror mirror vss  5f    $ 50 um, CH2 beside the mirror
cw_drive  drive  vss  5f    $ 50 um, CH2 to M6 and Rz
cw_inn    inn    vss  10f   $ 100 um, S_fb and S_int to CH1
cw_inp    inp    vss  10f   $ 100 um, S_in and S_cm to CH1
cw_pairp  pair_p vss  3f    $ 30 um, CH1 beside the pair
cw_pairn  pair_n vss  3f    $ 30 um
cw_sense  sense  vss  20f   $ 200 um, load pin back to S_fb
cw_out    out    vss  15f   $ 150 um, output to the latch
cw_vcm    vcm    vss  20f   $ 200 um, pin to S_cm, S_int and the latch
cw_vbn    vbn    vss  15f   $ 150 um, bias to the tail and M7
cw_vbdac  vbdac  vss  23f   $ 200 um, bias to the DAC array, 30 um on to the fine DAC

.ends core
