#!/usr/bin/python3
"""`make release`: tag a version of the library and pack it, only when every stated target
is met.

    release.py [--repo DIR] [--version X.Y.Z] [--targets DIR] [--out DIR]

In order, each step refusing (exit 1, nothing tagged, nothing written) when it fails:
  1. the targets list (DIR/reports/targets/*.json, flow/targets.py) holds no row that is not
     met (the rows not met are printed); a malformed file stops it with exit 2, naming it;
  2. the work tree is committed (a release is what the tag names);
  3. the version (--version, else the repository's VERSION file) is X.Y.Z[-word] and its tag
     vVERSION is not there yet;
  4. every kind of file a release carries is there (RELEASE_FILES: LEF, Liberty, Verilog,
     CDL; datasheets when the repository has them);
then the annotated tag vVERSION is made and OUT/apstep-VERSION.tar.gz written from it: the
sources at the tag (git archive) and MANIFEST.txt listing each kind's files. Exit 0.
"""
import argparse
import fnmatch
import io
import os
import re
import subprocess
import sys
import tarfile

sys.dont_write_bytecode = True
REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from flow import targets as tg  # noqa: E402

# What a release carries besides its sources (all committed; patterns on the tag's files).
# required: a release without one of them is refused.
RELEASE_FILES = (
    ("LEF", ("views/lef/*.lef",), True),
    ("Liberty", ("views/lib/*.lib",), True),
    ("Verilog", ("cells/*/*.v", "labs/*/*.v", "labs/*/cells/*/*.v"), True),
    ("CDL", ("cells/*/*.cdl", "labs/*/*.cdl", "labs/*/cells/*/*.cdl"), True),
    ("datasheets", ("views/datasheets/*", "datasheets/*", "docs/datasheets/*"), False),
)
VERSION_RE = re.compile(r"^\d+\.\d+\.\d+(-[0-9A-Za-z.]+)?$")


class Refused(Exception):
    pass


def git(repo, *args, check=True):
    p = subprocess.run(["git", "-C", repo] + list(args), capture_output=True, text=True)
    if check and p.returncode != 0:
        raise Refused("git %s failed: %s" % (" ".join(args), p.stderr.strip()))
    return p.stdout


def files_by_kind(names):
    out = []
    for kind, pats, required in RELEASE_FILES:
        hit = sorted(n for n in names if any(fnmatch.fnmatchcase(n, p) and n.count("/") == p.count("/")
                                             for p in pats))
        out.append((kind, hit, required))
    return out


def release(repo, version, targets_dir, out_dir):
    topics = tg.load_all(targets_dir)               # TargetsError: malformed (exit 2)
    un = tg.unmet(topics)
    if un:
        raise Refused("release refused: the targets list holds %d row(s) not met\n%s"
                      % (len(un), "\n".join(tg.unmet_lines(topics)[1:])))
    dirty = git(repo, "status", "--porcelain", "--untracked-files=no")
    if dirty.strip():
        raise Refused("release refused: uncommitted changes in %s:\n%s" % (repo, dirty.rstrip()))
    if not version:
        vf = os.path.join(repo, "VERSION")
        if not os.path.isfile(vf):
            raise Refused("release refused: no --version and no VERSION file in %s" % repo)
        with open(vf) as f:
            version = f.read().strip()
    if not VERSION_RE.match(version):
        raise Refused("release refused: version %r is not X.Y.Z[-word]" % version)
    tag = "v" + version
    if git(repo, "tag", "--list", tag).strip():
        raise Refused("release refused: tag %s exists already" % tag)
    names = git(repo, "ls-files").splitlines()
    kinds = files_by_kind(names)
    missing = [k for k, files, req in kinds if req and not files]
    if missing:
        raise Refused("release refused: no %s files in %s" % (", ".join(missing), repo))
    git(repo, "tag", "-a", tag, "-m", "apstep %s (every stated target met: reports/targets.md)" % version)
    try:
        os.makedirs(out_dir, exist_ok=True)
        tarball = os.path.join(out_dir, "apstep-%s.tar.gz" % version)
        prefix = "apstep-%s/" % version
        raw = subprocess.run(["git", "-C", repo, "archive", "--format=tar", "--prefix=" + prefix, tag],
                             capture_output=True, check=True).stdout
        manifest = ["apstep %s (tag %s, commit %s)" % (version, tag, git(repo, "rev-list", "-n1", tag).strip()), ""]
        for kind, files, _ in kinds:
            manifest.append("%s: %d file(s)%s" % (kind, len(files), "" if files else " (none in this version)"))
            manifest += ["  " + f for f in files]
        data = ("\n".join(manifest) + "\n").encode()
        tmp = tarball + ".tmp"
        with tarfile.open(fileobj=io.BytesIO(raw)) as src, tarfile.open(tmp, "w:gz") as dst:
            for m in src.getmembers():
                dst.addfile(m, src.extractfile(m) if m.isfile() else None)
            info = tarfile.TarInfo(prefix + "MANIFEST.txt")
            info.size = len(data)
            dst.addfile(info, io.BytesIO(data))
        os.replace(tmp, tarball)
    except Exception:
        git(repo, "tag", "-d", tag, check=False)   # no tag without its tarball
        raise
    return tag, tarball, kinds


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--repo", default=REPO)
    ap.add_argument("--version")
    ap.add_argument("--targets", help="the targets folder (default REPO/reports/targets)")
    ap.add_argument("--out", help="where the tarball goes (default REPO/build/release)")
    a = ap.parse_args(argv)
    repo = os.path.abspath(a.repo)
    try:
        tag, tarball, kinds = release(repo, a.version, a.targets or os.path.join(repo, "reports", "targets"),
                                      a.out or os.path.join(repo, "build", "release"))
    except tg.TargetsError as e:
        print("release: %s" % e, file=sys.stderr)
        return 2
    except Refused as e:
        print(str(e), file=sys.stderr)
        return 1
    print("tagged %s; wrote %s (%s)" % (tag, tarball, ", ".join("%s %d" % (k, len(f)) for k, f, _ in kinds)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
