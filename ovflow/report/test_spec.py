#!/usr/bin/env python3
"""The checker must fail on a figure outside its limit and pass one inside it, and must fail a
figure inside its limit that its bench flagged invalid (e.g. not time-step converged). The open
list must hold a block's row that passes at one corner but was not measured at another it must
show, and must be empty when every required corner is measured and passes."""
import sys
from pathlib import Path

from ovflow import common
from ovflow.report import spec as check_spec

common.no_args(__doc__)

spec = str(common.ROOT / "spec" / "spec.toml")
cases = common.ROOT / "tests" / "cases" / "checker"
bad = check_spec.main(["--spec", spec, "--figures", str(cases / "out_of_range.json")])
good = check_spec.main(["--spec", spec, "--figures", str(cases / "in_range.json")])
caught = check_spec.main(["--spec", spec, "--figures", str(cases / "out_of_range.json"),
                          "--expect-fail", "gain", "--nominal", str(cases / "in_range.json")])
# the same fault judged against a nominal that misses the row too (or names none) proves nothing
against_bad = check_spec.main(["--spec", spec, "--figures", str(cases / "out_of_range.json"),
                               "--expect-fail", "gain", "--nominal", str(cases / "out_of_range.json")])
no_nominal = check_spec.main(["--spec", spec, "--figures", str(cases / "out_of_range.json"),
                              "--expect-fail", "gain"])
invalid = check_spec.main(["--spec", spec, "--figures", str(cases / "invalid.json")])
blocks = str(cases / "blocks" / "blocks.toml")
sizing = str(common.ROOT / "sizing" / "sizing.toml")
tmp = common.ROOT / "build" / "test-checker"
tmp.mkdir(parents=True, exist_ok=True)


def open_rows(figs: list[Path]) -> list[str]:
    out = tmp / "open.txt"
    check_spec.main(["--spec", spec, "--blocks", blocks, "--sizing", sizing, "--report",
                     "--open-list", str(out), "--figures", *map(str, figs)])
    return [l for l in out.read_text().splitlines()[2:] if l.startswith("planted")]


errors = []
drc_ok, drc_bad = cases / "blocks" / "drc_clean.json", cases / "blocks" / "drc_dirty.json"
one = open_rows([cases / "in_range.json", drc_ok])             # typ only: slow not measured
both = open_rows([cases / "in_range.json", cases / "blocks" / "in_range_slow.json", drc_ok])
dirty = open_rows([cases / "in_range.json", cases / "blocks" / "in_range_slow.json", drc_bad])
if not (len(one) == 1 and "slow" in one[0] and "not measured" in one[0]):
    errors.append(f"open list with gain unmeasured at slow: {one}, expected that one row")
if both:
    errors.append(f"open list with gain measured and passing at typ and slow: {both}, expected none")
if not (len(dirty) == 1 and "drc" in dirty[0] and "misses" in dirty[0]):
    errors.append(f"open list with 3 DRC violations: {dirty}, expected that one row")
if invalid != 1:
    errors.append(f"an invalid (flagged) psat inside its limit returned {invalid}, expected 1")
if bad != 1:
    errors.append(f"out-of-range gain returned {bad}, expected 1")
if good != 0:
    errors.append(f"in-range figures returned {good}, expected 0")
if caught != 0:
    errors.append(f"--expect-fail gain returned {caught}, expected 0")
if against_bad != 1:
    errors.append(f"--expect-fail gain against a failing nominal returned {against_bad}, expected 1")
if no_nominal != 2:
    errors.append(f"--expect-fail gain without --nominal returned {no_nominal}, expected 2")
print("\n".join(errors) or "checker test: PASS")
sys.exit(1 if errors else 0)
