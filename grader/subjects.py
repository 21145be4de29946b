"""The study subjects the grader measures, written as data for measure/ (which never imports
the grader, docs/layers.json): every level-shifter lab's reference (built, graded and
Magic-extracted by grader/reference.py) and the kit's sg13g2_LevelUp (grader/kitcell.py on
the bench of flow/spice/rowcells.KIT_LAB), both cached in build/grader/cache.

    python3 -m grader.subjects --json build/studies/subjects.json

The JSON: {"bench_lab", "bench", "kit": the kit cell's result (metrics, conditions, gds,
netlist, pins, ...) or {"error"}, "subjects": one measure.studies.subject() dict a lab
reference, then one for the kit's cell, or {"kind", "name", "lab", "error"} for one that
could not be had}. `make sweep`, `make montecarlo` and `make cells-report` write it first
and pass it on (--measured). Exit 0 once the file is written: a subject that could not be
had is in it with its error, said here on stderr, and the study that needs it fails on it.
"""
import argparse
import glob
import os
import sys

from . import paths
from .fsutil import atomic_write_json
from flow.spice import rowcells
from measure import studies


def lab_subject(lab_name):
    """A lab's reference cell, extracted by the grader (cached)."""
    from . import lab as labmod, reference
    lab = labmod.load(lab_name)
    ref = reference.ensure(lab, progress=False)
    net = os.path.join(ref['cache_dir'], 'work', 'extraction', lab.cell + '.sim.spice')
    if not os.path.isfile(net):
        raise studies.StudyError('%s: no extracted netlist %s' % (lab_name, net))
    s = studies.subject(lab.cell, net, lab.cell, lab.pins, lab.ties, lab.inverting, 'up', lab.bench, 'lab')
    s['lab'] = lab_name
    return s


def kit_measure():
    """The kit's LevelUp by the grader (cached): its result dict plus the extracted netlist."""
    from . import kitcell, lab as labmod
    lab = labmod.load(rowcells.KIT_LAB)
    k = kitcell.ensure(lab, progress=False)
    if k.get('error') or not k.get('metrics'):
        raise rowcells.CellError("the kit's cell was not measured: %s" % (k.get('error') or k.get('status')))
    cdir = k.get('cache_dir')
    sims = glob.glob(os.path.join(cdir, 'work', '**', '%s.sim.spice' % k['cell']), recursive=True)
    k['netlist'] = sims[0] if sims else None
    k['pins'] = lab.kit_cell['pins']
    return k


def kit_subject(k):
    """The kit's cell as a study subject, from kit_measure()'s dict."""
    _, bench = rowcells.kit_bench()
    if not k.get('netlist'):
        raise studies.StudyError("the kit's cell has no extracted netlist in the grader cache")
    return studies.subject(k['cell'], k['netlist'], k['cell'], k['pins'], {}, False, 'up', bench, 'kit')


def measured():
    """The JSON document described above."""
    from . import lab as labmod
    bench_lab, bench = rowcells.kit_bench()
    kit_name = (labmod.load(rowcells.KIT_LAB).kit_cell or {}).get('cell', 'kit')
    out = {'bench_lab': bench_lab, 'bench': bench, 'kit': None, 'subjects': []}
    for n in labmod.all_labs():
        try:
            out['subjects'].append(lab_subject(n))
        except Exception as e:  # noqa: BLE001  one subject that cannot be had is reported, not fatal
            out['subjects'].append({'kind': 'lab', 'name': labmod.load(n).cell, 'lab': n,
                                    'error': '%s: %s' % (type(e).__name__, e)})
    try:
        out['kit'] = kit_measure()
        out['subjects'].append(kit_subject(out['kit']))
    except Exception as e:  # noqa: BLE001
        why = '%s: %s' % (type(e).__name__, e)
        out['kit'] = out['kit'] or {'cell': kit_name, 'error': why}
        out['subjects'].append({'kind': 'kit', 'name': kit_name, 'lab': None, 'error': why})
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--json', required=True, help='where to write the subjects (under build/)')
    a = ap.parse_args(argv)
    data = measured()
    atomic_write_json(a.json, data, keep=False)
    bad = [s for s in data['subjects'] if s.get('error')]
    for s in bad:
        print('grader.subjects: %s: %s' % (s['name'], s['error']), file=sys.stderr)
    print('wrote %s: %d subjects, %d could not be had' % (paths.rel(a.json), len(data['subjects']), len(bad)))
    return 0


if __name__ == '__main__':
    sys.exit(main())
