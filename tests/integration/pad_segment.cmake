# --- Lab 6: the pad-ring segment (kit sg13g2_io pads by reference + lab slices).
# The must-fail assemblies of the issue, checked by the kit LVS alone (pad_segment_check.py
# --stages lvs, about 1 min each): a slice 1 um off the pitch, the IOVDD strap left out. A 1 um shift opens a 1 um gap in the abutted rails
# (IOVDD) and overlaps the neighbour only in its keep-out: the kit DRC gives no new marker
# (measured), the LVS fails.
# flow/klayout/pad_segment_check.py, run as a module of the repository from its root
set(PADSEG -m flow.klayout.pad_segment_check)
set(PADSEG_SPEC ${CMAKE_SOURCE_DIR}/labs/lab6_pad_segment/segment.json)
set(PADSEG_OUT ${CMAKE_BINARY_DIR}/integration/pad_segment)
add_test(NAME integration.lab6.off_pitch
  COMMAND /usr/bin/python3 ${PADSEG} --spec ${PADSEG_SPEC} --builder $<TARGET_FILE:apstep-build>
          --out-dir ${PADSEG_OUT}/off_pitch --set pads.2.offset=1.0 --stages lvs --expect-fail lvs
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
add_test(NAME integration.lab6.iovdd_cut
  COMMAND /usr/bin/python3 ${PADSEG} --spec ${PADSEG_SPEC} --builder $<TARGET_FILE:apstep-build>
          --out-dir ${PADSEG_OUT}/iovdd_cut --set [=[straps.iovdd.side="none"]=] --stages lvs --expect-fail lvs
  WORKING_DIRECTORY ${CMAKE_SOURCE_DIR})
# (slice 3's output left off its pad is integration.lab6.grade.output_open below: graded)
set_tests_properties(integration.lab6.off_pitch integration.lab6.iovdd_cut PROPERTIES TIMEOUT 300)

# `apstep grade lab6_pad_segment` (grader/segment.py): the reference graded (kit DRC against
# the pads' baseline, kit LVS, the through-the-pad bench at tt and ss), then damaged copies
# that stop at input, DRC and LVS. The reference case makes the baseline and the reference
# result the others reuse (build/grader/cache), so it runs first (a fixture).
set(SEGTEST ${CMAKE_SOURCE_DIR}/tests/integration/test_grader_segment.py)
foreach(case inputs reference drc_added output_open bench errata)
  add_test(NAME integration.lab6.grade.${case} COMMAND /usr/bin/python3 ${SEGTEST} ${case})
endforeach()
set_tests_properties(integration.lab6.grade.reference PROPERTIES TIMEOUT 2400 PROCESSORS 2
  FIXTURES_SETUP lab6_graded)
# (one kit DRC at a time each: the pads' baseline comes from the grader's cache)
set_tests_properties(integration.lab6.grade.drc_added integration.lab6.grade.output_open PROPERTIES
  TIMEOUT 1800 FIXTURES_REQUIRED lab6_graded)
set_tests_properties(integration.lab6.grade.inputs integration.lab6.grade.bench integration.lab6.grade.errata
  PROPERTIES TIMEOUT 900)
