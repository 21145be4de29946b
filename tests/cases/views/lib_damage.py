#!/usr/bin/python3
"""Damage a Liberty file of an apstep cell in one way a check of flow/views/check_lib.py exists for.

    lib_damage.py IN.lib OUT.lib --kind negative_leakage|negative_energy|delay_falls|unknown_pg_pin

  negative_leakage  the first leakage_power value and cell_leakage_power made negative
                    (as apstep_lsupen_1's ff file once was)    -> the leakage check fails
  negative_energy   the first internal_power's rise_power values, on its first pg pin,
                    set to -1 pJ, so the sum over the pg pins is negative -> the energy check
  delay_falls       in the first cell_rise table, the last two values of the middle row
                    swapped (when they differ), so the delay falls as the load rises
                                                               -> the monotonic check
  unknown_pg_pin    every related_pg_pin of the first power supply renamed to one that is
                    no pg_pin                                  -> OpenSTA warns: sta_kit fails
Error (exit 2) when the file has nothing to damage that way.
"""
import argparse
import re
import sys

KINDS = ('negative_leakage', 'negative_energy', 'delay_falls', 'unknown_pg_pin')


def damage(text, kind):
    if kind == 'negative_leakage':
        m = re.search(r'(leakage_power \(\) \{[^}]*?value : )([0-9.]+);', text)
        if not m:
            return None
        text = text[:m.start(2)] + '-' + m.group(2) + text[m.end(2):]
        return re.sub(r'cell_leakage_power : ([0-9.]+);', r'cell_leakage_power : -\1;', text, count=1)
    if kind == 'negative_energy':
        m = re.search(r'internal_power \(\) \{.*?rise_power \(\w+\) \{\s*values \((.*?)\);', text, re.S)
        if not m:
            return None
        vals = re.sub(r'-?\d+\.\d+', '-1.00000', m.group(1))
        return text[:m.start(1)] + vals + text[m.end(1):]
    if kind == 'delay_falls':
        m = re.search(r'cell_rise \(\w+\) \{\s*values \((.*?)\);', text, re.S)
        if not m:
            return None
        rows = re.findall(r'"([^"]*)"', m.group(1))
        k = len(rows) // 2
        v = rows[k].split(', ')
        if len(v) < 2 or v[-1] == v[-2]:
            return None
        v[-1], v[-2] = v[-2], v[-1]
        new = m.group(1).replace('"%s"' % rows[k], '"%s"' % ', '.join(v), 1)
        return text[:m.start(1)] + new + text[m.end(1):]
    if kind == 'unknown_pg_pin':
        m = re.search(r'pg_type : primary_power;', text)
        p = re.findall(r'pg_pin \((\w+)\) \{\s*voltage_name : \w+;\s*pg_type : primary_power;', text)
        if not p:
            return None
        return text.replace('related_pg_pin : %s;' % p[0], 'related_pg_pin : %s_NOPIN;' % p[0])
    raise ValueError(kind)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[1])
    ap.add_argument('inp')
    ap.add_argument('out')
    ap.add_argument('--kind', required=True, choices=KINDS)
    a = ap.parse_args()
    text = open(a.inp).read()
    new = damage(text, a.kind)
    if new is None or new == text:
        print('lib_damage.py: nothing to damage as %s in %s' % (a.kind, a.inp), file=sys.stderr)
        return 2
    open(a.out, 'w').write(new)
    print('%s: %s -> %s' % (a.kind, a.inp, a.out))
    return 0


if __name__ == '__main__':
    sys.exit(main())
