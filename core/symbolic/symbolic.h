// The symbolic layout format (grammar: docs/symbolic-format.md).
//
// A cell is written as statements on a grid of routing tracks: devices,
// taps, wells and pins sit at (column, row) positions; nets are declared and
// every terminal names one. No coordinates in micrometres appear except
// device sizes (W, L), so a source never needs to know a rule value.
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace apstep::symbolic {

struct SourcePos {
  std::string file;
  int line = 0, column = 0;
  std::string str() const;  // "file:line:col"
};

// A parse or meaning error, located in the source.
struct ParseError : std::runtime_error {
  SourcePos pos;
  ParseError(const SourcePos& p, const std::string& what);
};

enum class MosType { LvNmos, LvPmos, HvNmos, HvPmos };
std::string to_string(MosType t);  // "sg13_lv_nmos" ...
bool is_pmos(MosType t);
bool is_thick_oxide(MosType t);

enum class NetKind { Signal, Power, Ground };

struct NetDecl {
  std::string name;
  NetKind kind = NetKind::Signal;
  SourcePos pos;
};

struct DeviceDecl {
  std::string name;
  MosType type = MosType::LvNmos;
  int col = 0, row = 0;     // first source/drain column, bottom contact row
  double w_um = 0;          // width of ONE finger
  double l_um = 0;
  int fingers = 1;
  bool source_first = true; // column 0 is the source (s d s d ...), else drain
  bool head_below = false;  // gate contacts on the row below the Activ (head=below)
  // contacts=between: the one contact row lies half a pitch above ROW, between
  // two grid rows (a device in a well squeezed between two keep-outs that no
  // grid row fits); its source/drain strips own the nodes of ROW and ROW + 1.
  bool contacts_between = false;
  std::string chain;        // 'in CHAIN': drawn in that chain's shared strip
  std::string drain, gate, source, bulk;
  SourcePos pos;
};

enum class TapKind { Ptap, Ntap };

struct TapDecl {
  std::string name;
  TapKind kind = TapKind::Ptap;
  int col = 0, row = 0;
  int contacts = 2;  // contacts along the row, one per column
  bool full_span = false;  // span=full (row frames): Activ (and pSD) across the whole cell width,
                           // as the kit's cells draw their rail taps, so neighbours' strips merge
  std::string net;
  SourcePos pos;
};

struct WellDecl {
  std::string name;
  std::string net;                 // the NWell's own net (its ntap's net)
  std::vector<std::string> cover;  // devices and taps inside it
  // Row frames: how far the well's band along its rail runs (band=full, the
  // default, as kit cells draw it; left / right: from that side edge to the
  // devices; none). A shorter band leaves room for a well on another net.
  std::string band = "full";
  SourcePos pos;
};

struct PinDecl {
  std::string net;    // pin name = net name
  std::string track;  // a track of the slice template ("in", "out"), or
  // a pin inside the cell (row frames): a vertical run of `span` routing
  // nodes on `layer` from (col, row) up.
  std::string layer;
  int col = -1, row = -1, span = 1;
  SourcePos pos;
};

// Devices of one type, W, L and bulk that share diffusion: the generator
// orders them along one Activ by an Euler path (devices/euler_order.h).
struct ChainDecl {
  std::string name;
  MosType type = MosType::LvNmos;
  int col = 0, row = 0;
  double w_um = 0, l_um = 0;
  std::string bulk;
  bool head_below = false;
  SourcePos pos;
};

// Row frames: the cell's size, and its optional thick-oxide region.
struct SizeDecl {
  int sites = 0, rows = 0;
  std::string bottom;  // net of the rail at y = 0
  SourcePos pos;
};
struct ThickOxideDecl {
  std::vector<std::string> cover;  // devices and taps under one ThickGateOx box
  SourcePos pos;
};

struct SymbolicCell {
  std::string name;
  std::string template_name;
  SourcePos template_pos;
  std::vector<NetDecl> nets;
  std::vector<DeviceDecl> devices;
  std::vector<ChainDecl> chains;
  std::vector<TapDecl> taps;
  std::vector<WellDecl> wells;
  std::vector<PinDecl> pins;
  SizeDecl size;                       // sites == 0: no 'size' statement
  std::vector<ThickOxideDecl> thick_oxide;

  const NetDecl* find_net(const std::string& n) const;
};

// Parses text (file is used in messages only). Throws ParseError at the first
// fault with file, line, column, what was expected and what was found.
SymbolicCell parse(const std::string& text, const std::string& file);
SymbolicCell parse_file(const std::string& path);

// A tokenised statement, shared with the slice template reader.
struct Token {
  std::string text;
  SourcePos pos;
};
std::vector<std::vector<Token>> tokenize(const std::string& text, const std::string& file);

}  // namespace apstep::symbolic
