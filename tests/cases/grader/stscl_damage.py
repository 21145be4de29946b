#!/usr/bin/python3
"""Damaged sources of lab 7's STSCL buffer (apstep_stscl_buf), made from the reference
source's text, for the must-fail tests (integration.stscl.damage.*, integration.stscl.grader.*).

    stscl_damage.py CASE IN.symlay OUT.symlay [--cdl IN.cdl OUT.cdl]

bulk_vdd  load MP2's bulk on VDD instead of its drain X: its device line (b=X -> b=VDD),
          its tap TX and its NWell NWX on VDD (the well then needs no VDD band of its
          own: band=none). With --cdl, the CDL is damaged the same way (MP2's bulk X ->
          VDD), so the kit's LVS matches it and the bench has to catch the fault.
no_tail   the tail removed: the chain TC and its devices MNT1..6 deleted (the pair's
          common source TAIL then reaches nothing). No CDL damage.

Exit 2 when a recipe no longer changes the text (the source was edited: fix the recipe).
"""
import argparse
import re
import sys


class DamageError(Exception):
    pass


def damage_symlay(case, text):
    if case == "bulk_vdd":
        new = text.replace("d=X b=X", "d=X b=VDD")
        new = re.sub(r"(tap\s+TX\s+ntap at \d+ \d+ contacts=\d+) net=X\b", r"\1 net=VDD", new)
        new = re.sub(r"well\s+NWX nwell net=X cover MP2 TX", "well NWX nwell net=VDD cover MP2 TX band=none", new)
        changed = new.count("b=VDD") > text.count("b=VDD") and "net=VDD cover MP2 TX" in new and \
            re.search(r"tap\s+TX\s+ntap .* net=VDD", new)
    elif case == "no_tail":
        new = "\n".join(ln for ln in text.splitlines()
                        if not re.match(r"\s*(chain\s+TC|device\s+MNT\d)", ln)) + "\n"
        changed = new != text and not re.search(r"^\s*device\s+MNT", new, re.M)
    else:
        raise DamageError("unknown case %r (bulk_vdd, no_tail)" % case)
    if not changed:
        raise DamageError("the %s damage did not change the source as meant (source edited?)" % case)
    return new


def damage_cdl(case, text):
    if case != "bulk_vdd":
        raise DamageError("no CDL damage for %s" % case)
    new, n = re.subn(r"(?im)^(MP2\s+X\s+VBP\s+VDD\s+)X(\s)", r"\1VDD\2", text)
    if n != 1:
        raise DamageError("the CDL line of MP2 (MP2 X VBP VDD X ...) was not found once (found %d)" % n)
    return new


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("case", choices=("bulk_vdd", "no_tail"))
    ap.add_argument("inp")
    ap.add_argument("out")
    ap.add_argument("--cdl", nargs=2, metavar=("IN", "OUT"))
    a = ap.parse_args()
    try:
        with open(a.inp) as f:
            new = damage_symlay(a.case, f.read())
        with open(a.out, "w") as f:
            f.write(new)
        if a.cdl:
            with open(a.cdl[0]) as f:
                c = damage_cdl(a.case, f.read())
            with open(a.cdl[1], "w") as f:
                f.write(c)
    except (DamageError, OSError) as e:
        print("stscl_damage.py: %s" % e, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
