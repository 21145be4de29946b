"""Logging for the tool glue: one logger per module, named apstep.flow.<tool>.<module>.

A library function says what it does through its module's logger (never print);
a script's main() calls setup() once and then reports a fault with log.error(...).
Results a script exists to print (a table, JSON, a path) stay on stdout.

    from flow import log
    LOG = log.get(__name__, __file__)     # apstep.flow.klayout.drc
    ...
    def main():
        log.setup()
        ...
        except FlowError as e:
            LOG.error("%s", e)
            return 2
"""
import logging
import os

FORMAT = "%(name)s: %(levelname)s: %(message)s"


def get(module_name, path=None):
    """The logger of a flow module: get(__name__, __file__) -> 'apstep.flow.klayout.drc',
    the same whether the module is imported or run as a script (__main__)."""
    name = module_name
    if not name.startswith("flow."):
        if path:
            rel = os.path.relpath(os.path.abspath(path), os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
            name = os.path.splitext(rel)[0].replace(os.sep, ".")
        else:
            name = "flow." + name
    return logging.getLogger("apstep." + name)


def setup(level=None):
    """Console logging for a script, once; APSTEP_LOG_LEVEL (DEBUG, INFO, ...) overrides."""
    lvl = level or os.environ.get("APSTEP_LOG_LEVEL", "INFO")
    logging.basicConfig(level=getattr(logging, str(lvl).upper(), logging.INFO), format=FORMAT)
