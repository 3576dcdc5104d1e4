.. ==============================================================================
.. failures.rst   Design failures met on the way, with cause and fix
.. ==============================================================================

Design failures
===============

Each entry gives what failed, the cause and the fix. Figures are schematic
figures from ngspice unless they are marked extracted. Entries 1.1, 1.3 (first
part), 2.1 and 3.1 to 3.4 quote block runs of the first cut, whose decks were
not kept. Every later figure names its bench in benches/ or review/ and the
corner, and the crossing corners are those of review/review.toml.

1. Amplifier
------------

1.1 DC gain below 60 dB in the first cut
   The first OTA gave 59.6 dB at tt, 57.9 dB at slow and 59.6 dB at fast
   (vin 0.8 V, open-loop block run). The output conductance of M2 (about 70 %
   of the first stage's) and of M6 at L 0.5 um set the gain, because the
   kit's NMOS reaches a gm/gds of only 25 to 75 even at long L. The reference,
   tail and M7 moved to a 4 um x 12 um unit finger, M6 to L 0.7 um, the input
   pair to 13 um x 2 um at gm/ID 13, and Rz was lengthened to 11 um to hold
   the phase margin. The block then gave 64.1 dB, 61.5 dB and 64.6 dB at
   vin 0.8 V. Nine attempts are recorded in section 3 of the design review.

1.2 DC gain at 1.08 V with vin 0.9 V
   With out at 0.9 V and vdd at 1.08 V, M6 has 0.18 V across it, and M2's
   drain sits about 0.2 V above the tail. The first stage then gives about 19
   and the second 40 to 55, so the gain stays near 55 dB at slow and 51 dB at
   ss or ff, 1.08 V, 125 C (openloop, extracted). Twenty-two sizings are
   recorded in section 4 of the design review, among them a bound that
   reached only 59.0 dB at slow with a phase margin of 19 deg. Still open:
   dc_gain and dc_gain_hot_low stand in the pending list as out of reach with
   this topology.

1.3 Input pair in triode at vin 0.9 V
   In the first cut M1 and M2 sat 6 mV to 9 mV into triode at slow with
   vin 0.9 V. The pair's gm/ID was lowered to 13, which gave +23 mV. At
   ss, 1.08 V, 125 C they were still 2 mV to 4 mV in triode (review oppoint
   run at slow_hot), which had been blamed on M6. The tail was raised to
   62 uA with the pair at 16 um x 2 um, and M2 now has +18 mV there and
   +36 mV at slow (ota_block).

1.4 Phase margin held by a large Rz
   M6 at 560 um / 0.7 um and gm/ID 20 put about 2 pF on trimn, so p2 sat near
   the UGF and Rz had to be 2.9 kOhm, about 8/gm6, to cancel it. The margin
   then followed the passives: 56.7 deg and 55.8 deg with ss devices at -40 C
   and the fast corner's passives (loopgain at slow_cold_bcs and
   slow_cold_bcs_high). M6 went to 540 um / 0.45 um at 192 uA (1.2 pF of
   gate), Cc to 1.45 pF and Rz to about 380 Ohm, 1.5/gm6, which gave 57.9 deg
   and 57.2 deg on the schematic.

1.5 Phase margin lost to the drawn layout
   The extracted OTA carries about 0.1 pF more on trimn than its schematic,
   mostly M6's gate strap beside vdd, and 0.06 pF more on trimp. With Rz at
   1.5/gm6 loopgain at slow_cold_bcs_high fell to 54.3 deg (extracted). Rz
   was lengthened from 1.2 um to 2 um (about 580 Ohm, 2.3/gm6 at tt), which
   gives 56.8 deg there. Lengths of 1.6 um and 2.4 um gave 55.6 deg and
   58.0 deg.

1.6 UGF below 20 MHz at ss, 1.08 V, 125 C
   The first cut gave 18.8 MHz there, because its 36 uA tail is mirrored from
   a reference that does not follow temperature and gm1 falls by a quarter
   when hot. The tail went to 62 uA, and openloop now gives 20.6 MHz
   (extracted). The UGF at -40 C stays about 1.95 times that at 125 C, so the
   hot UGF and the cold phase margin are traded against each other.

