# flow/views — library views of the lab cells (issue 5) and the row cells (issue 8)

The cells are found by globbing: every lab slice `labs/*/<cell>.symlay` (template
slice80) and every standard-cell row cell `cells/*/<cell>.symlay` (template row); no
list of cells is kept anywhere. What each ships besides its GDS:

| view | where | made by |
|---|---|---|
| Verilog model | `labs/<lab>/<cell>.v`, `cells/<cell>/<cell>.v` (hand-written) | plain: the signal ports; `-DAPSTEP_POWER_PINS` adds the supplies (CDL order; a down-shifter has no IOVDD) |
| LEF abstract | `views/lef/<cell>.lef` (committed) | `apstep-views` (C++, `core/views/lef_writer.*`) |
| Liberty | `views/lib/<cell>_<tt\|ss\|ff>.lib` (committed) | `characterize.py` (ngspice on the Magic-extracted layout) |

Corners: `common.CORNERS` = tt, ss, ff for every cell; their conditions (tt 27 C
1.20/3.30 V, ss 125 C 1.08/3.00 V, ff -40 C 1.32/3.60 V) live only in
`flow/spice/ls_bench.py` `CORNERS`. A wide-range cell (a `VDDL` supply pin, A's level
`VDDL` in its Verilog model) is characterized at `common.VDDL_POINTS` (VDDL 0.60 and
0.90 V) on each of them, one Liberty per operating point named with both voltages
(`apstep_lswr_1_tt_VDD1p20V_VDDL0p60V.lib`; `common.corners_of(cell)`,
`corner_conditions()` parses the name): the deck gets a `VVDDL` source, the Liberty a
`VDDL` pg_pin, voltage_map, leakage and internal power, `input_voltage_range` =
`common.VDDL_RANGE`, `level_shifter_type : LH`. The whole of it is the block marked
"wide-range cells" in `common.py` and the `vddl` branches of `characterize.py`.

```
make views            # regenerate views/ (LEF + Liberty, ~100 s on 8 cores, ~4 min with JOBS=2)
make views-lef        # LEF only (< 1 s)
make check-views      # ctest -R integration.views.
```

Any change to a lab's `.symlay`, to the template or to the generator changes the
views: run `make views` and commit `views/` with it (the regeneration checks fail
until then and show the first differing lines).

## Data flow

