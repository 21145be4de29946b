// A self-check of the drawn metal before the GDS is written: extract the
// connectivity of the metal and via layers from the cell's own shapes
// (Boost.Polygon merges each layer into islands; Boost.Graph joins islands
// through vias) and compare it with what the builder meant. Each net's probe
// points must fall in one connected piece, and no piece may hold two nets.
// It catches a router or generator fault (a short or an open) at its source,
// with net names, before the kit's LVS would see it as a device mismatch.
#pragma once

#include <string>
#include <vector>

#include "geom/layout.h"

namespace apstep::slice {

struct ConnectivityLayer {
  std::string name;  // "Metal1", "Via1", ...
  LayerKey key;
  bool is_via = false;  // vias join the metal below and above
};

struct NetProbe {
  std::string net;
  int layer = 0;  // index into the layer stack (a metal)
  Point at;
  std::string what;  // for messages: "MN0 drain strip"
};

// layers: bottom-up alternating metal, via, metal, ... Returns one message per
// fault; empty when every net is one piece and no piece holds two nets.
std::vector<std::string> check_connectivity(const Cell& cell, const std::vector<ConnectivityLayer>& layers,
                                            const std::vector<NetProbe>& probes);

}  // namespace apstep::slice
