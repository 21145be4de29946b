// GDSII stream writer. See gds_writer.h for the contract.
//
// The whole stream is first assembled in memory and validated as it is built;
// only a complete, valid stream reaches the std::ostream / file. So a bad layout
// never leaves partial output behind.
//
// Record layout (GDSII Stream Format Manual, release 6): a 2-byte big-endian
// total length (header included, always even), a record type byte and a data
// type byte, then the payload.
#include "gds/gds_writer.h"

#include <cerrno>
#include <cmath>
#include <cstdint>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>

namespace apstep::gds {

namespace {

// Record types.
enum : std::uint8_t {
  HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04,
  BGNSTR = 0x05, STRNAME = 0x06, ENDSTR = 0x07, BOUNDARY = 0x08, SREF = 0x0A,
  AREF = 0x0B, TEXT = 0x0C, LAYER = 0x0D, DATATYPE = 0x0E, XY = 0x10,
  ENDEL = 0x11, SNAME = 0x12, COLROW = 0x13, TEXTTYPE = 0x16, STRING = 0x19,
};
// Data types.
enum : std::uint8_t { NODATA = 0x00, INT2 = 0x02, INT4 = 0x03, REAL8 = 0x05, ASCII = 0x06 };

constexpr int kMaxRecordBytes = 0xFFFF - 1;  // largest even record length
// XY payload limit: (65534 - 4) / 8 = 8191 points, the closing point included.
constexpr std::size_t kMaxXYPoints = (kMaxRecordBytes - 4) / 8;
constexpr std::size_t kMaxCellName = 32;
constexpr std::size_t kMaxText = 512;
constexpr int kMaxLayer = 32767;  // LAYER / DATATYPE / TEXTTYPE are signed int16
constexpr int kMaxColRow = 32767;

// Fixed timestamp (2000-01-01 00:00:00) for BGNLIB/BGNSTR so that output is
// byte-for-byte reproducible; 6 int16 values for modification, 6 for access.
constexpr std::int16_t kStamp[6] = {2000, 1, 1, 0, 0, 0};

class Stream {
 public:
  std::string bytes;

  void record(std::uint8_t type, std::uint8_t dtype, const std::string& payload) {
    std::size_t len = 4 + payload.size();
    if (len > static_cast<std::size_t>(kMaxRecordBytes) || len % 2)
      throw GdsError("GDS record too long (" + std::to_string(len) + " bytes)");
    u16(static_cast<std::uint16_t>(len));
    bytes.push_back(static_cast<char>(type));
    bytes.push_back(static_cast<char>(dtype));
    bytes += payload;
  }
  void empty(std::uint8_t type) { record(type, NODATA, ""); }
  void int2(std::uint8_t type, std::initializer_list<int> values) {
    std::string p;
    for (int v : values) put16(p, static_cast<std::uint16_t>(static_cast<std::int16_t>(v)));
    record(type, INT2, p);
  }
  void str(std::uint8_t type, const std::string& s) {
    std::string p = s;
    if (p.size() % 2) p.push_back('\0');  // strings are NUL-padded to even length
    record(type, ASCII, p);
  }
  // Caller guarantees every coordinate fits in int32 (see checked32()).
  void xy(const std::vector<Point>& pts) {
    std::string p;
    for (const Point& q : pts) {
      put32(p, static_cast<std::uint32_t>(static_cast<std::int32_t>(q.x)));
      put32(p, static_cast<std::uint32_t>(static_cast<std::int32_t>(q.y)));
    }
    record(XY, INT4, p);
  }

  static void put16(std::string& p, std::uint16_t v) {
    p.push_back(static_cast<char>(v >> 8));
    p.push_back(static_cast<char>(v & 0xFF));
  }
  static void put32(std::string& p, std::uint32_t v) {
    for (int s = 24; s >= 0; s -= 8) p.push_back(static_cast<char>((v >> s) & 0xFF));
  }

