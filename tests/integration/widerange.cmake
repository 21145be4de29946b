# --- Wide-range row cells (issue 20): A in a VDDL domain -> X in VDD --------------------
# Included by tests/integration/tests.cmake. The cells are every cells/*/ with a VDDL pin
# (flow/spice/rowcells.py, shift 'wide'); the study itself (candidates, the full VDDL x
# corner grid, 500 Monte Carlo runs) is `make widerange-study`, not a test.
#   widerange.cells   each wide cell, extracted: switches at VDDL 0.40 V in the six corners
#                     (tt/ss/ff of the kit's 1.2 V and 1.5 V families) and at VDDL 1.32 V at
#                     ss 1.08 V and ff 1.65 V; the power-sequencing verdicts (tt/ss/ff,
#                     A = 0 and A = VDDL); a copy with MN2 a quarter as wide must fail the
#                     switching check. About 25 s of CPU a cell.
#   widerange.damage  apstep_lswr_1's damaged copies (M1 cut, gate contact removed, MN2 and
#                     MNO gates swapped) caught by the kit's DRC / LVS. About 75 s of CPU.
add_test(NAME integration.widerange.cells
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_widerange.py
          --builder $<TARGET_FILE:apstep-build> --out ${CMAKE_BINARY_DIR}/integration/widerange -j 2)
set_tests_properties(integration.widerange.cells PROPERTIES TIMEOUT 900 PROCESSORS 2)
add_test(NAME integration.widerange.damage
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_damage_rowcell.py
          --source ${CMAKE_SOURCE_DIR}/cells/apstep_lswr_1/apstep_lswr_1.symlay --swap MN2,MNO
          --builder $<TARGET_FILE:apstep-build> --out ${CMAKE_BINARY_DIR}/integration/widerange_damage)
set_tests_properties(integration.widerange.damage PROPERTIES TIMEOUT 900)
# --- end wide-range row cells -----------------------------------------------------------
