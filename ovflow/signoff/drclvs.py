#!/usr/bin/env python3
"""DRC and LVS sign-off with the kit's KLayout runners, judged from their real output.

  python -m ovflow.signoff.drclvs drc --gds X.gds --top T [--run-dir D]
  python -m ovflow.signoff.drclvs lvs --gds X.gds --cdl X.cdl --top T [--run-dir D]
  add --expect-fail for a planted fault: exit 0 only if the check reports a violation/mismatch
  (drc --expect-rule P: and one of the violations is of a rule whose name starts with P;
  --record BUILD --block B --tag T --what W: the verdict to BUILD/faults/ for the open list's
  fault section, and exit 0 once recorded: the run's report and make test's gate judge it);
  add --figures F.json --design D [--corner C] to write the verdict as a block's sign-off
  figure (drc_violations, lvs_mismatch: spec/blocks.toml) for the open list; the exit code is
  then 0 whenever a verdict was reached (a violation is an open row, not a broken run).

DRC runs run_drc.py with --no_density --antenna (DRC_OPTIONS): every rule deck of the kit but
density. Checked: the main deck's tables (recommended rules included), the maximal rule set and
the antenna rules (table 7.1, Ant.a-Ant.i: the runner leaves them out unless asked). Not
checked: the minimum-density rules (AFil.g, GFil.g, Mn.j, TMn.c ...), which concern a finished,
filled tile, not a block. The verdict is counted from the result database (.lyrdb), and only
from a complete run: the runner's exit 0 (clean) or 1 (violations) with its own verdict line,
the completion line of every rule deck the options select in its log (drc_completion_lines),
no exception, and report databases that hold the antenna rules and agree with the verdict
(judge_drc); anything less is NO RESULT, with its cause.
LVS runs run_lvs.py --run_mode=deep --no_series_res: the kit's own switch that keeps series
resistors apart, so each segment of a folded ballast is compared with its own w/l (by default
the deck merges them into one resistor per unit and a length moved between segments passes).
Its exit code is 0 even when the netlists differ, so the verdict is read from the comparison
log ("Congratulations! Netlists match."), counted a match only with devices extracted on both
sides (judge_lvs); a MISMATCH names what the cross-reference leaves unmatched.
  python -m ovflow.signoff.drclvs cdl-fault --cdl X.cdl --out Y.cdl: a copy of X.cdl with 1 um of rppd length moved
  from one ballast segment to the next in the first unit that has two (LVS must fail).
Prints one result line with the time taken; exit 0 clean/match, 1 violation/mismatch,
2 when the run itself could not be made.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from ovflow import common


def runner(tech: dict, key: str) -> Path:
    p = common.pdk_dir(tech) / tech["kit"][key]
    if not p.is_file():
        raise common.OvError(f"kit runner {p} not found")
    return p


def tool_python() -> str:
    exe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not shutil.which(exe) and not Path(exe).is_file():
        raise common.OvError(f"PYTHON_EXE {exe} not found (the kit runners need it)")
    return exe


def kit_env(tech: dict, run_dir: Path | None = None) -> dict:
    """The kit's environment; with run_dir, a TMPDIR of the run's own (the kit's autorun macro
    writes fixed file names there, so runs side by side would collide)."""
    env = dict(os.environ)
    if run_dir is not None:
        (run_dir / "tmp").mkdir(parents=True, exist_ok=True)
        env["TMPDIR"] = str(run_dir / "tmp")
    env["PDK"] = tech["kit"]["pdk_env"]
    env["KLAYOUT_PATH"] = str(common.pdk_dir(tech) / tech["kit"]["klayout_path"])
    return env


def count_lyrdb(path: Path) -> Counter:
    """Violations per rule name in a KLayout report database."""
    root = ET.parse(path).getroot()
    c: Counter = Counter()
    items = root.find("items")
    if items is None:
        return c
    for it in items.findall("item"):
        cat = (it.findtext("category") or "?").strip().strip("'")
        c[cat] += 1
    return c


def lyrdb_rules(path: Path) -> set:
    """The rule names a KLayout report database lists as categories (with or without items)."""
    cats = ET.parse(path).getroot().find("categories")
    return set() if cats is None else {(c.findtext("name") or "").strip().strip("'")
                                       for c in cats.iter("category")}


# The kit runner's options for the sign-off. --antenna: the runner runs its antenna deck (7.1
# Antenna Rules) only when asked. One process (--mp=1): the runner then runs its decks one after
# another and logs the completion of each; split (--mp > 1) it logs none for the antenna deck,
# and each split deck reloads the layout (several times the CPU time). One thread
# (--density_thr sets the deep mode's threads too): the flow runs its sign-offs side by side,
# one job slot each.
DRC_OPTIONS = ("--mp=1", "--no_density", "--antenna", "--density_thr=1")

# What the runner writes to its log: "tables selected: X" when a table run of the main deck
# starts and DRC_TABLE_DONE when it ends; the maximal and density decks their own completion
# line; the antenna deck none of its own, so its line is the runner's, written once that deck's
# KLayout process has exited 0 (run_drc.py run_single_processor); the closing time line last.
DRC_SELECTED = re.compile(r"tables selected: (.+?)\s*$")
DRC_TABLE_DONE = "KLayout DRC run for tables '{}' completed"
DRC_DECK_DONE = {"antenna": "Completed running Antenna checks.",
                 "density": "KLayout DRC run for density table completed",
                 "maximal": "KLayout DRC run for maximum ruleSet completed"}
DRC_RUNNER_DONE = "Total DRC Run time"
# An exception in a deck, or a report database the runner could not merge (it logs the error
# and goes on without that deck's results).
DRC_BROKEN = ("generated an exception", "Traceback (most recent call last)", "Error parsing")
# The runner's own verdict line for each of its two exit codes (run_drc.py: 0 passed, 1
# violations; any other exit, or a code without its line, is a run that did not finish).
DRC_VERDICT = {0: "No DRC violations detected", 1: "Violations were detected"}
# The antenna deck's first and last rules: a report database without them lacks its results.
DRC_ANTENNA_RULES = ("Ant.a", "Ant.i")


def drc_completion_lines(options=DRC_OPTIONS) -> dict[str, str]:
    """{what: line} that a complete single-process run with these runner options writes to its
    log: the main deck over every table ('main'), the antenna deck with --antenna, the density
    deck unless --no_density, the maximal rule set unless --disable_extra_rules, and the
    runner's closing line. Only the single-process, all-table run is known here."""
    opts = set(options)
    if "--mp=1" not in opts or any(o.startswith(("--table", "--antenna_only", "--density_only"))
                                   for o in opts):
        raise common.OvError(f"DRC options {' '.join(options)}: only a single-process run over every "
                             "table (--mp=1, no --table/--*_only) can be judged")
    done = {"table main": DRC_TABLE_DONE.format("main")}
    if "--antenna" in opts:
        done["antenna table (7.1 Antenna Rules)"] = DRC_DECK_DONE["antenna"]
    if "--no_density" not in opts:
        done["density table"] = DRC_DECK_DONE["density"]
    if "--disable_extra_rules" not in opts:
        done["maximal rule set"] = DRC_DECK_DONE["maximal"]
    done["runner"] = DRC_RUNNER_DONE
    return done


