# A damaged Tcl file for tests/integration/test_kit_literals.py --self-test (this comment may say 3.78).
set apstep_row_h 3.78
set kit $::env(PDK_ROOT)/ihp-sg13g2
