#!/usr/bin/python3
"""Halve the delay tables of one timing arc in a Liberty file.

    lib_delay_halve.py IN.lib OUT.lib [--related A] [--tables cell_rise,cell_fall]

In the timing() group whose related_pin is RELATED, every value of the named tables
is halved (printed with 4 decimals, as the characterizer does). Error if the arc or a
table is missing. Expected: check_lib.py's arc check (the re-simulated delay against
OpenSTA's from the tables) fails, and so does the byte comparison.
"""
import argparse
import re
import sys


def main():
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[1])
    ap.add_argument('inp')
    ap.add_argument('out')
    ap.add_argument('--related', default='A')
    ap.add_argument('--tables', default='cell_rise,cell_fall')
    a = ap.parse_args()
    text = open(a.inp).read()
    tables = a.tables.split(',')
    out, pos, done = [], 0, []
    for m in re.finditer(r'timing \(\) \{\s*related_pin : "%s";' % re.escape(a.related), text):
        start = m.start()
        depth, i = 0, text.index('{', start)
        while True:
            if text[i] == '{':
                depth += 1
            elif text[i] == '}':
                depth -= 1
                if depth == 0:
                    break
            i += 1
        group = text[start:i + 1]
        for t in tables:
            g = re.search(r'(%s \(\w+\) \{\s*values \()(.*?)(\);)' % t, group, re.S)
            if not g:
                continue
            vals = re.sub(r'-?\d+\.\d+(?:[eE][-+]?\d+)?', lambda n: '%.4f' % (float(n.group(0)) / 2), g.group(2))
            group = group[:g.start(2)] + vals + group[g.end(2):]
            done.append(t)
        out.append(text[pos:start])
        out.append(group)
        pos = i + 1
    out.append(text[pos:])
    missing = [t for t in tables if t not in done]
    if not done or missing:
        print('lib_delay_halve.py: arc from %s or tables %s not found in %s' % (a.related, missing or tables, a.inp),
              file=sys.stderr)
        return 2
    open(a.out, 'w').write(''.join(out))
    print('halved %s of the arc from %s -> %s' % (', '.join(done), a.related, a.out))
    return 0


if __name__ == '__main__':
    sys.exit(main())
