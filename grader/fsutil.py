"""Files: atomic writes (a crash never leaves half a grade file) and keeping what was
there before (a previous grade is never overwritten in place: it is renamed to
NAME.~N~ first, N counting up, like `cp --backup=numbered`)."""
import hashlib
import json
import os
import re
import shutil
import tempfile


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
    return atomic_write_bytes(path, text.encode("utf-8"), keep)


def atomic_write_json(path, obj, keep=True):
    return atomic_write_text(path, json.dumps(obj, indent=1, sort_keys=False, default=str) + "\n", keep)


def atomic_copy(src, dst, keep=True):
    d = os.path.dirname(os.path.abspath(dst))
    os.makedirs(d, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix="." + os.path.basename(dst) + ".", suffix=".tmp", dir=d)
    os.close(fd)
    try:
        shutil.copyfile(src, tmp)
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


def fresh_dir(path):
    """Empty scratch folder (tool run folders only, never grade files)."""
    if os.path.isdir(path):
        shutil.rmtree(path)
    os.makedirs(path)
    return path
