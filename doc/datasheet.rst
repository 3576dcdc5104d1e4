.. ==============================================================================
.. datasheet.rst   Self-calibrating unity-gain buffer, IHP SG13G2
.. ==============================================================================

mostly-null datasheet
=====================

1. Description
--------------

mostly-null is a unity-gain buffer for IHP SG13G2 (sg13_lv devices) that
trims its own input offset at start-up, at the temperature where it runs, and
again whenever the system asks. It drives 2 pF, such as the sampling capacitor of an ADC, from 1.08 V
to 1.32 V and from -40 C to 125 C.

A two-stage Miller OTA (NMOS input pair, PMOS mirror, PMOS common source with
an NMOS load, rppd Rz and cap_cmim Cc) runs as a follower. A 6-bit steering
current DAC in the mirror load corrects the offset. At start-up a SAR search
sets the code, two clock periods a bit. For each bit the loop is opened with
both inputs at the 0.8 V common mode, the offset is integrated on Cc for one
500 ns period, which multiplies it by gm1·T/Cc (about 120), and a StrongARM
latch reads the sign of the output against the common mode. A half-unit DAC
cell switched by done centres the final error within half a step. In the
chopped mode, started by a cal edge with chop high, two choppers around the
first stage swap its halves at 1 MHz and a fine DAC after the second chopper
removes what the choppers leave, so the average offset falls to tens of uV
(section 12).

.. code-block:: text

                    S_in
      vin ---------o/o--+
                    S_cm |      +-------------------+
      vcm --+------o/o--+-inp-->|  CH1              |
            |       S_int       |   ota             |---+--- out ---+--- 2 pF
            +------o/o--+-inn-->|   5T pair, PMOS   |   |           |
                        |       |   CS, Rz + Cc     |   |         sense
                        |       +-------------------+   |           |
                        |        CH2 mirror ^ ^ drive   |           |
                        |          trimp ^   ^ trimn    |           |
                        +-----o/o--------|---|----------------------+
                              S_fb       |   |
      iref --> bias --vbdac--> trimdac --+---+
                        |          finedac --+---+ fine XOR phase
                    --vbn----> ota    ^ trim[5:0], th = done
                                      |
      vcm, out ---> latch --comp--> sar ---> switch enables, fire, done, phase
                      ^ fire          ^  |
                                      |  +--> code[5:0], fine[5:0], range
                  clk 2 MHz, rst_n, cal, load, chop, code_in[5:0]

2. Pins
-------

The pins of the buffer are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
   * - iref
     - input
     - 10 uA reference current, sunk by the bias block
   * - vin
     - input
     - buffer input, 0.7 V to 0.9 V
   * - vcm
     - input
     - 0.8 V calibration common mode
   * - out
     - output
     - buffer output, 2 pF load
   * - sense
     - input
     - feedback sense, tied to out at the load
   * - clk
     - input
     - 2 MHz calibration clock
   * - rst_n
     - input
     - active-low reset, starts a calibration on release
   * - done
     - output
     - high once the trim code is final and the buffer follows vin
   * - cal
     - input
     - a rising edge while done is high starts a new calibration
   * - load
     - input
     - high at reset release, or a rising edge while done is high, takes
       code_in in place of a search
   * - code_in[5:0]
     - input
     - trim code to load, held from before load rises until done is high
   * - code[5:0]
     - output
     - trim code in use, valid while done is high
   * - range
     - output
     - high with done when the final code is 000000 or 111111
   * - chop
     - input
     - sampled at an accepted cal edge: high makes that calibration the
       chopped sequence, and the buffer chops until the next calibration or
       reset
   * - phase
     - output
     - chopper phase, toggling on every rising clock edge in chopped
       operation (1 MHz), low otherwise
   * - fine[5:0]
     - output
     - fine trim code in use, 100000 in the default mode

cal, load and chop pass through two-flop synchronisers, as rst_n does, so
they may change at any time, but chop must be high no later than cal rises.
code_in is not synchronised and must be steady while it is taken
(section 6). The chopped mode is described in section 12.

3. Operating conditions
-----------------------

The buffer is specified over the conditions of the following table. The
figures of section 4 are taken at the three sign-off corners below, and at
the crossings named with them.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Condition
     - Range
   * - Supply
     - 1.08 V to 1.32 V
   * - Temperature
     - -40 C to 125 C
   * - Input
     - 0.7 V to 0.9 V, through 1 kOhm
   * - Load
     - 2 pF
   * - Reference current
     - 10 uA
   * - Clock
     - 2 MHz, 1 ns edges
   * - Corner tt
     - typical devices and passives, 1.2 V, 27 C
   * - Corner slow
     - ss devices, wcs passives, 1.08 V, -40 C
   * - Corner fast
     - ff devices, bcs passives, 1.32 V, 125 C

4. Electrical characteristics
-----------------------------