def judge_drc(run_dir: Path, rc: int, options=DRC_OPTIONS) -> tuple[int, int, str]:
    """(verdict 0 clean / 1 violations / 2 no result, violations, one-line reason) of a DRC run
    with these runner options from what it left in run_dir: the runner's exit code, its log
    (signoff_drc.log) and the report databases. Anything short of a complete run is NO RESULT,
    which fails."""
    expected = drc_completion_lines(options)
    log = run_dir / "signoff_drc.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    if rc not in DRC_VERDICT:
        return 2, -1, f"the runner exited {rc}"
    if DRC_VERDICT[rc] not in text:
        return 2, -1, f"the runner exited {rc} without its verdict line ('{DRC_VERDICT[rc]}')"
    broken = next((l.strip() for l in text.splitlines() if any(b in l for b in DRC_BROKEN)), None)
    if broken:
        return 2, -1, f"the runner reported: {broken[-160:]}"
    # every table a deck said it selected, and every deck the options select, completed
    tables = [m.group(1) for l in text.splitlines() if (m := DRC_SELECTED.search(l))]
    missing = [f"table {t}" for t in tables if DRC_TABLE_DONE.format(t) not in text]
    missing += [k for k, line in expected.items() if line not in text and k not in missing]
    if missing:
        return 2, -1, f"no completion line for the {', '.join(missing)} in {log.name}"
    dbs = sorted(run_dir.rglob("*.lyrdb"))
    if not dbs:
        return 2, -1, "no report database (.lyrdb)"
    total: Counter = Counter()
    rules: set = set()
    for db in dbs:
        total += count_lyrdb(db)
        rules |= lyrdb_rules(db)
    if "--antenna" in options and not set(DRC_ANTENNA_RULES) <= rules:
        return 2, -1, (f"the report databases lack the antenna rules ({', '.join(DRC_ANTENNA_RULES)} "
                       "not among their categories)")
    n = sum(total.values())
    if (n > 0) != (rc == 1):
        return 2, -1, f"the runner's verdict (exit {rc}) and its report databases ({n} violations) disagree"
    if n == 0:
        return 0, 0, "0 violations, density not checked"
    return 1, n, ", ".join(f"{k} x{v}" for k, v in total.most_common(8))


