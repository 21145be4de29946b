#!/usr/bin/env python3
"""ls_bench.py - reusable ngspice bench for an SG13G2 up level shifter (1.2 V -> 3.3 V).

Python 3 standard library only.  Given a SPICE netlist, a subckt name and the pin
roles, it writes a deck under build/ (with the kit's .spiceinit copied beside it),
runs `ngspice -b`, and prints / returns the measurements.

Pin order is taken from the netlist's own `.subckt` line (Magic and other extractors
reorder ports); you only say which port plays which role (--pins ROLE=NAME,...).
Roles: A (1.2 V input), X (3.3 V output, non-inverting unless --inverting),
VDD (core supply), IOVDD (I/O supply), VSS (ground).  Ports that are not mapped and
look like a substrate (sub!, SUB, VSUBS, ...) are tied to VSS; any other unmapped
port is an error unless given with --tie NAME=ROLE.

Models: the deck always loads
    .lib <kit>/libs.tech/ngspice/models/cornerMOSlv.lib mos_<corner>
    .lib <kit>/libs.tech/ngspice/models/cornerMOShv.lib mos_<corner>
    .lib <kit>/libs.tech/ngspice/models/cornerRES.lib  res_typ   (ptap1 of extracted netlists)
so schematic netlists, Magic/kpex extracted netlists with parasitic C and the kit's
ptap1 substrate tie all simulate.  Devices must be instantiated as subckts
(X... sg13_lv_nmos ...), as xschem, Magic ext2spice and kpex write them.  A CDL with
M-lines does not simulate (the kit models are subckts).

Conditions (defaults):
    corners  tt: 25 C, VDD 1.20 V, IOVDD 3.30 V   (flow/corners.json: the kit's typ_1p2V_3p3V_25C,
             ss: 125 C, VDD 1.08 V, IOVDD 3.00 V    slow_1p08V_3p0V_125C, fast_1p32V_3p6V_m40C;
             ff: -40 C, VDD 1.32 V, IOVDD 3.60 V    the kit's other corners by their own names)
    load     10 fF from X to ground
    input    ideal voltage source, 0..VDD, 50 % duty square wave, period 20 ns,
             edges 50 ps 10-90 % (linear ramp, i.e. 62.5 ps 0-100 %)
    driver   none (the source drives A).  With driver=Driver(...) (the fair bench,
             --driver): the source drives a real gate on VDD (the kit's sg13g2_buf_1, cut
             at run time out of the kit's stdcell SPICE netlist) and that gate drives A, so
             a cell whose input is a transistor's source (not only a gate) pays for what
             it takes from its driver: the delays are measured from the source's 50 %
             point (the driver's delay included, the same for every cell), the driver's
             supply current is in VDD's energy, and the energy the source delivers to the
             driver's input is counted (E_*_IN_J, added into E_*_total_J).  A's swing
             (a_min / a_max) is reported: the driver's thin devices see it.

Measurements (all from one transient of two input periods after a 5 ns settle, the
second period is measured; plus DC sweeps):
    tpd_rise / tpd_fall   A 50 % of VDD -> X 50 % of IOVDD (X rising / X falling)
    tr_out / tf_out       X 10-90 % rise / 90-10 % fall time
    duty_out              X high time / period (input duty is exactly 50 %)
    E_rise_* / E_fall_*   energy drawn from VDD, IOVDD (and the input source with a
                          driver) and total, integrated over the
                          half period that starts at the input edge causing the output
                          edge (includes the 10 fF load: C*IOVDD^2 per rising X, and
                          the static leakage over the half period, negligible)
    I_static_*            DC operating point supply currents with A=0 and A=VDD
                          (positive = drawn from the supply)
    vx_dc_*               DC output level in both input states (sweep up and down)
    rails_ok              X reaches within --rail-tol (5 %) of 0 and IOVDD in both the
                          DC states and the settled transient
    functional            rails_ok and both delays measured and tpd < period/4

Down shifters (--down, shift='down'): A swings 0..IOVDD and X 0..VDD; the 50 % points,
the 10-90 % levels and the rail check use those swings. The IOVDD source stays in the
deck (its port may be absent from the cell); energies are still per supply source.

Usage:
    ls_bench.py NETLIST --subckt apstep_ls_cc6t --corner tt [--json]
    ls_bench.py NETLIST --subckt sg13g2_LevelUp --pins A=i,X=o,VDD=vdd,IOVDD=iovdd,VSS=vss
As a module: run_bench(netlist, subckt, corner='tt', ...) -> dict
"""