The following table gives the worst figure over the corners of the sign-off
run (``make signoff``, the run that CI makes), with the corner where it
occurs. All five drawn blocks are simulated from their extracted layouts
(capacitance only), and both choppers, held in phase 0, and the fine DAC at
code 100000 from their schematics, joined by the route loads of the top
level (section 10). The figures before the choppers and the fine DAC were
added (the sign-off run of the modes) are given beside them.
Two crossings are sign-off corners as well:
slow_cold_bcs_high (ss, 1.32 V, -40 C, bcs passives) and fast_hot_wcs (ff,
1.32 V, 125 C, wcs passives), and the phase margin is also taken at
slow_cold_bcs_high with a 1.08 V supply, which the run of the modes did not
cover.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 18 20

   * - Parameter
     - Limit
     - Value (before)
     - Where
     - Run, netlist
   * - Residual offset, 8 draws at tt, slow and fast
     - <= 1.0 mV
     - 0.274 mV (0.278)
     - fast, draw 3
     - calibrate, extracted
   * - Residual offset, nominal devices
     - <= 1.0 mV
     - 0.203 mV (0.180)
     - slow
     - calibrate, extracted
   * - Done after reset release
     - <= 16 periods
     - 14.0 periods (14.0)
     - every corner
     - calibrate, extracted
   * - Supply current, reference included
     - <= 300 uA
     - 288.6 uA (282.6)
     - tt
     - calibrate, extracted
   * - Phase margin, 2 pF, vin 0.7 V to 0.9 V
     - >= 55 deg
     - 56.5 deg (63.9)
     - slow_cold_bcs_high
     - loopgain, extracted
   * - Phase margin at 1.08 V, -40 C, ss devices, bcs passives
     - >= 55 deg
     - 55.1 deg (not run)
     - vin 0.7 V
     - loopgain, extracted
   * - Open-loop DC gain, vin 0.7 V to 0.9 V
     - >= 60 dB
     - 53.2 dB (53.2)
     - slow, vin 0.9 V
     - openloop, extracted
   * - Unity-gain frequency, 2 pF
     - >= 20 MHz
     - 28.4 MHz (28.7)
     - fast_hot_wcs
     - openloop, extracted
   * - Unity-gain frequency at 1.08 V, 125 C
     - >= 20 MHz
     - 25.2 MHz (25.6)
     - ss
     - openloop, extracted
   * - Settling to 0.1 %, 0.7 V to 0.9 V and back
     - <= 200 ns
     - 33.2 ns (33.3)
     - fast
     - settle, extracted
   * - Input noise at 100 kHz (estimate)
     - <= 25 nV/rtHz
     - 44.3 nV/rtHz (44.0)
     - fast
     - noise, extracted
   * - Model code against transistors
     - <= 1 LSB
     - 1 LSB, 27 of 29 runs equal (1 LSB)
     - every run
     - calibrate, model and extracted
   * - Calibration yield, 10,000 parts
     - >= 99.9 %
     - 100 % (100 %)
     - slow
     - model
   * - Offset drift, 27 C to 125 C after a trim at 27 C (stretch)
     - <= 1.5 mV
     - 1.53 mV (1.79)
     - tt, 99.9 % point
     - model
   * - Residual after re-calibration, one draw trimmed at 27 C
     - <= 1.0 mV
     - 0.165 mV (0.278)
     - tt
     - recal, extracted
   * - Residual after re-calibration at 1.08 V, 125 C
     - <= 1.0 mV
     - 0.172 mV (0.217)
     - ss
     - recal, extracted
   * - Chopped residual, nominal devices and two draws at slow
     - <= 100 uV
     - 31.2 uV
     - fast
     - chopped, extracted and schematic, phase on an ideal 1 ns ramp
   * - Chopping ripple
     - <= 1.0 mV
     - 0.246 mV
     - fast
     - chopped, extracted and schematic, phase on an ideal 1 ns ramp
   * - Settling after a chop edge to 0.1 mV
     - <= 200 ns
     - 34.2 ns
     - fast
     - chopped, extracted and schematic, phase on an ideal 1 ns ramp
   * - Done after a cal edge with chop high
     - <= 84 periods
     - 83.0 periods
     - every corner
     - chopped, extracted and schematic
   * - Input noise at 100 kHz, chopped (estimate, stretch)
     - <= 25 nV/rtHz
     - 26.2 nV/rtHz
     - fast
     - noise, extracted

The plots of this datasheet are drawn from the same run by doc/plots.py
(``make plots``), and the layout pictures by the layout scripts and
flow/png.py.

The DC gain misses its limit with vin at 0.9 V, where M6 and the input pair
have less than 0.2 V across them at a 1.08 V supply. It reads 58.5 dB at tt
and 60.0 dB at fast, and 48.7 dB at ss, 1.08 V, 125 C. The input noise is a
stretch figure and misses its limit, and so does the drift, at 1.53 mV
against 1.5 mV. The choppers cost 7.4 deg of phase margin at
slow_cold_bcs_high, where 1.5 deg remain above the limit, and leave 0.1 deg
above it at the same corner with a 1.08 V supply, where CH2's switches are
least driven. With the coarse code at either end the margin there falls to
54.4 deg, which the pending list holds (section 13). The fine DAC's bias and
the choppers' drivers add 6 uA to the supply current (section 12). The chopped rows are the
project's own, for the chopped mode of section 12. Section 13 lists the open
items.

