#!/bin/bash
# Benchmark of the auto-grader (not a test: it asserts nothing, it measures).
#   bench/grade_bench.sh [JOBS]        (default JOBS = the cores this shell may use)
# 1. one submission (a copy of the lab 1 reference), reference and kit cell cached;
# 2. a batch of 20 (16 copies of the reference under other names, 2 that fail DRC,
#    2 that fail LVS) graded with -j JOBS.
# Writes build/bench/grader/report.md (and prints it). Everything under build/.
set -euo pipefail
cd "$(dirname "$0")/.."
PY=/usr/bin/python3
LAB=lab1_cross_coupled
CELL=apstep_ls_cc6t
JOBS=${1:-$($PY -c 'import os; print(len(os.sched_getaffinity(0)))')}
B=build/bench/grader
rm -rf "$B"; mkdir -p "$B/in20"

# warm-up: reference built and measured, kit cell measured (cached under build/grader/cache)
t0=$(date +%s.%N)
./apstep grade --kit "$LAB" --out "$B/kit" --quiet > "$B/kit.txt"
t_prep="$t0:$(date +%s.%N)"
REF=build/gds/$CELL.gds

cp "$REF" "$B/single.gds"
t0=$(date +%s.%N)
./apstep grade "$LAB" "$B/single.gds" --out "$B/single" --quiet || true
t_single="$t0:$(date +%s.%N)"

for i in $(seq -w 1 16); do cp "$REF" "$B/in20/student$i.gds"; done
D=tests/cases/damage
$PY $D/spacing_cut.py "$REF" "$B/in20/student17.gds" --cell $CELL > /dev/null
$PY $D/remove_layer_over_device.py "$REF" "$B/in20/student18.gds" --cell $CELL --near 41,12 > /dev/null
$PY $D/remove_contact.py "$REF" "$B/in20/student19.gds" --cell $CELL > /dev/null
$PY $D/label_remove.py "$REF" "$B/in20/student20.gds" --cell $CELL --label X > /dev/null
t0=$(date +%s.%N)
./apstep grade "$LAB" "$B/in20" -j "$JOBS" --out "$B/out20" --csv "$B/grades20.csv" 2> "$B/batch.log" || true
t_batch="$t0:$(date +%s.%N)"

$PY - "$B" "$JOBS" "$t_prep" "$t_single" "$t_batch" <<'PYEOF'
import csv, json, os, platform, sys
span = lambda s: float(s.split(":")[1]) - float(s.split(":")[0])  # noqa: E731
b, jobs, t_prep, t_single, t_batch = sys.argv[1], int(sys.argv[2]), *map(span, sys.argv[3:6])
g = json.load(open(os.path.join(b, "single", "grade.json")))
rows = list(csv.DictReader(open(os.path.join(b, "grades20.csv"))))
per = {}
for r in rows:
    gj = json.load(open(os.path.join(os.path.dirname(r["report"]), "grade.json")))  # the student's folder
    for k, v in gj["timing_s"].items():
        per.setdefault(k.split(" (")[0], []).append(v)
L = ["# Grader benchmark", "",
     "machine: %s, %d cores usable, batch -j %d" % (platform.node(), len(os.sched_getaffinity(0)), jobs), "",
     "warm-up (reference built/measured and kit cell measured, or cache hits): %.1f s" % t_prep, "",
     "## One submission (reference copy, caches warm): %.1f s wall" % t_single, "",
     "| stage | seconds |", "|---|---:|"]
L += ["| %s | %.2f |" % (k, v) for k, v in g["timing_s"].items()]
L += ["", "## Batch of 20 (16 pass, 2 fail DRC, 2 fail LVS): %.1f s wall, %.1f s per submission, "
      "%.1f submissions/minute" % (t_batch, t_batch / len(rows), 60 * len(rows) / t_batch), "",
      "| stage | mean s | max s | n |", "|---|---:|---:|---:|"]
L += ["| %s | %.2f | %.2f | %d |" % (k, sum(v) / len(v), max(v), len(v)) for k, v in per.items()]
L += ["", "statuses: " + ", ".join("%s %d" % (s, sum(1 for r in rows if r["status"] == s))
                                   for s in ("pass", "fail", "error"))]
open(os.path.join(b, "report.md"), "w").write("\n".join(L) + "\n")
print("\n".join(L))
PYEOF
