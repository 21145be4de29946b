# flow/views — library views of the lab cells (issue 5) and the row cells (issues 8, 19)

The cells are found by globbing: every lab slice `labs/*/<cell>.symlay` (template
slice80) and every standard-cell row cell `cells/*/<cell>.symlay` (template row); no
list of cells is kept anywhere. What each ships besides its GDS:

| view | where | made by |
|---|---|---|
| Verilog model | `labs/<lab>/<cell>.v`, `cells/<cell>/<cell>.v` (hand-written) | plain: the signal ports; `-DAPSTEP_POWER_PINS` or `-DUSE_POWER_PINS` (the open flows' define) adds the supplies (CDL order; a down-shifter has no IOVDD) |
| LEF abstract | `views/lef/<cell>.lef` (committed) | `apstep-views` (C++, `core/views/lef_writer.*`) |
| Liberty | `views/lib/<cell>_<operating point>.lib` (committed), e.g. `apstep_lsup_1_typ_1p2V_3p3V_25C.lib` | `characterize.py` (ngspice on the Magic-extracted layout) |

Corners and operating points are data, in one file: `flow/corners.json`, read by
`flow/kit.py` (`kit.corner`, `kit.operating_points(cell)`, `kit.bench_corners`). The kit's
six corners, named and conditioned as its own Liberty (`sg13g2_io_<name>.lib`,
`sg13g2_stdcell_<...>.lib`):

| corner | models | temperature | VDD | IOVDD | kit stdcell Liberty |
|---|---|---:|---:|---:|---|
| `typ_1p2V_3p3V_25C` | mos_tt | 25 C | 1.20 V | 3.30 V | sg13g2_stdcell_typ_1p20V_25C |
| `slow_1p08V_3p0V_125C` | mos_ss | 125 C | 1.08 V | 3.00 V | sg13g2_stdcell_slow_1p08V_125C |
| `fast_1p32V_3p6V_m40C` | mos_ff | -40 C | 1.32 V | 3.60 V | sg13g2_stdcell_fast_1p32V_m40C |
| `typ_1p5V_3p3V_25C` | mos_tt | 25 C | 1.50 V | 3.30 V | sg13g2_stdcell_typ_1p50V_25C |
| `slow_1p35V_3p0V_125C` | mos_ss | 125 C | 1.35 V | 3.00 V | sg13g2_stdcell_slow_1p35V_125C |
| `fast_1p65V_3p6V_m40C` | mos_ff | -40 C | 1.65 V | 3.60 V | sg13g2_stdcell_fast_1p65V_m40C |

Which points a cell is characterized at is an entry of its `"cells"` list (fnmatch on the
name, first match): a row cell at all six, a lab slice at the three 1.2 V corners, and a
cell with a supply of its own says its values there, one Liberty per value: the
wide-range shifter `apstep_lswr_*` (input supply VDDL, output on VDD) is
`{"cells": "apstep_lswr_*", "corners": "core_1p2V", "supplies": {"VDDL": [0.6, 0.9]}}`,
giving `apstep_lswr_1_typ_1p2V_3p3V_25C_VDDL0p6V.lib` and so on. A cell's supplies are
its pins (the `.symlay`) and each signal's level its Verilog model's
`apstep_signal_level`; a level must be a supply with a voltage at every point of the
cell (VDD and IOVDD from the corner, others from its entry), else `make views` says so.
The benches' short names tt, ss, ff (the kit's 1.2 V typ, slow, fast: the grader's labs,
the reports) and sf, fs are the registry's `"bench"`; `ls_bench.CORNERS` is built from it.

```
make views            # regenerate views/ (LEF + Liberty; ~15 min on 3 workers of a loaded 8-core machine)
make views-lef        # LEF only (< 1 s)
make bench-views      # the whole library's Liberty on 2 workers: wall, CPU, ngspice runs -> reports/targets/views.json
make check-views      # ctest -R integration.views.
```

### Which registry package, and why none

Looked at before writing the characterizer: **lctime** (LibreCell) characterizes CMOS
cells of one supply: every pin swings to the one `supply_voltage`, and it has no second
supply domain, no level-shifter arc (input 50 % of one supply, output 50 % of another)
and no per-pg-pin power. **CACE** runs a designer's testbenches from a datasheet spec
and tabulates them; it writes no Liberty. **liberty-parser** would read Liberty for the
checks, but the checks run on the system Python with Debian packages only (`.ci/deps`),
and a reader of the groups the checks need is 80 lines (`liberty.py`). So none is
imported: `characterize.py` drives ngspice itself, and `check_lib.py` reads the files
with `liberty.py` (no regular expressions on values).

Any change to a lab's `.symlay`, to the template or to the generator changes the
views: run `make views` and commit `views/` with it (the regeneration checks fail
until then and show the first differing lines).

## Data flow

```
{labs,cells}/*/CELL.symlay --apstep-views--> CELL.lef, CELL.pins.json, CELL.gds   (one build, in memory)
CELL.gds --Magic, parasitic C (flow/magic/extract.py)--> CELL.spice --sorted--> CELL.sim.spice
*/*/CELL.v --iverilog--> truth table: function, arcs, unateness, side inputs
CELL.sim.spice + truth table + flow/corners.json --ngspice (kit PSP, mos_<process>)--> views/lib/CELL_OP.lib
```

