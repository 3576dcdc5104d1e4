# mostly-null

mostly-null is a unity-gain buffer on IHP SG13G2 (sg13_lv devices, 1.2 V) that trims its own input offset at start-up, at the temperature where it runs, and again whenever the system asks. It drives 2 pF, such as the sampling capacitor of an ADC, and is meant for an automotive sensor interface from 1.08 V to 1.32 V and -40 C to 125 C.

A two-stage Miller OTA runs as a follower. At start-up a SAR search sets a 6-bit steering current DAC in the OTA's mirror load. For each bit the loop is opened with both inputs at the 0.8 V common mode, the offset is integrated on the Miller capacitor for one 500 ns period, and a StrongARM latch reads its sign. A half-unit DAC cell, switched by done, centres the final error within half a step. A rising edge on cal repeats the search at the present temperature, load takes a stored code (code_in) in place of the search, code[5:0] reads the code in use back, and range flags a code at either end of the span (section 6 of the datasheet).

A cal edge with chop high starts the chopped mode (section 12 of the datasheet). Two choppers swap the halves of the first stage at 1 MHz, CH1 at the pair's gates and CH2 between the first-stage nodes and the mirror and M6, and a fine DAC after CH2 (gates driven with the fine code XOR phase) removes the offset that the choppers leave. The SAR runs a coarse search, a fine search that integrates over the phases 0, 1, 1, 0, and the coarse search again, and the phase then toggles on every rising clock edge, so the average of out - vin falls to tens of microvolts.

## 1. Block diagram

```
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
                     |      finedac --+---+ fine XOR phase
                 --vbn----> ota    ^ trim[5:0], th
                                   |
   vcm, out ---> latch --comp--> sar ---> switch enables, fire, done, phase
                   ^ fire          ^  |
                                   |  +--> code[5:0], fine[5:0], range
               clk 2 MHz, rst_n, cal, load, chop, code_in[5:0]
```

The blocks are listed in the following table. Each is one hand-written SPICE subcircuit in `ip/`, except the trim DAC, whose regular array is typed out by `ip/trimdac_gen.py` beside it. Every analog block of the default mode is drawn by a short klayout.db script in `layout/`, which places the kit's PCells one at a time. The two choppers and the fine DAC are simulated from their schematics, with estimated wire loads, until they are drawn.

| Block | Netlist | Layout | Content |
|---|---|---|---|
| bias | ip/bias.spice | layout/bias.py | NMOS mirror from the 10 uA reference, DAC unit bias branch |
| ota | ip/ota.spice | layout/ota.py | NMOS pair, PMOS mirror, PMOS common source, NMOS load, rppd Rz, cap_cmim Cc |
| trimdac | ip/trimdac.spice | layout/trimdac.py | 63 unit sinks and a half unit, a cascode finger per unit, steering switches |
| tgate | ip/tgate.spice | layout/tgate.py | CMOS transmission gate with its own enable inverters (four instances) |
| latch | ip/latch.spice | layout/latch.py | StrongARM comparator with an SR output latch |
| chopper | ip/chopper.spice | | Four CMOS pass pairs with their own drivers, used as CH1 (not drawn yet) |
| chopper_trim | ip/chopper_trim.spice | | Four PMOS switches with their own drivers, used as CH2 (not drawn yet) |
| finedac | ip/finedac.spice | | 4·Iu from four unit fingers divided by an M-2M ladder, six steered bits and a half cell (not drawn yet) |
| sar | rtl/sar.sv | | Reset and request synchronisers, integrate and decide sequence, done, code load and readback, range, chopped sequence and phase |
| core | ip/core.spice | | Top-level wiring, included by the benches |

The SAR is placed and routed by the kit's OpenROAD flow (`flow/run.sh`, picture in `flow/sar.png`). The calibration model is `model/buffer.py`, whose parameters come from the block benches run at the same corner by `model/bench.py`.

The blocks are placed as the top level will be, and `ip/core.spice` loads every net between them with the capacitance of its route (0.1 fF/um of Metal3, 10 fF to 20 fF a net). The floorplan and the route lengths are given in section 10 of the datasheet.

