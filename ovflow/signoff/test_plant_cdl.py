#!/usr/bin/env python3
"""The LVS-netlist plants change exactly what they say (tests/cases/signoff/plant_cdl/): a size
edit moves one value of one device by exactly one manufacturing-grid step (the technology
file's) or one finger, in the value's own notation; a swap exchanges exactly two ports of one
subcircuit line that the top cell instantiates by position; a missing element, model or port, a
swap in the top cell's own line, an output onto the input are one-line errors that write
nothing; an edit that is not what it says is refused. No LVS run. Prints 'N passed, N failed'."""
import os
import re
import subprocess
import sys
from decimal import Decimal

from ovflow import common
from ovflow.common import OvError
from ovflow.signoff import plant_cdl

common.no_args(__doc__)

CDL = common.ROOT / "tests" / "cases" / "signoff" / "plant_cdl" / "block.cdl"
RUNS = common.ROOT / "build" / "test-plant-cdl"
TEXT = CDL.read_text()
GRID = int(common.load_tech()["kit"]["grid_nm"])
passed, failed = 0, []


def check(name: str, ok: bool, detail: str = "") -> None:
    global passed
    if ok:
        passed += 1
    else:
        failed.append(f"{name}: {detail}")


def metres(v: str) -> Decimal:
    """A SPICE length read here on its own (not through the module under test)."""
    for suffix, p in (("u", -6), ("n", -9)):
        if v.endswith(suffix):
            return Decimal(v[:-1]).scaleb(p)
    return Decimal(v)


def diff(a: str, b: str) -> list[tuple[str, str]]:
    la, lb = a.splitlines(), b.splitlines()
    if len(la) != len(lb):
        return [("<line count>", f"{len(la)} -> {len(lb)}")]
    return [(x, y) for x, y in zip(la, lb) if x != y]


def size_case(name, want_line, key, step, **kw):
    """One size edit: exactly one line changed, that line's words equal but for key=, whose
    value moved by exactly `step` (metres, or fingers for Nx)."""
    try:
        out, what = plant_cdl.plant_size(TEXT, grid_nm=kw.pop("grid", GRID), **kw)
    except OvError as e:
        check(name, False, f"refused: {e}")
        return
    d = diff(TEXT, out)
    if len(d) != 1 or not d[0][0].startswith(want_line):
        check(name, False, f"lines changed: {d}")
        return
    wa, wb = d[0][0].split(), d[0][1].split()
    moved = [(x, y) for x, y in zip(wa, wb) if x != y]
    ok = len(wa) == len(wb) and len(moved) == 1 and moved[0][0].split("=")[0] == key
    if ok:
        old, new = (m.split("=", 1)[1] for m in moved[0])
        got = int(new) - int(old) if key == "Nx" else metres(new) - metres(old)
        ok = got == step
        detail = f"{key} {old} -> {new}, moved {got}, expected {step} ({what})"
    else:
        detail = f"words changed: {moved}"
    check(name, ok and out.endswith("\n"), detail)


step = Decimal(GRID).scaleb(-9)
# first rppd / cap_cmim of the top cell: the stabilising rppd's l and the input MIM's w
size_case("rppd l +1 step (top cell, by model)", "RRs1 ", "l", step, param="l", steps=1, kind="rppd")
size_case("cap_cmim w +1 step (top cell, by model)", "CCin ", "w", step, param="w", steps=1, kind="cap_cmim")
size_case("rppd w +1 step (by name)", "RRs1 ", "w", step, param="w", steps=1, element="RRs1")
# a subcell, suffix notation on a continuation line, one step down
size_case("rppd l -1 step (continuation line, 15.5u)", "+ l=", "l", -step, param="l", steps=-1,
          element="RRM", cell="bias")
size_case("MOS W +1 step (32u)", "MM0 ", "W", step, param="W", steps=1, kind="sg13_lv_pmos", cell="bias")
size_case("HBT Nx +1 finger", "Q0 C b0 E SUB npn13G2 le=0.9e-6 we=0.07e-6 Nx=2", "Nx", 1, param="Nx",
          steps=1, kind="npn13G2", cell="arr")
# the step is the technology's grid, not a constant: a 10 nm grid moves 10 nm
size_case("grid from the technology (10 nm)", "RRs1 ", "l", Decimal("10e-9"), param="l", steps=1,
          kind="rppd", grid=10)
# the value keeps its exponent and its decimals (0.625e-6 -> 0.6xxe-6, not 6.3e-07)
out, what = plant_cdl.plant_size(TEXT, "l", 1, GRID, kind="rppd")
check("notation kept", re.search(r"^RRs1 .* l=0\.6\d\de-6 ", out, re.M) is not None
      and "l=0.625e-6 ->" in what, what)


