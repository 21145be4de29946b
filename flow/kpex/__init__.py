"""klayout-pex (`kpex`, 2.5D engine), the grader's second extractor beside Magic:
the venv (make_venv.sh, mk/kpex.mk) and one extraction (extract.py)."""
