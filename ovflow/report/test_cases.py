#!/usr/bin/env python3
"""Planted figure cases (tests/fixtures/cases/c-*/, each with a README giving the verdict it must
get), run through the flow's own code: the gate on rows once met (c-1), the stability row
(c-3), a planted fault against a voided nominal (c-5), the 3-dB band of the S-parameter bench
(c-6), a corner or master length not measured (c-7), the unit-cell spread held at the short
form's draws (c-8), the serial words of the trim register's case table (c-10: the
co-simulation and the register alone run its rows in make test's trim targets), an area
estimate that is not a measurement (c-11). Prints one line per case and 'N passed, N
failed'; exit 1 on any disagreement."""
import json
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from ovflow import common
from ovflow.report import spec as check_spec

common.no_args(__doc__)

ROOT = common.ROOT
CASES = ROOT / "tests" / "fixtures" / "cases"
TMP = ROOT / "build" / "test-cases"
TMP.mkdir(parents=True, exist_ok=True)
passed, failed = 0, []


def verdict(name: str, ok: bool, text: str) -> None:
    global passed
    print(f"{name}: {'ok' if ok else 'WRONG'}: {text}")
    if ok:
        passed += 1
    else:
        failed.append(name)


def gate(folder, *extra) -> tuple[int, str]:
    """The gate CI applies to its own run's figures (make check-report's command), on a case
    folder: (exit code, the gate's section of the output)."""
    r = subprocess.run([sys.executable, "-m", "ovflow.report.spec", "--spec", str(ROOT / "spec" / "spec.toml"),
                        "--blocks", str(ROOT / "spec" / "blocks.toml"), "--sizing", str(ROOT / "sizing" / "sizing.toml"),
                        "--figures", str(folder), "--open-list", str(TMP / "open.txt"), "--report",
                        "--met", str(ROOT / "spec" / "met.toml"), *extra],
                       capture_output=True, text=True, cwd=ROOT)
    text = r.stdout + r.stderr
    return r.returncode, text[text.find("######## Rows once met"):]


def gate_verdict(label: str, folder: Path, want: set | None, *extra, why: str = "") -> None:
    """The gate on a case folder must exit 0 naming nothing (want None), or exit 1 naming
    exactly the (block, row, corner) of want, each line saying `why` where given."""
    rc, text = gate(folder, *extra)
    got = missed(text)
    ok = (rc == 0 and not got) if want is None else (
        rc == 1 and set(got) == want and all(why in l for l in got.values()))
    verdict(label, ok, f"exit {rc}, missed {sorted(got) or 'nothing'}"
            + ("" if want is None else f", expected {sorted(want)}" + (f" {why}" if why else "")))


def missed(text: str) -> dict[tuple[str, str, str], str]:
    """{(block, row, corner): line} of the gate's MET ROWS MISSED list."""
    if "MET ROWS MISSED" not in text:
        return {}
    body = text.split("MET ROWS MISSED", 1)[1].split("MET IN THIS RUN", 1)[0]
    return {tuple(l.split()[:3]): l for l in body.splitlines()[1:] if l.startswith("  ")}


# c-1: rows once met fail when missed. The case's figure files hold some benches' figures of
# ce2 only: the gate judges the rows they hold (and would fail every other row of the record as
# not measured, checked last).
c1 = CASES / "c-1"
rows = {r["id"]: r for r in check_spec.load_rows(ROOT / "spec" / "spec.toml")}
blocks_all, checks = check_spec.load_blocks(ROOT / "spec" / "blocks.toml", list(rows.values()),
                                            ROOT / "sizing" / "sizing.toml")
met_all = check_spec.load_met(ROOT / "spec" / "met.toml", blocks_all)
by_fig = {r["figure"]: r["id"] for r in list(rows.values()) + checks}
held = check_spec.load_figures([c1 / "base"])["ce2"]
case_rows = sorted({by_fig[f] for c in held.values() for f in c if f in by_fig})
want_rows = sorted(["gain", "bw3db", "s11", "kmin", "iq", "area", "drc", "lvs"])
verdict("c-1 rows held by base", case_rows == want_rows, f"{case_rows}")
scope = ["--only-blocks", "ce2", "--only-rows", ",".join(case_rows)]
C1 = {"base": None,
      "gain_slow_just_under": ("ce2", "gain", "slow"),
      "iq_fast_just_over": ("ce2", "iq", "fast"),
      "s11_typ_just_over": ("ce2", "s11", "typ"),
      "area_just_over": ("ce2", "area", "typ"),
      "drc_one_violation": ("ce2", "drc", "layout"),
      "lvs_mismatch": ("ce2", "lvs", "layout")}
for folder, want in C1.items():
    gate_verdict(f"c-1 {folder}", c1 / folder, None if want is None else {want}, *scope)
