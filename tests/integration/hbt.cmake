# --- Issue 23: HBT current-mode cells, schematic level ---------------------------------
# Included by tests/integration/tests.cmake. No layout of these cells exists (reports/hbt.md:
# the kit withholds the npn13G2's layout rules); their layout targets are unmet rows of
# reports/targets/hbt.json, not tests.
#   hbt.schematic  both cells' xschem schematic and symbol == their CDL (damaged copies caught)
#   hbt.bench      flow/spice/cml.py at tt/ss/ff on the CDL: buffer swing 300 mV +/- 10 %, a line
#                  of four; apstep_cml2cmos rail to rail at 4/2/4 GHz, duty 50 +/- 5 %, polarity
#   hbt.damage     must fail: tail removed, a load shorted (swing), emitter 0.07 x 1.0 um (refused);
#                  cml2cmos output PMOS removed, threshold moved, inputs swapped (at tt)
# (CPU time measured: 0.4 / 8.2 / 5.5 s)
foreach(case schematic bench damage)
  add_test(NAME integration.hbt.${case}
    COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_hbt.py --case ${case}
            --out ${CMAKE_BINARY_DIR}/integration/hbt)
  set_tests_properties(integration.hbt.${case} PROPERTIES TIMEOUT 300)
endforeach()
# --- end issue 23 -----------------------------------------------------------------------
