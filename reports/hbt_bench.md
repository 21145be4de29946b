# HBT current-mode cells: schematic bench

Written by `make hbt-report` (flow/spice/cml.py) from the hand-written CDL in cells/. SCHEMATIC level: no layout of these cells exists (reports/hbt.md says why), so no figure here is an extracted one and every target of issue 23 stays in reports/targets/hbt.json.

## apstep_cml_buf: line of 4, replica-biased tail (IT x R = 300 mV)

| corner | VDD (V) | VBN (V) | I per buffer (mA) | swing high (mV) | swing low (mV) | tpd rise (ps) | tpd fall (ps) | checks |
|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | 0.893 | 1.508 | 295.9 | 298.3 | 2.48 | 2.29 | pass |
| ss | 1.08 | 0.982 | 1.442 | 291.6 | 295.4 | 3.46 | 3.20 | pass |
| ff | 1.32 | 0.840 | 1.584 | 297.5 | 299.0 | 1.84 | 1.69 | pass |

Sensitivity to wiring (not extracted: an assumed capacitance to VSS on every buffer output, tt): delay per stage rise / fall

| extra C per output (fF) | tpd rise (ps) | tpd fall (ps) |
|---|---|---|
| 0 | 2.48 | 2.29 |
| 2 | 2.76 | 2.56 |
| 5 | 3.21 | 2.97 |
| 10 | 3.98 | 3.69 |

## apstep_cml2cmos

| corner | f (GHz) | Y min (V) | Y max (V) | duty (%) | static I (uA) | average I (uA) | checks |
|---|---|---|---|---|---|---|---|
| tt | 4.0 | -0.046 | 1.250 | 51.0 | 1115 | 1499 | pass |
| ss | 2.0 | -0.051 | 1.134 | 50.4 | 945 | 1191 | pass |
| ff | 4.0 | -0.040 | 1.368 | 51.6 | 1275 | 1714 | pass |