# the record itself: base passes the scoped gate only if the record holds those rows of ce2
# (a record without them would pass every folder); and the whole record fails base, whose
# files lack the other rows ce2 has met: a row met before and not measured fails too
met = {m["name"]: m for m in met_all}
recorded = sorted(r["id"] for r in met.get("ce2", {}).get("rows", []))
verdict("c-1 record holds the case's rows of ce2", set(want_rows) - {"drc", "lvs"} <= set(recorded),
        f"{recorded}")
rc, text = gate(c1 / "base", "--only-blocks", "ce2")
got = missed(text)
unmeasured = {k: l for k, l in got.items() if k[1] not in want_rows}
verdict("c-1 base against the whole record of ce2", rc == 1 and set(got) == set(unmeasured) and
        bool(unmeasured) and all("not measured" in l for l in unmeasured.values()),
        f"exit {rc}, {len(unmeasured)} recorded row(s) not measured in the case")

# c-6: the 3-dB band from the gain's maximum over the sweep, through the S-parameter bench's
# own figure code (rivals/sp.py figures_from) on the Touchstone files it wrote; the band's edges
# within one frequency step of the case's, and the bw3db row's verdict
import skrf
from ovflow.rivals import sp as rival_sp
C6 = {"cascode2_typ": (15.00, 17.50, False), "cascode2_slow": (14.25, 17.00, False),
      "cascode2_fast": (16.00, 18.25, False), "ce2_typ": (24.25, 33.50, True)}
bw_row = rows["bw3db"]
for name, (lo, hi, ok_want) in C6.items():
    net = skrf.Network(str(CASES / "c-6" / f"{name}.s2p"))
    figs = rival_sp.figures_from(net, net.f)
    step = (net.f[1] - net.f[0]) / 1e9
    ok = bool(check_spec.margin(bw_row, figs["bw3db_ghz"]) >= 0)
    edges = abs(figs["band_lo_ghz"] - lo) <= step + 1e-9 and abs(figs["band_hi_ghz"] - hi) <= step + 1e-9
    verdict(f"c-6 {name}", edges and ok is ok_want,
            f"band {figs['band_lo_ghz']:.2f}-{figs['band_hi_ghz']:.2f} GHz around {figs['f_peak_ghz']:.2f} GHz, "
            f"bw3db {figs['bw3db_ghz']:.2f} GHz {'PASS' if ok else 'FAIL'} (expected {lo:.2f}-{hi:.2f}, "
            f"{'PASS' if ok_want else 'FAIL'})")

# c-3: the stability row, K > 1 (strict), judged on the differential and the common-mode K,
# by the checker's own command on each folder
C3 = {"k_equal_1_slow": (1, "slow", "FAIL"), "k_just_over_1": (0, None, "PASS"),
      "diff_cm_unstable_fast": (1, "fast", "FAIL")}
for folder, (rc_want, corner, word) in C3.items():
    r = subprocess.run([sys.executable, "-m", "ovflow.report.spec", "--spec", str(ROOT / "spec" / "spec.toml"),
                        "--figures", str(CASES / "c-3" / folder)], capture_output=True, text=True, cwd=ROOT)
    line = next((l for l in r.stdout.splitlines() if l.startswith("Rollett K")), "")
    ok = r.returncode == rc_want and line.rstrip().endswith(word) and (corner is None or f"({corner}" in line)
    verdict(f"c-3 {folder}", ok, f"exit {r.returncode}: {' '.join(line.split())}")

# c-5: a planted fault judged against a nominal Psat that its own time-step check voided, through
# the planted faults' verdict code (rivals/fault.py judge, the dropped unit's Psat-fall rule of the
# diff rival's output array): never caught
from ovflow.rivals import fault as rival_fault
from ovflow.rivals import netlist as rival_netlist
c5 = CASES / "c-5"
units = rival_netlist.load_sizing("diff")[0]["arrays"]["output"]["units"]
drop = rival_fault.drop_min_db(units)
nominal = json.loads((c5 / "nominal_ls_typ.json").read_text())
verdict("c-5 the diff rival's Psat-fall threshold", abs(drop - 0.312) < 0.0005, f"{drop:.3f} dB ({units} cells)")
for name in ("fault_no_fall_ls_typ.json", "fault_fall_ls_typ.json"):
    res = rival_fault.judge(rows["psat"], nominal, json.loads((c5 / name).read_text()), drop, "ls")
    verdict(f"c-5 {name}", res["verdict"].startswith("inconclusive"), res["verdict"])
# ...and the same two against that nominal with its Psat counted: the rule itself still bites
counted = dict(nominal, invalid={})
for name, want in (("fault_no_fall_ls_typ.json", "not caught"), ("fault_fall_ls_typ.json", "caught")):
    res = rival_fault.judge(rows["psat"], counted, json.loads((c5 / name).read_text()), drop, "ls")
    verdict(f"c-5 {name} against a counted nominal", res["verdict"] == want, res["verdict"])

