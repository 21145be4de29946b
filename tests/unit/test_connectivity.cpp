// The drawn-metal self-check finds opens, shorts and vias that land on
// nothing, and passes a correctly joined net.
#include <string>

#include "check.h"
#include "slice/connectivity_check.h"

using namespace apstep;
using namespace apstep::slice;

static const LayerKey M1{8, 0}, V1{19, 0}, M2{10, 0};

static std::vector<ConnectivityLayer> stack() {
  return {{"Metal1", M1, false}, {"Via1", V1, true}, {"Metal2", M2, false}};
}

static bool has(const std::vector<std::string>& v, const std::string& frag) {
  for (const auto& s : v)
    if (s.find(frag) != std::string::npos) return true;
  return false;
}

int main() {
  // Net A: two Metal1 pads joined through a Metal2 bridge and two vias.
  Cell c;
  c.add(M1, Rect(0, 0, 300, 300));
  c.add(M1, Rect(2000, 0, 2300, 300));
  c.add(M2, Rect(0, 0, 2300, 300));
  c.add(V1, Rect(55, 55, 245, 245));
  c.add(V1, Rect(2055, 55, 2245, 245));
  // Net B: a separate Metal1 pad.
  c.add(M1, Rect(1000, 1000, 1300, 1300));
  std::vector<NetProbe> probes = {{"A", 0, {150, 150}, "left pad"},
                                  {"A", 0, {2150, 150}, "right pad"},
                                  {"B", 0, {1150, 1150}, "B pad"}};
  CHECK(check_connectivity(c, stack(), probes).empty());

  // Open: drop one via.
  Cell open = c;
  open.rects[V1].pop_back();
  auto f = check_connectivity(open, stack(), probes);
  CHECK(has(f, "open: net A"));

  // Short: a Metal1 strap from B's pad down to A's bridge level on Metal1.
  Cell shorted = c;
  shorted.add(M1, Rect(1100, 200, 1200, 1100));
  shorted.add(M1, Rect(200, 100, 1200, 250));
  f = check_connectivity(shorted, stack(), probes);
  CHECK(has(f, "short: nets A"));

  // A via with no metal above.
  Cell dangling = c;
  dangling.add(V1, Rect(1055, 1055, 1245, 1245));
  f = check_connectivity(dangling, stack(), probes);
  CHECK(has(f, "lands on no Metal2"));

  // A probe on empty space.
  f = check_connectivity(c, stack(), {{"C", 0, {5000, 5000}, "lost pin"}});
  CHECK(has(f, "net C: lost pin"));
  return apstep_test::finish("test_connectivity");
}
