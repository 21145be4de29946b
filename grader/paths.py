"""Where things are. Everything the grader writes goes under build/ (or --out).
Importing it changes nothing: the repository is on sys.path because the grader runs from
its root (`./apstep`, `python3 -m grader...`) or is installed (pyproject.toml)."""
import os

from flow import kit  # where the kit is: one place (flow/kit.py)

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(REPO, "build")
LABS = os.path.join(REPO, "labs")
GRADER_BUILD = os.path.join(BUILD, "grader")
CACHE = os.path.join(GRADER_BUILD, "cache")
FLOW_KLAYOUT = os.path.join(REPO, "flow", "klayout")
FLOW_SPICE = os.path.join(REPO, "flow", "spice")
BUILDER = os.path.join(BUILD, "cmake", "apstep-build")
TEMPLATES = os.path.join(REPO, "templates")

# The tool glue is imported in place as packages of the repository (flow.klayout.drc,
# flow.spice.ls_bench, ...), never copied and never by a bare module name that a
# grader stage of the same name (stages/drc.py) could shadow. The environment the kit's
# tools run in (PDK_ROOT, PDK, OMP_WAIT_POLICY) is flow.kit.tool_env()'s, given to each.


def pdk_root():
    return kit.pdk_root()


def kit_dir():
    return kit.kit_dir()


def kit_lyp():
    return os.path.join(kit_dir(), "libs.tech", "klayout", "tech", "sg13g2.lyp")


def magicrc():
    return os.path.join(kit_dir(), "libs.tech", "magic", "ihp-sg13g2.magicrc")


def kit_io_gds():
    return os.path.join(kit_dir(), "libs.ref", "sg13g2_io", "gds", "sg13g2_io.gds")


def rel(path):
    """Path relative to the repository when inside it (shorter reports)."""
    try:
        r = os.path.relpath(path, REPO)
    except ValueError:
        return path
    return path if r.startswith("..") else r
