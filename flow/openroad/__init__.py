"""flow.openroad: see flow/__init__.py."""