1.7 Sizes of the ideal-bias sweep in the buffer
   The sizes found by a sweep with ideal bias (tail 120 uA, pair 24 um x 3 um,
   mirror 150 um x 0.75 um, M6 540 um x 0.45 um at 139 uA, Cc 1.9 pF, Rz
   800 Ohm) gave 43 deg at slow_cold_bcs_high and an integration gain of 36 at
   slow_hot in the buffer (loopgain and integrate, schematic). M6 at 139 uA
   was far weaker than the mirror at its gate voltage, so the systematic
   offset was about 3 mV, the open-loop output ran to about 1.0 V during
   integration, and p2 fell with gm6 at 3.1 mS. The pair and mirror were
   kept, the tail went to 80 uA, and M6 was sized so that VSG6 equals VSG3 at
   the mirror current (360 um x 0.35 um, 171 uA at tt), with Rz lengthened to
   5 um. The longer pair alone cost 12 deg at ss, -40 C through its gate
   charge on inn.

1.8 Compensation bench behind the netlist
   The compensation bench reads Rz and Cc from its own copy of their sizes,
   and it still held the 1 um x 2 um rppd after Rz had been lengthened, so
   the crossings reported 532 Ohm to 640 Ohm for an Rz of 1.22 kOhm to
   1.51 kOhm. The copy now matches ip/ota.spice (compensation at tt and the
   six crossings).

2. Trim DAC
-----------

