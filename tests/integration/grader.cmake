# --- auto-grader (grader/, `apstep grade`) -----------------------------------
# Builds the lab 1 reference if missing, makes the damaged layouts into
# build/grader_test/, grades them in one parallel batch and checks each stops at
# the right stage. About 2 min on 8 cores, 4-6 min on 2 cores with cold caches.
add_test(NAME integration.grader
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_grader.py)
set_tests_properties(integration.grader PROPERTIES TIMEOUT 1500 PROCESSORS 2)
# --- end auto-grader ------------------------------------------------------------

# --- batches a course can trust (identity = whole file name, one folder each, re-runs,
# failed rows with 0 points and the stage, file modes, report backups with their pictures).
# Input-stage failures only: about 1 s, no kit tool runs.
add_test(NAME integration.grader_batch
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_grader_batch.py)
set_tests_properties(integration.grader_batch PROPERTIES TIMEOUT 120)
