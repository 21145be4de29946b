# --- what a student reads and sees (issue 22) --------------------------------------
# Damaged copies of the lab 1 reference (labels A and X swapped, a Metal1 gap, a truncated
# file, an empty cell, two top cells): the wording of each fault, the picture that points
# at it (DRC markers numbered as the report lists them, the LVS nets named), the marker
# database beside the report, a cached DRC said as cached. No simulation: about 30 s.
add_test(NAME integration.grader_course
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_grader_course.py)
set_tests_properties(integration.grader_course PROPERTIES TIMEOUT 900)
# --- handouts agree with the grader's policy (no tool runs, under a second) --------
add_test(NAME integration.handouts
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_handouts.py)
set_tests_properties(integration.handouts PROPERTIES TIMEOUT 120)
# --- end issue 22 -------------------------------------------------------------------