# A KLayout that dies on a signal (its crash log) reached no verdict; the run is repeated once,
# in a fresh folder, before it counts as NO RESULT (seen: a segmentation fault while tearing
# down the deep-mode shape store after a block's maximal deck had run).
CRASH = ("Crash log written", "returned non-zero exit status -11", "returned non-zero exit status 11")


def drc(tech: dict, gds: Path, top: str, run_dir: Path) -> tuple[int, int]:
    """(exit code, violations)"""
    gds, run_dir = gds.resolve(), run_dir.resolve()  # the runner works inside run_dir
    cmd = [tool_python(), str(runner(tech, "drc_runner")), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", *DRC_OPTIONS]
    t0 = time.time()
    for attempt in (1, 2):
        common.fresh_run_dir(run_dir)   # inside build/, and only a folder this flow made
        with open(run_dir / "signoff_drc.log", "w") as log:
            rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, env=kit_env(tech, run_dir),
                                cwd=run_dir).returncode
        text = (run_dir / "signoff_drc.log").read_text(errors="replace")
        if attempt == 1 and not any(c in text for c in CRASH):
            break
        if attempt == 1:
            print(f"DRC {top}: the kit's KLayout crashed; running it once more")
    dt = time.time() - t0
    code, n, why = judge_drc(run_dir, rc, DRC_OPTIONS)
    verdict = {0: "CLEAN", 1: f"FAIL {n} violations", 2: "NO RESULT"}[code]
    print(f"DRC {top}: {verdict} ({why}) in {dt:.1f} s")
    write_verdict(run_dir, "drc", code, gds, top, why, violations=n)
    return code, n


VERDICT = "verdict.json"


def write_verdict(run_dir: Path, check: str, code: int, gds: Path, top: str, why: str, **extra) -> None:
    """The run's verdict beside its output (run_dir/verdict.json), for the planted faults that
    must be judged against it (nominal_verdict). The run folder is emptied when a run starts, so
    a verdict there is the last complete run's."""
    common.write_atomic(run_dir / VERDICT, json.dumps(dict(check=check, code=code, gds=str(gds), top=top,
                                                          why=why, **extra), indent=1))


