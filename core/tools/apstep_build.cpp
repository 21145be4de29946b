// apstep-build: symbolic source -> routed SG13G2 slice -> GDS.
//
//   apstep-build SOURCE.symlay --templates DIR --gds OUT.gds
//                [--array N --array-gds OUT.gds] [--template-report]
//
// Exit status: 0 built, 1 the source cannot be built (parse, rule, routing
// fault; the message names the file, line and rule), 2 usage or kit error.
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <string>

#include "gds/gds_writer.h"
#include "slice/cell_builder.h"
#include "slice/slice_template.h"
#include "symbolic/symbolic.h"
#include "tech/tech.h"

using namespace apstep;

static int usage(const std::string& why) {
  std::cerr << "apstep-build: " << why << "\n"
            << "usage: apstep-build SOURCE.symlay --templates DIR --gds OUT.gds [--array N --array-gds OUT.gds]"
               " [--template-report]\n";
  return 2;
}

int main(int argc, char** argv) {
  std::string source, template_dir, gds_out, array_out;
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
      else if (a == "--template-report") template_report = true;
      else if (!a.empty() && a[0] == '-') return usage("unknown option " + a);
      else if (source.empty()) source = a;
      else return usage("more than one source given");
    } catch (const std::exception& e) {
      return usage(e.what());
    }
  }
  if (source.empty() || template_dir.empty() || gds_out.empty()) return usage("SOURCE, --templates and --gds are required");
  if (array_count > 0 && array_out.empty()) return usage("--array needs --array-gds");

  tech::RuleSet rules;
  tech::LayerMap layers;
  try {
    rules = tech::RuleSet::load(tech::default_rules_path());
    layers = tech::LayerMap::load(tech::default_layer_path());
  } catch (const tech::TechError& e) {
    std::cerr << "apstep-build: kit: " << e.what() << "\n";
    return 2;
  }

  symbolic::SymbolicCell cell;
  try {
    cell = symbolic::parse_file(source);
  } catch (const symbolic::ParseError& e) {
    std::cerr << "apstep-build: " << e.what() << "\n";
    return 1;
  }

  slice::SliceTemplate tmpl;
  try {
    tmpl = slice::load_template(template_dir + "/" + cell.template_name + ".tmpl");
    // The slice must sit on the pad ring: its width is the kit's pad pitch.
    double pitch = slice::io_pad_pitch_um(tech::default_io_lef_path());
    if (std::fabs(pitch - tmpl.width_um) > 1e-9) {
      std::cerr << "apstep-build: " << tmpl.file << ": width " << tmpl.width_um << " um differs from the sg13g2_io pad pitch "
                << pitch << " um (" << tech::default_io_lef_path() << ")\n";
      return 1;
    }
  } catch (const slice::TemplateError& e) {
    std::cerr << "apstep-build: " << e.what() << "\n";
    return 1;
  }
  if (template_report) std::cout << tmpl.report();

  for (const std::string& out : {gds_out, array_out}) {
    auto dir = std::filesystem::path(out).parent_path();
    std::error_code ec;
    if (!out.empty() && !dir.empty()) std::filesystem::create_directories(dir, ec);
  }

  Layout layout;
  layout.library_name = cell.name;
  try {
    auto rep = slice::build_slice(cell, tmpl, rules, layers, layout);
    std::cout << "built " << cell.name << ": " << rep.devices << " devices, " << rep.taps << " taps, " << rep.wells
              << " wells, " << rep.nets_routed << " nets routed (" << rep.route_nodes << " nodes, " << rep.vias
              << " vias)\n";
    gds::write_file(layout, gds_out);
    std::cout << "wrote " << gds_out << "\n";
    if (array_count > 0) {
      std::string name = cell.name + "_x" + std::to_string(array_count);
      slice::build_abutment_array(layout, cell.name, tmpl, array_count, name);
      gds::write_file(layout, array_out);
      std::cout << "wrote " << array_out << " (" << name << ": " << array_count << " slices abutted at "
                << tmpl.width_um << " um)\n";
    }
  } catch (const slice::BuildError& e) {
    std::cerr << "apstep-build: " << source << ": " << e.what() << "\n";
    return 1;
  } catch (const std::exception& e) {
    std::cerr << "apstep-build: " << source << ": " << e.what() << "\n";
    return 1;
  }
  return 0;
}
