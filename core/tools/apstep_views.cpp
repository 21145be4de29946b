// apstep-views: symbolic source -> built cell (in memory) -> LEF abstract.
// Slice (lab) cells and standard-cell row cells (templates/row.tmpl) alike; the
// slice width is checked against the sg13g2_io pad pitch, a row cell's size is
// its source's 'size' on the row frame.
//
//   apstep-views SOURCE.symlay --templates DIR --lef OUT.lef
//                [--pins-json OUT.json] [--gds OUT.gds]
//
// The cell is rebuilt from its source with the same core library apstep-build
// uses (slice::build_slice), so the abstract is read off the very polygons the
// GDS writer would write; --gds writes that GDS too. --pins-json writes the
// pin list (names, directions, tracks, shapes) for the characterization glue.
// Files are written through a temporary name and renamed.
// Exit status: 0 written, 1 the source cannot be built or abstracted, 2 usage
// or kit error.
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

#include "gds/gds_writer.h"
#include "slice/cell_builder.h"
#include "slice/slice_template.h"
#include "symbolic/symbolic.h"
#include "tech/tech.h"
#include "views/lef_writer.h"

using namespace apstep;

static int usage(const std::string& why) {
  std::cerr << "apstep-views: " << why << "\n"
            << "usage: apstep-views SOURCE.symlay --templates DIR --lef OUT.lef [--pins-json OUT.json] [--gds OUT.gds]\n";
  return 2;
}

static void write_text(const std::string& path, const std::string& text) {
  auto dir = std::filesystem::path(path).parent_path();
  if (!dir.empty()) std::filesystem::create_directories(dir);
  std::string tmp = path + ".tmp";
  {
    std::ofstream f(tmp, std::ios::binary);
    if (!f) throw std::runtime_error("cannot write " + tmp);
    f << text;
    if (!f) throw std::runtime_error("cannot write " + tmp);
  }
  std::filesystem::rename(tmp, path);
}

int main(int argc, char** argv) {
  std::string source, template_dir, lef_out, pins_out, gds_out;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    auto value = [&](const char* opt) -> std::string {
      if (i + 1 >= argc) throw std::invalid_argument(std::string(opt) + " needs a value");
      return argv[++i];
    };
    try {
      if (a == "--templates") template_dir = value("--templates");
      else if (a == "--lef") lef_out = value("--lef");
      else if (a == "--pins-json") pins_out = value("--pins-json");
      else if (a == "--gds") gds_out = value("--gds");
      else if (!a.empty() && a[0] == '-') return usage("unknown option " + a);
      else if (source.empty()) source = a;
      else return usage("more than one source given");
    } catch (const std::exception& e) {
      return usage(e.what());
    }
  }
  if (source.empty() || template_dir.empty() || lef_out.empty()) return usage("SOURCE, --templates and --lef are required");

  tech::RuleSet rules;
  tech::LayerMap layers;
  try {
    rules = tech::RuleSet::load(tech::default_rules_path());
    layers = tech::LayerMap::load(tech::default_layer_path());
  } catch (const tech::TechError& e) {
    std::cerr << "apstep-views: kit: " << e.what() << "\n";
    return 2;
  }

  try {
    symbolic::SymbolicCell cell = symbolic::parse_file(source);
    slice::SliceTemplate tmpl = slice::load_template(template_dir + "/" + cell.template_name + ".tmpl");
    double pitch = tmpl.is_row() ? 0 : slice::io_pad_pitch_um(tech::default_io_lef_path());
    if (!tmpl.is_row() && std::fabs(pitch - tmpl.width_um) > 1e-9) {
      std::cerr << "apstep-views: " << tmpl.file << ": width " << tmpl.width_um << " um differs from the sg13g2_io pad pitch "
                << pitch << " um\n";
      return 1;
    }
    Layout layout;
    layout.library_name = cell.name;
    slice::build_slice(cell, tmpl, rules, layers, layout);
    const Cell* built = layout.find(cell.name);
    if (!built) throw std::runtime_error("the builder made no cell " + cell.name);
    // A row frame is sized per cell (sites x rows, its rails): the abstract reads that frame.
    views::LefMacro macro = views::abstract_of(*built, cell, slice::frame_for(cell, tmpl), layers);

    std::ostringstream lef;
    views::write_lef(macro, lef);
    write_text(lef_out, lef.str());
    std::cout << "wrote " << lef_out << " (" << macro.pins.size() << " pins, " << macro.obs.size() << " obstruction rects)\n";
    if (!pins_out.empty()) {
      std::ostringstream js;
      views::write_pins_json(macro, js);
      write_text(pins_out, js.str());
      std::cout << "wrote " << pins_out << "\n";
    }
    if (!gds_out.empty()) {
      auto dir = std::filesystem::path(gds_out).parent_path();
      if (!dir.empty()) std::filesystem::create_directories(dir);
      gds::write_file(layout, gds_out);
      std::cout << "wrote " << gds_out << "\n";
    }
  } catch (const symbolic::ParseError& e) {
    std::cerr << "apstep-views: " << e.what() << "\n";
    return 1;
  } catch (const slice::TemplateError& e) {
    std::cerr << "apstep-views: " << e.what() << "\n";
    return 1;
  } catch (const std::exception& e) {
    std::cerr << "apstep-views: " << source << ": " << e.what() << "\n";
    return 1;
  }
  return 0;
}