2.1 Output conductance of the unit array
   The 63.5 units at about 4.7 nS each put about 300 nS on trimn, against a
   budget of 15 nS (5 % of the first stage's output conductance). The
   steering switches cannot act as cascodes because their gates sit at vdd.
   A cascode per bit was added between the units and the switch pair, with
   its gate from a replica held on the unit's saturation edge. The array
   then gives 12 nS at tt with trimn at 0.5 V.

2.2 Cascodes at 125 C
   In the first cut the cascodes sat in triode at ss, 1.08 V, 125 C inside the
   buffer too (xcas5 -60 mV, xcas0 -19 mV, review oppoint run at slow_hot),
   because the knee replica did not follow the unit's saturation edge when
   hot. Bits also ran their cascodes at different current densities, which
   scattered the unit drains by about 30 mV. Each unit now has its own
   cascode finger (0.3 um x 2 um), and the knee replica and lift diode grow
   with temperature as the unit's saturation voltage does. In the buffer the
   cascodes have +88 mV and the units +7 mV at slow_hot (oppoint).

2.3 Output conductance with the trim nodes low
   With trimp and trimn held at 0.45 V the array's output conductance is
   32 nS at tt and up to 74 nS at fast (trimdac_block, 74 nA units), above
   the 15 nS budget, because the units then sit within a few mV of their
   saturation edge. Above about 0.6 V the steering switches saturate and act
   as a second cascode, and the array gives a few nS. In the buffer the trim
   nodes sit 0.27 V to 0.49 V below vdd (0.591 V at slow with vin 0.9 V,
   oppoint), so no change was made then. With the units lifted (entry 2.5)
   the array gives 11.7 nS or less at every level that trimdac_block holds
   (vdd less 0.49 V, 0.38 V and 0.27 V) at tt, slow and fast over eight
   draws (signoff/trimdac.toml run, extracted), within the budget.

2.4 Bias branch off its width ratio
   The DAC branch (xmbr) is one finger against the reference diode's 4 um
   fingers, and a 9.5 um finger carried 5.98 uA rather than the 4.75 uA of
   the width ratio (operating point at tt), so the unit current was 94 nA,
   not the 74 nA stated. The finger is now 10.5 um, read at 6.75 uA and
   106 nA a unit at tt, which gives a step of 0.501 mV (trim_step, tt,
   extracted).

2.5 Unit headroom with the bias block feeding the DAC
   With the bias block in place of the ideal branch current, the unit
   sources sat at their saturation edge. In trimdac_block six of the eight
   draws at slow had a unit source 1.7 mV to 12.0 mV below its edge, and one
   of eight at tt 0.6 mV (signoff/trimdac.toml run, extracted), and in the
   buffer the nominal units kept +0.8 mV at slow and +6.4 mV at slow_hot
   (oppoint, schematic). The lift had been centred for a trim node at
   0.45 V, while the buffer holds the trim nodes 0.27 V to 0.49 V below vdd
   (0.59 V or more at slow). The knee replica now runs at 0.9 of the
   reference current (PMOS mirror 10:9 in place of 10:8) and the lift at
   0.3 um x 2.3 um, which raises the unit drains by about 44 mV cold and
   64 mV hot. Every unit then keeps 39.4 mV or more over eight draws at tt,
   slow and fast (unit-margin row of signoff/trimdac.toml, extracted), and
   32.7 mV or more at the crossings (trimdac_block, eight draws, schematic).

2.6 Cascodes pushed into triode by the steering switches
   Raising the unit drains alone put the cascodes into triode at ss,
   1.08 V, 125 C. With under 0.4 V of gate drive over the trim nodes, the
   0.3 um NMOS switches run saturated in weak inversion and hold the steer
   nodes 0.1 V to 0.16 V below the trim nodes, and the narrow devices lose
   about 30 mV more to the narrow-width effect. The switches were widened
   (bits 0 to 5 at 1.2, 1.2, 1.8, 3.2, 4.8 and 6.0 um, the half cell at
   0.6 um). The least cascode margin in the buffer at slow_hot is then
   36.7 mV over eight draws (oppoint, schematic), and the phase margin at
   slow_cold_bcs_high reads 64.1 deg against 64.5 deg before (loopgain,
   nominal, OTA and DAC extracted), from the larger drain capacitance on the
   trim nodes. The sign-off run with every block extracted gave 63.9 deg,
   and 56.5 deg once the choppers were added (8.1).

2.7 Lift that grows faster than the unit edge
   Lengthening the lift raised the hot drains almost twice as much as the
   cold ones (L 4 um gave +32 mV at -40 C and +55 mV at 125 C), so it took the
   room that the cascodes need when hot. The knee ratio now carries most of
   the raise, because it follows the unit's saturation voltage over
   temperature, and the lift only trims it.

2.8 Bench probe into the drawn bias block
   trimdac_block took its ideal unit from the bias block's DAC diode
   through a device probe, which fails once the bias block is simulated from
   its extracted layout, where devices are renamed. The ideal unit is now
   the mean of the array's 63 units in the same draw, so the bit errors are
   the units' spread about their own mean and carry no gain error.

3. Latch
--------

3.1 Kickback on the common-mode input
   Without added capacitance, the input pair's channel charge pulled inn
   (vcm through 1 kOhm and a closed gate, little capacitance) down by about
   280 mV when the latch fired, while inp moved about 30 mV on the 2 pF load.
   The trip point moved by more than 30 mV and the decision was wrong at
   1 mV. A 2 pF cap_cmim on inn keeps the kick common mode, and the nominal
   trip point came to -0.08 mV at tt in the block run.

3.2 Trip point that follows the previous decision
   With the NAND latch fed straight from the StrongARM outputs, the latch
   kicked back into those nodes and the trip point moved by 1.9 mV at fast
   with the previous decision. Inverters between the StrongARM and the SR
   latch bring it below 1 uV.

3.3 Output glitch near balance
   Near balance both StrongARM outputs fall to about 0.5 V before they split,
   and with plain inverters comp glitched by a full rail when a decision
   repeated the previous one. The inverters are skewed low (NMOS 2u/0.13u,
   PMOS 0.5u/0.5u), and comp now moves by 0.12 mV at most.

3.4 Offset at fast
   The offset sigma over eight draws is 1.94 mV at tt, 1.54 mV at slow and
   3.19 mV at fast (latch_block with eight draws, 0.4 mV resolution), against
   the 3.5 mV budget. Two draws dominate at fast (-6.6 mV and +2.2 mV), and
   the cause is not found. A 32u/0.5u pair gave 2.9 mV and a longer
   cross-coupled pair gave 3.4 mV to 6.5 mV, so the 16u/1u pair was kept.
   The residual rows are met at fast with eight draws.

3.5 Trip point in the buffer
   With the OTA's output and the common-mode switches on its inputs, the
   latch's nominal trip point is -2.4 mV at tt, -1.0 mV at slow and -4.1 mV at
   fast (latch_offset in the model bench, extracted OTA and trim DAC), against
   -0.3 mV, +0.6 mV and -2.0 mV when the latch was driven through 1 kOhm
   and 2 pF. The kickback is no longer equal on the two inputs (22 mV to 30 mV on
   out, 24 mV to 37 mV on vcm). Divided by the integration gain the trip point
   is below 0.05 mV, so the latch was not changed, and the model takes the
   in-circuit figures.

3.6 Trip sigma over its budget
   The latch's trip sigma read 3.2 mV to 5.7 mV in the buffer over the
   corners and the hot low-supply crossings, against 3.5 mV. Four times the
   cross-coupled area at the same W/L took it only from 4.63 mV to 4.37 mV at
   tt (latch alone, 30 draws, schematic), and 4 um / 2 um gave 9.8 mV,
   because the trip point follows these devices more closely as their L and
   gate capacitance grow. A 20 mV gate shift also underestimated the PMOS
   pair's share (0.05 mV predicted, 0.77 mV from its own draws), so each
   device group was then judged by its own mismatch draws. The cross-coupled
   pairs went to 16 um / 0.25 um, and the 4 um / 0.13 um tail in triode,
   which ran the pair at a low gm/ID, to a narrow one. The pair then
   integrates longer before the cross-coupled devices conduct, which
   divides their offset, and the kickback falls with the pair's channel
   charge.

3.7 Decision too slow for the buffer's trip bench
   A 1 um / 2 um tail gave 1.6 mV of trip sigma but decided in 12.9 ns at
   ss, 1.08 V, 125 C, and latch_offset reads comp 12 ns after fire. The
   bisection then read comp in transit, its draws spread from -95 mV to
   +68 mV, and the model bench's latch sigma at slow_hot read 85 mV, which
   also left the model one code below the transistors in three calibrate
   runs there. The tail is now 2 um / 0.5 um (5.7 ns, 2.1 mV), and
   latch_offset prints no trip point when comp is still between 10 % and
   90 % of the supply at its read, so such a run fails.

3.8 Time step in the latch-alone bench
   latch_trip stopped with "timestep too small" in one of 30 draws at tt.
   It takes the lower charge tolerance (chgtol = 1e-16) that latch_offset
   uses.

3.9 Bisection range for a faulty layout
   With a bisection range of +-32 mV, nine of the 90 draws of the planted
   out_n fault found no trip point, so the fault was caught only through
   failed runs. The range is +-64 mV with ten steps, still 0.125 mV.

4. Flow
-------

4.1 Co-simulation library name
   ngspice's vlnggen script names its library after the first source ending
   in .v, and with SystemVerilog sources it wrote a library called .so. The
   Makefile renames it to sar_cosim.so and fails if it is missing.

4.2 Layouts built at once
   The planted faults build their layouts at the same time, and the OTA's
   build stopped with a missing module of the kit's PCell library. The
   library writes each preprocessed module to the temporary folder under a
   fixed name and removes it after loading, so the trim DAC's build removed
   the OTA's copy. Each layout is now built with a TMPDIR of its own, and
   three builds of both at once ran clean.

4.3 New inputs left untimed
   The first flow run of the SAR with its modes met all three rows with the
   old constraints, but cal, load and code_in were not timed at all, and
   OpenSTA's check_setup listed them. Each now has a 10 ns bound on its
   wire and no hold check, with the reason beside it in the constraints
   (synchroniser inputs, and a code held steady across the load).

4.4 Placement target overridden
   With 23 flops and 30 ports the cells need 0.68 of the core once the
   ports and fanout are buffered, so the placer raised the 0.45 target by
   itself (GPL-0302) and the configured value meant nothing. The target is
   now 0.70. The block still routes with no violation, and the flow takes
   about one minute instead of two.

5. Logic
--------

5.1 Enum assignment refused by Icarus
   The reset test stopped at compile time, because Icarus requires an
   explicit cast where a conditional expression is assigned to the phase
   enum (``done ? NORMAL : INTEGRATE``). Verilator had accepted it. The
   assignment is now cast to phase_t, which both simulators accept.

5.2 Switch enable decoded across two moving flops
   With the phases numbered 0 to 3, INTEGRATE to DECIDE changed both phase
   flops at the rising edge where the latch fires, and open_fb was decoded
   from them without a register. Synthesis had also re-encoded the phases.
   The two flops reach open_fb through different gates, so a short low pulse
   could close S_fb as the latch decides. The phases are now Gray-coded and kept so
   through synthesis (fsm_encoding none), and open_fb is written as
   phase[0] and not (phase[1] and decided), which holds high while only
   phase[1] moves. The zero-delay benches cannot show such a pulse, and no
   gate-level simulation was run.

5.3 Requests ending on a clock edge
   Two of the logic bench's hold times for cal and load (1.002 and 1.5
   periods, raised 499 ns and 250 ns after a rising edge) dropped the
   request exactly on a rising edge, so the result depended on the
   simulator's event order. No check failed, but such a case proves
   nothing. The hold times are now 1.01 and 1.55 periods.

