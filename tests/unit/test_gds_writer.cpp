// Unit tests of the GDSII writer: real8 encoding against byte patterns worked
// out from the format definition, the record structure of a tiny library, and
// the validation errors. The KLayout round trip lives in tests/integration.
#include <cstdint>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "check.h"
#include "gds/gds_writer.h"

using namespace apstep;

namespace {

std::string hex(const std::string& bytes) {
  static const char* d = "0123456789ABCDEF";
  std::string s;
  for (unsigned char c : bytes) {
    s.push_back(d[c >> 4]);
    s.push_back(d[c & 15]);
  }
  return s;
}

struct Record {
  int type = -1, dtype = -1;
  std::string payload;
};

// Splits a stream into records; an inconsistent length yields type -1 and stops.
std::vector<Record> records(const std::string& s) {
  std::vector<Record> out;
  std::size_t pos = 0;
  while (pos + 4 <= s.size()) {
    std::size_t len = (static_cast<unsigned char>(s[pos]) << 8) | static_cast<unsigned char>(s[pos + 1]);
    if (len < 4 || len % 2 || pos + len > s.size()) {
      out.push_back({});
      return out;
    }
    out.push_back({static_cast<unsigned char>(s[pos + 2]), static_cast<unsigned char>(s[pos + 3]),
                   s.substr(pos + 4, len - 4)});
    pos += len;
  }
  if (pos != s.size()) out.push_back({});
  return out;
}

int int16_at(const std::string& p, std::size_t i) {
  return static_cast<std::int16_t>((static_cast<unsigned char>(p[i]) << 8) |
                                   static_cast<unsigned char>(p[i + 1]));
}
std::int32_t int32_at(const std::string& p, std::size_t i) {
  std::uint32_t v = 0;
  for (int k = 0; k < 4; ++k) v = (v << 8) | static_cast<unsigned char>(p[i + k]);
  return static_cast<std::int32_t>(v);
}

std::string to_gds(const Layout& l) {
  std::ostringstream o;
  gds::write(l, o);
  return o.str();
}

Layout tiny() {
  Layout l;
  l.library_name = "LIB";  // odd length: exercises NUL padding
  Cell& a = l.add_cell("A");
  a.add({8, 0}, Rect(0, 0, 100, 200));
  a.add_label({8, 25}, {50, 60}, "VDD");
  Cell& top = l.add_cell("TOP");
  top.refs.push_back({"A", {1000, 0}});
  top.refs.push_back({"A", {0, 5000}, 4, 2, 300, 400});
  return l;
}

void test_real8() {
  // Expected patterns: the exact double value written as M/2^56 * 16^(E-64).
  // For 1e-3 the double 0x3F50624DD2F1A9FC maps exactly to ...A7F0; tools that
  // truncate the decimal value instead write ...A7EF. KLayout reads both as 1e-3.
  CHECK_EQ(hex(gds::encode_real8(1e-3)), std::string("3E4189374BC6A7F0"));
  CHECK_EQ(hex(gds::encode_real8(1e-9)), std::string("3944B82FA09B5A54"));
  CHECK_EQ(hex(gds::encode_real8(0.0)), std::string("0000000000000000"));
  CHECK_EQ(hex(gds::encode_real8(1.0)), std::string("4110000000000000"));
  CHECK_EQ(hex(gds::encode_real8(0.5)), std::string("4080000000000000"));
  CHECK_EQ(hex(gds::encode_real8(-2.5)), std::string("C128000000000000"));
  CHECK_EQ(hex(gds::encode_real8(0.1)), std::string("401999999999999A"));
  CHECK_EQ(hex(gds::encode_real8(16.0)), std::string("4210000000000000"));
  CHECK_EQ(hex(gds::encode_real8(1.0 / 16)), std::string("4010000000000000"));

  for (double x : {1e-3, 1e-9, 0.0, 1.0, 0.5, -0.5, 0.1, 123456.789, -7e-12, 1e30, 15.999, 1.0 / 3})
    CHECK_EQ(gds::decode_real8(gds::encode_real8(x)), x);
  CHECK_EQ(gds::decode_real8(std::string("\x41\x10\0\0\0\0\0\0", 8)), 1.0);

  CHECK_THROWS(gds::encode_real8(1e300));  // beyond 16^63
  CHECK_THROWS(gds::encode_real8(std::numeric_limits<double>::quiet_NaN()));
  CHECK_THROWS(gds::decode_real8("short"));
}

void test_structure() {
  const std::string s = to_gds(tiny());
  CHECK(s.size() % 2 == 0);
  CHECK_EQ(hex(s.substr(0, 6)), std::string("000600020258"));  // HEADER, INT2, 600

  std::vector<Record> r = records(s);
  CHECK(!r.empty());
  for (const Record& x : r) CHECK(x.type != -1);
  if (r.empty() || r.back().type == -1) return;

  std::vector<int> types;
  for (const Record& x : r) types.push_back(x.type);
  const std::vector<int> expected = {
      0x00, 0x01, 0x02, 0x03,                    // HEADER BGNLIB LIBNAME UNITS
      0x05, 0x06,                                // BGNSTR STRNAME "A"
      0x08, 0x0D, 0x0E, 0x10, 0x11,              // BOUNDARY LAYER DATATYPE XY ENDEL
      0x0C, 0x0D, 0x16, 0x10, 0x19, 0x11,        // TEXT LAYER TEXTTYPE XY STRING ENDEL
      0x07,                                      // ENDSTR
      0x05, 0x06,                                // BGNSTR STRNAME "TOP"
      0x0A, 0x12, 0x10, 0x11,                    // SREF SNAME XY ENDEL
      0x0B, 0x12, 0x13, 0x10, 0x11,              // AREF SNAME COLROW XY ENDEL
      0x07, 0x04};                               // ENDSTR ENDLIB
  CHECK(types == expected);
  if (types != expected) return;

  // BGNLIB: 12 fixed timestamp values.
  CHECK_EQ(r[1].payload.size(), std::size_t(24));
  // LIBNAME "LIB" padded with one NUL.
  CHECK_EQ(r[2].dtype, 6);
  CHECK_EQ(r[2].payload, std::string("LIB\0", 4));
  // UNITS: 1e-3 user units, 1e-9 m per dbu.
  CHECK_EQ(r[3].dtype, 5);
  CHECK_EQ(gds::decode_real8(r[3].payload.substr(0, 8)), 1e-3);
  CHECK_EQ(gds::decode_real8(r[3].payload.substr(8, 8)), 1e-9);
  // STRNAME "A" padded.
  CHECK_EQ(r[5].payload, std::string("A\0", 2));
  // Boundary on 8/0: five points, first repeated at the end.
  CHECK_EQ(int16_at(r[7].payload, 0), 8);
  CHECK_EQ(int16_at(r[8].payload, 0), 0);
  const std::string& xy = r[9].payload;
  CHECK_EQ(xy.size(), std::size_t(40));
  const int want[10] = {0, 0, 100, 0, 100, 200, 0, 200, 0, 0};
  for (int i = 0; i < 10 && xy.size() == 40; ++i) CHECK_EQ(int32_at(xy, 4 * i), want[i]);
  // Text on 8/25 at (50,60) "VDD\0".
  CHECK_EQ(int16_at(r[12].payload, 0), 8);
  CHECK_EQ(int16_at(r[13].payload, 0), 25);
  CHECK_EQ(int32_at(r[14].payload, 0), 50);
  CHECK_EQ(int32_at(r[14].payload, 4), 60);
  CHECK_EQ(r[15].payload, std::string("VDD\0", 4));
  // SREF to A at (1000, 0).
  CHECK_EQ(r[21].payload, std::string("A\0", 2));
  CHECK_EQ(int32_at(r[22].payload, 0), 1000);
  // AREF 4x2, pitches 300 x 400 from (0,5000): the three points.
  CHECK_EQ(int16_at(r[26].payload, 0), 4);
  CHECK_EQ(int16_at(r[26].payload, 2), 2);
  const std::string& axy = r[27].payload;
  CHECK_EQ(axy.size(), std::size_t(24));
  const int awant[6] = {0, 5000, 1200, 5000, 0, 5800};
  for (int i = 0; i < 6 && axy.size() == 24; ++i) CHECK_EQ(int32_at(axy, 4 * i), awant[i]);

  // Reproducible: same layout, same bytes.
  CHECK(to_gds(tiny()) == s);
}

void test_polygon() {
  Layout l;
  Cell& c = l.add_cell("P");
  c.polygons[{1, 0}].push_back({{{0, 0}, {20, 0}, {20, 10}, {10, 10}, {10, 20}, {0, 20}}});
  std::vector<Record> r = records(to_gds(l));
  // HEADER BGNLIB LIBNAME UNITS BGNSTR STRNAME BOUNDARY LAYER DATATYPE XY
  CHECK(r.size() > 9);
  if (r.size() > 9) {
    CHECK_EQ(r[9].type, 0x10);
    CHECK_EQ(r[9].payload.size(), std::size_t(7 * 8));
    CHECK_EQ(r[9].payload.substr(0, 8), r[9].payload.substr(48, 8));
  }
  // An explicitly closed polygon is written the same way (no double closing).
  Layout l2 = l;
  l2.cells[0].polygons[{1, 0}][0].points.push_back({0, 0});
  CHECK(to_gds(l2) == to_gds(l));
}

// Runs `f` and returns the GdsError message ("" if none or another exception).
template <class F>
std::string error_of(F f) {
  try {
    f();
  } catch (const gds::GdsError& e) {
    return e.what();
  } catch (...) {
    return "<other exception>";
  }
  return "";
}

bool contains(const std::string& hay, const std::string& needle) {
  return hay.find(needle) != std::string::npos;
}

void test_errors() {
  auto fails_with = [](Layout l, const std::string& needle) {
    std::string m = error_of([&] { to_gds(l); });
    if (!contains(m, needle)) std::cerr << "  message was: '" << m << "'\n";
    return contains(m, needle);
  };
  {
    Layout l;
    l.add_cell("");
    CHECK(fails_with(l, "empty cell name"));
  }
  {
    Layout l;
    l.add_cell(std::string(33, 'x'));
    CHECK(fails_with(l, "longer than 32"));
    Layout ok;
    ok.add_cell(std::string(32, 'x'));
    CHECK_EQ(error_of([&] { to_gds(ok); }), std::string());
  }
  {
    Layout l;
    l.add_cell("has space");
    CHECK(fails_with(l, "has space"));
  }
  {
    Layout l;
    l.add_cell("A");
    l.add_cell("A");
    CHECK(fails_with(l, "'A' is defined twice"));
  }
  {
    Layout l;
    l.add_cell("TOP").refs.push_back({"MISSING", {0, 0}});
    CHECK(fails_with(l, "'MISSING' is not defined"));
  }
  {
    Layout l;
    l.add_cell("TOP").refs.push_back({"LATER", {0, 0}});
    l.add_cell("LATER");
    CHECK(fails_with(l, "'LATER' is defined after"));
  }
  {
    Layout l;
    l.add_cell("SELF").refs.push_back({"SELF", {0, 0}});
    CHECK(fails_with(l, "'SELF'"));
  }
  {
    Layout l;
    l.add_cell("A");
    l.add_cell("T").refs.push_back({"A", {0, 0}, 0, 1});
    CHECK(fails_with(l, "array size"));
  }
  {
    Layout l;
    l.add_cell("BIG").add({1, 0}, Rect(0, 0, Coord(1) << 31, 10));
    CHECK(fails_with(l, "does not fit in int32"));
    Layout ok;
    ok.add_cell("EDGE").add({1, 0}, Rect(-(Coord(1) << 31), 0, (Coord(1) << 31) - 1, 10));
    CHECK_EQ(error_of([&] { to_gds(ok); }), std::string());
  }
  {
    Layout l;
    l.add_cell("C").polygons[{1, 0}].push_back({{{0, 0}, {Coord(3) << 32, 0}, {0, 5}}});
    CHECK(fails_with(l, "does not fit in int32"));
  }
  {
    Layout l;
    l.add_cell("C").polygons[{1, 0}].push_back({{{0, 0}, {5, 0}}});
    CHECK(fails_with(l, "vertices"));
  }
  {
    Layout l;
    l.add_cell("C").add({1, 0}, Rect(0, 0, 0, 10));
    CHECK(fails_with(l, "empty rect"));
  }
  {
    Layout l;
    l.add_cell("C").add({70000, 0}, Rect(0, 0, 5, 5));
    CHECK(fails_with(l, "out of GDS range"));
  }
  {
    Layout l;
    l.add_cell("C").add_label({8, 25}, {0, 0}, "");
    CHECK(fails_with(l, "empty text"));
  }
  {
    Layout l;
    l.library_name = "";
    CHECK(fails_with(l, "library name"));
  }
  // A failed write emits nothing.
  {
    Layout l;
    l.add_cell("TOP").refs.push_back({"MISSING", {0, 0}});
    std::ostringstream o;
    CHECK_THROWS(gds::write(l, o));
    CHECK(o.str().empty());
  }
}

void test_write_file() {
  namespace fs = std::filesystem;
  const fs::path dir = fs::temp_directory_path() / "apstep_test_gds_writer";
  fs::remove_all(dir);
  fs::create_directories(dir);
  const std::string path = (dir / "tiny.gds").string();
  gds::write_file(tiny(), path);
  CHECK(fs::exists(path));
  CHECK(!fs::exists(path + ".tmp"));
  std::ifstream f(path, std::ios::binary);
  std::stringstream buf;
  buf << f.rdbuf();
  CHECK(buf.str() == to_gds(tiny()));

  // Missing directory: error names the path, nothing is created.
  const std::string bad = (dir / "no_such_dir" / "x.gds").string();
  std::string m = error_of([&] { gds::write_file(tiny(), bad); });
  CHECK(contains(m, bad));
  CHECK(!fs::exists(dir / "no_such_dir"));

  // Validation failure leaves neither the target nor a temporary.
  Layout broken;
  broken.add_cell("");
  const std::string p2 = (dir / "broken.gds").string();
  CHECK_THROWS(gds::write_file(broken, p2));
  CHECK(!fs::exists(p2));
  CHECK(!fs::exists(p2 + ".tmp"));
  fs::remove_all(dir);
}

}  // namespace

int main() {
  test_real8();
  test_structure();
  test_polygon();
  test_errors();
  test_write_file();
  return apstep_test::finish("test_gds_writer");
}