import argparse
import json
import logging
import math
import os
import re
import shutil
import subprocess
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
DEFAULT_BUILD = os.path.join(REPO, 'build', 'spice')

# The faults this bench reports (flow/errors.py): tests assert the codes.
_REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from flow import kit  # noqa: E402
from flow.errors import FlowError  # noqa: E402

log = logging.getLogger('apstep.flow.ls_bench')
CODES = {
    'APS-BENCH-001': 'the netlist has no .subckt of that name',
    'APS-BENCH-002': 'a port of the subckt has no role (give --pins or --tie)',
    'APS-BENCH-003': 'a role is on no port of the subckt',
    'APS-BENCH-004': 'unknown shift (up or down)',
    'APS-BENCH-005': 'unknown corner (not in CORNERS)',
    'APS-BENCH-006': 'the driver cell is not in the kit\'s stdcell SPICE netlist or has other ports',
}


class BenchError(FlowError):
    pass


from flow import kit  # noqa: E402

# The corners, from the one registry (flow/corners.json, read by flow/kit.py): the short
# bench names tt, ss, ff (the kit's typ 25 C 1.20/3.30 V, slow 125 C 1.08/3.00 V, fast
# -40 C 1.32/3.60 V), sf and fs (stress points: sf/fs models at typ conditions; override
# with --vdd/--iovdd/--temp), and every kit corner by its own name (typ_1p5V_3p3V_25C ...).
# Each: {'temp', 'vdd', 'iovdd', 'process'} (process: the mos_<process> model section).
CORNERS = kit.bench_corners()
for _c in kit.corner_names():
    _k = kit.corner(_c)
    CORNERS[_c] = {'temp': float(_k['temp']), 'vdd': _k['supplies']['VDD'], 'iovdd': _k['supplies']['IOVDD'],
                   'process': _k['process'], 'corner': _c}
# The library's sign-off corners, in order: every report, lab policy and the VDDL sweep
# cover these (the registry's "signoff"); the Liberty covers each cell's own operating
# points (kit.operating_points).
SIGNOFF_CORNERS = kit.signoff_corners()
ROLES = ('A', 'X', 'VDD', 'IOVDD', 'VSS')
SHIFTS = ('up', 'down')
SUB_RE = re.compile(r'^(sub!?|vsub|vsubs|substrate|ptap|bulk|gnd!?|sub)$', re.I)


def kit_dir():
    return kit.kit_dir()


STDCELL_SPICE = ('libs.ref', 'sg13g2_stdcell', 'spice', 'sg13g2_stdcell.spice')
DEFAULT_DRIVER = 'sg13g2_buf_1'


class Driver:
    """A kit standard cell between the bench's source and A (the fair bench).

    cell: a subckt of the kit's stdcell SPICE netlist with ports A (input), X or Y
    (output), VDD, VSS, as every kit buffer and inverter has; it is cut out at run time
    into the run folder (never copied into the repository). An inverting driver (Y)
    gets the source's complement, so A still rises on the source's rising edge."""

    def __init__(self, cell=DEFAULT_DRIVER):
        self.cell = cell
        self.source = os.path.join(kit_dir(), *STDCELL_SPICE)

    def cut(self, run_dir):
        keep = cut_subckt(self.source, self.cell)
        if not keep:
            raise BenchError('APS-BENCH-006', '%s has no .subckt %s' % (self.source, self.cell))
        ports = keep[0].split()[2:]
        roles = {'a': 'ain', 'x': 'a', 'y': 'a', 'vdd': 'vdd', 'vss': 'vss'}
        bad = [p for p in ports if p.lower() not in roles]
        if bad or len(ports) != 4:
            raise BenchError('APS-BENCH-006', '%s: .subckt %s has ports %s; a driver needs A, X or Y, VDD, '
                             'VSS' % (self.source, self.cell, ports))
        self.inverting = any(p.lower() == 'y' for p in ports)
        self.nodes = [roles[p.lower()] for p in ports]
        path = os.path.join(run_dir, 'driver.spice')
        with open(path, 'w') as f:
            f.write('* cut at run time from %s\n' % self.source)
            f.writelines(keep)
        return path


