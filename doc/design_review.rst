.. ==============================================================================
.. design_review.rst   Faults found in the plan and the runs that cover them
.. ==============================================================================

Design review
=============

1. Faults
---------

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each fault below was shown with a failing case and
fixed in the plan, with no limit eased. A second reading of the plan added
case 9. The table gives the state of each fault's test or run. Every figure is
a schematic figure from ngspice.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - The SAR ends on the largest code whose integrated offset is not
       positive, so the error lies between -1 and 0 steps. At 125 C a step is
       0.66 mV and the residual budget summed to 1.17 mV.
     - high
     - Half-unit cell th, sinking Iu/2 from trimp while done is low and from
       trimn once done is high, so the final error lies within half a step.
     - To come with the model (sweep of the raw offset over 4 LSB in 0.02 LSB
       steps at fast), a calibrate draw just below a code boundary at fast,
       and the logic bench. So far the 8 draws of calibrate at fast end within
       0.253 mV (signoff run).
   * - 2
     - Phase margin near 53 deg once C1, the mirror doublet and the S_fb pole
       are counted.
     - high
     - Tail 24 uA, Cc 1 pF, I6 140 uA, S_fb at most 1.5 kOhm at slow,
       target 60 deg.
     - Run (``make review-fb-short``): loopgain at slow gives 65.2 deg with
       S_fb in the loop and 67.3 deg with S_fb shorted (worst of vin 0.7 V to
       0.9 V), so the switch costs 2.2 deg. Slow transistors with the fast
       corner's passives gave 57.2 deg in the OTA block run, with a 1.5 kOhm
       resistor for S_fb.
   * - 3
     - A mirror at gm/ID near 7 puts the diode node near 0.35 V at slow, and
       M1 enters triode at vin 0.9 V.
     - high
     - Mirror gm/ID of 12 or more, L near 0.5 um.
     - Run (``make review-op``, slow): every device of the OTA, the bias and
       the DAC's units and cascodes is saturated at vin 0.7 V and 0.9 V. The
       least margins (VDS - VDSsat) are M1 +23 mV and M6 +80 mV at vin 0.9 V
       and the tail +120 mV at vin 0.7 V. The DAC's knee replica sits 40 mV
       inside triode by design. openloop at slow, vin 0.9 V gives 57.0 dB
       (signoff run), below the 60 dB limit and listed as pending.
   * - 4
     - The DAC gate line charges slowly, so a search that starts early sees a
       low unit current.
     - high
     - DAC bias branch of 3 uA or more, supply and reference ramped over
       1 us, reset released at 6 us.
     - Run (``make reset-late``, tt): the nominal devices and two mismatch
       draws end on codes 31, 30 and 32 with reset released at 6 us and at
       20 us alike. vbdac at release differs by less than 5 uV.
   * - 5
     - M6 leaves saturation with out at 0.9 V at 1.08 V and 125 C, which no
       locked corner shows.
     - high
     - M6 budgeted at 1.08 V and 125 C.
     - To come with the crossings. The OTA block run (1.5 kOhm for S_fb) gave
       50.6 dB and 18.8 MHz at ss, 1.08 V, 125 C with vin 0.9 V, and 52.4 dB
       at ff, 1.08 V, 125 C. Both miss the rows there, and the crossings stand
       in the pending list.
   * - 6
     - The offset before trim includes the reset code's net correction of a
       quarter step, so it is not the raw offset.
     - medium
     - The calibrate record states the quarter step beside the figure.
     - Run (``make review-op`` and ``make reset-late``): with nominal devices
       calibrate reads 0.3239 mV at tt, and the DC follower reads a systematic
       offset of 0.2035 mV plus a quarter step of 0.1205 mV, 0.3239 mV. At
       slow the two read 0.2119 mV. Both agree to better than 1 uV.
   * - 7
     - The CPU time of the calibration run was never estimated.
     - medium
     - One calibrate run at slow with mismatch is timed.
     - Run (``make review-cpu``): three calibrate runs at slow (nominal and
       two draws) took 82.8 s of user time on one core, about 28 s each.
   * - 8
     - The settle term assumed an integration gain that falls to about 74 at
       ff, 125 C with the slow corner's Cc.
     - medium
     - Integration gain of 70 or more at every corner and crossing.
     - calibrate prints the integration gain from the first integration's
       slope over the offset before trim: 89.3 at tt, 97.5 at slow, 76.0 at
       fast with nominal devices. The crossing ff, 1.08 V, 125 C is to come.
   * - 9
     - The four rows bound to the extracted layout (phase_margin, dc_gain,
       ugf, settling) are judged on the schematic, so extra layout
       capacitance on the first-stage nodes could take the margin below 55 deg
       while the row still passes.
     - high
     - loopgain, openloop and settle must run on the OTA and trim DAC
       extracted in the same CI run, with the switches as transistors.
     - Not built yet, because the layouts are not drawn. The case stands in
       the pending list (extracted_rows) until the extracted netlists are
       simulated.

