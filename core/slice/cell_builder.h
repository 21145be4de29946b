// Builds a slice cell from its symbolic source: devices and taps, wells and
// implants, the template's rails, pin tracks and ThickGateOx region, then the
// router joins every net. One direction only: source -> polygons -> Layout.
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "geom/layout.h"
#include "slice/slice_template.h"
#include "symbolic/symbolic.h"
#include "tech/tech.h"

namespace apstep::slice {

struct BuildError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct BuildReport {
  int devices = 0, taps = 0, wells = 0, nets_routed = 0;
  int route_nodes = 0, vias = 0;
  std::vector<std::string> notes;
};

// Adds the cell to `layout`. Throws BuildError naming the source position and
// the rule when the source cannot be built legally (a thick-oxide device below
// the thick-oxide edge, a PMOS outside any NWell, a bulk that disagrees with
// its well, two nets claiming one node, an unroutable net with its blocking
// region ...).
BuildReport build_slice(const symbolic::SymbolicCell& source, const SliceTemplate& tmpl,
                        const tech::RuleSet& rules, const tech::LayerMap& layers, Layout& layout);

// The frame a source is built in: the slice as it is, or the row frame at the
// size the source's 'size' statement asks. Throws BuildError.
SliceTemplate frame_for(const symbolic::SymbolicCell& source, const SliceTemplate& frame);

// Adds `name`, a row of `count` instances of `cell` abutted at the template
// width (the rails must continue across every shared edge).
void build_abutment_array(Layout& layout, const std::string& cell, const SliceTemplate& tmpl,
                          int count, const std::string& name);

}  // namespace apstep::slice
