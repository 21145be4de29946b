// Round-trip fixture (not a unit test; built from tests/integration/tests.cmake):
// writes a small hierarchical layout with apstep's GDS writer to argv[1] and,
// independently of the writer, the shapes it should contain to argv[2] as JSON.
// tests/integration/gds_roundtrip.py reads the GDS with KLayout and compares.
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "gds/gds_writer.h"

using namespace apstep;

namespace {

// Emits the expectation straight from the model (the plain data the writer was
// given), so a writer bug cannot also corrupt the expectation.
std::string json_string(const std::string& s) {
  std::string o = "\"";
  for (char c : s) {
    if (c == '"' || c == '\\') o.push_back('\\');
    o.push_back(c);
  }
  return o + "\"";
}

std::string points_json(const std::vector<Point>& pts) {
  std::ostringstream o;
  o << "[";
  for (std::size_t i = 0; i < pts.size(); ++i)
    o << (i ? ", " : "") << "[" << pts[i].x << ", " << pts[i].y << "]";
  o << "]";
  return o.str();
}

std::string expectation(const Layout& l, const std::string& top) {
  std::ostringstream o;
  o << "{\n  \"dbu_um\": 0.001,\n  \"top\": " << json_string(top) << ",\n  \"cells\": {\n";
  for (std::size_t ci = 0; ci < l.cells.size(); ++ci) {
    const Cell& c = l.cells[ci];
    o << "    " << json_string(c.name) << ": {\n      \"shapes\": [";
    bool first = true;
    for (const auto& [k, rs] : c.rects)
      for (const Rect& r : rs) {
        o << (first ? "\n" : ",\n") << "        {\"layer\": " << k.layer << ", \"datatype\": "
          << k.datatype << ", \"kind\": \"rect\", \"points\": "
          << points_json({{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}}) << "}";
        first = false;
      }
    for (const auto& [k, ps] : c.polygons)
      for (const Polygon& p : ps) {
        o << (first ? "\n" : ",\n") << "        {\"layer\": " << k.layer << ", \"datatype\": "
          << k.datatype << ", \"kind\": \"polygon\", \"points\": " << points_json(p.points) << "}";
        first = false;
      }
    o << "],\n      \"texts\": [";
    first = true;
    for (const Label& t : c.labels) {
      o << (first ? "\n" : ",\n") << "        {\"layer\": " << t.layer.layer
        << ", \"datatype\": " << t.layer.datatype << ", \"text\": " << json_string(t.text)
        << ", \"x\": " << t.at.x << ", \"y\": " << t.at.y << "}";
      first = false;
    }
    o << "],\n      \"instances\": [";
    first = true;
    for (const CellRef& r : c.refs) {
      o << (first ? "\n" : ",\n") << "        {\"cell\": " << json_string(r.cell)
        << ", \"x\": " << r.origin.x << ", \"y\": " << r.origin.y << ", \"cols\": " << r.cols
        << ", \"rows\": " << r.rows << ", \"col_pitch\": " << r.col_pitch
        << ", \"row_pitch\": " << r.row_pitch << "}";
      first = false;
    }
    o << "]\n    }" << (ci + 1 < l.cells.size() ? "," : "") << "\n";
  }
  o << "  }\n}\n";
  return o.str();
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 3) {
    std::cerr << "usage: gds_roundtrip_writer OUT.gds EXPECTED.json\n";
    return 2;
  }
  Layout l;
  l.library_name = "ROUNDTRIP";

  // Leaf: a contact-like cell on several layers, with an L-shaped polygon.
  Cell& via = l.add_cell("VIA_CELL");
  via.add({8, 0}, Rect(-100, -100, 100, 100));    // Metal1
  via.add({8, 2}, Rect(-80, -80, 80, 80));        // Metal1 pin
  via.add({5, 0}, Rect(-80, -80, 80, 80));        // GatPoly
  via.add({1, 0}, Rect(-300, -200, 300, 200));    // Activ
  via.add({1, 0}, Rect(400, -200, 700, 200));     // second Activ rect, disjoint
  via.polygons[{8, 0}].push_back({{{200, 0}, {600, 0}, {600, 100}, {300, 100}, {300, 400}, {200, 400}}});
  via.add_label({8, 25}, {0, 0}, "A");

  // Middle: places the leaf once (SREF) and as a 4x1 array (AREF).
  Cell& row = l.add_cell("ROW");
  row.add({10, 0}, Rect(-500, -1000, 4500, -800));  // Metal2 rail
  row.refs.push_back({"VIA_CELL", {0, 0}});
  row.refs.push_back({"VIA_CELL", {0, 2000}, 4, 1, 1000, 0});
  row.add_label({10, 25}, {2000, -900}, "VSS");

  // Top: two rows, the second a 1x3 array vertically, plus negative coordinates.
  Cell& top = l.add_cell("TOP");
  top.add({1, 0}, Rect(-5000, -5000, -4000, -4500));
  top.refs.push_back({"ROW", {0, 0}});
  top.refs.push_back({"ROW", {-10000, 0}, 1, 3, 0, 5000});
  top.add_label({8, 25}, {-4500, -4750}, "TOP_PIN");

  try {
    gds::write_file(l, argv[1]);
  } catch (const gds::GdsError& e) {
    std::cerr << "gds_roundtrip_writer: " << e.what() << "\n";
    return 1;
  }
  std::ofstream f(argv[2]);
  f << expectation(l, "TOP");
  if (!f) {
    std::cerr << "gds_roundtrip_writer: cannot write " << argv[2] << "\n";
    return 1;
  }
  return 0;
}