# c-7: a corner or a master length that was not measured fails the gate. base/ is one make
# test run's figure files; each case removes ONE file. Then every file of base/ in turn: the
# gate must fail exactly when the file held a figure of a row the record (or a block's DRC or
# LVS) names at that file's corner, and name just those rows.
c7 = CASES / "c-7"


# Case copies live in a temporary folder: under build/ the run's own check, which reads every
# build/**/figures/*.json, would take their planted figures for the run's.
COPIES = tempfile.TemporaryDirectory(prefix="ovflow-test-cases-")


def case_copy(name: str, base: Path) -> Path:
    """A fresh copy of a case's base/ in the temporary folder, as <name>."""
    dst = Path(COPIES.name) / name
    shutil.rmtree(dst, ignore_errors=True)
    shutil.copytree(base, dst)
    return dst


C7 = {"base": (None, None),
      "trim_slow_ce2": ("ce2/figures/trim_slow.json", {("ce2", "trim", "slow")}),
      "trim_fast_diff": ("diff/figures/trim_fast.json", {("diff", "trim", "fast")}),
      "dac5_drc_rl14": ("dac5/figures/drc_rl14.json", {("dac5", "drc", "rl14")}),
      "dac5_lvs_rl15.5": ("dac5/figures/lvs_rl15.5.json", {("dac5", "lvs", "rl15.5")}),
      "ce2_drc": ("ce2/layout/figures/drc_layout.json", {("ce2", "drc", "layout")}),
      "pa_ce2_output_lvs": ("spread/pa_ce2_output/figures/lvs_layout.json", {("pa_ce2_output", "lvs", "layout")})}
for name, (rm, want) in C7.items():
    folder = case_copy(f"c-7-{name}", c7 / "base")
    if rm:
        (folder / rm).unlink()
    gate_verdict(f"c-7 {name}", folder, want, "--met-complete", why="not measured")

draws_short = check_spec.mc_draws_required("short")
named = {}   # (block, row) -> corners the gate holds: the record's, and every block's DRC/LVS
for b in blocks_all:
    for r in b["rows"]:
        if r["id"] in check_spec.SIGNOFF_CHECKS:
            named[(b["name"], r["id"])] = set(b["corners"][r["id"]])
for m in met_all:
    for r in m["rows"]:
        named.setdefault((m["name"], r["id"]), set()).update(m["corners"][r["id"]])
fig_rows = {}   # figure -> row ids judging it (a row's own figure and its terms)
for r in list(rows.values()) + checks:
    for f in check_spec.row_figures(r):
        fig_rows.setdefault(f, set()).add(r["id"])
base_files = sorted((c7 / "base").glob("**/figures/*.json"))
wrong = []
for fp in base_files:
    d = json.loads(fp.read_text())
    want = {(d["design"], rid, d["corner"]) for f in d["figures"] for rid in fig_rows.get(f, ())
            if d["corner"] in named.get((d["design"], rid), ())}
    figs = check_spec.load_figures([f for f in base_files if f != fp])
    misses, _ = check_spec.met_gate(blocks_all, met_all, figs, draws=draws_short)
    got = {(o["block"], o["row"], o["corner"]) for o in misses}
    if got != want:
        wrong.append(f"{fp.relative_to(c7 / 'base')}: missed {sorted(got)}, expected {sorted(want)}")
verdict(f"c-7 each of the {len(base_files)} files of base/ removed in turn", not wrong,
        "; ".join(wrong) or "the gate names exactly the recorded rows, DRC and LVS each file held")

# c-8: the unit-cell spread row is held in CI at the short form's draws: a spread just past
# its limit on any one array (or a rival's in-situ figure) fails the gate; just inside passes.
c8 = CASES / "c-8"
DIFF_OUT = ["spread/pa_diff_output/figures/spread_mc.json", "diff/figures/spread_mc.json"]
CE2_OUT = ["spread/pa_ce2_output/figures/spread_mc.json", "ce2/figures/spread_mc.json"]
C8 = {"base": ([], None, None),
      "diff_output_just_over": (DIFF_OUT, 10.01, {("pa_diff_output", "spread", "mc"), ("diff", "spread", "mc")}),
      "ce2_driver_just_over": (["spread/pa_ce2_driver/figures/spread_mc.json"], 10.01,
                               {("pa_ce2_driver", "spread", "mc")}),
      "ce2_output_far_over": (CE2_OUT, 15.0, {("pa_ce2_output", "spread", "mc"), ("ce2", "spread", "mc")}),
      "diff_output_far_over": (DIFF_OUT, 40.0, {("pa_diff_output", "spread", "mc"), ("diff", "spread", "mc")}),
      "ce2_just_under": (CE2_OUT, 9.99, None),
      # not in the case's table: the draw count one short of the short form's fails as a bench
      "pa_diff_driver_one_draw_short": (["spread/pa_diff_driver/figures/spread_mc.json"], "draws",
                                        {("pa_diff_driver", "spread", "mc")})}
