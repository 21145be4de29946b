#!/bin/bash
# Makes the venv of klayout-pex (the grader's second extractor) for mk/kpex.mk:
#
#   bash flow/kpex/make_venv.sh VENV REQUIREMENTS STAMP
#
# Python: $KPEX_PYTHON, else the first Python >= 3.12 that can make a venv among
# python3.12 (PATH or pyenv's versions) and python3.13 (Debian 13, with python3-venv).
# pip installs REQUIREMENTS from PyPI. Never fails the build: when no venv can be made
# (no Python 3.12+, no venv module, no network), it says so once on the console and
# writes STAMP with the reason; the grader then says kpex is missing and grades with
# Magic, unless kpex was asked for explicitly (then it is an error). STAMP first line:
# "ok <kpex path>" or "missing <reason>".
set -u
venv=$1; req=$2; stamp=$3
mkdir -p "$(dirname "$stamp")"
say_missing() {
  echo "kpex: klayout-pex is not available ($1); apstep grade uses Magic, and --extractor kpex is an error" >&2
  echo "missing $1" > "$stamp"
  exit 0
}
cands=()
[ -n "${KPEX_PYTHON:-}" ] && cands+=("$KPEX_PYTHON")
cands+=(python3.12)
for p in "$HOME"/.pyenv/versions/3.12*/bin/python3.12; do [ -x "$p" ] && cands+=("$p"); done
cands+=(/usr/bin/python3.13 python3.13)
py=""
for c in "${cands[@]}"; do
  if "$c" -c 'import sys, venv, ensurepip; sys.exit(sys.version_info < (3, 12))' >/dev/null 2>&1; then
    py=$c; break
  fi
done
[ -n "$py" ] || say_missing "no Python >= 3.12 with the venv module (tried ${cands[*]}); apt-get install python3-venv"
ver=$("$py" -c 'import sys; print("%d.%d" % sys.version_info[:2])')
# a venv made by another Python (or half made) is made again
if [ ! -x "$venv/bin/python" ] || [ "$("$venv/bin/python" -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null)" != "$ver" ]; then
  rm -rf "$venv"
  echo "kpex: making $venv with $py (Python $ver)"
  "$py" -m venv "$venv" >/dev/null 2>&1 || say_missing "$py -m venv $venv failed"
fi
echo "kpex: pip install -r $req into $venv"
if ! "$venv/bin/python" -m pip install -q --disable-pip-version-check -r "$req" > "$venv/pip.log" 2>&1; then
  say_missing "pip could not install $(grep -v '^#' "$req" | xargs) (log $venv/pip.log)"
fi
[ -x "$venv/bin/kpex" ] || say_missing "pip ran but $venv/bin/kpex is not there"
"$venv/bin/kpex" --version >/dev/null 2>&1 || say_missing "$venv/bin/kpex --version fails"
echo "ok $venv/bin/kpex $("$venv/bin/kpex" --version 2>/dev/null | head -1)" > "$stamp"
echo "kpex: $(cat "$stamp")"
