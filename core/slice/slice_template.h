// The slice template: the frame every apstep cell is built into so that it
// sits on the sg13g2_io pad pitch and abuts its neighbours. All of its
// numbers live in one template file (templates/*.tmpl, grammar in
// docs/slice-template.md); the generator reads them and `apstep-build
// --template-report` prints them.
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "geom/layout.h"

namespace apstep::slice {

struct TemplateError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct RouteLayerSpec {
  std::string layer;  // "Metal1"
  bool horizontal = true;
};

// A supply rail running the full slice width, so abutted slices join it.
struct Rail {
  std::string net;
  std::string layer;
  int row_lo = 0, row_hi = 0;  // routing rows it covers
};

// A signal track reserved for one pin, entering from a slice edge.
struct Track {
  std::string name;  // "in", "out"
  std::string layer;
  int col = 0;
  bool from_bottom = true;
  int length = 1;  // rows from the edge
};

struct SliceTemplate {
  std::string name;
  std::string file;
  double width_um = 0, height_um = 0, grid_um = 0, keepout_um = 0;
  double thick_oxide_edge_um = 0;  // ThickGateOx covers y >= this, full width
  std::vector<RouteLayerSpec> route_layers;
  std::vector<Rail> rails;
  std::vector<Track> tracks;

  Coord width() const { return um(width_um); }
  Coord height() const { return um(height_um); }
  Coord pitch() const { return um(grid_um); }
  Coord thick_oxide_edge() const { return um(thick_oxide_edge_um); }
  int cols() const { return int(width() / pitch()); }
  int rows() const { return int(height() / pitch()); }
  const Track* find_track(const std::string& n) const;
  const Rail* find_rail_for_net(const std::string& n) const;
  int layer_index(const std::string& layer) const;  // index in route_layers, -1 if absent

  // Human-readable table of every number (the template report).
  std::string report() const;
};

// Reads a template file; throws TemplateError("file:line:col: ...").
SliceTemplate load_template(const std::string& path);

// The sg13g2_io pad pitch: the width of the kit's 80 um-class pad cells, read
// from the kit LEF (the SIZE of sg13g2_IOPadIn). Throws TemplateError on failure.
double io_pad_pitch_um(const std::string& lef_path, const std::string& macro = "sg13g2_IOPadIn");

}  // namespace apstep::slice