The loop gain of the follower at vin 0.8 V is shown in the following figure
(loopgain, Tian's method, extracted).

.. image:: loop_gain.png

The trim is made with the input at the 0.8 V common mode, so the follower's
error grows away from it by the input step over the open-loop gain (0.1 V
over 450, about 0.22 mV, at 53 dB). The following table gives the error after
calibration, the larger of abs(out - vin) with vin stepped to 0.7 V and to 0.9 V
(follow_error_mv of calibrate, worst of the runs named), with the DC gain
beside it (openloop, worst of vin 0.7 V, 0.8 V and 0.9 V). The locked corners
and the added corners come from the sign-off run, with the drawn blocks
extracted. The two 1.08 V, 125 C rows come from ``signoff sim
review/review.toml calibrate --samples 2`` at slow_hot and fast_low_hot with
the gain of the dc_gain_hot_low row, both from the sign-off run of the modes,
before the choppers and the fine DAC were added, and were not repeated.

.. list-table::
   :header-rows: 1
   :widths: 30 22 20 20

   * - Corner
     - Runs
     - Error after calibration
     - DC gain
   * - tt
     - nominal and 8 draws
     - 0.263 mV
     - 58.5 dB
   * - slow
     - nominal and 8 draws
     - 0.325 mV
     - 53.2 dB
   * - fast
     - nominal and 8 draws
     - 0.280 mV
     - 60.0 dB
   * - slow_cold_bcs_high
     - nominal
     - 0.084 mV
     - 61.5 dB
   * - fast_hot_wcs
     - nominal
     - 0.061 mV
     - 60.0 dB
   * - ss, 1.08 V, 125 C
     - nominal and 2 draws
     - 0.291 mV
     - 48.7 dB
   * - ff, 1.08 V, 125 C
     - nominal and 2 draws
     - 0.234 mV
     - 49.5 dB

5. Calibration timing
---------------------

The sequence runs from the 2 MHz clock, on both edges, as given in the
following table. Reset release passes through a two-flop synchroniser, and
the first integration starts at the third rising edge after release.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 10 14

   * - Interval
     - Loop
     - inp
     - inn
     - fire
     - Code
   * - Reset
     - closed
     - vcm
     - sense
     - 0
     - 100000
   * - Integrate, rising to rising edge
     - open
     - vcm
     - vcm
     - 0
     - trial
   * - Decide, rising to falling edge
     - open
     - vcm
     - vcm
     - 1
     - trial
   * - Settle, falling to rising edge
     - closed
     - vcm
     - sense
     - 0
     - next trial
   * - Normal, after done
     - closed
     - vin
     - sense
     - 0
     - final

Done rises on the falling edge of the fourteenth period after the first rising
clock edge that the synchroniser takes, so the time from reset release to done
depends on where in the period reset is released. It lies between 13.5 and
14.5 periods over seven release phases (logic bench, RTL), and the transistors
give 13.52 to 14.48 periods over four phases, with code 31 at each (``make
release-phase``, tt, nominal part, OTA and trim DAC extracted, run before the
trim DAC's lift, the latch and the choppers were changed and not repeated since). With the sign-off's release at
6 us it is 14.0 periods at every corner (calibrate, extracted). rst_n must be
held low for at least 5 us after vdd and iref have reached their final values,
because the DAC's gate line charges from a 6.7 uA branch. The calibrate deck
ramps both over 1 us and releases reset at 6 us. Released at 20 us or
60 us instead, the nominal part and two mismatch draws end on the same codes
(``make reset-late``, tt), and vbdac moves by less than 1 mV after release
(vbdac_drift_mv of calibrate, 0.73 mV at most in the sign-off run). A calibration at tt is shown
in the following figure (calibrate, nominal devices, extracted).

.. image:: calibration.png

The offset before and after trim for the eight draws at each locked corner is
shown in the following figure (calibrate, extracted). The offset before trim
is read at the reset code 100000, whose net correction is a quarter step.

.. image:: offset_trim.png

6. Modes
--------

After reset the buffer calibrates as in section 5 and keeps its code. Four
more modes serve the system's controller, and they are logic in the SAR
alone: no analog block changes for them. They are listed in the following
table, with times in clock periods from the edge of the request.

.. list-table::
   :header-rows: 1
   :widths: 20 26 34 20

   * - Mode
     - Request
     - Sequence
     - done
   * - Calibration
     - rst_n released, load low
     - search as in section 5
     - rises 13.5 to 14.5 periods after release
   * - Load at reset release
     - rst_n released, load high
     - code_in taken with th high half a period after the third rising
       edge, no search
     - rises 2.5 to 3.5 periods after release
   * - Re-calibration
     - cal rising edge, done high
     - the reset synchroniser is cleared, then a search as after reset
     - falls 2 to 3 periods after cal, rises 14.5 periods later
   * - Load in normal mode
     - load rising edge, done high
     - code_in taken 1.5 to 2.5 periods after load rises
     - stays high
   * - Readback
     - none
     - code[5:0] gives the code in use
     - high while code is valid

A cal or load edge while done is low (during a search or a load at release)
is ignored. A request is judged when it leaves its synchroniser, two rising
edges after it rises, so a cal raised within the last 2.5 periods of a search
starts a new one just after done rises, and a load raised within the last
1.5 periods replaces the searched code. A search started by cal ignores the
level of load, so a controller may leave load high after a load at release.

The range flag is taken with done, from the final code, and falls with it.
It is high for a part whose offset lies beyond the trim span, and so also
for a wrong vcm or a failed latch, which the controller can then report
instead of using a large offset.

A re-calibration is drawn in the following sketch. The follower leaves
normal mode on the third rising edge after cal, when done falls, closes on
vcm at code 100000, and is unavailable for about 7.3 us (14.5 periods).

.. code-block:: text

   clk      _|~|_|~|_|~|_|~|_|~|_|~|_   ...   _|~|_|~|_|~|_
   cal      __|~~~~~~~~~~~~~~~~~~~~~~~~   ...   ~~~~~~~~~~~~
   done     ~~~~~~~~~~|_______________   ...   ______|~~~~~
   code       final   | 100000 | trials  ...        | new
   inp        vin     | vcm                          | vin
                      <------------ 14.5 periods ---->

A load in normal mode changes the code on the falling edge half a period
after the load synchroniser's second flop has taken the edge. code_in is not
synchronised, so it must be steady from before load rises until done is high
(load at release) or until the code has changed (load in normal mode), at
least three periods.

The logic bench (``make logic``, RTL in Verilator) walks each mode edge by
edge against its model of the integrator and latch, and the reset test
(Icarus) probes every output for unknowns. Their cases are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 50 12

   * - Case
     - Runs
   * - Search after reset, four DAC step sets, five latch offsets
     - 2,640
   * - Re-calibration after done, offset changed between the searches
     - 140
   * - cal edge during a search, at edges 1 to 13
     - 104
   * - load edge during a search
     - 52
   * - Load at reset release, eight codes, seven release phases
     - 56
   * - Load while done is high
     - 28
   * - cal held high through reset
     - 28
   * - cal with load held high
     - 28
   * - Chopped calibration, X and E in all four sign combinations, three
       sizes each, every step set and latch offset
     - 240
   * - Chopped calibration with E either side of every fine code boundary
     - 252
   * - chop high at reset release
     - 21
   * - cal while chopping, chopped again or default
     - 28
   * - chop falling while chopping
     - 14
   * - load while chopping
     - 14
   * - cal or load edges during a chopped calibration
     - 48

Every case ends with no failure, and the reset test finds no unknown output
among the 33 outputs. After every chopped calibration the bench checks each
fine gate and the fine half cell in both phases and the chopped average
against its model.
Load at release gives done 2.50 to 3.50 periods after release, and a
re-calibration gives done exactly 14.5 periods after done falls. Of the cal
edges raised during a search, 88 were ignored and 16, raised in its last
periods, started a new search after done.

A part trimmed at 27 C and re-calibrated where it runs is shown on the
transistors by the recal bench of the sign-off run. It takes one mismatch
draw a corner (seed 1, the draw of the calibrate bench's first sample),
calibrates it at 27 C, loads that code at release at the corner's own
temperature and supply, reads the offset in normal mode, raises cal and reads
the residual after the new search (vin and vcm at 0.8 V, the drawn blocks
extracted). The drift is the offset with the loaded code less the residual
at 27 C. The model's drift applies the model's equation to the same draw
(its own trim steps at 27 C from trim_step, scaled by the nominal step
ratio between the two temperatures) with the transistors' code. The results
are given in the following table, in mV.

.. list-table::
   :header-rows: 1
   :widths: 22 10 16 12 10 12 12

   * - Corner
     - Code at 27 C
     - Offset with it, drift
     - Code after cal
     - Residual
     - Model's drift
     - Residual at 27 C
   * - tt
     - 31
     - -0.165, 0.000
     - 31
     - 0.165
     - 0.000
     - -0.165
   * - slow
     - 32
     - 0.004, -0.168
     - 32
     - 0.004
     - -0.249
     - 0.172
   * - fast
     - 31
     - 0.163, 0.213
     - 31
     - 0.161
     - 0.373
     - -0.050
   * - ss, 1.08 V, 125 C
     - 32
     - 0.460, 0.289
     - 31
     - 0.172
     - 0.437
     - 0.172
   * - ff, 1.08 V, 125 C
     - 31
     - 0.087, 0.252
     - 31
     - 0.085
     - 0.410
     - -0.165

Every re-calibration ends within the 1.0 mV limit, with done 14.5 periods
after it fell and range low. Where the new search keeps the code (tt, slow,
fast, ff at 1.08 V), the residual is the offset with the loaded code. At ss,
1.08 V, 125 C the search moves to code 31 and takes the offset from 0.460 mV
to -0.172 mV. For this draw the model's drift is 0.08 mV to 0.16 mV larger
than the transistors' at every corner away from 27 C, and the model's change
of the offset at the reset code differs from the transistors' by about the
same amount (0.08 mV to 0.13 mV). The model holds the VT mismatch constant,
while on the transistors the draw's offset at the reset code moves with
temperature too. Before the choppers and the fine DAC were added the model's
drift was 0.09 mV to 0.13 mV smaller than the transistors', so the gap moved
with the change of the first stage's loads. One draw cannot test the model's
tail, so the 1.53 mV drift figure of section 8 is kept as the model gives it.

The re-calibration at ss, 1.08 V, 125 C is shown in the following figure
(recal, seed 1, the drawn blocks extracted). out - vin is clipped to 1.5 mV
during the search, where the integrations drive out far from vin.

.. image:: recalibration.png

The range flag is shown on the transistors by the range bench of the sign-off run,
which copies the top-level wiring into the deck and puts a 40 mV source in
series with the pair's non-inverting gate, between CH1 and the OTA (tt,
nominal devices, the drawn blocks extracted). A test of the project
(tests/test_core_copy.py) compares the copy with ip/core.spice and fails on
any difference but the offset source. With -40 mV the search ends at code 63 and with +40 mV at code 0,
and range is high in both. On the eight draws at tt of the calibrate bench
range is low.

7. Trim step and span
---------------------

The trim step is 2·Iu/gm1, and Iu is mirrored from the reference, so the step
follows 1/gm1. The step (the full-scale change over 63) and the span from
the reset code are given in the following table (trim_step, nominal devices,
the drawn blocks extracted, the model bench's block runs of the sign-off run at tt
and slow, of ``make model CORNER=fast`` and of ``make model-hot``).

.. list-table::
   :header-rows: 1
   :widths: 24 16 32

   * - Corner
     - Step
     - Span from code 100000
   * - tt
     - 0.507 mV
     - -16.2 mV to +15.7 mV
   * - slow
     - 0.429 mV
     - -13.7 mV to +13.3 mV
   * - fast
     - 0.640 mV
     - -20.5 mV to +19.9 mV
   * - ss, 1.08 V, 125 C
     - 0.639 mV
     - -20.4 mV to +19.8 mV
   * - ff, 1.08 V, 125 C
     - 0.622 mV
     - -19.9 mV to +19.3 mV

8. Yield and drift
------------------

The model (model/buffer.py) draws 10,000 parts at a corner with the raw
offset, the DAC's bit steps, the latch's trip point and the decision noise
taken from block runs at that corner (design review, section 5). Every part
runs the SAR search, with the latch term divided by the integration gain, and
its residual is read with the half-unit cell switched. The results are given
in the following table (model bench, block runs with the drawn blocks extracted:
the sign-off run at tt and slow, ``make model CORNER=fast`` and
``make model-hot``). The latch term is the latch's trip point over 1 + G,
given at the 99.9 % point and at the worst of the 10,000 parts.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (mV)
     - G
     - Within 1 mV
     - Residual, 99.9 % / worst (mV)
     - Latch term, 99.9 % / worst (mV)
   * - tt
     - 0.507
     - 115.7
     - 100.00 %
     - 0.346 / 0.384
     - 0.075 / 0.092
   * - slow
     - 0.429
     - 120.9
     - 100.00 %
     - 0.328 / 0.429
     - 0.090 / 0.109
   * - fast
     - 0.640
     - 99.7
     - 100.00 %
     - 0.419 / 0.449
     - 0.087 / 0.104
   * - ss, 1.08 V, 125 C
     - 0.639
     - 76.4
     - 100.00 %
     - 0.463 / 0.503
     - 0.129 / 0.151
   * - ff, 1.08 V, 125 C
     - 0.622
     - 90.4
     - 100.00 %
     - 0.442 / 0.494
     - 0.120 / 0.146

A part trimmed at 27 C drifts because the correction scales with 1/gm1 while
the VT mismatch does not. The step grows from 0.51 mV at 27 C to about
0.64 mV at 125 C, so a part with 4 mV of correction moves by about 1 mV. The
residuals of the 10,000 parts at slow are shown in the following figure
(model).

.. image:: model_residual.png

9. Layout
---------

Every analog block of the default mode is drawn by a klayout.db script in
layout/, which places the kit's PCells one at a time, and the two choppers
and the fine DAC are not drawn yet. The OTA has a common-centroid input pair and
an interdigitated mirror, brings out the mirror's gate line and M6's gate as
the pins mirror and drive, and the trim DAC a unit array with a cascode finger
a unit. The latch is drawn mirror-symmetric about its vertical axis, with the
input pair and both cross-coupled pairs in two-row common centroids (ABBA
over BAAB) with dummies, and out_n, out_p, mid_n and mid_p on mirrored
trunks (37.40 fF against 37.30 fF on out_n and out_p, extracted). The bias
block draws its 64-finger DAC diode as the DAC's own 0.3 um x 40 um unit
finger in the same orientation, with dummies at its ends, the reference
diode between dummies and the PMOS mirror as ABBA. The SAR is placed and
routed by the kit's OpenROAD flow (flow/run.sh). The sizes are given in the
following table (sign-off run of each block's configuration).

.. list-table::
   :header-rows: 1
   :widths: 16 30 22 30

   * - Block
     - Size
     - Area
     - Checks
   * - ota
     - 229.8 um x 143.9 um
     - 33,063 um2
     - DRC, LVS (signoff/ota.toml)
   * - trimdac
     - 82.2 um x 101.1 um
     - 8,318 um2
     - DRC, LVS (signoff/trimdac.toml)
   * - latch
     - 55.7 um x 160.9 um
     - 8,958 um2
     - DRC, LVS (signoff/latch.toml)
   * - tgate
     - 10.6 um x 8.9 um, four instances
     - 94 um2 each
     - DRC, LVS (signoff/tgate.toml)
   * - bias
     - 67.8 um x 71.3 um
     - 4,834 um2
     - DRC, LVS (signoff/bias.toml)
   * - sar
     - 121.92 um x 122.85 um die, 318 cells (40 flops)
     - 14,978 um2
     - routing and antenna, no violation; setup slack 9.04 ns, hold slack 0.093 ns at slow and fast with a 5 % derate

.. image:: ../layout/ota.png

.. image:: ../layout/trimdac.png

.. image:: ../layout/latch.png

.. image:: ../layout/tgate.png

.. image:: ../layout/bias.png

.. image:: ../flow/sar.png

10. Floorplan and route loads
-----------------------------

The five blocks are placed as in the following sketch, so that the nets which
set the poles stay short. Every block is shown at its drawn size.

.. code-block:: text

               vin   vcm   sense
          +----------------------+  +----------------------------------+
          | S_in  S_cm S_fb S_int|  | pins            PMOS: mirror, M6 |
          | 4 x 10.6 x 8.9       |  |                 Rz, Cc           |
          +----------------------+  |                                  |
      +------------------+          |                                  |
      | trimdac          |          | ota                              |
      | 82.2 x 101.1     |          | 229.8 x 143.9                    |
      +------------------+          | NMOS: pair, tail, M7             |
      +-----------+ +-----------+   +----------------------------------+
      | bias      | | latch     |
      | 67.8 x    | | 55.7 x    |
      | 71.3      | | 160.9     |
      +-----------+ |           |
                    +-----------+

The OTA's pins lie on its top edge at the left, so the switches sit above
them and the trim DAC beside them. The latch sits beside the bias below the
DAC. The choppers and the fine DAC are not drawn yet. CH1 is planned between
the switches and the pair's pins, CH2 beside the OTA's mirror pins, and the
fine DAC beside the trim DAC, and their nets carry the loads of those
places.

Each net between blocks carries a wire load in the top level (ip/core.spice)
from its route length, at 0.1 fF/um for a 0.5 um Metal3 route with its
neighbours. The kit's nominal extraction rules give Metal3 12.0 aF/um2 and
31.4 aF/um of fringe on each edge, 69 aF/um for the line alone. The lengths
are about twice the pin-to-pin distance of the sketch, because the top-level
routes must leave the pins sideways round the blocks, and they are given in
the following table. The top-level routes are not drawn, so the loads stay
in the top level, while each block's own wiring comes from its extraction.

.. list-table::
   :header-rows: 1
   :widths: 14 34 14 12

   * - Net
     - Route
     - Length
     - Load
   * - trimp, trimn
     - trim DAC to CH2 beside the OTA's mirror, side by side, and on to
       the fine DAC
     - 180 um
     - 18 fF each
   * - mirror, drive
     - CH2 to the OTA's mirror and M6 pins
     - 50 um
     - 5 fF each
   * - inn
     - S_fb and S_int to CH1
     - 100 um
     - 10 fF
   * - inp
     - S_in and S_cm to CH1
     - 100 um
     - 10 fF
   * - pair_p, pair_n
     - CH1 to the input pair
     - 30 um
     - 3 fF each
   * - sense
     - load pin back to S_fb
     - 200 um
     - 20 fF
   * - out
     - OTA output to the latch
     - 150 um
     - 15 fF
   * - vcm
     - pin to S_cm, S_int and the latch
     - 200 um
     - 20 fF
   * - vbn
     - bias to the tail and M7
     - 150 um
     - 15 fF
   * - vbdac
     - bias to the DAC's unit gates and on to the fine DAC
     - 230 um
     - 23 fF

11. Device charts
-----------------

The devices are sized from gm/ID charts of the kit's lv transistors, swept
over VGS for lengths from 0.13 um to 40 um and drain voltages from 0.15 V to
0.6 V (``make gmid``, benches/gmid.sp, at the locked corners and at ss and ff
with 1.08 V and 125 C). The chart at tt is shown in the following figure, and
the figures at the sizes of the netlists are given in the table below it
(gm/ID charts at tt and at ss, 1.08 V, 125 C, current density of each device
at tt).

.. image:: gmid.png

.. list-table::
   :header-rows: 1
   :widths: 22 24 8 14 14 14 14

   * - Device
     - Size, current by ratio
     - VDS
     - gm/ID (1/V)
     - gm/gds
     - fT
     - VDSsat
   * - M1, M2
     - 16 um / 2 um, 40 uA
     - 0.33 V
     - 10.4, 7.7
     - 29, 24
     - 0.30, 0.23 GHz
     - 185, 244 mV
   * - M1, M2, out at 0.9 V
     - as above
     - 0.2 V
     - 10.2, 7.0
     - 17, 4.9
     - 0.29, 0.18 GHz
     - 188, 249 mV
   * - M3, M4
     - 100 um / 0.5 um, 40 uA
     - 0.4 V
     - 19.4, 15.6
     - 109, 113
     - 0.49, 0.42 GHz
     - 125, 158 mV
   * - M6
     - 360 um / 0.35 um, 160 uA
     - 0.3 V
     - 20.2, 16.2
     - 64, 64
     - 1.04, 0.91 GHz
     - 125, 157 mV
   * - M6, out at 0.9 V
     - as above
     - 0.18 V
     - 19.7, 15.9
     - 36, 28
     - 1.00, 0.87 GHz
     - 126, 158 mV
   * - M5
     - 40 x 4 um / 12 um, 80 uA
     - 0.2 V
     - 9.6, 6.2
     - 19, 3.6
     - 8.5, 5.0 MHz
     - 197, 266 mV
   * - M7
     - 80 x 4 um / 12 um, 160 uA
     - 0.6 V
     - 9.8, 7.2
     - 67, 60
     - 9.1, 6.9 MHz
     - 192, 256 mV

Each cell gives tt first and ss, 1.08 V, 125 C second. The chart uses a 5 um
finger, so the DAC's 0.3 um unit, whose narrow-width effect it does not hold,
is sized from its own operating point (trimdac_block) rather than from the
chart.

12. Chopped mode
----------------

12.1 Design
~~~~~~~~~~~

The trimmed buffer keeps half a coarse step, the latch term and the trim's
drift with 1/gm1. The chopped mode removes them. Two choppers swap the roles
of the two halves of the first stage on every rising clock edge, so fchop is
1 MHz. CH1 swaps inp and inn at the gates of M1 and M2. CH2 swaps which
first-stage node (trimp, the drain of M1 and M3, or trimn, the drain of M2 and
M4) drives the mirror's gate line and which drives M6 with Rz. The two swaps
cancel for the signal, while the offsets of the pair, the mirror and the
coarse DAC, which injects at trimp and trimn, change sign with the phase and
average to zero at out.

What follows CH2 is not chopped. The second stage needs a small difference
between its gate and the mirror's, set by M6 against M3 and M4 and by M6's
drain voltage. Referred to the input it is E, and X is the part of the
offset that the choppers reverse. A fine DAC with an LSB of Iu/16 sits on
trimp and trimn beside the coarse DAC, and the SAR drives its gates with the
fine code XOR phase, so its current changes side with CH2 and acts after it.
The fine search nulls E, and the coarse search nulls X, so the chopped
average is the fine residual and each phase sits within half a coarse step
of it. The blocks of the chopped mode are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 60

   * - Block
     - Content
   * - chopper (ip/chopper.spice)
     - CH1. Four CMOS pass pairs (24 um PMOS on wells tied to their c or d
       side, 4 um NMOS) and a two-inverter driver. Schematic with estimated
       wire loads.
   * - chopper_trim (ip/chopper_trim.spice)
     - CH2. Four 32 um PMOS on wells tied to their c or d side, with no
       NMOS, because the trim nodes sit too high for one to conduct, and a
       two-inverter driver. Schematic with estimated wire loads.
   * - finedac (ip/finedac.spice)
     - Four unit fingers on vbdac give 4·Iu, which an M-2M ladder of 1 um x
       20 um units divides into six steered bits and a half cell. The
       remaining half LSB is chopped away on trimp. Schematic with
       estimated wire loads.
   * - ota
     - Brings out the mirror's gate line (mirror) and M6's gate with Rz
       (drive), which CH2 joins to trimp and trimn. Redrawn with the two
       pins.

With phase low and the fine code at 100000 the buffer is the default mode of
the previous sections, with both choppers in the loop. Their capacitance
costs phase margin, most of it behind S_fb on inn, and CH1 is sized for it
rather than for resistance. CH2's switch to drive makes a pole with the
first-stage node. At 1.08 V and -40 C the trim nodes sit at 0.60 V, where a
PMOS is barely above threshold and an NMOS is off, so CH2 is four PMOS of
the width that leaves the follower most phase margin there. At slow the
choppers read 368 Ohm on the signal (CH1, 0.7 V) and 0.70 kOhm at the trim
nodes' 0.60 V (CH2), above the 300 Ohm planned for CH2's pole, which stands
in the pending list (chopper_block, schematic).

12.2 Sequence
~~~~~~~~~~~~~

chop is sampled at an accepted cal edge only. Reset release always runs the
default calibration, and a cal edge with chop low returns to the default
mode with the fine code at 100000. A cal edge with chop high runs three
searches, given in the following table, and done then rises and the phase
toggles on every rising edge until the next accepted cal edge or reset.
load is ignored while the buffer chops.

.. list-table::
   :header-rows: 1
   :widths: 22 28 12 30

   * - Search
     - Chopper while integrating
     - Periods a bit
     - Nulls
   * - Coarse, 6 bits
     - phase 0
     - 2
     - X + E
   * - Fine, bits 5 to 3
     - phases 0, 1, 1, 0
     - 5
     - E, the average of the two phases
   * - Fine, bits 2 to 0
     - phases 0, 1, 1, 0 three times
     - 13
     - E, with the latch term and noise divided further
   * - Coarse again, 6 bits
     - phase 0
     - 2
     - X with the fine code in place

The phase is low whenever the loop is closed and when the latch fires, and
it holds for one period after an accepted cal edge, because done and the
fine code change on that edge and a gate of the fine DAC would otherwise see
two inputs move at once. Done rises 82.5 to 83.5 periods after the cal edge
(logic bench, RTL), 83.0 periods on the transistors. chop must be high no
later than cal rises. The sequence is drawn in the following sketch.

.. code-block:: text

   cal      __|~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   chop     ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   done     ~~~~~|___________________________________________|~~~~~~
   search        | coarse  | fine 5..3 | fine 2..0 | coarse  |
                 | 12      | 15        | 39        | 12      | periods
   phase    _____________|~|_|~|_ ...    ____________|~~|__|~~|__|~~
                              0110 windows             1 MHz, after done

12.3 Results
~~~~~~~~~~~~

The chopped bench (benches/chopped.sp) runs the whole buffer from power-up
through the default calibration, a cal edge with chop high and the chopped
sequence, to 4 us of chopped operation with vin at 0.8 V. The chopped
residual is the average of out - vin over whole chopping periods, the ripple
half the difference of the two phases' means, and the settling the time for
out to come within 0.1 mV of its phase value after each chop edge, over the
last three periods. The results are given in the following table: the
nominal part at each corner and two draws at slow from the sign-off run, and
two draws at tt and fast from ``make chopped-draws``.
The OTA, trim DAC, latch, switches and bias are extracted, and the choppers
and the fine DAC are schematics with their wire loads. The figures are taken
with phase driven by an ideal 1 ns ramp. The average depends on the edge at
phase, because most of it is the charge left at each chop edge, and the
SAR's output cell makes that edge sharper.

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 12 18 12 14 12

   * - Corner
     - Part
     - Chopped residual (uV)
     - Ripple (mV)
     - Phase 0 / phase 1 (mV)
     - Settling (ns)
     - Coarse, fine code
     - Supply (uA)
   * - tt
     - nominal
     - 2.9
     - 0.174
     - -0.171 / 0.177
     - 11.1
     - 31, 24
     - 288.9
   * - tt
     - draw 1
     - -5.5
     - 0.029
     - 0.023 / -0.034
     - 11.1
     - 32, 23
     - 288.9
   * - tt
     - draw 2
     - -0.5
     - 0.013
     - -0.013 / 0.012
     - 11.0
     - 30, 25
     - 288.7
   * - slow
     - nominal
     - -7.1
     - 0.140
     - -0.148 / 0.133
     - 20.1
     - 31, 36
     - 287.9
   * - slow
     - draw 1
     - -12.4
     - 0.061
     - 0.048 / -0.073
     - 20.2
     - 32, 35
     - 287.9
   * - slow
     - draw 2
     - -9.8
     - 0.013
     - 0.004 / -0.023
     - 20.2
     - 30, 37
     - 287.6
   * - fast
     - nominal
     - 31.2
     - 0.246
     - -0.214 / 0.277
     - 34.2
     - 31, 13
     - 289.4
   * - fast
     - draw 1
     - 14.6
     - 0.065
     - -0.051 / 0.080
     - 34.0
     - 32, 12
     - 289.4
   * - fast
     - draw 2
     - 30.3
     - 0.084
     - -0.053 / 0.114
     - 34.9
     - 30, 14
     - 289.2

Every run meets the chopped rows: the residual is at most 31.2 uV against
100 uV, the ripple at most 0.246 mV against 1.0 mV, the settling at most
34.9 ns against 200 ns, and done rises 83.0 periods after the cal edge in
every run, against 84. The draws at tt and fast are not in CI's runs, because
they would take it past 30 minutes, and the nominal runs of ``make
chopped-draws`` give the same figures as the sign-off run. With CH2 built
from the CMOS block of CH1, the first chopped run at slow (nominal devices)
took 5 min 40 s of wall time beside other runs on eight cores, and ``make
chop-cpu`` gave 687 s of CPU time for the nominal part and two draws at slow
on one core, 3.8 min a run. Neither was repeated with the PMOS CH2. The
supply current while chopping is 0.4 uA to 0.6 uA above the default mode's
(nominal part, calibrate and chopped at tt, slow and fast), from the
choppers' and the fine gates' drivers.

The output over the last three chopping periods at tt is shown in the
following figure (chopped, nominal devices).

.. image:: chopped.png

12.4 E over the draws
~~~~~~~~~~~~~~~~~~~~~

The chop_offset bench takes an operating point of the follower in each
phase at the reset codes (coarse 100000 with th low, fine 100000), so that X
is half the difference of the two offsets and E their mean. It also moves the
fine code to 000000 and 111111 in both phases, which gives the fine reach
from the reset code. The fine span must cover 1.5 times abs(E), so the ratio
1.5·abs(E) over the least reach must stay below 1. The figures over eight draws
at every corner and crossing are given in the following table (``make
chop-offset``, every block extracted but the choppers and the fine DAC).

.. list-table::
   :header-rows: 1
   :widths: 24 12 18 12 14 12

   * - Corner
     - E, nominal (mV)
     - E over 8 draws (mV)
     - Largest abs(X) (mV)
     - Least reach (mV)
     - 1.5 abs(E) over reach
   * - tt
     - 0.227
     - 0.198 to 0.247
     - 2.96
     - 0.95
     - 0.38
   * - slow
     - -0.125
     - -0.153 to -0.104
     - 2.96
     - 0.78
     - 0.29
   * - fast
     - 0.737
     - 0.702 to 0.761
     - 3.00
     - 1.23
     - 0.91
   * - ss, 1.08 V, 125 C
     - 0.408
     - 0.370 to 0.434
     - 3.02
     - 1.21
     - 0.52
   * - ff, 1.08 V, 125 C
     - 0.648
     - 0.608 to 0.676
     - 3.00
     - 1.19
     - 0.83
   * - ss, 1.08 V, -40 C, bcs passives
     - -0.125
     - -0.153 to -0.104
     - 2.96
     - 0.78
     - 0.29
   * - slow_cold_bcs_high
     - 0.055
     - 0.031 to 0.072
     - 2.95
     - 0.83
     - 0.13
   * - fast_hot_wcs
     - 0.737
     - 0.702 to 0.761
     - 3.00
     - 1.23
     - 0.91

The largest abs(E) is 0.761 mV at fast and fast_hot_wcs, where the reach of
1.23 mV leaves the ratio at 0.91. X reaches 3 mV in the draws, which the
coarse search nulls. The fine_span_cover rows hold the nominal part at every
corner and the eight draws at the locked corners in CI.

E moves little between draws, because the draws' mismatch sits in the pair
and the mirror, which the choppers reverse. Six bits with an LSB of Iu/16
cover it at every corner and crossing, so the bit count of the plan stands.

12.5 Fine DAC
~~~~~~~~~~~~~

The fine DAC's steps in the buffer are read by the fine_step bench, which
averages the follower's offset over both phases at codes 000000, 111111 and
each bit alone, with the half cell on either side. The results are given in
the following table (fine_step, nominal devices, sign-off run's netlists).

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 12 16

   * - Corner
     - LSB (uV)
     - Bit 0 (LSB)
     - Bit 5 (LSB)
     - Half cell (LSB)
     - DNL (LSB)
     - LSB over Iu/16, block bench
   * - tt
     - 31.5
     - 0.96
     - 32.09
     - 0.46
     - 0.17
     - 1.00
   * - slow
     - 25.9
     - 0.99
     - 31.98
     - 0.49
     - 0.04
     - 0.97
   * - fast
     - 40.9
     - 0.95
     - 32.13
     - 0.45
     - 0.26
     - 1.02

The DNL is the worst of the six carries, against the array's own mean LSB.
Over eight draws the block bench (finedac_block, trim nodes held at the
buffer's levels) gives at most 0.50 LSB at slow, where the 4·Iu source keeps
at least 43 mV over saturation in every draw. At tt it keeps 33 mV with
nominal devices. The LSB is 40.9 uV at fast, just above the 40 uV of the plan's
budget, and the DNL above its 0.25 LSB at fast and in some draws, which the
pending list holds. The block puts four fingers on vbdac and has 76 devices.

The ladder's gates and nodes settle within the 6 us reset: 6 us after
power-up the follower's offset is within 4.5 uV of its final value at tt
(review/power_up.sp). At the hot low-supply crossings the ladder's legs are
not pinched off at the lowest trim level (finedac_block), so the division
there leans on the trim nodes sitting together, and the pending list holds
it.

12.6 Noise
~~~~~~~~~~

ngspice has no periodic noise analysis, so the chopped input noise is an
estimate from .noise. The noise bench reads each device's input-referred
noise over 2 kHz about 100 kHz and about 1 MHz. The devices that the
choppers reverse (the OTA's devices on trimp and trimn, the coarse DAC and
the choppers' switches) are counted at 1 MHz, where chopping moves their
flicker noise, and every other device at 100 kHz. The estimate is given in
the following table beside the unchopped figure (noise, sign-off run).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 22 22

   * - Corner
     - Unchopped (nV/rtHz)
     - Chopped (nV/rtHz)
     - Decision noise over 2 us, 3.5 sigma (uV)
     - Decision noise over 6 us, 3.5 sigma (uV)
   * - tt
     - 36.2
     - 20.5
     - 35.9
     - 20.7
   * - slow
     - 31.4
     - 17.3
     - 30.2
     - 17.5
   * - fast
     - 44.3
     - 26.2
     - 45.9
     - 26.5
   * - slow_cold_bcs_high
     - 31.4
     - 17.4
     - 30.5
     - 17.6
   * - fast_hot_wcs
     - 44.3
     - 26.2
     - 45.9
     - 26.5
   * - ss, 1.08 V, 125 C
     - 47.7
     - 27.6
     - 48.3
     - 27.9
   * - ff, 1.08 V, 125 C
     - 44.3
     - 26.2
     - 45.8
     - 26.5

The two 1.08 V, 125 C rows come from ``signoff sim review/review.toml noise``
at slow_hot and fast_low_hot. The chopped estimate meets the 25 nV/rtHz of the stretch row at tt and slow
and misses it at fast and at 1.08 V, 125 C (up to 27.6 nV/rtHz), where the
pair's and the mirror's white noise remain. The decision noise is the chopped density over the square root
of twice the window, at 3.5 sigma, for the fine bits 5 to 3 (2 us) and 2 to 0
(6 us). It is up to 27.9 uV for the last bits (ss, 1.08 V, 125 C), against the
20 uV of the plan's budget, and the chopped residual rows hold, but the transient benches
carry no device noise, so it is an estimate that no run checks.

13. Open items
--------------

The following items stand open in the pending list, which CI prints.

- The DC gain is 53.2 dB at slow with vin 0.9 V and 48.7 dB at 1.08 V,
  125 C, against 60 dB. With the 5T input stage and a PMOS common source at
  1.08 V, M6 and the input pair run out of headroom there. Thirty-three
  attempts are recorded in section 4 of the design review, and both rows
  are recorded as out of reach.
- The input noise is 44.3 nV/rtHz at fast against the stretch limit of
  25 nV/rtHz, and the chopped estimate 26.2 nV/rtHz there.
- The drift after a trim at 27 C is 1.53 mV at 125 C for the 99.9 % point,
  against the stretch limit of 1.5 mV.
- Rz is 4.6/gm6 rather than near 1/gm6, because the route loads and the drawn
  layout's capacitance on the first-stage output need the zero well below
  p2 for the phase margin at ss, -40 C with the fast corner's passives.
- The trim step is 0.5 mV at tt only (0.429 mV at slow, 0.640 mV at fast).
- The DAC's unit current sigma (1.12 % to 1.65 %) exceeds its 1 % budget,
  with every unit saturated. The residual is met regardless.
- CH2 reads 0.70 kOhm at the slow corner's trim level against the 300 Ohm
  planned, because there a PMOS is barely above threshold and wider
  switches cost as much phase margin as their resistance gives back. The
  follower keeps 55.1 deg at 1.08 V and 56.5 deg at 1.32 V with ss devices
  at -40 C and the fast corner's passives, above the 55 deg limit and below
  the plan's 60 deg with both choppers.
- With the coarse code at 000000 in phase 0 or at 111111 in phase 1 the
  follower reads 54.4 deg and 54.6 deg at ss, 1.08 V, -40 C with the fast
  corner's passives (``make review-pm-codes``), below the 55 deg limit. The
  sign-off's loopgain bench runs code 100000 only.
- The fine DAC's DNL (0.26 LSB at fast, up to 0.50 LSB over draws at slow)
  and LSB at fast (40.9 uV) exceed their budget terms, its ladder is not
  pinched off at 1.08 V, 125 C, and the decision noise of the last fine bits
  is estimated at up to 27.9 uV against 20 uV. The chopped rows are met.
- The two choppers and the fine DAC are not drawn yet, the chopped rows do not
  run at the crossings, the drift of the chopped average from a trim at
  27 C is not run, and the model has no chopped mode.
- The routed SAR is checked by the router but not by the kit's KLayout deck.
- No script of the project measures LU.b and the wide-metal spacing rules,
  which the kit's deck checks in every sign-off run.
