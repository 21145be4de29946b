# flow/spice

* `ls_bench.py` runs the ngspice bench for a level-shifter subckt, either a schematic
  netlist or an extracted one (Magic/kpex, with parasitic C and the kit's ptap1). It
  writes `build/spice/<SUBCKT>_<corner>/bench.sp`, copies the kit's `.spiceinit` beside
  it, runs `ngspice -b`, and prints the results (or JSON with `--json`). It exits 0 only
  when the cell works. Run `ls_bench.py -h` for the options; the docstring lists the
  conditions and measurements.
  The deck loads:
  ```
  .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_<tt|ss|ff>
  .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_<tt|ss|ff>
  .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib  res_typ   (ptap1)
  ```
  Corners: tt 27 C 1.2/3.3 V, ss 125 C 1.08/3.0 V, ff -40 C 1.32/3.6 V. sf and fs are
  also accepted (at tt conditions; override them with --vdd/--iovdd/--temp).
  Defaults: 10 fF load, 50 ps 10-90 % input edges, 20 ns period. The pin order comes
  from the netlist's `.subckt` line; roles are given with `--pins A=..,X=..,VDD=..,IOVDD=..,VSS=..`.
  A port that looks like a substrate (sub!, VSUBS, ...) is tied to VSS.
  Example with the kit's cell:
  `ls_bench.py $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi --subckt sg13g2_LevelUp --pins A=i,X=o,VDD=vdd,IOVDD=iovdd,VSS=vss`
  gives 544/634 ps at tt.
* `compare_netlists.py REF GOT` compares the MOS devices of two SPICE/CDL netlists
  (model, nets, W*m, L). It merges parallel fingers the way the kit's LVS does, matches
  ports by name (or with `--by-position`) and internal nets by name, and, for small
  cells, tries every renaming of the internal nets. `--alias sub=VSS` merges a net
  before the comparison. Exit status 0 means the netlists are equal.
* `rowcells.py` (module) the library's row cells as the benches see them: every folder
  `cells/<cell>/` with a `.symlay` and a `.cdl` (never a list in code); ports, directions,
  up or down shift (a cell without an IOVDD port is a down shifter) and an isolation input
  with its stated level (`ISO = 1: X = 0` in the CDL's header) read from the CDL; build
  (apstep-build), Magic extraction with parasitic C (`flow/magic/extract.py`), the outline
  (prBoundary in sites x rows of `templates/row.tmpl`); the bench the row cells and the
  kit's LevelUp are measured on (`kit_bench()`: the `bench` of `KIT_LAB`'s grading.json).
* `ls_bench.py --driver [CELL]` (`driver=Driver(CELL)`): the fair bench. The source drives a
  kit standard cell on VDD (default `sg13g2_buf_1`, cut at run time out of the kit's
  stdcell SPICE netlist) and that cell drives A: delays from the source, the driver's supply
  current in VDD's energy, the source's own energy (`E_*_IN_J`) in the total, and A's swing.
  An ideal source hides what a cell takes from its driver (a cell whose input is a
  transistor's source takes the most: issue 17's source-driven candidate lost on it).
* `ls_bench.py --down` (`shift='down'`): a down shifter, A 0..IOVDD, X 0..VDD, no IOVDD
  port needed. Up-shifter decks are unchanged.
* `power_seq.py NETLIST --subckt C [--tie ISO=IOVDD] [--down]`: the power-sequencing bench
  (IHP-Open-PDK issue 761), a transient from every node at 0 V: IOVDD ramped up in 1 us with
  VDD at 0 V (the latch settles as the layout makes it; a DC point of a bistable latch is
  whatever state the solver finds), then VDD 0 -> VDD -> 0 (200 ns off, 1 us ramp, 500 ns on,
  1 us ramp, 300 ns off); VDD floating: the same power-up, then VDD let go (1 GOhm) for
  10 us. A held low or following its domain's supply; X and the supply currents per window.
  `check_power_down` is the issue-17 verdict for every up shifter (X at 0 V once IOVDD is up,
  while VDD is off, with VDD floating, and throughout with A = 0); `damage_output_node`
  moves a netlist's output stage to the other latch node (the fault of apstep_lsup_2 and _4
  before issue 17) for the test. `check_isolation` is the verdict for an isolated cell (X at
  its stated level within 5 % of IOVDD while IOVDD is up, peak I(IOVDD) <= 1 uA, 1 nA with
  VDD floating); `damage_isolation` undoes a netlist's isolation devices for the test.
* `stress.py` (`make stress-report`, mk/stress.mk): the device voltage check. Every MOS
  device of a netlist on every terminal pair (Vgs, Vgd, Vgb, Vds, Vdb, Vsb), the largest |V|
  over saved waveforms, against its oxide's limit (`RATINGS`: thin sg13_lv_* 1.2 V + 10 % =
  1.32 V, thick sg13_hv_* 3.3 V + 10 % = 3.63 V; why, from the kit's process specification,
  in the module's docstring). `ls_bench.run_bench(save=...)` and `power_seq.run(save=...)`
  write the node voltages after each analysis (`SAVE_FILES`); `check_netlist` runs a row
  cell's benches at ff with every terminal node saved; a violation names the device, the
  pair, the voltage, the bench and the time (or DC point), and the two nodes at that point.
  The grader's named check `thick_oxide_on_3v3_side` measures with the same module
  (`grader/thick_oxide.py`, the lab's own limit). Writes `reports/stress.md` and
  `reports/targets/stress.json` (one row per cell and oxide); test
  `integration.rowcell.stress`.
* `cml.py` (issue 23) the bench of the HBT current-mode cells on their hand-written CDL
  (`cells/apstep_cml_buf/`, and `apstep_cml2cmos` when its CDL exists): the CDL's Q (npn13G2,
  emitter checked to be the kit's 0.07 x 0.90 um) and R ($[rppd]) lines become calls of the
  kit's subckt models; corners tt/ss/ff = hbt_typ/wcs/bcs, res_typ/wcs/bcs, mos_tt/ss/ff at
  ls_bench.CORNERS conditions. A line of four buffers plus a load, tail bias from a replica
  (one more copy of the cell held at IT x R = 300 mV by an ideal amplifier): swing in both
  states, delay per stage. `cml.py check` (exit 1 on a violation), `cml.py report`
  (`make hbt-report`: reports/hbt_bench.md, reports/targets/hbt.json). Schematic level only:
  no layout exists (reports/hbt.md).
* The measurements and studies built on these benches (the cells report, the VDDL sweep,
  Monte Carlo, drive sweeps, the up-shifter and wide-range studies) are in `measure/`
  (see `measure/README.md`).
