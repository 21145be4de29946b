#include "slice/slice_template.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <sstream>

#include "symbolic/symbolic.h"

namespace apstep::slice {

using symbolic::Token;

const Track* SliceTemplate::find_track(const std::string& n) const {
  for (const Track& t : tracks)
    if (t.name == n) return &t;
  return nullptr;
}
const Rail* SliceTemplate::find_rail_for_net(const std::string& n) const {
  for (const Rail& r : rails)
    if (r.net == n) return &r;
  return nullptr;
}
int SliceTemplate::layer_index(const std::string& layer) const {
  for (size_t i = 0; i < route_layers.size(); ++i)
    if (route_layers[i].layer == layer) return int(i);
  return -1;
}

namespace {

[[noreturn]] void fail(const Token& t, const std::string& what) {
  throw TemplateError(t.pos.str() + ": " + what);
}

double number(const Token& t, const std::string& what) {
  char* e = nullptr;
  double v = std::strtod(t.text.c_str(), &e);
  if (t.text.empty() || *e != '\0' || !std::isfinite(v) || v < 0)
    fail(t, "expected " + what + " (a number in um), found '" + t.text + "'");
  return v;
}

int integer(const Token& t, const std::string& what) {
  char* e = nullptr;
  long v = std::strtol(t.text.c_str(), &e, 10);
  if (t.text.empty() || *e != '\0' || v < 0 || v > 100000)
    fail(t, "expected " + what + " (a non-negative integer), found '" + t.text + "'");
  return int(v);
}

void expect_count(const std::vector<Token>& s, size_t n, const std::string& form) {
  if (s.size() != n) fail(s.size() > n ? s[n] : s.back(), "expected '" + form + "'");
}

void expect_word(const Token& t, const std::string& w) {
  if (t.text != w) fail(t, "expected '" + w + "', found '" + t.text + "'");
}

}  // namespace

SliceTemplate load_template(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw TemplateError(path + ": cannot open template file");
  std::ostringstream text;
  text << in.rdbuf();
  SliceTemplate t;
  t.file = path;
  std::vector<std::vector<Token>> statements;
  try {
    statements = symbolic::tokenize(text.str(), path);
  } catch (const symbolic::ParseError& e) {
    throw TemplateError(e.what());
  }
  for (const auto& s : statements) {
    const std::string& kw = s[0].text;
    if (kw == "template") {
      expect_count(s, 2, "template NAME");
      t.name = s[1].text;
    } else if (kw == "width" || kw == "height" || kw == "grid" || kw == "keepout" ||
               kw == "thick_oxide_edge") {
      expect_count(s, 2, kw + " VALUE");
      double v = number(s[1], kw);
      if (kw == "width") t.width_um = v;
      else if (kw == "height") t.height_um = v;
      else if (kw == "grid") t.grid_um = v;
      else if (kw == "keepout") t.keepout_um = v;
      else t.thick_oxide_edge_um = v;
    } else if (kw == "kind") {
      expect_count(s, 2, "kind slice|row");
      if (s[1].text == "slice") t.kind = FrameKind::Slice;
      else if (s[1].text == "row") t.kind = FrameKind::Row;
      else fail(s[1], "expected slice or row, found '" + s[1].text + "'");
    } else if (kw == "site") {
      expect_count(s, 4, "site NAME WIDTH HEIGHT");
      t.site_name = s[1].text;
      t.site_width_um = number(s[2], "the site width");
      t.site_height_um = number(s[3], "the site height");
    } else if (kw == "pitch") {
      expect_count(s, 3, "pitch X Y");
      t.grid_um = number(s[1], "the x pitch");
      t.grid_y_um = number(s[2], "the y pitch");
    } else if (kw == "offset") {
      expect_count(s, 3, "offset X Y");
      t.offset_x_um = number(s[1], "the x offset");
      t.offset_y_um = number(s[2], "the y offset");
    } else if (kw == "pads") {
      expect_count(s, 2, "pads square|oriented");
      if (s[1].text != "square" && s[1].text != "oriented")
        fail(s[1], "expected square or oriented, found '" + s[1].text + "'");
      t.oriented_pads = s[1].text == "oriented";
    } else if (kw == "max_rows") {
      expect_count(s, 2, "max_rows N");
      t.max_rows = integer(s[1], "a row count");
    } else if (kw == "row_rails") {
      if (s.size() < 6) expect_count(s, 6, "row_rails LAYER width W nets NET NET");
      expect_word(s[2], "width");
      expect_word(s[4], "nets");
      t.row_rail_layer = s[1].text;
      t.row_rail_width_um = number(s[3], "the rail width");
      for (size_t i = 5; i < s.size(); ++i) t.row_rail_nets.push_back(s[i].text);
      if (t.row_rail_nets.size() != 2) fail(s[5], "a row alternates two rail nets (ground and power)");
    } else if (kw == "nwell_band") {
      expect_count(s, 7, "nwell_band beyond B overhang O depth D");
      expect_word(s[1], "beyond");
      expect_word(s[3], "overhang");
      expect_word(s[5], "depth");
      t.nwell_depth_um = number(s[6], "the NWell depth into the row");
      t.nwell_beyond_um = number(s[2], "the NWell reach past its rail");
      t.nwell_overhang_um = number(s[4], "the NWell overhang past the side edges");
    } else if (kw == "nwell_edge") {
      expect_count(s, 5, "nwell_edge overhang O depth D");
      expect_word(s[1], "overhang");
      expect_word(s[3], "depth");
      t.nwell_edge_overhang_um = number(s[2], "the overhang every neighbour's well has");
      t.nwell_edge_depth_um = number(s[4], "the depth every neighbour's well has");
    } else if (kw == "route_layer") {
      expect_count(s, 3, "route_layer LAYER horizontal|vertical");
      if (s[2].text != "horizontal" && s[2].text != "vertical")
        fail(s[2], "expected horizontal or vertical, found '" + s[2].text + "'");
      t.route_layers.push_back({s[1].text, s[2].text == "horizontal"});
    } else if (kw == "rail") {
      expect_count(s, 6, "rail NET LAYER rows LO HI");
      expect_word(s[3], "rows");
      Rail r{s[1].text, s[2].text, integer(s[4], "a row"), integer(s[5], "a row")};
      if (r.row_hi < r.row_lo + 2) fail(s[5], "a rail must cover at least 3 rows");
      t.rails.push_back(r);
    } else if (kw == "track") {
      expect_count(s, 9, "track NAME LAYER col C edge bottom|top length N");
      expect_word(s[3], "col");
      expect_word(s[5], "edge");
      expect_word(s[7], "length");
      if (s[6].text != "bottom" && s[6].text != "top")
        fail(s[6], "expected bottom or top, found '" + s[6].text + "'");
      t.tracks.push_back({s[1].text, s[2].text, integer(s[4], "a column"), s[6].text == "bottom",
                          integer(s[8], "a length in rows")});
    } else {
      fail(s[0], "unknown statement '" + kw + "'");
    }
  }
  auto need = [&](double v, const char* what) {
    if (!(v > 0)) throw TemplateError(path + ": missing or zero '" + what + "'");
  };
  need(t.grid_um, t.is_row() ? "pitch" : "grid");
  if (t.name.empty()) throw TemplateError(path + ": missing 'template NAME'");
  if (t.route_layers.empty()) throw TemplateError(path + ": no route_layer");
  if (t.is_row()) {
    need(t.site_width_um, "site");
    need(t.site_height_um, "site");
    need(t.row_rail_width_um, "row_rails");
    if (t.layer_index(t.row_rail_layer) < 0)
      throw TemplateError(path + ": row rails are on " + t.row_rail_layer + ", which is no route_layer");
    if (t.max_rows < 1) throw TemplateError(path + ": max_rows must be at least 1");
    if (um(t.site_width_um) % t.pitch())
      throw TemplateError(path + ": the x pitch must divide the site width (pins on the placement grid)");
    return t;
  }
  need(t.width_um, "width");
  need(t.height_um, "height");
  need(t.thick_oxide_edge_um, "thick_oxide_edge");
  if (t.width() % t.pitch() || t.height() % t.pitch())
    throw TemplateError(path + ": width and height must be whole multiples of the grid");
  for (const Rail& r : t.rails) {
    if (t.layer_index(r.layer) < 0)
      throw TemplateError(path + ": rail " + r.net + " is on " + r.layer + ", which is no route_layer");
    if (r.row_hi >= t.rows()) throw TemplateError(path + ": rail " + r.net + " lies outside the slice height");
  }
  for (const Track& k : t.tracks) {
    if (t.layer_index(k.layer) < 0)
      throw TemplateError(path + ": track " + k.name + " is on " + k.layer + ", which is no route_layer");
    if (k.col <= 0 || k.col >= t.cols()) throw TemplateError(path + ": track " + k.name + " outside the slice");
  }
  return t;
}

SliceTemplate SliceTemplate::sized_for(int n_sites, int n_rows, const std::string& bottom) const {
  if (!is_row()) throw TemplateError(file + ": template " + name + " is a slice; its size is fixed");
  if (n_sites < 1) throw TemplateError("a cell must be at least one site wide");
  if (n_rows < 1 || n_rows > max_rows)
    throw TemplateError(file + ": a cell is 1 to " + std::to_string(max_rows) + " rows high, asked " +
                        std::to_string(n_rows));
  int first = -1;
  for (size_t i = 0; i < row_rail_nets.size(); ++i)
    if (row_rail_nets[i] == bottom) first = int(i);
  if (first < 0)
    throw TemplateError(file + ": the bottom rail must be one of the row's rail nets (" + row_rail_nets[0] + ", " +
                        row_rail_nets[1] + "), asked " + bottom);
  SliceTemplate t = *this;
  t.sites = n_sites;
  t.row_count = n_rows;
  t.bottom_net = bottom;
  t.width_um = n_sites * site_width_um;
  t.height_um = n_rows * site_height_um;
  t.row_rails.clear();
  for (int k = 0; k <= n_rows; ++k)
    t.row_rails.push_back({row_rail_nets[(first + k) % 2], row_rail_layer, k * site_height_um, row_rail_width_um});
  return t;
}

std::string SliceTemplate::report() const {
  std::ostringstream o;
  o << std::fixed << std::setprecision(3);
  double g = grid_um;
  if (is_row()) {
    o << "row frame " << name << " (" << file << ")\n";
    o << "  site               " << site_name << " " << site_width_um << " x " << site_height_um << " um\n";
    if (sites > 0)
      o << "  cell               " << sites << " sites x " << row_count << " rows = " << width_um << " x "
        << height_um << " um, bottom rail " << bottom_net << "\n";
    o << "  routing pitch      x " << grid_um << " um from " << offset_x_um << ", y " << pitch_y() / 1000.0
      << " um from " << offset_y_um << " (" << (oriented_pads ? "oriented" : "square") << " via pads)\n";
    o << "  rails              " << row_rail_layer << " " << row_rail_width_um << " um wide on every row boundary, "
      << row_rail_nets[0] << " / " << row_rail_nets[1] << " alternating\n";
    for (const RowRail& r : row_rails) o << "  rail " << r.net << " at y = " << r.y_um << " um\n";
    o << "  VDD NWell          " << nwell_beyond_um << " um past its rail, " << nwell_overhang_um
      << " um past the side edges\n";
    return o.str();
  }
  o << "slice template " << name << " (" << file << ")\n";
  o << "  width              " << width_um << " um  (sg13g2_io pad pitch)\n";
  o << "  height             " << height_um << " um\n";
  o << "  routing pitch      " << g << " um  (" << cols() << " columns x " << rows() << " rows)\n";
  o << "  edge keep-out      " << keepout_um << " um  (only rails reach the side edges)\n";
  o << "  thick-oxide edge   y = " << thick_oxide_edge_um
    << " um  (ThickGateOx above, full width: 3.3 V devices only)\n";
  o << "  routing layers    ";
  for (const auto& l : route_layers) o << " " << l.layer << (l.horizontal ? "(h)" : "(v)");
  o << "\n";
  for (const Rail& r : rails) {
    // Drawn rail: the rows' centre lines plus half a wire on each side is set by
    // the generator; the numbers below are the centre-line span.
    o << "  rail " << std::left << std::setw(6) << r.net << std::right << "       " << r.layer
      << "  y = " << r.row_lo * g << " .. " << r.row_hi * g << " um (centre lines), "
      << (r.row_hi - r.row_lo) * g << " um between them\n";
  }
  for (const Track& k : tracks)
    o << "  track " << std::left << std::setw(4) << k.name << std::right << "        " << k.layer
      << "  x = " << k.col * g << " um, from the " << (k.from_bottom ? "bottom" : "top")
      << " edge, " << k.length * g << " um long\n";
  return o.str();
}

double io_pad_pitch_um(const std::string& lef_path, const std::string& macro) {
  std::ifstream in(lef_path);
  if (!in) throw TemplateError(lef_path + ": cannot open the kit's IO LEF");
  std::string line;
  bool inside = false;
  while (std::getline(in, line)) {
    std::istringstream s(line);
    std::string w;
    s >> w;
    if (w == "MACRO") {
      std::string name;
      s >> name;
      inside = name == macro;
    } else if (inside && w == "SIZE") {
      double x = 0;
      if (s >> x) return x;
    }
  }
  throw TemplateError(lef_path + ": no SIZE for MACRO " + macro);
}

}  // namespace apstep::slice
