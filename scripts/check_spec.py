#!/usr/bin/env python3
"""Spec checker: reads the figures ngspice measured in this run (build/**/figures/*.json,
written by the benches through ovtech.write_figures) and prints, per design, every row of
spec/spec.toml: brief figure, limit in force, measured value per corner, worst corner, margin,
pass/fail. Exit 1 when any measured figure misses its limit.

--report prints the same table but exits 0 on misses: the main job and CI report a missed row
(it stays FAIL in the table and the reports) rather than stop; `make check` is the strict form.
--expect-fail ROW turns it around for planted faults: exit 0 only if ROW fails.
"""
from __future__ import annotations

import argparse
import json
import sys
import tomllib
from pathlib import Path


def load_rows(spec_path: Path) -> list[dict]:
    with open(spec_path, "rb") as f:
        rows = tomllib.load(f)["row"]
    for r in rows:
        if r["kind"] not in ("min", "max", "absmax"):
            raise SystemExit(f"error: spec row {r['id']}: unknown kind {r['kind']}")
    return rows


def load_figures(paths: list[Path]) -> dict:
    """{design: {corner: {figure: (value, source)}}}. A figure the bench flagged invalid
    (its "invalid" map: figure -> reason, e.g. a large-signal point that failed its time-step
    check) is kept as (value, source, reason): it is shown but never passes a row."""
    out: dict = {}
    files = []
    for p in paths:
        files += [p] if p.is_file() else sorted(p.glob("**/figures/*.json"))
    for fp in files:
        d = json.loads(fp.read_text())
        slot = out.setdefault(d["design"], {}).setdefault(d["corner"], {})
        bad = d.get("invalid", {})
        for k, v in d["figures"].items():
            slot[k] = (float(v), str(fp)) + ((bad[k],) if k in bad else ())
    return out


def margin(row: dict, value: float) -> float:
    """Positive = inside the limit, in the row's unit."""
    lim = row["limit"]
    if row["kind"] == "min":
        return value - lim
    if row["kind"] == "max":
        return lim - value
    return lim - abs(value)


def evaluate(rows: list[dict], figs: dict) -> list[dict]:
    results = []
    for design in sorted(figs):
        corners = figs[design]
        for row in rows:
            vals = {c: corners[c][row["figure"]][0] for c in corners if row["figure"] in corners[c]}
            invalid = {c: corners[c][row["figure"]][2] for c in vals
                       if len(corners[c][row["figure"]]) > 2}
            if not vals:
                results.append(dict(design=design, row=row, vals={}, worst=None, margin=None,
                                    ok=None, invalid={}))
                continue
            worst_c = min(vals, key=lambda c: margin(row, vals[c]))
            m = margin(row, vals[worst_c])
            results.append(dict(design=design, row=row, vals=vals, worst=worst_c,
                                margin=m, ok=m >= 0 and not invalid, invalid=invalid))
    return results


def fmt(x) -> str:
    return "-" if x is None else f"{x:.3g}" if abs(x) < 1e4 else f"{x:.4g}"


def print_table(results: list[dict], out=sys.stdout) -> None:
    """Measured rows per design; each design ends with the rows it did not measure."""
    for design in dict.fromkeys(r["design"] for r in results):
        print(f"\n== {design} ==", file=out)
        print(f"{'row':<40} {'brief':>8} {'limit':>8} {'measured (worst corner)':>26} "
              f"{'margin':>8}  result", file=out)
        mine = [r for r in results if r["design"] == design]
        for r in mine:
            if r["ok"] is None:
                continue
            row = r["row"]
            brief = "(added)" if row.get("added") else fmt(row["brief"])
            sign = {"min": ">=", "max": "<=", "absmax": "|x|<="}[row["kind"]]
            lim = f"{sign}{fmt(row['limit'])}"
            meas = f"{fmt(r['vals'][r['worst']])} {row['unit']} ({r['worst']})"
            label = row["text"] + (" [revised]" if row["limit"] != row["brief"] else "")
            verdict = "PASS" if r["ok"] else "FAIL"
            if r["invalid"]:
                verdict += " (bench failure: " + "; ".join(
                    f"{c}: {why}" for c, why in sorted(r["invalid"].items())) + ")"
            print(f"{label[:40]:<40} {brief:>8} {lim:>8} {meas:>26} {fmt(r['margin']):>8}  "
                  f"{verdict}", file=out)
        missing = [r["row"]["id"] for r in mine if r["ok"] is None]
        if missing:
            print(f"(not measured for {design}: {', '.join(missing)})", file=out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec", type=Path, default=Path("spec/spec.toml"))
    ap.add_argument("--figures", type=Path, nargs="+", default=[Path("build")],
                    help="figures files or folders searched for **/figures/*.json")
    ap.add_argument("--design", action="append", help="only these designs")
    ap.add_argument("--expect-fail", metavar="ROW", help="exit 0 only if this row fails")
    ap.add_argument("--report", action="store_true",
                    help="print the table and exit 0 even when rows miss (misses stay marked FAIL)")
    a = ap.parse_args(argv)
    if not a.spec.is_file():
        print(f"error: spec file {a.spec} not found", file=sys.stderr)
        return 2
    rows = load_rows(a.spec)
    figs = load_figures(a.figures)
    if a.design:
        missing = [d for d in a.design if d not in figs]
        if missing:
            print(f"error: no figures for design(s) {', '.join(missing)}", file=sys.stderr)
            return 2
        figs = {d: figs[d] for d in a.design}
    if not figs:
        print("error: no figures found (run the benches first)", file=sys.stderr)
        return 2
    results = evaluate(rows, figs)
    print_table(results)
    failed = [r for r in results if r["ok"] is False]
    if a.expect_fail:
        if a.expect_fail not in {r["id"] for r in rows}:
            print(f"error: unknown row '{a.expect_fail}'", file=sys.stderr)
            return 2
        caught = any(r["row"]["id"] == a.expect_fail for r in failed)
        print(f"\nplanted fault: row '{a.expect_fail}' {'FAILS as it must' if caught else 'did NOT fail'}")
        return 0 if caught else 1
    print(f"\n{len(failed)} row(s) fail" if failed else "\nall measured rows pass")
    return 1 if failed and not a.report else 0


if __name__ == "__main__":
    sys.exit(main())
