# --- The apstep_edge block (issue 9): ORFS on ihp-sg13g2 from Verilog to merged GDS with
# every apstep row cell; kit DRC and LVS (deep) of the merged GDS, OpenROAD's supply check,
# OpenSTA at tt and ss; damaged copies caught by LVS (an up shifter's IOVDD or a wide-range
# shifter's VDDL on VDD, A and X swapped) and by the supply check (a missing VDDL drop, on a
# copy of the routed database: no ORFS run); the README's recipe is what the block uses.
set(BLOCK_TEST_DIR ${CMAKE_BINARY_DIR}/integration/block)
add_test(NAME integration.block.flow
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_block.py flow
          --root ${CMAKE_SOURCE_DIR} --build ${BLOCK_TEST_DIR})
set_tests_properties(integration.block.flow PROPERTIES TIMEOUT 3000 FIXTURES_SETUP block_built
  PROCESSORS 2)
add_test(NAME integration.block.checks
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_block.py checks
          --root ${CMAKE_SOURCE_DIR} --build ${BLOCK_TEST_DIR})
set_tests_properties(integration.block.checks PROPERTIES TIMEOUT 1800
  FIXTURES_REQUIRED block_built FIXTURES_SETUP block_checked)
add_test(NAME integration.block.recipe
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_block.py recipe
          --root ${CMAKE_SOURCE_DIR} --build ${BLOCK_TEST_DIR})
set_tests_properties(integration.block.recipe PROPERTIES TIMEOUT 60 FIXTURES_REQUIRED block_built)
# block_check.py's verdict on faked STA results: a negative setup or hold slack fails, naming
# the path and the level shifter on it (no OpenROAD run, about 1 s)
add_test(NAME integration.block.verdict
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_block_verdict.py)
set_tests_properties(integration.block.verdict PROPERTIES TIMEOUT 60)
# flow/openroad/apstep.mk composes with a design's own hooks, PDN_TCL and FILL_CELLS (make
# reads small config.mk files; no ORFS run, about 1 s)
add_test(NAME integration.block.apstep_mk
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_apstep_mk.py)
set_tests_properties(integration.block.apstep_mk PROPERTIES TIMEOUT 60)
foreach(fault iovdd vddl swap vddl_drop)
  add_test(NAME integration.block.damage_${fault}
    COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_block_damage.py
            --check-dir ${BLOCK_TEST_DIR}/check --fault ${fault} --out ${BLOCK_TEST_DIR}/damage_${fault})
  set_tests_properties(integration.block.damage_${fault} PROPERTIES TIMEOUT 900
    FIXTURES_REQUIRED block_checked)
endforeach()
# apstep_supplies.txt's stripes cross every apstep cell's IOVDD / VDDL bar in every row the
# flow can put it on, supplies 0.50 um apart; damaged data caught (LEF and data only, < 1 s)
add_test(NAME integration.block.supplies
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_supplies.py)
set_tests_properties(integration.block.supplies PROPERTIES TIMEOUT 60)
# ... and the flow's PRE_GLOBAL_ROUTE_TCL on the built block's pre-route database with one
# wide-range shifter flipped into an odd row (MX): its VDDL drop and check_power_grid; with the
# MX stripes removed the hook stops (two OpenROAD runs, about 2 s)
add_test(NAME integration.block.supplies_mx
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_supplies.py
          --results ${BLOCK_TEST_DIR}/flow/results/ihp-sg13g2/apstep_edge/base --out ${BLOCK_TEST_DIR}/supplies_mx)
set_tests_properties(integration.block.supplies_mx PROPERTIES TIMEOUT 120 FIXTURES_REQUIRED block_built)
