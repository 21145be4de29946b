#!/usr/bin/python3
"""Drop a named pin label.

    label_remove.py IN.gds OUT.gds --cell C --label NAME [--layer L/D] [--ignore-case]

Deletes every text whose string is NAME (exact; --ignore-case to fold case) on any
layer, or only on --layer, anywhere under C. Error if there is none (the labels found
are listed). Expected: the kit's LVS (strict port mode) reports the pin missing.
"""
import os
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import damagelib as dl  # noqa: E402


def main():
    ap = dl.parser(__doc__.split("\n")[1])
    ap.add_argument("--label", required=True)
    ap.add_argument("--layer")
    ap.add_argument("--ignore-case", action="store_true")
    a = ap.parse_args()
    ly, top = dl.load(a.inp, a.cell)
    want = a.label.lower() if a.ignore_case else a.label
    lis = [dl.layer_index(ly, dl.parse_layer(a.layer))] if a.layer else list(ly.layer_indexes())
    victims, seen = [], set()
    for li in lis:
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                s = sh.text_string
                seen.add(s)
                if (s.lower() if a.ignore_case else s) == want:
                    info = ly.get_info(li)
                    p = sh.text.transformed(it.trans()).trans.disp
                    victims.append((it.cell_index(), li, sh, "%d/%d" % (info.layer, info.datatype),
                                    [round(p.x * ly.dbu, 4), round(p.y * ly.dbu, 4)]))
            it.next()
    if not victims:
        raise dl.DamageError("no label %r in %s%s; labels found: %s"
                             % (a.label, a.cell, " on " + a.layer if a.layer else "",
                                ", ".join(sorted(seen)) or "none"))
    out = []
    for ci, li, sh, lname, pos in victims:
        ly.cell(ci).shapes(li).erase(sh)
        out.append({"cell": ly.cell(ci).name, "layer": lname, "at_um": pos})
    dl.write(ly, a.out)
    dl.report({"damage": "label_remove", "cell": a.cell, "label": a.label, "removed": out,
               "expected": "LVS mismatch (pin missing)", "out": a.out})


if __name__ == "__main__":
    dl.main_wrapper(main)
