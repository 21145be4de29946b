# --- Row cells (issue 8): schematics and the power-sequencing bench -----------------
# Included by tests/integration/tests.cmake. Cells are the folders cells/*/ (read by
# flow/spice/rowcells.py at run time, never listed here).
#   rowcell.schematics  xschem netlists each cells/<cell>/<cell>.sch; equal to the CDL
#                       (compare_netlists.py), pins of .sch and .sym = CDL PININFO; a moved
#                       gate and a doubled width are caught. About 3 s.
#   rowcell.power_seq   IOVDD powered up from 0 V, VDD ramped 0 -> VDD -> 0 and floating, tt,
#                       ss and ff, on the extracted netlists: every up shifter keeps X at 0
#                       while VDD is off or floating and with A = 0 (each with its output
#                       moved to the other latch node fails); every cell with an isolation
#                       input holds its stated level, peak I(IOVDD) <= 1 uA (the netlist with
#                       its isolation devices undone fails). About 85 s CPU on 2 cores.
#   rowcell.drive_order the drive variants are ordered as measure/drive_sweep.py CLAIMS
#                       states (apstep_lsup_2 faster than _1 from 40 fF, _4 than _2 from
#                       80 fF, apstep_lsdn_2 than _1 from 10 fF; worse edge, extracted,
#                       tt/ss/ff); a copy of _4 with a drive-1 output stage must fail
#                       exactly that claim. About 42 s on 2 cores; the lsdn claim fails
#                       at 9 of 12 points on the sources before the lsdn redesign.
#   rowcell.stress      the device voltage check (flow/spice/stress.py) of every cell at ff:
#                       ls_bench DC + transient and power_seq, every terminal pair of every
#                       MOS against its oxide's limit; each cell's verdict as listed in
#                       reports/targets/stress.json; apstep_lsup_1 with a thin device put
#                       across IOVDD (two damaged copies) fails naming the device, pair,
#                       voltage and time. About 27 s CPU, 25 s on 2 cores.
add_test(NAME integration.rowcell.schematics
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_rowcell_schematics.py
          --out ${CMAKE_BINARY_DIR}/integration/rowcell_schematics)
set_tests_properties(integration.rowcell.schematics PROPERTIES TIMEOUT 300)
add_test(NAME integration.rowcell.power_seq
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_power_seq.py
          --builder $<TARGET_FILE:apstep-build> --out ${CMAKE_BINARY_DIR}/integration/power_seq -j 2)
set_tests_properties(integration.rowcell.power_seq PROPERTIES TIMEOUT 600 PROCESSORS 2)
add_test(NAME integration.rowcell.drive_order
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_drive_order.py
          --builder $<TARGET_FILE:apstep-build> --out ${CMAKE_BINARY_DIR}/integration/drive_order -j 2)
set_tests_properties(integration.rowcell.drive_order PROPERTIES TIMEOUT 900 PROCESSORS 2)
add_test(NAME integration.rowcell.stress
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_stress.py
          --builder $<TARGET_FILE:apstep-build> --out ${CMAKE_BINARY_DIR}/integration/stress -j 2)
set_tests_properties(integration.rowcell.stress PROPERTIES TIMEOUT 600 PROCESSORS 2)
# --- end row cells ------------------------------------------------------------------
