# --- auto-grader (grader/, `apstep grade`) -----------------------------------
# Builds the lab 1 reference if missing, makes the damaged layouts into
# build/grader_test/, grades them in one parallel batch and checks each stops at
# the right stage. About 2 min on 8 cores, 4-6 min on 2 cores with cold caches.
add_test(NAME integration.grader
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_grader.py)
set_tests_properties(integration.grader PROPERTIES TIMEOUT 1500 RUN_SERIAL TRUE)
# --- end auto-grader ------------------------------------------------------------
