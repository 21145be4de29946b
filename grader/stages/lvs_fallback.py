"""When the kit's KLayout comparison crashes (seen: KLayout 0.30.8 asserts in
dbNetlistCompareUtils.h on a layout whose cross-coupled PMOS gates were swapped), the
kit has already written the extracted layout netlist (<stem>_extracted.cir). We then
compare that netlist with the schematic ourselves, device by device, using the reader of
flow/spice/compare_netlists.py (parallel fingers merged the way the kit's LVS does), and
say which devices differ. This never turns a crash into a pass: if our comparison finds
the netlists equal, the grader reports a tool error instead."""
import itertools

from .. import paths  # noqa: F401

TERM = {"g": "gate", "b": "bulk"}


def _clean(n):
    return n.replace("\\", "")


def _load(path, cell):
    from flow.spice import compare_netlists as cn
    c = cn.read_cell(path, cell)
    devs, others = cn.devices(c)
    for d in devs:
        for k in "dgsb":
            d[k] = _clean(d[k])
    return c, cn.combine(devs, 1e-6), others


def _sig(d, ren):
    r = lambda n: ren.get(n, n.lower())  # noqa: E731
    return (d["model"], r(d["g"]), r(d["b"]), tuple(sorted((r(d["s"]), r(d["d"])))),
            round(d["w"] * 1e12), round(d["l"] * 1e12))


def compare(schematic, extracted, cell):
    sc, sd, _ = _load(schematic, cell)
    lc, ld, _ = _load(extracted, cell)
    ports = {p.lower() for p in sc["ports"]}
    s_int = sorted({d[k].lower() for d in sd for k in "dgsb"} - ports)
    l_int = sorted({d[k] for d in ld for k in "dgsb" if d[k].lower() not in ports})
    from collections import Counter
    ref = Counter(_sig(d, {}) for d in sd)
    best = None
    cands = [dict()]
    if 0 < len(l_int) <= 7:
        pool = s_int + ["?%d" % i for i in range(max(0, len(l_int) - len(s_int)))]
        cands = [dict(zip(l_int, perm)) for perm in itertools.permutations(pool, len(l_int))]
    for ren in cands:
        got = Counter(_sig(d, ren) for d in ld)
        miss, extra = ref - got, got - ref
        n = sum(miss.values()) + sum(extra.values())
        if best is None or n < best[0]:
            best = (n, ren, miss, extra)
        if n == 0:
            break
    n, ren, miss, extra = best
    msgs = []
    port_diff = ports ^ {p.lower() for p in lc["ports"]}
    if port_diff:
        msgs.append("pins differ between schematic and layout: %s" % ", ".join(sorted(port_diff)))
    lay_left = [d for d in ld if extra[_sig(d, ren)] > 0]
    used = set()
    for sdv in sd:
        s = _sig(sdv, {})
        if miss[s] <= 0:
            continue
        miss[s] -= 1
        # the layout device of the same kind and size that is not accounted for
        partner = None
        for i, ldv in enumerate(lay_left):
            if i in used:
                continue
            if ldv["model"] == sdv["model"] and abs(ldv["w"] - sdv["w"]) < 1e-12 and abs(ldv["l"] - sdv["l"]) < 1e-12:
                partner = i
                break
        what = "%s (%s, W=%.3g um, L=%.3g um)" % (sdv["name"], sdv["model"], sdv["w"] * 1e6, sdv["l"] * 1e6)
        want = "gate %s, source/drain %s, bulk %s" % (sdv["g"], "/".join(sorted((sdv["s"], sdv["d"]))), sdv["b"])
        if partner is None:
            msgs.append("schematic device %s has no layout device of the same type and size (should have %s)"
                        % (what, want))
            continue
        used.add(partner)
        ldv = lay_left[partner]
        nm = lambda x: ren.get(x, x).upper() if not ren.get(x, "").startswith("?") else x  # noqa: E731
        got = "gate %s, source/drain %s, bulk %s" % (nm(ldv["g"]), "/".join(sorted((nm(ldv["s"]), nm(ldv["d"])))),
                                                      nm(ldv["b"]))
        msgs.append("schematic device %s should have %s; the layout device of that type and size has %s"
                    % (what, want, got))
    for i, ldv in enumerate(lay_left):
        if i not in used:
            msgs.append("layout device %s, W=%.3g um, L=%.3g um (gate %s) is not in the schematic"
                        % (ldv["model"], ldv["w"] * 1e6, ldv["l"] * 1e6, ldv["g"]))
    return {"equal": n == 0 and not port_diff, "differences": n, "messages": msgs,
            "net_mapping": {k: v for k, v in ren.items()}}
