#include "devices/devices.h"

#include <cmath>

#include <algorithm>
#include <cmath>
#include <sstream>

namespace apstep::devices {

using symbolic::DeviceDecl;
using symbolic::TapDecl;
using symbolic::TapKind;
using tech::snap_down;
using tech::snap_up;

namespace {

[[noreturn]] void fail(const symbolic::SourcePos& p, const std::string& name, const std::string& msg) {
  throw DeviceError(p.str() + ": " + name + ": " + msg);
}

std::string um_text(Coord c) {
  std::ostringstream s;
  s << to_um(c) << " um";
  return s.str();
}

Rect square(Point c, Coord side) {
  return Rect(c.x - side / 2, c.y - side / 2, c.x + side - side / 2, c.y + side - side / 2);
}

}  // namespace

Coord contact_strip_width(const tech::RuleSet& rules, Coord wire_width) {
  // Cont is covered by the strip with the end-cap enclosure (M1_c1) on every
  // side, so the strip never depends on which way it runs.
  return std::max(wire_width, rules.dbu("Cnt_a") + 2 * rules.dbu("M1_c1"));
}

DiffusionStrip strip_of(const DeviceDecl& d) {
  DiffusionStrip st;
  st.name = d.name;
  st.pos = d.pos;
  st.type = d.type;
  st.col = d.col;
  st.row = d.row;
  st.w_um = d.w_um;
  st.l_um = d.l_um;
  st.head_below = d.head_below;
  st.contacts_between = d.contacts_between;
  return st;
}

DeviceGeometry draw_mos(const DeviceDecl& d, const tech::RuleSet& rules, const GridFrame& f,
                        int* next_terminal) {
  // A device is a strip of its fingers: diffusion nets alternate source and
  // drain, one gate net, the gates joined by one bar.
  DiffusionStrip st = strip_of(d);
  st.joined_gates = true;
  for (int k = 0; k <= d.fingers; ++k) {
    bool is_source = (k % 2 == 0) == d.source_first;
    st.sd.push_back(is_source ? d.source : d.drain);
    if (k < d.fingers) st.gates.push_back(d.gate);
  }
  return draw_strip(st, rules, f, next_terminal);
}

DeviceGeometry draw_strip(const DiffusionStrip& d, const tech::RuleSet& rules, const GridFrame& f,
                          int* next_terminal) {
  const int fingers = int(d.gates.size());
  if (fingers < 1 || d.sd.size() != d.gates.size() + 1)
    fail(d.pos, d.name, "a diffusion strip needs n gates and n + 1 source/drain nets");
  const Coord grid = rules.grid();
  const Coord p = f.pitch;      // along x: columns
  const Coord py = f.py();      // along y: rows
  const Coord cont = rules.dbu("Cnt_a");
  const Coord act_encl = rules.dbu("Cnt_c");
  const Coord w = um(d.w_um), l = um(d.l_um);
  const bool hv = symbolic::is_thick_oxide(d.type);
  const bool pmos = symbolic::is_pmos(d.type);

  // Sizes the kit allows for this oxide (Gat_a1/a2 thin, Gat_a3/a4 thick).
  const char* l_rule = hv ? (pmos ? "Gat_a4" : "Gat_a3") : (pmos ? "Gat_a2" : "Gat_a1");
  if (l < rules.dbu(l_rule))
    fail(d.pos, d.name, "L = " + um_text(l) + " is below " + l_rule + " = " + um_text(rules.dbu(l_rule)) +
                            " for " + symbolic::to_string(d.type));
  if (l % (2 * grid) != 0)
    fail(d.pos, d.name, "L must be a multiple of " + um_text(2 * grid) + " so the gate centres on its track");
  if (w % grid != 0) fail(d.pos, d.name, "W must be a multiple of the " + um_text(grid) + " grid");
  if (w < cont + 2 * act_encl)
    fail(d.pos, d.name, "W = " + um_text(w) + " is narrower than one contact with its Activ enclosure (Cnt_a + 2 Cnt_c = " +
                            um_text(cont + 2 * act_encl) + ")");
  // Two grid pitches per finger must hold a contact and its Cnt_f space to the gate on each side.
  const Coord needed_pitch = cont + 2 * rules.dbu("Cnt_f") + l;
  if (2 * p < needed_pitch)
    fail(d.pos, d.name, "L = " + um_text(l) + " does not fit the finger pitch " + um_text(2 * p) +
                            " (Cnt_a + 2 Cnt_f + L = " + um_text(needed_pitch) + ")");
  const Coord sd_extension = p - l / 2 + cont / 2 + act_encl;
  if (sd_extension < rules.dbu("Act_c"))
    fail(d.pos, d.name, "source/drain extension below Act_c");

  DeviceGeometry g;
  g.name = d.name;
  g.thick_oxide = hv;
  g.pmos = pmos;
  auto& sh = g.shapes;

  // Contact rows: as many grid rows as the width holds.
  const int rows = int((w - cont - 2 * act_encl) / py) + 1;
  // contacts=between: one contact row half a pitch above the grid row; the
  // source/drain strips then span the grid rows either side of it.
  if (d.contacts_between && rows != 1)
    fail(d.pos, d.name, "contacts=between takes one contact row: W = " + um_text(w) + " holds " +
                            std::to_string(rows));
  if (d.contacts_between && py % (2 * grid) != 0)
    fail(d.pos, d.name, "contacts=between: half the row pitch " + um_text(py) + " is off the grid");
  const int node_rows = d.contacts_between ? 2 : rows;
  const Coord y_first = f.origin.y + d.row * py + (d.contacts_between ? py / 2 : 0);
  const Coord y_last = y_first + (rows - 1) * py;
  const Coord y_mid2 = y_first + y_last;  // twice the centre, stays integral
  Coord act_y0 = snap_down((y_mid2 - w) / 2, grid);
  Coord act_y1 = act_y0 + w;
  if (act_y1 < y_last + cont / 2 + act_encl) {  // snapping moved it too far down
    act_y0 += grid;
    act_y1 += grid;
  }
  const int cols = 2 * fingers + 1;  // S/D columns on even, gates on odd
  const Coord x_first = f.origin.x + d.col * p;
  const Coord x_last = x_first + 2 * fingers * p;
  g.activ = Rect(x_first - cont / 2 - act_encl, act_y0, x_last + cont / 2 + act_encl, act_y1);
  sh["Activ"].push_back(g.activ);

  // Gate head row: contact on GatPoly must keep Cnt_e from the Activ, and the
  // head must keep Gat_d from it.
  const Coord head = std::max(cont + 2 * rules.dbu("Cnt_d"), l);
  // Above the Activ by default; below it (head=below) for a device whose row
  // above is taken, such as a PMOS under the VDD rail.
  const Coord head_gap = std::max(rules.dbu("Cnt_e") + cont / 2, rules.dbu("Gat_d") + head / 2);
  int head_row;
  if (!d.head_below) {
    head_row = int((act_y1 + head_gap - f.origin.y + py - 1) / py);
  } else {
    Coord max_y = act_y0 - head_gap - f.origin.y;
    if (max_y < 0) fail(d.pos, d.name, "no routing row below the Activ for the gate head");
    head_row = int(max_y / py);
  }
  const Coord y_head = f.origin.y + head_row * py;

  const Coord endcap = rules.dbu("Gat_c");
  for (int k = 0; k < fingers; ++k) {
    Coord xg = x_first + (2 * k + 1) * p;
    if (!d.head_below)
      sh["GatPoly"].push_back(Rect(xg - l / 2, act_y0 - endcap, xg + l / 2, y_head));
    else
      sh["GatPoly"].push_back(Rect(xg - l / 2, y_head, xg + l / 2, act_y1 + endcap));
    sh["GatPoly"].push_back(square({xg, y_head}, head));
    sh["Cont"].push_back(square({xg, y_head}, cont));
  }
  if (fingers > 1 && d.joined_gates)  // poly bar joining the heads
    sh["GatPoly"].push_back(Rect(x_first + p - head / 2, y_head - head / 2,
                                 x_last - p + head / 2, y_head + head / 2));
  g.gate_over_activ = Rect(x_first + p - l / 2, act_y0, x_last - p + l / 2, act_y1);

  // Source/drain columns: contacts on each row, a Metal1 strip over them.
  const Coord strip = contact_strip_width(rules, f.wire_width);
  for (int k = 0; k <= 2 * fingers; k += 2) {
    Coord x = x_first + k * p;
    const std::string& net = d.sd[k / 2];
    int term = (*next_terminal)++;
    for (int r = 0; r < rows; ++r) sh["Cont"].push_back(square({x, y_first + r * py}, cont));
    for (int r = 0; r < node_rows; ++r) g.metal1.push_back({d.col + k, d.row + r, net, term});
    // A strip over too few contacts is below the Metal1 minimum area (M1_d).
    // Where the frame leaves room (f.stretch_strips), stretch it in place to
    // the area; otherwise lengthen it by whole nodes away from the gate head.
    const Coord y_node0 = f.origin.y + d.row * py, y_node1 = y_node0 + (node_rows - 1) * py;
    Coord lo = y_node0 - strip / 2, hi = y_node1 + strip - strip / 2;
    const double min_area = rules.um_value("M1_d");
    if (f.stretch_strips && to_um(strip) * to_um(hi - lo) < min_area) {
      Coord need = snap_up(Coord(std::ceil(min_area / to_um(strip) * 1000.0)), 2 * grid);
      Coord extra = (need - (hi - lo)) / 2;
      lo -= extra;
      hi += extra;
    }
    int beyond = 0;
    while (to_um(strip) * to_um(hi - lo + beyond * py) < min_area) {
      ++beyond;
      g.metal1.push_back({d.col + k, d.head_below ? d.row + node_rows - 1 + beyond : d.row - beyond, net, term});
    }
    if (d.head_below) hi += beyond * py;
    else lo -= beyond * py;
    sh["Metal1"].push_back(Rect(x - strip / 2, lo, x + strip - strip / 2, hi));
  }
  if (d.joined_gates) {
    // Gate bar over every column of the device so it meets M1_d on its own.
    int gate_term = (*next_terminal)++;
    for (int k = 0; k < cols; ++k) g.metal1.push_back({d.col + k, head_row, d.gates[0], gate_term});
    sh["Metal1"].push_back(Rect(x_first - strip / 2, y_head - strip / 2, x_last + strip - strip / 2, y_head + strip - strip / 2));
  } else {
    // Gates of different nets: a pad on each gate's own column, as wide as a
    // contact strip and stretched along y to M1_d.
    const double min_area = rules.um_value("M1_d");
    Coord h = strip;
    if (to_um(strip) * to_um(h) < min_area) h = snap_up(Coord(std::ceil(min_area / to_um(strip) * 1000.0)), 2 * grid);
    for (int k = 0; k < fingers; ++k) {
      int c = 2 * k + 1;
      Coord xg = x_first + c * p;
      g.metal1.push_back({d.col + c, head_row, d.gates[k], (*next_terminal)++});
      sh["Metal1"].push_back(Rect(xg - strip / 2, y_head - h / 2, xg + strip - strip / 2, y_head + h - h / 2));
    }
  }
  // Metal1 over the gates between the strips stays free of routes: keep it out.
  for (int k = 1; k < cols; k += 2)
    for (int r = 0; r < node_rows; ++r) g.blocked_metal1.push_back({d.col + k, d.row + r});

  if (pmos) {
    // pSD around the PFET: gate enclosure pSD_i (thin) / pSD_i1 (thick) and
    // Activ enclosure pSD_c in NWell, whichever is larger.
    Coord e = std::max(rules.dbu(hv ? "pSD_i1" : "pSD_i"), rules.dbu("pSD_c"));
    sh["pSD"].push_back(g.activ.grown(e));
  }
  return g;
}

DeviceGeometry draw_tap(const TapDecl& t, const tech::RuleSet& rules, const GridFrame& f,
                        int* next_terminal, const Coord* y_centre, Coord span_width) {
  const Coord p = f.pitch;      // along x: columns
  const Coord py = f.py();      // along y: rows
  const Coord cont = rules.dbu("Cnt_a");
  const Coord act_encl = rules.dbu("Cnt_c");
  DeviceGeometry g;
  g.name = t.name;
  g.is_tap = true;
  g.tap_kind = t.kind;
  const Coord x0 = f.origin.x + t.col * p;
  const Coord x1 = x0 + (t.contacts - 1) * p;
  const Coord y = y_centre ? *y_centre : f.origin.y + t.row * py;
  g.activ = Rect(x0 - cont / 2 - act_encl, y - cont / 2 - act_encl, x1 + cont / 2 + act_encl, y + cont / 2 + act_encl);
  if (span_width > 0) g.activ = Rect(0, g.activ.y0, span_width, g.activ.y1);
  // Act_d: the tap's Activ must reach the minimum area; say how many contacts it needs.
  double area = to_um(g.activ.width()) * to_um(g.activ.height());
  if (area < rules.um_value("Act_d"))
    fail(t.pos, t.name, "Activ area " + std::to_string(area) + " um2 is below Act_d; use more contacts");
  g.shapes["Activ"].push_back(g.activ);
  int term = (*next_terminal)++;
  for (int k = 0; k < t.contacts; ++k) {
    g.shapes["Cont"].push_back(square({x0 + k * p, y}, cont));
    g.metal1.push_back({t.col + k, t.row, t.net, term});
  }
  const Coord strip = contact_strip_width(rules, f.wire_width);
  g.shapes["Metal1"].push_back(Rect(x0 - strip / 2, y - strip / 2, x1 + strip - strip / 2, y + strip - strip / 2));
  if (t.kind == TapKind::Ptap) {
    // pSD over the substrate tie: Activ enclosure pSD_c1, at least pSD_a wide,
    // and covering each Cont by Cnt_g2.
    Coord e = std::max(rules.dbu("pSD_c1"), rules.dbu("Cnt_g2") - act_encl);
    Rect psd = g.activ.grown(e);
    // A full-span strip's pSD reaches past both side edges, so it merges with a
    // neighbour's strip instead of leaving a sliver between them.
    if (span_width > 0) psd = Rect(-2 * e, psd.y0, span_width + 2 * e, psd.y1);
    Coord short_side = std::min(psd.width(), psd.height());
    if (short_side < rules.dbu("pSD_a")) {
      Coord extra = snap_up((rules.dbu("pSD_a") - short_side + 1) / 2, rules.grid());
      psd = psd.grown(extra);
    }
    g.shapes["pSD"].push_back(psd);
  }
  return g;
}

}  // namespace apstep::devices
