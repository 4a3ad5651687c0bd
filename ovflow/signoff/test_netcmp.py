#!/usr/bin/env python3
"""The comparison of a block's LVS netlist with the netlist its benches simulate
(ovflow/signoff/netcmp.py) gets its verdicts: case c-9 (tests/fixtures/cases/c-9, each LVS
netlist against the simulated block in the S-parameter bench's deck: agree; differ naming
CCin / XCin; differ naming RRr2 / XRr2, one line each, every cap_cmim and rppd of the top cell
compared), the planted differences of tests/cases/signoff/netcmp/plants.toml (each kind of
difference reported as it says), a difference reaching the LVS row's miss line, and bad input
as a one-line error. No LVS run. Prints 'N passed, N failed'."""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from ovflow import common
from ovflow.common import OvError
from ovflow.report import spec as check_spec
from ovflow.signoff import drclvs, netcmp

common.no_args(__doc__)

ROOT = common.ROOT
CASE = ROOT / "tests" / "fixtures" / "cases" / "c-9"
PLANTS = ROOT / "tests" / "cases" / "signoff" / "netcmp" / "plants.toml"
RUNS = ROOT / "build" / "test-netcmp"
passed, failed = 0, []


def check(name: str, ok: bool, detail: str = "") -> None:
    global passed
    print(f"{name}: {'ok' if ok else 'WRONG'}{': ' + detail if detail else ''}")
    if ok:
        passed += 1
    else:
        failed.append(name)


def run(lvs_text: str, sim_text: str | None = None, tag: str = "case") -> netcmp.Compare:
    """The LVS netlist (text) against the case's simulated block (or sim_text in its place),
    in the S-parameter bench's deck as the project renders it."""
    d = RUNS / tag
    d.mkdir(parents=True, exist_ok=True)
    block = CASE / "sim_ce2.sp"
    if sim_text is not None:
        block = d / "sim_ce2.sp"
        block.write_text(sim_text)
    deck = netcmp.bench_deck("ce2", d / "bench", block, CASE / "sim_parts.sp")
    return netcmp.compare(netcmp.read_text(lvs_text, "lvs.cdl"), deck, "ce2")


def top_cell_devices(text: str, models=("cap_cmim", "rppd")) -> int:
    """cap_cmim and rppd elements of the LVS top cell ce2, counted here on their own."""
    body = text.split(".SUBCKT ce2 ", 1)[1].split(".ENDS ce2", 1)[0]
    return sum(1 for l in body.splitlines()[1:] if re.match(r"^[CR]\S*\s", l)
               and any(f" {m} " in l for m in models))


# --- case c-9: the verdict each file must get
lvs = (CASE / "lvs_ce2.cdl").read_text()
want = {"lvs_ce2.cdl": None, "lvs_ce2_cin_0p8.cdl": ("CCin / XCin", ("w", "l")),
        "lvs_ce2_rrr2_l_step.cdl": ("RRr2 / XRr2", ("l",))}
for f, w in want.items():
    text = (CASE / f).read_text()
    try:
        c = run(text, tag="c-9")
    except OvError as e:
        check(f"c-9 {f}", False, f"refused: {e}")
        continue
    top = [p for p in c.pairs if p[0] == "" and p[3] in ("cap_cmim", "rppd")]
    n = top_cell_devices(text)
    check(f"c-9 {f}: every cap_cmim and rppd of the top cell compared", n > 0 and len(top) == n,
          f"{len(top)} of {n}")
    if w is None:
        check(f"c-9 {f}: agree", not c.diffs, "; ".join(c.diffs) or f"{len(c.pairs)} device pairs")
    else:
        names, params = w
        ok = (len(c.diffs) == 1 and c.diffs[0].startswith(names + ":")
              and [p.split()[0] for p in c.diffs[0].split(": ", 1)[1].split(", ")] == list(params))
        check(f"c-9 {f}: differ naming {names}", ok, "; ".join(c.diffs) or "no difference")

# the command: exit 0 agree, 1 differ, 2 a one-line error
for f, rc_want in (("lvs_ce2.cdl", 0), ("lvs_ce2_cin_0p8.cdl", 1)):
    r = subprocess.run([sys.executable, "-m", "ovflow.signoff.netcmp", "--cdl", str(CASE / f), "--rival", "ce2",
                        "--block", str(CASE / "sim_ce2.sp"), "--parts", str(CASE / "sim_parts.sp"),
                        "--work", str(RUNS / "cli")], capture_output=True, text=True, cwd=ROOT)
    check(f"command on c-9 {f}: exit {rc_want}", r.returncode == rc_want, r.stdout.strip().splitlines()[-1:]
          and r.stdout.strip().splitlines()[-1] or r.stderr.strip())

