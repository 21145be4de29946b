# --- Lab 6: the pad-ring segment (kit sg13g2_io pads by reference + lab slices).
# Reference: kit DRC of the segment and of the pads alone at once (each ~90 s), no marker
# added; kit LVS (deep) match. Must-fail: a slice 1 um off the pitch (LVS), the IOVDD
# strap left out (LVS), slice 3's output left off its pad (LVS). A 1 um shift opens a 1 um gap
# in the abutted rails (IOVDD) and overlaps the neighbour only in its keep-out: the kit DRC
# gives no new marker (measured), the LVS fails.
set(PADSEG ${CMAKE_SOURCE_DIR}/flow/klayout/pad_segment_check.py)
set(PADSEG_SPEC ${CMAKE_SOURCE_DIR}/labs/lab6_pad_segment/segment.json)
set(PADSEG_OUT ${CMAKE_BINARY_DIR}/integration/pad_segment)
add_test(NAME integration.lab6.reference
  COMMAND /usr/bin/python3 ${PADSEG} --spec ${PADSEG_SPEC} --builder $<TARGET_FILE:apstep-build>
          --out-dir ${PADSEG_OUT}/reference)
add_test(NAME integration.lab6.off_pitch
  COMMAND /usr/bin/python3 ${PADSEG} --spec ${PADSEG_SPEC} --builder $<TARGET_FILE:apstep-build>
          --out-dir ${PADSEG_OUT}/off_pitch --set pads.2.offset=1.0 --stages lvs --expect-fail lvs)
add_test(NAME integration.lab6.iovdd_cut
  COMMAND /usr/bin/python3 ${PADSEG} --spec ${PADSEG_SPEC} --builder $<TARGET_FILE:apstep-build>
          --out-dir ${PADSEG_OUT}/iovdd_cut --set [=[straps.iovdd.side="none"]=] --stages lvs --expect-fail lvs)
add_test(NAME integration.lab6.output_open
  COMMAND /usr/bin/python3 ${PADSEG} --spec ${PADSEG_SPEC} --builder $<TARGET_FILE:apstep-build>
          --out-dir ${PADSEG_OUT}/output_open --set pads.3.output_to=null --stages lvs --expect-fail lvs)
set_tests_properties(integration.lab6.reference PROPERTIES TIMEOUT 900 PROCESSORS 2)
set_tests_properties(integration.lab6.off_pitch integration.lab6.iovdd_cut integration.lab6.output_open PROPERTIES TIMEOUT 300)
