"""flow.netgen: see flow/__init__.py."""
