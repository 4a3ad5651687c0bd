#!/usr/bin/env python3
"""The files `git status` would show as changed (the tracked ones, and the untracked ones git
does not ignore): make and make test write their output under build/ and leave these as they
were. Without git, every file outside build/ and .git/ (Python's __pycache__ left out).

  python -m ovflow.tracked snapshot FILE        their content hashes, into FILE
  python -m ovflow.tracked unchanged FILE [--allow GLOB ...]
        fails, naming them, when any was written, made or removed since FILE was taken; GLOB
        (a path relative to the repository) names a file the caller says it writes
"""
from __future__ import annotations

import argparse
import fnmatch
import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

from ovflow import common

ROOT = common.ROOT


def files(root: Path = ROOT, use_git: bool = True) -> list[str]:
    """The paths (relative to root) the guard watches."""
    if use_git:
        try:
            out = subprocess.run(["git", "-C", str(root), "ls-files", "-z", "--cached", "--others",
                                  "--exclude-standard"], capture_output=True, check=True).stdout
            # a file git holds in its index but that is gone counts too (it was removed);
            # build/ is the run's own, whatever an ignore file says
            return sorted({p for p in out.decode().split("\0") if p and not p.startswith("build/")})
        except (OSError, subprocess.CalledProcessError):
            pass
    out = []
    for d, dirs, names in os.walk(root):
        top = Path(d) == Path(root)
        dirs[:] = [x for x in dirs if x not in (".git", "__pycache__") and not (top and x == "build")]
        out += [str((Path(d) / n).relative_to(root)) for n in names
                if not n.endswith(".pyc") and not (top and n == ".git")]
    return sorted(out)


def fingerprint(root: Path = ROOT, use_git: bool = True) -> dict[str, str]:
    """sha256 of every watched file, by path ('-' for a file the index holds that is gone)."""
    fp = {}
    for rel in files(root, use_git):
        p = root / rel
        fp[rel] = hashlib.sha256(p.read_bytes()).hexdigest() if p.is_file() else "-"
    return fp


def changed_since(saved: dict[str, str], root: Path = ROOT, allow: list[str] = (),
                  use_git: bool = True) -> list[str]:
    """The watched files written, made or removed since `saved`, less those `allow` names."""
    now = fingerprint(root, use_git)
    return sorted(k for k in set(saved) | set(now) if saved.get(k, "-") != now.get(k, "-")
                  and not any(fnmatch.fnmatch(k, g) for g in allow))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    sn = sub.add_parser("snapshot", help="save the content hashes of the watched files")
    sn.add_argument("file", type=Path)
    un = sub.add_parser("unchanged", help="fail when a watched file changed since the snapshot")
    un.add_argument("file", type=Path)
    un.add_argument("--allow", action="append", default=[], metavar="GLOB",
                    help="a file the caller writes itself (repeatable)")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "snapshot":
            common.write_atomic(a.file, json.dumps(fingerprint(), indent=0) + "\n")
            return 0
        if not a.file.is_file():
            raise common.OvError(f"{a.file} not found (no snapshot taken at the start of this run)")
        ch = changed_since(json.loads(a.file.read_text()), allow=a.allow)
        if ch:
            raise common.OvError(f"changed during this run, outside build/: {', '.join(ch)} (make and "
                                 "make test write under build/; `make docs-update` takes the generated "
                                 "pages into docs/)")
    except common.OvError as e:
        common.die(str(e))
    print("tracked files: as they were at the start of this run"
          + (f" (but {', '.join(a.allow)}, which this run may write)" if a.allow else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