5.4 Bench keyword and width
   The extended logic bench did not build. A task argument was named
   before, which SystemVerilog reserves, and an int used as a condition
   raised WIDTHTRUNC, which the build treats as an error. The argument is
   renamed and the condition compares with zero.

6. Model
--------

6.1 Kit models missing from the model's own runs
   The first model bench wrote a .spiceinit into each run folder to set one
   thread. ngspice then read that file in place of signoff's start-up file,
   the kit's OSDI models were not loaded, and every block deck stopped at
   "unknown model type". The runs now inherit signoff's start-up file.

6.2 Operating points of the follower
   Each operating point of the closed follower needs about 750 Newton
   iterations with gmin stepping (1.3 s at tt), so 32 draws of trim_step took
   more than five minutes. Walking every code in one DC sweep, with
   behavioural sources decoding the state, was slower still (80 s a run),
   because every swept point fell back to gmin stepping as well. The draws
   now use one operating point for the raw offset (offset_reset), the trim
   DAC alone for the bit errors (trimdac_block) and a bisection of single
   decisions for the latch (latch_offset), ten draws on two workers.

6.3 Latch draws
   A ramp through 20 MHz decisions took 16 s a draw, longer than
   latch_block's 8 s, because the edges set the time step. Bisection with one
   decision a run takes 2.2 s and agrees with latch_block within its 0.4 mV
   resolution at tt, slow and fast. At 1 ns steps one draw at slow stopped
   with "timestep too small" 20 ns into a run, so the step is held to 0.5 ns.

