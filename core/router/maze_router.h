// Lee / maze router on a uniform track grid over several metal layers.
//
// Why a uniform grid: every wire and via landing is drawn as a square pad of
// side `wire_width` centred on a grid point, and straight wires are the union
// of adjacent pads. With pitch >= wire_width + the largest same-layer spacing
// rule, two grid points owned by different nets can never be closer than the
// rule, so spacing holds by construction and is asserted once in
// RoutingGrid::validate(), not re-checked per wire.
//
// Nodes are (layer, ix, iy). A node is FREE, BLOCKED (no net may use it) or
// owned by a net (fixed geometry of that net: device terminals, rails, pins).
// A net's terminals are groups of nodes; the router joins all groups of a net.
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "geom/layout.h"

namespace apstep {

struct RouteLayer {
  std::string name;        // kit name, "Metal1"
  LayerKey drawing;        // from the kit's layer map
  Coord wire_width = 0;    // drawn pad size along x (and wire width of vertical wires)
  Coord min_space = 0;     // rule value (M1_b / Mn_b)
  double min_area_um2 = 0; // rule value (M1_d / Mn_d)
  bool horizontal = true;  // preferred direction (wrong way costs more)
  Coord wire_height = 0;   // pad size along y (width of horizontal wires); 0 = wire_width

  Coord pad_x() const { return wire_width; }
  Coord pad_y() const { return wire_height > 0 ? wire_height : wire_width; }
};

struct RouteVia {
  std::string name;     // "Via1"
  LayerKey drawing;
  Coord size = 0;       // V1_a / Vn_a
  Coord min_space = 0;  // V1_b / Vn_b
};

// The pitch may differ along x and y (a standard-cell row: the site width
// across, a divisor of the row height up), and a layer's pads may be
// rectangles (a via's end-cap enclosure along the preferred direction only).
struct RoutingGrid {
  Point origin;          // position of node (0,0)
  Coord pitch = 0;       // along x
  Coord pitch_y = 0;     // along y; 0 = pitch
  int nx = 0, ny = 0;
  std::vector<RouteLayer> layers;  // bottom to top
  std::vector<RouteVia> vias;      // vias[i] joins layers[i] and layers[i+1]

  // Empty when the pitch keeps every spacing rule (wire to wire, via to via,
  // via within its pads); otherwise the reasons, naming the rule values.
  std::vector<std::string> validate() const;
  Coord px() const { return pitch; }
  Coord py() const { return pitch_y > 0 ? pitch_y : pitch; }
  Point position(int ix, int iy) const {
    return Point{origin.x + ix * px(), origin.y + iy * py()};
  }
  // The pad a node of `layer` draws (wires are the bounding box of two pads).
  Rect pad(int layer, int ix, int iy) const;
};

struct GridNode {
  int layer = 0, ix = 0, iy = 0;
  bool operator==(const GridNode& o) const {
    return layer == o.layer && ix == o.ix && iy == o.iy;
  }
};

constexpr int kFree = -1;
constexpr int kBlocked = -2;

struct RouteNet {
  std::string name;
  // Each group is one terminal: a set of nodes already connected to each other
  // by fixed geometry (a device's source strip, a rail). The router must join
  // all groups; touching any node of a group joins that group.
  std::vector<std::vector<GridNode>> terminals;
};

struct RouteFailure {
  std::string net;
  Rect blocking_region;  // bbox (dbu) of the region the search was enclosed in
  std::string reason;
};

struct RoutedNet {
  std::string name;
  std::vector<GridNode> nodes;                  // every node the net owns after routing
  std::vector<std::pair<GridNode, GridNode>> wires;  // adjacent same-layer pairs used
  std::vector<GridNode> vias;                   // via from (layer) to (layer+1) at (ix,iy)
};

struct RouteResult {
  std::vector<RoutedNet> nets;
  std::vector<RouteFailure> failures;  // empty when all nets routed
  bool ok() const { return failures.empty(); }
};

class MazeRouter {
 public:
  explicit MazeRouter(RoutingGrid grid);

  // Ownership of fixed geometry. Out-of-range nodes are ignored.
  void block(const GridNode& n);
  void own(const GridNode& n, const std::string& net);
  int owner(const GridNode& n) const;  // net index, kFree or kBlocked
  const RoutingGrid& grid() const { return grid_; }

  // Routes every net (multi-terminal, Lee expansion with via and wrong-way
  // costs, rip-up and reroute of the nets in the way when one fails). Fixes
  // minimum-area faults: a net's island on a layer that is only a via landing
  // is lengthened into a free neighbour node.
  RouteResult route(const std::vector<RouteNet>& nets, int max_ripup_passes = 8);

  // Draws a result: pads and wires of width wire_width on each layer's
  // drawing layer, and vias; fixed geometry is not drawn here.
  void draw(const RouteResult& result, Cell& cell) const;

 private:
  struct Impl;
  RoutingGrid grid_;
  std::vector<int> owner_;  // per node
  std::vector<std::string> net_names_;
  int net_index(const std::string& name);
  size_t index(const GridNode& n) const;
  bool in_range(const GridNode& n) const;
};

}  // namespace apstep
