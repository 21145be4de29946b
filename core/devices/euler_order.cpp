#include "devices/euler_order.h"

#include <lemon/euler.h>
#include <lemon/list_graph.h>

#include <functional>
#include <map>

namespace apstep::devices {

std::vector<std::vector<PlacedGate>> euler_trails(const std::vector<ChainGate>& gates) {
  using Graph = lemon::ListGraph;
  Graph g;
  std::map<std::string, Graph::Node> node_of;  // diffusion net -> vertex
  std::vector<std::string> net_order;          // first-seen order, for determinism
  Graph::NodeMap<std::string> net_name(g);
  auto vertex = [&](const std::string& net) {
    auto it = node_of.find(net);
    if (it != node_of.end()) return it->second;
    Graph::Node n = g.addNode();
    net_name[n] = net;
    node_of.emplace(net, n);
    net_order.push_back(net);
    return n;
  };
  Graph::EdgeMap<int> gate_of(g, -1);  // index into `gates`; -1 for a virtual edge
  for (size_t i = 0; i < gates.size(); ++i) {
    Graph::Edge e = g.addEdge(vertex(gates[i].a), vertex(gates[i].b));
    gate_of[e] = int(i);
  }
  if (gates.empty()) return {};

  // A virtual vertex joined to every odd vertex makes every degree even; a
  // component with no odd vertex is joined to it by two edges. The Euler
  // circuit through it, cut at the virtual vertex, gives the fewest trails.
  Graph::Node virt = g.addNode();
  std::map<std::string, int> degree;
  for (const auto& c : gates) ++degree[c.a], ++degree[c.b];
  // Components, by a small union-find over the nets.
  std::map<std::string, std::string> parent;
  std::function<std::string(const std::string&)> root = [&](const std::string& n) {
    auto it = parent.find(n);
    if (it == parent.end() || it->second == n) return n;
    return it->second = root(it->second);
  };
  for (const auto& n : net_order) parent[n] = n;
  for (const auto& c : gates) parent[root(c.a)] = root(c.b);
  std::map<std::string, bool> component_has_odd;
  for (const auto& n : net_order) component_has_odd[root(n)] |= degree[n] % 2 == 1;
  for (const auto& n : net_order)
    if (degree[n] % 2 == 1) gate_of[g.addEdge(virt, node_of[n])] = -1;
  std::map<std::string, bool> joined;
  for (const auto& n : net_order) {
    std::string r = root(n);
    if (component_has_odd[r] || joined[r]) continue;
    joined[r] = true;
    gate_of[g.addEdge(virt, node_of[n])] = -1;
    gate_of[g.addEdge(virt, node_of[n])] = -1;
  }

  std::vector<std::vector<PlacedGate>> trails(1);
  for (lemon::EulerIt<Graph> it(g, virt); it != lemon::INVALID; ++it) {
    Graph::Arc arc = it;
    int k = gate_of[Graph::Edge(arc)];
    if (k < 0) {
      if (!trails.back().empty()) trails.emplace_back();
      continue;
    }
    const std::string& from = net_name[g.source(arc)];
    const std::string& to = net_name[g.target(arc)];
    trails.back().push_back({gates[k].device, gates[k].gate, from, to});
  }
  if (trails.back().empty()) trails.pop_back();
  return trails;
}

}  // namespace apstep::devices
