"""flow.klayout: see flow/__init__.py."""
