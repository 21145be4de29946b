// Minimal assertion helpers for the unit tests (no test framework is packaged
// on the target machines). A failed CHECK prints file:line and the expression
// and makes the test binary exit non-zero; ctest counts the binaries.
#pragma once
#include <cstdlib>
#include <iostream>
#include <string>

namespace apstep_test {
inline int& failures() { static int n = 0; return n; }
inline int finish(const char* name) {
  if (failures()) {
    std::cerr << name << ": " << failures() << " check(s) failed\n";
    return 1;
  }
  std::cout << name << ": all checks passed\n";
  return 0;
}
}  // namespace apstep_test

#define CHECK(expr)                                                              \
  do {                                                                           \
    if (!(expr)) {                                                               \
      ++apstep_test::failures();                                                 \
      std::cerr << __FILE__ << ":" << __LINE__ << ": CHECK failed: " #expr "\n"; \
    }                                                                            \
  } while (0)

#define CHECK_EQ(a, b)                                                          \
  do {                                                                          \
    auto _va = (a);                                                             \
    auto _vb = (b);                                                             \
    if (!(_va == _vb)) {                                                        \
      ++apstep_test::failures();                                                \
      std::cerr << __FILE__ << ":" << __LINE__ << ": CHECK_EQ failed: " #a " = " \
                << _va << ", " #b " = " << _vb << "\n";                         \
    }                                                                           \
  } while (0)

#define CHECK_THROWS(stmt)                                                          \
  do {                                                                              \
    bool _thrown = false;                                                           \
    try { stmt; } catch (...) { _thrown = true; }                                   \
    if (!_thrown) {                                                                 \
      ++apstep_test::failures();                                                    \
      std::cerr << __FILE__ << ":" << __LINE__ << ": expected exception: " #stmt "\n"; \
    }                                                                               \
  } while (0)
