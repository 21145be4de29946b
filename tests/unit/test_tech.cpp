// Rule and layer loader: values come from the kit's files by the kit's names,
// rounded up to the manufacturing grid; faults name the file.
#include <cstdio>
#include <fstream>
#include <string>

#include "check.h"
#include "tech/tech.h"

using namespace apstep;
using namespace apstep::tech;

int main() {
  RuleSet r = RuleSet::load(default_rules_path());
  CHECK_EQ(r.grid(), Coord(5));
  CHECK(r.um_value("M1_b") > 0.1 && r.um_value("M1_b") < 1.0);
  CHECK_EQ(r.dbu("M1_b") % r.grid(), Coord(0));
  CHECK(r.dbu("M1_b") >= um(r.um_value("M1_b")));
  for (const char* name : {"Act_b", "Gat_a3", "Gat_a4", "TGO_c", "NW_c1", "M1_b", "Mn_b", "V1_a", "Cnt_a", "pSD_i1"})
    CHECK(r.has(name));
  CHECK(r.um_value("Gat_a3") > r.um_value("Gat_a1"));  // thick-oxide gates are longer
  CHECK_THROWS(r.um_value("No_such_rule"));
  CHECK(!r.has("LBE_h"));  // "Novalue" is not a number and is skipped

  // Rounding up: a rule of 0.0012 um is 2 nm, which must become 5 nm, never 0.
  std::string tmp = "/tmp/apstep_test_rules.json";
  {
    std::ofstream o(tmp);
    o << "{\"drc_rules\": {\"grid\": 0.005, \"X_a\": 0.0012, \"X_b\": 0.18}}";
  }
  RuleSet small = RuleSet::load(tmp);
  CHECK_EQ(small.dbu("X_a"), Coord(5));
  CHECK_EQ(small.dbu("X_b"), Coord(180));
  {
    std::ofstream o(tmp);
    o << "{\"drc_rules\": {\"grid\": 0.005, ";  // truncated
  }
  try {
    RuleSet::load(tmp);
    CHECK(!"truncated JSON accepted");
  } catch (const TechError& e) {
    CHECK(std::string(e.what()).find(tmp) != std::string::npos);
  }
  {
    std::ofstream o(tmp);
    o << "{\"other\": {}}";
  }
  CHECK_THROWS(RuleSet::load(tmp));
  std::remove(tmp.c_str());
  CHECK_THROWS(RuleSet::load("/nonexistent/rules.json"));

  LayerMap l = LayerMap::load(default_layer_path());
  CHECK(l["Activ"] == (LayerKey{1, 0}));
  CHECK(l["GatPoly"] == (LayerKey{5, 0}));
  CHECK(l["Cont"] == (LayerKey{6, 0}));
  CHECK(l["Metal1"] == (LayerKey{8, 0}));
  CHECK(l["Metal1.pin"] == (LayerKey{8, 2}));
  CHECK(l["Metal1.text"] == (LayerKey{8, 25}));
  CHECK(l["NWell"] == (LayerKey{31, 0}));
  CHECK(l["pSD"] == (LayerKey{14, 0}));
  CHECK(l["ThickGateOx"] == (LayerKey{44, 0}));
  CHECK(l["Via1"] == (LayerKey{19, 0}));
  CHECK_EQ(l.name_of(LayerKey{1, 0}), std::string("Activ.drawing"));
  CHECK_THROWS(l["NoSuchLayer"]);
  CHECK_THROWS(LayerMap::load("/nonexistent/x.lyp"));

  CHECK_EQ(snap_up(181, 5), Coord(185));
  CHECK_EQ(snap_up(180, 5), Coord(180));
  CHECK_EQ(snap_down(-181, 5), Coord(-185));
  CHECK_EQ(snap_down(184, 5), Coord(180));
  return apstep_test::finish("test_tech");
}
