#include "slice/cell_builder.h"

#include <algorithm>
#include <map>
#include <cmath>
#include <deque>
#include <numeric>
#include <set>
#include <sstream>

#include "devices/devices.h"
#include "devices/euler_order.h"
#include "router/maze_router.h"
#include "slice/connectivity_check.h"

namespace apstep::slice {

using devices::DeviceGeometry;
using symbolic::SymbolicCell;

namespace {

std::string um_text(Coord c) {
  std::ostringstream s;
  s << to_um(c) << " um";
  return s.str();
}

std::string node_text(const SliceTemplate& t, int layer, int ix, int iy) {
  std::ostringstream s;
  s << t.route_layers[layer].layer << " node (" << ix << "," << iy << ") at (" << to_um(t.x_of(ix)) << ", "
    << to_um(t.y_of(iy)) << ") um";
  return s.str();
}

// Union-find over terminal ids: fixed geometry of one net that shares a node
// (a tap under its rail) is one terminal.
struct Groups {
  std::vector<int> parent;
  int find(int a) { return parent[a] == a ? a : parent[a] = find(parent[a]); }
  void join(int a, int b) { parent[find(a)] = find(b); }
  int add() {
    parent.push_back(int(parent.size()));
    return int(parent.size()) - 1;
  }
};

// Grid nodes owned by fixed geometry, with the net and terminal of each.
struct FixedOwnership {
  const SliceTemplate& tmpl;
  std::map<std::tuple<int, int, int>, std::pair<std::string, int>> owner;  // (layer,ix,iy) -> (net, terminal)
  std::set<std::tuple<int, int, int>> blocked;
  Groups groups;

  explicit FixedOwnership(const SliceTemplate& t) : tmpl(t) {}

