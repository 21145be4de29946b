#include "tech/tech.h"

#include <cmath>
#include <functional>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include <boost/property_tree/json_parser.hpp>
#include <boost/property_tree/ptree.hpp>
#include <boost/property_tree/xml_parser.hpp>

namespace apstep::tech {

namespace pt = boost::property_tree;

Coord snap_up(Coord v, Coord g) {
  Coord r = v % g;
  if (r == 0) return v;
  return v >= 0 ? v + (g - r) : v - r;
}
Coord snap_down(Coord v, Coord g) {
  Coord r = v % g;
  if (r == 0) return v;
  return v >= 0 ? v - r : v - (g + r);
}

RuleSet RuleSet::load(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw TechError(path + ": cannot open the kit's rule file");
  pt::ptree tree;
  try {
    pt::read_json(in, tree);
  } catch (const pt::json_parser_error& e) {
    throw TechError(path + ":" + std::to_string(e.line()) + ": not valid JSON: " + e.message());
  }
  auto rules = tree.get_child_optional("drc_rules");
  if (!rules) throw TechError(path + ": no \"drc_rules\" object");
  RuleSet set;
  set.source_ = path;
  for (const auto& [name, node] : *rules) {
    // Some entries are text ("Novalue"); only numbers are rule values.
    const std::string& text = node.data();
    char* end = nullptr;
    double v = std::strtod(text.c_str(), &end);
    if (end != text.c_str() && *end == '\0') set.values_[name] = v;
  }
  if (!set.has("grid")) throw TechError(path + ": no \"grid\" rule");
  set.grid_ = um(set.values_["grid"]);
  if (set.grid_ <= 0) throw TechError(path + ": grid must be positive");
  return set;
}

double RuleSet::um_value(const std::string& name) const {
  auto it = values_.find(name);
  if (it == values_.end()) throw TechError("rule " + name + " not in " + source_);
  return it->second;
}

Coord RuleSet::dbu(const std::string& name) const {
  // The rule values are given to 1 nm or coarser; rounding to nm first avoids
  // 0.18 * 1000 = 179.999... turning into 180 + grid.
  return snap_up(um(um_value(name)), grid_);
}

LayerMap LayerMap::load(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw TechError(path + ": cannot open the kit's layer properties file");
  pt::ptree tree;
  try {
    pt::read_xml(in, tree);
  } catch (const pt::xml_parser_error& e) {
    throw TechError(path + ":" + std::to_string(e.line()) + ": not valid XML: " + e.message());
  }
  LayerMap map;
  // <layer-properties><properties><name>Activ.drawing</name><source>1/0@1</source>
  // Groups nest <group-members> with the same fields; walk the whole tree.
  std::function<void(const pt::ptree&)> walk = [&](const pt::ptree& node) {
    for (const auto& [tag, child] : node) {
      if (tag == "properties" || tag == "group-members") {
        auto name = child.get_optional<std::string>("name");
        auto source = child.get_optional<std::string>("source");
        if (name && source && !name->empty()) {
          int layer = 0, datatype = 0;
          char slash = 0;
          std::istringstream s(*source);
          if (s >> layer >> slash >> datatype && slash == '/')
            map.keys_.emplace(*name, LayerKey{layer, datatype});
        }
      }
      walk(child);
    }
  };
  walk(tree);
  if (map.keys_.empty()) throw TechError(path + ": no layers found");
  return map;
}

LayerKey LayerMap::operator[](const std::string& name) const {
  auto it = keys_.find(name);
  if (it == keys_.end() && name.find('.') == std::string::npos) it = keys_.find(name + ".drawing");
  if (it == keys_.end()) throw TechError("layer " + name + " not in the kit's layer map");
  return it->second;
}

std::string LayerMap::name_of(const LayerKey& k) const {
  for (const auto& [n, key] : keys_)
    if (key == k) return n;
  return "";
}

static std::string env_or(const char* name, const char* fallback) {
  const char* v = std::getenv(name);
  return v && *v ? v : fallback;
}

std::string kit_root() {
  // $PDK names the default kit of the machine (sky130A here); apstep's product
  // is SG13G2 only, so only an explicit APSTEP_PDK overrides it.
  return env_or("PDK_ROOT", "/opt/pdk") + "/" + env_or("APSTEP_PDK", "ihp-sg13g2");
}
std::string default_rules_path() {
  return kit_root() + "/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
}
std::string default_layer_path() { return kit_root() + "/libs.tech/klayout/tech/sg13g2.lyp"; }
std::string default_io_lef_path() { return kit_root() + "/libs.ref/sg13g2_io/lef/sg13g2_io.lef"; }

static std::string json_string(const std::string& v) {
  std::string o = "\"";
  for (char c : v) {
    if (c == '"' || c == '\\') o += '\\';
    o += c;
  }
  return o + "\"";
}

std::string describe_kit_json(const RuleSet& rules, const LayerMap& layers) {
  std::ostringstream o;
  o << "{\n  \"pdk\": " << json_string("ihp-sg13g2") << ",\n  \"kit_root\": " << json_string(kit_root())
    << ",\n  \"rules_file\": " << json_string(rules.source()) << ",\n  \"layers_file\": "
    << json_string(default_layer_path()) << ",\n  \"io_lef\": " << json_string(default_io_lef_path())
    << ",\n  \"grid_um\": " << to_um(rules.grid()) << ",\n  \"layers\": {";
  bool first = true;
  for (const auto& [name, key] : layers.all()) {
    o << (first ? "\n" : ",\n") << "    " << json_string(name) << ": [" << key.layer << ", " << key.datatype << "]";
    first = false;
  }
  o << "\n  }\n}\n";
  return o.str();
}

}  // namespace apstep::tech
