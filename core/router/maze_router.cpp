// Lee / Dijkstra maze router on the uniform track grid described in
// maze_router.h.
//
// Overview of route():
//  1. Working occupancy = fixed ownership (block/own) plus every net's terminal
//     nodes, so no net can run through another net's terminal.
//  2. Nets are routed one by one (fewer terminals first, then smaller bounding
//     box). A net grows a tree from terminal group 0; each Dijkstra search
//     stops at the first node of a group not yet joined, the path is added to
//     the tree, and so on until every group is joined.
//  3. Rip-up and reroute: for a failed net, the routed nets with routed nodes
//     near its terminals are ripped up, the failed net is routed first and the
//     ripped nets after it. A pass is kept only if it lowers the number of
//     failed nets; otherwise the state before the pass is restored and the
//     next attempt looks at a larger neighbourhood.
//  4. Minimum area: islands of a net on one layer that are not fixed geometry
//     (typically a lone via landing in a stacked via) are lengthened into
//     neighbour nodes until they reach the layer's minimum area.
// Everything is deterministic: ties are broken by node index and input order.
#include "router/maze_router.h"

#include <algorithm>
#include <climits>
#include <cstdio>
#include <functional>
#include <map>
#include <numeric>
#include <queue>
#include <set>
#include <stdexcept>
#include <utility>

namespace apstep {

namespace {

// Search costs. Wrong-way steps are allowed but discouraged so that each
// layer keeps mostly to its preferred direction and leaves the other
// direction to the next layer; a via costs more than a wrong-way step so
// short jogs stay on their layer.
constexpr int kPreferredStepCost = 1;
constexpr int kWrongWayStepCost = 3;
constexpr int kViaCost = 4;

// Rip-up neighbourhood around a failed net's terminals, in tracks; doubled
// on every further attempt for the same net.
constexpr int kFirstRipupMarginTracks = 3;

std::string format_um(Coord c) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.3f", to_um(c));
  return buf;
}

std::string format_um2(double a) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.4f", a);
  return buf;
}

}  // namespace

// ---------------------------------------------------------------------------
// RoutingGrid

std::vector<std::string> RoutingGrid::validate() const {
  std::vector<std::string> problems;
  if (pitch <= 0 || pitch_y < 0) problems.push_back("pitch " + std::to_string(pitch) + " dbu is not positive");
  if (nx <= 0 || ny <= 0)
    problems.push_back("grid size " + std::to_string(nx) + " x " + std::to_string(ny) +
                       " is empty");
  if (layers.empty()) problems.push_back("no routing layers");
  if (!layers.empty() && vias.size() + 1 != layers.size())
    problems.push_back(std::to_string(layers.size()) + " layers need " +
                       std::to_string(layers.size() - 1) + " via layers, got " +
                       std::to_string(vias.size()));

  for (const RouteLayer& l : layers) {
    if (l.wire_width <= 0 || l.pad_y() <= 0) {
      problems.push_back(l.name + ": wire width " + std::to_string(l.wire_width) +
                         " dbu is not positive");
      continue;
    }
    // Two pads of different nets on neighbouring grid points are pitch -
    // pad size apart, along x and along y; the closest two nets can come.
    const bool same = px() == py() && l.pad_x() == l.pad_y();
    for (int axis = 0; axis < (same ? 1 : 2); ++axis) {
      Coord p = axis == 0 ? px() : py();
      Coord w = axis == 0 ? l.pad_x() : l.pad_y();
      Coord gap = p - w;
      if (gap < l.min_space)
        problems.push_back(l.name + ": pitch " + format_um(p) + " um - wire width " +
                           format_um(w) + " um = " + format_um(gap) +
                           " um < min space " + format_um(l.min_space) + " um" +
                           (px() == py() ? "" : axis == 0 ? " (along x)" : " (along y)"));
    }
  }

  for (size_t i = 0; i < vias.size(); ++i) {
    const RouteVia& v = vias[i];
    if (v.size <= 0) {
      problems.push_back(v.name + ": via size " + std::to_string(v.size) + " dbu is not positive");
      continue;
    }
    // The via must sit inside the pads of both layers it joins.
    for (size_t li : {i, i + 1}) {
      if (li >= layers.size()) continue;
      if (v.size > std::min(layers[li].pad_x(), layers[li].pad_y()))
        problems.push_back(v.name + ": via size " + format_um(v.size) + " um > " +
                           layers[li].name + " wire width " +
                           format_um(std::min(layers[li].pad_x(), layers[li].pad_y())) + " um");
    }
    Coord gap = std::min(px(), py()) - v.size;
    if (gap < v.min_space)
      problems.push_back(v.name + ": pitch " + format_um(std::min(px(), py())) + " um - via size " +
                         format_um(v.size) + " um = " + format_um(gap) +
                         " um < via space " + format_um(v.min_space) + " um");
  }
  return problems;
}