* **LEF** (`core/views/lef_writer.cpp`): CLASS BLOCK, SIZE = template (80 x 18 um),
  SYMMETRY X Y, FOREIGN/ORIGIN 0 0. A pin is a rectangle on `MetalN.pin` (datatype 2)
  with its name as a `MetalN.text` label (datatype 25) inside; DIRECTION/USE from the
  source (supplies INOUT POWER/GROUND; the signal on template track `out` OUTPUT, the
  others INPUT). OBS per routing layer = drawn metal minus pin shapes, cut into
  rectangles. Coordinates are printed from integer nanometres.
* **Row-cell LEF**: CLASS CORE, SITE CoreSite, SYMMETRY X Y, SIZE = sites x 0.48 by
  rows x 3.78 (the outline, prBoundary; `slice::frame_for` sizes the row frame), ORIGIN
  0 0. The VDD/VSS rails are written as drawn: Metal1, 0.44 um, full width, centred on
  each row edge (half outside the outline, as the kit's cells), SHAPE ABUTMENT. IOVDD
  (an in-cell Metal2 pin) is INOUT POWER. A signal pin without a template track is an
  OUTPUT when it is a device's drain or source, else an INPUT (checked against the CDL).
  Slice LEF is unchanged byte for byte.
* **Signal levels**: a slice's from its track (`in` = VDD, the rest IOVDD); a row
  cell's from its Verilog model, `(* apstep_signal_level = "VDD" *) input wire A`.
  The output's level and the data input's give `level_shifter_type` (LH when the input's
  level is the lower voltage, HL else), the input/output voltage ranges (lowest to
  highest voltage of that level over every point the cell is characterized at: an up
  shifter (1.08, 1.65) in, (3.00, 3.60) out), `input_signal_level` (only a level that is
  a pg_pin: a down shifter's 3.3 V A has none, its range says it), `related_power_pin` (a
  down-shifter's A: VDD, its only supply), the thresholds and swings of every
  measurement, and which supply the load's C*V^2 is taken off. pg_pins are the cell's
  supplies (`std_cell_main_rail`: a slice's IOVDD, a row cell's rail VDD);
  `power_down_function` names every supply X needs (`!VDD + !IOVDD + VSS`, an HL cell
  `!VDD + VSS`, with an enable input only X's own: `!IOVDD + VSS`).
* **Liberty** (`characterize.py`): NLDM 7 x 7 over the kit's own indices, read from the
  kit's stdcell Liberty of the same corner (`TIMING_DELAY_7x7ds1`: input slew
  0.0186-2.5074 ns 20-80 %, load 0.001-0.3 pF) with its `default_max_transition`
  (2.5074 ns). Where the output transition at the largest slew would pass it before
  0.3 pF, the load index is the kit's scaled to end at the largest load where it does not
  (from two probe loads, rounded down to 0.1 fF; lowered again if a table point still
  passes), and `max_capacitance` is that load. The header comment says so.
  ngspice, one process per cell and point for the statics and probes, one per arc for
  its 49 points (`alter` of the input PWL and the load between `tran`s in one control
  block: no process and no model load per point): per point the input pulses twice
  (edges every W = ramp + settle, on a 1 ps grid; settle from the probes: X within 0.2 %
  of its rail at the largest load and slew, x1.5 + 2 ns); the first pulse preconditions,
  the second is measured: delay 50 % -> 50 % (each pin's own supply), X transition
  20-80 %, energy from each power pg pin over each window with the static current of the
  final state taken off and, for a rising X, C_L*V^2 taken off the output's supply
  (internal_power per arc and related_pg_pin), input charge -> pin capacitance (at index
  (1, 1)). X must sit at its rail before, between and after the measured edges. Where an
  edge's energy summed over the pg pins is below zero (the input's swing coupled into the
  supply: a down shifter's 3.3 V A into its VDD on the rising edge), both edges of that
  point carry the cycle's mean per pg pin; the header says how many points. Leakage per
  input vector and pg pin (operating points), an input at 1 adding what its driver draws
  from the same rail. `operating_conditions` and `default_operating_conditions` are the
  kit IO library's name of the corner (`sg13g2_io_typ_1p2V_3p3V_25C`), `nom_voltage` the
  core VDD (as the kit's), `voltage_map` the cell's pg pins only. Lab 5 and
  `apstep_lsupen_1`: `ISO` is a second input in the output domain with its own arc (ISO ->
  X negative unate, A = 1), `is_isolation_cell`, `isolation_cell_enable_pin` and
  `level_shifter_enable_pin` on ISO, `isolation_cell_data_pin` and
  `level_shifter_data_pin` on A, `power_down_function : "!IOVDD + VSS"` (the clamp holds
  with VDD off).
* **Byte for byte**: no dates or paths in the files, fixed formats (ns 4 decimals, pJ
  and pF 5, pW 1). Two sources of run-to-run noise are removed: Magic writes its
  parasitic capacitors in a different order each run (`common.canonical_netlist` sorts
  them), and ngspice sums its OpenMP threads' results in a varying order (the decks'
  `.spiceinit` sets `num_threads=1`).

## Checks (tests/integration/views.cmake)

| test | what it measures | time (8 shared cores / 2 cores, ctest -j2) |
|---|---|---|
| `integration.views.lef` | committed LEF == regenerated; `check_lef.py`: SIZE = GDS extent (row cells: = prBoundary, whole CoreSites from the kit's stdcell LEF, 1-3 rows, SITE, SYMMETRY X Y; rails: a full-width Metal1 VDD/VSS rail pin, SHAPE ABUTMENT, centred on every row edge, alternating; IOVDD INOUT POWER), every LEF pin rect is a labelled GDS pin shape and back, directions = CDL `*.PININFO`, OBS = metal - pins (XOR), `openroad` read_lef with no warning (row cells: after the kit's stdcell LEF, which defines CoreSite; without it OpenROAD warns ODB-0186) | 3 s |
| `integration.views.logic.<cell>` | `check_logic.py`: ngspice (extracted) vs the Verilog model (iverilog, plain and power-aware; `-DUSE_POWER_PINS` must give the same ports and results as `-DAPSTEP_POWER_PINS`) over every input vector at tt, ss and ff, each X against its own level: DC per vector, a transient walk through the vectors, and VDD off where the power-aware model still knows X | 3-8 s each |
| `integration.views.lib` | every cell at each of its operating points (6 x 6 row-cell files, 5 x 3 lab files) re-characterized and compared byte for byte, and no committed file without its cell and point; per file (`check_lib.py`, `liberty.py` reads it): no negative leakage (cell and every state and pg pin); no arc whose internal energy summed over its pg pins is negative at any table point; delay and transition never falling as the load rises; `sta` reads it alone with no warning (function, pg_pins, arcs); `sta` reads the kit's stdcell Liberty of the same corner and then the file with no warning, times a path through every arc (a kit `sg13g2_buf_1` on the cell's VDD side) and reports the cell's power (internal and leakage above 0); every arc's middle table point (slew and load index 3 of 7) re-simulated with `flow/spice/ls_bench.py` through a wrapper subckt (the arc's input on the bench's A, an ideal inversion for a negative-unate arc, each supply on the bench's VDD, IOVDD or its own source) within 5 % in rise and fall delay (all 60 arcs within 1.1 % today) | see below |
| `integration.views.corners` | `flow/corners.json` against the kit: each corner's IO and stdcell Liberty exist, name their operating_conditions, and their nom_temperature, voltage_map and nom_voltage are the registry's; every cell's operating points give a voltage to every supply it uses; tt/ss/ff are the kit's 1.2 V corners; a copy with typ at 27 C fails | < 1 s |
| `integration.views.datasheets` | `reports/datasheets/` equals `make datasheets` byte for byte (sheets and PNGs), a row for each corner of each cell; a sheet with one digit changed fails | 5 s |
| `integration.views.xor_kit` | `xor_kit.py --full`: XOR of Activ, GatPoly, Metal1 of each lab and row cell against all 130 cells of sg13g2_stdcell and sg13g2_io (bounding boxes aligned): no equal pair; positive controls (moved, renamed copies of LevelUp and inv_1 found equal), negative control (one Metal1 shape moved 5 nm: not equal) | 4 s / 5 s |
| `integration.views.damage` | pristine files pass; LEF pin A moved 2 um -> check_lef fails on the pins and the byte compare fails; Liberty (the cell's first operating point) with the A->X delays halved -> sta still reads it, the middle-point re-simulation fails and the byte compare fails; Liberty with a negative leakage, with an arc's energy negative over its pg pins, with a delay falling as the load rises, with a related_pg_pin that is no pg_pin -> the leakage, energy, monotonic and sta_kit checks, each on its own damage (`tests/cases/views/lib_damage.py`); Verilog without its USE_POWER_PINS lines -> check_logic fails on that variant; Verilog inverted -> check_logic fails | 40 s |
| `integration.views.damage_row` | the same on the first row cell (cells/*/, sorted; an HL cell today), and: LEF with VDD's SHAPE ABUTMENT dropped -> the rails check fails; LEF half a site wider -> the size and whole-site checks fail | 30 s |

Damage scripts: `tests/cases/views/lef_pin_move.py`, `tests/cases/views/lib_delay_halve.py`,
`tests/cases/views/lib_damage.py`.

Cost of `integration.views.lib`, measured: regeneration 113 ngspice runs, 801 s CPU (51 files;
the largest, a two-arc cell at a slow corner, about 30 s), the checks of the 51 files 74 s
CPU: about 7.5 minutes on two free cores (`make bench-views` prints the same for the
regeneration). On this project's shared 8-core machine at load average 27 the regeneration
took 28.7 minutes wall on 2 workers (reports/targets/views.json). The damage tests take
about 5 s CPU each, `corners` 0.3 s, `datasheets` 3 s.