def swap_case(name, sub, a, b, **kw):
    """One swap: exactly the .SUBCKT line of `sub` changed, its words equal but for a and b
    exchanged."""
    try:
        out, what = plant_cdl.plant_swap(TEXT, a, b, **kw)
    except OvError as e:
        check(name, False, f"refused: {e}")
        return
    d = diff(TEXT, out)
    ok = len(d) == 1 and d[0][0].split()[0].upper() == ".SUBCKT" and d[0][0].split()[1] == sub
    if ok:
        wa, wb = d[0][0].split(), d[0][1].split()
        want = [b if w == a else a if w == b else w for w in wa]
        ok = wb == want
    check(name, ok, f"lines changed: {d} ({what if ok else ''})")


# the default: the largest subcircuit called by position that has both ports
swap_case("C and B swapped in the largest array", "big", "C", "B")
swap_case("C and B swapped in a named array", "arr", "C", "B", subckt="arr")
swap_case("ports apart in the line (vcc, out)", "bias", "vcc", "out")


def refused(name, fn, words):
    try:
        fn()
        check(name, False, "not refused")
    except OvError as e:
        check(name, words in str(e) and "\n" not in str(e), f"'{e}' lacks '{words}'")


refused("missing element", lambda: plant_cdl.plant_size(TEXT, "l", 1, GRID, element="RX9"), "no element RX9")
refused("missing model", lambda: plant_cdl.plant_size(TEXT, "w", 1, GRID, kind="rhigh"), "no element of model rhigh")
refused("parameter not on the device", lambda: plant_cdl.plant_size(TEXT, "Nx", 1, GRID, kind="rppd"), "0 'Nx='")
refused("missing port", lambda: plant_cdl.plant_swap(TEXT, "C", "X"), "ports C and X")
refused("missing port, named subcircuit", lambda: plant_cdl.plant_swap(TEXT, "C", "X", "arr"), "port X appears 0 times")
refused("swap in the top cell's own line", lambda: plant_cdl.plant_swap(TEXT, "IN", "OUT", "top"), "by name")
refused("subcircuit called by pin name only", lambda: plant_cdl.plant_swap(TEXT, "P", "M", "named"), "by position")
refused("no finger left", lambda: plant_cdl.plant_size(TEXT, "Nx", -2, GRID, kind="npn13G2", cell="arr"), "no finger")

# the self-check bites: an edit two steps long, or a swap that writes something else, is refused
keep_shifted, keep_replace = plant_cdl.shifted, plant_cdl.replace
plant_cdl.shifted = lambda v, s: keep_shifted(v, 2 * s)
refused("a size edit off by a step", lambda: plant_cdl.plant_size(TEXT, "l", 1, GRID, kind="rppd"), "refused")
plant_cdl.shifted = keep_shifted
plant_cdl.replace = lambda lines, tok, new: keep_replace(lines, tok, new + "x")
refused("a swap that writes other ports", lambda: plant_cdl.plant_swap(TEXT, "C", "B"), "refused")
plant_cdl.replace = keep_replace

# the command: one line on stdout and the copy on success; one line on stderr, exit 2 and no
# file on bad input
RUNS.mkdir(parents=True, exist_ok=True)
for p in RUNS.glob("*.cdl"):
    p.unlink()
env = dict(os.environ, PYTHONPATH=str(common.ROOT))


def command(name, args, ok, words):
    dest = RUNS / f"{len(failed) + passed}.cdl"
    r = subprocess.run([sys.executable, "-m", "ovflow.signoff.plant_cdl", *args, "--cdl", str(CDL),
                        "--out", str(dest)], capture_output=True, text=True, env=env)
    text = (r.stdout if ok else r.stderr).strip()
    good = (r.returncode == 0) == ok and dest.is_file() == ok and words in text and len(text.splitlines()) == 1
    check(name, good, f"exit {r.returncode}, file {dest.is_file()}, '{text}'")


command("command size", ["size", "--kind", "rppd", "--param", "l"], True, "RRs1 (rppd in top): l=0.625e-6")
command("command swap", ["swap", "--ports", "C", "B"], True, ".SUBCKT big: ports C and B swapped")
command("command missing element", ["size", "--element", "RX9", "--param", "l"], False, "no element RX9")
command("command missing port", ["swap", "--ports", "C", "X", "--subckt", "arr"], False, "port X")
r = subprocess.run([sys.executable, "-m", "ovflow.signoff.plant_cdl", "size", "--kind", "rppd", "--param",
                    "l", "--cdl", str(CDL), "--out", str(CDL)], capture_output=True, text=True, env=env)
check("command onto its input", r.returncode == 2 and "is the netlist itself" in r.stderr
      and CDL.read_text() == TEXT, f"exit {r.returncode}, '{r.stderr.strip()}'")

print("\n".join(failed))
print(f"plant_cdl: {passed} passed, {len(failed)} failed")
sys.exit(1 if failed else 0)
