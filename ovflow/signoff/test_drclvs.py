#!/usr/bin/env python3
"""The sign-off verdicts read the runs' real output and fail on anything short of a complete
run (tests/cases/signoff/): a DRC runner killed mid-run, a rule table that never completed or
raised an exception, a report database the runner could not merge, a missing report database
are NO RESULT; so is a run without the completion line of a rule deck the sign-off's options
select (the antenna deck with --antenna, the density deck without --no_density, the main deck
over every table) or whose report database lacks the antenna rules; violations, antenna ones
included, are counted; an LVS match on an empty extraction is NO RESULT, a mismatch names what
the cross-reference leaves unmatched, a run that stopped before comparing gives its cause.
Prints 'N passed, N failed'."""
import sys
from pathlib import Path

from ovflow import common
from ovflow.signoff import drclvs

common.no_args(__doc__)

CASES = common.ROOT / "tests" / "cases" / "signoff"
SIGNOFF = drclvs.DRC_OPTIONS
# the sign-off's options without the antenna deck, and with the density deck
NO_ANTENNA = tuple(o for o in SIGNOFF if o != "--antenna")
DENSITY = tuple(o for o in SIGNOFF if o != "--no_density")
# (case, runner exit code, verdict, violations, words the one-line reason must hold, options)
DRC = [("drc_clean", 0, 0, 0, "0 violations", SIGNOFF),
       ("drc_clean", -9, 2, -1, "exited -9", SIGNOFF),
       ("drc_killed", -9, 2, -1, "exited -9", SIGNOFF),
       ("drc_killed", 0, 2, -1, "without its verdict line", SIGNOFF),
       ("drc_table_missing", 0, 2, -1, "table metal1", SIGNOFF),
       ("drc_split_tables", 0, 2, -1, "table main", SIGNOFF),
       ("drc_exception", 1, 2, -1, "generated an exception", SIGNOFF),
       ("drc_merge_error", 0, 2, -1, "Error parsing", SIGNOFF),
       ("drc_violations", 1, 1, 3, "M1.b x3", SIGNOFF),
       ("drc_violations", 0, 2, -1, "without its verdict line", SIGNOFF),
       ("drc_clean", 1, 2, -1, "without its verdict line", SIGNOFF),
       ("drc_clean", 2, 2, -1, "exited 2", SIGNOFF),
       # the antenna deck: a run without its completion line did not check it; its
       # violations count like any other
       ("drc_no_antenna", 0, 2, -1, "antenna table", SIGNOFF),
       ("drc_no_antenna", 0, 0, 0, "0 violations", NO_ANTENNA),
       ("drc_antenna_not_in_db", 0, 2, -1, "lack the antenna rules", SIGNOFF),
       ("drc_antenna_violations", 1, 1, 2, "Ant.b_Metal4 x1, Ant.b_TopMetal2 x1", SIGNOFF),
       # a deck the options select is required whichever it is
       ("drc_clean", 0, 2, -1, "density table", DENSITY)]
LVS = [("lvs_match", 0, 0, "1 devices in the layout netlist"),
       ("lvs_match", 1, 2, "runner exited 1"),
       ("lvs_empty", 0, 2, "empty extraction"),
       ("lvs_mismatch", 0, 1, "1 net(s) unmatched, 1 device(s) unmatched"),
       ("lvs_no_result", 0, 2, "should have 3 nodes")]

# The cases' report databases are stored as *.lyrdb.xml (the project commits no tool output);
# each case is laid out as a run folder under build/ with them under their runner's name.
RUNS = common.ROOT / "build" / "test-signoff"


def run_folder(case: str) -> Path:
    import shutil
    d = RUNS / case
    if d.exists():
        shutil.rmtree(d)
    shutil.copytree(CASES / case, d)
    for x in d.glob("*.lyrdb.xml"):
        x.rename(x.with_name(x.name.removesuffix(".xml")))
    return d


