"""A damaged file for tests/integration/test_kit_literals.py --self-test: every line marked
`found` below must be found, nothing else. This docstring may say 3.78, 0.48, (8, 0),
/opt/pdk and os.environ["PDK_ROOT"]: it is prose."""
import os

# A comment may say 0.48 and /opt/pdk and ly.layer(8, 0) too.
os.environ["PDK_ROOT"] = "/tmp/elsewhere_kits"              # not found: setting it reads nothing
ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"             # found: pdk_root, kit_place
KIT = os.path.join(ROOT, "ihp-sg13g2", "libs.tech")          # found: kit_place
ROW_H = 3.78                                                 # found: row_site
SPARE = 13.78 + 0.485                                        # not the row or site
M1 = ly.layer(8, 0)  # noqa: F821                            # found: layer_number
TABLE = {"Metal2.pin": (10, 2)}                              # found: layer_number
WHY = "read it from $PDK_ROOT/ihp-sg13g2/libs.ref (words for a person)"
