#!/usr/bin/python3
"""The fair bench (flow/spice/ls_bench.py driver=Driver()) counts what a cell takes from
its driver; the ideal bench does not.

    test_fair_bench.py [--out DIR]

On the up-shifter study's candidate latch_wide (flow/spice/shifter_candidates/), tt:
- the fair bench runs the kit's sg13g2_buf_1 between the source and A: the cell switches,
  its delays (from the source) exceed the ideal bench's, the source's energy is reported and
  the total is VDD + IOVDD + source, and A swings within 0.1 V of 0 and VDD;
- damaged copy: the same cell with 5 kOhm from A to VSS inside it (an input that sinks
  current, as a source-driven input does). The ideal bench's energy stays within 2 % of
  the clean cell's (the ideal source pays, unseen), the fair bench's grows by at least half
  of VDD^2 / 5 kOhm over the half period A is high (the driver pays, counted).
Prints PASS/FAIL lines and 'N passed, N failed'. About 10 s on 2 cores.
"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.dont_write_bytecode = True
REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..'))
sys.path.insert(0, REPO)
from flow.spice import ls_bench  # noqa: E402

CAND = os.path.join(REPO, 'flow', 'spice', 'shifter_candidates', 'latch_wide.spice')
R_LEAK = 5e3


def e_cycle(r):
    return r['E_rise_total_J'] + r['E_fall_total_J']


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--out', default=os.path.join(REPO, 'build', 'integration', 'fair_bench'))
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    damaged = os.path.join(a.out, 'latch_wide_leaky.spice')
    with open(CAND) as f, open(damaged, 'w') as g:
        for line in f:
            if line.lower().startswith('.ends'):
                g.write('RLEAK A VSS %g\n' % R_LEAK)
            g.write(line)
    runs = {(n, b): (net, b) for n, net in (('clean', CAND), ('leaky', damaged)) for b in ('ideal', 'fair')}
    with ThreadPoolExecutor(2) as ex:
        fut = {k: ex.submit(ls_bench.run_bench, net, 'latch_wide', 'tt', build_dir=a.out, tag='%s_%s' % k,
                            driver=ls_bench.Driver() if b == 'fair' else None) for k, (net, b) in runs.items()}
        r = {k: f.result() for k, f in fut.items()}
    ci, cf, li, lf = r[('clean', 'ideal')], r[('clean', 'fair')], r[('leaky', 'ideal')], r[('leaky', 'fair')]
    vdd = cf['VDD']
    results = []

    def check(name, ok, why):
        results.append(ok)
        print('%s %s%s' % ('PASS' if ok else 'FAIL', name, '' if ok else ': ' + why))

    check('fair bench: the cell switches through the driver', cf['functional'], str(cf.get('vx_tran')))
    check('fair bench: delays from the source exceed the ideal bench\'s',
          cf['functional'] and ci['functional'] and cf['tpd_rise_s'] > ci['tpd_rise_s'] and cf['tpd_fall_s'] > ci['tpd_fall_s'],
          'fair %s/%s ideal %s/%s' % (cf['tpd_rise_s'], cf['tpd_fall_s'], ci['tpd_rise_s'], ci['tpd_fall_s']))
    parts = [cf['E_%s_%s_J' % (e, s)] for e in ('rise', 'fall') for s in ('VDD', 'IOVDD', 'IN')]
    check('fair bench: total = VDD + IOVDD + source, the source\'s energy reported',
          None not in parts and abs(sum(parts) - e_cycle(cf)) < 1e-18 and cf['E_rise_IN_J'] > 0, str(parts))
    check('fair bench: A swings within 0.1 V of 0 and VDD',
          cf['a_min_V'] is not None and -0.1 <= cf['a_min_V'] and cf['a_max_V'] <= vdd + 0.1,
          '%s .. %s' % (cf['a_min_V'], cf['a_max_V']))
    check('damaged (5 kOhm A-VSS): the ideal bench does not see it (energy within 2 %)',
          abs(e_cycle(li) - e_cycle(ci)) <= 0.02 * e_cycle(ci), '%g vs %g J' % (e_cycle(li), e_cycle(ci)))
    need = 0.5 * vdd ** 2 / R_LEAK * ci['period_s'] / 2
    check('damaged: the fair bench counts it (energy up by at least %.0f fJ)' % (need * 1e15),
          e_cycle(lf) - e_cycle(cf) >= need, 'up by %.0f fJ' % ((e_cycle(lf) - e_cycle(cf)) * 1e15))
    print('%d passed, %d failed' % (sum(results), len(results) - sum(results)))
    return 0 if all(results) else 1


if __name__ == '__main__':
    sys.exit(main())
