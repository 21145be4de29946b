# --- Lab 7 (issue 12): STSCL buffer and delay cell -------------------------------------
# Included by tests/integration/tests.cmake. Cells in labs/lab7_current_mode/cells/<cell>/
# (not cells/: their pins are not a level shifter's, which the row-cell benches assume).
#   stscl.rowcell.<cell>  build, kit DRC alone and among kit cells, kit LVS (check_row_cell.py)
#   (the landing check on the extracted buffer, tt/ss/ff at every tail current of the restated
#    range, the stated DC test, target 2 (half-swing drive restored by stage 5) and target 4
#    (buffer tpd per stage) are the bench stages of stscl.grader.reference, which must pass)
#   stscl.dly             targets 6-8: the delay cell's delay vs VC and swing (about 3 min on 2 cores)
#   stscl.schematics      the xschem schematics equal the CDL (damaged copies caught)
#   stscl.grading         lab 7's grading.json valid, its stages from its kind; the level-shifter
#                         collections (--kit, make reports) leave it out
#   stscl.grader.reference  `apstep grade lab7_current_mode` on the reference: every stage, full
#                         points, the reference measured and cached (the one full bench run of the
#                         grader tests, twice: submission and cached reference)
#   stscl.grader.damage   must fail, graded as a batch: load bulk on VDD and tail removed stop at
#                         LVS, the cell drawn 0.3 um off its outline stops at DRC (row abutment);
#                         the swing stage alone catches bulk on VDD; wrong top cell exits 2
#   (measured on 2 cores (taskset) of a busy 8-core machine, reference cache cold: reference
#    387 s, of which the cached reference's measurement 141 s; damage 129 s)
#   stscl.damage.bulk_vdd must fail: load bulk on VDD, caught by the swing check
#   stscl.damage.no_tail  must fail: tail removed, caught by the swing check and DC test
foreach(cell apstep_stscl_buf apstep_stscl_dly)
  add_test(NAME integration.stscl.rowcell.${cell}
    COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/check_row_cell.py
            --source ${CMAKE_SOURCE_DIR}/labs/lab7_current_mode/cells/${cell}/${cell}.symlay
            --builder $<TARGET_FILE:apstep-build> --out ${CMAKE_BINARY_DIR}/integration/stscl/${cell})
  set_tests_properties(integration.stscl.rowcell.${cell} PROPERTIES TIMEOUT 900)
endforeach()
# swing, dc, restore and delay on the reference are the swing, dc, restore and delay_power
# stages of integration.stscl.grader.reference (the same stscl.py checks, at the same corners
# and tail currents, each stage required to pass): run there once, not twice. The cases
# stay in test_stscl.py (--case swing|dc|restore|delay) for a run by hand.
foreach(case dly bulk_vdd no_tail)
  if(NOT case MATCHES "^(bulk_vdd|no_tail)$")
    set(tname integration.stscl.${case})
  else()
    set(tname integration.stscl.damage.${case})
  endif()
  add_test(NAME ${tname}
    COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_stscl.py --case ${case}
            --builder $<TARGET_FILE:apstep-build> --out ${CMAKE_BINARY_DIR}/integration/stscl/${case} -j 2)
  set_tests_properties(${tname} PROPERTIES TIMEOUT 600 PROCESSORS 2)
endforeach()
add_test(NAME integration.stscl.schematics
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_stscl_schematics.py
          --out ${CMAKE_BINARY_DIR}/integration/stscl/schematics)
add_test(NAME integration.stscl.grading
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_stscl_grading.py)
set_tests_properties(integration.stscl.schematics integration.stscl.grading PROPERTIES TIMEOUT 300)
foreach(case reference damage)
  add_test(NAME integration.stscl.grader.${case}
    COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_grader_lab7.py --case ${case}
            --builder $<TARGET_FILE:apstep-build> --out ${CMAKE_BINARY_DIR}/integration/stscl/grader_${case} -j 2)
  set_tests_properties(integration.stscl.grader.${case} PROPERTIES TIMEOUT 1500 PROCESSORS 2)
endforeach()
# the damage grades compare with the cached reference: measure it first
set_tests_properties(integration.stscl.grader.reference PROPERTIES FIXTURES_SETUP stscl_grader_ref)
set_tests_properties(integration.stscl.grader.damage PROPERTIES FIXTURES_REQUIRED stscl_grader_ref)
# --- end lab 7 --------------------------------------------------------------------------
