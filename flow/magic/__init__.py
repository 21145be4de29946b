"""flow.magic: see flow/__init__.py."""
