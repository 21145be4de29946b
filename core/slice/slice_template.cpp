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
  need(t.width_um, "width");
  need(t.height_um, "height");
  need(t.grid_um, "grid");
  need(t.thick_oxide_edge_um, "thick_oxide_edge");
  if (t.name.empty()) throw TemplateError(path + ": missing 'template NAME'");
  if (t.route_layers.empty()) throw TemplateError(path + ": no route_layer");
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

std::string SliceTemplate::report() const {
  std::ostringstream o;
  o << std::fixed << std::setprecision(3);
  double g = grid_um;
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
