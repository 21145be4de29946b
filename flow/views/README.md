# flow/views — library views of the lab cells (issue 5)

What every lab cell ships besides its GDS:

| view | where | made by |
|---|---|---|
| Verilog model | `labs/<lab>/<cell>.v` (hand-written) | plain ports `A X [ISO]`; `-DAPSTEP_POWER_PINS` adds `VDD IOVDD VSS` (CDL order) |
| LEF abstract | `views/lef/<cell>.lef` (committed) | `apstep-views` (C++, `core/views/lef_writer.*`) |
| Liberty | `views/lib/<cell>_<tt\|ss>.lib` (committed) | `characterize.py` (ngspice on the Magic-extracted layout) |

```
make views            # regenerate views/ (LEF + Liberty, 70-85 s with JOBS=2)
make views-lef        # LEF only (< 1 s)
make check-views      # ctest -R integration.views.
```

Any change to a lab's `.symlay`, to the template or to the generator changes the
views: run `make views` and commit `views/` with it (the regeneration checks fail
until then and show the first differing lines).

## Data flow

```
labs/*/CELL.symlay --apstep-views--> CELL.lef, CELL.pins.json, CELL.gds   (one build, in memory)
CELL.gds --Magic, parasitic C (flow/magic/extract.py)--> CELL.spice --sorted--> CELL.sim.spice
labs/*/CELL.v --iverilog--> truth table: function, arcs, unateness, side inputs
CELL.sim.spice + truth table --ngspice (kit PSP, mos_tt / mos_ss)--> views/lib/CELL_CORNER.lib
```

* **LEF** (`core/views/lef_writer.cpp`): CLASS BLOCK, SIZE = template (80 x 18 um),
  SYMMETRY X Y, FOREIGN/ORIGIN 0 0. A pin is a rectangle on `MetalN.pin` (datatype 2)
  with its name as a `MetalN.text` label (datatype 25) inside; DIRECTION/USE from the
  source (supplies INOUT POWER/GROUND; the signal on template track `out` OUTPUT, the
  others INPUT). OBS per routing layer = drawn metal minus pin shapes, cut into
  rectangles. Coordinates are printed from integer nanometres.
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
| `integration.views.lef` | committed LEF == regenerated; `check_lef.py`: SIZE = GDS extent, every LEF pin rect is a labelled GDS pin shape and back, directions = CDL `*.PININFO`, OBS = metal - pins (XOR), `openroad` read_lef with no warning | 1 s / 1 s |
| `integration.views.logic.<cell>` | `check_logic.py`: ngspice (extracted) vs the Verilog model (iverilog, plain and power-aware) over every input vector at tt and ss: DC per vector, a transient walk through the vectors, and VDD off where the power-aware model still knows X | 2-5 s / 2-5 s each |
| `integration.views.lib` | every cell and corner re-characterized and compared byte for byte; `check_lib.py`: `sta` reads each file with no warning (function, pg_pins, arcs); A -> X re-simulated with `flow/spice/ls_bench.py` (50 ps 10-90 % edge, 10 fF) within 10 % of OpenSTA's `report_dcalc` from the tables | 72 s / 72 s |
| `integration.views.xor_kit` | `xor_kit.py --full`: XOR of Activ, GatPoly, Metal1 of each lab cell against all 130 cells of sg13g2_stdcell and sg13g2_io (bounding boxes aligned): no equal pair; positive controls (moved, renamed copies of LevelUp and inv_1 found equal), negative control (one Metal1 shape moved 5 nm: not equal) | 4 s / 5 s |
| `integration.views.damage` | pristine files pass; LEF pin A moved 2 um -> check_lef fails on the pins and the byte compare fails; Liberty A->X delays halved -> sta still reads it, the arc check fails (50 % off) and the byte compare fails; Verilog inverted -> check_logic fails | 3 s / 3 s |

Damage scripts: `tests/cases/views/lef_pin_move.py`, `tests/cases/views/lib_delay_halve.py`.

The whole views suite took 85 s wall on two pinned cores (`taskset -c 6,7 ctest -R integration.views. -j2`).
