"""The metrics every report computes the same way from one bench result (ls_bench.py's
dict) or one layout: energy per cycle, the worse static current, a ratio to a reference,
a cell's areas. The cells report, the studies, reports/labs.md and the grader use these."""
from flow import kit


def e_cycle(m):
    """Energy per cycle: a rising and a falling X, both supplies."""
    a, b = m.get('E_rise_total_J'), m.get('E_fall_total_J')
    return None if a is None or b is None else a + b


def static_worst(m):
    """Total static current (VDD + IOVDD) in the worse input state."""
    vals = []
    for s in ('lo', 'hi'):
        a, b = m.get('I_static_VDD_A_%s' % s), m.get('I_static_IOVDD_A_%s' % s)
        if a is not None and b is not None:
            vals.append(a + b)
    return max(vals) if vals else None


def ratio(s, r):
    """s / r, or None when either is missing, a flag (True/False) or r is 0."""
    if isinstance(s, bool) or isinstance(r, bool) or s is None or r is None or r == 0:
        return None
    return s / r


def outline(gds, cell):
    """The cell's outline in um (its prBoundary box when it draws one, as a row cell and the
    kit's pad-ring cells do; else its extent) and that box's area in um2."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    b = db.DBox()
    pr = kit.description()["layers"].get("prBoundary.boundary")
    li = ly.find_layer(*pr) if pr else None
    if li is not None:
        b = top.dbbox_per_layer(li)
    if b.empty():
        b = top.dbbox()
    return [round(v, 4) for v in (b.left, b.bottom, b.right, b.top)], round(b.width() * b.height(), 4)


def areas(gds, cell):
    """The cell's outline (w, h um; um^2: its prBoundary box where it draws one, a row cell;
    else its extent, a slice's 80 x 18 um or the kit's cell) and its drawn device area
    (merged Activ that carries a gate)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    b = db.DBox(*outline(gds, cell)[0])
    li = {n: ly.find_layer(*kit.layer(n)) for n in ("Activ", "GatPoly")}
    reg = {n: db.Region(top.begin_shapes_rec(i)).merged() if i is not None else db.Region() for n, i in li.items()}
    dev = reg["Activ"].interacting(reg["GatPoly"])
    um2 = ly.dbu * ly.dbu
    return {"extent_um": [round(b.width(), 3), round(b.height(), 3)], "extent_um2": round(b.width() * b.height(), 2),
            "device_um2": round(dev.area() * um2, 2)}


# --------------------------------------------------------------------- report numbers
# How every measured report writes its numbers (None: not measured, 'n/a').
def ps(v):
    """Seconds as whole picoseconds."""
    return 'n/a' if v is None else '%.0f' % (v * 1e12)


def fj(v):
    """Joules as whole femtojoules."""
    return 'n/a' if v is None else '%.0f' % (v * 1e15)


def amps(v):
    """A current in the unit that suits it (pA, nA, uA, mA)."""
    if v is None:
        return 'n/a'
    a = abs(v)
    if a < 1e-9:
        return '%.0f pA' % (v * 1e12)
    if a < 1e-6:
        return '%.1f nA' % (v * 1e9)
    if a < 1e-3:
        return '%.1f uA' % (v * 1e6)
    return '%.2f mA' % (v * 1e3)


def times(v):
    """A ratio as '0.80x'."""
    return 'n/a' if v is None else '%.2fx' % v
