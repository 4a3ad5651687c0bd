#!/usr/bin/env python3
"""Every `python -m ovflow...` honours --help without side effects. The flow's text sources
(ovflow, tech, spec, designs, benches, sizing) are copied into a scratch root; each module runs
there with --help: a command (a module with a main guard, or a self-test) must exit 0 and print
its usage, a library module must exit 0 and print nothing; and no file of the scratch root may
be made, changed or removed. Prints 'help: N passed, N failed'."""
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from ovflow import common

common.no_args(__doc__)
ROOT = common.ROOT
COPY = ("ovflow", "tech", "spec", "designs", "benches", "sizing")


def tree(root: Path) -> dict:
    """Every file under root (bytecode caches aside): size and modification time."""
    out = {}
    for dirpath, dirnames, files in os.walk(root):
        dirnames[:] = [d for d in dirnames if d != "__pycache__"]
        for f in files:
            p = Path(dirpath) / f
            st = p.stat()
            out[str(p.relative_to(root))] = (st.st_size, st.st_mtime_ns)
    return out


def modules(pkg: Path) -> list[tuple[str, bool]]:
    """(dotted name, is a command) of every module of the package."""
    out = []
    for p in sorted(pkg.rglob("*.py")):
        if p.name == "__init__.py" or "__pycache__" in p.parts:
            continue
        text = p.read_text()
        command = '__name__ == "__main__"' in text or p.name.startswith("test_")
        out.append((".".join(p.relative_to(pkg.parent).with_suffix("").parts), command))
    return out


failed, passed = [], 0
with tempfile.TemporaryDirectory() as t:
    scratch = Path(t)
    for d in COPY:
        shutil.copytree(ROOT / d, scratch / d, ignore=shutil.ignore_patterns("__pycache__"))
    env = dict(os.environ, PYTHONPATH=str(scratch), PYTHONDONTWRITEBYTECODE="1")
    env.pop("OV_TECH", None)
    before = tree(scratch)
    for name, command in modules(scratch / "ovflow"):
        r = subprocess.run([sys.executable, "-m", name, "--help"], cwd=scratch, env=env,
                           capture_output=True, text=True)
        after = tree(scratch)
        changed = sorted(k for k in set(before) | set(after) if before.get(k) != after.get(k))
        usage = r.stdout.lstrip().lower().startswith("usage:")
        ok = r.returncode == 0 and not changed and (usage if command else not r.stdout.strip())
        if ok:
            passed += 1
        else:
            failed.append(f"{name} --help: exit {r.returncode}, "
                          f"{'usage printed' if usage else 'no usage'}, changed {changed[:3]}, "
                          f"stderr {r.stderr.strip().splitlines()[-1:] if r.stderr.strip() else ''}")
        before = after
print("\n".join(failed))
print(f"help: {passed} passed, {len(failed)} failed")
sys.exit(1 if failed else 0)
