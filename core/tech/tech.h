// What the flow knows about the process, read at run time from the kit:
//  - rule values from libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
//  - layer numbers from libs.tech/klayout/tech/sg13g2.lyp ("Activ.drawing" -> 1/0)
// Nothing here is retyped from the rule manual; code asks for a rule by the
// kit's own name (Act_b, Gat_a3, TGO_c, NW_c1, M1_b ...).
#pragma once

#include <map>
#include <stdexcept>
#include <string>

#include "geom/layout.h"

namespace apstep::tech {

struct TechError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

class RuleSet {
 public:
  // Throws TechError naming the file when it cannot be read or has no
  // "drc_rules" object.
  static RuleSet load(const std::string& json_path);

  bool has(const std::string& name) const { return values_.count(name) != 0; }
  // Value in micrometres; throws TechError("rule X not in FILE") when absent.
  double um_value(const std::string& name) const;
  // Value in database units, rounded UP to the manufacturing grid: a minimum
  // width/space/enclosure kept on the grid must never fall below the rule.
  Coord dbu(const std::string& name) const;
  Coord grid() const { return grid_; }  // manufacturing grid (dbu), rule "grid"
  const std::string& source() const { return source_; }
  const std::map<std::string, double>& all() const { return values_; }

 private:
  std::map<std::string, double> values_;
  Coord grid_ = 5;
  std::string source_;
};

class LayerMap {
 public:
  // Reads the kit's KLayout layer properties (<name>Activ.drawing</name>
  // <source>1/0@1</source>); throws TechError naming the file on failure.
  static LayerMap load(const std::string& lyp_path);

  bool has(const std::string& name) const { return keys_.count(name) != 0; }
  // "Activ" means "Activ.drawing". Throws TechError for unknown names.
  LayerKey operator[](const std::string& name) const;
  // Reverse lookup for reports, "" when unknown.
  std::string name_of(const LayerKey& k) const;
  const std::map<std::string, LayerKey>& all() const { return keys_; }

 private:
  std::map<std::string, LayerKey> keys_;
};

// Paths of the kit files above, from $PDK_ROOT (default /opt/pdk) and $PDK
// (default ihp-sg13g2).
std::string kit_root();
std::string default_rules_path();
std::string default_layer_path();
std::string default_io_lef_path();

// The one description of the kit that every part of apstep reads: where the
// kit is, which rule and layer files the generator reads, the manufacturing
// grid and every layer's (layer, datatype). `apstep-build --kit-json FILE`
// writes it; the Python side (flow/kit.py) reads that file instead of keeping
// a second table.
std::string describe_kit_json(const RuleSet& rules, const LayerMap& layers);

// Rounds v up / down / to nearest to a multiple of grid.
Coord snap_up(Coord v, Coord grid);
Coord snap_down(Coord v, Coord grid);

}  // namespace apstep::tech
