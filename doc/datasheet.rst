.. ==============================================================================
.. datasheet.rst   Self-calibrating unity-gain buffer, IHP SG13G2
.. ==============================================================================

mostly-null datasheet
=====================

1. Description
--------------

mostly-null is a unity-gain buffer for IHP SG13G2 (sg13_lv devices) that
trims its own input offset once, at start-up and at the temperature where it
runs. It drives 2 pF, such as the sampling capacitor of an ADC, from 1.08 V
to 1.32 V and from -40 C to 125 C.

A two-stage Miller OTA (NMOS input pair, PMOS mirror, PMOS common source with
an NMOS load, rppd Rz and cap_cmim Cc) runs as a follower. A 6-bit steering
current DAC in the mirror load corrects the offset. At start-up a SAR search
sets the code, two clock periods a bit. For each bit the loop is opened with
both inputs at the 0.8 V common mode, the offset is integrated on Cc for one
500 ns period, which multiplies it by gm1·T/Cc (about 120), and a StrongARM
latch reads the sign of the output against the common mode. A half-unit DAC
cell switched by done centres the final error within half a step.

.. code-block:: text

                    S_in
      vin ---------o/o--+
                    S_cm |      +-------------------+
      vcm --+------o/o--+-inp-->|                   |
            |       S_int       |   ota             |---+--- out ---+--- 2 pF
            +------o/o--+-inn-->|   5T pair, PMOS   |   |           |
                        |       |   CS, Rz + Cc     |   |         sense
                        |       +-------------------+   |           |
                        |          trimp ^   ^ trimn    |           |
                        +-----o/o--------|---|----------------------+
                              S_fb       |   |
      iref --> bias --vbdac--> trimdac --+---+
                    --vbn----> ota    ^ trim[5:0], th = done
                                      |
      vcm, out ---> latch --comp--> sar ---> switch enables, fire, done
                      ^ fire          ^ clk 2 MHz, rst_n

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
occurs. The OTA and the trim DAC are simulated from their extracted layouts
(capacitance only), and the bias, the switches and the latch from their
schematics with junction areas. Two crossings are sign-off corners as well:
slow_cold_bcs_high (ss, 1.32 V, -40 C, bcs passives) and fast_hot_wcs (ff,
1.32 V, 125 C, wcs passives).

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 18 20

   * - Parameter
     - Limit
     - Value
     - Where
     - Run, netlist
   * - Residual offset, 8 draws at tt, slow and fast
     - <= 1.0 mV
     - 0.350 mV
     - fast, draw 3
     - calibrate, extracted
   * - Residual offset, nominal devices
     - <= 1.0 mV
     - 0.213 mV
     - slow
     - calibrate, extracted
   * - Done after reset release
     - <= 16 periods
     - 14.0 periods
     - every corner
     - calibrate, extracted
   * - Supply current, reference included
     - <= 300 uA
     - 282.4 uA
     - tt
     - calibrate, extracted
   * - Phase margin, 2 pF, vin 0.7 V to 0.9 V
     - >= 55 deg
     - 64.5 deg
     - slow_cold_bcs_high
     - loopgain, extracted
   * - Open-loop DC gain, vin 0.7 V to 0.9 V
     - >= 60 dB
     - 53.2 dB
     - slow, vin 0.9 V
     - openloop, extracted
   * - Unity-gain frequency, 2 pF
     - >= 20 MHz
     - 28.8 MHz
     - fast_hot_wcs
     - openloop, extracted
   * - Unity-gain frequency at 1.08 V, 125 C
     - >= 20 MHz
     - 25.7 MHz
     - ss
     - openloop, extracted
   * - Settling to 0.1 %, 0.7 V to 0.9 V and back
     - <= 200 ns
     - 33.8 ns
     - fast_hot_wcs
     - settle, extracted
   * - Input noise at 100 kHz (estimate)
     - <= 25 nV/rtHz
     - 44.0 nV/rtHz
     - fast
     - noise, extracted
   * - Model code against transistors
     - <= 1 LSB
     - 1 LSB, 28 of 29 runs equal
     - fast, draw 3
     - calibrate, model and extracted
   * - Calibration yield, 10,000 parts
     - >= 99.9 %
     - 100 %
     - slow
     - model
   * - Offset drift, 27 C to 125 C after a trim at 27 C (stretch)
     - <= 1.5 mV
     - 1.51 mV
     - tt, 99.9 % point
     - model

