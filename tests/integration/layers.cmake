# --- The layers of the Python (docs/layers.json; issue 21). Included by tests.cmake.
#   layers.imports           every import (function-local ones too) goes down the stack; no cycle;
#                            no sys.path edit outside ./apstep and the tests' bootstrap
#   layers.imports_damaged   the checker finds the upward import, the cycle, the module without
#                            a layer and the sys.path edit of tests/cases/layers/ (made to have them)
#   layers.kit_literals      no $PDK_ROOT read, kit path, row height / site width or layer number
#                            outside flow/kit.py (corner lists are printed, issue 19's registry)
#   layers.kit_literals_damaged  it finds exactly the faults planted in tests/cases/kit_literals/
# Each reads source files only: about a second of CPU.
add_test(NAME integration.layers.imports
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_layers.py)
add_test(NAME integration.layers.imports_damaged
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_layers.py --self-test)
add_test(NAME integration.layers.kit_literals
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_kit_literals.py)
add_test(NAME integration.layers.kit_literals_damaged
  COMMAND /usr/bin/python3 ${CMAKE_SOURCE_DIR}/tests/integration/test_kit_literals.py --self-test)
# --- end layers
