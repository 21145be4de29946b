// Orders devices that share diffusion along a row, as cell generators do: the
// transistor graph has one vertex per diffusion net and one edge per gate
// (a device of nf fingers is nf parallel edges), and an Euler trail through
// it is a sequence of gates in which each neighbour pair shares a source/drain
// net, so one Activ strip with one contact column between them serves both.
// Where no single trail exists (more than two nets of odd degree, or several
// components) the graph is cut into the fewest trails, each its own strip.
//
// The graph and the trail walk are LEMON's (ListGraph, EulerIt): the pieces
// a generator should not write again.
#pragma once

#include <string>
#include <vector>

namespace apstep::devices {

struct ChainGate {
  std::string device;  // name in the source
  std::string gate;    // gate net
  std::string a, b;    // its two diffusion nets (drain, source)
};

// One gate placed in a trail: `left` and `right` are the diffusions either side.
struct PlacedGate {
  std::string device, gate, left, right;
};

// Trails covering every gate exactly once; in each, trail[i].right ==
// trail[i+1].left. Deterministic: the same input gives the same order.
std::vector<std::vector<PlacedGate>> euler_trails(const std::vector<ChainGate>& gates);

}  // namespace apstep::devices
