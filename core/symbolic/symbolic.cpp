#include "symbolic/symbolic.h"

#include <cctype>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace apstep::symbolic {

std::string SourcePos::str() const {
  return file + ":" + std::to_string(line) + ":" + std::to_string(column);
}

ParseError::ParseError(const SourcePos& p, const std::string& what)
    : std::runtime_error(p.str() + ": " + what), pos(p) {}

std::string to_string(MosType t) {
  switch (t) {
    case MosType::LvNmos: return "sg13_lv_nmos";
    case MosType::LvPmos: return "sg13_lv_pmos";
    case MosType::HvNmos: return "sg13_hv_nmos";
    case MosType::HvPmos: return "sg13_hv_pmos";
  }
  return "?";
}
bool is_pmos(MosType t) { return t == MosType::LvPmos || t == MosType::HvPmos; }
bool is_thick_oxide(MosType t) { return t == MosType::HvNmos || t == MosType::HvPmos; }

const NetDecl* SymbolicCell::find_net(const std::string& n) const {
  for (const NetDecl& d : nets)
    if (d.name == n) return &d;
  return nullptr;
}

std::vector<std::vector<Token>> tokenize(const std::string& text, const std::string& file) {
  std::vector<std::vector<Token>> statements;
  std::istringstream in(text);
  std::string line;
  int line_no = 0;
  while (std::getline(in, line)) {
    ++line_no;
    std::vector<Token> toks;
    size_t i = 0;
    while (i < line.size()) {
      unsigned char c = line[i];
      if (c == '#') break;
      if (std::isspace(c)) { ++i; continue; }
      if (c < 32 || c > 126)
        throw ParseError({file, line_no, int(i) + 1},
                         "unexpected character (code " + std::to_string(int(c)) + ")");
      size_t start = i;
      while (i < line.size() && !std::isspace(static_cast<unsigned char>(line[i])) && line[i] != '#') ++i;
      toks.push_back({line.substr(start, i - start), {file, line_no, int(start) + 1}});
    }
    if (!toks.empty()) statements.push_back(std::move(toks));
  }
  return statements;
}

namespace {

bool is_identifier(const std::string& s) {
  if (s.empty() || !(std::isalpha(static_cast<unsigned char>(s[0])) || s[0] == '_')) return false;
  for (char c : s)
    if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
  return true;
}

SourcePos end_of(const Token& t) {
  SourcePos p = t.pos;
  p.column += int(t.text.size());
  return p;
}

// Reads one statement's tokens left to right with located errors.
class Statement {
 public:
  explicit Statement(const std::vector<Token>& toks) : toks_(toks) {}

  const Token& keyword() const { return toks_[0]; }
  bool done() const { return next_ >= toks_.size(); }

  const Token& take(const std::string& expected) {
    if (done()) throw ParseError(end_of(toks_.back()), "expected " + expected + ", found end of line");
    return toks_[next_++];
  }
  std::string identifier(const std::string& what) {
    const Token& t = take(what);
    if (!is_identifier(t.text))
      throw ParseError(t.pos, "expected " + what + " (a name of letters, digits and _), found '" + t.text + "'");
    return t.text;
  }
  void literal(const std::string& word) {
    const Token& t = take("'" + word + "'");
    if (t.text != word) throw ParseError(t.pos, "expected '" + word + "', found '" + t.text + "'");
  }
  int integer(const std::string& what) {
    const Token& t = take(what);
    return to_int(t, what);
  }
  // key=value pairs until the end of the statement.
  std::map<std::string, Token> pairs(const std::set<std::string>& allowed) {
    std::map<std::string, Token> out;
    while (!done()) {
      const Token& t = toks_[next_++];
      size_t eq = t.text.find('=');
      if (eq == std::string::npos || eq == 0 || eq + 1 == t.text.size())
        throw ParseError(t.pos, "expected key=value, found '" + t.text + "'");
      std::string key = t.text.substr(0, eq);
      if (!allowed.count(key)) {
        std::string list;
        for (const auto& a : allowed) list += (list.empty() ? "" : ", ") + a;
        throw ParseError(t.pos, "unknown key '" + key + "' (expected one of " + list + ")");
      }
      if (out.count(key)) throw ParseError(t.pos, "key '" + key + "' given twice");
      Token value{t.text.substr(eq + 1), t.pos};
      value.pos.column += int(eq) + 1;
      out.emplace(key, value);
    }
    return out;
  }
  std::vector<Token> rest() {
    std::vector<Token> r(toks_.begin() + next_, toks_.end());
    next_ = toks_.size();
    return r;
  }
  void end() {
    if (!done()) throw ParseError(toks_[next_].pos, "expected end of line, found '" + toks_[next_].text + "'");
  }

