#!/usr/bin/python3
"""Damaged copies of the committed views are caught by the checks that target them.

    test_views_damage.py --tool BUILD/apstep-views --out DIR [--cell apstep_ls_cc6t | --family cells]

--family cells takes the first row cell (cells/*/, sorted by name) instead.

The cell is rebuilt and extracted from source; the pristine committed files are shown
to pass each check first, so a failure below is the damage's doing:

  LEF, pin A moved 2 um off its shape (tests/cases/views/lef_pin_move.py)
      -> check_lef.py: the pin rect is no labelled GDS pin shape, and the labelled
         shape is missing from the LEF; the byte comparison fails too
  Liberty tt, the A -> X delay tables halved (tests/cases/views/lib_delay_halve.py)
      -> check_lib.py: OpenSTA still reads it cleanly, but the re-simulated arc is
         ~50 % off (the 10 % check fails); the byte comparison fails too
  (row cells) LEF with VDD's SHAPE ABUTMENT dropped, and LEF one site wider
      -> check_lef.py: the rails check, and the size checks (SIZE = outline, whole sites)
  Verilog model inverted (X = !A, a copy under DIR)
      -> check_logic.py: ngspice disagrees with the model at tt
Prints 'N passed, N failed'.
"""
import argparse
import os
import subprocess
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import views_testlib as vt  # noqa: E402
from flow.views import check_lef  # noqa: E402
from flow.views import check_lib  # noqa: E402
from flow.views import check_logic  # noqa: E402
from flow.views import common  # noqa: E402


def damage(script, *args):
    p = subprocess.run([sys.executable, os.path.join(vt.CASES, script)] + list(args), capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError('%s failed: %s' % (script, p.stdout + p.stderr))
    return p.stdout.strip()


def failed(results, prefix):
    return [r for r in results if r[0].startswith(prefix) and not r[1]]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--tool', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('--cell', default='apstep_ls_cc6t')
    ap.add_argument('--family', default=None, choices=common.CELL_DIRS, help='the first cell of labs/ or cells/')
    a = ap.parse_args()
    if a.family:
        fam = list(common.cells(a.family))
        if not fam:
            print('FAIL  no cell in %s/\n0 passed, 1 failed' % a.family)
            return 1
        a.cell = fam[0]
    cell, out = a.cell, os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    results = []
    prep = common.prepare(cell, a.tool, out)

    # --- LEF
    lef = os.path.join(common.VIEWS_DIR, 'lef', cell + '.lef')
    good = check_lef.check(lef, prep['gds'], cell, use_openroad=False)
    results.append(('pristine %s.lef passes check_lef' % cell, all(r[1] for r in good),
                    '; '.join(r[0] for r in good if not r[1])))
    bad_lef = os.path.join(out, cell + '.pin_moved.lef')
    note = damage('lef_pin_move.py', lef, bad_lef, '--pin', 'A', '--dx', '2.0')
    res = check_lef.check(bad_lef, prep['gds'], cell, use_openroad=True)
    pin_fail = failed(res, 'pins:')
    results.append(('LEF with pin A moved off its shape: check_lef fails on the pins', len(pin_fail) == 2,
                    'failed checks: %s' % [r[0] for r in res if not r[1]],
                    '%s; %s' % (note, ' / '.join(r[2] for r in pin_fail))))
    ok, detail = vt.same_bytes(bad_lef, prep['lef'])
    results.append(('LEF with pin A moved: byte comparison with the regenerated LEF fails', not ok, 'it passed'))
    if common.is_row(prep['pin_info']):
        text = open(lef).read()
        for tag, old, new, want in (
                ('no_abutment', '    USE POWER ;\n    SHAPE ABUTMENT ;\n', '    USE POWER ;\n', ['rails:']),
                ('wider', None, None, ['macro: ORIGIN 0 0 and SIZE', 'macro: CLASS CORE'])):
            if tag == 'wider':
                import re
                m = re.search(r'  SIZE (\S+) BY (\S+) ;', text)
                old, new = m.group(0), '  SIZE %s BY %s ;' % (check_lef.um_text(float(m.group(1)) + 0.5), m.group(2))
            if old not in text:
                results.append(('row LEF damage %s applies' % tag, False, 'no %r in %s' % (old, lef)))
                continue
            bad = os.path.join(out, '%s.%s.lef' % (cell, tag))
            open(bad, 'w').write(text.replace(old, new, 1))
            res = check_lef.check(bad, prep['gds'], cell, use_openroad=False)
            fails = [r[0] for r in res if not r[1]]
            ok = all(any(f.startswith(w) for f in fails) for w in want)
            results.append(('row LEF %s (%s -> %s): check_lef fails on %s' % (tag, old.strip().replace('\n', ' / '),
                                                                             new.strip().replace('\n', ' / '), want),
                            ok, 'failed checks: %s' % fails, '; '.join(r[2] for r in res if not r[1])[:300]))

    # --- Liberty
    lib = os.path.join(common.VIEWS_DIR, 'lib', cell + '_tt.lib')
    good = check_lib.check(lib, cell, 'tt', prep['netlist'], os.path.join(out, 'arc_good'))
    results.append(('pristine %s_tt.lib passes check_lib (sta + arc)' % cell, all(r[1] for r in good),
                    '; '.join('%s: %s' % (r[0], r[2]) for r in good if not r[1])))
    bad_lib = os.path.join(out, cell + '_tt.halved.lib')
    note = damage('lib_delay_halve.py', lib, bad_lib, '--related', 'A')
    res = check_lib.check(bad_lib, cell, 'tt', prep['netlist'], os.path.join(out, 'arc_bad'))
    sta_ok = [r[1] for r in res if r[0].startswith('sta:')] == [True]
    arc_fail = failed(res, 'arc:')
    results.append(('Liberty with the A->X delays halved: sta still reads it, the arc check fails',
                    sta_ok and len(arc_fail) == 1, 'results: %s' % [(r[0], r[1]) for r in res],
                    '%s; %s' % (note, arc_fail[0][2] if arc_fail else '')))
    ok, detail = vt.same_bytes(bad_lib, lib)
    results.append(('Liberty with the delays halved: byte comparison fails', not ok, 'it passed'))

    # --- Verilog model
    src = common.verilog_of(cell)
    bad_v = os.path.join(out, cell + '.inverted.v')
    text = open(src).read()
    text2 = text.replace('assign X = a_level;', 'assign X = ~a_level;')
    if text2 == text:
        results.append(('Verilog damage applies', False, 'no "assign X = a_level;" in %s' % src))
    else:
        open(bad_v, 'w').write(text2)
        res = check_logic.check(cell, prep['netlist'], prep['pin_info'], ['tt'], out, verilog=bad_v)
        bad = [r for r in res if not r[1]]
        results.append(('inverted Verilog model: check_logic finds ngspice disagreeing (dc and tran)',
                        any(r[0].startswith('dc tt') for r in bad) and any(r[0].startswith('tran tt') for r in bad),
                        'failed: %s' % [r[0] for r in bad], '; '.join(r[2] for r in bad)[:300]))
    return vt.finish(results)


if __name__ == '__main__':
    sys.exit(main())
