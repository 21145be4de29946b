#!/usr/bin/python3
"""datasheet.py - `make datasheets`: one datasheet a row cell, reports/datasheets/<cell>.md
with its pictures (<cell>.symbol.png, <cell>.layout.png).

    datasheet.py [--cells C1,C2] [--out reports/datasheets] [--tool build/cmake/apstep-views]
                 [--build build/datasheets]

Everything on a sheet is read from what the project already made, nothing is typed in:
  function      the Verilog model (iverilog): the truth table, and with the power-aware
                variant the outputs with a supply off (isolation and power-down);
  pins, size    apstep-views (pins, their supplies, the outline in CoreSites and rows)
                and the committed Liberty (input capacitance at each corner);
  pictures      the symbol (pins on their sides, each with its supply) and the layout
                built from source (klayout.db, the kit's layer names in the legend, pin
                names, a scale bar), drawn with matplotlib, small PNGs;
  six corners   the committed Liberty (views/lib): delay and transition at 0.0966 ns
                input slew and 10 fF, interpolated in the tables as a timer does; energy
                per cycle (internal, rise + fall summed over the pg pins, load excluded);
                leakage (cell_leakage_power); max_capacitance;
  measured      minimum working VDD (reports/vddl_sweep.md), Monte Carlo spread
                (reports/montecarlo.md) and the kit counterpart on the same bench
                (reports/cells.md: sg13g2_LevelUp beside an up shifter, sg13g2_LevelDown
                beside a down shifter), each row as those reports state it.
Byte for byte: no dates, no paths; the PNGs are written with fixed metadata.
"""
import argparse
import itertools
import os
import sys

sys.dont_write_bytecode = True
from flow import kit  # noqa: E402
from flow.views import characterize  # noqa: E402
from flow.views import common  # noqa: E402
from flow.views import liberty  # noqa: E402

REF_SLEW = 0.0966      # ns: the kit's second slew index
REF_LOAD = 0.010       # pF: the load of the lab bench (reports/cells.md)
# Layers drawn, bottom to top (the kit's names), and their colours in the pictures.
LAYERS = (('NWell', '#c8e6c9'), ('ThickGateOx', '#fff3b0'), ('Activ', '#66bb6a'), ('GatPoly', '#e53935'),
          ('Cont', '#212121'), ('Metal1', '#42a5f5'), ('Via1', '#6a1b9a'), ('Metal2', '#ab47bc'))
ALPHA = {'NWell': 0.6, 'ThickGateOx': 0.6, 'Metal1': 0.45, 'Metal2': 0.45}
PNG_META = {'Software': None}


# --------------------------------------------------------------------------- tables
def interp(index1, index2, values, x, y):
    """Bilinear in the table (extrapolated linearly past an edge), as a timer reads it."""
    def seg(idx, v):
        for k in range(len(idx) - 1):
            if v <= idx[k + 1] or k == len(idx) - 2:
                return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    i, fx = seg(index1, x)
    j, fy = seg(index2, y)
    a = values[i][j] + (values[i][j + 1] - values[i][j]) * fy
    b = values[i + 1][j] + (values[i + 1][j + 1] - values[i + 1][j]) * fy
    return a + (b - a) * fx


def lib_summary(path):
    g = liberty.parse(path)
    c = g.find('cell')[0]
    tmpl = {t.name: {k: [float(v) for v in a[0].split(',')] for k, a in t.complex if k.startswith('index')}
            for t in g.find('lu_table_template') + g.find('power_lut_template')}
    out = {'leakage_pW': float(c.attrs['cell_leakage_power']), 'arcs': {}, 'caps': {}}
    for p in c.find('pin'):
        if p.attrs.get('direction') == 'input':
            out['caps'][p.name] = float(p.attrs['capacitance'])
        if p.attrs.get('max_capacitance'):
            out['max_cap'] = float(p.attrs['max_capacitance'])
        for tg in p.find('timing'):
            a = {}
            for k in ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition'):
                t = tg.find(k)[0]
                ix = tmpl[t.name]
                a[k] = interp(ix['index_1'], ix['index_2'], liberty.table_values(t), REF_SLEW, REF_LOAD)
            e = 0.0
            for ip in p.find('internal_power'):
                if ip.attrs.get('related_pin') != tg.attrs['related_pin']:
                    continue
                for k in ('rise_power', 'fall_power'):
                    t = ip.find(k)[0]
                    ix = tmpl[t.name]
                    e += interp(ix['index_1'], ix['index_2'], liberty.table_values(t), REF_SLEW, REF_LOAD)
            a['energy_pJ'] = e
            out['arcs']['%s->%s' % (tg.attrs['related_pin'], p.name)] = a
    return out


