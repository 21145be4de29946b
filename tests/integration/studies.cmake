# --- Issue 10: the VDDL sweep and the Monte Carlo spread (measure/studies.py) ------
# Included by tests/integration/tests.cmake. One row cell (apstep_lsup_1) and few runs here;
# the full studies are `make sweep` and `make montecarlo` (mk/studies.mk); the time of 200
# Monte Carlo runs is a benchmark (`make bench-montecarlo`), not a test.
#   studies.vddl_edge  the tt sweep's minimum working VDD is the edge (works there, fails one
#                      step below, re-simulated); a copy with the latch pull-downs at half
#                      width has a higher minimum. About 15 s on 2 cores.
#   studies.mc         the deck loads the kit's mos_tt_stat with mismatch; fixed seeds
#                      regenerate, other seeds differ; failed runs are counted. About 5 s.
#   studies.grade      apstep grade LAB FILE --study vddl --study mc on lab 1's reference.
#                      About 1 min on 2 cores with the reference and kit cached.
add_test(NAME integration.studies.vddl_edge
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_studies.py --what edge
          --builder $<TARGET_FILE:apstep-build> --out ${CMAKE_BINARY_DIR}/integration/studies -j 2)
add_test(NAME integration.studies.mc
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_studies.py --what mc
          --builder $<TARGET_FILE:apstep-build> --out ${CMAKE_BINARY_DIR}/integration/studies -j 2)
add_test(NAME integration.studies.grade
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_studies_grade.py
          --out ${CMAKE_BINARY_DIR}/integration/studies_grade --mc-runs 3)
set_tests_properties(integration.studies.vddl_edge integration.studies.mc PROPERTIES TIMEOUT 600 PROCESSORS 2)
set_tests_properties(integration.studies.grade PROPERTIES TIMEOUT 900 PROCESSORS 2)
# --- end studies ----------------------------------------------------------------------
