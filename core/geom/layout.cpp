#include "geom/layout.h"

#include <sstream>

namespace apstep {

Rect Cell::bbox_of(const LayerKey& l) const {
  Rect box;
  auto it = rects.find(l);
  if (it != rects.end())
    for (const Rect& r : it->second) box = box.united(r);
  auto pit = polygons.find(l);
  if (pit != polygons.end())
    for (const Polygon& p : pit->second)
      for (const Point& q : p.points) box = box.united(Rect(q.x, q.y, q.x + 1, q.y + 1));
  return box;
}

Cell& Layout::add_cell(const std::string& name) {
  cells.push_back(Cell{});
  cells.back().name = name;
  return cells.back();
}

const Cell* Layout::find(const std::string& name) const {
  for (const Cell& c : cells)
    if (c.name == name) return &c;
  return nullptr;
}

Cell* Layout::find(const std::string& name) {
  for (Cell& c : cells)
    if (c.name == name) return &c;
  return nullptr;
}

std::vector<std::string> Layout::check_grid(Coord g) const {
  std::vector<std::string> out;
  auto off = [g](Coord c) { return c % g != 0; };
  for (const Cell& c : cells) {
    for (const auto& [l, rs] : c.rects)
      for (const Rect& r : rs)
        if (off(r.x0) || off(r.y0) || off(r.x1) || off(r.y1)) {
          std::ostringstream s;
          s << "cell " << c.name << " layer " << l.layer << "/" << l.datatype << " rect ("
            << to_um(r.x0) << "," << to_um(r.y0) << ";" << to_um(r.x1) << "," << to_um(r.y1)
            << ") is off the " << g << " nm grid";
          out.push_back(s.str());
        }
    for (const auto& [l, ps] : c.polygons)
      for (const Polygon& p : ps)
        for (const Point& q : p.points)
          if (off(q.x) || off(q.y)) {
            std::ostringstream s;
            s << "cell " << c.name << " layer " << l.layer << "/" << l.datatype
              << " polygon vertex (" << to_um(q.x) << "," << to_um(q.y) << ") is off the " << g
              << " nm grid";
            out.push_back(s.str());
            break;
          }
    for (const Label& lb : c.labels)
      if (off(lb.at.x) || off(lb.at.y))
        out.push_back("cell " + c.name + " label " + lb.text + " is off the grid");
  }
  return out;
}

}  // namespace apstep