6.4 Latch bench in the buffer
   Driven through the core, one latch_offset run took 75 s, so the model
   bench, which runs it eleven times, passed its time limit. Every bisection
   step solves the core's operating point with gmin stepping and a transient
   with a lowered charge tolerance. The steps now stop 12 ns after fire, a
   last run reads the kickback, eight steps resolve 0.3 mV, the charge
   tolerance is the default (no time-step failure at slow with draws), and
   the model runs on four workers. A run takes 30 s to 50 s and the model
   bench 3.4 minutes at slow on an idle machine.

6.5 Release time ignored by the command benches
   The model's deck composer put signoff's parameters ahead of the deck's
   own defaults, and ngspice keeps the last definition, so every calibrate
   run with a moved t_release released reset at 6 us. The review run of
   case 4 in the design review had therefore compared two releases at
   6 us. The composer now drops a deck default that the header sets, with
   its own test, and the run was repeated.

6.6 Integration gain read from a small offset
   calibrate worked out the integration gain from the first integration's
   slope over the offset at the reset code, which is -50 uV at slow, so a
   few uV of error moved the figure by about 8 %. The gain now comes from
   the first two integrations, whose trial codes differ by at least one bit,
   with the offset change taken from the draw's own bit steps (trim_step on
   the same seed).

6.7 Residual window into the vin step
   calibrate's residual window closed at the point where vin had moved
   50 mV, 0.7 ns into the step, so the last nanosecond of out - vin added
   about 37 uV to a 400 ns mean. recal's own 27 C run of a tt draw read
   -0.168 mV against calibrate's -0.131 mV for the same draw. The window
   now closes 20 ns before the step.

