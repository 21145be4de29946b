"""Shared bits of the test_views*.py scripts: paths, result printing, byte comparison."""
import difflib
import os
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
CASES = os.path.join(ROOT, 'tests', 'cases', 'views')


def same_bytes(committed, regenerated):
    """(ok, detail): byte equality, with the first differing lines when not."""
    if not os.path.isfile(committed):
        return False, 'committed file %s is missing (run `make views`)' % os.path.relpath(committed, ROOT)
    a, b = open(committed, 'rb').read(), open(regenerated, 'rb').read()
    if a == b:
        return True, ''
    d = list(difflib.unified_diff(a.decode(errors='replace').splitlines(), b.decode(errors='replace').splitlines(),
                                  'committed', 'regenerated', n=0, lineterm=''))
    return False, '%s differs from the regenerated file (run `make views`):\n        %s' % (
        os.path.relpath(committed, ROOT), '\n        '.join(d[:12]))


def finish(results):
    passed = 0
    for r in results:
        name, ok, detail = r[:3]
        note = r[3] if len(r) > 3 else ''
        passed += bool(ok)
        ind = lambda t: str(t).strip().replace('\n', '\n      ')  # noqa: E731
        print('%s  %s%s%s' % ('PASS' if ok else 'FAIL', name, '' if ok else '\n      ' + ind(detail),
                              ('\n      ' + ind(note)) if note else ''))
    print('%d passed, %d failed' % (passed, len(results) - passed))
    sys.stdout.flush()
    return 0 if passed == len(results) else 1
