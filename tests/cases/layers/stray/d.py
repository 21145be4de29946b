import sys

sys.path.insert(0, "..")
import low.a  # noqa: E402,F401
