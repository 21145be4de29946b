#!/usr/bin/env python3
"""compare_netlists.py - compare two SPICE/CDL netlists of one cell (stdlib only).

    compare_netlists.py REF GOT [--subckt NAME] [--by-position] [--no-combine]
                        [--check-ng] [--rtol 1e-6] [--alias NET=NET ...] [--json]

Reads M lines (CDL: `M d g s b model w= l= [ng=] [m=]`) and X lines (SPICE with the
kit's subckt models: `X d g s b model w= l= ...`) of MOS devices, also of xschem's
top-level `**.subckt` form.  Each device is reduced to
    (model, gate net, bulk net, {source, drain} nets, total W = w*m, L)
Parallel devices of the same model, L and nets are summed first (as the kit's KLayout
LVS does with netlist.simplify), so a CDL with `w=6u ng=2` equals two finger devices of
`w=3u` (disable with --no-combine).  ng is not compared unless --check-ng (the kit's
LVS does not compare it either).

Nets: ports are matched by name (case-insensitive), or by position in the .subckt
line with --by-position (names of GOT's ports are then replaced by REF's).  Internal
nets are matched by name; if that fails and the cell has at most 7 internal nets,
every renaming of the unmatched internal nets is tried (so the comparison holds up to
internal net renaming for small cells).  --alias sub=VSS merges a net of GOT into
another before comparing (an extracted substrate node, say).  Other elements (C, R, ptap1 ...) are listed
but not compared.

Exit status 0 when the netlists are equal, 1 when not, 2 on a read error.
"""
import argparse
import itertools
import json
import os
import re
import sys

_REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from flow.errors import FlowError  # noqa: E402

CODES = {
    'APS-NET-001': 'the netlist has no .subckt',
    'APS-NET-002': 'no subckt of that name',
    'APS-NET-003': 'several subckts and none named',
    'APS-NET-004': 'a device value that cannot be read',
}


class NetlistError(FlowError):
    pass
from collections import Counter
from flow import log  # noqa: E402
LOG = log.get(__name__, __file__)

SI = {'t': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9,
      'p': 1e-12, 'f': 1e-15, 'a': 1e-18}
NUM_RE = re.compile(r'^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$', re.I)


def si(v):
    m = NUM_RE.match(v.strip().strip("'\""))
    if not m:
        raise ValueError(v)
    x = float(m.group(1))
    if m.group(2):
        x *= SI[m.group(2).lower()]
    return x


def logical_lines(path):
    out = []
    with open(path) as f:
        for raw in f:
            s = raw.strip()
            if s.lower().startswith('**.subckt') or s.lower().startswith('**.ends'):
                s = s[2:]          # xschem writes the top level subckt commented
            elif not s or s.startswith('*'):
                continue
            s = s.split(' $')[0].split(';')[0].strip() if not s.startswith('.') else s
            if s.startswith('+') and out:
                out[-1] += ' ' + s[1:].strip()
            elif s:
                out.append(s)
    return out


def read_cell(path, name=None):
    lines = logical_lines(path)
    cells = {}
    cur = None
    for ln in lines:
        tok = ln.split()
        key = tok[0].lower()
        if key == '.subckt':
            ports = [t for t in tok[2:] if '=' not in t and not t.lower().startswith('params:')]
            cur = {'name': tok[1], 'ports': ports, 'elems': []}
            cells[tok[1].lower()] = cur
        elif key == '.ends':
            cur = None
        elif cur is not None and not key.startswith('.'):
            cur['elems'].append(tok)
    if not cells:
        raise NetlistError('APS-NET-001', 'no .subckt in %s' % path)
    if name:
        c = cells.get(name.lower())
        if c is None:
            raise NetlistError('APS-NET-002', 'no subckt %s in %s' % (name, path))
        return c
    if len(cells) == 1:
        return list(cells.values())[0]
    raise NetlistError('APS-NET-003', 'several subckts in %s, give --subckt' % path)


MOS_HINT = re.compile(r'(nmos|pmos|nfet|pfet)', re.I)


def devices(cell):
    devs, others = [], []
    for tok in cell['elems']:
        nodes, params, model = [], {}, None
        pos = [t for t in tok[1:] if '=' not in t and t != '/']
        for t in tok[1:]:
            if '=' in t:
                k, v = t.split('=', 1)
                params[k.lower()] = v
        if tok[0][0] in 'mMxX' and len(pos) >= 5 and MOS_HINT.search(pos[4]):
            nodes, model = pos[:4], pos[4]
        elif tok[0][0] in 'xX' and pos and MOS_HINT.search(pos[-1]):
            nodes, model = pos[:-1], pos[-1]
        if model is None or len(nodes) != 4:
            others.append(' '.join(tok))
            continue
        try:
            w = si(params.get('w', '0'))
            ln = si(params.get('l', '0'))
            m = si(params.get('m', '1'))
            ng = si(params.get('ng', params.get('nf', '1')))
        except ValueError as e:
            raise NetlistError('APS-NET-004', 'cannot read value %s in: %s' % (e, ' '.join(tok)))
        d, g, s, b = nodes
        devs.append({'name': tok[0], 'model': model.lower(), 'd': d, 'g': g, 's': s, 'b': b,
                     'w': w * m, 'l': ln, 'ng': ng * m})
    return devs, others


def combine(devs, rtol):
    out = []
    for d in devs:
        for o in out:
            if (o['model'] == d['model'] and o['g'] == d['g'] and o['b'] == d['b']
                    and {o['s'], o['d']} == {d['s'], d['d']}
                    and abs(o['l'] - d['l']) <= rtol * max(o['l'], d['l'])):
                o['w'] += d['w']
                o['ng'] += d['ng']
                o['name'] += '+' + d['name']
                break
        else:
            out.append(dict(d))
    return out


