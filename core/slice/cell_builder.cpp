#include "slice/cell_builder.h"

#include <algorithm>
#include <map>
#include <numeric>
#include <set>
#include <sstream>

#include "devices/devices.h"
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
  s << t.route_layers[layer].layer << " node (" << ix << "," << iy << ") at (" << ix * t.grid_um << ", "
    << iy * t.grid_um << ") um";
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

}  // namespace

BuildReport build_slice(const SymbolicCell& src, const SliceTemplate& tmpl, const tech::RuleSet& rules,
                        const tech::LayerMap& layers, Layout& layout) {
  BuildReport report;
  if (layout.find(src.name)) throw BuildError("cell " + src.name + " is built twice");
  if (src.template_name != tmpl.name)
    throw BuildError(src.template_pos.str() + ": source wants template " + src.template_name + ", given " + tmpl.name);

  const Coord p = tmpl.pitch();
  const Coord W = tmpl.width(), H = tmpl.height();
  const Coord grid = rules.grid();
  if (p % grid || W % grid || H % grid) throw BuildError(tmpl.file + ": template numbers are off the kit grid");

  // ---- routing grid from the kit's rule values --------------------------------
  RoutingGrid rg;
  rg.origin = {0, 0};
  rg.pitch = p;
  rg.nx = tmpl.cols() + 1;
  rg.ny = tmpl.rows() + 1;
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
    rg.layers.push_back({name, layers[name], wire, rules.dbu(m1 ? "M1_b" : "Mn_b"),
                         rules.um_value(m1 ? "M1_d" : "Mn_d"), tmpl.route_layers[i].horizontal});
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
  int next_terminal = 0;
  auto new_terminal = [&](const std::string& net) {
    int t = next_terminal++;
    while (int(fixed.groups.parent.size()) <= t) fixed.groups.add();
    terminal_net[t] = net;
    return t;
  };

  // ---- devices and taps ------------------------------------------------------
  devices::GridFrame frame{{0, 0}, p, wire};
  const Coord tgo_edge = tmpl.thick_oxide_edge();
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
    if (g.activ.x0 < um(tmpl.keepout_um) || g.activ.x1 > W - um(tmpl.keepout_um) || g.activ.y0 < 0 || g.activ.y1 > H)
      throw BuildError(pos.str() + ": " + g.name + " lies in the slice's edge keep-out or outside it");
    geometry.emplace(g.name, std::move(g));
  };
  for (const auto& d : src.devices) {
    device_decl[d.name] = &d;
    DeviceGeometry g;
    try {
      g = devices::draw_mos(d, rules, frame, &next_terminal);
    } catch (const devices::DeviceError& e) {
      throw BuildError(e.what());
    }
    // The thick-oxide edge: thick devices wholly above it with TGO_a / TGO_c,
    // thin ones below it with TGO_b / TGO_d.
    if (g.thick_oxide) {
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
  for (const auto& t : src.taps) {
    tap_decl[t.name] = &t;
    Coord y = t.row * p;
    bool thick = y >= tgo_edge;
    DeviceGeometry g;
    try {
      g = devices::draw_tap(t, rules, frame, &next_terminal);
    } catch (const devices::DeviceError& e) {
      throw BuildError(e.what());
    }
    if (thick ? g.activ.y0 < tgo_edge + rules.dbu("TGO_a") : g.activ.y1 > tgo_edge - rules.dbu("TGO_b"))
      throw BuildError(t.pos.str() + ": tap " + t.name + " straddles the thick-oxide edge (TGO_a / TGO_b)");
    take_geometry(std::move(g), t.pos);
    ++report.taps;
  }

  // ---- wells -----------------------------------------------------------------
  std::map<std::string, std::string> well_of;  // device/tap -> well name
  for (const auto& w : src.wells) {
    Rect box;
    for (const std::string& name : w.cover) {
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
        bool thick = g.activ.y0 >= tgo_edge;
        encl = rules.dbu(thick ? "NW_e1" : "NW_e");
      } else {
        if (!g.pmos) throw BuildError(w.pos.str() + ": well " + w.name + " covers " + name + ", an NMOS");
        if (device_decl[name]->bulk != w.net)
          throw BuildError(device_decl[name]->pos.str() + ": " + name + " has bulk " + device_decl[name]->bulk +
                           " but sits in well " + w.name + " of net " + w.net);
        encl = rules.dbu(g.thick_oxide ? "NW_c1" : "NW_c");
      }
      box = box.united(g.activ.grown(encl));
    }
    bool has_tap = false;
    for (const std::string& name : w.cover) has_tap |= geometry.at(name).is_tap;
    if (!has_tap) throw BuildError(w.pos.str() + ": well " + w.name + " has no ntap: its net " + w.net + " would float");
    Coord min_w = rules.dbu("NW_a");
    if (box.width() < min_w) box = box.grown((min_w - box.width() + 1) / 2, 0);
    if (box.height() < min_w) box = box.grown(0, (min_w - box.height() + 1) / 2);
    box = Rect(tech::snap_down(box.x0, grid), tech::snap_down(box.y0, grid), tech::snap_up(box.x1, grid),
               tech::snap_up(box.y1, grid));
    draw("NWell", box);
    ++report.wells;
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
  draw("ThickGateOx", Rect(0, tgo_edge, W, H));
  const Coord keep = um(tmpl.keepout_um);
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
  for (const symbolic::NetDecl& n : src.nets)
    if (n.kind != symbolic::NetKind::Signal && !tmpl.find_rail_for_net(n.name))
      throw BuildError(n.pos.str() + ": supply net " + n.name + " has no rail in template " + tmpl.name);

  // ---- route -------------------------------------------------------------------
  MazeRouter router(rg);
  int keep_cols = int((keep + p - 1) / p);
  for (int li = 0; li < int(rg.layers.size()); ++li)
    for (int ix = 0; ix < rg.nx; ++ix)
      for (int iy = 0; iy < rg.ny; ++iy) {
        bool edge = ix < keep_cols || ix > rg.nx - 1 - keep_cols || iy == 0 || iy == rg.ny - 1;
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
    probes.push_back({owner.first, 2 * std::get<0>(key),
                      rg.position(std::get<1>(key), std::get<2>(key)), what});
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