# --- planted differences: each bites as it says
plants = common.load_toml(PLANTS)["plant"]
sim = (CASE / "sim_ce2.sp").read_text()
for p in plants:
    base = lvs if p["file"] == "lvs" else sim
    if base.count(p["find"]) != 1:
        check(f"plant '{p['name']}'", False, f"'{p['find']}' occurs {base.count(p['find'])} times, not once")
        continue
    edited = base.replace(p["find"], p["put"])
    try:
        c = run(edited, tag="plant") if p["file"] == "lvs" else run(lvs, edited, tag="plant")
    except OvError as e:
        check(f"plant '{p['name']}'", False, f"refused: {e}")
        continue
    if p["expect"] == "agree":
        check(f"plant '{p['name']}': agree", not c.diffs, "; ".join(c.diffs))
        continue
    missing = [e for e in p["expect"] if e not in c.diffs]
    count = p.get("lines")
    ok = not missing and (count is None or len(c.diffs) == count)
    check(f"plant '{p['name']}'", ok, f"missing {missing}; got {c.diffs}" if not ok else c.diffs[0])

# --- a difference reaches the LVS row: the figure is a mismatch and its miss line names it
rows = check_spec.load_rows(ROOT / "spec" / "spec.toml")
_, checks = check_spec.load_blocks(ROOT / "spec" / "blocks.toml", rows, ROOT / "sizing" / "sizing.toml")
lvs_row = next(r for r in checks if r["id"] == "lvs")
c = run((CASE / "lvs_ce2_cin_0p8.cdl").read_text(), tag="gate")
note = f"the LVS netlist is not the netlist the benches simulate: {netcmp.summary(c)}"
# the figure files go to a temporary folder: under build/ the run's own check (which reads
# every build/**/figures/*.json) would take them for ce2's sign-off
gate_tmp = tempfile.TemporaryDirectory(prefix="ovflow-test-netcmp-")
for code_l, why, want_miss in ((1, note, True), (0, "", False)):
    figs_dir = Path(gate_tmp.name) / f"figures_{code_l}" / "ce2" / "figures"
    drclvs.write_signoff_figures(figs_dir, "layout", "ce2", "layout", 0, 0, code_l, RUNS, "test", lvs_why=why)
    figs = check_spec.load_figures([figs_dir / "lvs_layout.json"])
    opened = check_spec.open_figures([dict(name="ce2", rows=[lvs_row], corners={"lvs": ["layout"]})], figs)
    if want_miss:
        check("a difference is an LVS miss naming the devices",
              len(opened) == 1 and "CCin / XCin" in opened[0]["why"], str(opened))
    else:
        check("an agreeing LVS netlist passes the LVS row", not opened, str(opened))

# --- bad input: one-line errors
bad = {"a value that is no number": lvs.replace("CCin IN n1 cap_cmim w=10.040e-6", "CCin IN n1 cap_cmim w=abc"),
       "no top cell": lvs.replace(".SUBCKT ce2 ", ".SUBCKT ce3 ").replace(".ENDS ce2", ".ENDS ce3"),
       "a subcircuit without .ENDS": lvs.replace(".ENDS ce2\n", "")}
for name, text in bad.items():
    try:
        c = run(text, tag="bad")
        check(f"bad input ({name}): refused", False, f"compared: {c.diffs[:2]}")
    except OvError as e:
        check(f"bad input ({name}): refused in one line", "\n" not in str(e) and bool(str(e)), str(e))
no_head = re.sub(r"^\* tl_in_shunt_b: lossy microstrip.*\n", "", (CASE / "sim_parts.sp").read_text(), flags=re.M)
try:
    d = RUNS / "bad"
    d.mkdir(parents=True, exist_ok=True)
    (d / "parts.sp").write_text(no_head)
    deck = netcmp.bench_deck("ce2", d / "bench", CASE / "sim_ce2.sp", d / "parts.sp")
    netcmp.compare(netcmp.read_text(lvs, "lvs.cdl"), deck, "ce2")
    check("bad input (a line without its header): refused", False, "compared")
except OvError as e:
    check("bad input (a line without its header): refused in one line", "tl_in_shunt_b" in str(e), str(e))

print(f"netcmp: {passed} passed, {len(failed)} failed")
sys.exit(1 if failed else 0)