```
{labs,cells}/*/CELL.symlay --apstep-views--> CELL.lef, CELL.pins.json, CELL.gds   (one build, in memory)
CELL.gds --Magic, parasitic C (flow/magic/extract.py)--> CELL.spice --sorted--> CELL.sim.spice
*/*/CELL.v --iverilog--> truth table: function, arcs, unateness, side inputs
CELL.sim.spice + truth table --ngspice (kit PSP, mos_tt / mos_ss / mos_ff)--> views/lib/CELL_CORNER.lib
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
  The output's level and the data input's give `level_shifter_type` (LH: A at VDD, X at
  IOVDD; HL, the down-shifters: A at 3.3 V = the voltage_map's IOVDD, X at VDD), the
  input/output voltage ranges (ss to ff), `input_signal_level`, `related_power_pin` (a
  down-shifter's A: VDD, its only supply), the thresholds and swings of every
  measurement, and which supply the load's C*V^2 is taken off. pg_pins are the cell's
  supplies (`std_cell_main_rail`: a slice's IOVDD, a row cell's rail VDD);
  `power_down_function` names every supply X needs (`!VDD + !IOVDD + VSS`, an HL cell
  `!VDD + VSS`, with an enable input only X's own: `!IOVDD + VSS`).
* **Liberty** (`characterize.py`): NLDM 3x3, input slew 0.02/0.1/0.5 ns (20-80 %) x
  load 0.002/0.01/0.05 pF. Per point one transient of two input pulses (edges every
  10 ns); the first pulse preconditions the cell, the second is measured: delay 50 % ->
  50 % (each pin's own supply), X transition 20-80 %, energy from VDD and from IOVDD
  over each 10 ns window with the static current of the final state taken off and, for
  a rising X, C_L*IOVDD^2 taken off the IOVDD part (internal_power per related_pg_pin),
  input charge -> pin capacitance (at the middle point). Leakage per input vector and
  supply (DC operating points; lab 4's bias divider makes it ~28 nW). pg_pins with
  voltage_map, `is_level_shifter`, `level_shifter_type : LH`, input/output voltage
  ranges, `input_signal_level` and `related_power_pin` per pin, `level_shifter_data_pin`
  on A. Lab 5: `ISO` is a second input in the IOVDD domain with its own arc
  (ISO -> X negative unate, A = 1), `function : "A & !ISO"`, `is_isolation_cell`,
  `isolation_cell_enable_pin` / `level_shifter_enable_pin` on ISO,
  `power_down_function : "!IOVDD + VSS"` (the clamp holds with VDD off).
* **Byte for byte**: no dates or paths in the files, fixed formats (ns 4 decimals, pJ
  and pF 5, pW 1). Two sources of run-to-run noise are removed: Magic writes its
  parasitic capacitors in a different order each run (`common.canonical_netlist` sorts
  them), and ngspice sums its OpenMP threads' results in a varying order (the decks'
  `.spiceinit` sets `num_threads=1`).

## Checks (tests/integration/views.cmake)

| test | what it measures | time (8 shared cores / 2 cores, ctest -j2) |
|---|---|---|
| `integration.views.lef` | committed LEF == regenerated; `check_lef.py`: SIZE = GDS extent (row cells: = prBoundary, whole CoreSites from the kit's stdcell LEF, 1-3 rows, SITE, SYMMETRY X Y; rails: a full-width Metal1 VDD/VSS rail pin, SHAPE ABUTMENT, centred on every row edge, alternating; IOVDD INOUT POWER), every LEF pin rect is a labelled GDS pin shape and back, directions = CDL `*.PININFO`, OBS = metal - pins (XOR), `openroad` read_lef with no warning (row cells: after the kit's stdcell LEF, which defines CoreSite; without it OpenROAD warns ODB-0186) | 3 s |
| `integration.views.logic.<cell>` | `check_logic.py`: ngspice (extracted) vs the Verilog model (iverilog, plain and power-aware) over every input vector at tt, ss and ff, each X against its own level: DC per vector, a transient walk through the vectors, and VDD off where the power-aware model still knows X | 3-8 s each |
| `integration.views.lib` | every cell and corner (11 x 3) re-characterized and compared byte for byte; `check_lib.py`: `sta` reads each file with no warning (function, pg_pins, arcs); A -> X re-simulated with `flow/spice/ls_bench.py` (50 ps 10-90 % edge, 10 fF) within 10 % of OpenSTA's `report_dcalc` from the tables; a down-shifter (HL) through a wrapper subckt that hands ls_bench's "VDD" role (A's swing) 3.3 V and its "IOVDD" role (X's) the cell's VDD | 230 s (-j2) |
| `integration.views.xor_kit` | `xor_kit.py --full`: XOR of Activ, GatPoly, Metal1 of each lab and row cell against all 130 cells of sg13g2_stdcell and sg13g2_io (bounding boxes aligned): no equal pair; positive controls (moved, renamed copies of LevelUp and inv_1 found equal), negative control (one Metal1 shape moved 5 nm: not equal) | 4 s / 5 s |
| `integration.views.damage` | pristine files pass; LEF pin A moved 2 um -> check_lef fails on the pins and the byte compare fails; Liberty A->X delays halved -> sta still reads it, the arc check fails (50 % off) and the byte compare fails; Verilog inverted -> check_logic fails | 3 s / 3 s |
| `integration.views.damage_row` | the same on the first row cell (cells/*/, sorted; an HL cell today), and: LEF with VDD's SHAPE ABUTMENT dropped -> the rails check fails; LEF half a site wider -> the size and whole-site checks fail | 4 s |

Damage scripts: `tests/cases/views/lef_pin_move.py`, `tests/cases/views/lib_delay_halve.py`.

The whole views suite (16 tests, 11 cells x 3 corners) took 277 s wall on two pinned cores
(`taskset -c 6,7 ctest -R integration.views. -j2`), the Liberty regeneration ~215 s of it.
