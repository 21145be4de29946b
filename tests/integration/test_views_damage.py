#!/usr/bin/python3
"""Damaged copies of the committed views are caught by the checks that target them.

    test_views_damage.py --tool BUILD/apstep-views --out DIR [--cell apstep_ls_cc6t | --family cells]

--family cells takes the first row cell (cells/*/, sorted by name) instead.

The cell is rebuilt and extracted from source; the pristine committed files are shown
to pass each check first, so a failure below is the damage's doing:

  LEF, pin A moved 2 um off its shape (tests/cases/views/lef_pin_move.py)
      -> check_lef.py: the pin rect is no labelled GDS pin shape, and the labelled
         shape is missing from the LEF; the byte comparison fails too
  Liberty at the cell's first operating point (typ_1p2V_3p3V_25C):
    the A -> X delay tables halved (tests/cases/views/lib_delay_halve.py)
      -> check_lib.py: OpenSTA still reads it cleanly, but the middle table point
         re-simulated is ~50 % off (the 5 % check fails); the byte comparison fails too
    a negative leakage, an arc's internal energy negative summed over its pg pins, a
    delay that falls as the load rises, a related_pg_pin that is no pg_pin
    (tests/cases/views/lib_damage.py) -> the leakage, energy, monotonic and sta_kit
         checks, each on its own damage
  (row cells) LEF with VDD's SHAPE ABUTMENT dropped, and LEF one site wider
      -> check_lef.py: the rails check, and the size checks (SIZE = outline, whole sites)
  Verilog model without its USE_POWER_PINS lines -> check_logic.py: -DUSE_POWER_PINS gives
      no supply ports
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
from flow import kit  # noqa: E402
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

    # --- Liberty (the cell's first operating point, flow/corners.json)
    op = kit.operating_points(cell)[0]['op']
    lib = os.path.join(common.VIEWS_DIR, 'lib', '%s_%s.lib' % (cell, op))
    good = check_lib.check(lib, cell, op, prep['netlist'], os.path.join(out, 'arc_good'))
    results.append(('pristine %s_%s.lib passes check_lib (leakage, energy, monotonic, sta, sta_kit, mid)' % (cell, op),
                    all(r[1] for r in good), '; '.join('%s: %s' % (r[0], r[2]) for r in good if not r[1])))
    bad_lib = os.path.join(out, '%s_%s.halved.lib' % (cell, op))
    note = damage('lib_delay_halve.py', lib, bad_lib, '--related', 'A')
    res = check_lib.check(bad_lib, cell, op, prep['netlist'], os.path.join(out, 'arc_bad'))
    sta_ok = [r[1] for r in res if r[0].startswith('sta:')] == [True]
    mid_fail = [r for r in failed(res, 'mid:') if r[0].startswith('mid: A->')]
    results.append(('Liberty with the A->X delays halved: sta still reads it, the middle-point re-simulation fails',
                    sta_ok and len(mid_fail) == 1, 'results: %s' % [(r[0], r[1]) for r in res],
                    '%s; %s' % (note, mid_fail[0][2] if mid_fail else '')))
    ok, detail = vt.same_bytes(bad_lib, lib)
    results.append(('Liberty with the delays halved: byte comparison fails', not ok, 'it passed'))
    # one damage per check of check_lib (tests/cases/views/lib_damage.py)
    for kind, prefix in (('negative_leakage', 'leakage:'), ('negative_energy', 'energy:'),
                         ('delay_falls', 'monotonic:'), ('unknown_pg_pin', 'sta_kit:')):
        bad = os.path.join(out, '%s_%s.%s.lib' % (cell, op, kind))
        try:
            note = damage('lib_damage.py', lib, bad, '--kind', kind)
        except RuntimeError as e:
            results.append(('Liberty damage %s applies' % kind, False, str(e)))
            continue
        res = check_lib.check(bad, cell, op)
        hit = failed(res, prefix)
        results.append(('Liberty damaged (%s): check_lib\'s %s check fails' % (kind, prefix[:-1]), len(hit) == 1,
                        'results: %s' % [(r[0], r[1]) for r in res], '%s; %s' % (note, hit[0][2] if hit else '')))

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
    # --- Verilog model without the USE_POWER_PINS lines: only -DAPSTEP_POWER_PINS gives supply ports
    block = '`ifdef USE_POWER_PINS\n`ifndef APSTEP_POWER_PINS\n`define APSTEP_POWER_PINS\n`endif\n`endif\n'
    if block not in text:
        results.append(('Verilog USE_POWER_PINS damage applies', False, 'no USE_POWER_PINS block in %s' % src))
    else:
        bad_v = os.path.join(out, cell + '.no_use_power_pins.v')
        open(bad_v, 'w').write(text.replace(block, ''))
        res = check_logic.check(cell, prep['netlist'], prep['pin_info'], [], out, verilog=bad_v)
        bad = [r for r in res if not r[1]]
        results.append(('Verilog model without USE_POWER_PINS: check_logic fails on the USE_POWER_PINS variant',
                        [r[0][:30] for r in bad] == ['model: -DUSE_POWER_PINS gives '],
                        'failed: %s' % [r[0] for r in bad], '; '.join(r[2] for r in bad)[:300]))
    return vt.finish(results)


if __name__ == '__main__':
    sys.exit(main())
