# --- GDS writer round trip (gds_writer.cpp vs KLayout's reader) -------------
# gds_roundtrip_writer writes a small hierarchical layout plus a JSON list of
# what it should contain; gds_roundtrip.py reads the GDS with klayout.db and
# compares. The .mutated case shifts one expected rect by 5 nm and passes only
# if the comparator reports that mismatch (a crash still fails it).
add_executable(gds_roundtrip_writer ${CMAKE_SOURCE_DIR}/tests/unit/gds_roundtrip_writer.cpp)
target_link_libraries(gds_roundtrip_writer apstep_core)
target_include_directories(gds_roundtrip_writer PRIVATE ${CMAKE_SOURCE_DIR}/tests/unit)
set(GDS_RT_DIR ${CMAKE_BINARY_DIR}/integration/gds_roundtrip)
file(MAKE_DIRECTORY ${GDS_RT_DIR})
add_test(NAME integration.gds_roundtrip.write
  COMMAND gds_roundtrip_writer ${GDS_RT_DIR}/roundtrip.gds ${GDS_RT_DIR}/expected.json)
set_tests_properties(integration.gds_roundtrip.write PROPERTIES
  FIXTURES_SETUP gds_roundtrip_files)
add_test(NAME integration.gds_roundtrip.compare
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/gds_roundtrip.py
          ${GDS_RT_DIR}/roundtrip.gds ${GDS_RT_DIR}/expected.json)
add_test(NAME integration.gds_roundtrip.mutated
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/gds_roundtrip.py
          ${GDS_RT_DIR}/roundtrip.gds ${GDS_RT_DIR}/expected.json --mutate --expect-mismatch)
set_tests_properties(integration.gds_roundtrip.compare integration.gds_roundtrip.mutated
  PROPERTIES FIXTURES_REQUIRED gds_roundtrip_files)
# --- end GDS writer round trip ----------------------------------------------

# --- Lab reference slices: build from source, kit DRC (cell and 4-slice array), kit LVS
file(GLOB LAB_SOURCES CONFIGURE_DEPENDS ${CMAKE_SOURCE_DIR}/labs/*/*.symlay)
foreach(src ${LAB_SOURCES})
  get_filename_component(cell ${src} NAME_WE)
  add_test(NAME integration.lab.${cell}
    COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/check_cell.py
            --source ${src} --builder $<TARGET_FILE:apstep-build>
            --out ${CMAKE_BINARY_DIR}/integration/lab/${cell})
  set_tests_properties(integration.lab.${cell} PROPERTIES TIMEOUT 900)
endforeach()
add_test(NAME integration.lab_row
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/check_row.py
          --builder $<TARGET_FILE:apstep-build> --out ${CMAKE_BINARY_DIR}/integration/lab_row)
set_tests_properties(integration.lab_row PROPERTIES TIMEOUT 900)
# --- end lab reference slices

# --- Damaged copies of the lab 1 reference fail the kit's DRC or LVS
add_test(NAME integration.damage.lab1
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_damage_lab1.py
          --builder $<TARGET_FILE:apstep-build> --out ${CMAKE_BINARY_DIR}/integration/damage_lab1)
set_tests_properties(integration.damage.lab1 PROPERTIES TIMEOUT 1200)

# --- Kit DRC/LVS drivers on the kit's own LevelUp (exit codes, parsing, damage scripts)
add_test(NAME integration.check_glue
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_check_glue.py)
set_tests_properties(integration.check_glue PROPERTIES TIMEOUT 1200)

# --- The auto-grader (its own file, when present)
include(${CMAKE_SOURCE_DIR}/tests/integration/grader.cmake OPTIONAL)

# --- Library views (their own file, when present)
include(${CMAKE_SOURCE_DIR}/tests/integration/views.cmake OPTIONAL)

# --- Graders of labs 2-5 (their own file, when present)
include(${CMAKE_SOURCE_DIR}/tests/integration/grader_labs.cmake OPTIONAL)

# --- The README's two commands and their dependency step (its own file, when present)
include(${CMAKE_SOURCE_DIR}/tests/integration/make.cmake OPTIONAL)

# --- Feedback a student can act on (its own file, when present)
include(${CMAKE_SOURCE_DIR}/tests/integration/grader_feedback.cmake OPTIONAL)
include(${CMAKE_SOURCE_DIR}/tests/integration/grader_course.cmake OPTIONAL)
include(${CMAKE_SOURCE_DIR}/tests/integration/kpex.cmake OPTIONAL)

# --- Library row cells: build, kit DRC alone and among kit cells, kit LVS; a
# cell drawn off its outline must fail the abutment DRC.
file(GLOB ROW_CELL_SOURCES CONFIGURE_DEPENDS ${CMAKE_SOURCE_DIR}/cells/*/*.symlay)
foreach(src ${ROW_CELL_SOURCES})
  get_filename_component(cell ${src} NAME_WE)
  add_test(NAME integration.rowcell.${cell}
    COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/check_row_cell.py
            --source ${src} --builder $<TARGET_FILE:apstep-build>
            --out ${CMAKE_BINARY_DIR}/integration/rowcell/${cell})
  set_tests_properties(integration.rowcell.${cell} PROPERTIES TIMEOUT 900)