def cut_subckt(source, cell):
    """The lines of `.subckt CELL ... .ends` in a SPICE netlist (a kit cell, cut at run time,
    never copied into the repository); [] when it holds no such subckt."""
    keep, on = [], False
    with open(source) as f:
        for line in f:
            if line.lower().startswith('.subckt %s ' % cell.lower()):
                on = True
            if on:
                keep.append(line)
                if line.lower().startswith('.ends'):
                    break
    return keep


def read_wrdata(path):
    """The columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames:
    (header names, [column values]); a line of another width (ngspice's own remarks) is
    skipped."""
    with open(path) as f:
        header = f.readline().split()
        cols = [[] for _ in header]
        for ln in f:
            t = ln.split()
            if len(t) != len(header):
                continue
            for i, x in enumerate(t):
                cols[i].append(float(x))
    return header, cols


def read_logical_lines(path):
    """SPICE lines with '+' continuations joined, comments dropped.

    xschem writes a top-level schematic as `**.subckt NAME ...` / `**.ends` (commented);
    those two are taken as real (copy_netlist uncomments them too)."""
    out = []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip('\n')
            s = uncomment_xschem(line.strip())
            if not s or s.startswith('*'):
                continue
            if s.startswith('+') and out:
                out[-1] += ' ' + s[1:].strip()
            else:
                out.append(s)
    return out


def uncomment_xschem(s):
    low = s.lower()
    if low.startswith('**.subckt ') or low.startswith('**.ends'):
        return s[2:]
    return s


def subckt_ports(path, subckt):
    for line in read_logical_lines(path):
        tok = line.split()
        if tok[0].lower() == '.subckt' and len(tok) > 1 and tok[1].lower() == subckt.lower():
            ports = []
            for t in tok[2:]:
                if '=' in t or t.lower().startswith('params:'):
                    break
                ports.append(t)
            return tok[1], ports
    raise BenchError('APS-BENCH-001', 'no .subckt %s in %s' % (subckt, path))


def map_ports(ports, pins, ties, optional=()):
    """Return the list of bench nodes, one per port in .subckt order. Roles in
    `optional` may be absent (a down shifter has no IOVDD port: the bench still has
    an IOVDD source, the input's domain)."""
    name2role = {}
    for role, name in pins.items():
        name2role[name.lower()] = role
    for name, role in ties.items():
        name2role[name.lower()] = role
    nodes = []
    seen = set()
    for p in ports:
        role = name2role.get(p.lower())
        if role is None:
            if SUB_RE.match(p):
                role = 'VSS'
            else:
                raise BenchError('APS-BENCH-002', 'port %s of the subckt has no role; use --pins or --tie' % p)
        if role in ROLES:
            seen.add(role)
            nodes.append({'A': 'a', 'X': 'x', 'VDD': 'vdd', 'IOVDD': 'iovdd', 'VSS': 'vss'}[role])
        else:
            nodes.append(role)  # a literal node name given with --tie
    missing = [r for r in ROLES if r not in seen and r not in optional]
    if missing:
        raise BenchError('APS-BENCH-003', 'roles %s not found among ports %s' % (missing, ports))
    return nodes


def copy_netlist(src, dst):
    """Copy the netlist, dropping a trailing .end and control blocks."""
    keep = []
    in_ctrl = False
    with open(src) as f:
        for raw in f:
            raw = uncomment_xschem(raw.strip()) + '\n'
            s = raw.strip().lower()
            if s.startswith('.control'):
                in_ctrl = True
                continue
            if s.startswith('.endc'):
                in_ctrl = False
                continue
            if in_ctrl or s == '.end' or s.startswith('.end '):
                continue
            keep.append(raw if raw.endswith('\n') else raw + '\n')
    with open(dst, 'w') as f:
        f.writelines(keep)


# What build_deck(save=...) writes beside the deck: {analysis: file}. The DC files'
# first column is the input source's value, the transient's the time.
SAVE_FILES = {'dc_up': 'saved_dc_up.txt', 'dc_down': 'saved_dc_down.txt', 'tran': 'saved_tran.txt'}