The main figures of the OTA at typical are given in the following table (operating point at tt on the schematic for gm1 and gm6, bias_block of `signoff/bias.toml` for the DAC branch, and trim_step in the model bench's block run of the sign-off run, the drawn blocks extracted).

| Quantity | Value |
|---|---|
| Tail, M7 | 40 and 80 unit fingers against the reference diode's 5, 80 uA and 160 uA by ratio |
| gm1, gm6 | 416 uS (gm/ID 10.4), 3.4 mS at 171 uA |
| Rz, Cc | 1.35 kOhm (4.6/gm6), 1.45 pF |
| DAC unit current Iu | 105 nA, 64 units from a 6.70 uA branch |
| Trim step, span from code 100000 | 0.507 mV, -16.2 mV to +15.7 mV |

## 2. Results

The following table gives the figures of the last `make signoff`, the run that CI makes. The buffer's benches simulate the five drawn blocks from their extracted layouts (capacitance only) and the two choppers and the fine DAC from their schematics with estimated wire loads, joined by the route loads of `ip/core.spice`. signoff names this netlist "schematic" in its table, and "configured" in its values. The worst value over the corners is given, with the corner, and the value before the choppers and the fine DAC were added (the sign-off run of the modes) in parentheses. The locked corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs) and fast (ff, 1.32 V, 125 C, passives bcs). Two crossings are added as corners, slow_cold_bcs_high (ss, 1.32 V, -40 C, passives bcs) and fast_hot_wcs (ff, 1.32 V, 125 C, passives wcs), and the rows named for 1.08 V and 125 C are run there with ss and ff devices. The re-calibration rows take one mismatch draw a corner (seed 1), which the recal bench calibrates at 27 C and again at the corner. The chopped rows are the project's own, for the chopped mode; their draws at tt and fast run outside CI (`make chopped-draws`). They are taken with phase driven by an ideal 1 ns ramp, and the chopped average depends on the edge at phase, which the SAR's output cell makes sharper.

| Row | Limit | Result | Corner | Netlist | State |
|---|---|---|---|---|---|
| Residual offset, 4 draws at tt | <= 1.0 mV | 0.247 mV (0.254) | tt | extracted | met |
| Residual offset, nominal devices | <= 1.0 mV | 0.203 mV (0.180) | slow | extracted | met |
| Residual offset, 8 draws at tt, slow, fast | <= 1.0 mV | 0.274 mV (0.278) | fast | extracted | met |
| Done after reset release | <= 16 cycles | 14.0 cycles (14.0) | all | extracted | met |
| Follower phase margin, Tian, 2 pF, vin 0.7 V to 0.9 V | >= 55 deg | 56.5 deg (63.9), 62.1 deg at the locked corners (66.0), fast | slow_cold_bcs_high | extracted | met |
| Follower phase margin at 1.08 V, -40 C, ss devices, bcs passives | >= 55 deg | 55.1 deg (not in that run) | slow_cold_bcs_high at 1.08 V | extracted | met |
| Open-loop DC gain, vin 0.7 V to 0.9 V | >= 60 dB | 53.2 dB (53.2) | slow, vin 0.9 V | extracted | missed, out of reach |
| Open-loop DC gain at 1.08 V, 125 C | >= 60 dB | 48.7 dB (48.7) | ss, vin 0.9 V | extracted | missed, out of reach |
| Unity-gain frequency, 2 pF | >= 20 MHz | 28.4 MHz (28.7), 32.3 MHz at the locked corners (32.8), fast | fast_hot_wcs | extracted | met |
| Unity-gain frequency at 1.08 V, 125 C | >= 20 MHz | 25.2 MHz (25.6) | ss | extracted | met |
| 0.1 % settling, 0.7 V to 0.9 V and back | <= 200 ns | 33.2 ns (33.3) | fast | extracted | met |
| Supply current, reference included | <= 300 uA | 288.6 uA (282.6) | tt | extracted | met |
| Input noise at 100 kHz, .noise estimate (stretch) | <= 25 nV/rtHz | 44.3 nV/rtHz (44.0) | fast | extracted | missed |
| Calibration yield, 10,000 parts | >= 99.9 % | 100 % (100 %) | slow | model, block runs extracted | met |
| Model against transistors, final code, 8 draws | <= 1 LSB | 1 LSB, 27 of 29 runs equal (1 LSB) | tt, slow, fast | model and extracted | met |
| Offset drift, 27 C to 125 C after a trim at 27 C (stretch) | <= 1.5 mV | 1.53 mV (1.79), 99.9 % point of 10,000 parts | tt | model, block runs extracted | missed |
| Residual after re-calibration, one draw trimmed at 27 C | <= 1.0 mV | 0.165 mV (0.278) | tt | extracted | met |
| Residual after re-calibration at 1.08 V, 125 C | <= 1.0 mV | 0.172 mV (0.217) | ss | extracted | met |
| Drift from 27 C with the code of 27 C loaded, same draws (stretch) | <= 1.5 mV | 0.289 mV (0.406) | ss, 1.08 V, 125 C | extracted | met |
| range with 40 mV of input offset either way | high | high, codes 63 and 0 | tt | extracted | met |
| range after calibration within the span, 8 draws | low | low | tt | extracted | met |
| Chopped residual, nominal devices | <= 100 uV | 31.2 uV | fast | extracted and schematic | met |
| Chopped residual, 2 draws at slow | <= 100 uV | 12.4 uV | slow | extracted and schematic | met |
| Chopping ripple, nominal and 2 draws at slow | <= 1.0 mV | 0.246 mV | fast | extracted and schematic | met |
| Settling to 0.1 mV after a chop edge, nominal and 2 draws at slow | <= 200 ns | 34.2 ns | fast | extracted and schematic | met |
| Done after a cal edge with chop high, nominal and 2 draws at slow | <= 84 cycles | 83.0 cycles | all | extracted and schematic | met |
| Fine span against 1.5 times E, nominal and 8 draws | <= 1 | 0.91 | fast, draw 6 | extracted and schematic | met |
| Input noise at 100 kHz, chopped, .noise estimate (stretch) | <= 25 nV/rtHz | 26.2 nV/rtHz | fast | extracted | missed |
| SAR logic bench, failures | 0 | 0 | | RTL, Verilator | met |
| Done after a cal edge with chop high, logic bench | <= 84 cycles | 83.5 cycles | | RTL, Verilator | met |
| SAR outputs unknown after reset | 0 | 0 | | RTL, Icarus | met |
| SAR routing and antenna violations | 0 | 0 | | OpenROAD flow | met |
| SAR setup and hold slack, slow and fast, 5 % derate | >= 0 ns | 9.04 ns and 0.093 ns (8.92 and 0.120) | | OpenROAD flow | met |

The datasheet (Datasheet, in `doc/`) gives the figures with their runs, the calibration timing, the modes and the re-calibration at temperature, the chopped mode, the model's yield and drift at each corner and the layouts, with plots made from the same run by `make plots`. The DC gain at a 1.08 V supply with vin 0.9 V is out of reach with this topology, because M6 and the input pair then have less than 0.2 V across them. The analysis and the recorded attempts are in section 4 of the design review. Every drawn block is signed off on its own, as given in the following table (`signoff run signoff/NAME.toml` for ota, trimdac, latch, tgate and bias, extracted, every check passed, in the CI run).

| Block | Area | Row | Limit | Result |
|---|---|---|---|---|
| ota | 229.8 um x 143.9 um, 33,063 um2 | UGF of the OTA with its bias block, trim DAC, both choppers in phase 0, S_fb and latch, 2 pF, vin 0.8 V | >= 20 MHz | 33.0 MHz at fast |
| trimdac | 82.2 um x 101.1 um, 8,318 um2 | worst DNL fed by the bias block, 8 draws at each corner | <= 0.5 LSB | 0.184 LSB at slow |
| | | least unit margin over saturation, 8 draws, three trim levels | >= 30 mV | 39.4 mV at slow |
| | | least cascode margin over saturation, 8 draws, three trim levels | >= 30 mV | 127.8 mV at slow |
| latch | 55.7 um x 160.9 um, 8,958 um2 | trip point sigma, 30 draws | <= 3.5 mV | 1.93 mV at slow |
| | | trip point sigma at 1.08 V, 125 C, 30 draws | <= 3.5 mV | 2.13 mV at ff |
| | | trip point magnitude of every draw | <= 10.5 mV | 6.81 mV at fast |
| | | decision time, 1 mV overdrive | <= 250 ns | 4.69 ns at slow |
| tgate | 10.6 um x 8.9 um, 94 um2 | worst on-resistance over 0.7 V to 0.9 V | <= 1.5 kOhm | 1.13 kOhm at slow |
| bias | 67.8 um x 71.3 um, 4,834 um2 | DAC branch, 64 times the unit current, nominal and 8 draws | >= 3 uA | 6.25 uA at fast |
| | | bias branches with iref | <= 30 uA | 23.9 uA at slow |

The DRC logs of all five runs show that the kit's deck ran LU.b (substrate ties within 20 um of every N+ area) and the wide-metal spacing rules M1.e, M2.e to M5.e and TM2.bR, with no violation.

Open items, including the parts not built yet, are listed in `signoff/pending`, which CI prints. Design failures met so far, with their cause and fix, are kept in Design failures, and the faults found by the design review and the crossings, with the run that covers each, in Design review (both in `doc/`).

## 3. Trim step and span

The trim step is 2·Iu/gm1, and Iu is mirrored from the temperature-flat reference, so the step follows 1/gm1. The specification's 0.5 mV steps over ±16 mV hold at typical only. The step and span at each corner are given in the following table (trim_step bench, nominal devices, the drawn blocks extracted and the choppers and fine DAC from their schematics: the model bench's block runs of the sign-off run at tt and slow, of `make model CORNER=fast` and of `make model-hot`). The span is the offset change from the reset code 100000 down to 000000 and up to 111111.

