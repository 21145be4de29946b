# --- feedback a student can act on (issue 13) ------------------------------------
# Damaged copies of the lab 1 reference (label on the wrong net, VDD-VSS short through
# a deleted NWell, another lab's cell, a scaled layout, a stray shape, an OASIS file, a
# slice shifted 0.3 um) graded by `apstep grade`; the words and message codes of each
# grade are read back, and the measurement table's rules. About 1-2 min on 8 cores.
add_test(NAME integration.grader_feedback
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_grader_feedback.py)
set_tests_properties(integration.grader_feedback PROPERTIES TIMEOUT 1500 PROCESSORS 2)
# --- end feedback ------------------------------------------------------------------
