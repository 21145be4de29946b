# HBT current-mode cells: schematic bench

Written by `make hbt-report` (flow/spice/cml.py) from the hand-written CDL in cells/. SCHEMATIC level: no layout of these cells exists (reports/hbt.md says why), so no figure here is an extracted one and every target of issue 23 stays in reports/targets/hbt.json.

## apstep_cml_buf: line of 4, replica-biased tail (IT x R = 300 mV)

| corner | VDD (V) | VBN (V) | I per buffer (mA) | swing high (mV) | swing low (mV) | tpd rise (ps) | tpd fall (ps) | checks |
|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | 0.893 | 1.512 | 296.6 | 298.9 | 2.46 | 2.27 | pass |
| ss | 1.08 | 0.983 | 1.446 | 292.5 | 296.3 | 3.44 | 3.19 | pass |
| ff | 1.32 | 0.841 | 1.587 | 298.0 | 299.6 | 1.82 | 1.67 | pass |

## apstep_cml2cmos

No circuit committed yet (reports/hbt.md, "apstep_cml2cmos").
