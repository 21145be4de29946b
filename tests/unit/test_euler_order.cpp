// devices/euler_order: trails through the transistor graph (LEMON).
// Each case checks the properties a strip needs (every gate once, neighbours
// share a diffusion, the fewest strips), not one particular order.
#include <map>
#include <set>

#include "check.h"
#include "devices/euler_order.h"

using apstep::devices::ChainGate;
using apstep::devices::euler_trails;
using apstep::devices::PlacedGate;

namespace {

// Every gate exactly once, each placed on its own two nets, neighbours sharing.
bool valid(const std::vector<ChainGate>& in, const std::vector<std::vector<PlacedGate>>& trails) {
  std::multiset<std::string> want, got;
  std::map<std::string, std::pair<std::string, std::string>> nets;
  for (const auto& c : in) want.insert(c.device), nets[c.device] = {c.a, c.b};
  for (const auto& t : trails) {
    if (t.empty()) return false;
    for (size_t i = 0; i < t.size(); ++i) {
      got.insert(t[i].device);
      auto [a, b] = nets[t[i].device];
      if (!((t[i].left == a && t[i].right == b) || (t[i].left == b && t[i].right == a))) return false;
      if (i + 1 < t.size() && t[i].right != t[i + 1].left) return false;
    }
  }
  return want == got;
}

}  // namespace

int main() {
  // (1) a series pull-up, IOVDD - MPI - XI - MPO - X: one strip, XI shared.
  std::vector<ChainGate> series{{"MPO", "XB", "X", "XI"}, {"MPI", "ISO", "XI", "IOVDD"}};
  auto t = euler_trails(series);
  CHECK(valid(series, t));
  CHECK_EQ(t.size(), size_t(1));
  CHECK(t[0][0].right == "XI");

  // (2) an inverter pair sharing a source and a third device on that source:
  // IOVDD has degree 3, three odd ends -> four odd vertices -> two strips.
  std::vector<ChainGate> three{{"MP1", "Y", "XB", "IOVDD"}, {"MP2", "XB", "Y", "IOVDD"}, {"MPO", "XB", "X", "IOVDD"}};
  t = euler_trails(three);
  CHECK(valid(three, t));
  CHECK_EQ(t.size(), size_t(2));

  // (3) a two-finger device is two parallel edges: one strip d s d or s d s.
  std::vector<ChainGate> fingers{{"MN", "A", "X", "VSS"}, {"MN", "A", "X", "VSS"}};
  t = euler_trails(fingers);
  CHECK(valid(fingers, t));
  CHECK_EQ(t.size(), size_t(1));
  CHECK_EQ(t[0].size(), size_t(2));

  // (4) two devices that share nothing: two strips, never joined.
  std::vector<ChainGate> apart{{"M1", "A", "P", "Q"}, {"M2", "B", "R", "S"}};
  t = euler_trails(apart);
  CHECK(valid(apart, t));
  CHECK_EQ(t.size(), size_t(2));

  // (5) a ring (every degree even) still gives one strip that uses each gate once.
  std::vector<ChainGate> ring{{"M1", "G1", "N1", "N2"}, {"M2", "G2", "N2", "N3"}, {"M3", "G3", "N3", "N1"}};
  t = euler_trails(ring);
  CHECK(valid(ring, t));
  CHECK_EQ(t.size(), size_t(1));

  // (6) deterministic: the same input, the same order.
  auto again = euler_trails(three);
  auto first = euler_trails(three);
  bool same = again.size() == first.size();
  for (size_t i = 0; same && i < first.size(); ++i) {
    same = first[i].size() == again[i].size();
    for (size_t j = 0; same && j < first[i].size(); ++j) same = first[i][j].device == again[i][j].device;
  }
  CHECK(same);

  // (7) the checker itself rejects a broken order (neighbours not sharing).
  CHECK(!valid(series, {{{"MPO", "XB", "X", "XI"}, {"MPI", "ISO", "IOVDD", "XI"}}}));
  CHECK(!valid(series, {{{"MPO", "XB", "X", "XI"}}}));  // a gate missing
  return apstep_test::finish("test_euler_order");
}
