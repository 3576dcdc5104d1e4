.. ==============================================================================
.. design_review.rst   Faults found in the plan and the runs that cover them
.. ==============================================================================

Design review
=============

1. Faults in the plan
---------------------

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each fault below was shown with a failing case and
fixed in the plan, with no limit eased. A second reading of the plan added
case 9. The table gives the state of each fault's test or run. Figures are
schematic figures from ngspice unless a row says extracted, and a run named
``make X`` is a target of the Makefile whose decks are in benches/ and
review/.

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
     - Model (``make model CORNER=fast``, block runs with every block
       extracted): the raw offset swept over 4 steps either side of
       mid-scale in 0.02-step increments ends within 0.323 mV, 0.505 steps
       of 0.640 mV, where the bits' own steps are not exactly binary.
       Transistors (sign-off run, tt): draw 2 lies 0.020 steps from a code
       boundary, where the transistors took code 30 and the model 29, and
       ends at 0.247 mV, against 0.274 mV for the worst of the 24 draws
       (fast, draw 3). The logic bench checks
       that th follows done in every case (logic.failures = 0).
   * - 2
     - Phase margin near 53 deg once C1, the mirror doublet and the S_fb pole
       are counted.
     - high
     - Tail and second stage raised (80 uA and 171 uA at tt), M6 at
       360 um / 0.35 um so its gate is 0.58 pF, Cc 1.45 pF, Rz 4.6/gm6 with
       the route loads in place (case 17), S_fb at most 1.5 kOhm at slow.
     - Run (``make review-fb-short``, extracted OTA and trim DAC): loopgain
       at slow gives 76.8 deg with S_fb in the loop and 80.6 deg with S_fb
       shorted, so the switch costs 3.8 deg. The passive crossings give
       65.2 deg and 64.5 deg (section 3). S_fb reads 1.13 kOhm at slow
       (tgate_block).
   * - 3
     - A mirror at gm/ID near 7 puts the diode node near 0.35 V at slow, and
       M1 enters triode at vin 0.9 V.
     - high
     - Mirror at gm/ID 19, L 0.5 um.
     - Run (``make review-op``, slow, schematic): every device of the OTA
       and the bias is saturated at vin 0.7 V and 0.9 V. The least margins
       (VDS - VDSsat) are M2 +31 mV and M1 +36 mV at vin 0.9 V, M6 +78 mV,
       and the tail +74 mV at vin 0.7 V. The DC gain is still short at
       vin 0.9 V (section 4).
   * - 4
     - The DAC gate line charges slowly, so a search that starts early sees a
       low unit current.
     - high
     - DAC bias branch of 3 uA or more (now 6.75 uA), supply and reference
       ramped over 1 us, reset released at 6 us.
     - Run (``make reset-late``, tt, extracted OTA and trim DAC, repeated
       after the composer's fix, Design failures, entry 6.5): the nominal
       devices and two mismatch draws end on codes 31, 29 and 33 with reset
       released at 6 us and at 20 us alike, and the nominal part's residual
       is 0.1135 mV in both.
   * - 5
     - M6 leaves saturation with out at 0.9 V at 1.08 V and 125 C, which no
       locked corner shows.
     - high
     - M6 budgeted at 1.08 V and 125 C. The first cut's loss of gain there
       came from the input pair and the DAC cascodes, not from M6
       (section 2, case 10).
     - ota_block at ss, 1.08 V, 125 C with vin 0.9 V (``make crossings``,
       schematic): M6 +21 mV, M2 +18 mV, M1 +14 mV, every device saturated,
       and the tail +5 mV at vin 0.7 V. openloop there gives 48.7 dB, which is
       short of the limit and listed as pending (section 4). calibrate steps
       vin to 0.7 V and 0.9 V after done in every run of the sign-off run:
       no code changes, and out follows within 0.32 mV at worst.
   * - 6
     - The offset before trim includes the reset code's net correction of a
       quarter step, so it is not the raw offset.
     - medium
     - The calibrate record states the quarter step beside the figure.
     - Run (``make review-op`` and the sign-off run): with nominal devices
       at tt the DC follower reads a systematic offset of 0.2270 mV plus a
       quarter step of 0.1177 mV, 0.3448 mV (schematic), and calibrate reads
       0.350 mV before trim (extracted OTA and trim DAC), whose record at
       6 us still holds 5 uV of the fine DAC's settling (draw_check_mv). At
       slow the two read -0.026 mV and -0.024 mV.
   * - 7
     - The CPU time of the calibration run was never estimated.
     - medium
     - One calibrate run at slow with mismatch is timed.
     - Run (``make review-cpu``): three calibrate runs at slow (nominal and
       two draws) took 539 s of user time on one core with the extracted OTA
       and trim DAC, about 180 s each, and 9 min 3 s of wall time while six
       other runs shared the eight cores.
   * - 8
     - The settle term assumed an integration gain that falls to about 74 at
       ff, 125 C with the slow corner's Cc.
     - medium
     - Integration gain of 70 or more at every corner and crossing.
     - calibrate prints the integration gain from its first two
       integrations (case 24), least over the nominal part and the draws:
       119.0 at tt, 119.9 at slow, 103.3 at fast,
       162.2 at slow_cold_bcs_high and 87.3 at fast_hot_wcs (sign-off run,
       eight draws at the locked corners), and 74.4 at ss, 1.08 V, 125 C and
       83.0 at ff, 1.08 V, 125 C (``make crossings``, nominal part and two
       draws). The residual at ss, 1.08 V, 125 C is 0.26 mV at worst
       over the nominal part and two draws.
   * - 9
     - The four rows bound to the extracted layout (phase_margin, dc_gain,
       ugf, settling) were judged on the schematic, so layout capacitance on
       the first-stage nodes could take the margin below 55 deg while the
       row still passed.
     - high
     - loopgain, openloop, settle and calibrate run on the OTA and trim DAC
       extracted in the same CI run, with the switches, latch and bias as
       schematics.
     - The sign-off run (``make signoff``) simulates the extracted OTA and
       trim DAC. The phase margin reads 66.1 deg at tt, 67.1 deg at slow, 62.1 deg at fast, 56.5 deg at slow_cold_bcs_high and 72.1 deg at fast_hot_wcs. The UGF reads 28.4 MHz
       at fast_hot_wcs and settling 30.4 ns there.

2. Review of the first cut
--------------------------

The first cut's netlists, benches and run logs were read as at a design
review, and the cases below were simulated with nominal devices. The table
gives each failing case with its fix and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 10
     - At ss, 1.08 V, 125 C openloop gave 50.6 dB at vin 0.9 V and 18.8 MHz,
       and calibrate an integration gain near 61. M1 and M2 sat 2 mV to 4 mV
       in triode at vin 0.9 V and the DAC cascodes 19 mV to 60 mV in triode
       at every vin. M6 had +24 mV. The plan's case 5 had blamed M6.
     - high
     - Tail raised from 36 uA to 62 uA with the pair at 16 um x 2 um, so M2
       now has +18 mV there. The DAC's knee replica was rebuilt so that its
       lift grows with temperature as the unit's saturation voltage does,
       with one cascode finger per unit at equal current density.
     - ``make crossings`` at slow_hot: UGF 20.6 MHz, integration gain 68.6
       to 68.8, every OTA device saturated (ota_block), cascodes +88 mV and
       units +7 mV (``oppoint``). The gain stays at 50.6 dB at vin 0.9 V and
       is out of reach with this topology at 1.08 V (section 4).
   * - 11
     - Rz was about 8/gm6 (rppd 1 um x 11 um, 2.9 kOhm) because M6 at
       560 um / 0.7 um put about 2 pF on trimn. With ss transistors at -40 C
       and the fast corner's passives loopgain gave 56.7 deg at 1.08 V and
       55.8 deg at 1.32 V.
     - high
     - M6 at 540 um / 0.45 um and about 190 uA (1.2 pF of gate), Cc
       1.45 pF. Rz went to 1 um x 1.2 um (1.5/gm6) on the schematic, and to
       1 um x 2 um (584 Ohm, 2.3/gm6 at tt) once the drawn layout's
       capacitance was counted. Rz near 1/gm6 does not hold 55 deg on the
       extracted netlist, which the pending list states.
     - ``make crossings``, extracted OTA and trim DAC: 57.5 deg at
       slow_cold_bcs, 56.8 deg at slow_cold_bcs_high, 65.5 deg at slow and
       60.6 deg at fast_low_hot.
   * - 12
     - dc_gain at slow with vin 0.9 V was 57.0 dB.
     - high
     - Out of reach with this topology at 1.08 V and vin 0.9 V, after the
       attempts of section 4. The new sizes give 55.3 dB there, 1.7 dB less,
       in exchange for case 11.
     - openloop at slow, the sign-off run: 53.2 dB after the re-centring
       of section 6. Listed in the pending list with the analysis.
   * - 13
     - The trim step follows 1/gm1, so the specification's 0.5 mV steps and
       16 mV span hold at typical only.
     - medium
     - Accepted. The step and span are stated for each corner, and the
       difference stands in the pending list.
     - trim_step (section 3), after the re-centring of section 6: 0.501 mV
       at tt, 0.424 mV at slow, 0.632 mV at ss, 1.08 V, 125 C and 0.634 mV
       at fast. The span from code 100000 down to 000000 is 13.6 mV at slow
       and 20.3 mV at fast.
   * - 14
     - Figures in the pending list did not match their runs (63.6 dB given as
       the worst at tt, where tt read 62.1 dB, and 35.3 nV/rtHz given for tt,
       which was the slow figure). The block runs behind the failure notes
       were not kept.
     - medium
     - Every block has its shortest bench in benches/ (ota_block,
       trimdac_block, trim_step, latch_block, tgate_block), run by
       ``make blocks`` and ``make crossings``, and every figure in the
       documents names its run.
     - This document, the design failures and the pending list.
   * - 15
     - ``make demo`` ran nine calibrations, printed them on two long lines
       and ended with an error, because the model_agreement row has no value
       yet.
     - low
     - The demo runs the nominal part at tt alone and prints the offset
       before trim, the final code and the residual.
     - ``make demo``: 0.156 mV before trim, code 31 (011111), -0.064 mV
       after trim, exit status 0.

3. Crossings
------------

Each block's shortest bench and the buffer's benches were run once with
nominal devices at the crossings that the specification's ranges allow, and
calibrate also with two mismatch draws (``make crossings``, corners in
review/review.toml). The buffer's benches simulate the OTA and the trim DAC
from their extracted layouts and the other blocks from their schematics. The
results are given in the following table. These runs were made before the
latch, the switches and the bias were drawn, and section 7 gives the hot
low-supply runs with every block extracted. Gain and UGF are the worst of
vin 0.7 V, 0.8 V and 0.9 V, and the residual and the integration gain are the
worst of the three calibrate runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - UGF (MHz)
     - PM (deg)
     - Settling (ns)
     - Residual (mV)
     - Integration gain
     - Step (mV)
     - S_fb (kOhm)
   * - slow: ss, 1.08 V, -40 C
     - 53.2
     - 47.9
     - 76.8
     - 28.2
     - 0.21
     - 120.9
     - 0.424
     - 1.13
   * - slow_hot: ss, 1.08 V, 125 C
     - 48.7
     - 25.7
     - 75.1
     - 36.5
     - 0.26
     - 74.4
     - 0.632
     - 0.76
   * - fast_low_hot: ff, 1.08 V, 125 C
     - 49.5
     - 31.0
     - 66.4
     - 24.1
     - 0.12
     - 83.0
     - 0.615
     - 0.38
   * - slow_cold_bcs: ss, 1.08 V, -40 C, passives bcs
     - 53.2
     - 52.1
     - 65.2
     - 20.7
     - 0.21
     - 131.3
     - 0.424
     - 1.13
   * - slow_cold_bcs_high: ss, 1.32 V, -40 C, passives bcs
     - 61.6
     - 53.9
     - 64.5
     - 20.8
     - 0.22
     - 161
     - 0.444
     - 1.35
   * - fast_hot_wcs: ff, 1.32 V, 125 C, passives wcs
     - 60.1
     - 28.8
     - 76.3
     - 33.8
     - 0.11
     - 86.8
     - 0.634
     - 0.34

Every block worked at every crossing. The latch's nominal trip point lies
between -1.4 mV and +1.0 mV (latch_block, 0.4 mV resolution), and it decides
within 2.6 ns. Rz reads 1.22 kOhm to 1.51 kOhm and Cc 1.30 pF to 1.59 pF
over the crossings (compensation, whose copy of the sizes had kept the old Rz
of 1 um x 2 um until this run). Done rises 14.0 periods after reset release
everywhere. The DC gain misses its limit at every crossing with a 1.08 V
supply (section 4).

The cases that missed a row were kept in the sign-off configuration. The UGF
and the DC gain at 1.08 V and 125 C are the rows ugf_hot_low and
dc_gain_hot_low, run at slow and fast with that supply and temperature. The
phase margin with ss devices at -40 C and the fast corner's passives, which
fell to 54.3 deg on the extracted netlist before Rz was first lengthened, is
covered by the added corner slow_cold_bcs_high at 1.32 V and by the row
phase_margin_cold_low at 1.08 V (case 47), and the UGF with ff devices and
the slow corner's passives by the added corner fast_hot_wcs. Every row
without its own corners runs at both added corners.

4. Recorded attempts on the DC gain
-----------------------------------

The dc_gain row is missed at a 1.08 V supply with vin 0.9 V, and at slow with
vin 0.8 V. With out at 0.9 V and vdd at 1.08 V, M6 has 0.18 V across it, and
M2's drain sits so close to its tail that its gm/gds reads 22 or less at any
L and gm/ID that keeps it saturated there. The gm/ID charts (``make gmid``,
benches/gmid.sp at the pair's and M6's current densities) give M2 at
16 um / 2 um a gm/gds of 17 with 0.2 V across it and 29 with 0.33 V at tt,
and 4.9 and 24 at ss, 1.08 V, 125 C, where 0.2 V leaves it in triode. M6 at
0.35 um gives 36 with 0.18 V across it at tt and 28 at ss, 1.08 V, 125 C
(29 at L 0.45 um). The two stages then give at most about 20 and 30 to 40,
which is 56 dB to 59 dB. A bound run with M6 at 800 um / 1 um (4.6 pF of gate),
M7 at L 24 um and the mirror at L 0.7 um reached 59.0 dB at slow and 52.2 dB
at ss, 1.08 V, 125 C with a phase margin of 19 deg. The pair's threshold does
rise at short L (0.47 V at 0.13 um against 0.21 V at 2 um, at ss and 125 C),
but at the drain voltage that M2 can reach at vin 0.9 V its gm/gds is no
better than at 2 um. A topology with a cascoded first stage, which the
specification's five-transistor input stage excludes, would be needed.

The first cut's attempts are listed in the following table. Gains are from an
OTA block run at vin 0.8 V (tt / slow / fast), the phase margin at fast, and
the last column gives the gain at slow with vin 0.9 V. Those block runs drove
the OTA and its bias alone, with a 1.5 kOhm resistor for S_fb, and their decks
were not kept. The final sizes were checked by openloop (57.0 dB at slow,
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


The second round, which brought Rz near 1/gm6, is listed in the following
table. Each attempt was simulated with the openloop and loopgain benches on a
variant of ip/ota.spice (the variants are not kept, and the sizes are given
in the table). The columns give the gain at slow and at tt with vin 0.9 V,
the worst UGF and the worst phase margin over the corners and crossings run.

.. list-table::
   :header-rows: 1

   * - No.
     - Change
     - Gain, slow / tt at 0.9 V (dB)
     - UGF (MHz)
     - PM (deg)
     - Outcome
   * - 9
     - First cut, Rz 1 um x 11 um
     - 57.0 / 62.1
     - 18.8
     - 55.8
     - starting point
   * - 10
     - Rz 1.6 um alone
     - 57.0 / 62.1
     - 21.9
     - 47.2
     - rejected, the margin rode on Rz
   * - 11
     - M6 400 um / 0.5 um, Rz 2 um
     - 55.0 / 60.6
     - 18.7
     - 54.5
     - rejected
   * - 12
     - M6 320 um / 0.4 um
     - 53.3 / 59.5
     - 19.4
     - 57.8
     - rejected, gain at tt
   * - 13
     - M6 420 um / 0.4 um at 180 uA, Rz 1.6 um
     - 53.0 / 59.3
     - 18.9
     - 60.9
     - rejected, gain at tt and UGF
   * - 14
     - Gain bound (M6 800 um / 1 um, M7 L 24 um, mirror L 0.7 um)
     - 59.0 / 64.6
     -
     - 19.4
     - bound only
   * - 15
     - Pair 8/3, 6/4 and 10/2 with the tail at 48 uA to 52 uA
     - about 53.5
     - 15.8, 12.3, 20.2
     -
     - tail increase kept
   * - 16
     - M6 L 0.5 um and 0.6 um at 180 uA
     - 54.8 / 55.9
     - 19.3
     - 57.9, 54.5
     - rejected
   * - 17
     - M7 L 18 um, mirror 84 um / 0.7 um, pair 8/2
     - +0.2, +0.6 (3.8 deg lost), 0
     -
     -
     - rejected
   * - 18
     - Cc 2 pF, tail 72 uA
     - 55.5 / 60.8
     - 18.9
     - 58.2
     - rejected, 0.5 deg for 18 uA
   * - 19
     - Cc 1.45 pF, tail 54 uA
     - 55.7
     - 18.9
     - 58.6
     - rejected, UGF
   * - 20
     - Pair 32/1 and 52/0.5
     - 46 at slow_hot
     -
     - 47.7, 42.1
     - rejected, UGF at cold 55 MHz to 67 MHz
   * - 21
     - Tail 62 uA, M6 540 um / 0.45 um in 96 fingers
     - 55.0 / 60.2
     - 20.6
     - 57.8
     - rejected, 296 uA
   * - 22
     - As 21, M7 90 fingers, M6 54 fingers
     - 55.2 / 60.3
     - 20.6
     - 57.1
     - final

The third round re-centred the OTA for margin once the route loads of the
floorplan were in the top level, and is listed in the following table. The
phase margin is at slow_cold_bcs_high, the integration gain (integrate) and
the UGF at ss, 1.08 V, 125 C, all on the schematic, and each change is made on
the row named in it. Re-centring cost 1.3 dB to 1.7 dB of DC gain at tt, and
no change raised the gain without costing margin.

.. list-table::
   :header-rows: 1

   * - No.
     - Change
     - PM (deg)
     - Integration gain
     - UGF (MHz)
     - Outcome
   * - 23
     - Landed OTA with the route loads (tail 62 uA, M6 540 um / 0.45 um, Rz
       1 um x 2 um)
     - 59.3
     - 65.8
     - 20.7
     - starting point, 56.2 deg extracted
   * - 24
     - Sizes of an ideal-bias sweep: tail 120 uA, pair 24 um / 3 um, mirror
       150 um / 0.75 um, M6 540 um / 0.45 um at 139 uA, Cc 1.9 pF, Rz
       800 Ohm
     - 43.1
     - 35.7
     - 22.8
     - rejected, systematic offset near 3 mV (Design failures, entry 1.7)
   * - 25
     - 23 with Rz 1.5 um, 2.5 um and 3 um
     - 57.7, 60.8, 62.3
     -
     -
     - Rz alone
   * - 26
     - 23 with M6 at L 0.35 um
     - 63.0
     -
     -
     - kept
   * - 27
     - M6 480 um / 0.3 um, Rz 3.5 um, tail 38 fingers
     - 67.7
     - 71.5
     - 24.1
     - rejected, gain at tt
   * - 28
     - M6 360 um / 0.35 um, M7 80 fingers, tail 40 fingers, Rz 4 um
     - 67.4
     - 76.3
     - 25.5
     - kept
   * - 29
     - 28 with the pair at 24 um / 3 um
     - 55.4
     -
     -
     - rejected, gate charge on inn
   * - 30
     - 28 with M6 400 um, or at L 0.45 um, or the mirror at L 0.6 um
     - 65.1, 60.5, 63.6
     - 75.1
     -
     - rejected, +0.55 dB at tt for L 0.45 um
   * - 31
     - 28 with Rz 5 um and 6 um
     - 68.2, 70.6
     -
     -
     - 5 um kept
   * - 32
     - 31 with Rz 5 um and the DAC branch at 10.5 um (final)
     - 64.5 extracted
     - 77.0
     - 25.7 extracted
     - final
   * - 33
     - 32 with the pair at 20 um and 24 um wide
     - 63.6, 59.4
     -
     -
     - rejected

The final OTA gives 53.2 dB at slow, 58.5 dB at tt and 48.7 dB at ss, 1.08 V,
125 C with vin 0.9 V (openloop, extracted), against 55.3 dB, 60.3 dB and
50.6 dB before. The tail has 5 mV of saturation margin at ss, 1.08 V, 125 C
with vin 0.7 V (ota_block, schematic). A 20 um pair would give it 32 mV at a
cost of 4.5 deg, so it was left.

The UGF at -40 C stays 1.9 to 1.95 times the UGF at 125 C for every pair
tried (47.9 MHz at slow against 25.7 MHz at ss, 1.08 V, 125 C for the final
OTA), because the tail current is mirrored from a reference that does not
follow temperature. That ratio ties the hot UGF to the cold phase margin.

5. Calibration model
--------------------

The model bench (``model``, model/bench.py with the equations in
model/buffer.py) runs the block benches at its corner through the sign-off
netlist, with every block extracted: trim_step for every bit's step,
the half step, the offset at code 000000 and the follower's loop gain,
integrate for the integration gain and the decision offset of the open loop,
latch_offset for the latch's trip point and kickback, and noise for the input
density, weighted by one integration period. Ten mismatch draws of
trimdac_block and latch_offset and forty of offset_reset give the spreads,
which the model raises to their 95 % upper bound before it draws 10,000 parts
with a fixed seed. The results are given in the following table (the sign-off run at tt and
slow, ``make model CORNER=fast``, the same bench, and
``make model-hot`` at ss and ff with 1.08 V and 125 C, corners slow_hot
and fast_low_hot of review/review.toml). The latch term is the latch's trip point, the nominal
trip included, over 1 + G.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - Figure
     - tt
     - slow
     - fast
     - ss, 1.08 V, 125 C
     - ff, 1.08 V, 125 C
   * - Step, mV
     - 0.507
     - 0.429
     - 0.640
     - 0.639
     - 0.622
   * - Integration gain (integrate)
     - 115.7
     - 120.9
     - 99.7
     - 76.4
     - 90.4
   * - Decision offset of the open loop, uV
     - 2.1
     - 4.0
     - 0.4
     - 2.7
     - -6.4
   * - Raw offset sigma, drawn / upper bound, mV
     - 1.21 / 1.49
     - 1.19 / 1.47
     - 1.26 / 1.55
     - 1.27 / 1.56
     - 1.26 / 1.55
   * - Unit current sigma, drawn / upper bound, %
     - 1.36 / 2.25
     - 1.65 / 2.71
     - 1.12 / 1.85
     - 1.31 / 2.16
     - 1.12 / 1.85
   * - Latch trip point, nominal, mV
     - -0.79
     - -0.32
     - -1.56
     - -0.10
     - -1.34
   * - Latch sigma, drawn / upper bound, mV
     - 1.60 / 2.63
     - 2.07 / 3.41
     - 1.44 / 2.36
     - 1.86 / 3.05
     - 1.93 / 3.17
   * - Kickback onto out, mV
     - 15.0
     - 15.5
     - 16.5
     - 13.1
     - 14.3
   * - Decision noise (.noise estimate), uV rms
     - 31
     - 27
     - 39
     - 41
     - 39
   * - Parts within 1 mV, of 10,000, %
     - 100.00
     - 100.00
     - 100.00
     - 100.00
     - 100.00
   * - Residual, 99.9 % point / worst, mV
     - 0.346 / 0.384
     - 0.328 / 0.429
     - 0.419 / 0.449
     - 0.463 / 0.503
     - 0.442 / 0.494
   * - Latch term, 99.9 % point / worst, mV
     - 0.075 / 0.092
     - 0.090 / 0.109
     - 0.087 / 0.104
     - 0.129 / 0.151
     - 0.120 / 0.146
   * - Drift 27 C to 125 C, 99.9 % point / worst, mV
     - 1.532 / 1.677
     -
     -
     -
     -

The drift is computed where the corner itself sits at 27 C, so at tt alone.
The kickback is gone after the half period of settling, because the closed
follower's time constant is T/G. The agreement with the transistors is read
by calibrate, which runs trim_step on the same netlist and seed, and
latch_offset with the corner's nominal devices, after each calibration. The
same seed gives the same draw, and the offset before trim read at DC matches
the transient's record within 26 uV, alike over the draws of a corner
(1.2 uV to 1.8 uV at slow, 5.1 uV to 5.7 uV at tt and 25 uV to 26 uV at
fast). Over the 24 draws and five nominal runs
of the sign-off run the model's code equals the transistors' in 27 runs and
differs by one in the other two: tt draw 2 and slow draw 4, which the model
places 0.020 and 0.015 steps from a code boundary and the transistors one
code higher. At ss and ff with 1.08 V and 125 C the nominal part and two
draws agree in all six runs
(``signoff sim review/review.toml calibrate --samples 2``). The model takes
the trip point of the corner's nominal latch, because the draw's own latch
offset is not measured in calibrate.

The latch sigma read by latch_offset in the buffer (1.4 mV to 2.1 mV over
the draws above) is close to the latch's own (1.8 mV to 2.1 mV over
30 draws, signoff/latch.toml), although the bench holds the code at 100000
and the open OTA ramps out by each draw's raw offset (up to 0.6 V/us) during
the latch's few ns of decision. The draws with the steepest rising ramp read
the most negative trip points (-3.3 mV to -4.6 mV at tt). In a search the
decisive trials sit near a code boundary, where the ramp is small, so the
model's latch term is conservative.

6. Review of the built buffer
-----------------------------

With the specification built, the landed netlists, benches, model and run
logs were read again as at a design review, CI was run on a clean clone, and
the cases below were simulated. The table gives each finding with its fix and
the run that now covers it. The OTA and trim DAC are extracted in every run
named here unless the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 16
     - ``make demo`` on a fresh clone stopped at the missing layout of the
       OTA, because the target built the SAR library only, and the Python
       packages came from .ci/run alone.
     - medium
     - The demo builds the SAR library, both layouts and a Python
       environment under build/, which ``make check`` uses as well. .ci/run
       installs the system packages and runs ``make demo``, then
       ``make check``.
     - .ci/run on a clean clone with an empty HOME: ``make demo`` ended
       with status 0 (0.325 mV before trim, code 31 (011111), 0.114 mV after,
       done 14.0 periods), then ``make check`` ran, and the whole run took
       23 min (1,377 s) on eight cores.
   * - 17
     - ip/core.spice loaded none of the nets between blocks. With 30 fF on
       trimp and trimn and 20 fF on inn the phase margin at
       slow_cold_bcs_high fell from 56.8 deg to 55.9 deg.
     - high
     - Floorplan (Datasheet, section 10) and a wire load on each of the nine
       nets between blocks, from its route length at 0.1 fF/um. The OTA was
       re-centred with the loads in place (section 4, third table): tail
       80 uA, M6 360 um / 0.35 um, Rz 1.35 kOhm.
     - loopgain with the loads and the old OTA: 56.2 deg at
       slow_cold_bcs_high. With the re-centred OTA, sign-off run:
       56.5. The crossings are in section 3.
   * - 18
     - The block benches drove the OTA from ideal sinks and an ideal bias
       current, held the DAC's trim nodes at levels the buffer cannot reach
       (1.05 V), and drove the latch through 1 kOhm and 2 pF, so the model's
       DAC and latch figures were not those of the buffer.
     - medium
     - ota_alone and ota_block instantiate the bias block, the trim DAC at
       code 100000 with th high, S_fb and the latch. trimdac_block is fed by
       the bias block and holds the trim nodes at vdd - 0.55 V, - 0.40 V and
       - 0.25 V, which span the levels read by oppoint at the locked corners
       and the hot low-supply crossings (vdd - 0.49 V to vdd - 0.27 V).
       latch_offset drives the latch from the OTA's output and from vcm with
       the common-mode switches, in the state of a decision.
     - ota_alone (signoff/ota.toml): UGF 33.0 MHz at fast, the worst
       corner (47.5 MHz at slow), OTA extracted. trimdac_block
       (signoff/trimdac.toml): worst DNL 0.184. latch_offset (model bench):
       trip point -0.8 mV at tt, -0.3 mV at slow and -1.6 mV at fast in the
       buffer,
       against -0.3 mV, +0.6 mV and -2.0 mV alone (Design failures,
       entry 3.5). The unit current read through the bias block is 106 nA,
       not the 74 nA that the documents gave (entry 2.4).
   * - 19
     - The netlist comments gave the pair gm/ID 11.5 and gm1 about 355 uS,
       where the trim step and the integration gain gave about 285 uS.
     - medium
     - Every gm and gm/ID beside a device is now read from an operating
       point print (review oppoint and the device probes of ota_block), and
       the gm/ID charts (case 21) give the device figures.
     - Operating point at tt (schematic): gm1 416 uS at 40 uA a side
       (gm/ID 10.4), gm6 3.4 mS at 171 uA. The step 2 Iu / gm1 with Iu of
       106 nA gives 0.51 mV, and trim_step reads 0.50 mV at tt.
   * - 20
     - The latch term was stated at 1 sigma as a bound (0.08 mV at most),
       while the model's worst of 10,000 parts at fast was 0.90 mV, and no
       model run existed at 1.08 V and 125 C.
     - medium
     - The model prints the latch term (trip point over 1 + G) at 1 sigma,
       at the 99.9 % point and at the worst of its 10,000 parts, and runs at
       ss and ff with 1.08 V and 125 C (``make model-hot``). The re-centred
       OTA raised G at ss, 1.08 V, 125 C from 68.6 to 77.0 (integrate).
     - Model bench (section 5): the latch term at the worst of 10,000
       parts is 0.092 mV at tt, 0.109 mV at slow, 0.104 mV at fast, and
       0.151 mV and 0.146 mV at ss and ff with 1.08 V and 125 C. The worst
       residual is 0.449 mV (fast), 0.503 mV and 0.494 mV at the hot
       low-supply crossings, below 0.8 mV at all five, with a yield of
       100 %.
   * - 21
     - No gm/ID chart existed, and the DC gain analysis of section 4 rested
       on single-device points whose decks were not kept.
     - medium
     - benches/gmid.sp sweeps both lv devices over VGS for L from 0.13 um
       to 40 um and VDS from 0.15 V to 0.6 V, and benches/gmid_post.py prints
       ID/W, gm/ID, gm/gds, fT and VDSsat at the sizes of the netlists and
       draws the datasheet's chart (``make gmid``).
     - ``make gmid`` at tt, slow, fast and the two hot low-supply crossings.
       Section 4 cites it for the DC gain.
   * - 22
     - Reset was released at one phase of the clock in every run, so done
       was shown for one release phase.
     - low
     - The logic bench releases reset at seven phases of the period and
       checks done against 16 periods at each, and ``make release-phase``
       runs calibrate with the release moved.
     - Logic bench (sign-off run): done 13.50 to 14.50 periods after
       release over the phases, no failure. ``make release-phase``:
       13.75, 13.52, 14.48 and 14.25 periods with reset released 125 ns
       before, 10 ns before, 10 ns after and 125 ns after a rising clock
       edge, code 31 in each (tt, nominal part, extracted).
   * - 23
     - The model raised each spread to its 95 % bound from ten draws, which
       multiplies sigma by 1.65, and drew the drift row's parts from it.
     - medium
     - offset_reset, one operating point a draw, now has 40 draws, which
       brings the factor to 1.23. The DAC and latch draws stay at ten,
       because each is a transient or a sweep.
     - Model bench at tt: raw offset sigma 1.21 mV drawn and 1.49 mV at its
       bound, against 1.12 mV and 1.85 mV before. The drift row reads
       1.532 mV at the 99.9 % point and 1.677 mV at the worst, against
       1.77 mV and 1.90 mV before, still over the stretch limit of 1.5 mV
       and listed as pending.
   * - 24
     - calibrate divided the first integration's slope by the offset at the
       reset code, which is -50 uV at slow, so a few uV of error moved the
       printed integration gain by about 8 %.
     - low
     - The gain is taken from the first two integrations, whose codes
       differ by at least one bit, with the offset change from the draw's
       own bit steps (Design failures, entry 6.6).
     - calibrate at tt, nominal part: 122.5, against 116.3 from the model's
       integrate run. Sign-off run: 122.0 for the nominal part at tt, and
       119.0, 119.9 and 103.3 at least over each locked corner's nine runs.

A third reading found that the model's deck composer let the deck's own
default of a parameter override the one that signoff sets, so the review run
of case 4 had released reset at 6 us twice (Design failures, entry 6.5). It
was repeated (case 4).

7. Review of the re-centred buffer
----------------------------------

With the route loads in and the OTA re-centred, the netlists, benches, model,
documents and the sign-off run were read again as at a design review. The
findings are given in the following table, with the fix and the run that now
covers each. Every block is extracted in the runs named here unless the row
says schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 25
     - The locked dc_gain row named its three out_of_reach records as
       sentences, which signoff reads as record files, so the row failed
       where it should stand as out of reach.
     - high
     - The lock names review/records/dc_gain_1.txt to dc_gain_3.txt, and
       the project writes one record an attempt (first cut, the sizings
       with Rz near 1/gm6, the device sweep), in the form of the
       dc_gain_hot_low records.
     - Sign-off run: dc_gain reads 53.21 dB at slow and is noted as unmet
       and recorded as out of reach with the three records, as
       dc_gain_hot_low is (48.69 dB at ss, 1.08 V, 125 C). The buffer's run
       ends SIGNOFF OPEN on these two rows alone.
   * - 26
     - The trim DAC's unit sinks sat on their saturation edge: +0.8 mV at
       slow in the buffer (nominal) and six of eight draws at slow 1.7 mV
       to 12.0 mV in triode (trimdac_block), because the lift was centred
       for trim nodes at 0.45 V.
     - high
     - Knee replica at 0.9 of the reference current, lift 0.3 um x 2.3 um,
       steering switches widened so they leave the cascodes their room at
       ss, 1.08 V, 125 C (Design failures, entries 2.5 to 2.7).
       trimdac_block holds the trim nodes at vdd less 0.49 V, 0.38 V and
       0.27 V, the range the buffer reaches, and signoff/trimdac.toml
       gains a unit-margin and a cascode-margin row over eight draws.
     - signoff/trimdac.toml (eight draws, extracted): units 39.4 mV and
       cascodes 127.8 mV at least, at slow, worst DNL 0.184 LSB, output
       conductance 11.7 nS or less at every level. trimdac_block at the
       crossings (eight draws, schematic): units 32.7 mV at least
       (slow_cold_bcs), cascodes 44.1 mV at the levels the buffer reaches
       at slow_hot. ``make review-op-hot``: units 69.5 mV and cascodes
       36.7 mV at least in the buffer at slow_hot. The unit sigma reads
       1.36 % at tt, 1.65 % at slow and 1.12 % at fast (model bench, ten
       draws), still above the 1 % budget and listed as pending.
   * - 27
     - The latch's trip sigma read 3.2 mV to 5.7 mV against the 3.5 mV
       budget, with cross-coupled devices of 2 um2 each.
     - medium
     - Cross-coupled pairs at 16 um / 0.25 um, and a narrow 2 um / 0.5 um
       tail, so the pair integrates longer before the cross-coupled devices
       conduct (Design failures, section 3). The latch is drawn
       mirror-symmetric with common-centroid pairs, and signoff/latch.toml
       holds its trip sigma over 30 draws.
     - signoff/latch.toml (latch_trip, 30 draws, extracted): 1.85 mV at
       tt, 1.93 mV at slow, 1.84 mV at fast, 2.06 mV and 2.13 mV at ss and
       ff with 1.08 V and 125 C. In the buffer (latch_offset, ten draws of
       ``signoff sim``): 1.60 mV, 2.03 mV, 1.46 mV, 2.02 mV and 2.00 mV,
       with a kickback onto out of 12.8 mV to 16.1 mV against 26.2 mV at tt
       before. The model bench's draws read 1.4 mV to 2.1 mV, which include
       the OTA's ramp during the decision (section 5).
   * - 28
     - Two test assertions could not fail: a maximum compared with the
       99.9 % point of the same data, and parts_yield compared with
       calibration_yield on the same draw, which is its definition.
     - medium
     - The first now checks the mean of the latch term against
       sqrt(2/pi) sigma / (1 + G), and the second four parts worked by
       hand (codes 20, 5, 0 and 63, residuals 0.1, -0.05, 5.25 and
       -3.25 mV, yield 50 %).
     - pytest (``make test``), in every CI run.
   * - 29
     - Figures that predated the re-centring: case 1 gave fast draw 6 at
       0.369 mV on a 0.661 mV step, the model bench said the bit errors are
       read at 0.45 V, and Design failures said the trim nodes sit at
       0.60 V or more.
     - low
     - Restated from the sign-off run and the model bench's block runs.
     - Case 1 above, Design failures entry 2.3 and model/bench.py.
   * - 30
     - At ss, 1.08 V, 125 C the tail kept 5.2 mV of saturation margin at
       vin 0.7 V, M1 13.5 mV and M6 20.8 mV (nominal), and no draw was run
       there. The follower's error over the input range after calibration
       (follow_error_mv) was measured but not published.
     - medium
     - ``make review-op-hot`` prints every device's margin over eight draws
       at ss and ff with 1.08 V and 125 C, and the datasheet gives the
       error at vin 0.7 V and 0.9 V after calibration at every corner and
       at both hot low-supply crossings, with the DC gain beside it.
     - ``make review-op-hot`` (schematic, eight draws, vin 0.7 V and
       0.9 V): at ss, 1.08 V, 125 C the tail keeps 4.7 mV at least, M1
       11.8 mV, M2 16.1 mV and M6 19.0 mV, and at ff, 1.08 V, 125 C the
       tail 83.8 mV, M1 33.9 mV and M6 17.2 mV. No OTA device leaves
       saturation in a draw. The follower's error is in section 4 of the
       datasheet.

8. Cases of the modes
---------------------

The modes of section 6 of the datasheet add requests that arrive at any time
from a controller, so their cases were worked through the SAR's logic and
run on the transistors where the analog side bears on them. They are given
in the following table with the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 31
     - A cal edge accepted during a search starts it again from 100000, so
       a controller that raises cal on a timer could keep a part from ever
       reaching done.
     - high
     - An edge restarts the search only while done is high. The planted
       fault sar_cal_in_search leaves the done term out.
     - Logic bench: 104 cal edges at edges 1 to 13 of a search, 88 ignored
       and 16, raised in the last 2.5 periods, taken once done was high.
       The planted fault gives 23,529 failures (done up to 17.5 periods).
   * - 32
     - A controller may leave load high after a load at release. A cal
       restart clears the reset synchroniser, so the phase register would
       see load at its release and take code_in again instead of searching.
     - high
     - A flag set by the restart and cleared only by rst_n keeps load's
       level out of a search started by cal.
     - Logic bench: 28 cases of cal with load held high, each a full
       search with the model's decisions.
   * - 33
     - cal held high through reset shows the synchroniser a rising edge
       after release, which would start a second search.
     - medium
     - The edge arrives while done is low and is ignored, as every request
       during a search.
     - Logic bench: 28 cases, one search each.
   * - 34
     - After a cal restart the follower closes on vcm about 2.5 periods
       before the first integration, where a reset holds it there for 6 us
       or more, and the output has just been following vin.
     - medium
     - None needed: the follower settles in 33 ns and the bias is already
       up, so the restart waits only for the synchroniser, as after reset.
     - recal (one draw, seed 1, every block extracted) at tt, slow, fast
       and at ss and ff with 1.08 V and 125 C: residual after
       re-calibration 0.004 mV to 0.172 mV, done 14.5 periods after it
       falls, the same code as a search after reset of the same draw at
       fast (31, 0.161 mV in both).
   * - 35
     - code_in is not synchronised, so a code that changes while it is
       taken can load a mix of two codes.
     - medium
     - code_in must be steady from before load rises until the code is
       taken (datasheet, section 6), and its wire is bounded to 10 ns in
       the flow's constraints.
     - Flow: every path from code_in timed (setup slack 9.04 ns at slow
       in the flow run of the SAR with the chopped sequence).
   * - 36
     - A part whose raw offset lies beyond the span ends at 000000 or
       111111 with a large residual, and nothing tells the controller.
     - medium
     - range, registered with done from the final code.
     - range at tt with 40 mV in series with the pair's input either way:
       codes 63 and 0, range high. range stays low on the eight draws at
       tt of the calibrate bench.
   * - 37
     - The calibrate bench's residual window closed 0.7 ns into the vin
       step, which added about 37 uV to the residual of every run. It was
       seen when recal's own 27 C run of a draw gave -0.168 mV against
       calibrate's -0.131 mV for the same draw at tt.
     - low
     - The window closes 20 ns before the step.
     - calibrate, every run of the sign-off.

9. Cases of the chopped mode
----------------------------

The chopped input stage (datasheet, section 12) was reviewed before design by
one reviewer with the specification, the plan and the built project, who
worked the cases by hand and in short scripts. Its five faults, numbered 21
to 25 in section 5 of that review, are cases 38 to 42 below, and the plan
carried their fixes before design. Cases 43 to 46 were found while the mode
was built, and cases 47 and 48 after it. Every run named here simulates the OTA, trim DAC, latch,
switches and bias from their extracted layouts and the choppers and the fine
DAC as schematics, unless it says otherwise. With both choppers in phase 0
the default mode was run at every corner of the sign-off, its two added
corners and its 1.08 V, 125 C rows (datasheet, section 4), and every row
that it met before is met again. ``make crossings`` (the block benches and
the buffer's benches at the six crossings of review/review.toml) was not
repeated with the choppers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 38
     - The open integrator leaks through the OTA's finite gain, so the
       fine integration order 0, 1, 0, 1 nulls the average with an error of
       about 70 uV at tt for 1 mV between the phases.
     - high
     - Every fine integration runs 0, 1, 1, 0.
     - ``make chop-order``: the same draws at tt calibrated with 0, 1, 1, 0
       and, on a patched copy (review/order_1001.patch), with 1, 0, 0, 1.
       Fine codes 24 and 24 (nominal), 24 and 23 (draw 1), 25 and 25
       (draw 2), within 1 LSB, and chopped residuals of 2.1 uV, 20.3 uV
       against -3.8 uV, and 14.1 uV.
   * - 39
     - Over a four-period window the decision noise is about 10 uV rms at
       ss, 1.08 V, 125 C, 34 uV at 3.5 sigma against 20 uV.
     - high
     - Bits 2 to 0 integrate over twelve periods (6 us).
     - The chopped residual over the draws (datasheet, section 12.3) and
       the decision noise of the chopped windows from .noise, an estimate
       with the chopped devices taken at 1 MHz (noise bench, 3.5 sigma):
       27.9 uV at ss, 1.08 V, 125 C and 26.5 uV at ff, 1.08 V, 125 C over
       the 6 us windows (``signoff sim review/review.toml noise`` at
       slow_hot and fast_low_hot), 17.5 uV to 26.5 uV at the locked corners,
       against the 20 uV of the budget. The chopped residual of the nominal
       part and two draws at each locked corner is at most 31.2 uV (fast,
       nominal part). The transient carries no device noise, so the noise
       term is an estimate that no run checks, and the budget's 20 uV is
       exceeded by up to 8 uV.
   * - 40
     - Fine units built as stacks of the coarse finger put up to 1,040
       fingers on vbdac, whose gate line would then settle in about 40 us.
     - high
     - One source of four unit fingers, divided by an M-2M ladder.
     - The fine DAC puts four fingers on vbdac. ``make reset-late``:
       the nominal part and two draws at tt released at 6 us, 20 us and
       60 us end on the same codes (31, 31 and 29), and vbdac moves by at
       most 0.57 mV after release.
       The fine DAC's own bias settles within the reset (case 44).
   * - 41
     - A fine half cell switched by done alone is chopped, averages to
       zero, and leaves the fine error between -1 and 0 LSB.
     - medium
     - Half cell on done XOR phase.
     - Logic bench: the levels of every fine gate and of the half cell in
       both phases after done (3,696 checks in phase 0, 3,738 in phase 1),
       and 252 cases with E either side of every fine code boundary. The
       planted fault sar_fine_unchopped, fine gates without the XOR, gives
       311,267 failures.
   * - 42
     - A chopped sequence started at reset release raises done after about
       81 periods, against the 16 of the done row.
     - medium
     - chop is taken at an accepted cal edge only.
     - Logic bench: 21 cases with chop high at reset release, each a default
       search with done 13.5 to 14.5 periods after release and phase low.
       On the transistors the chopped bench holds chop high from power-up
       and the default search still ends 14.0 periods after release.
   * - 43
     - The choppers' capacitance on inn and on the first-stage nodes cost
       far more phase margin than planned: with 96 um switches, sized for
       CH2's 300 Ohm, the follower kept 49.3 deg at slow_cold_bcs_high.
     - high
     - 24 um switches, 56.5 deg there. CH2 is now four 32 um PMOS of its
       own block (case 47), 0.70 kOhm at the slow corner's trim level, and
       the 300 Ohm target stands in the pending list.
     - loopgain at every corner of the sign-off (datasheet, section 4), and
       chopper_block at slow (review/review.toml).
   * - 44
     - The first fine DAC's ladder gates and nodes settled over tens of
       microseconds after power-up, so the default search ran on a moving
       offset (0.1 mV).
     - high
     - Smaller ladder units and bias branches at 16 Iu and 32 Iu.
     - review/power_up.sp at tt: the offset is 84 uV from its final value
       4 us after power-up, 4.5 uV at 6 us and 0.2 uV at 8 us.
   * - 45
     - ngspice's co-simulation shim carries 32 bits a vector, and the SAR's
       output vector grew to 33 bits, which moved every output down one bit.
     - high
     - The wrapper leaves out the code readback, which equals the trim code
       (27 bits).
     - calibrate and chopped, every run: the reset code reads 100000 and
       the codes match the logic bench's model.
   * - 46
     - A chopper switch driven by the wrong phase would join a first-stage
       node to both of CH2's outputs in one phase.
     - medium
     - None needed in the design. The planted fault ch2_gate_phase drives
       CH2's b to c switch from the phase 0 gate line.
     - fine_span_cover (chop_offset): the fault takes the ratio from 0.88
       to 449 at fast, and above 1 at every corner.
   * - 47
     - At ss, 1.08 V, -40 C with bcs passives, run only at 1.32 V, CH2
       read 0.93 kOhm and the follower 54.3 deg.
     - high
     - CH2 as four 32 um PMOS.
     - phase_margin_cold_low: 55.1 deg. Codes 000000 and 111111 stay
       pending.
   * - 48
     - The chopped figures were given without saying that phase comes from
       an ideal 1 ns ramp, on whose edge the chopped average depends.
     - low
     - The condition stands beside the chopped figures.
     - Datasheet, sections 4 and 12.3.

The fine DAC's bit count was held until E had been measured over the draws
(``make chop-offset``, an operating point in each phase at the reset codes,
the nominal part and eight draws at tt, slow, fast and the five crossings of
review/review.toml). The largest abs(E) is 0.761 mV, at fast and at
fast_hot_wcs, where the fine DAC reaches 1.234 mV from its reset code, so
1.5·abs(E) takes 0.91 of the reach. At slow E is -0.104 mV to -0.153 mV
against a reach of 0.780 mV, and at ss and ff with 1.08 V and 125 C it is
0.370 mV to 0.434 mV and 0.608 mV to 0.676 mV against 1.21 mV and 1.19 mV.
E moves by at most 0.07 mV between draws, because the mismatch sits in the
pair and the mirror, which the choppers reverse. Six bits with an LSB of
Iu/16 are kept.

