// Slice template and cell builder: the template's numbers are read and
// checked against the kit, a good source builds on the 5 nm grid, and each
// illegal source is refused with its position and the rule it breaks.
#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <string>
#include <vector>

#include "check.h"
#include "slice/cell_builder.h"
#include "slice/slice_template.h"
#include "symbolic/symbolic.h"
#include "tech/tech.h"

using namespace apstep;

static std::string src() { return std::getenv("APSTEP_SOURCE"); }

struct Kit {
  tech::RuleSet rules = tech::RuleSet::load(tech::default_rules_path());
  tech::LayerMap layers = tech::LayerMap::load(tech::default_layer_path());
  slice::SliceTemplate tmpl = slice::load_template(src() + "/templates/slice80.tmpl");
};

static void expect_build_error(Kit& kit, const std::string& file, const std::string& fragment) {
  auto cell = symbolic::parse_file(src() + "/tests/cases/symbolic/" + file);
  Layout layout;
  try {
    slice::build_slice(cell, kit.tmpl, kit.rules, kit.layers, layout);
    CHECK(!"build should have failed");
    std::cerr << "  " << file << " built\n";
  } catch (const slice::BuildError& e) {
    bool ok = std::string(e.what()).find(fragment) != std::string::npos;
    if (!ok) std::cerr << "  " << file << ": got '" << e.what() << "'\n";
    CHECK(ok);
  } catch (const std::exception& e) {
    std::cerr << "  " << file << ": wrong exception type: " << e.what() << "\n";
    CHECK(!"wrong exception type");
  }
}

