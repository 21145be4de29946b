# The one list of stated targets (flow/targets.py) and the release step (flow/release.py).
#
#   make targets      reports/targets.md from reports/targets/*.json (each JSON file is written
#                     by the script that measures its figures: make cells-report writes
#                     cells.json, ...; a malformed file stops it, named)
#   make release      refuses while reports/targets.md holds a row not met (or is stale), the
#                     work tree is not committed, or the tag exists; else tags vVERSION
#                     (RELEASE_VERSION=X.Y.Z or the VERSION file) and writes
#                     $(BUILD)/release/apstep-VERSION.tar.gz (sources, LEF, Liberty, Verilog,
#                     CDL, datasheets, MANIFEST.txt)
RELEASE_VERSION ?=

.PHONY: targets release
targets:
	$(PY) -m flow.targets --md reports/targets.md

release:
	$(PY) -m flow.targets --check-md reports/targets.md
	$(PY) -m flow.release --out $(BUILD)/release $(if $(RELEASE_VERSION),--version $(RELEASE_VERSION))