2. Cases worked that hold
-------------------------

The polarity of the loop, the DAC and the decision was confirmed by the
calibrate runs, which converge at every corner with 8 draws. Done rises 14.0
periods after reset release at every corner, inside the 16 allowed. The
follower settles in 43 ns at worst (fast), well inside the 250 ns settle
interval.

3. Recorded attempts on the DC gain
-----------------------------------

The dc_gain row was missed by the first OTA and is still missed at slow with
vin 0.9 V. The attempts are listed in the following table. Gains are from the
OTA block run at vin 0.8 V (tt / slow / fast), the phase margin at fast, and
the last column gives the gain at slow with vin 0.9 V. The block runs drove the
OTA and its bias alone, with ideal sources, a stand-in for the DAC's units and
a 1.5 kOhm resistor for S_fb. Their decks are not kept in the project, and the
final sizes were checked by openloop in the sign-off run (57.0 dB at slow,
vin 0.9 V).

.. list-table::
   :header-rows: 1

   * - No.
     - Change
     - Gain (dB)
     - PM (deg)
     - Slow, 0.9 V (dB)
     - Outcome
   * - 0
     - First cut (M1/M2 20u/1.5u, M6 400u/0.5u, unit finger 4u x 4u)
     - 59.6 / 57.9 / 59.6
     - 61.6
     - 51.0
     -
   * - 1
     - Unit finger 8u x 8u, same gm/ID
     - 60.6 / 58.7 / 60.8
     - 60.3
     - 51.8
     - kept
   * - 2
     - M1/M2 40u/3u, then 80u/6u
     - 61.9 / 59.9 / 62.1
     - 46.0
     - 46.3
     - rejected, input capacitance on inn
   * - 3
     - M6 L 0.6u, 0.7u, 0.8u with Rz lengthened
     - up to 63.4 / 61.6 / 63.4
     - 56.4 at 0.8u
     - 56.6
     - 0.7u kept
   * - 4
     - Unit finger 4u x 12u, gm/ID near 10, Rz 11u
     - 64.2 / 62.0 / 64.5
     - 58.8
     - 56.5
     - kept
   * - 5
     - M3/M4 80u, higher gm/ID
     - +0.3
     - 56.4
     -
     - rejected
   * - 6
     - M1/M2 10u/3u, same area
     - 63.6 / 61.3 / 63.4
     -
     - 57.1
     - rejected, fast UGF 14.6 MHz
   * - 7
     - Tail 18 fingers, M1/M2 13u/2u, M3/M4 longer
     - 65.2 / 62.5 / 65.7
     - 53.9
     - 58.1
     - rejected, mirror pole 82 MHz to 98 MHz
   * - 8
     - 7 with M3/M4 60u/0.5u, M7 66 fingers, DAC branch 6.3u
     - 64.1 / 61.5 / 64.6
     - 59.0
     - 57.0
     - final

The remaining shortfall at slow with vin 0.9 V comes from M6, which has
0.18 V across it there. A longer M6 would reach 61 dB but adds about four times
its gate capacitance on trimn, which this topology's phase margin cannot carry.
