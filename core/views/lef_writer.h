// LEF abstract of a built slice: the macro's SIZE, CLASS and SYMMETRY, every
// pin with the shapes the generator drew for it, and the obstructions.
//
// Data goes one way: the abstract is read off the built Layout (never off a
// GDS file), so the LEF and the GDS come from the same source in one run.
//   - A pin is a rectangle on a routing layer's pin purpose ("Metal2.pin",
//     datatype 2 in the kit's map) with a text label of the layer's text
//     purpose ("Metal2.text", datatype 25) inside it; the label names the pin.
//   - DIRECTION / USE come from the symbolic source: supply nets are INOUT
//     POWER / GROUND; a signal pin on the template track "out" is an OUTPUT,
//     on any other track an INPUT. A pin inside a row cell (no track) is an
//     OUTPUT when it is the drain or source of a device, an INPUT when it only
//     reaches gates.
//   - Row frames (FrameKind::Row, sized by frame_for): CLASS CORE, SITE of the
//     frame, SIZE = sites x rows (the outline); a supply pin that draws a row
//     rail gets SHAPE ABUTMENT. The rails are written as drawn, centred on the
//     row edges (half of a rail lies outside the outline, as in kit cells).
//   - OBS per routing layer: the union of everything drawn on the layer minus
//     the pin shapes, cut into rectangles (horizontal slabs merged upwards),
//     so the abstract blocks exactly the metal that is not a pin.
// Output is deterministic: sorted shapes, coordinates in um printed from the
// integer nanometres (no floating point formatting, no dates).
#pragma once

#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "geom/layout.h"
#include "slice/slice_template.h"
#include "symbolic/symbolic.h"
#include "tech/tech.h"

namespace apstep::views {

struct ViewError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct LefShape {
  std::string layer;  // LEF layer name ("Metal2")
  Rect rect;
};

struct LefPin {
  std::string name;
  std::string direction;  // INPUT, OUTPUT, INOUT
  std::string use;        // SIGNAL, POWER, GROUND
  std::string track;      // template track of a signal pin ("" for supplies and row-cell pins)
  std::string shape;      // "ABUTMENT" for a row-cell rail pin, else ""
  std::vector<LefShape> shapes;
};

struct LefMacro {
  std::string name;
  std::string macro_class = "BLOCK";
  std::string symmetry = "X Y";
  std::string site;               // row cells: the frame's site ("CoreSite"); "" for a slice
  Coord width = 0, height = 0;
  std::vector<LefPin> pins;      // signal pins in source order, then supplies in source order
  std::vector<LefShape> obs;     // sorted by layer, then y, then x
};

// Reads the abstract off `cell` (built from `source` on `tmpl`, the frame the
// cell was built in: for a row frame, the one slice::frame_for() sized). Throws
// ViewError when a pin shape has no label, a label no pin shape, a declared
// pin or supply has no shape, or two labels disagree on one shape.
LefMacro abstract_of(const Cell& cell, const symbolic::SymbolicCell& source, const slice::SliceTemplate& tmpl,
                     const tech::LayerMap& layers);

// LEF 5.8 text of one macro (VERSION, BUSBITCHARS, DIVIDERCHAR, the MACRO,
// END LIBRARY). Coordinates in um with up to 3 decimals.
void write_lef(const LefMacro& macro, std::ostream& out);

// "12.345" from 12345 nm, "80" from 80000 nm, "-0.5" from -500.
std::string um_string(Coord nm);

// Union of `rects` minus `holes`, as disjoint rectangles: horizontal slabs at
// every distinct y edge, x intervals merged in each slab, then slabs with the
// same x interval stacked into one rectangle. Sorted by (y0, x0).
std::vector<Rect> merge_rects(const std::vector<Rect>& rects, const std::vector<Rect>& holes = {});

// A machine-readable summary of the pins for the characterization glue (JSON:
// cell, size, class, site, and per pin name, direction, use, track, shapes).
void write_pins_json(const LefMacro& macro, std::ostream& out);

}  // namespace apstep::views