  static int to_int(const Token& t, const std::string& what) {
    char* e = nullptr;
    long v = std::strtol(t.text.c_str(), &e, 10);
    if (t.text.empty() || *e != '\0' || v < -100000 || v > 100000)
      throw ParseError(t.pos, "expected " + what + " (an integer), found '" + t.text + "'");
    return int(v);
  }
  static double to_um(const Token& t, const std::string& what) {
    char* e = nullptr;
    std::string s = t.text;
    if (s.size() > 1 && s.back() == 'u') s.pop_back();  // "0.5u" as in SPICE
    double v = std::strtod(s.c_str(), &e);
    if (s.empty() || *e != '\0' || !(v > 0) || v > 1000)
      throw ParseError(t.pos, "expected " + what + " (a positive size in um), found '" + t.text + "'");
    return v;
  }

 private:
  const std::vector<Token>& toks_;
  size_t next_ = 1;
};

const Token& require(const std::map<std::string, Token>& kv, const std::string& key, const Token& kw) {
  auto it = kv.find(key);
  if (it == kv.end()) throw ParseError(kw.pos, kw.text + " needs " + key + "=...");
  return it->second;
}

std::string net_value(const Token& t, const std::string& what) {
  if (!is_identifier(t.text))
    throw ParseError(t.pos, "expected a net name for " + what + ", found '" + t.text + "'");
  return t.text;
}

// head=above (the default) or head=below: where a device's gate contacts go.
bool head_below(const std::map<std::string, Token>& kv) {
  auto it = kv.find("head");
  if (it == kv.end()) return false;
  if (it->second.text != "above" && it->second.text != "below")
    throw ParseError(it->second.pos, "expected head=above or head=below, found '" + it->second.text + "'");
  return it->second.text == "below";
}

// contacts=on (the default: on grid rows) or contacts=between (half a pitch up).
bool contacts_between(const std::map<std::string, Token>& kv) {
  auto it = kv.find("contacts");
  if (it == kv.end()) return false;
  if (it->second.text != "on" && it->second.text != "between")
    throw ParseError(it->second.pos, "expected contacts=on or contacts=between, found '" + it->second.text + "'");
  return it->second.text == "between";
}

MosType mos_type(const Token& t) {
  if (t.text == "sg13_lv_nmos") return MosType::LvNmos;
  if (t.text == "sg13_lv_pmos") return MosType::LvPmos;
  if (t.text == "sg13_hv_nmos") return MosType::HvNmos;
  if (t.text == "sg13_hv_pmos") return MosType::HvPmos;
  throw ParseError(t.pos, "expected a device type (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, "
                          "sg13_hv_pmos), found '" + t.text + "'");
}

}  // namespace

