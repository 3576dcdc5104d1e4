.. ==============================================================================
.. failures.rst   Design failures met on the way, with cause and fix
.. ==============================================================================

Design failures
===============

Each entry gives what failed, the cause and the fix. Figures are schematic
figures from ngspice. Those marked as block runs come from the decks used while
sizing each block on its own (ideal sources around it, a 1.5 kOhm resistor
standing for S_fb), which are not kept in the project. The benches of the
sign-off configuration and the review runs name themselves.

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

1.2 DC gain at slow with vin 0.9 V
   With out at 0.9 V and vdd at 1.08 V, M6 has 0.18 V across it and its
   output conductance is 3.4 times that of M7, so the gain at slow falls to
   57.0 dB at vin 0.9 V. A longer M6 (1.2 um to 1.5 um) would reach 61 dB
   but adds four times the gate capacitance on trimn, which the phase margin
   of this topology cannot carry. Still open: the dc_gain row stands in the
   pending list with this figure.

1.3 Input pair in triode at slow, vin 0.9 V
   In the first cut M1 and M2 sat 6 mV to 9 mV into triode at slow with
   vin 0.9 V, and 50 mV at ss, 1.08 V, 125 C. The pair's gm/ID was lowered
   from 18.6 to 13, so the tail node sits lower. The margin is now +23 mV at
   slow (review oppoint run).

2. Trim DAC
-----------

2.1 Output conductance of the unit array
   The 63.5 units at about 4.7 nS each put about 300 nS on trimn, against a
   budget of 15 nS (5 % of the first stage's output conductance). The
   steering switches cannot act as cascodes because their gates sit at vdd.
   A cascode per bit was added between the units and the switch pair, with
   its gate from a replica held on the unit's saturation edge. The array
   then gives 12 nS at tt with trimn at 0.5 V.

2.2 Cascodes at 125 C with the outputs at 0.45 V
   In the block run with trimp and trimn held at 0.45 V, the cascodes fall
   into triode at 125 C and the output conductance rises to 160 nS. In the
   buffer the OTA holds trimp at 1.04 V at fast and 0.71 V at ss, 1.08 V,
   125 C, where the block run gives 1 nS to 5 nS, so no change was made.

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
   3.17 mV at fast, against the 3.5 mV budget. Two draws dominate at fast,
   and the cause is not found. A 32u/0.5u pair gave 2.9 mV and a longer
   cross-coupled pair gave 3.4 mV to 6.5 mV, so the 16u/1u pair was kept.
   The residual rows are met at fast with eight draws.

4. Flow
-------

4.1 Co-simulation library name
   ngspice's vlnggen script names its library after the first source ending
   in .v, and with SystemVerilog sources it wrote a library called .so. The
   Makefile renames it to sar_cosim.so and fails if it is missing.
