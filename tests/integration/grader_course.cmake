# --- what a student reads and sees (issue 22) --------------------------------------
# Damaged copies of the lab 1 reference (labels A and X swapped, a Metal1 gap, a truncated
# file, an empty cell, two top cells): the wording of each fault, the picture that points
# at it (DRC markers numbered as the report lists them, the LVS nets named), the marker
# database beside the report, a cached DRC said as cached; a removed contact's LVS picture.
# No simulation of its own. Measured on 2 cores (taskset): 43 s warm; 232 s wall, 231 s CPU
# with every cache cold, of which about 150 s is lab 1's reference and the kit's cell, which
# integration.grader measures anyway (shared cache).
add_test(NAME integration.grader_course
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_grader_course.py)
set_tests_properties(integration.grader_course PROPERTIES TIMEOUT 900)
# --- handouts agree with the grader's policy (no tool runs, under a second) --------
add_test(NAME integration.handouts
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_handouts.py)
set_tests_properties(integration.handouts PROPERTIES TIMEOUT 120)
# --- lab 8, the row-cell level shifter: its reference graded with full marks beside the
# library's apstep_lsup_1 (built from source at grading time) and the kit's LevelUp; a rail
# short of the edge, an IOVDD well near the neighbour's VDD well, thin oxide on the 3.3 V
# side, a pin off the LEF, each caught; the committed LEF is the writer's. The kit DRC runs
# are cached by the layout's bytes (shared with make reports and a second run). Measured on
# 2 cores: 213 s wall, 259 s CPU with the DRC cache, the reference and apstep_lsup_1 cold
# (the kit's cell shared with the other labs); 83 s warm.
add_test(NAME integration.lab8
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_grader_lab8.py)
set_tests_properties(integration.lab8 PROPERTIES TIMEOUT 2400 PROCESSORS 2)
# --- end issue 22 -------------------------------------------------------------------