MEAS_NAMES = ['tpdr', 'tpdf', 'trx', 'tfx', 'tx_r', 'tx_f', 'qdd_r', 'qio_r', 'qdd_f', 'qio_f',
              'xhi_min', 'xhi_max', 'xlo_min', 'xlo_max']


def swings(cond, shift='up'):
    """(input swing, output swing) in V: an up shifter takes A in the VDD domain and
    drives X in the IOVDD domain; a down shifter (shift='down') the reverse."""
    if shift not in SHIFTS:
        raise BenchError('APS-BENCH-004', 'shift must be one of %s' % (SHIFTS,))
    if shift == 'down':
        return cond['iovdd'], cond['vdd']
    return cond['vdd'], cond['iovdd']


def build_deck(netlist_copy, subckt, nodes, cond, corner, load, edge1090, period,
               extra_lines=(), shift='up', save=(), max_step=None, driver=None):
    """The deck. `save`: ngspice vectors written after each analysis (the two DC sweeps
    and the transient) to SAVE_FILES, for the stress check (flow/spice/stress.py).
    `max_step`: the transient's largest time step (default twice its print step).
    `driver`: a Driver between the source and A (the fair bench), or None."""
    k = kit_dir()
    mdl = os.path.join(k, 'libs.tech', 'ngspice', 'models')
    temp = cond['temp']
    vin, vout = swings(cond, shift)
    t0 = 5e-9                       # first rising input edge starts here
    ramp = edge1090 / 0.8           # 0-100 % ramp for the given 10-90 % time
    pw = period / 2 - ramp          # 50 % duty at the 50 % points
    tstop = t0 + 2 * period
    # second period: rising input edge at t0+period, falling at t0+1.5 period
    tr2 = t0 + period
    tf2 = t0 + 1.5 * period
    tstep = min(edge1090 / 5, 10e-12)
    # the transient's largest step: 2 tstep unless given (a 1 us period needs no
    # 20 ps steps between its edges; the edges themselves are still resolved)
    tmax = max_step if max_step is not None else tstep * 2
    L = []
    L.append('* ls_bench deck: %s corner %s' % (subckt, corner))
    L.append('.lib %s/cornerMOSlv.lib mos_%s' % (mdl, cond.get('process', corner)))
    L.append('.lib %s/cornerMOShv.lib mos_%s' % (mdl, cond.get('process', corner)))
    L.append('.lib %s/cornerRES.lib res_typ' % mdl)
    L.append('.include %s' % os.path.basename(netlist_copy))
    L.extend(extra_lines)
    L.append('.temp %g' % temp)
    L.append('.options savecurrents=0 reltol=1e-4 abstol=1e-14 chgtol=1e-17')
    L.append('VVDD vdd 0 %g' % cond['vdd'])
    L.append('VIOVDD iovdd 0 %g' % cond['iovdd'])
    L.append('VVSS vss 0 0')
    src = 'a'
    if driver is not None:
        # the fair bench: the source drives the driver's input (ain), the driver drives A
        L.insert(L.index('.include %s' % os.path.basename(netlist_copy)) + 1, '.include driver.spice')
        src = 'ain'
        lo, hi = (vin, 0) if driver.inverting else (0, vin)
        L.append('VA ain 0 DC %g PULSE(%g %g %g %g %g %g %g)' % (lo, lo, hi, t0, ramp, ramp, pw, period))
        L.append('XDRV %s %s' % (' '.join(driver.nodes), driver.cell))
    else:
        L.append('VA a 0 DC 0 PULSE(0 %g %g %g %g %g %g)' % (vin, t0, ramp, ramp, pw, period))
    L.append('CL x 0 %g' % load)
    L.append('XDUT %s %s' % (' '.join(nodes), subckt))
    L.append('.control')
    L.append('set noaskquit')
    if save:
        L += ['set wr_singlescale', 'set wr_vecnames', 'option numdgt=7']
    wr = 'wrdata %%s %s' % ' '.join('v(%s)' % v for v in save)
    # DC: both input states, sweeping up then down (bistable core: both directions)
    inv = driver is not None and driver.inverting
    L.append('dc VA %g %g %g' % ((vin, 0, -vin) if inv else (0, vin, vin)))
    if save:
        L.append(wr % SAVE_FILES['dc_up'])
    L.append('let idd = -i(VVDD)')
    L.append('let iio = -i(VIOVDD)')
    L.append('let vxx = v(x)')
    for n, v, i in (('idd_lo', 'idd', 0), ('idd_hi', 'idd', 1), ('iio_lo', 'iio', 0),
                    ('iio_hi', 'iio', 1), ('vx_up_lo', 'vxx', 0), ('vx_up_hi', 'vxx', 1)):
        L.append('let %s = %s[%d]' % (n, v, i))
        L.append('echo RESULT %s $&%s' % (n, n))
    L.append('dc VA %g %g %g' % ((0, vin, vin) if inv else (vin, 0, -vin)))
    if save:
        L.append(wr % SAVE_FILES['dc_down'])
    L.append('let vyy = v(x)')
    L.append('let vx_dn_hi = vyy[0]')
    L.append('let vx_dn_lo = vyy[1]')
    L.append('echo RESULT vx_dn_hi $&vx_dn_hi')
    L.append('echo RESULT vx_dn_lo $&vx_dn_lo')
    L.append('tran %g %g 0 %g' % (tstep, tstop, tmax))
    if save:
        L.append(wr % SAVE_FILES['tran'])
    L.append('let iddt = -i(VVDD)')
    L.append('let iiot = -i(VIOVDD)')
    va, vx = vin / 2, vout / 2
    er, ef = ('fall', 'rise') if inv else ('rise', 'fall')   # the source's edge for A rising / falling
    L.append('meas tran tpdr trig v(%s) val=%g %s=2 targ v(x) val=%g rise=2' % (src, va, er, vx))
    L.append('meas tran tpdf trig v(%s) val=%g %s=2 targ v(x) val=%g fall=2' % (src, va, ef, vx))
    L.append('meas tran trx trig v(x) val=%g rise=2 targ v(x) val=%g rise=2' % (0.1 * vout, 0.9 * vout))
    L.append('meas tran tfx trig v(x) val=%g fall=2 targ v(x) val=%g fall=2' % (0.9 * vout, 0.1 * vout))
    L.append('meas tran tx_r when v(x)=%g rise=2' % vx)
    L.append('meas tran tx_f when v(x)=%g fall=2' % vx)
    # charge over the half period after each input edge of the 2nd period
    L.append('meas tran qdd_r integ iddt from=%g to=%g' % (tr2, tf2))
    L.append('meas tran qio_r integ iiot from=%g to=%g' % (tr2, tf2))
    L.append('meas tran qdd_f integ iddt from=%g to=%g' % (tf2, tstop))
    L.append('meas tran qio_f integ iiot from=%g to=%g' % (tf2, tstop))
    if driver is not None:
        # energy the source delivers (into the driver's input), and A's swing
        L.append('let pin = -v(ain)*i(VA)')
        L.append('meas tran ein_r integ pin from=%g to=%g' % (tr2, tf2))
        L.append('meas tran ein_f integ pin from=%g to=%g' % (tf2, tstop))
        L.append('meas tran a_min min v(a) from=%g to=%g' % (t0, tstop))
        L.append('meas tran a_max max v(a) from=%g to=%g' % (t0, tstop))
        for n in ('ein_r', 'ein_f', 'a_min', 'a_max'):
            L.append('echo RESULT %s $&%s' % (n, n))
    # settled levels: last 20 % of each half period
    h = period / 2
    L.append('meas tran xhi_min min v(x) from=%g to=%g' % (tf2 - 0.2 * h, tf2))
    L.append('meas tran xhi_max max v(x) from=%g to=%g' % (tf2 - 0.2 * h, tf2))
    L.append('meas tran xlo_min min v(x) from=%g to=%g' % (tstop - 0.2 * h, tstop))
    L.append('meas tran xlo_max max v(x) from=%g to=%g' % (tstop - 0.2 * h, tstop))
    for n in MEAS_NAMES:
        L.append('echo RESULT %s $&%s' % (n, n))
    L.append('quit')
    L.append('.endc')
    L.append('.end')
    return '\n'.join(L) + '\n', {'t0': t0, 'tr2': tr2, 'tf2': tf2, 'tstop': tstop}


