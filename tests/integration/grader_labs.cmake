# --- auto-grader on every lab (labs 1-5) and `make reports` -----------------------
# Grades each lab's reference slice as a submission (full marks, works at tt and ss,
# extra checks pass), lab 4 with its body-bias well cut from the divider and lab 5
# without its clamp (both stop at LVS; each lab's extra check fails by itself on the
# damaged extraction), and runs grader/labs_report.py. One reference measurement per
# lab (cached, shared). Measured: about 2 min cold on 2 cores, 1 min warm on 8.
add_test(NAME integration.grader_labs
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_grader_labs.py)
set_tests_properties(integration.grader_labs PROPERTIES TIMEOUT 1500 PROCESSORS 2)
# --- end auto-grader on every lab ------------------------------------------------
