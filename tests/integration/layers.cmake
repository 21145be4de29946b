# --- The layers of the Python (docs/layers.json; issue 21). Included by tests.cmake.
#   layers.imports           every import (function-local ones too) goes down the stack; no cycle
#   layers.imports_damaged   the checker finds the upward import, the cycle and the module
#                            without a layer of tests/cases/layers/ (a tree made to have them)
# Each reads source files only: about a second of CPU.
add_test(NAME integration.layers.imports
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_layers.py)
add_test(NAME integration.layers.imports_damaged
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_layers.py --self-test)
# --- end layers