int main() {
  Kit kit;
  // The template is the sg13g2_io pad pitch wide.
  CHECK(kit.tmpl.width_um == slice::io_pad_pitch_um(tech::default_io_lef_path()));
  CHECK_EQ(kit.tmpl.width(), Coord(80000));
  CHECK(kit.tmpl.find_rail_for_net("IOVDD"));
  // 3.3 V supply on a higher metal than the 1.2 V rails.
  CHECK(kit.tmpl.layer_index(kit.tmpl.find_rail_for_net("IOVDD")->layer) >
        kit.tmpl.layer_index(kit.tmpl.find_rail_for_net("VDD")->layer));
  std::string rep = kit.tmpl.report();
  CHECK(rep.find("80.000 um") != std::string::npos);
  CHECK(rep.find("thick-oxide edge") != std::string::npos);
  CHECK_THROWS(slice::io_pad_pitch_um(tech::default_io_lef_path(), "no_such_macro"));

  // Malformed templates.
  std::string tmp = "/tmp/apstep_test.tmpl";
  auto write = [&](const std::string& text) { std::ofstream(tmp) << text; };
  write("template t\nwidth 80\nheight 18\ngrid 0.5\n");  // no thick-oxide edge, no layers
  CHECK_THROWS(slice::load_template(tmp));
  write("template t\nwidth 80\nheight 18\ngrid 0.5\nthick_oxide_edge 9\nroute_layer Metal1 diagonal\n");
  try {
    slice::load_template(tmp);
    CHECK(!"bad direction accepted");
  } catch (const slice::TemplateError& e) {
    CHECK(std::string(e.what()).find(tmp + ":6:20") == 0);
  }
  write("template t\nwidth 80.3\nheight 18\ngrid 0.5\nthick_oxide_edge 9\nroute_layer Metal1 horizontal\n");
  CHECK_THROWS(slice::load_template(tmp));  // width not on the routing grid
  write("template t\nwidth 80\nheight 18\ngrid 0.5\nthick_oxide_edge 9\nroute_layer Metal1 horizontal\nrail V Metal2 rows 1 3\n");
  CHECK_THROWS(slice::load_template(tmp));  // rail on a layer that is not routed
  CHECK_THROWS(slice::load_template("/nonexistent.tmpl"));

  // A good source builds and lands on the kit grid.
  {
    auto cell = symbolic::parse_file(src() + "/tests/cases/symbolic/good_inverter.symlay");
    Layout layout;
    auto rep = slice::build_slice(cell, kit.tmpl, kit.rules, kit.layers, layout);
    CHECK_EQ(rep.devices, 2);
    CHECK(rep.nets_routed >= 3);
    const Cell* c = layout.find("inv_test");
    CHECK(c != nullptr);
    CHECK(layout.check_grid(kit.rules.grid()).empty());
    // ThickGateOx spans the slice above the edge; rails run edge to edge.
    Rect tgo = c->bbox_of(kit.layers["ThickGateOx"]);
    CHECK_EQ(tgo.y0, kit.tmpl.thick_oxide_edge());
    CHECK_EQ(tgo.x1 - tgo.x0, kit.tmpl.width());
    Rect m1 = c->bbox_of(kit.layers["Metal1"]);
    CHECK_EQ(m1.x0, Coord(0));
    CHECK_EQ(m1.x1, kit.tmpl.width());
    // Building it twice into one layout is refused.
    CHECK_THROWS(slice::build_slice(cell, kit.tmpl, kit.rules, kit.layers, layout));
    slice::build_abutment_array(layout, "inv_test", kit.tmpl, 4, "inv_x4");
    CHECK_EQ(layout.find("inv_x4")->refs[0].col_pitch, Coord(80000));
  }
  // The off-grid check catches a shape off the 5 nm grid.
  {
    Layout l;
    l.add_cell("c").add(LayerKey{1, 0}, Rect(0, 0, 1002, 500));
    CHECK_EQ(l.check_grid(5).size(), size_t(1));
  }

  expect_build_error(kit, "build_hv_below_edge.symlay", "must sit above the thick-oxide edge");
  expect_build_error(kit, "build_pmos_no_well.symlay", "PMOS in no NWell");
  expect_build_error(kit, "build_bulk_mismatch.symlay", "has bulk A but sits in well NW");
  expect_build_error(kit, "build_node_conflict.symlay", "already belongs to net");
  expect_build_error(kit, "build_short_l.symlay", "below Gat_a3");
  expect_build_error(kit, "build_psd_gap_tap.symlay", "within pSD_d of TX's N+ Activ");

  // Two PMOS of one well whose pSD boxes come closer than pSD_b: the gap is
  // filled with pSD over their common span, so the implant is one region.
  {
    auto cell = symbolic::parse_file(src() + "/tests/cases/symbolic/good_psd_bridge.symlay");
    Layout layout;
    slice::build_slice(cell, kit.tmpl, kit.rules, kit.layers, layout);
    const Cell* c = layout.find("psd_bridge");
    CHECK(c != nullptr);
    // The two device boxes (0.1 um apart) and the fill between them.
    std::vector<Rect> psd;
    for (const Rect& r : c->rects.at(kit.layers["pSD"])) psd.push_back(r);
    bool filled = false;
    for (const Rect& a : psd)
      for (const Rect& b : psd)
        for (const Rect& f : psd)
          if (a.x1 < b.x0 && b.x0 - a.x1 < kit.rules.dbu("pSD_b") && f.x0 == a.x1 && f.x1 == b.x0 &&
              f.y0 == std::max(a.y0, b.y0) && f.y1 == std::min(a.y1, b.y1))
            filled = true;
    CHECK(filled);
  }
  // contacts=between (a row frame): the one contact row of MP lies half a
  // pitch above its grid row, and its source/drain strips reach the grid rows
  // either side, so the router meets them on the grid.
  {
    slice::SliceTemplate row = slice::load_template(src() + "/templates/row.tmpl");
    auto cell = symbolic::parse_file(src() + "/tests/cases/symbolic/good_contacts_between.symlay");
    const symbolic::DeviceDecl* mp = nullptr;
    for (const auto& d : cell.devices)
      if (d.name == "MP") mp = &d;
    CHECK(mp && mp->contacts_between);
    Layout layout;
    slice::build_slice(cell, row, kit.rules, kit.layers, layout);
    const Cell* c = layout.find("between_inv");
    CHECK(c != nullptr);
    const Coord y_mid = row.y_of(1) + row.pitch_y() / 2;
    const Coord x_s = row.x_of(8), x_d = row.x_of(10);
    int contacts_between = 0;
    for (const Rect& r : c->rects.at(kit.layers["Cont"]))  // MP's, not the rail taps'
      if (((r.x0 + r.x1) / 2 == x_s || (r.x0 + r.x1) / 2 == x_d) && r.y0 > row.y_of(0) && r.y1 < row.y_of(3)) {
        CHECK_EQ((r.y0 + r.y1) / 2, y_mid);
        ++contacts_between;
      }
    CHECK_EQ(contacts_between, 2);
    int strips = 0;
    for (const Rect& r : c->rects.at(kit.layers["Metal1"]))
      if (((r.x0 + r.x1) / 2 == x_s || (r.x0 + r.x1) / 2 == x_d) && r.y0 < row.y_of(1) && r.y1 > row.y_of(2) &&
          r.y1 < row.y_of(3))
        ++strips;
    CHECK(strips >= 2);
    // A width that holds two contact rows is refused; so is a value other than on/between.
    Layout l2;
    try {
      slice::build_slice(symbolic::parse_file(src() + "/tests/cases/symbolic/build_between_two_rows.symlay"), row,
                         kit.rules, kit.layers, l2);
      CHECK(!"two contact rows between accepted");
    } catch (const std::exception& e) {
      CHECK(std::string(e.what()).find("contacts=between takes one contact row") != std::string::npos);
    }
    try {
      symbolic::parse_file(src() + "/tests/cases/symbolic/bad_contacts_value.symlay");
      CHECK(!"contacts=half accepted");
    } catch (const symbolic::ParseError& e) {
      CHECK(std::string(e.what()).find("expected contacts=on or contacts=between") != std::string::npos);
    }
  }
  return apstep_test::finish("test_builder");
}