Rect RoutingGrid::pad(int layer, int ix, int iy) const {
  const RouteLayer& l = layers[layer];
  Point c = position(ix, iy);
  Coord w = l.pad_x(), h = l.pad_y();
  return Rect(c.x - w / 2, c.y - h / 2, c.x - w / 2 + w, c.y - h / 2 + h);
}

// ---------------------------------------------------------------------------
// Fixed ownership

MazeRouter::MazeRouter(RoutingGrid grid) : grid_(std::move(grid)) {
  size_t nodes = grid_.layers.size() * static_cast<size_t>(std::max(grid_.nx, 0)) *
                 static_cast<size_t>(std::max(grid_.ny, 0));
  owner_.assign(nodes, kFree);
}

bool MazeRouter::in_range(const GridNode& n) const {
  return n.layer >= 0 && n.layer < static_cast<int>(grid_.layers.size()) && n.ix >= 0 &&
         n.ix < grid_.nx && n.iy >= 0 && n.iy < grid_.ny;
}

size_t MazeRouter::index(const GridNode& n) const {
  return (static_cast<size_t>(n.layer) * grid_.ny + n.iy) * grid_.nx + n.ix;
}

int MazeRouter::net_index(const std::string& name) {
  auto it = std::find(net_names_.begin(), net_names_.end(), name);
  if (it != net_names_.end()) return static_cast<int>(it - net_names_.begin());
  net_names_.push_back(name);
  return static_cast<int>(net_names_.size()) - 1;
}

void MazeRouter::block(const GridNode& n) {
  if (in_range(n)) owner_[index(n)] = kBlocked;
}

void MazeRouter::own(const GridNode& n, const std::string& net) {
  if (!in_range(n)) return;
  int id = net_index(net);
  int& o = owner_[index(n)];
  // Two nets' fixed geometry on one grid point is a short in the caller's
  // geometry; routing around it would only hide it.
  if (o >= 0 && o != id)
    throw std::logic_error("grid node (" + grid_.layers[n.layer].name + ", " +
                           std::to_string(n.ix) + ", " + std::to_string(n.iy) +
                           ") owned by both " + net_names_[o] + " and " + net);
  if (o == kFree) o = id;
}

int MazeRouter::owner(const GridNode& n) const {
  return in_range(n) ? owner_[index(n)] : kBlocked;
}

// ---------------------------------------------------------------------------
// Routing state

struct MazeRouter::Impl {
  // What one net has gained from routing. Only routed_nodes are freed on
  // rip-up; terminal and fixed nodes stay with the net.
  struct NetState {
    bool routed = false;
    std::vector<size_t> tree;           // every node of the net's tree
    std::vector<size_t> routed_nodes;   // nodes that were FREE before routing
    std::vector<std::pair<size_t, size_t>> wires;
    std::vector<size_t> vias;           // lower node of each via
    std::optional<RouteFailure> failure;
  };

