# --- Library views (issues 5, 8): LEF, Liberty, Verilog models ------------------
# Of every lab slice (labs/*/) and every standard-cell row cell (cells/*/), globbed.
# Included by tests/integration/tests.cmake. Each test prints PASS/FAIL lines and
# 'N passed, N failed'; all run on /usr/bin/python3 (klayout.db) and call the
# kit's tools (Magic, ngspice, openroad, sta, iverilog) from PATH.
# CI cost: lib re-characterizes every cell at its operating points (51 files, 113 ngspice
# runs, ~800 s CPU) and checks them (~75 s CPU): ~7.5 min on 2 free cores; the others 1-8 s each.
set(VIEWS_OUT ${CMAKE_BINARY_DIR}/integration/views)

# committed LEF == regenerated; pins on the layout's pin shapes; OpenROAD reads it
add_test(NAME integration.views.lef
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_views_lef.py
          --tool $<TARGET_FILE:apstep-views> --out ${VIEWS_OUT}/lef)
set_tests_properties(integration.views.lef PROPERTIES TIMEOUT 300)

# ngspice on the extracted layout == the Verilog model, every input vector, tt, ss and ff
file(GLOB VIEWS_LAB_SOURCES CONFIGURE_DEPENDS ${CMAKE_SOURCE_DIR}/labs/*/*.symlay ${CMAKE_SOURCE_DIR}/cells/*/*.symlay)
foreach(src ${VIEWS_LAB_SOURCES})
  get_filename_component(cell ${src} NAME_WE)
  add_test(NAME integration.views.logic.${cell}
    COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_views_logic.py
            --tool $<TARGET_FILE:apstep-views> --cell ${cell} --out ${VIEWS_OUT}/logic)
  set_tests_properties(integration.views.logic.${cell} PROPERTIES TIMEOUT 600)
endforeach()

# committed Liberty == re-characterized (every cell at its operating points, flow/corners.json); no negative
# leakage or arc energy, monotonic tables, OpenSTA alone and with the kit library, middle point within 5 %
add_test(NAME integration.views.lib
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_views_lib.py
          --tool $<TARGET_FILE:apstep-views> --out ${VIEWS_OUT}/lib -j 2)
set_tests_properties(integration.views.lib PROPERTIES TIMEOUT 1800 PROCESSORS 2)

# the corner registry (flow/corners.json) agrees with the kit's own Liberty; a damaged copy fails
add_test(NAME integration.views.corners
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_corners.py --out ${VIEWS_OUT}/corners)
set_tests_properties(integration.views.corners PROPERTIES TIMEOUT 120)

# reports/datasheets == regenerated (make datasheets), a sheet per row cell with its corners
add_test(NAME integration.views.datasheets
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_datasheets.py
          --tool $<TARGET_FILE:apstep-views> --out ${VIEWS_OUT}/datasheets)
set_tests_properties(integration.views.datasheets PROPERTIES TIMEOUT 300)

# no apstep cell equals a kit cell (XOR of Activ, GatPoly, Metal1), with controls
add_test(NAME integration.views.xor_kit
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_views_xor.py
          --tool $<TARGET_FILE:apstep-views> --out ${VIEWS_OUT}/xor)
set_tests_properties(integration.views.xor_kit PROPERTIES TIMEOUT 300)

# damaged copies (LEF pin moved, Liberty delay halved, Verilog inverted) are caught
add_test(NAME integration.views.damage
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_views_damage.py
          --tool $<TARGET_FILE:apstep-views> --out ${VIEWS_OUT}/damage)
set_tests_properties(integration.views.damage PROPERTIES TIMEOUT 600)
# the same damages on the first row cell (cells/*/, sorted)
add_test(NAME integration.views.damage_row
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_views_damage.py
          --tool $<TARGET_FILE:apstep-views> --out ${VIEWS_OUT}/damage_row --family cells)
set_tests_properties(integration.views.damage_row PROPERTIES TIMEOUT 600)
# --- end library views ------------------------------------------------------------