for name, (files, value, want) in C8.items():
    folder = case_copy(f"c-8-{name}", c8 / "base")
    for rel in files:
        d = json.loads((folder / rel).read_text())
        if value == "draws":
            d["draws"] = draws_short - 1
        else:
            d["figures"]["spread_3sigma_pct"] = value
        (folder / rel).write_text(json.dumps(d))
    gate_verdict(f"c-8 {name}", folder, want, "--met-complete")

# c-11: an area estimate is not a measured area. The checker's report and open list on base/,
# then the gate on its area row; beside it, the same files with cascode2's area from a layout
# just past and just inside the limit.
c11 = CASES / "c-11"


def area_report(folder: Path) -> tuple[int, dict, dict]:
    """(exit, {block: its 'Core area' table line}, {block: its open-list area line}) of the
    checker's --report run."""
    r = subprocess.run([sys.executable, "-m", "ovflow.report.spec", "--spec", str(ROOT / "spec" / "spec.toml"),
                        "--blocks", str(ROOT / "spec" / "blocks.toml"), "--sizing", str(ROOT / "sizing" / "sizing.toml"),
                        "--figures", str(folder), "--open-list", str(TMP / "open.txt"), "--report"],
                       capture_output=True, text=True, cwd=ROOT)
    table, block = {}, None
    for l in r.stdout.split("######## Test vehicles")[0].splitlines():
        if l.startswith("== "):
            block = l.strip("= ")
        elif l.startswith("Core area"):
            table[block] = l
    opened = {l.split()[0]: l for l in (TMP / "open.txt").read_text().splitlines()
              if len(l.split()) > 2 and l.split()[1] == "area"}
    return r.returncode, table, opened


rc, table, opened = area_report(c11 / "base")
verdict("c-11 ce2's area from its layout passes", rc == 0 and table.get("ce2", "").rstrip().endswith("PASS")
        and "ce2" not in opened, f"{' '.join(table.get('ce2', 'no Core area line').split())}")
for blk in ("cascode2", "diff"):
    line = opened.get(blk, "")
    verdict(f"c-11 {blk}'s sizing estimate is not measured", blk not in table and "not measured" in line
            and "estimate" in line, f"table: {table.get(blk, 'no Core area line')}; open list: {' '.join(line.split())}")
recorded = {m["name"] for m in met_all if any(r["id"] == "area" for r in m["rows"])}
verdict("c-11 the record holds no estimated area", recorded == {"ce2"}, f"area recorded for {sorted(recorded)}")
rc, text = gate(c11 / "base", "--met-complete", "--only-rows", "area")
verdict("c-11 gate on the area row", rc == 0 and "NOT RECORDED" not in text and not missed(text),
        f"exit {rc}, missed {sorted(missed(text)) or 'nothing'}")
for name, value, want in (("cascode2 layout just over", 0.5005, "FAIL"), ("cascode2 layout just under", 0.4995, "PASS")):
    folder = case_copy(f"c-11-{name.replace(' ', '_')}", c11 / "base")
    f = folder / "cascode2" / "figures" / "area_typ.json"
    d = json.loads(f.read_text())
    d.update(bench="layout", figures={"area_mm2": value}, source="gate case: a layout's bounding box")
    f.write_text(json.dumps(d))
    rc, table, opened = area_report(folder)
    verdict(f"c-11 {name}", table.get("cascode2", "").rstrip().endswith(want) and ((want == "FAIL") == ("cascode2" in opened)),
            f"{' '.join(table.get('cascode2', 'no Core area line').split())}")

# c-10: the serial word the co-simulation shifts in for each row's codes, through its own code
# (trim/cosim.py serial_word) and every rival's stage order, is the table's word; each row's
# expected q is the codes it loads, stage k's in field k
from ovflow.trim import cal as trim_cal
from ovflow.trim import cosim as trim_cosim
c10 = trim_cosim.load_case(CASES / "c-10" / "rows.toml")
for cfg_path in sorted((ROOT / "benches" / "trim").glob("*.toml")):
    stages = trim_cal.load_config(cfg_path)["stage"]
    for r in c10[1:]:
        word = trim_cosim.serial_word(stages, r["codes"])
        q = [r["codes"][s["name"]] for s in stages]
        verdict(f"c-10 {cfg_path.stem} {r['name']}", word == r["word"] and q == r["q"],
                f"word {word} (table {r['word']}), q {q} (table {r['q']})")

print(f"cases: {passed} passed, {len(failed)} failed")
sys.exit(1 if failed else 0)
