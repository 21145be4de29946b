"""flow.views: see flow/__init__.py."""
