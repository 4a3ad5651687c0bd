#!/usr/bin/env python3
"""make and make test write their output under build/: no recipe of any target `make help`
lists (all and test with every target they run) names a path under docs/, save a page the
same command reads as its template (--doc P beside --out), and none runs the two steps that
write docs/ (`make docs-update`, `make docs-refresh`), which only a caller names. Read from
`make -n -B`: every recipe printed, none run but the recursive makes, which print theirs.
And the guard at the end of make and make test (ovflow/tracked.py) names a tracked file that
was written, made or removed, and no other.

The page generators' --doc with --out reads the doc alone, and `make docs-update` takes the
run regions into docs/ and leaves the rest of each doc as it is.

Planted: the page generators pointed back at docs/ (DOCS_OUT=docs on the command line) must be
caught at each of the six, docs-update must be caught, docs-refresh made a prerequisite of the
main job must be caught; the guard must name a written, a new and a removed file in a
throwaway tree, with git and without. Prints 'outputs: N passed, N failed'."""
from __future__ import annotations

import contextlib
import io
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from ovflow import common, tracked

common.no_args(__doc__)
ROOT = common.ROOT
DOCS = re.compile(rf"^(?:\./|{re.escape(str(ROOT))}/)?docs(?:/|$)")
# the steps that write docs/ from inside Python (no docs/ path on their command line)
DOCS_STEPS = re.compile(r"-m ovflow\.report\.docs (?:refresh|update|mark-earlier)\b")
NAMED_STEPS = ("docs-update", "docs-refresh")
GENERATORS = ("layout", "rivals", "bias", "arrays", "device", "thermal")
failed, passed = [], 0


def check(ok: bool, why: str) -> None:
    global passed
    if ok:
        passed += 1
    else:
        failed.append(why)


def docs_writes(text: str) -> list[str]:
    """The commands of a dry run that write docs/: a path under docs/ named anywhere but as
    a template the same command reads (--doc P with --out), or a step that writes it."""
    out = []
    for cmd in text.replace("\\\n", " ").splitlines():
        try:
            toks = shlex.split(cmd)
        except ValueError:
            toks = cmd.split()
        read = set()
        if any(t == "--out" or t.startswith("--out=") for t in toks):
            read = {i + 1 for i, t in enumerate(toks) if t == "--doc"}
            read |= {i for i, t in enumerate(toks) if t.startswith("--doc=")}
        named = any(DOCS.match(re.sub(r"^\d*[<>&|;(]+", "", piece))
                    for i, t in enumerate(toks) if i not in read for piece in re.split(r"[=:]", t))
        if named or DOCS_STEPS.search(cmd):
            out.append(cmd.strip())
    return out


def make_env(extra: dict | None = None) -> dict:
    """The caller's environment without what a make above it passes down (its flags, its
    command-line variables, its job server), so the dry run sees the Makefile as written."""
    env = {k: v for k, v in os.environ.items()
           if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES", "MAKEOVERRIDES",
                        "GNUMAKEFLAGS", "FORM", "MET_FLAGS", "DOCS_OUT")}
    env.update(extra or {})
    return env


def dry_run(goals: list[str], *assign: str, env: dict | None = None) -> str:
    r = subprocess.run(["make", "-n", "-B", "--no-print-directory", *assign, *goals], cwd=ROOT,
                       capture_output=True, text=True, env=env or make_env())
    if r.returncode != 0:
        failed.append(f"make -n -B {' '.join([*assign, *goals])}: exit {r.returncode}: "
                      f"{r.stderr.strip().splitlines()[-1:]}")
    return r.stdout


# every target make help lists, and with all and test every target they run, but the two
# named steps that write docs/
helped = subprocess.run(["make", "--no-print-directory", "help"], cwd=ROOT, capture_output=True,
                        text=True, env=make_env()).stdout
goals = [l.split("\t")[0] for l in helped.splitlines() if l.strip()]
check({"all", "test", *NAMED_STEPS} <= set(goals), f"make help does not list all, test, {NAMED_STEPS}")
goals = [g for g in goals if g not in NAMED_STEPS]
text = dry_run(goals)
# the dry run reached every page generator (a check that saw none of them would pass idly)
for g in GENERATORS:
    check(f"-m ovflow.report.{g} " in text, f"the dry run of every target never runs ovflow.report.{g}")
w = docs_writes(text)
check(not w, "a target make or make test runs writes docs/ (only docs-update and docs-refresh may): "
      + "; ".join(w[:4]))

# planted: the generators pointed back at docs/, each must be caught
w = docs_writes(dry_run(["all"], "DOCS_OUT=docs"))
for g in GENERATORS:
    check(any(f"-m ovflow.report.{g} " in c for c in w),
          f"planted: ovflow.report.{g} writing into docs/ (DOCS_OUT=docs) not caught")
