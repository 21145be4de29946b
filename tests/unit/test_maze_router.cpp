// Unit tests of the maze router on hand-built grids.
//
// The grids are written out here so the tests do not depend on the kit files.
// In production they come from the kit rules: wire width = V1_a + 2 x 0.05
// end-cap enclosure, min_space from M1_b / Mn_b, min_area_um2 from M1_d /
// Mn_d, via size from V1_a / Vn_a and via space from V1_b / Vn_b; layer
// numbers from the kit's layer map (Metal1 8/0, Via1 19/0, Metal2 10/0,
// Via2 29/0, Metal3 30/0).
#include <boost/polygon/polygon.hpp>

#include <algorithm>
#include <map>
#include <queue>
#include <set>
#include <string>
#include <vector>

#include "check.h"
#include "router/maze_router.h"

using namespace apstep;
namespace bp = boost::polygon;

namespace {

const LayerKey kMetal1{8, 0}, kVia1{19, 0}, kMetal2{10, 0}, kVia2{29, 0}, kMetal3{30, 0};

RoutingGrid make_grid(int nx, int ny, int layer_count = 3, Coord pitch = 500) {
  RoutingGrid g;
  g.origin = Point{1000, 2000};
  g.pitch = pitch;
  g.nx = nx;
  g.ny = ny;
  const RouteLayer metals[3] = {
      {"Metal1", kMetal1, 290, 180, 0.09, true},
      {"Metal2", kMetal2, 290, 210, 0.144, false},
      {"Metal3", kMetal3, 290, 210, 0.144, true},
  };
  const RouteVia vias[2] = {{"Via1", kVia1, 190, 220}, {"Via2", kVia2, 190, 220}};
  for (int i = 0; i < layer_count; ++i) g.layers.push_back(metals[i]);
  for (int i = 0; i + 1 < layer_count; ++i) g.vias.push_back(vias[i]);
  return g;
}

GridNode m1(int ix, int iy) { return GridNode{0, ix, iy}; }

struct NodeLess {
  bool operator()(const GridNode& a, const GridNode& b) const {
    if (a.layer != b.layer) return a.layer < b.layer;
    if (a.ix != b.ix) return a.ix < b.ix;
    return a.iy < b.iy;
  }
};
using NodeSet = std::set<GridNode, NodeLess>;

const RoutedNet* find_net(const RouteResult& r, const std::string& name) {
  for (const RoutedNet& n : r.nets)
    if (n.name == name) return &n;
  return nullptr;
}

// True when every node of the routed net and at least one node of every
// terminal group are reached from terminal group 0 through the net's wires
// and vias (terminal groups count as joined internally, as fixed geometry).
bool joins_all_terminals(const RoutedNet& net, const RouteNet& spec) {
  std::map<GridNode, std::vector<GridNode>, NodeLess> adjacent;
  auto link = [&](GridNode a, GridNode b) {
    adjacent[a].push_back(b);
    adjacent[b].push_back(a);
  };
  for (const auto& [a, b] : net.wires) {
    if (a.layer != b.layer || std::abs(a.ix - b.ix) + std::abs(a.iy - b.iy) != 1) return false;
    link(a, b);
  }
  for (const GridNode& v : net.vias) link(v, GridNode{v.layer + 1, v.ix, v.iy});
  for (const auto& group : spec.terminals)
    for (size_t i = 1; i < group.size(); ++i) link(group[0], group[i]);

  NodeSet reached{spec.terminals[0][0]};
  std::queue<GridNode> todo;
  todo.push(spec.terminals[0][0]);
  while (!todo.empty()) {
    GridNode at = todo.front();
    todo.pop();
    for (const GridNode& next : adjacent[at])
      if (reached.insert(next).second) todo.push(next);
  }
  for (const GridNode& n : net.nodes)
    if (!reached.count(n)) return false;
  for (const auto& group : spec.terminals)
    if (std::none_of(group.begin(), group.end(), [&](const GridNode& n) { return reached.count(n) > 0; }))
      return false;
  return true;
}

bool owned_by_one_net_only(const RouteResult& r) {
  NodeSet seen;
  for (const RoutedNet& n : r.nets)
    for (const GridNode& node : n.nodes)
      if (!seen.insert(node).second) return false;
  return true;
}

// --- independent spacing check (Boost.Polygon) ------------------------------

using Shapes = bp::polygon_90_set_data<long long>;
// drawn shapes per net, per layer
using NetShapes = std::map<std::string, std::map<LayerKey, Shapes>>;

void add_cell(NetShapes& into, const std::string& net, const Cell& cell) {
  for (const auto& [layer, rects] : cell.rects)
    for (const Rect& r : rects)
      into[net][layer].insert(bp::rectangle_data<long long>(r.x0, r.y0, r.x1, r.y1));
}

NetShapes draw_per_net(const MazeRouter& router, const RouteResult& r) {
  NetShapes out;
  for (const RoutedNet& net : r.nets) {
    RouteResult one;
    one.nets.push_back(net);
    Cell cell;
    router.draw(one, cell);
    add_cell(out, net.name, cell);
  }
  return out;
}

// One message per pair of nets closer than the layer's min space. Growing one
// net by exactly min_space (square corners) makes a pair at exactly the rule
// distance touch with zero area, which Boost.Polygon's AND drops; anything
// closer overlaps with positive area. Square growth measures the corner gap
// as max(dx, dy), which is stricter than the Euclidean rule, so no false pass.
std::vector<std::string> spacing_violations(const NetShapes& nets,
                                            const std::map<LayerKey, Coord>& min_space) {
  using namespace bp::operators;
  std::vector<std::string> out;
  for (auto a = nets.begin(); a != nets.end(); ++a)
    for (auto b = std::next(a); b != nets.end(); ++b)
      for (const auto& [layer, shapes_a] : a->second) {
        auto other = b->second.find(layer);
        auto rule = min_space.find(layer);
        if (other == b->second.end() || rule == min_space.end()) continue;
        Shapes grown = shapes_a;
        grown.bloat(rule->second, rule->second, rule->second, rule->second);
        Shapes overlap = grown & other->second;
        if (bp::area(overlap) > 0)
          out.push_back(a->first + " / " + b->first + " on layer " +
                        std::to_string(layer.layer));
      }
  return out;
}

const std::map<LayerKey, Coord> kMinSpace = {
    {kMetal1, 180}, {kMetal2, 210}, {kMetal3, 210}, {kVia1, 220}, {kVia2, 220}};

// --- tests -------------------------------------------------------------------

// (a) two terminals on one row: a straight Metal1 wire.
void two_terminals_on_one_layer() {
  MazeRouter router(make_grid(20, 10));
  RouteNet net{"A", {{m1(2, 5)}, {m1(12, 5)}}};
  RouteResult r = router.route({net});
  CHECK(r.ok());
  const RoutedNet* a = find_net(r, "A");
  CHECK(a != nullptr);
  if (!a) return;
  CHECK(joins_all_terminals(*a, net));
  CHECK(std::all_of(a->nodes.begin(), a->nodes.end(), [](const GridNode& n) { return n.layer == 0; }));
  CHECK(a->vias.empty());
  CHECK_EQ(a->nodes.size(), size_t(11));
}

// (b) four terminals spread over two layers, one of them a two-node group.
void four_terminals_all_joined() {
  MazeRouter router(make_grid(20, 20));
  RouteNet net{"N", {{m1(2, 2), m1(3, 2)}, {m1(15, 3)}, {GridNode{1, 4, 16}}, {m1(17, 17)}}};
  router.own(m1(2, 2), "N");
  router.own(m1(3, 2), "N");
  RouteResult r = router.route({net});
  CHECK(r.ok());
  const RoutedNet* n = find_net(r, "N");
  CHECK(n != nullptr);
  if (n) CHECK(joins_all_terminals(*n, net));
}

// (c) a terminal inside a ring of VSS fixed geometry on every layer.
void enclosed_terminal_fails_cleanly() {
  MazeRouter router(make_grid(20, 12));
  for (int layer = 0; layer < 3; ++layer)
    for (int d = -1; d <= 1; ++d) {
      router.own(GridNode{layer, 10 + d, 4}, "VSS");
      router.own(GridNode{layer, 10 + d, 6}, "VSS");
      router.own(GridNode{layer, 9, 5 + d}, "VSS");
      router.own(GridNode{layer, 11, 5 + d}, "VSS");
    }
  RouteNet a{"A", {{m1(2, 5)}, {m1(10, 5)}}};
  RouteResult r = router.route({a});
  CHECK(!r.ok());
  CHECK_EQ(r.failures.size(), size_t(1));
  CHECK(find_net(r, "A") == nullptr);
  if (r.failures.empty()) return;
  const RouteFailure& f = r.failures[0];
  CHECK_EQ(f.net, std::string("A"));
  Point enclosed = router.grid().position(10, 5);
  CHECK(f.blocking_region.contains(Rect(enclosed.x, enclosed.y, enclosed.x + 1, enclosed.y + 1)));
  // The enclosed side is reported, not the whole grid outside the ring.
  CHECK(f.blocking_region.width() < 3 * router.grid().pitch);
  CHECK(f.reason.find("VSS") != std::string::npos);
  CHECK(f.reason.find("terminal group 1") != std::string::npos);

  Cell cell;
  router.draw(r, cell);
  CHECK(cell.rects.empty());
}

// (d) a horizontal and a vertical net crossing: one of them must change layer.
RouteResult crossing_nets(MazeRouter& router, std::vector<RouteNet>& nets) {
  nets = {RouteNet{"H", {{m1(2, 5)}, {m1(12, 5)}}}, RouteNet{"V", {{m1(7, 1)}, {m1(7, 9)}}},
          RouteNet{"P", {{m1(2, 7)}, {m1(12, 7)}}}, RouteNet{"Q", {{m1(2, 8)}, {m1(12, 8)}}}};
  return router.route(nets);
}

void crossing_nets_use_vias() {
  MazeRouter router(make_grid(16, 12));
  std::vector<RouteNet> nets;
  RouteResult r = crossing_nets(router, nets);
  CHECK(r.ok());
  CHECK(owned_by_one_net_only(r));
  size_t vias = 0;
  bool above_metal1 = false;
  for (size_t i = 0; i < nets.size(); ++i) {
    const RoutedNet* n = find_net(r, nets[i].name);
    CHECK(n != nullptr);
    if (!n) continue;
    CHECK(joins_all_terminals(*n, nets[i]));
    vias += n->vias.size();
    for (const GridNode& node : n->nodes) above_metal1 |= node.layer > 0;
  }
  CHECK(vias >= 2);
  CHECK(above_metal1);
}

// (e) spacing of the drawn result, and the checker shown to catch a fault.
void drawn_result_keeps_spacing() {
  MazeRouter router(make_grid(16, 12));
  std::vector<RouteNet> nets;
  RouteResult r = crossing_nets(router, nets);
  CHECK(r.ok());
  NetShapes shapes = draw_per_net(router, r);
  CHECK_EQ(shapes.size(), size_t(4));
  std::vector<std::string> violations = spacing_violations(shapes, kMinSpace);
  CHECK(violations.empty());
  for (const std::string& v : violations) std::cerr << "  spacing: " << v << "\n";

  // Mutation: P (row 7) and Q (row 8) run side by side on Metal1, 0.21 um
  // apart. A pad of P moved 60 nm toward Q leaves 0.15 um < M1_b 0.18.
  Point at = router.grid().position(5, 7);
  Cell shifted;
  shifted.add(kMetal1, Rect(at.x - 145, at.y - 145 + 60, at.x + 145, at.y + 145 + 60));
  NetShapes faulty = shapes;
  add_cell(faulty, "P", shifted);
  std::vector<std::string> found = spacing_violations(faulty, kMinSpace);
  CHECK_EQ(found.size(), size_t(1));
  if (!found.empty()) CHECK_EQ(found[0], std::string("P / Q on layer 8"));
}

// (f) B's terminals sit in pockets that only open onto the node A's short
// route takes; A (fewer terminals, routed first) has a detour over the top.
//   y4  . . . . . . .
//   y3  . . # B # . .
//   y2  . A . . . A .     A's straight route takes (3,2)
//   y1  . . # B # . .
//   y0  . . # B # . .
void ripup_frees_the_way() {
  auto build = [](MazeRouter& router) {
    for (int y : {0, 1, 3}) {
      router.block(m1(2, y));
      router.block(m1(4, y));
    }
  };
  std::vector<RouteNet> nets = {RouteNet{"B", {{m1(3, 0)}, {m1(3, 1)}, {m1(3, 3)}}},
                                RouteNet{"A", {{m1(1, 2)}, {m1(5, 2)}}}};

  MazeRouter greedy(make_grid(7, 5, 1));
  build(greedy);
  RouteResult without = greedy.route(nets, 0);
  CHECK_EQ(without.failures.size(), size_t(1));
  if (!without.failures.empty()) CHECK_EQ(without.failures[0].net, std::string("B"));

  MazeRouter router(make_grid(7, 5, 1));
  build(router);
  RouteResult r = router.route(nets);
  CHECK(r.ok());
  for (const RouteNet& spec : nets) {
    const RoutedNet* n = find_net(r, spec.name);
    CHECK(n != nullptr);
    if (n) CHECK(joins_all_terminals(*n, spec));
  }
  CHECK(owned_by_one_net_only(r));
}

// (g) Metal1 terminal under a Metal3 terminal: a stacked via whose Metal2
// landing alone (0.0841 um2) is below Mn_d 0.144 um2 and must be lengthened.
void stacked_via_landing_meets_min_area() {
  MazeRouter router(make_grid(10, 10));
  GridNode bottom{0, 5, 5}, top{2, 5, 5};
  router.own(bottom, "S");
  router.own(top, "S");
  RouteNet net{"S", {{bottom}, {top}}};
  RouteResult r = router.route({net});
  CHECK(r.ok());
  const RoutedNet* s = find_net(r, "S");
  CHECK(s != nullptr);
  if (!s) return;
  CHECK_EQ(s->vias.size(), size_t(2));
  CHECK(joins_all_terminals(*s, net));
  size_t metal2_nodes = 0, metal2_wires = 0;
  for (const GridNode& n : s->nodes) metal2_nodes += n.layer == 1;
  for (const auto& w : s->wires) metal2_wires += w.first.layer == 1;
  CHECK_EQ(metal2_nodes, size_t(2));
  CHECK_EQ(metal2_wires, size_t(1));
  // Extended along Metal2's preferred (vertical) direction.
  for (const auto& w : s->wires) CHECK_EQ(w.first.ix, w.second.ix);

  // Drawn: Metal2 is one 0.29 x 0.79 rectangle union, no pads on the fixed
  // Metal1/Metal3 nodes.
  Cell cell;
  router.draw(r, cell);
  CHECK(cell.rects.count(kMetal1) == 0);
  CHECK(cell.rects.count(kMetal3) == 0);
  Rect m2 = cell.bbox_of(kMetal2);
  CHECK_EQ(m2.width(), Coord(290));
  CHECK_EQ(m2.height(), Coord(790));
  CHECK_EQ(cell.rects[kVia1].size(), size_t(1));
  CHECK_EQ(cell.rects[kVia2].size(), size_t(1));
}

// A Metal2 landing with no room to grow is reported, not silently left.
void min_area_failure_is_reported() {
  MazeRouter router(make_grid(3, 3));
  GridNode bottom{0, 1, 1}, top{2, 1, 1};
  router.own(bottom, "S");
  router.own(top, "S");
  for (int x = 0; x < 3; ++x)
    for (int y = 0; y < 3; ++y)
      if (x != 1 || y != 1) router.block(GridNode{1, x, y});
  RouteResult r = router.route({RouteNet{"S", {{bottom}, {top}}}});
  CHECK_EQ(r.failures.size(), size_t(1));
  if (!r.failures.empty()) {
    CHECK_EQ(r.failures[0].net, std::string("S"));
    CHECK(r.failures[0].reason.find("min area on Metal2") == 0);
  }
}

// (h) validate() names the layer whose spacing the pitch breaks.
void validate_flags_small_pitch() {
  CHECK(make_grid(4, 4).validate().empty());
  std::vector<std::string> problems = make_grid(4, 4, 3, 450).validate();
  // 0.45 - 0.29 = 0.16 < 0.18 (Metal1) and < 0.21 (Metal2, Metal3); vias keep
  // 0.45 - 0.19 = 0.26 >= 0.22.
  CHECK_EQ(problems.size(), size_t(3));
  if (!problems.empty()) {
    CHECK(problems[0].find("Metal1") != std::string::npos);
    CHECK(problems[0].find("0.160") != std::string::npos);
    CHECK(problems[0].find("0.180") != std::string::npos);
  }
  RoutingGrid wide_via = make_grid(4, 4);
  wide_via.vias[0].size = 300;
  CHECK(!wide_via.validate().empty());
}

// Thirty nets with terminals spread by a fixed pseudo-random sequence over a
// 40 x 40 grid: every net joined, no node shared, spacing kept, and the same
// result on a second run (the router must be deterministic).
void many_nets_route_cleanly_and_repeatably() {
  std::vector<RouteNet> nets;
  unsigned state = 12345;
  auto next = [&](int n) {
    state = state * 1103515245u + 12345u;
    return static_cast<int>((state >> 16) % static_cast<unsigned>(n));
  };
  NodeSet taken;
  for (int k = 0; k < 30; ++k) {
    RouteNet net{"n" + std::to_string(k), {}};
    int terminals = 2 + next(3);
    while (static_cast<int>(net.terminals.size()) < terminals) {
      GridNode t = m1(next(40), next(40));
      if (taken.insert(t).second) net.terminals.push_back({t});
    }
    nets.push_back(net);
  }
  MazeRouter first(make_grid(40, 40));
  RouteResult r = first.route(nets);
  CHECK(r.ok());
  for (const RouteFailure& f : r.failures) std::cerr << "  " << f.net << ": " << f.reason << "\n";
  CHECK(owned_by_one_net_only(r));
  for (const RouteNet& spec : nets) {
    const RoutedNet* n = find_net(r, spec.name);
    CHECK(n != nullptr);
    if (n) CHECK(joins_all_terminals(*n, spec));
  }
  CHECK(spacing_violations(draw_per_net(first, r), kMinSpace).empty());

  MazeRouter second(make_grid(40, 40));
  RouteResult again = second.route(nets);
  CHECK_EQ(again.nets.size(), r.nets.size());
  for (size_t i = 0; i < std::min(again.nets.size(), r.nets.size()); ++i) {
    CHECK(again.nets[i].nodes == r.nets[i].nodes);
    CHECK(again.nets[i].wires == r.nets[i].wires);
  }
}

void conflicting_fixed_ownership_throws() {
  MazeRouter router(make_grid(4, 4));
  router.own(m1(1, 1), "A");
  CHECK_THROWS(router.own(m1(1, 1), "B"));
  router.own(m1(9, 9), "A");  // out of range: ignored
  CHECK_EQ(router.owner(m1(2, 2)), kFree);
  router.block(m1(2, 2));
  CHECK_EQ(router.owner(m1(2, 2)), kBlocked);
}

}  // namespace

int main() {
  two_terminals_on_one_layer();
  four_terminals_all_joined();
  enclosed_terminal_fails_cleanly();
  crossing_nets_use_vias();
  drawn_result_keeps_spacing();
  ripup_frees_the_way();
  stacked_via_landing_meets_min_area();
  min_area_failure_is_reported();
  validate_flags_small_pitch();
  many_nets_route_cleanly_and_repeatably();
  conflicting_fixed_ownership_throws();
  return apstep_test::finish("test_maze_router");
}