SymbolicCell parse(const std::string& text, const std::string& file) {
  SymbolicCell cell;
  std::set<std::string> object_names;  // devices, taps and wells share one namespace
  std::map<std::string, SourcePos> first_use;  // net -> first reference, for "undeclared"
  auto use_net = [&](const std::string& n, const SourcePos& p) { first_use.emplace(n, p); };
  auto new_object = [&](const std::string& n, const Token& at) {
    if (!object_names.insert(n).second) throw ParseError(at.pos, "name '" + n + "' is already used");
  };

  auto statements = tokenize(text, file);
  if (statements.empty()) throw ParseError({file, 1, 1}, "empty source: expected 'cell NAME'");
  for (const auto& toks : statements) {
    Statement st(toks);
    const Token& kw = st.keyword();
    if (cell.name.empty() && kw.text != "cell")
      throw ParseError(kw.pos, "expected 'cell NAME' as the first statement, found '" + kw.text + "'");

    if (kw.text == "cell") {
      if (!cell.name.empty()) throw ParseError(kw.pos, "a second 'cell' statement (one cell per file)");
      cell.name = st.identifier("a cell name");
      st.end();
    } else if (kw.text == "template") {
      if (!cell.template_name.empty()) throw ParseError(kw.pos, "a second 'template' statement");
      cell.template_pos = kw.pos;
      cell.template_name = st.identifier("a template name");
      st.end();
    } else if (kw.text == "net") {
      NetDecl n;
      n.pos = kw.pos;
      n.name = st.identifier("a net name");
      if (!st.done()) {
        const Token& k = st.take("net kind");
        if (k.text == "signal") n.kind = NetKind::Signal;
        else if (k.text == "power") n.kind = NetKind::Power;
        else if (k.text == "ground") n.kind = NetKind::Ground;
        else throw ParseError(k.pos, "expected signal, power or ground, found '" + k.text + "'");
      }
      st.end();
      if (cell.find_net(n.name)) throw ParseError(kw.pos, "net '" + n.name + "' declared twice");
      cell.nets.push_back(n);
    } else if (kw.text == "device") {
      DeviceDecl d;
      d.pos = kw.pos;
      d.name = st.identifier("a device name");
      new_object(d.name, kw);
      d.type = mos_type(st.take("a device type"));
      const Token& where = st.take("'at COL ROW' or 'in CHAIN'");
      const ChainDecl* chain = nullptr;
      if (where.text == "in") {
        std::string cname = st.identifier("a chain name");
        for (const auto& c : cell.chains)
          if (c.name == cname) chain = &c;
        if (!chain) throw ParseError(where.pos, "no chain '" + cname + "' declared before this device");
        if (chain->type != d.type)
          throw ParseError(where.pos, d.name + " is " + to_string(d.type) + " but chain " + cname + " is " +
                                          to_string(chain->type));
        d.chain = cname;
        d.col = chain->col;
        d.row = chain->row;
        d.w_um = chain->w_um;
        d.l_um = chain->l_um;
        d.bulk = chain->bulk;
        d.head_below = chain->head_below;
      } else if (where.text == "at") {
        d.col = st.integer("a column");
        d.row = st.integer("a row");
      } else {
        throw ParseError(where.pos, "expected 'at' or 'in', found '" + where.text + "'");
      }
      if (chain) {
        auto kv = st.pairs({"nf", "d", "g", "s"});
        if (kv.count("nf")) {
          d.fingers = Statement::to_int(kv.at("nf"), "nf");
          if (d.fingers < 1 || d.fingers > 64) throw ParseError(kv.at("nf").pos, "nf must be between 1 and 64");
        }
        d.drain = net_value(require(kv, "d", kw), "d");
        d.gate = net_value(require(kv, "g", kw), "g");
        d.source = net_value(require(kv, "s", kw), "s");
        for (const char* k : {"d", "g", "s"}) use_net(kv.at(k).text, kv.at(k).pos);
        cell.devices.push_back(d);
        continue;
      }
      auto kv = st.pairs({"w", "l", "nf", "d", "g", "s", "b", "order", "head", "contacts"});
      d.head_below = head_below(kv);
      d.contacts_between = contacts_between(kv);
      d.w_um = Statement::to_um(require(kv, "w", kw), "w");
      d.l_um = Statement::to_um(require(kv, "l", kw), "l");
      if (kv.count("nf")) {
        d.fingers = Statement::to_int(kv.at("nf"), "nf");
        if (d.fingers < 1 || d.fingers > 64)
          throw ParseError(kv.at("nf").pos, "nf must be between 1 and 64");
      }
      if (kv.count("order")) {
        const Token& o = kv.at("order");
        if (o.text == "sd") d.source_first = true;
        else if (o.text == "ds") d.source_first = false;
        else throw ParseError(o.pos, "expected order=sd or order=ds, found '" + o.text + "'");
      }
      d.drain = net_value(require(kv, "d", kw), "d");
      d.gate = net_value(require(kv, "g", kw), "g");
      d.source = net_value(require(kv, "s", kw), "s");
      d.bulk = net_value(require(kv, "b", kw), "b");
      for (const char* k : {"d", "g", "s", "b"}) use_net(kv.at(k).text, kv.at(k).pos);
      cell.devices.push_back(d);
    } else if (kw.text == "chain") {
      ChainDecl c;
      c.pos = kw.pos;
      c.name = st.identifier("a chain name");
      new_object(c.name, kw);
      c.type = mos_type(st.take("a device type"));
      st.literal("at");
      c.col = st.integer("a column");
      c.row = st.integer("a row");
      auto kv = st.pairs({"w", "l", "b", "head"});
      c.w_um = Statement::to_um(require(kv, "w", kw), "w");
      c.l_um = Statement::to_um(require(kv, "l", kw), "l");
      c.bulk = net_value(require(kv, "b", kw), "b");
      use_net(c.bulk, kv.at("b").pos);
      c.head_below = head_below(kv);
      cell.chains.push_back(c);
    } else if (kw.text == "tap") {
      TapDecl t;
      t.pos = kw.pos;
      t.name = st.identifier("a tap name");
      new_object(t.name, kw);
      const Token& k = st.take("ptap or ntap");
      if (k.text == "ptap") t.kind = TapKind::Ptap;
      else if (k.text == "ntap") t.kind = TapKind::Ntap;
      else throw ParseError(k.pos, "expected ptap or ntap, found '" + k.text + "'");
      st.literal("at");
      t.col = st.integer("a column");
      t.row = st.integer("a row");
      auto kv = st.pairs({"contacts", "net", "span"});
      if (kv.count("span")) {
        if (kv.at("span").text != "full")
          throw ParseError(kv.at("span").pos, "expected span=full, found '" + kv.at("span").text + "'");
        t.full_span = true;
      }
      t.net = net_value(require(kv, "net", kw), "net");
      use_net(t.net, kv.at("net").pos);
      if (kv.count("contacts")) {
        t.contacts = Statement::to_int(kv.at("contacts"), "contacts");
        if (t.contacts < 1 || t.contacts > 1000)
          throw ParseError(kv.at("contacts").pos, "contacts must be between 1 and 1000");
      }
      cell.taps.push_back(t);
    } else if (kw.text == "well") {
      WellDecl w;
      w.pos = kw.pos;
      w.name = st.identifier("a well name");
      new_object(w.name, kw);
      st.literal("nwell");
      const Token& nt = st.take("net=NET");
      if (nt.text.rfind("net=", 0) != 0) throw ParseError(nt.pos, "expected net=NET, found '" + nt.text + "'");
      w.net = net_value(Token{nt.text.substr(4), nt.pos}, "the well");
      use_net(w.net, nt.pos);
      st.literal("cover");
      for (const Token& t : st.rest()) {
        if (t.text.rfind("band=", 0) == 0) {
          w.band = t.text.substr(5);
          if (w.band != "full" && w.band != "left" && w.band != "right" && w.band != "none")
            throw ParseError(t.pos, "expected band=full, left, right or none, found '" + t.text + "'");
          continue;
        }
        if (!is_identifier(t.text)) throw ParseError(t.pos, "expected a device or tap name, found '" + t.text + "'");
        w.cover.push_back(t.text);
      }
      if (w.cover.empty()) throw ParseError(end_of(toks.back()), "expected the devices and taps the well covers");
      cell.wells.push_back(w);
    } else if (kw.text == "size") {
      if (cell.size.sites) throw ParseError(kw.pos, "a second 'size' statement");
      auto kv = st.pairs({"sites", "rows", "bottom"});
      cell.size.pos = kw.pos;
      cell.size.sites = Statement::to_int(require(kv, "sites", kw), "sites");
      cell.size.rows = Statement::to_int(require(kv, "rows", kw), "rows");
      cell.size.bottom = net_value(require(kv, "bottom", kw), "bottom");
      if (cell.size.sites < 1 || cell.size.sites > 1000) throw ParseError(kv.at("sites").pos, "sites must be 1 to 1000");
      if (cell.size.rows < 1) throw ParseError(kv.at("rows").pos, "rows must be at least 1");
      use_net(cell.size.bottom, kv.at("bottom").pos);
    } else if (kw.text == "thick_oxide") {
      ThickOxideDecl t;
      t.pos = kw.pos;
      st.literal("cover");
      for (const Token& c : st.rest()) {
        if (!is_identifier(c.text)) throw ParseError(c.pos, "expected a device or tap name, found '" + c.text + "'");
        t.cover.push_back(c.text);
      }
      if (t.cover.empty()) throw ParseError(end_of(toks.back()), "expected the devices and taps under the thick oxide");
      cell.thick_oxide.push_back(t);
    } else if (kw.text == "pin") {
      PinDecl p;
      p.pos = kw.pos;
      p.net = st.identifier("a pin (net) name");
      auto kv = st.pairs({"track", "layer", "col", "row", "span"});
      if (kv.count("track")) {
        p.track = net_value(kv.at("track"), "track");
      } else {
        p.layer = net_value(require(kv, "layer", kw), "layer");
        p.col = Statement::to_int(require(kv, "col", kw), "col");
        p.row = Statement::to_int(require(kv, "row", kw), "row");
        if (kv.count("span")) p.span = Statement::to_int(kv.at("span"), "span");
        if (p.span < 1 || p.span > 100) throw ParseError(kv.at("span").pos, "span must be 1 to 100");
      }
      for (const PinDecl& q : cell.pins)
        if (q.net == p.net) throw ParseError(kw.pos, "pin '" + p.net + "' given twice");
      use_net(p.net, kw.pos);
      cell.pins.push_back(p);
    } else {
      throw ParseError(kw.pos, "unknown statement '" + kw.text +
                                   "' (expected cell, template, size, net, chain, device, tap, well, thick_oxide or pin)");
    }
  }

  // Meaning checks that need the whole file.
  if (cell.template_name.empty()) throw ParseError({file, 1, 1}, "no 'template NAME' statement");
  for (const auto& c : cell.chains) {
    bool used = false;
    for (const auto& d : cell.devices) used |= d.chain == c.name;
    if (!used) throw ParseError(c.pos, "chain " + c.name + " has no device ('device NAME TYPE in " + c.name + " ...')");
  }
  for (const auto& [net, pos] : first_use)
    if (!cell.find_net(net)) throw ParseError(pos, "net '" + net + "' is not declared (add 'net " + net + "')");
  for (const ThickOxideDecl& t : cell.thick_oxide)
    for (const std::string& c : t.cover) {
      bool found = false;
      for (const auto& d : cell.devices) found |= d.name == c;
      for (const auto& ch : cell.chains) found |= ch.name == c;
      for (const auto& tp : cell.taps) found |= tp.name == c;
      if (!found) throw ParseError(t.pos, "thick_oxide covers '" + c + "', which is no device or tap");
    }
  for (const WellDecl& w : cell.wells)
    for (const std::string& c : w.cover) {
      bool found = false;
      for (const auto& d : cell.devices) found |= d.name == c;
      for (const auto& ch : cell.chains) found |= ch.name == c;
      for (const auto& t : cell.taps) found |= t.name == c;
      if (!found) throw ParseError(w.pos, "well " + w.name + " covers '" + c + "', which is no device or tap");
    }
  return cell;
}

SymbolicCell parse_file(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw ParseError({path, 0, 0}, "cannot open file");
  std::ostringstream s;
  s << in.rdbuf();
  return parse(s.str(), path);
}

}  // namespace apstep::symbolic
