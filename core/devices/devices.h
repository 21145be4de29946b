// Device and tap generators: SG13G2 MOS transistors (thin and thick oxide),
// substrate and NWell taps, drawn by apstep's own code from the kit's rule
// values (the rule a dimension comes from is named beside it).
//
// Geometry contract with the router: every piece of Metal1 a device draws is
// the footprint of grid nodes it owns (a square of the route wire width around
// each node, joined along rows/columns), so the router's pitch argument keeps
// device metal apart from routed metal too.
//
//   finger pitch = 2 grid pitches: source/drain contact columns sit on even
//   columns, gates on the odd column between them;
//   contacts sit on grid rows inside the Activ;
//   the gate contacts sit on one row above the Activ ("head row") with a
//   Metal1 bar owned by the gate net.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "geom/layout.h"
#include "symbolic/symbolic.h"
#include "tech/tech.h"

namespace apstep::devices {

// A Metal1 node of fixed geometry and the net that owns it. Nodes with the
// same terminal id are already joined by drawn metal.
struct FixedNode {
  int ix = 0, iy = 0;
  std::string net;
  int terminal = 0;
};

struct DeviceGeometry {
  std::string name;
  std::map<std::string, std::vector<Rect>> shapes;  // kit layer name -> rects
  std::vector<FixedNode> metal1;                    // owned Metal1 nodes
  std::vector<std::pair<int, int>> blocked_metal1;  // nodes no route may use
  Rect activ;                                       // bbox of Activ
  Rect gate_over_activ;                             // bbox of GatPoly & Activ (empty for taps)
  bool thick_oxide = false;
  bool pmos = false;
  bool is_tap = false;
  symbolic::TapKind tap_kind = symbolic::TapKind::Ptap;
};

struct GridFrame {
  Point origin;       // node (0,0)
  Coord pitch = 0;    // along x (finger pitch = 2 x pitch)
  Coord pitch_y = 0;  // along y (contact rows); 0 = pitch
  Coord wire_width = 0;  // Metal1 route wire width
  bool stretch_strips = false;  // a short contact strip grows in place to M1_d
  Coord py() const { return pitch_y > 0 ? pitch_y : pitch; }
};

class DeviceError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// A run of gates on one Activ: sd[k] and sd[k+1] are the diffusions either
// side of gates[k]. A multi-finger device is a strip whose gates are one net
// joined by one bar; a chain of devices sharing diffusion (ordered by an Euler
// path, devices/euler_order.h) is a strip of separately contacted gates.
struct DiffusionStrip {
  std::string name;
  symbolic::SourcePos pos;
  symbolic::MosType type = symbolic::MosType::LvNmos;
  int col = 0, row = 0;
  double w_um = 0, l_um = 0;
  bool head_below = false;
  bool contacts_between = false;   // the contact row half a pitch above `row` (one row only)
  std::vector<std::string> sd;     // n + 1 diffusion nets, left to right
  std::vector<std::string> gates;  // n gate nets
  bool joined_gates = true;
};
// A strip at a device's (or chain's) place and size, with no nets yet.
DiffusionStrip strip_of(const symbolic::DeviceDecl& d);
DeviceGeometry draw_strip(const DiffusionStrip& s, const tech::RuleSet& rules, const GridFrame& frame,
                          int* next_terminal);

// Draws a MOS device. Throws DeviceError (prefixed with the source position)
// when a size cannot be drawn on this grid (L too long for the finger pitch,
// W narrower than one contact, L below the kit's minimum for the oxide ...).
DeviceGeometry draw_mos(const symbolic::DeviceDecl& d, const tech::RuleSet& rules,
                        const GridFrame& frame, int* next_terminal);

// y_centre: where the contacts' centre line lies when it is not the tap's
// grid row (a row-frame tap sits on its rail's centre line, as the kit's
// cells draw theirs, so the contacts of the rows above and below line up).
// span_width: the cell's width when the tap is span=full (its Activ and pSD run
// from x = 0 to that width), else 0.
DeviceGeometry draw_tap(const symbolic::TapDecl& t, const tech::RuleSet& rules,
                        const GridFrame& frame, int* next_terminal, const Coord* y_centre = nullptr,
                        Coord span_width = 0);

// Width of the Metal1 strip over a row or column of contacts: the route wire
// width, which covers Cont with the M1_c1 end-cap enclosure on all sides.
Coord contact_strip_width(const tech::RuleSet& rules, Coord wire_width);

}  // namespace apstep::devices
