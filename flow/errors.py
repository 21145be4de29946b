"""Faults of apstep's tool glue (flow/): exceptions with a stable code, never SystemExit.

A library function raises; only a script's main() turns a fault into an exit
status and a message. Every fault carries a code, APS-<TOOL>-<NNN>, that tests
assert and that the grader passes on, as OpenROAD's tools number their
messages. The codes of each tool are listed beside it (CODES in its module).
"""


class FlowError(Exception):
    """A fault of a tool's input or run: `code` (e.g. APS-BENCH-001) and the message."""

    def __init__(self, code, message):
        self.code = code
        self.message = message
        super().__init__("[%s] %s" % (code, message))
