"""Named check "thick_oxide_on_3v3_side": every transistor that sees more than a
thin-oxide device may take must be thick-oxide (sg13_hv_*).

It does not trust LVS for this: a layout drawn with a thin-oxide device AND a schematic
that says so would match. Instead it reads the devices of the extracted netlist and the
voltages on their terminals over the whole transient bench (both input states, both
edges, settled levels) and flags any device of a thin-oxide model (sg13_lv_*: 1.2 V
devices) where |Vgs|, |Vgd| or |Vds| exceeds rated_V * margin (1.2 V * 1.1 = 1.32 V
for lab 1, data in grading.json)."""
import re

from .stages.extraction import node_location_um

GROUND = ("0", "gnd", "gnd!")


def parse_devices(netlist, cell, models):
    """MOS devices (X lines, d g s b model) of the subckt `cell` in a Magic netlist."""
    from flow.spice.ls_bench import read_logical_lines
    out, inside = [], False
    for line in read_logical_lines(netlist):
        t = line.split()
        key = t[0].lower()
        if key == ".subckt":
            inside = len(t) > 1 and t[1].lower() == cell.lower()
            continue
        if key.startswith(".ends"):
            inside = False
            continue
        if not inside or key[0] != "x" or len(t) < 6:
            continue
        model = t[5]
        if not re.match(r"sg13_(lv|hv)_(n|p)mos$", model):
            continue
        params = dict(x.split("=", 1) for x in t[6:] if "=" in x)
        out.append({"name": t[0], "model": model, "d": t[1], "g": t[2], "s": t[3], "b": t[4],
                    "w": params.get("w"), "l": params.get("l"), "thin": model in models})
    return out


def vector_for(node, port_map):
    """ngspice vector of a DUT node: bench node for ports, xdut.<node> inside."""
    low = node.lower()
    if low in port_map:
        return port_map[low]
    if low in GROUND:
        return None
    return "xdut." + low


def evaluate(devices, waves, port_map, limit):
    """waves: {'time': [...], vector: [...]}. Returns the check dict."""
    time = waves["time"]
    zero = [0.0] * len(time)

    def v(node):
        vec = vector_for(node, port_map)
        return zero if vec is None else waves[vec]
    rows, viol = [], []
    for d in devices:
        vd, vg, vs = v(d["d"]), v(d["g"]), v(d["s"])
        worst = {}
        for name, a, b in (("Vgs", vg, vs), ("Vgd", vg, vd), ("Vds", vd, vs)):
            k = max(range(len(time)), key=lambda i: abs(a[i] - b[i]))
            worst[name] = (abs(a[k] - b[k]), time[k])
        peak = max(worst, key=lambda n: worst[n][0])
        row = {"device": d["name"], "model": d["model"], "W": d["w"], "L": d["l"],
               "thin_oxide": d["thin"],
               "max_abs_V": {n: round(x[0], 4) for n, x in worst.items()},
               "worst": peak, "worst_V": round(worst[peak][0], 4), "at_s": worst[peak][1],
               "nodes": {"d": d["d"], "g": d["g"], "s": d["s"], "b": d["b"]}}
        loc = node_location_um(d["d"]) or node_location_um(d["s"]) or node_location_um(d["g"])
        if loc:
            row["near_um"] = loc
        rows.append(row)
        if d["thin"] and worst[peak][0] > limit:
            viol.append(row)
    return rows, viol


def describe(row, limit, rated, margin):
    where = (" (a terminal node near (%.2f, %.2f) um)" % tuple(row["near_um"])) if row.get("near_um") else ""
    return ("transistor %s is thin-oxide (%s, W=%s, L=%s)%s and sees |%s| up to %.2f V, above the "
            "thin-oxide limit %.2f V (%.1f V x %.2f): a device on the 3.3 V side must be thick-oxide "
            "(sg13_hv_*, ThickGateOx drawn over its gate)"
            % (row["device"], row["model"], row["W"], row["L"], where, row["worst"], row["worst_V"],
               limit, rated, margin))
