#!/usr/bin/env python3
"""The checker must fail on a figure outside its limit and pass one inside it, and must fail a
figure inside its limit that its bench flagged invalid (e.g. not time-step converged)."""
import sys
from pathlib import Path

import check_spec

ROOT = Path(__file__).resolve().parent.parent
spec = str(ROOT / "spec" / "spec.toml")
cases = ROOT / "tests" / "cases" / "checker"
bad = check_spec.main(["--spec", spec, "--figures", str(cases / "out_of_range.json")])
good = check_spec.main(["--spec", spec, "--figures", str(cases / "in_range.json")])
caught = check_spec.main(["--spec", spec, "--figures", str(cases / "out_of_range.json"),
                          "--expect-fail", "gain"])
invalid = check_spec.main(["--spec", spec, "--figures", str(cases / "invalid.json")])
errors = []
if invalid != 1:
    errors.append(f"an invalid (flagged) psat inside its limit returned {invalid}, expected 1")
if bad != 1:
    errors.append(f"out-of-range gain returned {bad}, expected 1")
if good != 0:
    errors.append(f"in-range figures returned {good}, expected 0")
if caught != 0:
    errors.append(f"--expect-fail gain returned {caught}, expected 0")
print("\n".join(errors) or "checker test: PASS")
sys.exit(1 if errors else 0)