  // Everything a rip-up pass may change, so a pass that makes things worse
  // can be undone.
  struct Snapshot {
    std::vector<int> occupancy;
    std::vector<NetState> states;
  };

  struct SearchOutcome {
    long target = -1;                 // node index reached, -1 when none
    std::vector<size_t> expanded;     // nodes popped from the queue
    std::set<int> blocking_nets;      // other nets met at the frontier
    bool met_blocked_nodes = false;
  };

  MazeRouter& router;
  const RoutingGrid& grid;
  const std::vector<RouteNet>& nets;
  std::vector<int> net_ids;                 // router-wide net index per input net
  std::vector<std::string> terminal_conflicts;  // per input net, "" when none
  std::vector<int> occupancy;               // fixed + terminals + routed
  std::vector<NetState> states;             // per input net

  // Dijkstra buffers reused across searches; `touched` says what to reset.
  std::vector<int> dist;
  std::vector<long> prev;
  std::vector<size_t> touched;

  Impl(MazeRouter& r, const std::vector<RouteNet>& n)
      : router(r), grid(r.grid_), nets(n), occupancy(r.owner_), states(n.size()),
        dist(r.owner_.size(), INT_MAX), prev(r.owner_.size(), -1) {
    for (const RouteNet& net : nets) net_ids.push_back(router.net_index(net.name));
    reserve_terminals();
  }

  // --- node helpers --------------------------------------------------------

  GridNode node_at(size_t idx) const {
    GridNode n;
    n.ix = static_cast<int>(idx % grid.nx);
    idx /= grid.nx;
    n.iy = static_cast<int>(idx % grid.ny);
    n.layer = static_cast<int>(idx / grid.ny);
    return n;
  }

  std::string describe(size_t idx) const {
    GridNode n = node_at(idx);
    Point p = grid.position(n.ix, n.iy);
    return grid.layers[n.layer].name + " at x=" + format_um(p.x) + ", y=" + format_um(p.y) +
           " um";
  }

  // Calls visit(neighbour, cost) for the four same-layer neighbours and the
  // via neighbours above and below. Out-of-grid neighbours are skipped.
  template <typename Visit>
  void for_each_neighbour(size_t idx, Visit visit) const {
    GridNode n = node_at(idx);
    const RouteLayer& layer = grid.layers[n.layer];
    const int steps[4][2] = {{1, 0}, {-1, 0}, {0, 1}, {0, -1}};
    for (const auto& s : steps) {
      GridNode m{n.layer, n.ix + s[0], n.iy + s[1]};
      if (!router.in_range(m)) continue;
      bool along_preferred = layer.horizontal ? s[0] != 0 : s[1] != 0;
      visit(router.index(m), along_preferred ? kPreferredStepCost : kWrongWayStepCost);
    }
    int via_layers = static_cast<int>(grid.vias.size());
    if (n.layer + 1 < static_cast<int>(grid.layers.size()) && n.layer < via_layers)
      visit(router.index({n.layer + 1, n.ix, n.iy}), kViaCost);
    if (n.layer > 0 && n.layer - 1 < via_layers)
      visit(router.index({n.layer - 1, n.ix, n.iy}), kViaCost);
  }

  bool usable(size_t idx, int net_id) const {
    return occupancy[idx] == kFree || occupancy[idx] == net_id;
  }

  bool fixed_for(size_t idx, int net_id) const { return router.owner_[idx] == net_id; }

  Rect bbox_of(const std::vector<size_t>& nodes) const {
    Rect box;
    for (size_t idx : nodes) {
      GridNode n = node_at(idx);
      box = box.united(grid.pad(n.layer, n.ix, n.iy));
    }
    return box;
  }

  // --- set-up --------------------------------------------------------------

