"""Files: atomic writes (a crash never leaves half a grade file) and keeping what was
there before (a previous grade is never overwritten in place: it is renamed to
NAME.~N~ first, N counting up, like `cp --backup=numbered`).

Files written here get the mode an ordinary `open()` would give them (0666 less the
umask: 0644 under umask 022, 0640 under 027), so a course's group can read the grades;
the temporary file's private 0600 is not kept."""
import hashlib
import json
import os
import re
import shutil
import tempfile
import unicodedata


def _umask():
    m = os.umask(0)
    os.umask(m)
    return m


def _ordinary_mode(fd_or_path):
    """chmod to 0666 & ~umask (what open() would have made), not mkstemp's 0600."""
    mode = 0o666 & ~_umask()
    if isinstance(fd_or_path, int):
        os.fchmod(fd_or_path, mode)
    else:
        os.chmod(fd_or_path, mode)


def sha256_file(path, chunk=1 << 20):
    h = hashlib.sha256()
    with open(path, "rb") as f:
        while True:
            b = f.read(chunk)
            if not b:
                break
            h.update(b)
    return h.hexdigest()


def keep_previous(path):
    """If path exists, rename it to path.~N~ (first free N) and return the new name."""
    if not os.path.lexists(path):
        return None
    n = 1
    while os.path.lexists("%s.~%d~" % (path, n)):
        n += 1
    dst = "%s.~%d~" % (path, n)
    os.rename(path, dst)
    return dst


def atomic_write_bytes(path, data, keep=True):
    d = os.path.dirname(os.path.abspath(path)) or "."
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix="." + os.path.basename(path) + ".", suffix=".tmp", dir=d)
    try:
        with os.fdopen(fd, "wb") as f:
            _ordinary_mode(f.fileno())
            f.write(data)
            f.flush()
            os.fsync(f.fileno())
        if keep:
            keep_previous(path)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.remove(tmp)
        raise
    return path


def atomic_write_text(path, text, keep=True):
    # surrogateescape: a file name that is not UTF-8 is written back as its own bytes
    return atomic_write_bytes(path, text.encode("utf-8", "surrogateescape"), keep)


def atomic_write_json(path, obj, keep=True):
    return atomic_write_text(path, json.dumps(obj, indent=1, sort_keys=False, default=str) + "\n", keep)


def atomic_copy(src, dst, keep=True):
    d = os.path.dirname(os.path.abspath(dst))
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix="." + os.path.basename(dst) + ".", suffix=".tmp", dir=d)
    os.close(fd)
    try:
        shutil.copyfile(src, tmp)
        _ordinary_mode(tmp)
        if keep:
            keep_previous(dst)
        os.replace(tmp, dst)
    except BaseException:
        if os.path.exists(tmp):
            os.remove(tmp)
        raise
    return dst


def safe_name(text):
    """A file-system-safe name for a student (from the submission's file name)."""
    s = re.sub(r"[^A-Za-z0-9._-]+", "_", text).strip("._")
    return s or "submission"


def student_of(path):
    """A submission's student identity: its whole file name, as it is (Unicode kept,
    extension kept): `a b.gds`, `a_b.gds` and `a_b.GDS` are three students."""
    return os.path.basename(path)


def student_folder(student):
    """The output folder name for a student identity (a whole file name). One name, one
    folder, and no two names share one: a name made only of letters, digits (any script),
    '.', '-' and '_' is its own folder (`Müller.gds`); any other name (spaces, '/',
    '~', a leading dot, an over-long name) becomes a cleaned name plus '~' and 10 hex of
    the sha256 of the whole name (`a b.gds` -> `a_b.gds~1c4f...`). Plain names never hold
    '~', so the two kinds cannot meet; the result depends on the name alone, so a re-run
    with more or fewer files gives every student the same folder as before."""
    s = re.sub(r"[^\w.-]+", "_", student)
    if s == student and not s.startswith(".") and len(s.encode("utf-8")) <= 200 \
            and unicodedata.is_normalized("NFC", s):
        return s
    h = hashlib.sha256(student.encode("utf-8", "surrogateescape")).hexdigest()[:10]
    s = unicodedata.normalize("NFC", s).lstrip(".")
    while len(s.encode("utf-8")) > 180:
        s = s[:-1]
    return "%s~%s" % (s or "submission", h)


def fresh_dir(path):
    """Empty scratch folder (tool run folders only, never grade files)."""
    if os.path.isdir(path):
        shutil.rmtree(path)
    os.makedirs(path)
    return path
