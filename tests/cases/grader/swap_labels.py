"""Swap two pin labels: the text of one pin becomes the other's and back (a student who
typed A where X belongs and X where A belongs). Pin shapes and wires stay as they are.

    swap_labels.py IN.gds OUT.gds --cell C --labels A,X

Error unless each name labels exactly one text under C.
Expected: LVS fails; the grader says the two labels are swapped ([APS-LVS-011]).
"""
import os
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "damage"))
import damagelib as dl  # noqa: E402


def main():
    import klayout.db as db
    ap = dl.parser(__doc__.split("\n")[1])
    ap.add_argument("--labels", required=True, help="two names, comma-separated")
    a = ap.parse_args()
    names = a.labels.split(",")
    if len(names) != 2 or names[0] == names[1]:
        raise dl.DamageError("--labels needs two different names, e.g. A,X")
    ly, top = dl.load(a.inp, a.cell)
    found = {n: [] for n in names}
    for li in ly.layer_indexes():
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text() and sh.text_string in found:
                found[sh.text_string].append((it.cell_index(), li, sh))
            it.next()
    for n, hits in found.items():
        if len(hits) != 1:
            raise dl.DamageError("label %r is on %d texts under %s (need exactly one)" % (n, len(hits), a.cell))
    swapped = []
    for n, other in (names, names[::-1]):
        ci, li, sh = found[n][0]
        t = db.Text(sh.text)
        t.string = other
        sh.text = t
        info = ly.get_info(li)
        swapped.append({"was": n, "now": other, "layer": "%d/%d" % (info.layer, info.datatype)})
    dl.write(ly, a.out)
    dl.report({"damage": "swap_labels", "cell": a.cell, "swapped": swapped,
               "expected": "LVS mismatch; the labels are named as swapped", "out": a.out})


if __name__ == "__main__":
    dl.main_wrapper(main)