  // Terminal nodes belong to their net from the start, so an earlier net can
  // never route through a later net's terminal.
  void reserve_terminals() {
    terminal_conflicts.assign(nets.size(), "");
    for (size_t k = 0; k < nets.size(); ++k) {
      for (const auto& group : nets[k].terminals) {
        for (const GridNode& n : group) {
          if (!router.in_range(n)) continue;
          int& o = occupancy[router.index(n)];
          if (o == kFree) {
            o = net_ids[k];
          } else if (o != net_ids[k] && terminal_conflicts[k].empty()) {
            std::string by = o == kBlocked ? std::string("blocked")
                                           : "owned by net " + router.net_names_[o];
            terminal_conflicts[k] = "terminal node " + describe(router.index(n)) + " is " + by;
          }
        }
      }
    }
  }

  // Order: fewer terminals first, then smaller bounding box, then input order.
  std::vector<size_t> routing_order() const {
    std::vector<long> extent(nets.size(), 0);
    for (size_t k = 0; k < nets.size(); ++k) {
      int x0 = INT_MAX, y0 = INT_MAX, x1 = INT_MIN, y1 = INT_MIN;
      for (const auto& g : nets[k].terminals)
        for (const GridNode& n : g) {
          x0 = std::min(x0, n.ix), x1 = std::max(x1, n.ix);
          y0 = std::min(y0, n.iy), y1 = std::max(y1, n.iy);
        }
      extent[k] = x0 > x1 ? 0 : static_cast<long>(x1 - x0) + (y1 - y0);
    }
    std::vector<size_t> order(nets.size());
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) {
      if (nets[a].terminals.size() != nets[b].terminals.size())
        return nets[a].terminals.size() < nets[b].terminals.size();
      return extent[a] < extent[b];
    });
    return order;
  }

  // --- search --------------------------------------------------------------

  // Dijkstra from all `sources` (distance 0) over nodes usable by the net;
  // stops at the first popped node for which is_target() holds. Leaves the
  // predecessor chain in `prev` for trace_back().
  SearchOutcome search(int net_id, const std::vector<size_t>& sources,
                       const std::function<bool(size_t)>& is_target) {
    for (size_t idx : touched) dist[idx] = INT_MAX, prev[idx] = -1;
    touched.clear();

    using Entry = std::pair<int, size_t>;  // (distance, node); node breaks ties
    std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> queue;
    for (size_t s : sources) {
      if (dist[s] == 0) continue;
      dist[s] = 0;
      touched.push_back(s);
      queue.push({0, s});
    }

    SearchOutcome out;
    while (!queue.empty()) {
      auto [d, idx] = queue.top();
      queue.pop();
      if (d != dist[idx]) continue;  // stale entry
      out.expanded.push_back(idx);
      if (is_target(idx)) {
        out.target = static_cast<long>(idx);
        return out;
      }
      for_each_neighbour(idx, [&](size_t next, int cost) {
        if (!usable(next, net_id)) {
          if (occupancy[next] == kBlocked)
            out.met_blocked_nodes = true;
          else
            out.blocking_nets.insert(occupancy[next]);
          return;
        }
        if (d + cost < dist[next]) {
          if (dist[next] == INT_MAX) touched.push_back(next);
          dist[next] = d + cost;
          prev[next] = static_cast<long>(idx);
          queue.push({dist[next], next});
        }
      });
    }
    return out;
  }

  // Path from the search source to `target`, source first.
  std::vector<size_t> trace_back(size_t target) const {
    std::vector<size_t> path;
    for (long at = static_cast<long>(target); at >= 0; at = prev[at]) path.push_back(at);
    std::reverse(path.begin(), path.end());
    return path;
  }

  // --- one net -------------------------------------------------------------

  // Frees what the net gained by routing; its terminals and fixed nodes stay.
  void rip_up(size_t k) {
    for (size_t idx : states[k].routed_nodes) occupancy[idx] = kFree;
    states[k] = NetState{};
  }

  bool fail(size_t k, RouteFailure failure) {
    rip_up(k);  // never leave a partial tree behind
    states[k].failure = std::move(failure);
    return false;
  }

  bool route_net(size_t k) {
    const RouteNet& net = nets[k];
    const int id = net_ids[k];
    rip_up(k);

    if (!terminal_conflicts[k].empty())
      return fail(k, RouteFailure{net.name, Rect(), terminal_conflicts[k]});

    // Terminal groups as node indices; group_of maps a node to its group.
    std::vector<std::vector<size_t>> groups;
    std::map<size_t, int> group_of;
    for (size_t g = 0; g < net.terminals.size(); ++g) {
      std::vector<size_t> nodes;
      for (const GridNode& n : net.terminals[g])
        if (router.in_range(n)) nodes.push_back(router.index(n));
      if (nodes.empty())
        return fail(k, RouteFailure{net.name, Rect(),
                                    "terminal group " + std::to_string(g) +
                                        " has no node on the routing grid"});
      for (size_t idx : nodes) group_of.emplace(idx, static_cast<int>(g));
      groups.push_back(std::move(nodes));
    }

    NetState& state = states[k];
    std::vector<bool> joined(groups.size(), false);
    std::set<size_t> in_tree;
    auto add_to_tree = [&](size_t idx) {
      if (in_tree.insert(idx).second) state.tree.push_back(idx);
    };
    auto join_group = [&](int g) {
      joined[g] = true;
      for (size_t idx : groups[g]) add_to_tree(idx);
    };
    if (!groups.empty()) join_group(0);

    auto unjoined_group_at = [&](size_t idx) {
      auto it = group_of.find(idx);
      return it != group_of.end() && !joined[it->second];
    };

    for (size_t remaining = groups.empty() ? 0 : groups.size() - 1; remaining > 0; --remaining) {
      SearchOutcome found = search(id, state.tree, unjoined_group_at);
      if (found.target < 0) return fail(k, explain_unreachable(k, groups, joined, found));

      std::vector<size_t> path = trace_back(static_cast<size_t>(found.target));
      for (size_t i = 0; i < path.size(); ++i) {
        size_t idx = path[i];
        if (occupancy[idx] == kFree) {
          occupancy[idx] = id;
          state.routed_nodes.push_back(idx);
        }
        add_to_tree(idx);
        if (i == 0) continue;
        size_t from = path[i - 1];
        if (node_at(from).layer == node_at(idx).layer)
          state.wires.push_back({from, idx});
        else
          state.vias.push_back(node_at(from).layer < node_at(idx).layer ? from : idx);
      }
      join_group(group_of.at(static_cast<size_t>(found.target)));
    }
    state.routed = true;
    return true;
  }

  // The failed search saw only one side of the enclosure. Search again from
  // the first group that was not reached; whichever side is smaller is the
  // enclosed region reported to the user.
  RouteFailure explain_unreachable(size_t k, const std::vector<std::vector<size_t>>& groups,
                                   const std::vector<bool>& joined,
                                   const SearchOutcome& from_tree) {
    const int id = net_ids[k];
    size_t lost = 0;
    while (lost < groups.size() && joined[lost]) ++lost;
    SearchOutcome from_lost = search(id, groups[lost], [](size_t) { return false; });

    bool lost_is_enclosed = from_lost.expanded.size() <= from_tree.expanded.size();
    const SearchOutcome& enclosed = lost_is_enclosed ? from_lost : from_tree;
    size_t enclosed_group = lost_is_enclosed ? lost : 0;

    // Name a few nets; a wide enclosure can touch most nets of the cell.
    constexpr size_t kNamedNets = 6;
    std::string by;
    size_t named = 0;
    for (int other : enclosed.blocking_nets) {
      if (named++ == kNamedNets) {
        by += " and " + std::to_string(enclosed.blocking_nets.size() - kNamedNets) + " more";
        break;
      }
      by += (by.empty() ? "" : ", ") + router.net_names_[other];
    }
    if (by.empty() && !enclosed.met_blocked_nodes) by = "the grid edge";
    if (!by.empty() && enclosed.met_blocked_nodes) by += " / blocked nodes";
    if (by.empty()) by = "blocked nodes";
    std::string by_nets = enclosed.blocking_nets.empty() ? "" : "nets ";

    GridNode near = node_at(groups[enclosed_group].front());
    Point p = grid.position(near.ix, near.iy);
    size_t other_group = lost_is_enclosed ? 0 : lost;
    std::string reason = "terminal group " + std::to_string(enclosed_group) + " (near x=" +
                         format_um(p.x) + ", y=" + format_um(p.y) +
                         " um) cannot reach terminal group " + std::to_string(other_group) +
                         ": enclosed by " + by_nets + by;
    return RouteFailure{nets[k].name, bbox_of(enclosed.expanded), reason};
  }

  // --- rip-up and reroute ----------------------------------------------------

  // Routed nets with at least one routed node within `margin` tracks of the
  // failed net's terminal bounding box (any layer), in routing order.
  std::vector<size_t> nets_in_the_way(size_t failed, int margin,
                                      const std::vector<size_t>& order, bool* covers_grid) const {
    int x0 = INT_MAX, y0 = INT_MAX, x1 = INT_MIN, y1 = INT_MIN;
    for (const auto& g : nets[failed].terminals)
      for (const GridNode& n : g) {
        x0 = std::min(x0, n.ix), x1 = std::max(x1, n.ix);
        y0 = std::min(y0, n.iy), y1 = std::max(y1, n.iy);
      }
    x0 -= margin, y0 -= margin, x1 += margin, y1 += margin;
    *covers_grid = x0 <= 0 && y0 <= 0 && x1 >= grid.nx - 1 && y1 >= grid.ny - 1;

    std::vector<size_t> victims;
    for (size_t k : order) {
      if (k == failed || !states[k].routed) continue;
      for (size_t idx : states[k].routed_nodes) {
        GridNode n = node_at(idx);
        if (n.ix >= x0 && n.ix <= x1 && n.iy >= y0 && n.iy <= y1) {
          victims.push_back(k);
          break;
        }
      }
    }
    return victims;
  }

  // Returns the input indices of the nets that still fail.
  std::vector<size_t> route_all(int max_ripup_passes) {
    const std::vector<size_t> order = routing_order();
    std::vector<size_t> failed;  // in the order they failed
    for (size_t k : order)
      if (!route_net(k)) failed.push_back(k);

    std::vector<size_t> given_up;
    std::vector<int> attempts(nets.size(), 0);
    int passes = 0;
    while (!failed.empty() && passes < max_ripup_passes) {
      size_t target = failed.front();
      bool covers_grid = false;
      std::vector<size_t> victims;
      // A terminal conflict cannot be cured by moving other nets.
      if (terminal_conflicts[target].empty()) {
        do {
          int margin = kFirstRipupMarginTracks << std::min(attempts[target]++, 20);
          victims = nets_in_the_way(target, margin, order, &covers_grid);
        } while (victims.empty() && !covers_grid);
      }
      if (victims.empty()) {  // nothing left to move out of its way
        given_up.push_back(target);
        failed.erase(failed.begin());
        continue;
      }

      ++passes;
      Snapshot before{occupancy, states};
      std::vector<size_t> failed_before = failed;

      for (size_t v : victims) rip_up(v);
      failed.erase(failed.begin());
      std::vector<size_t> reroute{target};
      reroute.insert(reroute.end(), victims.begin(), victims.end());
      bool all_routed = true;
      for (size_t k : reroute) all_routed = route_net(k) && all_routed;
      if (all_routed) continue;  // one failure fewer: keep the pass

      // Not better: undo the pass. The target keeps its place and its next
      // attempt rips up a larger neighbourhood; once that covered the whole
      // grid, it is given up.
      occupancy = std::move(before.occupancy);
      states = std::move(before.states);
      failed = std::move(failed_before);
      if (covers_grid) {
        given_up.push_back(target);
        failed.erase(failed.begin());
      }
    }
    failed.insert(failed.end(), given_up.begin(), given_up.end());
    return failed;
  }

  // --- minimum area ----------------------------------------------------------

  // Area in dbu^2 of a wire tree of `count` pads joined by count-1 wires: the
  // smaller of a straight run along x and along y, so never overestimated.
  double island_area_dbu2(const RouteLayer& l, size_t count) const {
    const double n = static_cast<double>(count - 1);
    double along_x = double(l.pad_y()) * (double(l.pad_x()) + n * double(grid.px()));
    double along_y = double(l.pad_x()) * (double(l.pad_y()) + n * double(grid.py()));
    return std::min(along_x, along_y);
  }

  // Islands of net k on one layer: its tree nodes there, joined by its wires
  // (not by mere adjacency: two unjoined pads are 0.21 um apart).
  std::vector<std::vector<size_t>> islands(size_t k, int layer) const {
    const NetState& s = states[k];
    std::map<size_t, size_t> parent;
    for (size_t idx : s.tree)
      if (node_at(idx).layer == layer) parent[idx] = idx;
    std::function<size_t(size_t)> root = [&](size_t a) {
      while (parent[a] != a) a = parent[a] = parent[parent[a]];
      return a;
    };
    for (const auto& [a, b] : s.wires)
      if (node_at(a).layer == layer) parent[root(a)] = root(b);
    std::map<size_t, std::vector<size_t>> by_root;
    for (const auto& entry : parent) by_root[root(entry.first)].push_back(entry.first);
    std::vector<std::vector<size_t>> out;
    for (auto& entry : by_root) out.push_back(std::move(entry.second));
    return out;
  }

  // Next node to extend `island` into: a FREE neighbour, or one the net owns
  // already (joining the two); preferred direction first.
  long extension_for(const std::vector<size_t>& island, int net_id) const {
    std::set<size_t> members(island.begin(), island.end());
    for (int pass = 0; pass < 2; ++pass) {
      bool want_preferred = pass == 0;
      for (size_t idx : island) {
        long found = -1;
        for_each_neighbour(idx, [&](size_t next, int cost) {
          if (found >= 0 || node_at(next).layer != node_at(idx).layer) return;
          if ((cost == kPreferredStepCost) != want_preferred) return;
          if (members.count(next) || !usable(next, net_id)) return;
          found = static_cast<long>(next);
        });
        if (found >= 0) return found;
      }
    }
    return -1;
  }

  void fix_min_area(size_t k, std::vector<RouteFailure>& failures) {
    const int id = net_ids[k];
    NetState& s = states[k];
    for (int layer = 0; layer < static_cast<int>(grid.layers.size()); ++layer) {
      const RouteLayer& l = grid.layers[layer];
      const double min_area_dbu2 = l.min_area_um2 * kDbuPerMicron * kDbuPerMicron;
      std::set<size_t> hopeless;  // islands (by first node) that cannot grow
      for (;;) {
        const std::vector<size_t>* small = nullptr;
        std::vector<std::vector<size_t>> all = islands(k, layer);
        for (const auto& island : all) {
          // Fixed geometry is drawn, and sized, by its owner.
          bool has_fixed = std::any_of(island.begin(), island.end(),
                                       [&](size_t idx) { return fixed_for(idx, id); });
          if (has_fixed || hopeless.count(island.front())) continue;
          if (island_area_dbu2(l, island.size()) < min_area_dbu2) {
            small = &island;
            break;
          }
        }
        if (!small) break;

        long next = extension_for(*small, id);
        if (next < 0) {
          hopeless.insert(small->front());
          failures.push_back(RouteFailure{
              nets[k].name, bbox_of(*small),
              "min area on " + describe(small->front()) + ": island of " +
                  format_um2(island_area_dbu2(l, small->size()) / 1e6) + " um2 < " +
                  format_um2(l.min_area_um2) + " um2 and no free neighbour to extend into"});
          continue;
        }
        // Join from the island node adjacent to `next`.
        size_t from = small->front();
        for (size_t idx : *small) {
          GridNode a = node_at(idx), b = node_at(static_cast<size_t>(next));
          if (std::abs(a.ix - b.ix) + std::abs(a.iy - b.iy) == 1) {
            from = idx;
            break;
          }
        }
        if (occupancy[next] == kFree) {
          occupancy[next] = id;
          s.routed_nodes.push_back(static_cast<size_t>(next));
        }
        if (std::find(s.tree.begin(), s.tree.end(), static_cast<size_t>(next)) == s.tree.end())
          s.tree.push_back(static_cast<size_t>(next));
        s.wires.push_back({from, static_cast<size_t>(next)});
      }
    }
  }

  // --- result ----------------------------------------------------------------

  RoutedNet to_routed_net(size_t k) const {
    const NetState& s = states[k];
    RoutedNet out;
    out.name = nets[k].name;
    for (size_t idx : s.tree) out.nodes.push_back(node_at(idx));
    for (const auto& [a, b] : s.wires) out.wires.push_back({node_at(a), node_at(b)});
    for (size_t idx : s.vias) out.vias.push_back(node_at(idx));
    return out;
  }
};

