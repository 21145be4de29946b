"""One module per grading stage. Each stage function returns a StageResult; a stage
that cannot run because a tool crashed raises errors.ToolError instead (exit 2)."""
import time

# The stages of a lab, from its grading.json "kind" (grader/lab.py): the front (input to
# extraction) is the same for every kind; the bench stages after it are the kind's own.
FRONT = ("input", "drc", "lvs", "extraction")
ORDER_OF = {
    "level_shifter": FRONT + ("simulation",),                              # stages/simulation.py
    "current_mode": FRONT + ("swing", "dc", "restore", "delay_power"),     # stages/current_mode.py
    "pad_segment": ("input", "drc", "lvs", "simulation"),                   # grader/segment.py (its own run)
}
ORDER = ORDER_OF["level_shifter"]


class StageResult:
    def __init__(self, name):
        self.name = name
        self.status = "skipped"      # pass | fail | error | skipped
        self.summary = ""
        self.messages = []           # for the student, in words
        self.details = {}            # for the record (JSON)
        self.seconds = 0.0
        self._t0 = time.monotonic()

    def done(self, status, summary, messages=None):
        self.status = status
        self.summary = summary
        if messages:
            self.messages.extend(messages)
        self.seconds = round(time.monotonic() - self._t0, 2)
        return self

    @property
    def passed(self):
        return self.status == "pass"

    def to_json(self):
        return {"name": self.name, "status": self.status, "summary": self.summary,
                "messages": self.messages, "seconds": self.seconds, "details": self.details}


def skipped(name, why):
    r = StageResult(name)
    r.summary = "not run: " + why
    r.seconds = 0.0
    return r
