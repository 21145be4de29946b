# A damaged make file for tests/integration/test_kit_literals.py --self-test.
SITE_W ?= 0.48