passed, failed = 0, []
for case, rc, want, n_want, words, options in DRC:
    got, n, why = drclvs.judge_drc(run_folder(case), rc, options)
    if (got, n) == (want, n_want) and words in why:
        passed += 1
    else:
        failed.append(f"DRC {case} (exit {rc}, {' '.join(options)}): verdict {got}, {n} violations, "
                      f"'{why}'; expected {want}, {n_want}, '{words}'")
# the sign-off runs the antenna deck, and options whose completion lines are not known are refused
for what, ok in (("the sign-off's options hold --antenna", "--antenna" in SIGNOFF),
                 ("the sign-off's completion lines hold the antenna deck's",
                  drclvs.DRC_DECK_DONE["antenna"] in drclvs.drc_completion_lines(SIGNOFF).values())):
    passed, failed = (passed + 1, failed) if ok else (passed, failed + [what])
for opts in (("--mp=2", "--no_density", "--antenna"), ("--mp=1", "--antenna_only")):
    try:
        drclvs.drc_completion_lines(opts)
        failed.append(f"DRC options {' '.join(opts)} accepted (no completion lines known for them)")
    except common.OvError:
        passed += 1
for case, rc, want, words in LVS:
    d = run_folder(case)
    got, why = drclvs.judge_lvs(d, rc, Path("T.gds"), d / "T.cdl")
    if got == want and words in why:
        passed += 1
    else:
        failed.append(f"LVS {case} (exit {rc}): verdict {got}, '{why}'; expected {want}, '{words}'")
# A planted layout fault counts only against the unfaulted cell's clean DRC and matching LVS
# of this run (nominal_verdict over the two runs' verdict files), and is judged by one rule
# (common.fault_verdict): caught, not caught, inconclusive, bench failure.
import os
import time
nom = RUNS / "nominal"
gds = nom / "T.gds"


def verdicts(drc_code: int, lvs_code: int, top: str = "T") -> list[Path]:
    import shutil
    if nom.exists():
        shutil.rmtree(nom)
    nom.mkdir(parents=True)
    gds.write_text("layout")
    old = time.time() - 10
    os.utime(gds, (old, old))     # the layout is older than both runs
    for check, code in (("drc", drc_code), ("lvs", lvs_code)):
        drclvs.write_verdict(nom / check, check, code, gds, top, "test case")
    return [nom / "drc", nom / "lvs"]


# (each case writes its nominal runs when it is judged: the cases share one folder)
for name, dirs, fault_rc, want in (
        ("clean nominal, fault found", lambda: verdicts(0, 0), 1, "caught"),
        ("clean nominal, fault not found", lambda: verdicts(0, 0), 0, "not caught"),
        ("clean nominal, fault run without a verdict", lambda: verdicts(0, 0), 2, "bench failure"),
        ("nominal with DRC violations", lambda: verdicts(1, 0), 1, "inconclusive (nominal already fails"),
        ("nominal with an LVS mismatch", lambda: verdicts(0, 1), 1, "inconclusive (nominal already fails"),
        ("nominal DRC without a verdict", lambda: verdicts(2, 0), 1, "inconclusive (nominal undecided"),
        ("nominal of another cell", lambda: verdicts(0, 0, top="U"), 1, "inconclusive (nominal undecided"),
        ("nominal LVS not run", lambda: verdicts(0, 0)[:1] + [nom / "absent"], 1,
         "inconclusive (nominal undecided"),
        ("no nominal named", lambda: [], 1, "inconclusive (nominal undecided")):
    ok, why = drclvs.nominal_verdict(dirs(), "T")
    got = common.fault_verdict(ok, None if fault_rc == 2 else fault_rc == 1, why)
    if got.startswith(want):
        passed += 1
    else:
        failed.append(f"planted fault with {name}: '{got}', expected '{want}'")
# a layout changed after its nominal runs: their verdicts no longer speak for it
dirs = verdicts(0, 0)
gds.write_text("layout, changed")
ok, why = drclvs.nominal_verdict(dirs, "T")
if ok is None and "changed" in why:
    passed += 1
else:
    failed.append(f"nominal verdicts older than the layout: {ok}, '{why}', expected undecided")
print("\n".join(failed))
print(f"signoff: {passed} passed, {len(failed)} failed")
sys.exit(1 if failed else 0)