| Corner | Step | Span |
|---|---|---|
| tt | 0.507 mV | -16.2 mV to +15.7 mV |
| slow | 0.429 mV | -13.7 mV to +13.3 mV |
| fast | 0.640 mV | -20.5 mV to +19.9 mV |
| ss, 1.08 V, 125 C | 0.639 mV | -20.4 mV to +19.8 mV |
| ff, 1.08 V, 125 C | 0.622 mV | -19.9 mV to +19.3 mV |

## 4. Use

On a fresh machine, calibrate the nominal part once at typical and print the offset before and after trim and the final code:

    make demo

Pass the tests (the measurement code's pytest cases, then every sign-off configuration in `signoff/` and the pending list):

    make check

Both commands build what they need on a fresh clone: the SAR library for d_cosim, the layouts of the drawn blocks and a Python environment under `build/venv` with numpy, scipy, pytest and matplotlib, which every recipe puts first on PATH. `.ci/run` installs the system packages, checks that every tool is present, and runs `make demo`, then `make check`. The SAR's own benches run with `make logic` (the self-checking Verilator bench and the Icarus reset test) and `make flow` (the kit's OpenROAD flow, then `make flow-png` for the picture in `flow/`). `make model CORNER=fast` runs the model bench at one corner and `make model-hot` at ss and ff with 1.08 V and 125 C, `make gmid` draws the gm/ID charts of the lv devices, `make release-phase` runs calibrate with reset released at four phases of the clock, and `make plots` draws the datasheet's plots from the last `make signoff`. `make layout` writes the GDS of the drawn blocks under `build/layout/`, and `make layout-png` renews the pictures in `layout/`. The design review's one-off runs are `make review` (outside CI). The chopped mode's are `make chop-offset` (X and E at the reset codes over eight draws at every corner and crossing), `make chop-order` (the fine integration order 0, 1, 1, 0 against 1, 0, 0, 1 on a patched copy), `make chop-cpu` (one chopped run at slow on one core) and `make chopped-draws` (the chopped rows' draws at tt and fast), and `make reset-late` releases reset at 6 us, 20 us and 60 us on the same draws. Among them, `make review-op-hot` prints every device's saturation margin over eight draws at ss and ff with 1.08 V and 125 C, `make blocks CORNER=slow` runs each block's shortest bench at one corner and `make crossings` runs the block benches and the buffer's benches at the crossings of `review/review.toml`.

## 5. Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout with its Python module (`$PYTHON_EXE`), Magic and Netgen (used by `signoff` for extraction and LVS), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the buffer's run ends SIGNOFF OPEN.
