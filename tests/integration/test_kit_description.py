#!/usr/bin/python3
"""flow/kit.py: the one description of the kit, written by the C++ core.

Checks: the description names the kit where the core looks ($PDK_ROOT) and the
rule file the generator reads; its layers agree with an independent reading of
the kit's sg13g2.lyp (XML) for every layer; a bare name is the drawing purpose;
an unknown layer is an error naming it; another $PDK_ROOT is honoured (the
description is written again, the core then fails on a kit that is not there
and says so); a missing builder is a clear error.
Prints 'N passed, N failed'.
"""
import os
import sys
import tempfile
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from flow import kit  # noqa: E402


def lyp_layers(path):
    out = {}
    for p in ET.parse(path).getroot().iter("properties"):
        name, src = p.findtext("name"), p.findtext("source")
        if name and src and "/" in src:
            l, d = src.split("@")[0].split("/")
            out[name] = (int(l), int(d))
    return out


def main():
    results = []

    def check(name, ok, detail=""):
        results.append((name, bool(ok), detail))

    tmp = tempfile.mkdtemp(prefix="apstep_kit_")
    os.environ["APSTEP_KIT_JSON"] = os.path.join(tmp, "kit.json")
    d = kit.description()
    check("the description names the kit where the core looks", os.path.normpath(d["kit_root"]) == os.path.normpath(kit.expected_root()), d["kit_root"])
    check("it names the rule file the generator reads", d["rules_file"].endswith("sg13g2_tech_default.json") and os.path.exists(d["rules_file"]), d["rules_file"])
    ref = lyp_layers(kit.layers_file())
    diff = {n: (ref[n], tuple(d["layers"].get(n, ()))) for n in ref if tuple(d["layers"].get(n, ())) != ref[n]}
    check("every layer agrees with the kit's sg13g2.lyp (%d layers)" % len(ref), ref and not diff, list(diff.items())[:5])
    check("a bare name is the drawing purpose (Metal1 -> 8/0)", kit.layer("Metal1") == ref["Metal1.drawing"], kit.layer("Metal1"))
    try:
        kit.layer("NoSuchLayer")
        check("an unknown layer is an error", False, "no error")
    except kit.KitError as e:
        check("an unknown layer is an error naming it", "NoSuchLayer" in str(e), str(e))
    # Another PDK_ROOT: the description is written again; the core refuses a kit that is not there.
    old = os.environ.get("PDK_ROOT")
    os.environ["PDK_ROOT"] = os.path.join(tmp, "no_kit_here")
    try:
        kit.description()
        check("another PDK_ROOT is honoured", False, "an old description was used")
    except kit.KitError as e:
        check("another PDK_ROOT is honoured (the core says the kit is missing)", "no_kit_here" in str(e), str(e))
    finally:
        if old is None:
            del os.environ["PDK_ROOT"]
        else:
            os.environ["PDK_ROOT"] = old
    os.environ["APSTEP_BUILDER"] = os.path.join(tmp, "no_builder")
    os.environ["APSTEP_KIT_JSON"] = os.path.join(tmp, "other.json")
    try:
        kit.description()
        check("a missing builder is an error", False, "no error")
    except kit.KitError as e:
        check("a missing builder is an error that says `make tools`", "make tools" in str(e), str(e))
    for name, ok, detail in results:
        print("%s  %s%s" % ("PASS" if ok else "FAIL", name, "" if ok else "\n      %s" % (detail,)))
    passed = sum(1 for r in results if r[1])
    print("%d passed, %d failed" % (passed, len(results) - passed))
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
