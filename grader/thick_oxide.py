"""Named check "thick_oxide_on_3v3_side": every transistor that sees more than a
thin-oxide device may take must be thick-oxide (sg13_hv_*).

It does not trust LVS for this: a layout drawn with a thin-oxide device AND a schematic
that says so would match. Instead it reads the devices of the extracted netlist and the
voltages on their terminals over the whole transient bench (both input states, both
edges, settled levels) and flags any device of a thin-oxide model (sg13_lv_*: 1.2 V
devices) where the voltage on any terminal pair (|Vgs|, |Vgd|, |Vgb|, |Vds|, |Vdb|,
|Vsb|) exceeds rated_V * margin (1.2 V * 1.1 = 1.32 V for lab 1, data in grading.json).

The measurement is flow/spice/stress.py's, the same module that checks the library's row
cells; this module adds the lab's limit (its grading.json, thin models only: a thick
device is reported, never judged here), the words for the student and where a device's
node lies in the layout."""
from flow.spice import stress

from .stages.extraction import node_location_um


def parse_devices(netlist, cell, models):
    """MOS devices of the subckt `cell` (stress.parse_devices), each marked thin when its
    model is one of `models`; [] when the netlist has no such subckt."""
    try:
        out = stress.parse_devices(netlist, cell)
    except stress.StressError:
        return []
    for d in out:
        d["thin"] = d["model"] in models
    return out


def vectors(devices, port_map):
    """Every terminal node's ngspice vector, once each."""
    return stress.save_vectors(devices)(port_map)


def evaluate(devices, waves, port_map, limit, corner):
    """waves: {'time': [...], vector: [...]} of the transient at `corner`. Returns
    (rows, violations): a row per device, violations the thin ones over `limit`."""
    rec = stress.Record("the %s transient" % corner, "tran", dict(waves, **{stress.SCALE: waves["time"]}),
                        port_map)
    lim = {d["model"]: limit for d in devices if d["thin"]}
    rows, viol = stress.evaluate(devices, [rec], lim)
    by_name = {d["name"]: d for d in devices}
    for row in rows:
        d = by_name[row["device"]]
        row["thin_oxide"] = d["thin"]
        row["at_s"] = row["worst_scale"]
        loc = node_location_um(d["d"]) or node_location_um(d["s"]) or node_location_um(d["g"])
        if loc:
            row["near_um"] = loc
    return rows, [r for r in rows if r["thin_oxide"] and r["over"]]


def describe(row, limit, rated, margin):
    where = (" (a terminal node near (%.2f, %.2f) um)" % tuple(row["near_um"])) if row.get("near_um") else ""
    return ("transistor %s is thin-oxide (%s, W=%s, L=%s)%s and sees |%s| up to %.2f V (%s), above the "
            "thin-oxide limit %.2f V (%.1f V x %.2f): a device on the 3.3 V side must be thick-oxide "
            "(sg13_hv_*, ThickGateOx drawn over its gate)"
            % (row["device"], row["model"], row["W"], row["L"], where, row["worst"], row["worst_V"],
               row["worst_at"], limit, rated, margin))