def parse_results(log):
    res = {}
    for line in log.splitlines():
        m = re.match(r'^RESULT\s+(\S+)\s+(\S+)', line.strip())
        if m:
            try:
                res[m.group(1)] = float(m.group(2))
            except ValueError:
                res[m.group(1)] = None
        elif line.strip().startswith('RESULT'):
            res[line.split()[1]] = None
    return res


def run_bench(netlist, subckt, corner='tt', pins=None, ties=None, load=10e-15,
              edge1090=50e-12, period=20e-9, build_dir=None, rail_tol=0.05,
              inverting=False, tag=None, vdd=None, iovdd=None, temp=None,
              extra_lines=(), timeout=600, shift='up', save=None, max_step=None, driver=None):
    """save: None, or a function port_map -> [ngspice vectors] ({port: bench node}, lower
    case): those vectors are written after each analysis; out['saved'] gives the files
    ({analysis: path}) and out['port_map']. driver: a Driver (the fair bench) or None."""
    if driver is not None and shift != 'up':
        raise BenchError('APS-BENCH-006', 'a driver on VDD drives an up shifter\'s input only')
    if corner not in CORNERS:
        raise BenchError('APS-BENCH-005', 'corner must be one of %s' % list(CORNERS))
    cond = dict(CORNERS[corner])
    if vdd is not None:
        cond['vdd'] = vdd
    if iovdd is not None:
        cond['iovdd'] = iovdd
    if temp is not None:
        cond['temp'] = temp
    pins = dict(pins or {r: r for r in ROLES})
    for r in ROLES:
        pins.setdefault(r, r)
    ties = ties or {}
    name, ports = subckt_ports(netlist, subckt)
    nodes = map_ports(ports, pins, ties, optional=('IOVDD',) if shift == 'down' else ())

    build_dir = build_dir or DEFAULT_BUILD
    run = os.path.join(build_dir, tag or ('%s_%s' % (name, corner)))
    os.makedirs(run, exist_ok=True)
    k = kit_dir()
    shutil.copy(os.path.join(k, 'libs.tech', 'ngspice', '.spiceinit'), os.path.join(run, '.spiceinit'))
    ncopy = os.path.join(run, 'dut.spice')
    copy_netlist(netlist, ncopy)
    port_map = {p.lower(): n for p, n in zip(ports, nodes)}
    vectors = list(save(port_map)) if save else []
    if driver is not None:
        driver.cut(run)
    deck, times = build_deck(ncopy, name, nodes, cond, corner, load, edge1090, period, extra_lines,
                             shift, vectors, max_step, driver)
    for f in SAVE_FILES.values():   # never read a file an earlier run left behind
        if os.path.exists(os.path.join(run, f)):
            os.remove(os.path.join(run, f))
    deck_path = os.path.join(run, 'bench.sp')
    with open(deck_path, 'w') as f:
        f.write(deck)
    env = dict(os.environ)
    env = kit.tool_env(env)
    # ngspice's OpenMP threads spin while idle: several benches at once on few cores
    # slowed down 50-100 x without this (results are the same either way)
    env.setdefault('OMP_WAIT_POLICY', 'passive')
    p = subprocess.run(['ngspice', '-b', 'bench.sp'], cwd=run, env=env, capture_output=True,
                       text=True, timeout=timeout)
    log = p.stdout + '\n' + p.stderr
    with open(os.path.join(run, 'ngspice.log'), 'w') as f:
        f.write(log)
    r = parse_results(log)
    vd, vi = cond['vdd'], cond['iovdd']
    vout = swings(cond, shift)[1]

    def g(k):
        return r.get(k)

    out = {
        'subckt': name, 'ports': ports, 'corner': corner, 'temp_C': cond['temp'],
        'VDD': vd, 'IOVDD': vi, 'load_F': load, 'input_edge_10_90_s': edge1090,
        'period_s': period, 'inverting': inverting, 'deck': deck_path,
        'ngspice_rc': p.returncode,
    }
    if save:
        out['port_map'] = port_map
        out['saved'] = {k: os.path.join(run, f) for k, f in SAVE_FILES.items()}
    if shift == 'down':
        out['shift'] = 'down'   # A 0..IOVDD, X 0..VDD (rails and 50 % points of VDD)
    tpdr, tpdf = g('tpdr'), g('tpdf')
    if inverting:  # output edges are opposite to the input edges
        out['note'] = 'inverting: tpd_rise/fall named by the output edge'
    out['tpd_rise_s'] = tpdr
    out['tpd_fall_s'] = tpdf
    out['tr_out_s'] = g('trx')
    out['tf_out_s'] = g('tfx')
    duty = None
    if g('tx_r') is not None and g('tx_f') is not None:
        duty = (g('tx_f') - g('tx_r')) / period
    out['duty_out'] = duty

    def en(q, v):
        return None if q is None else q * v

    out['E_rise_VDD_J'] = en(g('qdd_r'), vd)
    out['E_rise_IOVDD_J'] = en(g('qio_r'), vi)
    out['E_fall_VDD_J'] = en(g('qdd_f'), vd)
    out['E_fall_IOVDD_J'] = en(g('qio_f'), vi)
    if driver is not None:
        out['driver'] = driver.cell
        out['E_rise_IN_J'], out['E_fall_IN_J'] = g('ein_r'), g('ein_f')
        out['a_min_V'], out['a_max_V'] = g('a_min'), g('a_max')
    for e in ('rise', 'fall'):
        parts = [out['E_%s_VDD_J' % e], out['E_%s_IOVDD_J' % e]]
        if driver is not None:
            parts.append(out['E_%s_IN_J' % e])
        out['E_%s_total_J' % e] = None if any(x is None for x in parts) else sum(parts)
    out['I_static_VDD_A_lo'] = g('idd_lo')
    out['I_static_VDD_A_hi'] = g('idd_hi')
    out['I_static_IOVDD_A_lo'] = g('iio_lo')
    out['I_static_IOVDD_A_hi'] = g('iio_hi')
    out['vx_dc'] = {'up_A0': g('vx_up_lo'), 'up_A1': g('vx_up_hi'),
                    'down_A1': g('vx_dn_hi'), 'down_A0': g('vx_dn_lo')}
    out['vx_tran'] = {'high_min': g('xhi_min'), 'high_max': g('xhi_max'),
                      'low_min': g('xlo_min'), 'low_max': g('xlo_max')}
    tol = rail_tol * vout
    hi_keys = ['up_A1', 'down_A1']
    lo_keys = ['up_A0', 'down_A0']
    tr_hi, tr_lo = ['high_min'], ['low_max']
    if inverting:
        hi_keys, lo_keys = lo_keys, hi_keys
    ok = True
    for kk in hi_keys:
        v = out['vx_dc'][kk]
        ok = ok and v is not None and v >= vout - tol
    for kk in lo_keys:
        v = out['vx_dc'][kk]
        ok = ok and v is not None and v <= tol
    if not inverting:
        v1, v0 = g('xhi_min'), g('xlo_max')
    else:
        v1, v0 = g('xlo_min'), g('xhi_max')
    ok = ok and v1 is not None and v0 is not None and v1 >= vout - tol and v0 <= tol
    out['rail_tol'] = rail_tol
    out['rails_ok'] = bool(ok)
    out['functional'] = bool(ok and tpdr is not None and tpdf is not None
                             and tpdr > 0 and tpdf > 0
                             and max(tpdr, tpdf) < period / 4)
    return out