6.8 Temperature written as 125.0
   recal rebuilds the corner's header at 27 C and checks it against
   signoff's at the run's temperature, so the draw is the same. Under
   ``--at temp=125`` signoff writes ``.temp 125.0``, and the text compare
   failed. Header lines are now compared with their numbers read as
   numbers.

6.9 Sign-off past its time
   With recal at two draws a corner (a row with samples needs two or more)
   the buffer's sign-off took 33.7 minutes on 8 cores, so CI would have
   passed its 30 minutes. Three causes were found. The transient decks set
   a 1 ns print step, which ngspice also takes as the largest time step, so
   every quiet microsecond cost a thousand points. recal's ten runs came
   last in the row order and formed the tail. The model's decks and the
   operating-point decks of calibrate and recal waited for the transients
   to finish. The decks now print at 10 ns, which gave a quarter of the
   points and the same residuals, codes and drifts to six digits (recal at
   slow and at ss, 1.08 V, 125 C, calibrate at tt), recal draws one part a
   corner itself with the seed of signoff's first sample, the decks that
   need no code run beside the transients, and the model bench runs on
   eight workers. A recal run starting from the operating point with reset
   low was tried first and dropped: the SAR's outputs are low at the
   operating point, so every switch is open and out sits at 0 V, and the
   follower's first settle moves vbdac by 40 mV, which takes the gate
   line's 5 us to recover.

7. Device charts
----------------

7.1 Device probes in the gm/ID deck
   ngspice read a probe written as @n.$device.nsg13_lv_nmos[gm] as a
   variable named device.nsg13_lv_nmos, so nothing was saved. The probes are
   written out device by device, and the reading script accepts the three
   spellings that the raw file gives the saved vectors.

8. Chopped mode
---------------

8.1 Chopper sized for CH2's resistance
   The first chopper used 96u PMOS switches on wells tied to their c and d
   sides, which held CH2 near 250 Ohm at the slow corner's trim level
   (0.6 V, 1.08 V, -40 C), as planned for its pole with the mirror line.
   With both choppers in the core the follower's phase margin fell from
   63.9 deg to 49.3 deg at slow_cold_bcs_high (loopgain, extracted), because
   the switches' capacitance on inn and on the first-stage nodes costs more
   than their resistance saves. loopgain on copies of the core with one
   chopper at a time replaced by shorts (schematic, 24u/8u switches) put
   4.4 deg on CH1 and 2.5 deg on CH2. The switches became 24u PMOS and
   4u NMOS, which gave 56.5 deg there. CH2 then read 0.93 kOhm at 0.6 V at
   slow, and CH2 was later given its own block (8.11).

8.2 Operating point lost in the chopper's drivers
   The first drivers made a break-before-make from two cross-coupled NOR
   gates. With the narrower switches the OTA's own bench (ota_alone,
   extracted OTA) failed gmin and source stepping at slow, fell back to a
   transient operating point and measured no UGF. The drivers are now a
   plain inverter chain, whose operating point has no feedback. The PMOS of
   both sides overlap for 0.17 ns to 0.33 ns at each edge, which joins nodes
   that sit within millivolts of each other.

8.3 Co-simulation vector wider than 32 bits
   With the chopped mode's outputs the SAR's output vector grew to 33 bits,
   and every output arrived one bit lower: the reset code read 010000 and
   calibrate's first two integrations ran at the same trial code. ngspice's
   Verilator shim sets and reads each vector bit with a 32-bit shift, so the
   top bit is lost. code, which equals trim, is left out of the wrapper, and
   the vector has 27 bits.

8.4 Fine DAC bias under mismatch
   The first fine DAC set its ladder's gate from a 0.3u x 4u reference and a
   knee at 0.9 of its current. Over eight draws the knee left triode in some,
   the 4 Iu source fell out of saturation (down to -11 mV) and the DNL reached
   9.7 LSB at slow (finedac_block). The source is now a mirror of four unit
   fingers, and the knee a copy of the source at half its current.

