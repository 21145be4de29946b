# What each long test cost (seconds of wall time on 2 pinned cores of an idle machine, ctest
# -j2: the issue-18 run), as ctest's COST: on a clean clone (no CTestCostData.txt yet) ctest
# starts the long tests first, so no long test is left to run alone at the end while the
# other core idles. Later runs use ctest's own measured costs. Data, not a test: a test
# that is not there (yet) is passed over. Update from build/ctest.xml (flow/ci_summary.py
# prints the ten longest).
set(APSTEP_TEST_COSTS
  integration.lab6.grade.reference 357
  integration.block.flow 339
  integration.stscl.grader.reference 285
  integration.views.lib 262
  integration.stscl.dly 251
  integration.grader 215
  integration.grader_labs 198
  integration.check_glue 176)
while(APSTEP_TEST_COSTS)
  list(POP_FRONT APSTEP_TEST_COSTS name cost)
  if(TEST ${name})
    set_tests_properties(${name} PROPERTIES COST ${cost})
  endif()
endwhile()