 private:
  void u16(std::uint16_t v) { put16(bytes, v); }
};

std::string layer_str(const LayerKey& l) {
  return std::to_string(l.layer) + "/" + std::to_string(l.datatype);
}

// A GDS string may hold printable ASCII only; a NUL or control character would
// be silently truncated or mangled by readers.
bool printable(const std::string& s) {
  for (unsigned char c : s)
    if (c < 0x20 || c > 0x7E) return false;
  return true;
}

void check_cell_name(const std::string& name, const std::string& context) {
  if (name.empty()) throw GdsError(context + ": empty cell name");
  if (name.size() > kMaxCellName)
    throw GdsError(context + ": cell name '" + name + "' is longer than 32 characters");
  if (!printable(name) || name.find(' ') != std::string::npos)
    throw GdsError(context + ": cell name '" + name +
                   "' contains a space or non-printable character");
}

void check_layer(const LayerKey& l, const std::string& where) {
  if (l.layer < 0 || l.layer > kMaxLayer || l.datatype < 0 || l.datatype > kMaxLayer)
    throw GdsError(where + ": layer " + layer_str(l) + " out of GDS range 0..32767");
}

// Every XY value is a signed 32-bit integer in the stream.
std::int32_t checked32(Coord c, const std::string& where) {
  if (c < std::numeric_limits<std::int32_t>::min() || c > std::numeric_limits<std::int32_t>::max())
    throw GdsError(where + ": coordinate " + std::to_string(c) + " does not fit in int32");
  return static_cast<std::int32_t>(c);
}

std::vector<Point> checked_points(const std::vector<Point>& pts, const std::string& where) {
  for (const Point& p : pts) {
    checked32(p.x, where);
    checked32(p.y, where);
  }
  return pts;
}

void boundary(Stream& s, const LayerKey& l, std::vector<Point> pts, const std::string& where) {
  // Tolerate an explicitly closed polygon; the model says "not repeated".
  if (pts.size() > 1 && pts.front() == pts.back()) pts.pop_back();
  if (pts.size() < 3)
    throw GdsError(where + ": polygon has " + std::to_string(pts.size()) + " vertices (need 3+)");
  if (pts.size() + 1 > kMaxXYPoints)
    throw GdsError(where + ": polygon has " + std::to_string(pts.size()) +
                   " vertices, more than one GDS BOUNDARY can hold (" +
                   std::to_string(kMaxXYPoints - 1) + ")");
  checked_points(pts, where);
  pts.push_back(pts.front());  // GDS boundaries repeat the first point
  s.empty(BOUNDARY);
  s.int2(LAYER, {l.layer});
  s.int2(DATATYPE, {l.datatype});
  s.xy(pts);
  s.empty(ENDEL);
}

void write_cell(Stream& s, const Cell& cell, const std::map<std::string, std::size_t>& index,
                std::size_t self) {
  const std::string where = "cell '" + cell.name + "'";
  s.int2(BGNSTR, {kStamp[0], kStamp[1], kStamp[2], kStamp[3], kStamp[4], kStamp[5],
                  kStamp[0], kStamp[1], kStamp[2], kStamp[3], kStamp[4], kStamp[5]});
  s.str(STRNAME, cell.name);

  for (const auto& [l, rects] : cell.rects) {
    const std::string lw = where + " layer " + layer_str(l);
    check_layer(l, lw);
    for (const Rect& r : rects) {
      if (r.empty())
        throw GdsError(lw + ": empty rect (" + std::to_string(r.x0) + "," + std::to_string(r.y0) +
                       ";" + std::to_string(r.x1) + "," + std::to_string(r.y1) + ")");
      boundary(s, l, {{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}}, lw + " rect");
    }
  }
  for (const auto& [l, polys] : cell.polygons) {
    const std::string lw = where + " layer " + layer_str(l);
    check_layer(l, lw);
    for (const Polygon& p : polys) boundary(s, l, p.points, lw + " polygon");
  }

  for (const Label& lb : cell.labels) {
    const std::string lw = where + " label '" + lb.text + "'";
    check_layer(lb.layer, lw);
    if (lb.text.empty()) throw GdsError(where + ": label with empty text");
    if (lb.text.size() > kMaxText) throw GdsError(lw + ": text longer than 512 characters");
    if (!printable(lb.text)) throw GdsError(lw + ": text contains a non-printable character");
    s.empty(TEXT);
    s.int2(LAYER, {lb.layer.layer});
    s.int2(TEXTTYPE, {lb.layer.datatype});
    s.xy(checked_points({lb.at}, lw));
    s.str(STRING, lb.text);
    s.empty(ENDEL);
  }

  for (const CellRef& ref : cell.refs) {
    const std::string rw = where + " reference to '" + ref.cell + "'";
    check_cell_name(ref.cell, rw);
    auto it = index.find(ref.cell);
    if (it == index.end()) throw GdsError(rw + ": cell '" + ref.cell + "' is not defined");
    // GDS itself allows forward references, but the layout contract is
    // "referenced cells before users"; this also rules out self-references.
    if (it->second >= self)
      throw GdsError(rw + ": cell '" + ref.cell + "' is defined " +
                     (it->second == self ? "as the referencing cell itself"
                                         : "after the cell that uses it"));
    if (ref.cols < 1 || ref.rows < 1 || ref.cols > kMaxColRow || ref.rows > kMaxColRow)
      throw GdsError(rw + ": array size " + std::to_string(ref.cols) + "x" +
                     std::to_string(ref.rows) + " outside 1..32767");
    if (ref.cols == 1 && ref.rows == 1) {
      s.empty(SREF);
      s.str(SNAME, ref.cell);
      s.xy(checked_points({ref.origin}, rw));
    } else {
      // AREF XY: origin, origin + cols * column pitch, origin + rows * row pitch.
      std::vector<Point> pts = {
          ref.origin,
          {ref.origin.x + ref.cols * ref.col_pitch, ref.origin.y},
          {ref.origin.x, ref.origin.y + ref.rows * ref.row_pitch}};
      s.empty(AREF);
      s.str(SNAME, ref.cell);
      s.int2(COLROW, {ref.cols, ref.rows});
      s.xy(checked_points(pts, rw));
    }
    s.empty(ENDEL);
  }
  s.empty(ENDSTR);
}

std::string build(const Layout& layout) {
  if (layout.library_name.empty()) throw GdsError("GDS library name is empty");
  if (!printable(layout.library_name))
    throw GdsError("GDS library name '" + layout.library_name +
                   "' contains a non-printable character");

  std::map<std::string, std::size_t> index;
  for (std::size_t i = 0; i < layout.cells.size(); ++i) {
    const std::string& name = layout.cells[i].name;
    check_cell_name(name, "cell #" + std::to_string(i));
    if (!index.emplace(name, i).second) throw GdsError("cell '" + name + "' is defined twice");
  }

  Stream s;
  s.int2(HEADER, {600});
  s.int2(BGNLIB, {kStamp[0], kStamp[1], kStamp[2], kStamp[3], kStamp[4], kStamp[5],
                  kStamp[0], kStamp[1], kStamp[2], kStamp[3], kStamp[4], kStamp[5]});
  s.str(LIBNAME, layout.library_name);
  // UNITS: database unit in user units (1 nm = 1e-3 um), then in metres.
  s.record(UNITS, REAL8, encode_real8(1.0 / kDbuPerMicron) + encode_real8(1e-9));
  for (std::size_t i = 0; i < layout.cells.size(); ++i) write_cell(s, layout.cells[i], index, i);
  s.empty(ENDLIB);
  return std::move(s.bytes);
}

}  // namespace

// Excess-64 base-16: bit 63 sign, bits 62..56 exponent + 64, bits 55..0 the
// mantissa M with value = M / 2^56 * 16^exponent and 1/16 <= M / 2^56 < 1.
// A double's 53-bit significand always fits in the 56-bit mantissa, so the
// encoding is exact (no rounding) for every value in range.
std::string encode_real8(double value) {
  if (!std::isfinite(value)) throw GdsError("cannot encode non-finite real in GDS");
  std::string out(8, '\0');
  if (value == 0.0) return out;
  const bool negative = value < 0;
  int k = 0;
  const double f = std::frexp(std::fabs(value), &k);  // |value| = f * 2^k, f in [0.5, 1)
  // Choose exponent e with 16^e >= 2^k, i.e. e = ceil(k / 4); then
  // |value| / 16^e = f * 2^(k - 4e) with k - 4e in -3..0, which lies in [1/16, 1).
  const int e = (k >= 0) ? (k + 3) / 4 : -((-k) / 4);
  const int shift = 56 + k - 4 * e;  // 53..56, so f * 2^shift is an integer
  const auto mantissa = static_cast<std::uint64_t>(std::ldexp(f, shift));
  const int biased = e + 64;
  if (biased < 0 || biased > 127) {
    std::ostringstream m;
    m << "real " << value << " is outside the GDS real8 range";
    throw GdsError(m.str());
  }
  std::uint64_t bits = (negative ? (1ULL << 63) : 0) | (static_cast<std::uint64_t>(biased) << 56) |
                       mantissa;
  for (int i = 0; i < 8; ++i) out[i] = static_cast<char>((bits >> (56 - 8 * i)) & 0xFF);
  return out;
}

double decode_real8(const std::string& b) {
  if (b.size() != 8) throw GdsError("GDS real8 needs 8 bytes, got " + std::to_string(b.size()));
  std::uint64_t bits = 0;
  for (unsigned char c : b) bits = (bits << 8) | c;
  const bool negative = bits >> 63;
  const int e = static_cast<int>((bits >> 56) & 0x7F) - 64;
  const std::uint64_t mantissa = bits & ((1ULL << 56) - 1);
  const double v = std::ldexp(static_cast<double>(mantissa), 4 * e - 56);
  return negative ? -v : v;
}

void write(const Layout& layout, std::ostream& out) {
  const std::string bytes = build(layout);
  out.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
  if (!out) throw GdsError("failed to write GDS stream");
}

void write_file(const Layout& layout, const std::string& path) {
  namespace fs = std::filesystem;
  const std::string bytes = build(layout);  // validation errors leave no file behind

  const fs::path target(path);
  const fs::path dir = target.has_parent_path() ? target.parent_path() : fs::path(".");
  std::error_code ec;
  if (!fs::is_directory(dir, ec))
    throw GdsError("cannot write GDS '" + path + "': directory '" + dir.string() +
                   "' does not exist");

  const std::string tmp = path + ".tmp";
  {
    std::ofstream f(tmp, std::ios::binary | std::ios::trunc);
    if (!f)
      throw GdsError("cannot write GDS '" + path + "': cannot open '" + tmp +
                     "': " + std::strerror(errno));
    f.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    f.close();
    if (!f) {
      fs::remove(tmp, ec);
      throw GdsError("cannot write GDS '" + path + "': write to '" + tmp + "' failed");
    }
  }
  fs::rename(tmp, target, ec);
  if (ec) {
    std::error_code ignore;
    fs::remove(tmp, ignore);
    throw GdsError("cannot write GDS '" + path + "': rename from '" + tmp +
                   "' failed: " + ec.message());
  }
}

}  // namespace apstep::gds