def sig(d, ren, check_ng, q=1e-12):
    r = lambda n: ren.get(n, n)
    t = (d['model'], r(d['g']), r(d['b']), tuple(sorted((r(d['s']), r(d['d'])))),
         round(d['w'] / q), round(d['l'] / q))
    if check_ng:
        t += (int(round(d['ng'])),)
    return t


def fmt_sig(t):
    s = '%s G=%s B=%s SD=%s W=%.4gu L=%.4gu' % (t[0], t[1], t[2], '/'.join(t[3]), t[4] * 1e-6, t[5] * 1e-6)
    if len(t) > 6:
        s += ' ng=%d' % t[6]
    return s


def compare(ref_path, got_path, subckt=None, by_position=False, do_combine=True,
            check_ng=False, rtol=1e-6, alias=None):
    rc, gc = read_cell(ref_path, subckt), read_cell(got_path, subckt)
    rd, ro = devices(rc)
    gd, go = devices(gc)
    for d in gd:                      # --alias: merge GOT's nets (e.g. sub -> VSS)
        for k in 'dgsb':
            d[k] = (alias or {}).get(d[k], d[k])
    if do_combine:
        rd, gd = combine(rd, rtol), combine(gd, rtol)
    report = {'ref': ref_path, 'got': got_path, 'subckt_ref': rc['name'], 'subckt_got': gc['name'],
              'ports_ref': rc['ports'], 'ports_got': gc['ports'], 'n_dev_ref': len(rd),
              'n_dev_got': len(gd), 'other_elements_got': len(go), 'problems': []}
    # canonical names: lower case
    ren = {}
    if by_position:
        if len(rc['ports']) != len(gc['ports']):
            report['problems'].append('port count %d vs %d' % (len(rc['ports']), len(gc['ports'])))
        for a, b in zip(rc['ports'], gc['ports']):
            ren[b] = a.lower()
    else:
        rp = {p.lower() for p in rc['ports']}
        gp = {p.lower() for p in gc['ports']}
        if rp != gp:
            report['problems'].append('ports differ: only in ref %s, only in got %s' % (
                sorted(rp - gp), sorted(gp - rp)))
    ref_ren = {}
    for d in rd:
        for k in 'dgsb':
            ref_ren[d[k]] = d[k].lower()
    for d in gd:
        for k in 'dgsb':
            ren.setdefault(d[k], d[k].lower())
    rs = Counter(sig(d, ref_ren, check_ng) for d in rd)

    def diff(ren_):
        gs = Counter(sig(d, ren_, check_ng) for d in gd)
        return rs - gs, gs - rs

    miss, extra = diff(ren)
    mapping_note = 'by name'
    if miss or extra:
        ports_c = {p.lower() for p in rc['ports']}
        r_int = sorted({n for d in rd for n in (d['d'], d['g'], d['s'], d['b'])
                        if n.lower() not in ports_c}, key=str.lower)
        g_int = sorted({n for d in gd for n in (d['d'], d['g'], d['s'], d['b'])
                        if ren[n] not in ports_c})
        r_int_c = [n.lower() for n in r_int]
        if len(r_int) == len(g_int) and 0 < len(g_int) <= 7:
            for perm in itertools.permutations(r_int_c):
                trial = dict(ren)
                for gnet, rnet in zip(g_int, perm):
                    trial[gnet] = rnet
                m2, e2 = diff(trial)
                if not m2 and not e2:
                    miss, extra = m2, e2
                    mapping_note = 'internal nets renamed: ' + ', '.join(
                        '%s->%s' % (g, trial[g]) for g in g_int if g.lower() != trial[g])
                    break
    report['net_matching'] = mapping_note
    report['missing_in_got'] = [fmt_sig(t) for t in miss.elements()]
    report['extra_in_got'] = [fmt_sig(t) for t in extra.elements()]
    report['equal'] = not report['problems'] and not miss and not extra
    report['devices_ref'] = [fmt_sig(sig(d, ref_ren, check_ng)) for d in rd]
    return report


def main(argv=None):
    log.setup()
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('ref')
    ap.add_argument('got')
    ap.add_argument('--subckt')
    ap.add_argument('--by-position', action='store_true')
    ap.add_argument('--no-combine', action='store_true')
    ap.add_argument('--check-ng', action='store_true')
    ap.add_argument('--rtol', type=float, default=1e-6)
    ap.add_argument('--alias', action='append', default=[], metavar='NET=NET',
                    help="treat GOT's net NET as another, e.g. --alias sub=VSS (repeatable)")
    ap.add_argument('--json', action='store_true')
    a = ap.parse_args(argv)
    alias = dict(x.split('=', 1) for x in a.alias)
    try:
        r = compare(a.ref, a.got, a.subckt, a.by_position, not a.no_combine, a.check_ng, a.rtol, alias)
    except (OSError, FlowError) as e:
        LOG.error("%s", e)
        return 2
    if a.json:
        print(json.dumps(r, indent=2))
    else:
        print('ref %s (%s, %d devices)  got %s (%s, %d devices)  nets %s' % (
            r['ref'], r['subckt_ref'], r['n_dev_ref'], r['got'], r['subckt_got'], r['n_dev_got'],
            r['net_matching']))
        for p in r['problems']:
            print('  PROBLEM ' + p)
        for m in r['missing_in_got']:
            print('  only in ref: ' + m)
        for m in r['extra_in_got']:
            print('  only in got: ' + m)
        print('EQUAL' if r['equal'] else 'DIFFERENT')
    return 0 if r['equal'] else 1


if __name__ == '__main__':
    sys.exit(main())