def nominal_verdict(run_dirs: list[Path], top: str) -> tuple[bool | None, str]:
    """Whether the unfaulted cell `top` passed every sign-off run named (each folder's
    verdict.json, written by drc() or lvs()): (True, '') when each is clean or a match;
    (False, why) when one found a fault; (None, why) when one is missing, of another cell,
    older than its layout, or reached no verdict. A planted layout fault counts only against
    (True, '')."""
    if not run_dirs:
        return None, "no nominal sign-off named"
    bad, undecided = [], []
    for d in run_dirs:
        p = Path(d) / VERDICT
        if not p.is_file():
            undecided.append(f"no verdict in {d}")
            continue
        v = json.loads(p.read_text())
        name = f"{v['check'].upper()} {v['top']}"
        lay = Path(v["gds"])
        if v["top"] != top:
            undecided.append(f"{d} signed off {v['top']}, not {top}")
        elif not lay.is_file() or lay.stat().st_mtime > p.stat().st_mtime:
            undecided.append(f"{name}: its layout changed after that run")
        elif v["code"] == 2:
            undecided.append(f"{name} reached no verdict ({v['why']})")
        elif v["code"] != 0:
            bad.append(f"{name} {'violations' if v['check'] == 'drc' else 'mismatch'} ({v['why']})")
    return common.nominal_standing(undecided, bad)


def write_signoff_figures(fig_dir: Path, stem: str, design: str, corner: str, code_d: int, n_viol: int,
                          code_l: int, run_root: Path, source: str, lvs_why: str = "") -> None:
    """A block's DRC and LVS verdicts as sign-off figures (fig_dir/drc_<stem>.json and
    lvs_<stem>.json): violations and mismatch; a run that reached no verdict is a bench
    failure on its row. lvs_why: one line on the LVS verdict beyond the kit's run (a block's
    LVS netlist against the netlist its benches simulate), shown beside a miss or as the
    reason there is no verdict."""
    for check, code, fig, note in (("drc", code_d, {"drc_violations": n_viol}, ""),
                                   ("lvs", code_l, {"lvs_mismatch": float(code_l)}, lvs_why)):
        invalid = ({k: note or f"{check.upper()} reached no verdict (see {run_root / check})" for k in fig}
                   if code == 2 else None)
        common.write_figures(fig_dir / f"{check}_{stem}.json", design, corner, check, fig,
                             f"{source}, {run_root}", invalid=invalid,
                             why={k: note for k in fig} if note and code == 1 else None)


LVS_MATCH = "Congratulations! Netlists match."
LVS_MISMATCH = "Netlists don't match"
# Causes the kit's LVS writes to its logs when it gives up before comparing.
LVS_CAUSES = ("should have", "Can't find", "can't find", "ERROR", "Error", "mismatch")


def device_count(netlist: str) -> int:
    """Element lines of a SPICE/CDL netlist: every line that is not blank, a comment, a dot
    card or a continuation (KLayout names extracted metal resistors '1$1', not R...)."""
    return sum(1 for l in netlist.splitlines()
               if l.strip() and not l.lstrip().startswith(("*", ".", "+")))


def xref_mismatches(lvsdb: Path) -> str:
    """One line on what the cross-reference of a KLayout LVS database marks unmatched."""
    if not lvsdb.is_file():
        return "no LVS database"
    kinds = Counter()
    inside = False
    for l in lvsdb.read_text(errors="replace").splitlines():
        if l.startswith("Z("):
            inside = True
        m = re.match(r"\s*([NDPC])\((\S+) (\S+) (\S+)\)\s*$", l) if inside else None
        if m and m.group(4) not in ("1", "match"):
            kinds[{"N": "net", "D": "device", "P": "pin", "C": "circuit"}[m.group(1)]] += 1
    return ("cross-reference: " + ", ".join(f"{n} {k}(s) unmatched" for k, n in kinds.items())
            if kinds else "the cross-reference marks nothing unmatched")