  void own(int layer, int ix, int iy, const std::string& net, int term, const std::string& who) {
    auto key = std::make_tuple(layer, ix, iy);
    auto it = owner.find(key);
    if (it != owner.end()) {
      if (it->second.first != net)
        throw BuildError(who + " puts net " + net + " on " + node_text(tmpl, layer, ix, iy) +
                         ", which already belongs to net " + it->second.first);
      groups.join(term, it->second.second);
      return;
    }
    owner.emplace(key, std::make_pair(net, term));
  }
};

// Euclidean distance between two rectangles (0 when they touch or overlap).
double distance_um(const Rect& a, const Rect& b) {
  double dx = std::max<double>({0.0, double(a.x0 - b.x1), double(b.x0 - a.x1)});
  double dy = std::max<double>({0.0, double(a.y0 - b.y1), double(b.y0 - a.y1)});
  return std::sqrt(dx * dx + dy * dy) / 1000.0;
}

}  // namespace

SliceTemplate frame_for(const SymbolicCell& src, const SliceTemplate& frame) {
  if (!frame.is_row()) {
    if (src.size.sites)
      throw BuildError(src.size.pos.str() + ": 'size' is for row frames; template " + frame.name + " is a fixed slice");
    return frame;
  }
  if (!src.size.sites)
    throw BuildError(src.template_pos.str() + ": a cell in row frame " + frame.name +
                     " needs 'size sites=N rows=M bottom=NET'");
  try {
    return frame.sized_for(src.size.sites, src.size.rows, src.size.bottom);
  } catch (const TemplateError& e) {
    throw BuildError(src.size.pos.str() + ": " + e.what());
  }
}

BuildReport build_slice(const SymbolicCell& src, const SliceTemplate& frame, const tech::RuleSet& rules,
                        const tech::LayerMap& layers, Layout& layout) {
  BuildReport report;
  if (layout.find(src.name)) throw BuildError("cell " + src.name + " is built twice");
  if (src.template_name != frame.name)
    throw BuildError(src.template_pos.str() + ": source wants template " + src.template_name + ", given " + frame.name);
  const SliceTemplate tmpl = frame_for(src, frame);

  const Coord p = tmpl.pitch();
  const Coord py = tmpl.pitch_y();
  const Coord W = tmpl.width(), H = tmpl.height();
  const Coord grid = rules.grid();
  if (p % grid || py % grid || W % grid || H % grid || tmpl.offset_x() % grid || tmpl.offset_y() % grid) throw BuildError(tmpl.file + ": template numbers are off the kit grid");

  // ---- routing grid from the kit's rule values --------------------------------
  RoutingGrid rg;
  rg.origin = {tmpl.offset_x(), tmpl.offset_y()};
  rg.pitch = p;
  rg.pitch_y = py == p ? 0 : py;
  rg.nx = tmpl.nodes_x();
  rg.ny = tmpl.nodes_y();
  Coord wire = 0;
  for (size_t i = 0; i < tmpl.route_layers.size(); ++i) {
    bool m1 = i == 0;
    // A via landing is the via plus its end-cap enclosure on every side
    // (V1_c1 / Vn_c1); wires are drawn as wide as landings so one pad shape
    // serves both, and never narrower than the layer's minimum width.
    Coord landing = (m1 ? rules.dbu("V1_a") : rules.dbu("Vn_a")) + 2 * std::max(rules.dbu("V1_c1"), rules.dbu("Vn_c1"));
    wire = std::max({wire, landing, rules.dbu(m1 ? "M1_a" : "Mn_a")});
  }
  for (size_t i = 0; i < tmpl.route_layers.size(); ++i) {
    bool m1 = i == 0;
    const std::string& name = tmpl.route_layers[i].layer;
    if (name != "Metal" + std::to_string(i + 1))
      throw BuildError(tmpl.file + ": route layers must be Metal1, Metal2, ... in order (found " + name + ")");
    RouteLayer rl{name, layers[name], wire, rules.dbu(m1 ? "M1_b" : "Mn_b"),
                  rules.um_value(m1 ? "M1_d" : "Mn_d"), tmpl.route_layers[i].horizontal};
    if (tmpl.oriented_pads) {
      // The via's end-cap enclosure (V1_c1 / Vn_c1) along the preferred
      // direction only; across it the side enclosure of the metal below
      // (V1_c / Vn_c) and above (Mn_c), and never below the minimum width.
      Coord via = rules.dbu(m1 ? "V1_a" : "Vn_a");
      Coord along = via + 2 * rules.dbu(m1 ? "V1_c1" : "Vn_c1");
      Coord side = std::max(rules.dbu(m1 ? "V1_c" : "Vn_c"), m1 ? Coord(0) : rules.dbu("Mn_c"));
      Coord across = std::max(via + 2 * side, rules.dbu(m1 ? "M1_a" : "Mn_a"));
      rl.wire_width = rl.horizontal ? along : across;
      rl.wire_height = rl.horizontal ? across : along;
    }
    rg.layers.push_back(rl);
    if (i + 1 < tmpl.route_layers.size()) {
      std::string via = "Via" + std::to_string(i + 1);
      rg.vias.push_back({via, layers[via], rules.dbu(i == 0 ? "V1_a" : "Vn_a"), rules.dbu(i == 0 ? "V1_b" : "Vn_b")});
    }
  }
  if (auto faults = rg.validate(); !faults.empty()) {
    std::string all;
    for (auto& f : faults) all += "\n  " + f;
    throw BuildError(tmpl.file + ": routing pitch " + um_text(p) + " breaks the kit's rules:" + all);
  }

  Cell& cell = layout.add_cell(src.name);
  auto draw = [&](const std::string& layer, const Rect& r) { cell.add(layers[layer], r); };

  FixedOwnership fixed(tmpl);
  std::map<int, std::string> terminal_net;
  std::map<int, std::string> terminal_what;  // for self-check messages
  std::map<int, Point> terminal_probe;        // where a terminal's metal is, when not at its nodes
  int next_terminal = 0;
  auto new_terminal = [&](const std::string& net) {
    int t = next_terminal++;
    while (int(fixed.groups.parent.size()) <= t) fixed.groups.add();
    terminal_net[t] = net;
    return t;
  };

  // ---- devices and taps ------------------------------------------------------
  devices::GridFrame dframe{{tmpl.offset_x(), tmpl.offset_y()}, p, py == p ? 0 : py, wire, tmpl.oriented_pads};
  // Slices: ThickGateOx above one edge, full width. Rows: boxes the source
  // places ('thick_oxide cover ...'); thin devices keep TGO_b / TGO_d from them.
  const bool tgo_regions = tmpl.is_row();
  const Coord tgo_edge = tgo_regions ? 0 : tmpl.thick_oxide_edge();
  // Devices drawn in a chain are one unit, named after the chain; a well or a
  // thick-oxide box may name the chain or any of its devices.
  std::map<std::string, std::string> unit_of;
  for (const auto& d : src.devices)
    if (!d.chain.empty()) unit_of[d.name] = d.chain;
  auto unit = [&](const std::string& n) {
    auto it = unit_of.find(n);
    return it == unit_of.end() ? n : it->second;
  };
  std::map<std::string, int> thick_region_of;
  for (size_t k = 0; k < src.thick_oxide.size(); ++k)
    for (const auto& n : src.thick_oxide[k].cover) thick_region_of[unit(n)] = int(k);
  if (!tgo_regions && !src.thick_oxide.empty())
    throw BuildError(src.thick_oxide[0].pos.str() + ": template " + tmpl.name +
                     " places ThickGateOx itself (thick_oxide_edge); 'thick_oxide' is for row frames");
  std::map<std::string, DeviceGeometry> geometry;
  std::map<std::string, const symbolic::DeviceDecl*> device_decl;
  std::map<std::string, const symbolic::TapDecl*> tap_decl;
  auto take_geometry = [&](DeviceGeometry g, const symbolic::SourcePos& pos) {
    for (const auto& [layer, rects] : g.shapes)
      for (const Rect& r : rects) draw(layer, r);
    for (const auto& n : g.metal1) {
      while (int(fixed.groups.parent.size()) <= n.terminal) fixed.groups.add();
      terminal_net[n.terminal] = n.net;
      terminal_what.emplace(n.terminal, g.name + " terminal on " + n.net);
      if (n.ix < 0 || n.iy < 0 || n.ix >= rg.nx || n.iy >= rg.ny)
        throw BuildError(pos.str() + ": " + g.name + " reaches outside the slice");
      fixed.own(0, n.ix, n.iy, n.net, n.terminal, pos.str() + ": " + g.name);
    }
    for (const auto& b : g.blocked_metal1) fixed.blocked.insert({0, b.first, b.second});
    // A row's taps sit on the rails' centre lines, half outside the outline,
    // exactly as the kit's cells draw them.
    const Coord y_reach = tmpl.is_row() && g.is_tap ? um(tmpl.row_rail_width_um) / 2 : 0;
    const Coord x_keep = g.is_tap && g.activ.x0 == 0 && g.activ.x1 == W ? 0 : um(tmpl.keepout_um);  // span=full
    if (g.activ.x0 < x_keep || g.activ.x1 > W - x_keep || g.activ.y0 < -y_reach || g.activ.y1 > H + y_reach)
      throw BuildError(pos.str() + ": " + g.name + " lies in the slice's edge keep-out or outside it");
    geometry.emplace(g.name, std::move(g));
  };
  // The units: every device outside a chain, and one per chain (its gates
  // ordered along shared diffusion by an Euler path, devices/euler_order.h).
  std::deque<symbolic::DeviceDecl> chain_units;
  std::vector<const symbolic::DeviceDecl*> units;
  for (const auto& d : src.devices)
    if (d.chain.empty()) units.push_back(&d);
  for (const auto& c : src.chains) {
    symbolic::DeviceDecl u;
    u.name = c.name;
    u.type = c.type;
    u.col = c.col;
    u.row = c.row;
    u.w_um = c.w_um;
    u.l_um = c.l_um;
    u.bulk = c.bulk;
    u.head_below = c.head_below;
    u.chain = c.name;
    u.pos = c.pos;
    chain_units.push_back(u);
    units.push_back(&chain_units.back());
  }
  auto draw_chain = [&](const symbolic::DeviceDecl& c) {
    std::vector<devices::ChainGate> gates;
    for (const auto& d : src.devices)
      if (d.chain == c.name)
        for (int f = 0; f < d.fingers; ++f) gates.push_back({d.name, d.gate, d.drain, d.source});
    DeviceGeometry merged;
    int col = c.col;
    for (const auto& trail : devices::euler_trails(gates)) {
      devices::DiffusionStrip st = devices::strip_of(c);
      st.col = col;
      st.joined_gates = false;
      st.sd.push_back(trail.front().left);
      for (const auto& pg : trail) st.gates.push_back(pg.gate), st.sd.push_back(pg.right);
      DeviceGeometry g = devices::draw_strip(st, rules, dframe, &next_terminal);
      // The next strip starts two columns on: one empty S/D place keeps Act_b.
      col += 2 * int(trail.size()) + 2;
      if (merged.name.empty()) {
        merged = std::move(g);
        continue;
      }
      for (auto& [layer, rects] : g.shapes) merged.shapes[layer].insert(merged.shapes[layer].end(), rects.begin(), rects.end());
      merged.metal1.insert(merged.metal1.end(), g.metal1.begin(), g.metal1.end());
      merged.blocked_metal1.insert(merged.blocked_metal1.end(), g.blocked_metal1.begin(), g.blocked_metal1.end());
      merged.activ = merged.activ.united(g.activ);
      merged.gate_over_activ = merged.gate_over_activ.united(g.gate_over_activ);
    }
    return merged;
  };
  for (const symbolic::DeviceDecl* dp : units) {
    const symbolic::DeviceDecl& d = *dp;
    device_decl[d.name] = &d;
    DeviceGeometry g;
    try {
      g = d.chain.empty() ? devices::draw_mos(d, rules, dframe, &next_terminal) : draw_chain(d);
    } catch (const devices::DeviceError& e) {
      throw BuildError(e.what());
    }
    // The thick-oxide edge: thick devices wholly above it with TGO_a / TGO_c,
    // thin ones below it with TGO_b / TGO_d.
    if (tgo_regions) {
      bool covered = thick_region_of.count(d.name) != 0;
      if (g.thick_oxide && !covered)
        throw BuildError(d.pos.str() + ": " + d.name + " (" + symbolic::to_string(d.type) +
                         ") is thick-oxide: list it in a 'thick_oxide cover ...' statement");
      if (!g.thick_oxide && covered)
        throw BuildError(d.pos.str() + ": " + d.name + " (" + symbolic::to_string(d.type) +
                         ") is thin-oxide and may not sit under ThickGateOx");
    } else if (g.thick_oxide) {
      if (g.activ.y0 < tgo_edge + rules.dbu("TGO_a") || g.gate_over_activ.y0 < tgo_edge + rules.dbu("TGO_c"))
        throw BuildError(d.pos.str() + ": " + d.name + " (" + symbolic::to_string(d.type) +
                         ") must sit above the thick-oxide edge y = " + um_text(tgo_edge) + " by TGO_c = " +
                         um_text(rules.dbu("TGO_c")) + " (its Activ starts at " + um_text(g.activ.y0) + ")");
    } else if (g.activ.y1 > tgo_edge - rules.dbu("TGO_b") || g.gate_over_activ.y1 > tgo_edge - rules.dbu("TGO_d")) {
      throw BuildError(d.pos.str() + ": " + d.name + " (" + symbolic::to_string(d.type) +
                       ") is thin-oxide and must stay below the thick-oxide edge y = " + um_text(tgo_edge) +
                       " by TGO_d = " + um_text(rules.dbu("TGO_d")) + " (its Activ ends at " + um_text(g.activ.y1) + ")");
    }
    take_geometry(std::move(g), d.pos);
    ++report.devices;
  }
  // Contacts of the full-span taps along each rail: the strip may run at most
  // LU_d (the substrate/well tie Activ beyond its Cont) past the nearest one.
  std::map<Coord, std::pair<std::string, std::vector<Coord>>> span_contacts;
  for (const auto& t : src.taps) {
    tap_decl[t.name] = &t;
    Coord y = tmpl.y_of(t.row);
    bool thick = tgo_regions ? thick_region_of.count(t.name) != 0 : y >= tgo_edge;
    DeviceGeometry g;
    try {
      // In a row, a tap on a rail's node sits on the rail's centre line.
      const Coord* on_rail = nullptr;
      Coord rail_y = 0;
      for (const RowRail& r : tmpl.row_rails) {
        Coord ry = um(r.y_um), half = um(r.width_um) / 2;
        Rect pad = rg.pad(0, t.col, t.row);
        if (r.net == t.net && pad.y0 <= ry + half && pad.y1 >= ry - half) rail_y = ry, on_rail = &rail_y;
      }
      if (t.full_span && !tmpl.is_row())
        throw BuildError(t.pos.str() + ": span=full is for row frames (a tap along a rail)");
      if (t.full_span && !on_rail)
        throw BuildError(t.pos.str() + ": tap " + t.name + " has span=full but is not on a rail of net " + t.net);
      g = devices::draw_tap(t, rules, dframe, &next_terminal, on_rail, t.full_span ? W : 0);
      if (on_rail)  // its metal is on the rail's centre line, not at its node
        for (const auto& n : g.metal1) terminal_probe[n.terminal] = {tmpl.x_of(n.ix), rail_y};
      if (t.full_span) {
        auto& sc = span_contacts[rail_y];
        sc.first += (sc.first.empty() ? "" : ", ") + t.name;
        for (int k = 0; k < t.contacts; ++k) sc.second.push_back(tmpl.x_of(t.col + k));
      }
    } catch (const devices::DeviceError& e) {
      throw BuildError(e.what());
    }
    if (!tgo_regions && (thick ? g.activ.y0 < tgo_edge + rules.dbu("TGO_a") : g.activ.y1 >  tgo_edge - rules.dbu("TGO_b")))
      throw BuildError(t.pos.str() + ": tap " + t.name + " straddles the thick-oxide edge (TGO_a / TGO_b)");
    g.thick_oxide = thick;
    take_geometry(std::move(g), t.pos);
    ++report.taps;
  }

  if (rules.has("LU_d"))
    for (auto& [ry, names_xs] : span_contacts) {
      auto& xs = names_xs.second;
      std::sort(xs.begin(), xs.end());
      const Coord half = rules.dbu("Cnt_a") / 2;
      Coord worst = std::max(xs.front() - half, W - (xs.back() + half));
      for (size_t i = 1; i < xs.size(); ++i) worst = std::max(worst, (xs[i] - xs[i - 1]) / 2 - half);
      if (worst > rules.dbu("LU_d"))
        throw BuildError("cell " + src.name + ": the full-span tap strip at y = " + um_text(ry) + " (" + names_xs.first +
                         ") runs " + um_text(worst) + " from its nearest contact, beyond LU_d = " +
                         um_text(rules.dbu("LU_d")) + ": add contacts");
    }

  // ---- wells -----------------------------------------------------------------
  std::map<std::string, std::string> well_of;  // device/tap -> well name
  std::vector<std::pair<std::string, Rect>> well_boxes;
  // In a row, an NWell on a rail's net (VDD) joins the band that every kit
  // cell draws along that rail: full width plus the overhang, past the rail
  // by the same reach, so it merges with the neighbours' wells.
  const Coord ov = um(tmpl.nwell_overhang_um), beyond = um(tmpl.nwell_beyond_um);
  auto nearest_rail = [&](const std::string& net, const Rect& box) -> const RowRail* {
    const RowRail* best = nullptr;
    Coord best_d = 0;
    for (const RowRail& r : tmpl.row_rails) {
      if (r.net != net) continue;
      Coord y = um(r.y_um), d = std::min(std::abs(box.y0 - y), std::abs(box.y1 - y));
      if (box.y0 <= y && y <= box.y1) d = 0;
      if (!best || d < best_d) best = &r, best_d = d;
    }
    return best;
  };
  // The well as drawn: the band, and the devices' box stretched to meet it
  // (only as wide as the devices, so a well on another net can sit beside).
  auto row_well = [&](const symbolic::WellDecl& w, Rect box) {
    std::vector<Rect> out;
    const RowRail* r = w.band == "none" ? nullptr : nearest_rail(w.net, box);
    if (r) {
      Coord y = um(r->y_um);
      Coord x0 = w.band == "right" ? box.x0 : -ov, x1 = w.band == "left" ? box.x1 : W + ov;
      Rect band(x0, y - beyond, x1, y + beyond);
      out.push_back(band);
      box = box.united(Rect(box.x0, std::min(box.y1, band.y1), box.x1, std::max(box.y0, band.y0)));
      // A band from one side reaches past that edge with the devices' box as
      // well, so it overlaps the neighbour's well instead of leaving a sliver.
      if (w.band == "left") box = box.united(Rect(-ov, box.y0, box.x0, box.y1));
      if (w.band == "right") box = box.united(Rect(box.x1, box.y0, W + ov, box.y1));
      // A neighbour's well may reach `ov` into this cell at the side: a column
      // ending nearer than NW_b to that would leave a notch, so it runs on to
      // the edge and merges instead.
      // The run-on covers what every kit cell's well covers at its edge (the
      // frame's nwell_edge), no more: a neighbour's NMOS keeps NW_d from it.
      const Coord nw_b = rules.dbu("NW_b");
      const Coord eov = um(tmpl.nwell_edge_overhang_um), edepth = um(tmpl.nwell_edge_depth_um);
      const Coord ry0 = std::max(box.y0, y - edepth), ry1 = std::min(box.y1, y + edepth);
      if (w.band != "right" && box.x0 > -eov && box.x0 < ov + nw_b) out.push_back(Rect(-eov, ry0, box.x0, ry1));
      if (w.band != "left" && box.x1 < W + eov && box.x1 > W - ov - nw_b) out.push_back(Rect(box.x1, ry0, W + eov, ry1));
    }
    out.push_back(box);
    return out;
  };
  // What a neighbour may draw of its VDD NWell inside or next to this cell:
  // the band along each rail of a well net (above and below) and the side
  // overhang down to the band's depth; a well on another net keeps NW_b1.
  auto check_row_wells = [&](const std::vector<std::pair<std::string, Rect>>& mine) {
    const Coord depth = um(tmpl.nwell_depth_um);
    std::set<std::string> band_nets;
    for (const auto& [net, box] : mine)
      if (nearest_rail(net, box)) band_nets.insert(net);
    band_nets.insert(tmpl.row_rail_nets.back());  // the row's power rail: every kit cell has its well
    std::vector<std::pair<std::string, Rect>> foreign;
    const Coord far = 1000 * W;
    for (const RowRail& r : tmpl.row_rails) {
      if (!band_nets.count(r.net)) continue;
      Coord y = um(r.y_um);
      if (y == 0 || y == H)  // an inner rail of a multi-row cell has no cells above/below it
        foreign.push_back({r.net + " NWell of the cells above/below", Rect(-far, y - beyond, far + W, y + beyond)});
      foreign.push_back({r.net + " NWell of the left neighbour", Rect(-far, y - depth, ov, y + depth)});
      foreign.push_back({r.net + " NWell of the right neighbour", Rect(W - ov, y - depth, far + W, y + depth)});
    }
    for (const auto& [net, box] : mine) {
      if (band_nets.count(net)) continue;
      const double need = rules.um_value("NW_b1");
      for (const auto& [what, other] : foreign)
        if (distance_um(box, other) < need - 1e-9)
          throw BuildError("cell " + src.name + ": the " + net + " NWell is " + std::to_string(distance_um(box, other)) +
                           " um from the " + what + ", below NW_b1 = " + std::to_string(need) + " um");
      for (const auto& [onet, obox] : mine)
        if (onet != net && distance_um(box, obox) < need - 1e-9)
          throw BuildError("cell " + src.name + ": the " + net + " NWell is " + std::to_string(distance_um(box, obox)) +
                           " um from the " + onet + " NWell, below NW_b1 = " + std::to_string(need) + " um");
    }
  };
  for (const auto& w : src.wells) {
    Rect box;
    std::set<std::string> seen;
    for (const std::string& member : w.cover) {
      const std::string name = unit(member);
      if (!seen.insert(name).second) continue;  // two devices of one chain
      if (well_of.count(name))
        throw BuildError(w.pos.str() + ": " + name + " is already in well " + well_of[name]);
      well_of[name] = w.name;
      const DeviceGeometry& g = geometry.at(name);
      Coord encl;
      if (g.is_tap) {
        if (g.tap_kind != symbolic::TapKind::Ntap)
          throw BuildError(w.pos.str() + ": well " + w.name + " covers " + name + ", a ptap (substrate ties stay outside NWell)");
        if (tap_decl[name]->net != w.net)
          throw BuildError(w.pos.str() + ": ntap " + name + " is on net " + tap_decl[name]->net + " but well " + w.name +
                           " is net " + w.net);
        encl = rules.dbu(g.thick_oxide ? "NW_e1" : "NW_e");
      } else {
        if (!g.pmos) throw BuildError(w.pos.str() + ": well " + w.name + " covers " + name + ", an NMOS");
        if (device_decl[name]->bulk != w.net)
          throw BuildError(device_decl[name]->pos.str() + ": " + name + " has bulk " + device_decl[name]->bulk +
                           " but sits in well " + w.name + " of net " + w.net);
        encl = rules.dbu(g.thick_oxide ? "NW_c1" : "NW_c");
      }
      // A full-span rail tap lies in the band (which encloses it by NW_e); it
      // must not stretch the devices' column across the cell.
      if (g.is_tap && tap_decl[name]->full_span) {
        if (g.thick_oxide) throw BuildError(tap_decl[name]->pos.str() + ": a span=full tap must be thin-oxide (NW_e1)");
        continue;
      }
      box = box.united(g.activ.grown(encl));
    }
    bool has_tap = false;
    for (const std::string& name : w.cover) has_tap |= geometry.at(unit(name)).is_tap;
    if (!has_tap) throw BuildError(w.pos.str() + ": well " + w.name + " has no ntap: its net " + w.net + " would float");
    Coord min_w = rules.dbu("NW_a");
    if (box.width() < min_w) box = box.grown((min_w - box.width() + 1) / 2, 0);
    if (box.height() < min_w) box = box.grown(0, (min_w - box.height() + 1) / 2);
    box = Rect(tech::snap_down(box.x0, grid), tech::snap_down(box.y0, grid), tech::snap_up(box.x1, grid),
               tech::snap_up(box.y1, grid));
    for (const Rect& r : tmpl.is_row() ? row_well(w, box) : std::vector<Rect>{box}) {
      draw("NWell", r);
      well_boxes.push_back({w.net, r});
    }
    ++report.wells;
  }
  if (tmpl.is_row()) check_row_wells(well_boxes);
  // Two PMOS of one NWell whose pSD boxes come closer than pSD_b share one
  // implant: the gap between them, over their common span, is filled with pSD
  // (a stack of PMOS in a narrow well cannot always keep 2 x the enclosure +
  // pSD_b apart on the grid). Only a gap straight across is filled, and only
  // where the fill keeps pSD_d from every N+ Activ (an ntap, an NMOS);
  // otherwise the source is refused with both names.
  {
    const Coord space = rules.dbu("pSD_b");
    std::vector<std::string> pmos_names;
    for (const auto& [name, g] : geometry)
      if (!g.is_tap && g.pmos) pmos_names.push_back(name);
    auto psd_of = [&](const std::string& n) {
      auto it = geometry.at(n).shapes.find("pSD");
      return it == geometry.at(n).shapes.end() ? std::vector<Rect>{} : it->second;
    };
    for (size_t i = 0; i < pmos_names.size(); ++i)
      for (size_t j = i + 1; j < pmos_names.size(); ++j) {
        const std::string &na = pmos_names[i], &nb = pmos_names[j];
        if (!well_of.count(na) || well_of[na] != well_of[nb]) continue;
        for (const Rect& a : psd_of(na))
          for (const Rect& b : psd_of(nb)) {
            const Coord gx = std::max(a.x0, b.x0) - std::min(a.x1, b.x1);  // > 0: apart along x
            const Coord gy = std::max(a.y0, b.y0) - std::min(a.y1, b.y1);
            if (gx <= 0 && gy <= 0) continue;  // they overlap or touch: one implant already
            if (distance_um(a, b) >= to_um(space) - 1e-9) continue;
            Rect bridge;
            if (gx < 0)
              bridge = Rect(std::max(a.x0, b.x0), std::min(a.y1, b.y1), std::min(a.x1, b.x1), std::max(a.y0, b.y0));
            else if (gy < 0)
              bridge = Rect(std::min(a.x1, b.x1), std::max(a.y0, b.y0), std::max(a.x0, b.x0), std::min(a.y1, b.y1));
            else
              throw BuildError(device_decl[na]->pos.str() + ": the pSD of " + na + " and " + nb + " are " +
                               std::to_string(distance_um(a, b)) + " um apart corner to corner, below pSD_b = " +
                               um_text(space) + ": move one of them");
            // N+ Activ (an ntap or an NMOS) keeps pSD_d from the filled gap.
            const Rect reach = bridge.grown(rules.dbu("pSD_d"));
            for (const auto& [name, g] : geometry) {
              const bool p_plus = g.pmos || (g.is_tap && g.tap_kind == symbolic::TapKind::Ptap);
              if (!p_plus && g.activ.overlaps(reach))
                throw BuildError(device_decl[na]->pos.str() + ": the pSD of " + na + " and " + nb + " are " +
                                 std::to_string(distance_um(a, b)) + " um apart (pSD_b = " + um_text(space) +
                                 ") and filling the gap would come within pSD_d of " + name +
                                 "'s N+ Activ: move one of them");
            }
            draw("pSD", bridge);
          }
      }
  }
  for (const auto& [name, g] : geometry) {
    bool in_well = well_of.count(name) != 0;
    if (g.is_tap && g.tap_kind == symbolic::TapKind::Ntap && !in_well)
      throw BuildError(tap_decl[name]->pos.str() + ": ntap " + name + " is in no well");
    if (!g.is_tap && g.pmos && !in_well)
      throw BuildError(device_decl[name]->pos.str() + ": " + name + " is a PMOS in no NWell (add it to a 'well')");
  }
  // NMOS bulks are the substrate: the net of the substrate ties.
  std::set<std::string> substrate_nets;
  for (const auto& t : src.taps)
    if (t.kind == symbolic::TapKind::Ptap) substrate_nets.insert(t.net);
  for (const auto& d : src.devices)
    if (!symbolic::is_pmos(d.type) && !substrate_nets.count(d.bulk))
      throw BuildError(d.pos.str() + ": " + d.name + " has bulk " + d.bulk +
                       ", but the substrate is tied only to " +
                       (substrate_nets.empty() ? std::string("nothing (add a ptap)") : *substrate_nets.begin()));

  // ---- the template: thick oxide, rails, pin tracks -------------------------
  if (!tgo_regions) {
    draw("ThickGateOx", Rect(0, tgo_edge, W, H));
  } else {
    // One box per 'thick_oxide' statement: its devices' Activ grown by TGO_a
    // and gates by TGO_c, at least TGO_f wide; it stays TGO_d inside the
    // cell (a neighbour may have a thin gate at its edge) and keeps TGO_b /
    // TGO_d from this cell's thin devices.
    std::vector<Rect> boxes;
    for (const auto& decl : src.thick_oxide) {
      Rect box;
      for (const std::string& n : decl.cover) {
        const DeviceGeometry& g = geometry.at(unit(n));
        if (!g.thick_oxide)
          throw BuildError(decl.pos.str() + ": " + n + " is thin-oxide and may not sit under ThickGateOx");
        box = box.united(g.activ.grown(rules.dbu("TGO_a")));
        if (!g.gate_over_activ.empty()) box = box.united(g.gate_over_activ.grown(rules.dbu("TGO_c")));
      }
      const Coord min_w = rules.dbu("TGO_f");
      if (box.width() < min_w) box = box.grown((min_w - box.width() + 1) / 2, 0);
      if (box.height() < min_w) box = box.grown(0, (min_w - box.height() + 1) / 2);
      box = Rect(tech::snap_down(box.x0, grid), tech::snap_down(box.y0, grid), tech::snap_up(box.x1, grid),
                 tech::snap_up(box.y1, grid));
      const Coord margin = rules.dbu("TGO_d");
      if (box.x0 < margin || box.y0 < margin || box.x1 > W - margin || box.y1 > H - margin)
        throw BuildError(decl.pos.str() + ": the ThickGateOx box (" + um_text(box.x0) + ", " + um_text(box.y0) +
                         ") .. (" + um_text(box.x1) + ", " + um_text(box.y1) + ") comes closer than TGO_d = " +
                         um_text(margin) + " to the cell edge");
      for (const auto& [name, g] : geometry) {
        if (g.thick_oxide) continue;
        bool near = g.activ.grown(rules.dbu("TGO_b")).overlaps(box) ||
                    (!g.gate_over_activ.empty() && g.gate_over_activ.grown(rules.dbu("TGO_d")).overlaps(box));
        if (near)
          throw BuildError(decl.pos.str() + ": thin-oxide " + name + " is within TGO_b / TGO_d of the ThickGateOx box");
      }
      for (const Rect& other : boxes)
        if (distance_um(box, other) < rules.um_value("TGO_e") - 1e-9 && !box.overlaps(other))
          throw BuildError(decl.pos.str() + ": two ThickGateOx boxes closer than TGO_e");
      boxes.push_back(box);
      draw("ThickGateOx", box);
    }
  }
  // A row cell carries its outline as the kit's cells do (prBoundary.boundary):
  // the placer's and the abutment checks' idea of where the cell ends.
  if (tmpl.is_row()) draw("prBoundary.boundary", Rect(0, 0, W, H));
  const Coord keep = um(tmpl.keepout_um);
  std::set<std::tuple<int, int, int>> row_rail_nodes;  // nodes whose pad reaches past the rail
  for (const RowRail& r : tmpl.row_rails) {
    // The kit's rail: centred on the row boundary, full width, a pin.
    int li = tmpl.layer_index(r.layer);
    int term = new_terminal(r.net);
    Coord y = um(r.y_um), half = um(r.width_um) / 2;
    Rect rail(0, y - half, W, y + half);
    draw(r.layer, rail);
    draw(r.layer + ".pin", rail);
    cell.add_label(layers[r.layer + ".text"], {W / 2, y}, r.net);
    terminal_probe[term] = {W / 2, y};
    terminal_what[term] = r.net + " rail at y = " + um_text(y);
    // Nodes whose pad touches the rail are the rail's; nodes whose pad comes
    // within the wide-metal space (M1_e / Mn_e) of it stay empty.
    const Coord wide_space = rules.dbu(li == 0 ? "M1_e" : "Mn_e");
    for (int iy = 0; iy < rg.ny; ++iy)
      for (int ix = 0; ix < rg.nx; ++ix) {
        Rect pad = rg.pad(li, ix, iy);
        if (pad.overlaps(rail) || pad.y1 == rail.y0 || pad.y0 == rail.y1) {
          fixed.own(li, ix, iy, r.net, term, tmpl.file + ": rail " + r.net);
          row_rail_nodes.insert({li, ix, iy});
        }
        else if (pad.grown(wide_space).overlaps(rail))
          fixed.blocked.insert({li, ix, iy});
      }
  }
  for (const Rail& r : tmpl.rails) {
    int li = tmpl.layer_index(r.layer);
    int term = new_terminal(r.net);
    for (int ix = 0; ix < rg.nx; ++ix)
      for (int iy = r.row_lo; iy <= r.row_hi; ++iy) fixed.own(li, ix, iy, r.net, term, tmpl.file + ": rail " + r.net);
  }
  for (const Rail& r : tmpl.rails) {
    int li = tmpl.layer_index(r.layer);
    Rect rail(0, r.row_lo * p - wire / 2, W, r.row_hi * p + wire - wire / 2);
    draw(r.layer, rail);
    draw(r.layer + ".pin", rail);
    cell.add_label(layers[r.layer + ".text"], {keep, (r.row_lo + r.row_hi) / 2 * p}, r.net);
    // Wide metal needs more than the grid's spacing (M1_e / Mn_e): keep the
    // rows next to a rail free on its layer.
    for (int ix = 0; ix < rg.nx; ++ix) {
      fixed.blocked.insert({li, ix, r.row_lo - 1});
      fixed.blocked.insert({li, ix, r.row_hi + 1});
    }
  }
  for (const auto& pin : src.pins) {
    if (pin.track.empty()) {
      // A pin inside the cell: a vertical run of nodes on its layer.
      int li = tmpl.layer_index(pin.layer);
      if (li < 0) throw BuildError(pin.pos.str() + ": pin " + pin.net + " is on " + pin.layer + ", no routing layer of " + tmpl.name);
      if (pin.col < 0 || pin.col >= rg.nx || pin.row < 0 || pin.row + pin.span > rg.ny)
        throw BuildError(pin.pos.str() + ": pin " + pin.net + " lies outside the cell's routing grid");
      int term = new_terminal(pin.net);
      Rect shape;
      for (int iy = pin.row; iy < pin.row + pin.span; ++iy) {
        fixed.own(li, pin.col, iy, pin.net, term, pin.pos.str() + ": pin " + pin.net);
        shape = shape.united(rg.pad(li, pin.col, iy));
      }
      // A pin on Metal1 is as wide as a contact strip, so a via lands anywhere on it.
      if (li == 0) {
        Coord strip = devices::contact_strip_width(rules, wire);
        Coord xc = tmpl.x_of(pin.col);
        shape = shape.united(Rect(xc - strip / 2, shape.y0, xc + strip - strip / 2, shape.y1));
      }
      draw(pin.layer, shape);
      draw(pin.layer + ".pin", shape);
      cell.add_label(layers[pin.layer + ".text"], {tmpl.x_of(pin.col), (shape.y0 + shape.y1) / 2}, pin.net);
      continue;
    }
    const Track* t = tmpl.find_track(pin.track);
    if (!t) throw BuildError(pin.pos.str() + ": template " + tmpl.name + " has no track '" + pin.track + "'");
    int li = tmpl.layer_index(t->layer);
    int term = new_terminal(pin.net);
    int lo = t->from_bottom ? 0 : tmpl.rows() - t->length;
    int hi = t->from_bottom ? t->length : tmpl.rows();
    for (int iy = lo; iy <= hi; ++iy) fixed.own(li, t->col, iy, pin.net, term, pin.pos.str() + ": pin " + pin.net);
    Coord x = t->col * p;
    Rect shape(x - wire / 2, t->from_bottom ? 0 : lo * p - wire / 2, x + wire - wire / 2,
               t->from_bottom ? hi * p + wire - wire / 2 : H);
    draw(t->layer, shape);
    draw(t->layer + ".pin", shape);
    cell.add_label(layers[t->layer + ".text"], {x, t->from_bottom ? p : H - p}, pin.net);
  }
  auto has_rail = [&](const std::string& net) {
    if (tmpl.find_rail_for_net(net)) return true;
    for (const RowRail& r : tmpl.row_rails)
      if (r.net == net) return true;
    return false;
  };
  for (const symbolic::NetDecl& n : src.nets)
    if (n.kind != symbolic::NetKind::Signal && !has_rail(n.name) && !tmpl.is_row())
      throw BuildError(n.pos.str() + ": supply net " + n.name + " has no rail in template " + tmpl.name);

  // ---- route -------------------------------------------------------------------
  MazeRouter router(rg);

  for (int li = 0; li < int(rg.layers.size()); ++li)
    for (int ix = 0; ix < rg.nx; ++ix)
      for (int iy = 0; iy < rg.ny; ++iy) {
        bool edge = tmpl.x_of(ix) < keep || tmpl.x_of(ix) > W - keep || iy == 0 || iy == rg.ny - 1;
        if (edge && !fixed.owner.count({li, ix, iy})) router.block({li, ix, iy});
      }
  for (const auto& b : fixed.blocked) {
    auto it = fixed.owner.find(b);
    if (it != fixed.owner.end())
      throw BuildError("net " + it->second.first + " has fixed metal on " +
                       node_text(tmpl, std::get<0>(b), std::get<1>(b), std::get<2>(b)) +
                       ", a node that must stay empty (next to a rail, M1_e / Mn_e, or over a gate)");
    router.block({std::get<0>(b), std::get<1>(b), std::get<2>(b)});
  }
  std::map<std::string, std::map<int, std::vector<GridNode>>> groups_of_net;
  for (const auto& [key, owner] : fixed.owner) {
    GridNode n{std::get<0>(key), std::get<1>(key), std::get<2>(key)};
    router.own(n, owner.first);
    groups_of_net[owner.first][fixed.groups.find(owner.second)].push_back(n);
  }
  std::vector<RouteNet> nets;
  for (const auto& [net, groups] : groups_of_net) {
    if (groups.size() < 2) continue;
    RouteNet rn{net, {}};
    for (const auto& [g, nodes] : groups) rn.terminals.push_back(nodes);
    nets.push_back(rn);
  }
  RouteResult routed = router.route(nets);
  if (!routed.ok()) {
    std::ostringstream s;
    s << "cell " << src.name << ": unroutable:";
    for (const auto& f : routed.failures)
      s << "\n  net " << f.net << ": " << f.reason << " (blocking region " << to_um(f.blocking_region.x0) << ","
        << to_um(f.blocking_region.y0) << " .. " << to_um(f.blocking_region.x1) << ","
        << to_um(f.blocking_region.y1) << " um)";
    throw BuildError(s.str());
  }
  router.draw(routed, cell);
  // A route that lands on a row rail's node gets that node's pad drawn: the
  // node lies beside the rail's centre line, and a via there needs its pad.
  for (const auto& n : routed.nets) {
    std::set<std::tuple<int, int, int>> used;
    for (const auto& [a, b] : n.wires) used.insert({a.layer, a.ix, a.iy}), used.insert({b.layer, b.ix, b.iy});
    for (const GridNode& v : n.vias) used.insert({v.layer, v.ix, v.iy}), used.insert({v.layer + 1, v.ix, v.iy});
    for (const auto& u : used)
      if (row_rail_nodes.count(u)) cell.add(rg.layers[std::get<0>(u)].drawing, rg.pad(std::get<0>(u), std::get<1>(u), std::get<2>(u)));
  }

  // Self-check of the drawn metal: every net one piece, no piece two nets.
  std::vector<ConnectivityLayer> stack;
  for (size_t i = 0; i < rg.layers.size(); ++i) {
    stack.push_back({rg.layers[i].name, rg.layers[i].drawing, false});
    if (i < rg.vias.size()) stack.push_back({rg.vias[i].name, rg.vias[i].drawing, true});
  }
  std::vector<NetProbe> probes;
  std::set<int> probed;
  for (const auto& [key, owner] : fixed.owner) {
    if (!probed.insert(owner.second).second) continue;
    auto what = terminal_what.count(owner.second) ? terminal_what[owner.second]
                                                  : (owner.first + " rail or pin track");
    Point at = terminal_probe.count(owner.second) ? terminal_probe[owner.second]
                                                  : rg.position(std::get<1>(key), std::get<2>(key));
    probes.push_back({owner.first, 2 * std::get<0>(key), at, what});
  }
  if (auto faults = check_connectivity(cell, stack, probes); !faults.empty()) {
    std::string all;
    for (auto& f : faults) all += "\n  " + f;
    throw BuildError("cell " + src.name + ": the drawn metal disagrees with the nets:" + all);
  }
  report.nets_routed = int(routed.nets.size());
  for (const auto& n : routed.nets) {
    report.route_nodes += int(n.nodes.size());
    report.vias += int(n.vias.size());
  }

  if (auto off = layout.check_grid(grid); !off.empty()) throw BuildError(off.front());
  return report;
}

void build_abutment_array(Layout& layout, const std::string& cell, const SliceTemplate& tmpl, int count,
                          const std::string& name) {
  if (!layout.find(cell)) throw BuildError("no cell " + cell + " to array");
  if (count < 1) throw BuildError("array count must be at least 1");
  Cell& top = layout.add_cell(name);
  CellRef ref;
  ref.cell = cell;
  ref.cols = count;
  ref.col_pitch = tmpl.width();
  ref.row_pitch = tmpl.height();
  top.refs.push_back(ref);
}

}  // namespace apstep::slice