# --------------------------------------------------------------------------- reports
def md_rows(path, cell):
    """The rows of a committed report's tables that belong to `cell` (a row names it, the
    rows after it with an empty first cell continue it). Returns (heading, header, rows) per
    table, heading the report's last section title above it."""
    if not os.path.isfile(path):
        return []
    out, header, mine, heading = [], None, False, ''
    for line in open(path).read().splitlines():
        if line.startswith('#'):
            heading = line.lstrip('#').strip()
        if not line.startswith('|'):
            header, mine = None, False
            continue
        cells = [x.strip() for x in line.strip().strip('|').split('|')]
        if header is None:
            header = cells
            out.append((heading, header, []))
            continue
        if set(line) <= set('|-: '):
            continue
        if cells[0]:
            mine = ('`%s`' % cell) in cells[0]
        if mine:
            out[-1][2].append(cells)
    return [t for t in out if t[2]]


def md_table(header, rows):
    L = ['| %s |' % ' | '.join(header), '|%s' % ('---|' * len(header))]
    L += ['| %s |' % ' | '.join(r) for r in rows]
    return L


# --------------------------------------------------------------------------- function
def function_tables(cell, pin_info, work):
    ins = common.signal_pins(pin_info, 'INPUT')
    outs = common.signal_pins(pin_info, 'OUTPUT')
    sup = common.supply_pins(pin_info)
    powers = common.power_pins(pin_info)
    vecs = list(itertools.product((0, 1), repeat=len(ins)))
    v = common.verilog_of(cell)
    plain = common.run_iverilog(v, cell, ins, outs, vecs, work=os.path.join(work, 'plain'))
    rows = [[str(b) for b in vec] + [r[o] for o in outs] for vec, r in zip(vecs, plain)]
    # each power supply off in turn (the others on, VSS 0): what the power-aware model says
    off_rows = []
    for s in powers:
        pv = [dict(dict(zip(ins, vec)), **{p: (0 if p in (s, 'VSS') else 1) for p in sup}) for vec in vecs]
        res = common.run_iverilog(v, cell, ins, outs, pv, power=True, supplies=sup,
                                  work=os.path.join(work, 'off_' + s))
        for vec, r in zip(vecs, res):
            off_rows.append(['%s off' % s] + [str(b) for b in vec] + [r[o] for o in outs])
    return ins, outs, rows, off_rows


# --------------------------------------------------------------------------- pictures
def _save(fig, path):
    fig.savefig(path, dpi=80, metadata=PNG_META)


def symbol_png(cell, pin_info, path):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt
    ins = common.signal_pins(pin_info, 'INPUT')
    outs = common.signal_pins(pin_info, 'OUTPUT')
    powers = common.power_pins(pin_info)
    grounds = [p for p in common.supply_pins(pin_info) if p not in powers]
    n = max(len(ins), len(outs), 1)
    h = 1.0 + 0.6 * n
    fig, ax = plt.subplots(figsize=(4.2, 1.6 + 0.5 * n))
    ax.add_patch(matplotlib.patches.Rectangle((0, 0), 2.4, h, fill=False, lw=1.5))
    ax.plot([0, 2.4], [0, h], color='0.6', lw=0.8)          # the two domains of a level shifter
    for k, p in enumerate(ins):
        y = h - 0.5 - 0.6 * k
        ax.plot([-0.5, 0], [y, y], color='k', lw=1.2)
        ax.text(-0.55, y, p, ha='right', va='center', fontsize=10)
        ax.text(0.08, y, common.level_of(pin_info, p), ha='left', va='center', fontsize=7, color='0.35')
    for k, p in enumerate(outs):
        y = h - 0.5 - 0.6 * k
        ax.plot([2.4, 2.9], [y, y], color='k', lw=1.2)
        ax.text(2.95, y, p, ha='left', va='center', fontsize=10)
        ax.text(2.32, y, common.level_of(pin_info, p), ha='right', va='center', fontsize=7, color='0.35')
    for k, p in enumerate(powers):
        x = 0.6 + 1.2 * k if len(powers) > 1 else 1.2
        ax.plot([x, x], [h, h + 0.35], color='k', lw=1.2)
        ax.text(x, h + 0.4, p, ha='center', va='bottom', fontsize=9)
    for k, p in enumerate(grounds):
        ax.plot([1.2, 1.2], [0, -0.3], color='k', lw=1.2)
        ax.text(1.3, -0.3, p, ha='left', va='center', fontsize=9)
    ax.text(1.2, -0.75, cell, ha='center', va='top', fontsize=9, weight='bold')
    ax.set_xlim(-1.3, 3.7)
    ax.set_ylim(-1.2, h + 1.0)
    ax.set_aspect('equal')
    ax.axis('off')
    fig.tight_layout(pad=0.1)
    _save(fig, path)
    plt.close(fig)


