// apstep-build: symbolic sources -> routed SG13G2 slices -> GDS.
//
//   apstep-build SOURCE.symlay [SOURCE.symlay ...] --templates DIR --gds OUT.gds
//                [--array N --array-gds OUT.gds] [--row-gds OUT.gds --row-name NAME]
//                [--template-report]
//   apstep-build --kit-json OUT.json     the kit's description (flow/kit.py reads it)
//
// --gds writes every built cell into one library (one cell when one source).
// --array adds, per cell, CELL_xN: N copies abutted at the template width.
// --row-gds adds one top cell holding every built cell side by side, in the
// order given: different slices must abut as well as copies of one slice.
//
// Exit status: 0 built, 1 a source cannot be built (parse, rule, routing
// fault; the message names the file, line and rule), 2 usage or kit error.
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "gds/gds_writer.h"
#include "slice/cell_builder.h"
#include "slice/slice_template.h"
#include "symbolic/symbolic.h"
#include "tech/tech.h"

using namespace apstep;

static int usage(const std::string& why) {
  std::cerr << "apstep-build: " << why << "\n"
            << "usage: apstep-build SOURCE.symlay [...] --templates DIR --gds OUT.gds [--array N --array-gds OUT.gds]"
               " [--row-gds OUT.gds [--row-name NAME]] [--template-report]\n";
  return 2;
}

static void make_parent(const std::string& path) {
  auto dir = std::filesystem::path(path).parent_path();
  std::error_code ec;
  if (!path.empty() && !dir.empty()) std::filesystem::create_directories(dir, ec);
}

int main(int argc, char** argv) {
  std::vector<std::string> sources;
  std::string template_dir, gds_out, array_out, row_out, row_name = "apstep_row", kit_json;
  int array_count = 0;
  bool template_report = false;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    auto value = [&](const char* opt) -> std::string {
      if (i + 1 >= argc) throw std::invalid_argument(std::string(opt) + " needs a value");
      return argv[++i];
    };
    try {
      if (a == "--templates") template_dir = value("--templates");
      else if (a == "--gds") gds_out = value("--gds");
      else if (a == "--array-gds") array_out = value("--array-gds");
      else if (a == "--array") array_count = std::stoi(value("--array"));
      else if (a == "--row-gds") row_out = value("--row-gds");
      else if (a == "--row-name") row_name = value("--row-name");
      else if (a == "--template-report") template_report = true;
      else if (a == "--kit-json") kit_json = value("--kit-json");
      else if (!a.empty() && a[0] == '-') return usage("unknown option " + a);
      else sources.push_back(a);
    } catch (const std::exception& e) {
      return usage(e.what());
    }
  }
  if (!kit_json.empty() && sources.empty()) {
    // Only the kit's description: where it is, its rule and layer files, its layers.
    try {
      auto rules = tech::RuleSet::load(tech::default_rules_path());
      auto layers = tech::LayerMap::load(tech::default_layer_path());
      make_parent(kit_json);
      std::ofstream out(kit_json);
      out << tech::describe_kit_json(rules, layers);
      if (!out) throw std::runtime_error(kit_json + ": cannot write");
      std::cout << "wrote " << kit_json << "\n";
      return 0;
    } catch (const std::exception& e) {
      std::cerr << "apstep-build: kit: " << e.what() << "\n";
      return 2;
    }
  }
  if (sources.empty() || template_dir.empty() || gds_out.empty()) return usage("SOURCE, --templates and --gds are required");
  if (array_count > 0 && array_out.empty()) return usage("--array needs --array-gds");
  if (array_count < 0 || array_count > 1000) return usage("--array must be between 1 and 1000");

  tech::RuleSet rules;
  tech::LayerMap layers;
  double pad_pitch = 0;
  try {
    rules = tech::RuleSet::load(tech::default_rules_path());
    layers = tech::LayerMap::load(tech::default_layer_path());
    pad_pitch = slice::io_pad_pitch_um(tech::default_io_lef_path());
  } catch (const std::exception& e) {
    std::cerr << "apstep-build: kit: " << e.what() << "\n";
    return 2;
  }

  Layout layout;
  std::vector<std::string> built;
  slice::SliceTemplate tmpl;
  for (const std::string& source : sources) {
    symbolic::SymbolicCell cell;
    try {
      cell = symbolic::parse_file(source);
    } catch (const symbolic::ParseError& e) {
      std::cerr << "apstep-build: " << e.what() << "\n";
      return 1;
    }
    try {
      slice::SliceTemplate t = slice::load_template(template_dir + "/" + cell.template_name + ".tmpl");
      // The slice must sit on the pad ring: its width is the kit's pad pitch.
      if (!t.is_row() && std::fabs(pad_pitch - t.width_um) > 1e-9) {
        std::cerr << "apstep-build: " << t.file << ": width " << t.width_um
                  << " um differs from the sg13g2_io pad pitch " << pad_pitch << " um ("
                  << tech::default_io_lef_path() << ")\n";
        return 1;
      }
      if (!built.empty() && t.name != tmpl.name) {
        std::cerr << "apstep-build: " << source << ": template " << t.name << " differs from " << tmpl.name
                  << " of the cells before it; one library holds one template\n";
        return 1;
      }
      tmpl = t;
    } catch (const slice::TemplateError& e) {
      std::cerr << "apstep-build: " << e.what() << "\n";
      return 1;
    }
    if (template_report && built.empty()) std::cout << slice::frame_for(cell, tmpl).report();
    try {
      auto rep = slice::build_slice(cell, tmpl, rules, layers, layout);
      std::cout << "built " << cell.name << ": " << rep.devices << " devices, " << rep.taps << " taps, "
                << rep.wells << " wells, " << rep.nets_routed << " nets routed (" << rep.route_nodes
                << " nodes, " << rep.vias << " vias)\n";
      built.push_back(cell.name);
    } catch (const std::exception& e) {
      std::cerr << "apstep-build: " << source << ": " << e.what() << "\n";
      return 1;
    }
  }

  try {
    layout.library_name = built.size() == 1 ? built[0] : "apstep";
    make_parent(gds_out);
    gds::write_file(layout, gds_out);
    std::cout << "wrote " << gds_out << "\n";
    if (array_count > 0) {
      for (const std::string& name : built)
        slice::build_abutment_array(layout, name, tmpl, array_count, name + "_x" + std::to_string(array_count));
      make_parent(array_out);
      gds::write_file(layout, array_out);
      std::cout << "wrote " << array_out << " (" << array_count << " slices of each cell abutted at "
                << tmpl.width_um << " um)\n";
    }
    if (!row_out.empty()) {
      Cell& row = layout.add_cell(row_name);
      for (size_t i = 0; i < built.size(); ++i) {
        CellRef ref;
        ref.cell = built[i];
        ref.origin = {Coord(i) * tmpl.width(), 0};
        row.refs.push_back(ref);
      }
      make_parent(row_out);
      gds::write_file(layout, row_out);
      std::cout << "wrote " << row_out << " (" << row_name << ": " << built.size() << " different slices abutted)\n";
    }
  } catch (const std::exception& e) {
    std::cerr << "apstep-build: " << e.what() << "\n";
    return 2;
  }
  return 0;
}