The plots of this datasheet are drawn from the same run by doc/plots.py
(``make plots``), and the layout pictures by the layout scripts and
flow/png.py.

The DC gain misses its limit with vin at 0.9 V, where M6 and the input pair
have less than 0.2 V across them at a 1.08 V supply. It reads 58.6 dB at tt
and 60.1 dB at fast, and 48.7 dB at ss, 1.08 V, 125 C. The input noise is a
stretch figure and misses its limit, and so does the drift, at 1.51 mV
against 1.5 mV. Section 11 lists these items.

The loop gain of the follower at vin 0.8 V is shown in the following figure
(loopgain, Tian's method, extracted).

.. image:: loop_gain.png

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
release-phase``, tt, nominal part, extracted). With the sign-off's release at
6 us it is 14.0 periods at every corner (calibrate, extracted). rst_n must be
held low for at least 5 us after vdd and iref have reached their final values,
because the DAC's gate line charges from a 6.75 uA branch. The calibrate deck
ramps both over 1 us and releases reset at 6 us. Released at 20 us instead,
the nominal part and two mismatch draws end on the same codes (``make
reset-late``, tt), and vbdac moves by less than 1 mV after release
(vbdac_drift_mv of calibrate, 0.73 mV at most). A calibration at tt is shown
in the following figure (calibrate, nominal devices, extracted).

.. image:: calibration.png

The offset before and after trim for the eight draws at each locked corner is
shown in the following figure (calibrate, extracted). The offset before trim
is read at the reset code 100000, whose net correction is a quarter step.

.. image:: offset_trim.png

6. Trim step and span
---------------------

The trim step is 2·Iu/gm1, and Iu is mirrored from the reference, so the step
follows 1/gm1. The step (the full-scale change over 63) and the span from
the reset code are given in the following table (trim_step, nominal devices,
extracted OTA and trim DAC, the model bench's block runs of the sign-off run,
of ``make model CORNER=fast`` and of ``make model-hot``).

.. list-table::
   :header-rows: 1
   :widths: 24 16 32

   * - Corner
     - Step
     - Span from code 100000
   * - tt
     - 0.501 mV
     - -16.1 mV to +15.5 mV
   * - slow
     - 0.424 mV
     - -13.6 mV to +13.1 mV
   * - fast
     - 0.634 mV
     - -20.3 mV to +19.6 mV
   * - ss, 1.08 V, 125 C
     - 0.632 mV
     - -20.2 mV to +19.6 mV
   * - ff, 1.08 V, 125 C
     - 0.615 mV
     - -19.7 mV to +19.1 mV

7. Yield and drift
------------------

The model (model/buffer.py) draws 10,000 parts at a corner with the raw
offset, the DAC's bit steps, the latch's trip point and the decision noise
taken from block runs at that corner (design review, section 5). Every part
runs the SAR search, with the latch term divided by the integration gain, and
its residual is read with the half-unit cell switched. The results are given
in the following table (model bench, block runs on the extracted OTA and
trim DAC: the sign-off run at tt and slow, ``make model CORNER=fast`` and
``make model-hot``). The latch term is the latch's trip point over 1 + G,
given at the 99.9 % point and at the worst of the 10,000 parts.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step, mean of the bit steps (mV)
     - G
     - Within 1 mV
     - Residual, 99.9 % / worst (mV)
     - Latch term, 99.9 % / worst (mV)
   * - tt
     - 0.502
     - 116.3
     - 100.00 %
     - 0.430 / 0.508
     - 0.169 / 0.205
   * - slow
     - 0.424
     - 123.4
     - 100.00 %
     - 0.403 / 0.569
     - 0.139 / 0.168
   * - fast
     - 0.635
     - 100.2
     - 100.00 %
     - 0.565 / 0.724
     - 0.269 / 0.325
   * - ss, 1.08 V, 125 C
     - 0.633
     - 77.0
     - 100.00 %
     - 0.603 / 0.720
     - 0.305 / 0.371
   * - ff, 1.08 V, 125 C
     - 0.616
     - 91.3
     - 100.00 %
     - 0.620 / 0.714
     - 0.348 / 0.425

A part trimmed at 27 C drifts because the correction scales with 1/gm1 while
the VT mismatch does not. The step grows from 0.50 mV at 27 C to about
0.63 mV at 125 C, so a part with 4 mV of correction moves by about 1 mV. The
residuals of the 10,000 parts at slow are shown in the following figure
(model).

.. image:: model_residual.png

8. Layout
---------

