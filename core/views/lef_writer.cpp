#include "views/lef_writer.h"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>

namespace apstep::views {

namespace {

using Interval = std::pair<Coord, Coord>;

// Union of intervals, sorted, touching ones joined.
std::vector<Interval> unite(std::vector<Interval> v) {
  std::sort(v.begin(), v.end());
  std::vector<Interval> out;
  for (const auto& iv : v) {
    if (iv.second <= iv.first) continue;
    if (!out.empty() && iv.first <= out.back().second)
      out.back().second = std::max(out.back().second, iv.second);
    else
      out.push_back(iv);
  }
  return out;
}

std::vector<Interval> subtract(const std::vector<Interval>& a, const std::vector<Interval>& holes) {
  std::vector<Interval> out;
  for (auto iv : a) {
    Coord x = iv.first;
    for (const auto& h : holes) {
      if (h.second <= x || h.first >= iv.second) continue;
      if (h.first > x) out.push_back({x, h.first});
      x = std::max(x, h.second);
    }
    if (x < iv.second) out.push_back({x, iv.second});
  }
  return out;
}

bool contains_point(const Rect& r, const Point& p) { return r.x0 <= p.x && p.x <= r.x1 && r.y0 <= p.y && p.y <= r.y1; }

std::string json_escape(const std::string& s) {
  std::string o;
  for (char c : s) {
    if (c == '"' || c == '\\') o += '\\';
    o += c;
  }
  return o;
}

}  // namespace

std::string um_string(Coord nm) {
  std::string sign = nm < 0 ? "-" : "";
  Coord a = nm < 0 ? -nm : nm;
  Coord whole = a / kDbuPerMicron, frac = a % kDbuPerMicron;
  std::string s = sign + std::to_string(whole);
  if (frac != 0) {
    std::string f = std::to_string(frac);
    f = std::string(3 - f.size(), '0') + f;
    while (!f.empty() && f.back() == '0') f.pop_back();
    s += "." + f;
  }
  return s;
}

std::vector<Rect> merge_rects(const std::vector<Rect>& rects, const std::vector<Rect>& holes) {
  std::set<Coord> ys;
  for (const Rect& r : rects)
    if (!r.empty()) ys.insert(r.y0), ys.insert(r.y1);
  for (const Rect& r : holes)
    if (!r.empty()) ys.insert(r.y0), ys.insert(r.y1);
  std::vector<Coord> y(ys.begin(), ys.end());
  std::vector<Rect> out;
  std::map<Interval, Coord> open;  // x interval -> y0 of the rectangle being stacked
  for (size_t i = 0; i + 1 <= y.size(); ++i) {
    std::vector<Interval> row;
    if (i + 1 < y.size()) {
      Coord lo = y[i], hi = y[i + 1];
      std::vector<Interval> in, cut;
      for (const Rect& r : rects)
        if (!r.empty() && r.y0 <= lo && r.y1 >= hi) in.push_back({r.x0, r.x1});
      for (const Rect& r : holes)
        if (!r.empty() && r.y0 <= lo && r.y1 >= hi) cut.push_back({r.x0, r.x1});
      row = subtract(unite(in), unite(cut));
    }
    std::set<Interval> now(row.begin(), row.end());
    for (auto it = open.begin(); it != open.end();) {
      if (!now.count(it->first)) {
        out.push_back(Rect(it->first.first, it->second, it->first.second, y[i]));
        it = open.erase(it);
      } else {
        ++it;
      }
    }
    for (const auto& iv : row)
      if (!open.count(iv)) open[iv] = y[i];
  }
  std::sort(out.begin(), out.end(), [](const Rect& a, const Rect& b) {
    return std::tie(a.y0, a.x0, a.y1, a.x1) < std::tie(b.y0, b.x0, b.y1, b.x1);
  });
  return out;
}

LefMacro abstract_of(const Cell& cell, const symbolic::SymbolicCell& source, const slice::SliceTemplate& tmpl,
                     const tech::LayerMap& layers) {
  LefMacro m;
  m.name = cell.name;
  m.width = tmpl.width();
  m.height = tmpl.height();
  if (tmpl.is_row()) {
    if (tmpl.sites <= 0) throw ViewError("cell " + cell.name + ": row frame " + tmpl.name + " is not sized for it");
    m.macro_class = "CORE";
    m.site = tmpl.site_name;
  }

  // Pin shapes and their labels, per routing layer of the template.
  std::map<std::string, std::vector<LefShape>> shapes_of;  // pin name -> shapes
  std::map<std::string, std::vector<Rect>> pin_rects;      // layer -> pin shapes (holes in OBS)
  for (const auto& rl : tmpl.route_layers) {
    const std::string& L = rl.layer;
    LayerKey pin_key = layers[L + ".pin"], text_key = layers[L + ".text"];
    std::vector<Rect> pins;
    if (auto it = cell.rects.find(pin_key); it != cell.rects.end()) pins = it->second;
    if (auto it = cell.polygons.find(pin_key); it != cell.polygons.end() && !it->second.empty())
      throw ViewError("cell " + cell.name + ": " + L + ".pin holds polygons; only rectangles are pin shapes");
    std::vector<const Label*> labels;
    for (const Label& lb : cell.labels)
      if (lb.layer == text_key) labels.push_back(&lb);
    for (const Rect& r : pins) {
      std::string name;
      for (const Label* lb : labels) {
        if (!contains_point(r, lb->at)) continue;
        if (!name.empty() && name != lb->text)
          throw ViewError("cell " + cell.name + ": " + L + " pin shape at (" + um_string(r.x0) + ", " + um_string(r.y0) +
                          ") carries two labels, " + name + " and " + lb->text);
        name = lb->text;
      }
      if (name.empty())
        throw ViewError("cell " + cell.name + ": " + L + " pin shape at (" + um_string(r.x0) + ", " + um_string(r.y0) +
                        ") has no " + L + ".text label");
      shapes_of[name].push_back({L, r});
      pin_rects[L].push_back(r);
    }
    for (const Label* lb : labels) {
      bool on_shape = false;
      for (const Rect& r : pins) on_shape = on_shape || contains_point(r, lb->at);
      if (!on_shape)
        throw ViewError("cell " + cell.name + ": label " + lb->text + " at (" + um_string(lb->at.x) + ", " +
                        um_string(lb->at.y) + ") is on no " + L + ".pin shape");
    }
  }

  auto take = [&](const std::string& net, const std::string& dir, const std::string& use, const std::string& track) {
    auto it = shapes_of.find(net);
    if (it == shapes_of.end())
      throw ViewError("cell " + cell.name + ": pin " + net + " has no pin shape in the layout");
    LefPin p{net, dir, use, track, "", it->second};
    std::sort(p.shapes.begin(), p.shapes.end(), [](const LefShape& a, const LefShape& b) {
      return std::tie(a.layer, a.rect.y0, a.rect.x0, a.rect.y1, a.rect.x1) <
             std::tie(b.layer, b.rect.y0, b.rect.x0, b.rect.y1, b.rect.x1);
    });
    m.pins.push_back(p);
    shapes_of.erase(it);
  };
  // A row-cell pin has no track: it drives (OUTPUT) when a device's drain or
  // source is on it, else it only reaches gates (INPUT).
  auto row_direction = [&](const std::string& net) {
    for (const auto& d : source.devices)
      if (d.drain == net || d.source == net) return std::string("OUTPUT");
    return std::string("INPUT");
  };
  for (const auto& pin : source.pins) {
    const symbolic::NetDecl* nd = source.find_net(pin.net);
    if (nd && nd->kind != symbolic::NetKind::Signal) continue;  // a supply's own pin: taken below
    std::string dir = pin.track.empty() && tmpl.is_row() ? row_direction(pin.net)
                                                          : (pin.track == "out" ? "OUTPUT" : "INPUT");
    take(pin.net, dir, "SIGNAL", pin.track);
  }
  for (const auto& n : source.nets) {
    if (n.kind == symbolic::NetKind::Signal) continue;
    take(n.name, "INOUT", n.kind == symbolic::NetKind::Power ? "POWER" : "GROUND", "");
  }
  // Row rails: SHAPE ABUTMENT on the supply pins that draw one.
  if (tmpl.is_row()) {
    for (LefPin& p : m.pins) {
      if (p.use == "SIGNAL") continue;
      for (const slice::RowRail& r : tmpl.row_rails) {
        Coord half = um(r.width_um) / 2, y = um(r.y_um);
        Rect rail(0, y - half, m.width, y + half);
        for (const LefShape& s : p.shapes)
          if (r.net == p.name && s.layer == r.layer && s.rect.x0 == rail.x0 && s.rect.x1 == rail.x1 &&
              s.rect.y0 == rail.y0 && s.rect.y1 == rail.y1)
            p.shape = "ABUTMENT";
      }
    }
  }
  if (!shapes_of.empty())
    throw ViewError("cell " + cell.name + ": pin shape labelled " + shapes_of.begin()->first +
                    ", which the source declares as neither a pin nor a supply");

  // Obstructions: all metal of the routing layers that is not a pin shape.
  for (const auto& rl : tmpl.route_layers) {
    const std::string& L = rl.layer;
    std::vector<Rect> drawn;
    LayerKey key = layers[L];
    if (auto it = cell.rects.find(key); it != cell.rects.end()) drawn = it->second;
    if (auto it = cell.polygons.find(key); it != cell.polygons.end() && !it->second.empty())
      throw ViewError("cell " + cell.name + ": " + L + " holds polygons; the abstract reads rectangles only");
    for (const Rect& r : merge_rects(drawn, pin_rects[L])) m.obs.push_back({L, r});
  }
  return m;
}

void write_lef(const LefMacro& m, std::ostream& o) {
  auto rect = [&](const Rect& r) {
    o << "        RECT " << um_string(r.x0) << " " << um_string(r.y0) << " " << um_string(r.x1) << " "
      << um_string(r.y1) << " ;\n";
  };
  o << "# LEF abstract of " << m.name << ", written by apstep-views from the cell's symbolic source.\n"
    << "# Regenerate with `make views`; do not edit.\n"
    << "VERSION 5.8 ;\n"
    << "BUSBITCHARS \"[]\" ;\n"
    << "DIVIDERCHAR \"/\" ;\n\n"
    << "MACRO " << m.name << "\n"
    << "  CLASS " << m.macro_class << " ;\n"
    << "  FOREIGN " << m.name << " 0 0 ;\n"
    << "  ORIGIN 0 0 ;\n"
    << "  SIZE " << um_string(m.width) << " BY " << um_string(m.height) << " ;\n"
    << "  SYMMETRY " << m.symmetry << " ;\n";
  if (!m.site.empty()) o << "  SITE " << m.site << " ;\n";
  for (const LefPin& p : m.pins) {
    o << "  PIN " << p.name << "\n"
      << "    DIRECTION " << p.direction << " ;\n"
      << "    USE " << p.use << " ;\n";
    if (!p.shape.empty()) o << "    SHAPE " << p.shape << " ;\n";
    o << "    PORT\n";
    std::string layer;
    for (const LefShape& s : p.shapes) {
      if (s.layer != layer) o << "      LAYER " << s.layer << " ;\n";
      layer = s.layer;
      rect(s.rect);
    }
    o << "    END\n"
      << "  END " << p.name << "\n";
  }
  if (!m.obs.empty()) {
    o << "  OBS\n";
    std::string layer;
    for (const LefShape& s : m.obs) {
      if (s.layer != layer) o << "      LAYER " << s.layer << " ;\n";
      layer = s.layer;
      rect(s.rect);
    }
    o << "  END\n";
  }
  o << "END " << m.name << "\n\n"
    << "END LIBRARY\n";
}

void write_pins_json(const LefMacro& m, std::ostream& o) {
  o << "{\n  \"cell\": \"" << json_escape(m.name) << "\",\n"
    << "  \"width_um\": " << um_string(m.width) << ",\n"
    << "  \"height_um\": " << um_string(m.height) << ",\n"
    << "  \"class\": \"" << m.macro_class << "\",\n"
    << "  \"site\": \"" << json_escape(m.site) << "\",\n"
    << "  \"pins\": [\n";
  for (size_t i = 0; i < m.pins.size(); ++i) {
    const LefPin& p = m.pins[i];
    o << "    {\"name\": \"" << json_escape(p.name) << "\", \"direction\": \"" << p.direction << "\", \"use\": \""
      << p.use << "\", \"track\": \"" << json_escape(p.track) << "\", \"shape\": \"" << p.shape
      << "\", \"shapes\": [";
    for (size_t j = 0; j < p.shapes.size(); ++j) {
      const auto& s = p.shapes[j];
      o << (j ? ", " : "") << "[\"" << s.layer << "\", " << um_string(s.rect.x0) << ", " << um_string(s.rect.y0)
        << ", " << um_string(s.rect.x1) << ", " << um_string(s.rect.y1) << "]";
    }
    o << "]}" << (i + 1 < m.pins.size() ? "," : "") << "\n";
  }
  o << "  ]\n}\n";
}

}  // namespace apstep::views
