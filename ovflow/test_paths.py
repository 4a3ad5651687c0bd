#!/usr/bin/env python3
"""Bad paths never harm a user's files: a run-folder name from an option (--tag, --run-dir)
can neither leave build/ nor empty a folder this flow did not make; an impossible --vcc is
refused before anything runs. Each case: one-line error, exit 2, and the victim folder and its
file untouched. And a bench that gets SIGTERM while ngspice runs ends its child and says so in
one line. Prints 'paths: N passed, N failed'."""
import subprocess
import sys
import tempfile
from pathlib import Path

from ovflow import common

common.no_args(__doc__)
ROOT = common.ROOT
PY = sys.executable
failed, passed = [], 0


def victim(parent: Path) -> Path:
    v = parent / "victim"
    v.mkdir(parents=True, exist_ok=True)
    (v / "notes.txt").write_text("a user's file\n")
    return v


def case(name: str, cmd: list[str], v: Path):
    global passed
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    err = r.stderr.strip().splitlines()
    ok = (r.returncode == 2 and len(err) == 1 and (v is None or (v / "notes.txt").is_file()
          and sorted(p.name for p in v.iterdir()) == ["notes.txt"]))
    if ok:
        passed += 1
    else:
        failed.append(f"{name}: exit {r.returncode}, stderr {err[-3:]}, victim now "
                      f"{sorted(p.name for p in v.iterdir()) if v and v.is_dir() else 'gone or none'}")


with tempfile.TemporaryDirectory() as t:
    outside = victim(Path(t))
    rel = Path("../" * 12) / str(outside).lstrip("/")
    case("rivals.sp --tag escaping build/", [PY, "-m", "ovflow.rivals.sp", "ce2", "--tag", str(rel)], outside)
    case("drclvs drc --run-dir outside build/",
         [PY, "-m", "ovflow.signoff.drclvs", "drc", "--gds", str(ROOT / "README.md"), "--top", "x",
          "--run-dir", str(outside)], outside)
inside = victim(ROOT / "build" / "test-paths")
(inside / common.RUN_MARK).unlink(missing_ok=True)
fake_gds = ROOT / "build" / "test-paths" / "x.gds"
fake_gds.write_text("not a gds\n")
case("drclvs lvs --run-dir on a folder in build/ this flow did not make",
     [PY, "-m", "ovflow.signoff.drclvs", "lvs", "--gds", str(fake_gds), "--cdl", str(fake_gds), "--top", "x",
      "--run-dir", str(inside)], inside)
# a bench refuses an impossible supply before it runs anything
case("rivals.ls --vcc 0", [PY, "-m", "ovflow.rivals.ls", "ce2", "--vcc", "0"], None)
# an override that is not a finite number, or not in the sizing
for bad in ("res.stab_output=nan", "res.stab_output=1e400", "nosuch.x=1", "res.stab_output=abc"):
    case(f"rivals.sp --set {bad}", [PY, "-m", "ovflow.rivals.sp", "ce2", "--set", bad, "--tag", "badset"], None)
if (ROOT / "build" / "ce2" / "sp" / "typ_badset").exists():
    failed.append("a refused override left its run folder build/ce2/sp/typ_badset")


def sigterm_case():
    """SIGTERM to a bench while its ngspice runs: the bench ends its child, says so in one
    line and exits non-zero (an S-parameter run under its own tag: no other target of make
    test shares its run folder)."""
    import os
    import signal
    import time
    global passed
    p = subprocess.Popen([PY, "-m", "ovflow.rivals.sp", "ce2", "--tag", "test_sigterm"], cwd=ROOT,
                         stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    kids = []
    for _ in range(20000):     # a bounded number of polls for the ngspice child
        kids = subprocess.run(["pgrep", "-P", str(p.pid), "ngspice"], capture_output=True,
                              text=True).stdout.split()
        if kids or p.poll() is not None:
            break
        time.sleep(0.005)
    if not kids:
        p.kill()
        failed.append("SIGTERM: the bench's ngspice child never appeared")
        return
    p.send_signal(signal.SIGTERM)
    err = p.communicate()[1].strip().splitlines()
    gone = True
    for _ in range(20000):     # the child is ended (bounded polls)
        gone = not any(Path(f"/proc/{k}").exists() for k in kids)
        if gone:
            break
        time.sleep(0.005)
    if p.returncode != 0 and len(err) == 1 and err[0].startswith("interrupted") and gone:
        passed += 1
    else:
        failed.append(f"SIGTERM during a bench: exit {p.returncode}, stderr {err[-3:]}, "
                      f"child {'ended' if gone else 'still running'}")
        for k in kids:
            try:
                os.kill(int(k), signal.SIGKILL)
            except OSError:
                pass


sigterm_case()
# a sizing table or bias file holding nan or inf is refused by key (TOML allows both)
from ovflow.rivals import netlist as _nl
for table, want in (({"rival": {"ce2": {"stage": [{"re_ohm": 1.0}, {"re_ohm": float("nan")}]}}},
                     "rival.ce2.stage[1].re_ohm"), ({"par": {"x": float("inf")}}, "par.x"),
                    ({"par": {"x": 1.0, "y": [2, 3]}}, "")):
    got = _nl._non_finite(table)
    if got == want:
        passed += 1
    else:
        failed.append(f"non-finite sizing value: found {got!r}, expected {want!r}")
print("\n".join(failed))
print(f"paths: {passed} passed, {len(failed)} failed")
sys.exit(1 if failed else 0)
