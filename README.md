# mostly-null

mostly-null is a unity-gain buffer on IHP SG13G2 (sg13_lv devices, 1.2 V) that trims its own input offset once, at start-up, at the temperature where it runs. It drives 2 pF, such as the sampling capacitor of an ADC, and is meant for an automotive sensor interface from 1.08 V to 1.32 V and -40 C to 125 C.

A two-stage Miller OTA runs as a follower. At start-up a SAR search sets a 6-bit steering current DAC in the OTA's mirror load. For each bit the loop is opened with both inputs at the 0.8 V common mode, the offset is integrated on the Miller capacitor for one 500 ns period, and a StrongARM latch reads its sign. A half-unit DAC cell, switched by done, centres the final error within half a step.

## 1. Block diagram

```
                 S_in
   vin ---------o/o--+
                 S_cm |      +-------------------+
   vcm --+------o/o--+-inp-->|                   |
         |       S_int       |   ota             |---+--- out ---+--- 2 pF
         +------o/o--+-inn-->|   5T pair, PMOS   |   |           |
                     |       |   CS, Rz + Cc     |   |         sense
                     |       +-------------------+   |           |
                     |          trimp ^   ^ trimn    |           |
                     |                |   |          |           |
                     +-----o/o--------|---|----------------------+
                           S_fb       |   |
   iref --> bias --vbdac--> trimdac --+---+
                 --vbn----> ota    ^ trim[5:0], th
                                   |
   vcm, out ---> latch --comp--> sar ---> switch enables, fire, done
                   ^ fire          ^ clk 2 MHz, rst_n
```

The blocks are listed in the following table. Each is one hand-written SPICE subcircuit in `ip/`, except the trim DAC, whose regular array is typed out by `ip/trimdac_gen.py` beside it.

| Block | File | Content |
|---|---|---|
| bias | ip/bias.spice | NMOS mirror from the 10 uA reference, DAC unit bias branch |
| ota | ip/ota.spice | NMOS pair, PMOS mirror, PMOS common source, NMOS load, rppd Rz, cap_cmim Cc |
| trimdac | ip/trimdac.spice | 63 unit sinks and a half unit, per-bit cascodes, steering switches |
| tgate | ip/tgate.spice | CMOS transmission gate with its own enable inverters (four instances) |
| latch | ip/latch.spice | StrongARM comparator with an SR output latch |
| sar | rtl/sar.sv | Reset synchroniser, integrate and decide sequence, done |
| core | ip/core.spice | Top-level wiring, included by the benches |

## 2. Results

The following table gives the figures of the last `signoff run signoff/mostly_null.toml`, the run that CI makes. Every figure is a schematic figure: ngspice on the transistor netlists with junction areas and estimated wire loads, no layout extracted. The worst value over the corners (tt: 1.2 V, 27 C; slow: ss, 1.08 V, -40 C; fast: ff, 1.32 V, 125 C) is given, with the corner.

| Row | Limit | Result | Corner | Source | State |
|---|---|---|---|---|---|
| Residual offset after calibration, 4 draws at tt | <= 1.0 mV | 0.167 mV | tt | schematic | met |
| Residual offset, nominal devices | <= 1.0 mV | 0.202 mV | fast | schematic | met |
| Residual offset, 8 draws at every corner | <= 1.0 mV | 0.253 mV | fast | schematic | met |
| Done after reset release | <= 16 cycles | 14.0 cycles | all | schematic | met |
| Follower phase margin, Tian, 2 pF, vin 0.7 V to 0.9 V | >= 55 deg | 60.0 deg | fast | schematic | met on the schematic, extraction pending |
| Open-loop DC gain, vin 0.7 V to 0.9 V | >= 60 dB | 57.0 dB | slow, vin 0.9 V | schematic | pending |
| Unity-gain frequency, 2 pF | >= 20 MHz | 23.6 MHz | fast | schematic | met on the schematic, extraction pending |
| 0.1 % settling, 0.7 V to 0.9 V and back | <= 200 ns | 43.2 ns | fast | schematic | met on the schematic, extraction pending |
| Supply current, reference included | <= 300 uA | 198 uA | tt | schematic | met |
| Input noise at 100 kHz, .noise estimate (stretch) | <= 25 nV/rtHz | 50.3 nV/rtHz | fast | schematic | missed |
| Calibration yield, 10,000 parts (model) | >= 99.9 % | not built | slow | model | pending |
| Model against transistors, final code | <= 1 LSB | not built | all | model | pending |

Open items, including the parts not built yet, are listed in `signoff/pending`, which CI prints. Design failures met so far, with their cause and fix, are kept in `doc/failures.rst`, and the design review's faults with the run that covers each in `doc/design_review.rst`.

## 3. Use

On a fresh machine, calibrate once at typical and print the offset before and after trim and the final code:

    make demo

Pass the tests (the measurement code's pytest cases, then the whole sign-off and the pending list):

    make check

`.ci/run` installs the Python packages in a fresh environment and calls `make check`. The design review's one-off runs are `make review` (outside CI).

## 4. Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off command (`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the run ends SIGNOFF OPEN.
