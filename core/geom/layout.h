// In-memory layout model shared by every stage of the flow:
// symbolic source -> devices/router -> this model -> GDS writer.
//
// Coordinates are integers in database units of 1 nm. The kit's manufacturing
// grid is 5 nm; every shape that leaves the generator must land on it, and
// Layout::check_grid() says which one does not.
#pragma once

#include <algorithm>
#include <cstdint>
#include <map>
#include <string>
#include <vector>

namespace apstep {

using Coord = std::int64_t;  // nanometres

constexpr Coord kDbuPerMicron = 1000;

// Micrometres (as written in rule files and symbolic sources) to database units,
// rounded to the nearest nanometre.
inline Coord um(double microns) {
  double v = microns * kDbuPerMicron;
  return static_cast<Coord>(v < 0 ? v - 0.5 : v + 0.5);
}
inline double to_um(Coord c) { return static_cast<double>(c) / kDbuPerMicron; }

struct Point {
  Coord x = 0, y = 0;
  bool operator==(const Point& o) const { return x == o.x && y == o.y; }
};

// Axis-aligned rectangle, x0 <= x1, y0 <= y1.
struct Rect {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  Rect() = default;
  Rect(Coord ax0, Coord ay0, Coord ax1, Coord ay1)
      : x0(ax0 < ax1 ? ax0 : ax1), y0(ay0 < ay1 ? ay0 : ay1),
        x1(ax0 < ax1 ? ax1 : ax0), y1(ay0 < ay1 ? ay1 : ay0) {}
  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  bool empty() const { return x1 <= x0 || y1 <= y0; }
  Rect grown(Coord d) const { return Rect(x0 - d, y0 - d, x1 + d, y1 + d); }
  Rect grown(Coord dx, Coord dy) const { return Rect(x0 - dx, y0 - dy, x1 + dx, y1 + dy); }
  Rect moved(Coord dx, Coord dy) const { return Rect(x0 + dx, y0 + dy, x1 + dx, y1 + dy); }
  bool overlaps(const Rect& o) const {
    return x0 < o.x1 && o.x0 < x1 && y0 < o.y1 && o.y0 < y1;
  }
  bool contains(const Rect& o) const {
    return x0 <= o.x0 && y0 <= o.y0 && o.x1 <= x1 && o.y1 <= y1;
  }
  Rect united(const Rect& o) const {
    if (empty()) return o;
    if (o.empty()) return *this;
    return Rect(std::min(x0, o.x0), std::min(y0, o.y0), std::max(x1, o.x1), std::max(y1, o.y1));
  }
  bool operator==(const Rect& o) const {
    return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1;
  }
};

// A GDS layer/datatype pair. Names ("Activ.drawing") are resolved to these by
// tech::LayerMap from the kit's layer properties file, never typed in here.
struct LayerKey {
  int layer = 0;
  int datatype = 0;
  bool operator<(const LayerKey& o) const {
    return layer != o.layer ? layer < o.layer : datatype < o.datatype;
  }
  bool operator==(const LayerKey& o) const { return layer == o.layer && datatype == o.datatype; }
};

// Rectilinear polygon (closed implicitly; first point is not repeated).
struct Polygon {
  std::vector<Point> points;
};

struct Label {
  LayerKey layer;
  Point at;
  std::string text;
};

// A placement of another cell (GDS SREF, or AREF when cols/rows > 1).
struct CellRef {
  std::string cell;
  Point origin;
  int cols = 1, rows = 1;
  Coord col_pitch = 0, row_pitch = 0;
};

struct Cell {
  std::string name;
  std::map<LayerKey, std::vector<Rect>> rects;
  std::map<LayerKey, std::vector<Polygon>> polygons;
  std::vector<Label> labels;
  std::vector<CellRef> refs;

  void add(const LayerKey& l, const Rect& r) { rects[l].push_back(r); }
  void add_label(const LayerKey& l, Point p, const std::string& t) { labels.push_back({l, p, t}); }
  Rect bbox_of(const LayerKey& l) const;
};

struct Layout {
  std::string library_name = "APSTEP";
  std::vector<Cell> cells;  // in definition order; referenced cells before users

  Cell& add_cell(const std::string& name);
  const Cell* find(const std::string& name) const;
  Cell* find(const std::string& name);

  // Empty when every coordinate is a multiple of grid_dbu; otherwise one line
  // per offending shape ("cell X layer 1/0 rect (..) off the 5 nm grid").
  std::vector<std::string> check_grid(Coord grid_dbu) const;
};

}  // namespace apstep
