"""flow.spice: see flow/__init__.py."""