// ---------------------------------------------------------------------------
// route / draw

RouteResult MazeRouter::route(const std::vector<RouteNet>& nets, int max_ripup_passes) {
  Impl impl(*this, nets);
  impl.route_all(max_ripup_passes);  // failures stay in impl.states

  RouteResult result;
  std::vector<RouteFailure> area_failures;
  for (size_t k = 0; k < nets.size(); ++k)
    if (impl.states[k].routed) impl.fix_min_area(k, area_failures);

  for (size_t k = 0; k < nets.size(); ++k) {
    if (impl.states[k].routed)
      result.nets.push_back(impl.to_routed_net(k));
    else if (impl.states[k].failure)
      result.failures.push_back(*impl.states[k].failure);
  }
  result.failures.insert(result.failures.end(), area_failures.begin(), area_failures.end());
  return result;
}

void MazeRouter::draw(const RouteResult& result, Cell& cell) const {
  auto square = [](Point c, Coord side) {
    return Rect(c.x - side / 2, c.y - side / 2, c.x - side / 2 + side, c.y - side / 2 + side);
  };
  for (const RoutedNet& net : result.nets) {
    auto name_it = std::find(net_names_.begin(), net_names_.end(), net.name);
    int id = name_it == net_names_.end() ? kFree : static_cast<int>(name_it - net_names_.begin());

    for (const GridNode& n : net.nodes) {
      if (!in_range(n)) continue;
      // Fixed geometry is drawn by its owner; a pad here could stick out of it.
      if (id >= 0 && owner_[index(n)] == id) continue;
      cell.add(grid_.layers[n.layer].drawing, grid_.pad(n.layer, n.ix, n.iy));
    }
    for (const auto& [a, b] : net.wires) {
      if (!in_range(a) || !in_range(b)) continue;
      // The bounding box of the two end pads: a wire never sticks out of them.
      Rect r = grid_.pad(a.layer, a.ix, a.iy).united(grid_.pad(b.layer, b.ix, b.iy));
      cell.add(grid_.layers[a.layer].drawing, r);
    }
    for (const GridNode& v : net.vias) {
      if (!in_range(v) || v.layer >= static_cast<int>(grid_.vias.size())) continue;
      const RouteVia& via = grid_.vias[v.layer];
      cell.add(via.drawing, square(grid_.position(v.ix, v.iy), via.size));
    }
  }
}

}  // namespace apstep