def judge_lvs(run_dir: Path, rc: int, gds: Path, cdl: Path) -> tuple[int, str]:
    """(verdict 0 match / 1 mismatch / 2 no result, one-line reason) of an LVS run from what it
    left in run_dir. A match counts only with the comparison line and devices on both sides
    (the deck has no guard against an empty extraction)."""
    stem = gds.name.split(".")[0]
    log_path = run_dir / f"{stem}.log"
    text = log_path.read_text(errors="replace") if log_path.is_file() else ""
    runner_log = run_dir / "signoff_lvs.log"
    rtext = runner_log.read_text(errors="replace") if runner_log.is_file() else ""
    extracted = run_dir / f"{stem}_extracted.cir"
    n_lay = device_count(extracted.read_text(errors="replace")) if extracted.is_file() else 0
    n_sch = device_count(cdl.read_text(errors="replace")) if cdl.is_file() else 0
    if LVS_MATCH in text:
        if rc != 0:
            return 2, f"a match line but the runner exited {rc}"
        if n_lay == 0 or n_sch == 0:
            return 2, f"empty extraction: {n_lay} devices in the layout netlist, {n_sch} in the schematic"
        return 0, f"{n_lay} devices in the layout netlist, {n_sch} in the schematic"
    if LVS_MISMATCH in text:
        return 1, xref_mismatches(run_dir / f"{stem}.lvsdb")
    cause = next((l.strip() for l in (text + "\n" + rtext).splitlines()
                  if any(c in l for c in LVS_CAUSES)), None)
    return 2, (f"runner exited {rc}; " if rc else "") + (
        cause[-160:] if cause else f"no comparison line in {log_path.name}")


def lvs(tech: dict, gds: Path, cdl: Path, top: str, run_dir: Path) -> int:
    gds, cdl, run_dir = gds.resolve(), cdl.resolve(), run_dir.resolve()  # runner works in run_dir
    common.fresh_run_dir(run_dir)
    cmd = [tool_python(), str(runner(tech, "lvs_runner")), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", "--run_mode=deep", "--no_series_res", f"--run_dir={run_dir}"]
    t0 = time.time()
    with open(run_dir / "signoff_lvs.log", "w") as log:
        rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, env=kit_env(tech, run_dir),
                            cwd=run_dir).returncode
    dt = time.time() - t0
    code, why = judge_lvs(run_dir, rc, gds, cdl)
    print(f"LVS {top}: {['MATCH', 'MISMATCH', 'NO RESULT'][code]} ({why}) in {dt:.1f} s")
    write_verdict(run_dir, "lvs", code, gds, top, why, cdl=str(cdl))
    return code