def layout_png(cell, gds, pin_info, path):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    w, h = pin_info['width_um'], pin_info['height_um']
    fig, ax = plt.subplots(figsize=(min(9.0, 1.2 + 0.55 * w), 1.4 + 0.55 * h))
    handles = []
    for name, colour in LAYERS:
        try:
            li = ly.find_layer(*kit.layer(name))
        except kit.KitError:
            continue
        if li is None:
            continue
        reg = db.Region(top.begin_shapes_rec(li)).merged()
        polys = []
        for poly in reg.each():
            polys.append([(p.x * ly.dbu, p.y * ly.dbu) for p in poly.to_simple_polygon().each_point()])
        if not polys:
            continue
        a = ALPHA.get(name, 0.8)
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors=colour, alpha=a, linewidths=0.3))
        handles.append(matplotlib.patches.Patch(facecolor=colour, alpha=a, label=name))
    ax.add_patch(matplotlib.patches.Rectangle((0, 0), w, h, fill=False, lw=1.0, ls='--', color='k'))
    for p in pin_info['pins']:
        for lay, x0, y0, x1, y1 in p['shapes']:
            if p['use'] != 'SIGNAL' and p.get('shape') == 'ABUTMENT':
                ax.text(-0.2, (y0 + y1) / 2, p['name'], ha='right', va='center', fontsize=8)
                continue
            ax.text((x0 + x1) / 2, (y0 + y1) / 2, p['name'], ha='center', va='center', fontsize=8, weight='bold',
                    bbox=dict(facecolor='white', alpha=0.8, edgecolor='k', lw=0.5, pad=1))
    bar = 2.0 if w >= 6 else 1.0
    ax.plot([0, bar], [-0.9, -0.9], color='k', lw=3)
    ax.text(bar / 2, -1.05, '%g um' % bar, ha='center', va='top', fontsize=8)
    ax.set_xlim(-1.6, w + 0.4)
    ax.set_ylim(-1.7, h + 0.5)
    ax.set_aspect('equal')
    ax.axis('off')
    ax.legend(handles=handles, loc='upper center', bbox_to_anchor=(0.5, 0.0), ncol=min(len(handles), 4),
              fontsize=7, frameon=False)
    fig.tight_layout(pad=0.2)
    _save(fig, path)
    plt.close(fig)


# --------------------------------------------------------------------------- the sheet
def cdl_header(cell):
    cdl = os.path.splitext(common.cells()[cell])[0] + '.cdl'
    out = []
    for line in open(cdl):
        if line.startswith('.SUBCKT') or line.startswith('.subckt'):
            break
        t = line.strip().lstrip('*').strip()
        if t:
            out.append(t)
    return ' '.join(out)


