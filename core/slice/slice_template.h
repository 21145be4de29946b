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

// A supply rail of a standard-cell row frame: drawn at a row boundary with the
// kit's width, centred on the boundary like the kit cells' rails (SHAPE
// ABUTMENT in LEF), so it joins the neighbours' rails on every side.
struct RowRail {
  std::string net;
  std::string layer;
  double y_um = 0;      // centre line (a row boundary)
  double width_um = 0;
};

enum class FrameKind { Slice, Row };

// A cell frame: the slice (fixed width and height, the pad pitch) or the
// standard-cell row (N sites wide, 1..3 rows high, chosen per cell by its
// source's 'size' statement and applied with sized_for()).
struct SliceTemplate {
  std::string name;
  std::string file;
  FrameKind kind = FrameKind::Slice;
  double width_um = 0, height_um = 0, grid_um = 0, keepout_um = 0;
  double grid_y_um = 0;                  // y pitch when it differs from grid_um
  double offset_x_um = 0, offset_y_um = 0;  // position of routing node (0,0)
  bool oriented_pads = false;  // via end-caps along the preferred direction only
  double thick_oxide_edge_um = 0;  // slice: ThickGateOx covers y >= this, full width
  std::vector<RouteLayerSpec> route_layers;
  std::vector<Rail> rails;
  std::vector<Track> tracks;

  // Row frames only.
  std::string site_name;
  double site_width_um = 0, site_height_um = 0;
  int max_rows = 3;
  std::string row_rail_layer;
  double row_rail_width_um = 0;
  std::vector<std::string> row_rail_nets;  // alternating at row boundaries
  double nwell_beyond_um = 0;    // a VDD NWell reaches this far past its rail (kit cells: 0.39)
  double nwell_overhang_um = 0;  // and this far past the cell's side edges (kit cells: 0.24 .. 0.30)
  double nwell_depth_um = 0;     // and this far into the row from its rail (kit cells: 2.03 .. 2.19)
  // What every kit cell's VDD well covers at its side edges (the least of the
  // ranges above): a well of ours that runs on to an edge covers just that.
  double nwell_edge_overhang_um = 0, nwell_edge_depth_um = 0;
  // Set by sized_for(): the cell's size and its rails.
  int sites = 0, row_count = 0;
  std::string bottom_net;
  std::vector<RowRail> row_rails;

  Coord width() const { return um(width_um); }
  Coord height() const { return um(height_um); }
  Coord pitch() const { return um(grid_um); }
  Coord pitch_y() const { return um(grid_y_um > 0 ? grid_y_um : grid_um); }
  Coord offset_x() const { return um(offset_x_um); }
  Coord offset_y() const { return um(offset_y_um); }
  Coord x_of(int ix) const { return offset_x() + ix * pitch(); }
  Coord y_of(int iy) const { return offset_y() + iy * pitch_y(); }
  Coord thick_oxide_edge() const { return um(thick_oxide_edge_um); }
  int cols() const { return int(width() / pitch()); }
  int rows() const { return int(height() / pitch_y()); }
  // Routing nodes across and up: every node position inside [0, W] x [0, H].
  int nodes_x() const { return int((width() - offset_x()) / pitch()) + 1; }
  int nodes_y() const { return int((height() - offset_y()) / pitch_y()) + 1; }
  bool is_row() const { return kind == FrameKind::Row; }
  // A row frame at a cell's size: `sites` wide, `rows` high, `bottom` the net
  // of the rail at y = 0. Throws TemplateError naming what is wrong.
  SliceTemplate sized_for(int sites, int rows, const std::string& bottom) const;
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
