#include "slice/connectivity_check.h"

#include <map>
#include <set>
#include <sstream>

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/connected_components.hpp>
#include <boost/polygon/polygon.hpp>

namespace apstep::slice {

namespace bp = boost::polygon;
using BpPoint = bp::point_data<Coord>;
using BpRect = bp::rectangle_data<Coord>;
using BpPolygon = bp::polygon_90_with_holes_data<Coord>;
using BpSet = bp::polygon_90_set_data<Coord>;

namespace {

struct Island {
  int layer;
  BpPolygon shape;
  BpRect box;
};

std::string where(const Point& p) {
  std::ostringstream s;
  s << "(" << to_um(p.x) << ", " << to_um(p.y) << ") um";
  return s.str();
}

}  // namespace

std::vector<std::string> check_connectivity(const Cell& cell, const std::vector<ConnectivityLayer>& layers,
                                            const std::vector<NetProbe>& probes) {
  std::vector<Island> islands;
  std::vector<std::vector<int>> islands_of_layer(layers.size());
  for (size_t li = 0; li < layers.size(); ++li) {
    auto it = cell.rects.find(layers[li].key);
    if (it == cell.rects.end()) continue;
    if (layers[li].is_via) continue;
    BpSet merged;
    for (const Rect& r : it->second) merged.insert(BpRect(r.x0, r.y0, r.x1, r.y1));
    std::vector<BpPolygon> polys;
    merged.get_polygons(polys);
    for (auto& p : polys) {
      BpRect box;
      bp::extents(box, p);
      islands_of_layer[li].push_back(int(islands.size()));
      islands.push_back({int(li), p, box});
    }
  }
  // The island of `layer` containing point p, or -1.
  auto island_at = [&](int layer, const Point& p) {
    for (int i : islands_of_layer[layer]) {
      const Island& isl = islands[i];
      if (!bp::contains(isl.box, BpPoint(p.x, p.y), true)) continue;
      if (bp::contains(isl.shape, BpPoint(p.x, p.y), true)) return i;
    }
    return -1;
  };

  using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS>;
  Graph g(islands.size());
  std::vector<std::string> faults;
  for (size_t li = 0; li < layers.size(); ++li) {
    if (!layers[li].is_via) continue;
    auto it = cell.rects.find(layers[li].key);
    if (it == cell.rects.end()) continue;
    if (li == 0 || li + 1 >= layers.size()) continue;
    for (const Rect& v : it->second) {
      Point c{(v.x0 + v.x1) / 2, (v.y0 + v.y1) / 2};
      int below = island_at(int(li) - 1, c), above = island_at(int(li) + 1, c);
      if (below < 0 || above < 0) {
        faults.push_back(layers[li].name + " at " + where(c) + " lands on no " +
                         (below < 0 ? layers[li - 1].name : layers[li + 1].name));
        continue;
      }
      boost::add_edge(below, above, g);
    }
  }
  std::vector<int> component(islands.size());
  if (!islands.empty()) boost::connected_components(g, component.data());

  std::map<std::string, std::map<int, const NetProbe*>> pieces_of_net;  // net -> component -> first probe
  std::map<int, std::map<std::string, const NetProbe*>> nets_of_piece;
  for (const NetProbe& p : probes) {
    int isl = island_at(p.layer, p.at);
    if (isl < 0) {
      faults.push_back("net " + p.net + ": " + p.what + " at " + where(p.at) + " has no " + layers[p.layer].name);
      continue;
    }
    pieces_of_net[p.net].emplace(component[isl], &p);
    nets_of_piece[component[isl]].emplace(p.net, &p);
  }
  for (const auto& [net, pieces] : pieces_of_net)
    if (pieces.size() > 1) {
      std::ostringstream s;
      s << "open: net " << net << " is drawn in " << pieces.size() << " unconnected pieces (";
      bool first = true;
      for (const auto& [c, probe] : pieces) {
        s << (first ? "" : "; ") << probe->what << " at " << where(probe->at);
        first = false;
      }
      s << ")";
      faults.push_back(s.str());
    }
  for (const auto& [piece, nets] : nets_of_piece)
    if (nets.size() > 1) {
      std::ostringstream s;
      s << "short: nets";
      for (const auto& [net, probe] : nets) s << " " << net << " (" << probe->what << " at " << where(probe->at) << ")";
      s << " touch in one piece of metal";
      faults.push_back(s.str());
    }
  return faults;
}

}  // namespace apstep::slice