def parse_map(s):
    d = {}
    if not s:
        return d
    for item in s.split(','):
        if not item.strip():
            continue
        k, v = item.split('=', 1)
        d[k.strip()] = v.strip()
    return d


def si(v, unit):
    if v is None:
        return 'n/a'
    if v == 0:
        return '0 ' + unit
    pref = [(1e-15, 'f'), (1e-12, 'p'), (1e-9, 'n'), (1e-6, 'u'), (1e-3, 'm'), (1, '')]
    a = abs(v)
    for scale, p in reversed(pref):
        if a >= scale:
            return '%.4g %s%s' % (v / scale, p, unit)
    return '%.4g a%s' % (v / 1e-18, unit)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('netlist')
    ap.add_argument('--subckt', required=True)
    ap.add_argument('--corner', default='tt', choices=sorted(CORNERS))
    ap.add_argument('--pins', default='', help='ROLE=PORT,... roles A,X,VDD,IOVDD,VSS (default: same names)')
    ap.add_argument('--tie', default='', help='PORT=ROLE,... for extra ports (role or a literal node, e.g. 0)')
    ap.add_argument('--load', type=float, default=10e-15, help='load C in F (10e-15)')
    ap.add_argument('--edge', type=float, default=50e-12, help='input 10-90%% edge in s (50e-12)')
    ap.add_argument('--period', type=float, default=20e-9, help='input period in s (20e-9)')
    ap.add_argument('--vdd', type=float)
    ap.add_argument('--iovdd', type=float)
    ap.add_argument('--temp', type=float)
    ap.add_argument('--rail-tol', type=float, default=0.05)
    ap.add_argument('--inverting', action='store_true')
    ap.add_argument('--down', action='store_true',
                    help='down shifter: A swings 0..IOVDD, X 0..VDD (IOVDD port optional)')
    ap.add_argument('--driver', nargs='?', const=DEFAULT_DRIVER, default=None,
                    help='fair bench: the source drives A through this kit stdcell on VDD (default %s)'
                    % DEFAULT_DRIVER)
    ap.add_argument('--build-dir', default=None, help='default build/spice under the repo')
    ap.add_argument('--tag', default=None, help='run sub-folder name (default SUBCKT_CORNER)')
    ap.add_argument('--json', action='store_true')
    a = ap.parse_args(argv)
    pins = parse_map(a.pins)
    bad = [r for r in pins if r not in ROLES]
    if bad:
        ap.error('unknown roles %s' % bad)
    ties = parse_map(a.tie)
    logging.basicConfig(level=logging.INFO, format='%(name)s: %(message)s')
    try:
        res = run_bench(a.netlist, a.subckt, a.corner, pins, ties, a.load, a.edge, a.period,
                        a.build_dir, a.rail_tol, a.inverting, a.tag, a.vdd, a.iovdd, a.temp,
                        shift='down' if a.down else 'up',
                        driver=Driver(a.driver) if a.driver else None)
    except FlowError as e:
        log.error('%s', e)
        return 2
    if a.json:
        json.dump(res, sys.stdout, indent=2)
        sys.stdout.write('\n')
    else:
        print('%s  corner %s  %g C  VDD %g V  IOVDD %g V  load %s  edge %s (10-90)' % (
            res['subckt'], res['corner'], res['temp_C'], res['VDD'], res['IOVDD'],
            si(res['load_F'], 'F'), si(res['input_edge_10_90_s'], 's')))
        print('  tpd rise %s   tpd fall %s   tr %s   tf %s   duty %s' % (
            si(res['tpd_rise_s'], 's'), si(res['tpd_fall_s'], 's'), si(res['tr_out_s'], 's'),
            si(res['tf_out_s'], 's'),
            'n/a' if res['duty_out'] is None else '%.2f %%' % (100 * res['duty_out'])))
        if res.get('driver'):
            print('  driver %s (delays from its input); A swings %s .. %s' % (
                res['driver'], si(res['a_min_V'], 'V'), si(res['a_max_V'], 'V')))
        for e in ('rise', 'fall'):
            print('  E %s: VDD %s  IOVDD %s%s  total %s' % (
                e, si(res['E_%s_VDD_J' % e], 'J'), si(res['E_%s_IOVDD_J' % e], 'J'),
                '  input %s' % si(res['E_%s_IN_J' % e], 'J') if res.get('driver') else '',
                si(res['E_%s_total_J' % e], 'J')))
        print('  I static A=0: VDD %s IOVDD %s;  A=1: VDD %s IOVDD %s' % (
            si(res['I_static_VDD_A_lo'], 'A'), si(res['I_static_IOVDD_A_lo'], 'A'),
            si(res['I_static_VDD_A_hi'], 'A'), si(res['I_static_IOVDD_A_hi'], 'A')))
        print('  X dc %s  tran %s' % (json.dumps(res['vx_dc']), json.dumps(res['vx_tran'])))
        print('  rails_ok %s  functional %s' % (res['rails_ok'], res['functional']))
    return 0 if res['functional'] else 1


if __name__ == '__main__':
    sys.exit(main())