# planted: the named step itself is caught
check(bool(docs_writes(dry_run(["docs-update"]))), "planted: docs-update not caught writing docs/")
# planted: docs-refresh made a prerequisite of the main job (an extra makefile every make reads)
with tempfile.TemporaryDirectory() as t:
    plant = Path(t) / "plant.mk"
    plant.write_text("main: docs-refresh\n")
    w = docs_writes(dry_run(["all"], env=make_env({"MAKEFILES": str(plant)})))
    check(any("ovflow.report.docs refresh" in c for c in w),
          "planted: docs-refresh as a prerequisite of main not caught")
# the scanner on command lines it must tell apart
for cmd, want in (("python -m ovflow.report.thermal --doc docs/thermal.md --out build/docs/thermal.md", False),
                  ("python -m ovflow.report.thermal --doc docs/thermal.md", True),
                  ("python -m ovflow.report.thermal --doc=docs/thermal.md --out=build/docs/t.md", False),
                  ("python -m ovflow.report.layout --out build/docs/layout.md --img build/docs/img", False),
                  (f"python -m ovflow.report.layout --out {ROOT}/docs/layout.md", True),
                  ("python -m x --out=docs/x.md", True),
                  ("echo x >docs/x.md", True),
                  ("cp build/docs/img/a.png ./docs/img/", True),
                  ("python -m ovflow.report.docs refresh", True)):
    check(bool(docs_writes(cmd)) == want, f"scanner: {cmd!r} {'not ' if want else ''}taken as a write into docs/")


def guard_case(use_git: bool) -> None:
    """The guard in a throwaway tree: nothing changed, a tracked file written, a new file, a
    removed file, a file it is told the run writes, and build/ (never watched)."""
    with tempfile.TemporaryDirectory() as t:
        root = Path(t).resolve()
        (root / "docs").mkdir()
        (root / "docs" / "a.md").write_text("a\n")
        (root / "docs" / "b.md").write_text("b\n")
        (root / "sizing").mkdir()
        (root / "sizing" / "s.toml").write_text("s\n")
        if use_git:
            subprocess.run(["git", "init", "-q", str(root)], check=True)
            subprocess.run(["git", "-C", str(root), "add", "."], check=True)
        how = "with git" if use_git else "without git"
        saved = tracked.fingerprint(root, use_git)
        check(set(saved) == {"docs/a.md", "docs/b.md", "sizing/s.toml"}, f"guard {how}: watches {sorted(saved)}")
        (root / "build").mkdir()
        (root / "build" / "x.md").write_text("x\n")
        check(tracked.changed_since(saved, root, use_git=use_git) == [],
              f"guard {how}: a file under build/ or nothing taken as a change")
        (root / "docs" / "a.md").write_text("a, rewritten\n")
        (root / "docs" / "new.md").write_text("new\n")
        (root / "docs" / "b.md").unlink()
        (root / "sizing" / "s.toml").write_text("s, re-sized\n")
        got = tracked.changed_since(saved, root, allow=["sizing/*"], use_git=use_git)
        check(got == ["docs/a.md", "docs/b.md", "docs/new.md"],
              f"guard {how}: named {got}, not the written, removed and new docs/ pages alone")


def page_cases() -> None:
    """A generator given --doc and --out reads the doc and leaves it as it was; docs.update
    takes a page's run regions into the doc of the same name, and keeps the doc's prose and
    its committed-input regions (which the page may hold in an older state)."""
    from ovflow.report import docs
    with tempfile.TemporaryDirectory() as t:
        t = Path(t).resolve()
        doc, page = t / "docs" / "p.md", t / "build" / "docs" / "p.md"
        doc.parent.mkdir(parents=True)
        head = "# p\n\nprose\n\n"
        old = docs.wrap("device-doc", "ovflow/report/device.py", "device", "Generated by old", design=None)
        kept = docs.wrap(docs.REFRESH_TARGET, docs.THIS, "stage-arrays", "committed", design=None)
        doc.write_text(head + old + "\n" + kept)
        before = doc.read_text()
        with contextlib.redirect_stdout(io.StringIO()):
            docs.region_main("x", "device-doc", "ovflow/report/device.py", "device", None,
                             lambda build: "Generated by new", ["--doc", str(doc), "--out", str(page)])
        check(doc.read_text() == before and "Generated by new" in page.read_text()
              and page.read_text().startswith(head), "--doc with --out: the doc written, or the page not made from it")
        doc.write_text(before.replace("prose", "prose edited since").replace("committed", "committed, newer"))
        (page.parent / "img").mkdir()
        (page.parent / "img" / "p.png").write_bytes(b"png")
        ch = docs.update(page.parent, doc.parent, root=t)
        got = doc.read_text()
        check(ch == ["docs/p.md", "docs/img/p.png"] and "Generated by new" in got and "Generated by old" not in got
              and "prose edited since" in got and "committed, newer" in got and (doc.parent / "img" / "p.png").is_file(),
              f"docs.update: changed {ch}, the doc now {got!r}")


page_cases()
# without git (a tree from an archive) the guard walks the tree; with it, git's own list
if shutil.which("git"):
    guard_case(use_git=True)
guard_case(use_git=False)

print("\n".join(failed))
print(f"outputs: {passed} passed, {len(failed)} failed")
sys.exit(1 if failed else 0)
