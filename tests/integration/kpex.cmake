# --- The grader's second extractor, klayout-pex 2.5D (`apstep grade --extractor kpex`;
# venv build/venv-kpex made by mk/kpex.mk, which `make test` runs first). See
# tests/integration/test_kpex.py: extract (kpex vs Magic vs schematic delays on lab 1,
# about 15 s), grade (the lab 1 reference graded with kpex to full marks, 40-90 s), damage
# (kpex missing or failing: the clear error, the fallback said once; 2 s).
foreach(case extract grade damage)
  add_test(NAME integration.kpex.${case}
    COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_kpex.py ${case})
endforeach()
set_tests_properties(integration.kpex.extract integration.kpex.damage PROPERTIES TIMEOUT 300)
set_tests_properties(integration.kpex.grade PROPERTIES TIMEOUT 900)
