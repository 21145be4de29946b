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
* `ls_bench.py --down` (`shift='down'`): a down shifter, A 0..IOVDD, X 0..VDD, no IOVDD
  port needed. Up-shifter decks are unchanged.
* `power_seq.py NETLIST --subckt C [--tie ISO=IOVDD] [--down]`: the power-sequencing bench
  (IHP-Open-PDK issue 761): IOVDD on, VDD 0 -> VDD -> 0 (200 ns off, 1 us ramp, 500 ns on,
  1 us ramp, 300 ns off) and a VDD-floating DC point, A held low or following its domain's
  supply; X and the supply currents per window. `check_isolation` is the verdict for an
  isolated cell (X at its stated level within 5 % of IOVDD, peak I(IOVDD) <= 1 uA, 1 nA
  with VDD floating); `damage_isolation` undoes a netlist's isolation devices for the test.
* The measurements and studies built on these benches (the cells report, the VDDL sweep,
  Monte Carlo, drive sweeps) are in `measure/` (see `measure/README.md`).