The OTA and the trim DAC are drawn by klayout.db scripts (layout/ota.py and
layout/trimdac.py) with a common-centroid input pair, an interdigitated
mirror and a unit array for the DAC. The SAR is placed and routed by the
kit's OpenROAD flow (flow/run.sh). Their sizes are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 16 30 22 30

   * - Block
     - Size
     - Area
     - Checks
   * - ota
     - 227.0 um x 143.9 um
     - 32,660 um2
     - DRC, LVS (signoff/ota.toml)
   * - trimdac
     - 82.2 um x 100.2 um
     - 8,244 um2
     - DRC, LVS (signoff/trimdac.toml)
   * - sar
     - 96.0 um x 94.5 um die, 99 cells
     - 9,072 um2
     - routing and antenna, no violation; setup slack 9.64 ns, hold slack 0.131 ns at slow and fast with a 5 % derate

.. image:: ../layout/ota.png

.. image:: ../layout/trimdac.png

.. image:: ../flow/sar.png

9. Floorplan and route loads
----------------------------

The five blocks are placed as in the following sketch, so that the nets which
set the poles stay short. The drawn OTA and trim DAC are shown at their drawn
sizes, and the switches, the latch and the bias at estimated sizes.

.. code-block:: text

               vin   vcm   sense
          +----------------------+  +----------------------------------+
          | S_in  S_cm S_fb S_int|  | pins            PMOS: mirror, M6 |
          |    about 40 x 20     |  |                 Rz, Cc           |
          +----------------------+  |                                  |
      +------------------+          |                                  |
      | trimdac          |          | ota                              |
      | 82.2 x 100.2     |          | 227.0 x 143.9                    |
      +------------------+          | NMOS: pair, tail, M7             |
      +-----------+ +-----------+   +----------------------------------+
      | bias      | | latch     |
      | about     | | about     |
      | 60 x 50   | | 45 x 40   |
      +-----------+ +-----------+

The OTA's pins lie on its top edge at the left, so the switches sit above
them and the trim DAC beside them. The latch, whose input capacitor takes
most of its area, sits beside the bias below the DAC.

Each net between blocks carries a wire load in the top level (ip/core.spice)
from its route length, at 0.1 fF/um for a 0.5 um Metal3 route with its
neighbours. The kit's nominal extraction rules give Metal3 12.0 aF/um2 and
31.4 aF/um of fringe on each edge, 69 aF/um for the line alone. The lengths
are about twice the pin-to-pin distance of the sketch, because the top-level
routes must leave the pins sideways round the blocks, and they are given in
the following table. The loads stay in the top level when the remaining
blocks are drawn.

.. list-table::
   :header-rows: 1
   :widths: 14 34 14 12

   * - Net
     - Route
     - Length
     - Load
   * - trimp, trimn
     - trim DAC to the OTA's mirror, side by side
     - 150 um
     - 15 fF each
   * - inn
     - S_fb and S_int to the input pair
     - 100 um
     - 10 fF
   * - inp
     - S_in and S_cm to the input pair
     - 100 um
     - 10 fF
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
     - bias to the DAC's unit gates
     - 200 um
     - 20 fF

10. Device charts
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

11. Open items
--------------

The following items stand open in the pending list, which CI prints.

- The DC gain is 53.2 dB at slow with vin 0.9 V and 48.7 dB at 1.08 V,
  125 C, against 60 dB. With the 5T input stage and a PMOS common source at
  1.08 V, M6 and the input pair run out of headroom there. Thirty-three
  attempts are recorded in section 4 of the design review.
- The input noise is 44.0 nV/rtHz at fast against the stretch limit of
  25 nV/rtHz.
- The drift after a trim at 27 C is 1.51 mV at 125 C for the 99.9 % point,
  against the stretch limit of 1.5 mV.
- Rz is 4.6/gm6 rather than near 1/gm6, because the route loads and the drawn
  layout's capacitance on the first-stage output need the zero well below
  p2 for the phase margin at ss, -40 C with the fast corner's passives.
- The trim step is 0.5 mV at tt only (0.424 mV at slow, 0.634 mV at fast).
- The DAC's unit current sigma and the latch's offset sigma exceed their
  budgets, the DAC's units sit on their saturation edge, and its output
  conductance exceeds its budget with the trim nodes low. The residual is met
  regardless.
- The routed SAR is checked by the router but not by the kit's KLayout deck.
- No script of the project measures LU.b and the wide-metal spacing rules,
  which the kit's deck checks in every sign-off run.
