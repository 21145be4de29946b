# --- The README's two commands run the dependency step themselves (Makefile, .ci/deps):
# before the build, once (build/deps.stamp), a missing optional package said on the console.
# The real .ci/deps with DEPS_NO_INSTALL=1 on lists in tests/cases/make/: about 1 s.
add_test(NAME integration.make_deps
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_make_deps.py)
set_tests_properties(integration.make_deps PROPERTIES TIMEOUT 120)
# --- end two commands