endforeach()
add_test(NAME integration.rowcell.damage_shift
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/check_row_cell.py
          --source ${CMAKE_SOURCE_DIR}/cells/apstep_lsdn_1/apstep_lsdn_1.symlay --damage-shift
          --builder $<TARGET_FILE:apstep-build> --out ${CMAKE_BINARY_DIR}/integration/rowcell/damage_shift)
set_tests_properties(integration.rowcell.damage_shift PROPERTIES TIMEOUT 900)
include(${CMAKE_SOURCE_DIR}/tests/integration/rowcell_benches.cmake OPTIONAL)
include(${CMAKE_SOURCE_DIR}/tests/integration/widerange.cmake OPTIONAL)
add_test(NAME integration.rowcell.damage
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_damage_rowcell.py
          --source ${CMAKE_SOURCE_DIR}/cells/apstep_lsup_1/apstep_lsup_1.symlay --swap MN1,MN2
          --builder $<TARGET_FILE:apstep-build> --out ${CMAKE_BINARY_DIR}/integration/rowcell/damage)
set_tests_properties(integration.rowcell.damage PROPERTIES TIMEOUT 900)

# --- The one description of the kit (flow/kit.py reads what apstep-build --kit-json writes)
add_test(NAME integration.kit_description
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_kit_description.py)
set_tests_properties(integration.kit_description PROPERTIES
  ENVIRONMENT "APSTEP_BUILDER=$<TARGET_FILE:apstep-build>")

# --- The layers of the Python: imports go down, no cycle; the kit's numbers in one module (its own file)
include(${CMAKE_SOURCE_DIR}/tests/integration/layers.cmake OPTIONAL)

# --- VDDL sweep and Monte Carlo (issue 10; its own file, when present)
include(${CMAKE_SOURCE_DIR}/tests/integration/studies.cmake OPTIONAL)

# --- Lab 7: STSCL buffer and delay cell (its own file)
include(${CMAKE_SOURCE_DIR}/tests/integration/stscl.cmake OPTIONAL)

# --- Issue 23: HBT current-mode cells (its own file)
include(${CMAKE_SOURCE_DIR}/tests/integration/hbt.cmake OPTIONAL)

# --- Lab 6 pad-ring segment (its own file)
include(${CMAKE_SOURCE_DIR}/tests/integration/pad_segment.cmake OPTIONAL)

# --- flow/ faults: coded exceptions (flow/errors.py), never SystemExit
add_test(NAME integration.flow_errors
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_flow_errors.py)
# The fair bench (ls_bench driver): counts what a cell takes from its driver, which the ideal
# bench hides (a damaged copy with 5 kOhm from A to VSS). About 3 s.
add_test(NAME integration.fair_bench
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_fair_bench.py
          --out ${CMAKE_BINARY_DIR}/integration/fair_bench)

# --- The apstep_edge block: ORFS with every row cell, kit DRC/LVS, damaged copies (its own file)
include(${CMAKE_SOURCE_DIR}/tests/integration/block.cmake OPTIONAL)

# The main job's table (flow/summary.py) on report files made by the test: a DRC that did
# not run (KLayout crashed), a missing report, an LVS mismatch each fail the cell in words.
add_test(NAME integration.summary
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_summary.py)
set_tests_properties(integration.summary PROPERTIES TIMEOUT 60)

# The one runner of the kit's DRC and LVS on a stand-in kit (tests/cases/fake_kit), through
# make's own DRC rule: a crash is run again and said, one that persists leaves no JSON and
# names its cause and log, the next make runs it again; hangs; LVS (about 10 s, no kit run).
add_test(NAME integration.kit_runner
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_kit_runner.py)
set_tests_properties(integration.kit_runner PROPERTIES TIMEOUT 300)

# The one list of stated targets (flow/targets.py: reports/targets/*.json -> reports/targets.md,
# malformed files named), the run's closing summary (flow/ci_summary.py: ten longest tests,
# skips fail, rows not met after the count), and `make release` refusing while a row is not
# met (flow/release.py on a temporary clone; no tag in the repository). About 3 s.
add_test(NAME integration.targets
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_targets.py)
add_test(NAME integration.release
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_release.py)
set_tests_properties(integration.targets integration.release PROPERTIES TIMEOUT 120)

# The kit DRC's result cache (flow/klayout/drc.py): a hit gives the first run's report, a
# layout one shape apart misses, APSTEP_DRC_CACHE=off runs the kit (three kit runs).
add_test(NAME integration.drc_cache
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_drc_cache.py)
set_tests_properties(integration.drc_cache PROPERTIES TIMEOUT 600)

# --- Scheduling data for ctest (COST of the long tests; its own file)
include(${CMAKE_SOURCE_DIR}/tests/integration/costs.cmake OPTIONAL)