def sheet(cell, tool, build, out_dir):
    d = os.path.join(build, cell)
    p = common.build_views(cell, tool, d)
    pin_info = common.load_pins(p['pins'])
    symbol_png(cell, pin_info, os.path.join(out_dir, cell + '.symbol.png'))
    layout_png(cell, p['gds'], pin_info, os.path.join(out_dir, cell + '.layout.png'))
    ins, outs, rows, off_rows = function_tables(cell, pin_info, os.path.join(d, 'iverilog'))
    ops = kit.operating_points(cell)
    libs = {o['op']: lib_summary(os.path.join(common.VIEWS_DIR, 'lib', characterize.lib_name(cell, o['op']) + '.lib'))
            for o in ops}
    first = libs[ops[0]['op']]
    site_w, site_h = kit.site()
    sites, nrows = round(pin_info['width_um'] / site_w), round(pin_info['height_um'] / site_h)
    g = liberty.parse(os.path.join(common.VIEWS_DIR, 'lib', characterize.lib_name(cell, ops[0]['op']) + '.lib'))
    c = g.find('cell')[0]
    xpin = c.find('pin', outs[0])[0]
    L = ['# %s' % cell, '',
         'Generated by `make datasheets` (flow/views/datasheet.py) from the cell\'s source, its Verilog model, '
         'the committed Liberty (views/lib) and the committed reports; do not edit.', '',
         cdl_header(cell), '',
         '![symbol](%s.symbol.png) ![layout](%s.layout.png)' % (cell, cell), '',
         '## Function', '',
         '`%s = %s`; level shifter %s (`input_voltage_range` %s V, `output_voltage_range` %s V over the '
         'characterized corners); `power_down_function` of %s: `%s`.' % (
             outs[0], xpin.attrs.get('function'), c.attrs.get('level_shifter_type'),
             ' - '.join(next(a for k, a in c.complex if k == 'input_voltage_range')),
             ' - '.join(next(a for k, a in c.complex if k == 'output_voltage_range')),
             outs[0], xpin.attrs.get('power_down_function')), '']
    L += md_table(ins + outs, rows) + ['']
    L += ['With one supply off (the power-aware model, `-DUSE_POWER_PINS`; x: unknown, the cell gives no '
          'level; checked against ngspice by tests/integration/test_views_logic.py):', '']
    L += md_table(['supply'] + ins + outs, off_rows) + ['']
    L += ['## Pins', '', '| pin | direction | supply (level) | capacitance at %s (fF) |' % ops[0]['op'],
          '|---|---|---|---:|']
    for pin in pin_info['pins']:
        if pin['use'] == 'SIGNAL':
            cap = first['caps'].get(pin['name'])
            L.append('| %s | %s | %s | %s |' % (pin['name'], pin['direction'].lower(), pin['supply'],
                                               '%.2f' % (cap * 1e3) if cap is not None else '-'))
        else:
            L.append('| %s | %s | %s | - |' % (pin['name'], pin['use'].lower(), pin['name']))
    L += ['', '## Size', '',
          '%d CoreSites x %d rows: %.2f x %.2f um = %.2f um^2 (the kit\'s CoreSite %g x %g um).' % (
              sites, nrows, pin_info['width_um'], pin_info['height_um'], pin_info['width_um'] * pin_info['height_um'],
              site_w, site_h),
          '', '## Timing and power at the kit\'s corners', '',
          'From views/lib at %g ns input slew (20-80 %%) and %g fF on %s, interpolated in the 7 x 7 tables. Energy: '
          'internal, a rising and a falling edge summed over the pg pins (the load\'s own C V^2 is not in it). '
          'Leakage: the mean over the input states.' % (REF_SLEW, REF_LOAD * 1e3, outs[0]), '',
          '| corner | arc | delay rise / fall (ps) | transition rise / fall (ps) | energy / cycle (fJ) | '
          'leakage (nW) | max_capacitance (fF) |', '|---|---|---:|---:|---:|---:|---:|']
    for o in ops:
        s = libs[o['op']]
        for k, (arc, a) in enumerate(sorted(s['arcs'].items())):
            L.append('| %s | %s | %.0f / %.0f | %.0f / %.0f | %.1f | %s | %s |' % (
                o['op'] if k == 0 else '', arc, a['cell_rise'] * 1e3, a['cell_fall'] * 1e3,
                a['rise_transition'] * 1e3, a['fall_transition'] * 1e3, a['energy_pJ'] * 1e3,
                '%.3f' % (s['leakage_pW'] / 1e3) if k == 0 else '', '%.0f' % (s['max_cap'] * 1e3) if k == 0 else ''))
    rep = os.path.join(common.REPO, 'reports')
    for title, fname, why in (
            ('Minimum working VDD', 'vddl_sweep.md', 'reports/vddl_sweep.md (VDD lowered in 50 mV steps on the '
                                                     'lab bench; its conditions are stated there)'),
            ('Monte Carlo spread', 'montecarlo.md', 'reports/montecarlo.md (the kit\'s statistical models; delay '
                                                    'in ps, its conditions are stated there)'),
            ('Beside its kit counterpart', 'cells.md', 'reports/cells.md: the same bench for the cell and the '
                                                       'kit\'s own level shifter of its direction')):
        L += ['', '## %s' % title, '', 'From %s.' % why, '']
        tabs = md_rows(os.path.join(rep, fname), cell)
        if title.startswith('Beside'):
            kd = 'sg13g2_LevelDown' if c.attrs.get('level_shifter_type') == 'HL' else 'sg13g2_LevelUp'
            tabs = tabs[:1]
            extra = md_rows(os.path.join(rep, fname), kd)[:1]
            if tabs and extra:
                tabs = [(tabs[0][0], tabs[0][1], tabs[0][2] + extra[0][2])]
        if not tabs:
            L.append('No row for this cell in reports/%s.' % fname)
        for k, (hd, h, r) in enumerate(tabs):
            if len(tabs) > 1:
                L += ['%s:' % hd, '']
            L += md_table(h, r) + ['']
        while L[-1] == '':
            L.pop()
    return '\n'.join(L) + '\n'


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--cells', default='')
    ap.add_argument('--out', default=os.path.join(common.REPO, 'reports', 'datasheets'))
    ap.add_argument('--tool', default=None)
    ap.add_argument('--build', default=os.path.join(common.REPO, 'build', 'datasheets'))
    a = ap.parse_args(argv)
    cells = [c for c in a.cells.split(',') if c] or list(common.cells('cells'))
    os.makedirs(a.out, exist_ok=True)
    try:
        tool = a.tool or common.default_tool()
        for cell in cells:
            text = sheet(cell, tool, os.path.abspath(a.build), a.out)
            characterize.write_text(os.path.join(a.out, cell + '.md'), text)
            print('wrote %s' % os.path.join(a.out, cell + '.md'))
    except (common.ViewsError, kit.KitError, liberty.LibertyError) as e:
        print('datasheet.py: %s' % e, file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
