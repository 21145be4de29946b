# flow/kpex: klayout-pex, the grader's second extractor

`apstep grade --extractor kpex` extracts with klayout-pex's 2.5D engine (`kpex extract --pdk
ihp-sg13g2 --2.5D --mode CC`: overlap, sidewall and fringe capacitance, no resistance) instead
of Magic. The reference and the kit's cell are then measured with kpex too (cached apart from
Magic's), so a submission is always compared with cells extracted the same way.
`reports/labs.md` (`make reports`) sets both extractors' delays side by side.

| file | what |
|---|---|
| `requirements.txt` | the pinned `klayout-pex` (pip resolves the rest) |
| `make_venv.sh` | makes `build/venv-kpex` (Python 3.12: PATH or pyenv's; else Debian 13's 3.13 with python3-venv); never fails the build, writes `build/venv-kpex.stamp` (`ok PATH` or `missing WHY`) |
| `extract.py` | one extraction (`find_kpex`, `extract`); also a command line |

`make kpex` (mk/kpex.mk) runs the script; `make` and `make test` depend on it. Where kpex is:
`$APSTEP_KPEX`, else `build/venv-kpex/bin/kpex`. Without it `apstep grade --extractor kpex` is
an error (exit 2, before any stage); callers that did not ask for it (`make reports`) say once
on the console that it is missing and measure with Magic only.

kpex runs its own KLayout LVS with a dummy schematic (its "netlists don't match" is harmless:
only the extracted layout netlist is used). The grader rewrites kpex's netlist one element a
line: devices `X$N` -> `XkN`, nets `\$N` -> `n_N`, the kit cell's `sub!` -> `sub` (the bench ties
it to VSS; the ptap1 tie simulates with `cornerRES.lib`).

Tests: `tests/integration/test_kpex.py` (ctest `integration.kpex.*`).
