#!/usr/bin/python3
"""flow/ faults are exceptions with stable codes (flow/errors.py), never SystemExit: a
library call raises FlowError with its code; the script's main() turns it into exit 2
and the coded message. Each case feeds the fault it names.
Prints 'N passed, N failed'.
"""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
from flow.errors import FlowError  # noqa: E402
from flow.spice import compare_netlists  # noqa: E402
from flow.spice import ls_bench  # noqa: E402


def main():
    results = []
    tmp = tempfile.mkdtemp(prefix="apstep_flowerr_")
    net = os.path.join(tmp, "cell.spice")
    with open(net, "w") as f:
        f.write(".subckt cell A X VDD IOVDD VSS EXTRA\n.ends\n")

    def expect(name, call, code):
        try:
            call()
            results.append((name, False, "no fault raised"))
        except SystemExit as e:
            results.append((name, False, "SystemExit instead of FlowError: %s" % e))
        except FlowError as e:
            results.append((name, e.code == code and code in str(e), "%s: %s" % (e.code, e)))

    expect("ls_bench: unknown corner -> APS-BENCH-005", lambda: ls_bench.run_bench(net, "cell", corner="xx"), "APS-BENCH-005")
    expect("ls_bench: no such subckt -> APS-BENCH-001", lambda: ls_bench.subckt_ports(net, "other"), "APS-BENCH-001")
    expect("ls_bench: a port with no role -> APS-BENCH-002",
           lambda: ls_bench.map_ports(ls_bench.subckt_ports(net, "cell")[1], {r: r for r in ls_bench.ROLES}, {}),
           "APS-BENCH-002")
    expect("ls_bench: a driver the kit's stdcell netlist lacks -> APS-BENCH-006",
           lambda: ls_bench.Driver("no_such_cell").cut(tmp), "APS-BENCH-006")
    expect("ls_bench: a driver on a down shifter's input -> APS-BENCH-006",
           lambda: ls_bench.run_bench(net, "cell", shift="down", driver=ls_bench.Driver()), "APS-BENCH-006")
    expect("compare_netlists: no such subckt -> APS-NET-002", lambda: compare_netlists.compare(net, net, "other"), "APS-NET-002")
    for codes in (ls_bench.CODES, compare_netlists.CODES):
        results.append(("every code is listed once with its meaning (%s)" % ", ".join(sorted(codes)),
                        all(k.startswith("APS-") and v for k, v in codes.items()), codes))
    p = subprocess.run([sys.executable, "-m", "flow.spice.ls_bench", net, "--subckt", "other"],
                       capture_output=True, text=True, cwd=ROOT)
    results.append(("the script exits 2 with the coded message", p.returncode == 2 and "APS-BENCH-001" in p.stderr,
                     "rc %d: %s" % (p.returncode, p.stderr[-300:])))
    p = subprocess.run([sys.executable, "-m", "flow.klayout.kit_levelup", "--out-dir",
                        os.path.join(tmp, "kit"), "--cell", "no_such_cell"], capture_output=True, text=True, cwd=ROOT)
    results.append(("kit_levelup.py: a cell the kit lacks exits 2 with APS-KIT-001",
                    p.returncode == 2 and "APS-KIT-001" in p.stderr and "Traceback" not in p.stderr,
                    "rc %d: %s" % (p.returncode, p.stderr[-300:])))
    for name, ok, detail in results:
        print("%s  %s%s" % ("PASS" if ok else "FAIL", name, "" if ok else "\n      %s" % (detail,)))
    passed = sum(1 for r in results if r[1])
    print("%d passed, %d failed" % (passed, len(results) - passed))
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
