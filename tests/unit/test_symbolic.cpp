// Parser: good input gives the declared objects; each bad input fails with
// the file, line and column of the fault and says what was expected.
#include <cstdlib>
#include <string>

#include "check.h"
#include "symbolic/symbolic.h"

using namespace apstep::symbolic;

static std::string cases() { return std::string(std::getenv("APSTEP_SOURCE")) + "/tests/cases/symbolic/"; }

static void expect_error(const std::string& file, int line, int column, const std::string& fragment) {
  try {
    parse_file(cases() + file);
    CHECK(!"parse should have failed");
    std::cerr << "  file " << file << " parsed\n";
  } catch (const ParseError& e) {
    std::string what = e.what();
    bool ok = e.pos.line == line && e.pos.column == column && what.find(fragment) != std::string::npos &&
              what.find(file) != std::string::npos;
    if (!ok) std::cerr << "  " << file << ": got '" << what << "'\n";
    CHECK(ok);
  }
}

int main() {
  SymbolicCell c = parse_file(cases() + "good_inverter.symlay");
  CHECK_EQ(c.name, std::string("inv_test"));
  CHECK_EQ(c.template_name, std::string("slice80"));
  CHECK_EQ(c.nets.size(), size_t(4));
  CHECK_EQ(c.devices.size(), size_t(2));
  CHECK_EQ(c.taps.size(), size_t(2));
  CHECK_EQ(c.wells.size(), size_t(1));
  CHECK_EQ(c.pins.size(), size_t(2));
  CHECK(c.devices[0].type == MosType::LvNmos);
  CHECK(c.devices[1].type == MosType::LvPmos);
  CHECK_EQ(c.devices[1].row, 10);
  CHECK_EQ(c.devices[1].gate, std::string("A"));
  CHECK(c.devices[1].w_um == 1.0);
  CHECK(c.find_net("VDD")->kind == NetKind::Power);
  CHECK_EQ(c.wells[0].cover.size(), size_t(2));

  // Comments, blank lines and SPICE-style "u" sizes are accepted.
  SymbolicCell d = parse("# c\n\ncell y  # trailing\ntemplate t\nnet a\ndevice m sg13_hv_pmos at 3 4 w=2u l=0.4u nf=3 order=ds d=a g=a s=a b=a\n", "mem");
  CHECK_EQ(d.devices[0].fingers, 3);
  CHECK(!d.devices[0].source_first);
  CHECK(d.devices[0].w_um == 2.0);

  expect_error("bad_unknown_statement.symlay", 3, 1, "unknown statement 'transistor'");
  expect_error("bad_missing_key.symlay", 4, 1, "needs l=");
  expect_error("bad_undeclared_net.symlay", 4, 50, "net 'B' is not declared");
  expect_error("bad_device_type.symlay", 3, 11, "expected a device type");
  expect_error("bad_number.symlay", 4, 29, "expected a row (an integer), found 'two'");
  expect_error("bad_no_cell.symlay", 1, 1, "expected 'cell NAME'");
  expect_error("bad_duplicate_name.symlay", 5, 1, "name 'M1' is already used");
  expect_error("bad_well_cover.symlay", 4, 1, "covers 'NOPE'");

  // In-memory faults: end of line, bad key, empty file, bad characters.
  CHECK_THROWS(parse("", "empty"));
  CHECK_THROWS(parse("cell x\ntemplate t\nnet a\ndevice m sg13_lv_nmos at 1\n", "m"));
  CHECK_THROWS(parse("cell x\ntemplate t\nnet a\ndevice m sg13_lv_nmos at 1 1 w=0.5 l=0.13 d=a g=a s=a b=a q=1\n", "m"));
  CHECK_THROWS(parse("cell x\ntemplate t\nnet a\ndevice m sg13_lv_nmos at 1 1 w=-1 l=0.13 d=a g=a s=a b=a\n", "m"));
  CHECK_THROWS(parse("cell x\ncell y\n", "m"));
  CHECK_THROWS(parse("cell x\n", "m"));  // no template
  CHECK_THROWS(parse("cell x\ntemplate t\nnet a\nnet a\n", "m"));
  CHECK_THROWS(parse(std::string("cell x\x01\n"), "m"));
  CHECK_THROWS(parse_file(cases() + "does_not_exist.symlay"));
  try {
    parse("cell x\ntemplate t\nnet a\ndevice m sg13_lv_nmos at 1\n", "mem.symlay");
  } catch (const ParseError& e) {
    CHECK(std::string(e.what()).find("mem.symlay:4:") == 0);
    CHECK(std::string(e.what()).find("found end of line") != std::string::npos);
  }
  return apstep_test::finish("test_symbolic");
}