8.5 Mirror fingers of different widths
   A 1u x 5u PMOS diode and a 4u x 5u output, and an 8u x 4u NMOS diode and
   a 2u x 4u source, gave a fine LSB of 0.55 of Iu/16 at tt. Narrow devices
   of this kit carry less than their W/L says. Every mirror is now built
   from fingers of one width (ng), and the LSB reads 1.00 of Iu/16 at tt.

8.6 Fine DAC settling after power-up
   With a 4u x 80u ladder and 2 Iu into its gates the ladder's gate line
   still rose 80 us after power-up, and the buffer's offset moved by up to
   0.1 mV through the default search (power-up transient of the follower,
   review/power_up.sp, tt). The gates charge from 0.2 uA, and the
   ladder's nodes carry a few nA that must move its channels' charge. The
   ladder units are now 1u x 20u and the bias branches run at 16 Iu and
   32 Iu, so the offset is within 4.5 uV of its final value 6 us after
   power-up. The DNL stayed near 0.2 LSB.

8.7 Settling measure reaching into the next edge
   The chopped bench first gave 500 ns of settling at tt although the output
   settled within 15 ns of each edge. The output starts to move a fraction
   of a nanosecond before the phase crosses mid-supply, and the flatness
   check ended at the edge. The half period's value is now read over 50 ns
   that end 10 ns before the next edge, with a test case whose output moves
   early.

8.8 Chopped noise estimate on the extracted OTA
   The chopped estimate first found the first-stage devices by their names
   in the schematic, which extraction changes, so on the sign-off netlist it
   counted nothing of the OTA as chopped and gave the unchopped figure. The
   devices are now found by their drains and sources on trimp and trimn in
   the run's own netlist of the cells, and a missing one fails the bench.

8.9 Loops of operating points in ngspice control
   The fine_step deck first measured nothing. A vector made with let belongs
   to the plot of its time and is gone once op makes a new plot, and if
   compared a loop word with a string as a number. Loop state is kept in
   variables (set), and the settings are numbers.

8.10 SAR grown past its die
   With the chopped sequence the SAR has 318 cells (40 flops) and needed
   126 % of the old 96.0 um x 94.5 um die. The die is now 121.92 um x
   122.85 um, which routes with no violation.

8.11 Phase margin at 1.08 V with ss devices, -40 C and bcs passives
   ss devices at -40 C with the fast corner's passives ran only at 1.32 V
   (slow_cold_bcs_high), the worse supply before the choppers. At 1.08 V the
   trim nodes sit at 0.60 V, where CH2's 24u PMOS read 0.93 kOhm and its
   NMOS is off, and the follower gave 54.3 deg at vin 0.7 V (loopgain at
   slow_cold_bcs_high with vdd 1.08 V, code 100000, phase 0), and 53.7 deg
   and 53.8 deg at codes 000000 (phase 0) and 111111 (phase 1). The switch to
   drive makes a pole with the first-stage node: replacing CH2's conducting
   switches by 0 V sources, every capacitance kept, gave 58.3 deg, 57.7 deg
   for the switch to drive alone. Wider CMOS switches (36u to 72u) gave
   54.3 deg to 54.8 deg at 1.08 V and lost up to 2 deg at 1.32 V, because
   their capacitance on the first-stage node takes back what their
   resistance gives. Switches to drive of 48u beside 24u to the mirror gave
   55.4 deg, but then each first-stage node takes more channel charge from
   the closing switch than it gets from the opening one, always of one sign
   on the node that drives M6, and the chopped residual at fast rose from
   27.1 uV to 79.3 uV (chopped, nominal). PMOS of L 0.16 um to 0.2 um, whose
   abs(VT) is lower near 0.6 V, gave 54.7 deg to 55.1 deg. CH2 is now its own
   block of four 32u PMOS with no NMOS (ip/chopper_trim.spice), 0.70 kOhm at
   0.60 V, which gives 55.1 deg at code 100000 and keeps 56.5 deg at
   1.32 V. The row phase_margin_cold_low holds the case. Still open: 54.4 deg
   at code 000000 (phase 0) and 54.6 deg at code 111111 (phase 1), where
   every unit of the coarse DAC sits on the node that is the mirror's diode.
   The variants were run with loopgain on copies of the core (drawn blocks
   extracted), which are not kept.