def moved_length_cdl(cdl: Path, out: Path, shift_um: float = 1.0) -> str:
    """Copy of `cdl` with shift_um of length moved from segment 0 to segment 1 of the first
    unit whose ballast has two segments (total length, hence the merged value, unchanged)."""
    import re
    lines = cdl.read_text().splitlines()
    pat = re.compile(r"^(R(\d+)_([01]) .*\bl=)([0-9.eE+-]+)(u?)(\b.*)$")
    found: dict = {}
    for i, l in enumerate(lines):
        m = pat.match(l)
        if m:
            found.setdefault(m.group(2), {})[m.group(3)] = (i, m)
    unit = next((u for u, segs in found.items() if len(segs) == 2), None)
    if unit is None:
        raise common.OvError(f"{cdl}: no unit with two ballast segments (R<i>_0, R<i>_1)")
    for k, sign in (("0", 1), ("1", -1)):
        i, m = found[unit][k]
        scale = 1.0 if m.group(5) == "u" else 1e-6
        val = float(m.group(4)) + sign * shift_um * scale
        lines[i] = f"{m.group(1)}{val:.6g}{m.group(5)}{m.group(6)}"
    tmp = out.with_suffix(".tmp")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.replace(out)
    return f"R{unit}_0 +{shift_um} um, R{unit}_1 -{shift_um} um"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    pf = sub.add_parser("cdl-fault")
    pf.add_argument("--cdl", required=True, type=Path)
    pf.add_argument("--out", required=True, type=Path)
    for name in ("drc", "lvs"):
        p = sub.add_parser(name)
        p.add_argument("--gds", required=True, type=Path)
        p.add_argument("--top", required=True)
        p.add_argument("--run-dir", type=Path)
        p.add_argument("--expect-fail", action="store_true",
                       help="planted fault: succeed only when the check finds it")
        p.add_argument("--nominal", type=Path, nargs="+", metavar="RUN_DIR",
                       help="with --expect-fail: the unfaulted design's DRC and LVS run folders of "
                            "this run; the fault counts as caught only when each is clean / a match")
        p.add_argument("--record", type=Path, metavar="BUILD", help="with --expect-fail: record the verdict")
        p.add_argument("--block", help="with --record: the block the fault was planted in")
        p.add_argument("--tag", help="with --record: the fault's name")
        p.add_argument("--what", default="", help="with --record: one line on the fault")
        p.add_argument("--figures", type=Path, help="write the verdict as a sign-off figure")
        p.add_argument("--design", help="with --figures: the block name")
        p.add_argument("--corner", default="layout", help="with --figures: the corner name")
        if name == "lvs":
            p.add_argument("--cdl", required=True, type=Path)
        else:
            p.add_argument("--expect-rule", metavar="P",
                           help="with --expect-fail: caught only if a violation's rule name starts with P")
    a = ap.parse_args()
    try:
        if a.cmd == "cdl-fault":
            print(f"planted CDL fault {a.out.name}: {moved_length_cdl(a.cdl, a.out)}")
            return 0
        if a.expect_fail and not a.nominal:
            raise common.OvError("--expect-fail needs --nominal: a planted fault counts only against "
                                 "the unfaulted design's clean sign-off")
        if getattr(a, "expect_rule", None) and not a.expect_fail:
            raise common.OvError("--expect-rule needs --expect-fail")
        if a.record and not (a.block and a.tag):
            raise common.OvError("--record needs --block and --tag")
        tech = common.load_tech()
        gds = a.gds.resolve()
        if not gds.is_file():
            raise common.OvError(f"layout {gds} not found")
        # the run folder: inside build/ (common.fresh_run_dir refuses anything else)
        run_dir = (a.run_dir or common.ROOT / "build" / "signoff" / f"{a.cmd}_{a.top}").resolve()
        if a.cmd == "drc":
            rc, n = drc(tech, gds, a.top, run_dir)
        else:
            cdl = a.cdl.resolve()
            if not cdl.is_file():
                raise common.OvError(f"netlist {cdl} not found")
            rc = lvs(tech, gds, cdl, a.top, run_dir)
        if a.expect_fail:
            found = None if rc == 2 else rc == 1
            if found and a.cmd == "drc" and a.expect_rule:
                # the fault must be caught by the rule it was planted for, not by another
                rules = sum((count_lyrdb(db) for db in run_dir.rglob("*.lyrdb")), Counter())
                hit = sorted(k for k in rules if k.startswith(a.expect_rule))
                found = bool(hit)
                print(f"violations of {a.expect_rule}*: {', '.join(f'{k} x{rules[k]}' for k in hit) or 'none'}")
            nom_ok, nom_why = nominal_verdict(a.nominal, a.top)
            verdict = common.fault_verdict(nom_ok, found, nom_why)
            print(f"planted fault: {verdict} ({a.cmd.upper()} "
                  f"{['MATCH' if a.cmd == 'lvs' else 'CLEAN', 'finds it', 'NO RESULT'][rc]})")
            if a.record:
                common.write_fault_record(a.block, a.tag, a.what, a.cmd, verdict, True,
                                          build=a.record)
            # recorded: judged by the run's report and make test's gate, not by this exit
            return 0 if verdict == "caught" or a.record else 1
        if a.figures and rc in (0, 1):
            if not a.design:
                raise common.OvError("--figures needs --design")
            fig = ({"drc_violations": n} if a.cmd == "drc" else
                   {"lvs_mismatch": float(rc)})
            common.write_figures(a.figures, a.design, a.corner, a.cmd, fig,
                                 f"ovflow/signoff/drclvs.py {a.cmd}, {run_dir}")
            return 0  # the verdict is now a figure: a violation stays on the open list
        return rc
    except common.OvError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
