#!/usr/bin/env python3
"""Planted fault: run one bench at typ with a fault applied (scaled element or raised VCC),
compare the spec row against this run's nominal figure, and write the verdict.

Verdicts: caught (nominal passes the row, the fault fails it), not caught (the fault passes
the row: exit 1 when the row is expected), inconclusive (the nominal already fails the row:
reported, exit 0, and counted as nothing). --report-only runs a fault that the design is known
not to fail on any row, to record what it does (docs/rivals.md).
Figures go to build/<rival>/faults/<tag>/, outside any figures/ folder, so `make check` never
counts them.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import check_spec
import ovtech
import rival_bench as rb
import rival_dc
import rival_ls
import rival_sp


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rival", choices=rb.rival_netlist.RIVALS)
    ap.add_argument("--bench", choices=("sp", "ls"), required=True)
    ap.add_argument("--tag", required=True, help="fault name")
    ap.add_argument("--what", required=True, help="one-line description for the report")
    ap.add_argument("--scale", action="append", default=[], metavar="SEC.KEY=F")
    ap.add_argument("--set", action="append", default=[], metavar="SEC.KEY=V")
    ap.add_argument("--vcc", type=float, default=rb.VCC)
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--row", help="spec row the fault must fail")
    g.add_argument("--report-only", action="store_true")
    a = ap.parse_args(argv)
    rows = {r["id"]: r for r in check_spec.load_rows(rb.ROOT / "spec" / "spec.toml")}
    if a.row and a.row not in rows:
        ovtech.die(f"unknown row '{a.row}'")
    out = rb.BUILD / a.rival / "faults" / a.tag
    try:
        # the nominal benches run trimmed at typ; the fault sits on the trimmed chip
        a.set = a.set + rival_dc.trim_sets(a.rival, "typ")
        if a.bench == "sp":
            figs, _, d = rival_sp.run_sp(a.rival, "typ", f"fault_{a.tag}", sets=a.set,
                                         scales=a.scale, vcc=a.vcc)
        else:
            r = rival_ls.run_ls(a.rival, "typ", "short", f"fault_{a.tag}", vcc=a.vcc,
                                sets=a.set, scales=a.scale)
            figs = {k: r[k] for k in ("op1db_dbm", "psat_dbm", "pae_peak_pct", "stress_ratio")}
    except ovtech.OvError as e:
        ovtech.die(str(e))
    ovtech.write_figures(out / f"{a.bench}_typ.json", a.rival, "typ", a.bench, figs,
                         f"planted fault {a.tag}")
    nominal_p = rb.BUILD / a.rival / "figures" / f"{a.bench}_typ.json"
    nominal = json.loads(nominal_p.read_text())["figures"] if nominal_p.is_file() else {}
    check = [a.row] if a.row else [k for k, r in rows.items() if r["figure"] in figs]
    res = []
    for rid in check:
        row = rows[rid]
        fv = figs.get(row["figure"])
        nv = nominal.get(row["figure"])
        f_ok = check_spec.margin(row, fv) >= 0 if fv is not None else None
        n_ok = check_spec.margin(row, nv) >= 0 if nv is not None else None
        if f_ok is None:
            verdict = "not measured"
        elif n_ok is False:
            verdict = "inconclusive (nominal already fails)"
        elif not f_ok:
            verdict = "caught" if n_ok else "fails (no nominal figure in this run)"
        else:
            verdict = "not caught"
        res.append(dict(row=rid, nominal=nv, fault=fv, verdict=verdict))
    result = dict(rival=a.rival, tag=a.tag, what=a.what, bench=a.bench, expected=a.row,
                  report_only=a.report_only, checks=res,
                  figures={k: float(v) for k, v in figs.items()})
    (out / "result.json").write_text(json.dumps(result, indent=1))
    for c in res:
        print(f"fault {a.tag} on {a.rival}: row {c['row']}: nominal "
              f"{check_spec.fmt(c['nominal'])}, fault {check_spec.fmt(c['fault'])} -> {c['verdict']}")
    if a.row and res[0]["verdict"] == "not caught":
        print(f"planted fault {a.tag} on {a.rival} NOT caught by row {a.row}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
