"""The grading policy of grading.json applied to measured metrics.

  stage_points: points for each stage passed (drc, lvs, extraction, simulation; a
                current-mode lab: drc, lvs, extraction, swing, dc, restore, delay_power)
  metrics: (optional; a current-mode lab has none) one entry per graded measurement, at a corner:
    better "lower":  ratio = max(student, floor) / max(reference, floor); full points up
                     to full_at_ratio, none from zero_at_ratio, linear between
                     (floor, optional, keeps pA leakage noise from deciding a grade)
    better "closer": error = |student - target|; full points up to full_within, none
                     from zero_at, linear between (duty cycle: target 0.5); with
                     "relative_to_reference": true the error counted is how much further
                     from the target than the reference the student is (labs whose
                     reference is itself off 50 % by design)
Metric points are only given when the simulation stage passed (a cell that does not
work, or has a thin-oxide device on the 3.3 V side, earns none for its speed)."""
from measure.metrics import ratio  # noqa: F401  (scoring.ratio as before)

# What the report shows, in order: key, words, unit, scale
DISPLAY = (
    ("tpd_rise_s", "delay A->X, rising X (50 %)", "ps", 1e12),
    ("tpd_fall_s", "delay A->X, falling X (50 %)", "ps", 1e12),
    ("tr_out_s", "X rise time 10-90 %", "ps", 1e12),
    ("tf_out_s", "X fall time 90-10 %", "ps", 1e12),
    ("duty_out", "X duty cycle (input 50 %)", "%", 100.0),
    ("E_rise_total_J", "energy per rising X, both supplies", "fJ", 1e15),
    ("E_rise_VDD_J", "  of which from VDD", "fJ", 1e15),
    ("E_rise_IOVDD_J", "  of which from IOVDD", "fJ", 1e15),
    ("E_fall_total_J", "energy per falling X, both supplies", "fJ", 1e15),
    ("E_fall_VDD_J", "  of which from VDD", "fJ", 1e15),
    ("E_fall_IOVDD_J", "  of which from IOVDD", "fJ", 1e15),
    ("I_static_VDD_A_lo", "static current from VDD, A=0", "pA", 1e12),
    ("I_static_VDD_A_hi", "static current from VDD, A=1", "pA", 1e12),
    ("I_static_IOVDD_A_lo", "static current from IOVDD, A=0", "pA", 1e12),
    ("I_static_IOVDD_A_hi", "static current from IOVDD, A=1", "pA", 1e12),
    ("rails_ok", "X reaches both rails", "", None),
    ("area_um2", "cell area (outline: prBoundary, else extent)", "um2", 1.0),
)


def _lin(x, full, zero):
    if x <= full:
        return 1.0
    if x >= zero:
        return 0.0
    return (zero - x) / (zero - full)


def score_metric(rule, s, r):
    """(score 0..1, the number the rule looked at, words)."""
    if s is None:
        return 0.0, None, "not measured"
    if rule["better"] == "lower":
        if r is None:
            return 0.0, None, "reference not measured"
        floor = float(rule.get("floor", 0.0))
        den = max(r, floor)
        if den <= 0:
            return 0.0, None, "reference value not positive"
        x = max(s, floor) / den
        return _lin(x, rule["full_at_ratio"], rule["zero_at_ratio"]), x, \
            "ratio %.3f (full <= %.2f, none >= %.2f%s)" % (x, rule["full_at_ratio"], rule["zero_at_ratio"],
                                                         ", values below %.3g counted as %.3g" % (floor, floor)
                                                         if floor else "")
    err = abs(s - rule["target"])
    if rule.get("relative_to_reference"):
        if r is None:
            return 0.0, None, "reference not measured"
        ref_err = abs(r - rule["target"])
        x = max(0.0, err - ref_err)
        return _lin(x, rule["full_within"], rule["zero_at"]), x, \
            "off target %.4g by %.4g, the reference by %.4g: %.4g further off (full <= %.3g, none >= %.3g)" % (
                rule["target"], err, ref_err, x, rule["full_within"], rule["zero_at"])
    return _lin(err, rule["full_within"], rule["zero_at"]), err, \
        "off target %.4g by %.4g (full <= %.3g, none >= %.3g)" % (rule["target"], err, rule["full_within"],
                                                                 rule["zero_at"])


def compare(student, reference, kit, corners):
    """Rows of the comparison table: every displayed metric at every corner."""
    rows = []
    for corner in corners:
        sm = (student or {}).get(corner) or {}
        rm = (reference or {}).get(corner) or {}
        km = (kit or {}).get(corner) or {}
        for key, words, unit, scale in DISPLAY:
            rows.append({"corner": corner, "metric": key, "words": words, "unit": unit, "scale": scale,
                         "student": sm.get(key), "reference": rm.get(key), "kit": km.get(key),
                         "ratio_to_reference": ratio(sm.get(key), rm.get(key))})
    return rows


def compare_lab(lab, student, reference, kit):
    """The comparison table of the lab's kind: a level shifter's DISPLAY metrics beside the
    reference's and the kit cell's; a current-mode lab's bench numbers per corner and tail
    current beside the reference's (stages/current_mode.DISPLAY; no kit cell)."""
    if lab.kind == "current_mode":
        from .stages import current_mode
        return current_mode.compare(student, reference, lab.bench["corners"], lab.bench["iss_A"])
    return compare(student, reference, kit, lab.bench["corners"])


def grade(policy, stages, student, reference):
    """stages: {name: status}. Returns the grade dict."""
    sp = policy["stage_points"]
    breakdown, points, maxp = [], 0.0, 0.0
    for name, pts in sp.items():
        got = pts if stages.get(name) == "pass" else 0.0
        breakdown.append({"item": "stage " + name, "max": pts, "points": round(got, 2),
                          "why": stages.get(name, "not run")})
        points += got
        maxp += pts
    sim_ok = stages.get("simulation") == "pass"
    for rule in policy.get("metrics", []):
        c, k = rule["corner"], rule["metric"]
        s = ((student or {}).get(c) or {}).get(k)
        r = ((reference or {}).get(c) or {}).get(k)
        sc, x, why = score_metric(rule, s, r)
        if not sim_ok:
            sc, why = 0.0, "simulation stage did not pass: " + why
        got = rule["weight"] * sc
        breakdown.append({"item": "%s %s" % (c, k), "max": rule["weight"], "points": round(got, 2),
                          "score": round(sc, 4), "looked_at": x, "why": why})
        points += got
        maxp += rule["weight"]
    points = round(points, 2)
    return {"points": points, "max_points": round(maxp, 2),
            "percent": round(100.0 * points / maxp, 1) if maxp else 0.0,
            "full_marks": abs(points - maxp) < 1e-9, "breakdown": breakdown}
