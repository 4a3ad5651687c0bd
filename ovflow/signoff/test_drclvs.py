#!/usr/bin/env python3
"""The sign-off verdicts read the runs' real output and fail on anything short of a complete
run (tests/cases/signoff/): a DRC runner killed mid-run, a rule table that never completed or
raised an exception, a missing report database are NO RESULT; violations are counted; an LVS
match on an empty extraction is NO RESULT, a mismatch names what the cross-reference leaves
unmatched, a run that stopped before comparing gives its cause. Prints 'N passed, N failed'."""
import sys
from pathlib import Path

from ovflow import common
from ovflow.signoff import drclvs

common.no_args(__doc__)

CASES = common.ROOT / "tests" / "cases" / "signoff"
# (case, runner exit code, verdict, violations, words the one-line reason must hold)
DRC = [("drc_clean", 0, 0, 0, "0 violations"),
       ("drc_clean_tables", 0, 0, 0, "0 violations"),
       ("drc_clean", -9, 2, -1, "exited -9"),
       ("drc_killed", -9, 2, -1, "exited -9"),
       ("drc_killed", 0, 2, -1, "without its verdict line"),
       ("drc_table_missing", 0, 2, -1, "table metal1"),
       ("drc_exception", 1, 2, -1, "generated an exception"),
       ("drc_violations", 1, 1, 3, "M1.b x3"),
       ("drc_violations", 0, 2, -1, "without its verdict line"),
       ("drc_clean", 1, 2, -1, "without its verdict line"),
       ("drc_clean", 2, 2, -1, "exited 2")]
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
for case, rc, want, n_want, words in DRC:
    got, n, why = drclvs.judge_drc(run_folder(case), rc)
    if (got, n) == (want, n_want) and words in why:
        passed += 1
    else:
        failed.append(f"DRC {case} (exit {rc}): verdict {got}, {n} violations, '{why}'; expected "
                      f"{want}, {n_want}, '{words}'")
for case, rc, want, words in LVS:
    d = run_folder(case)
    got, why = drclvs.judge_lvs(d, rc, Path("T.gds"), d / "T.cdl")
    if got == want and words in why:
        passed += 1
    else:
        failed.append(f"LVS {case} (exit {rc}): verdict {got}, '{why}'; expected {want}, '{words}'")
print("\n".join(failed))
print(f"signoff: {passed} passed, {len(failed)} failed")
sys.exit(1 if failed else 0)
