#!/usr/bin/env python3
"""Planted fault: run one bench at a corner (default typ) with a fault applied (scaled element
or raised VCC), compare the spec row against this run's nominal figure at the same corner, and
write the verdict.

Verdicts: caught (nominal passes the row, the fault fails it), not caught (the fault passes
the row), inconclusive (the nominal already fails the row, so the fault proves nothing). With
--row anything but "caught" exits 1: an asserted fault must be shown caught. --report-only runs
a fault that the design is known not to fail on any row, to record what it does
(docs/rivals.md); it is listed as such in the open list's fault section.

--bench dc: the quiescent current on the chip trimmed for the nominal (the Iq row).
--bench aval (stress item 1): the DC avalanche ratio alone, (Iq at 1.1 VCC / Iq at VCC -
1) / 10 %, for the nominal and the faulted netlist at the same corner, both with the references
trimmed for the nominal; the verdict compares that ratio with the stress row's limit.
--vehicle-feed-ohm R runs nominal and fault on a test vehicle: the rival with every CE stage's
DC base feed at R per unit and no emitter degeneration (the reference scaled alike). The rivals
as sized hold item 1 far inside its limit with any single bias-network fault (the stiff feed
and the emitter degeneration both hold the current), so the fault is shown caught on a circuit
whose item 1 sits near the limit without being over it. The vehicle's figures are reported as
such, never as the rival's.

--drop-unit STAGE (the compiler's planted fault seen by the output-power bench): the
stage array one cell short. An array of N cells then offers 10 log10(N/(N-1)) dB less device
power; the untouched output network and the compression shape pass on only part of it
(measured 40-85 %), so the fault counts as caught when Psat falls by at least a quarter of that
below this run's nominal (the benches are deterministic: the nominal repeats to < 0.01 dB). The
Psat row itself keeps margin after one lost cell, which is the sizing's intent.
Figures go to build/<rival>/faults/<tag>/, outside any figures/ folder, so `make check` never
counts them.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from ovflow import common
from ovflow.report import spec as check_spec
from ovflow.rivals import bench as rb
from ovflow.rivals import dc as rival_dc
from ovflow.rivals import ls as rival_ls
from ovflow.rivals import sp as rival_sp


# The vehicle's references lose their emitter rppd with the arrays (down to the smallest rppd
# drawn): with the reference's drop kept and the units' gone, the units would run at exp(drop/VT)
# times the mirror ratio, beyond what the trim range can pull back.
VEHICLE_REF_RE_OHM = 1.2


def vehicle_sets(rival: str, feed_ohm: float) -> list[str]:
    """--set items for the test vehicle: each CE stage array's DC feed at feed_ohm per unit, no
    emitter degeneration (and so no sense tap), the stage reference without its emitter rppd."""
    v, _ = rb.rival_netlist.load_sizing(rival)
    out = []
    for name in (n for n in v["arrays"] if not n.endswith("_cb")):
        out += [f"ballast.{name}={feed_ohm:g}", f"emitter.{name}=0"]
        if f"reref_{name}" in v["res"]:
            out.append(f"res.reref_{name}={VEHICLE_REF_RE_OHM:g}")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rival", choices=rb.rival_netlist.RIVALS)
    ap.add_argument("--bench", choices=("sp", "dc", "ls", "aval"), required=True)
    ap.add_argument("--tag", required=True, help="fault name")
    ap.add_argument("--what", required=True, help="one-line description for the report")
    ap.add_argument("--scale", action="append", default=[], metavar="SEC.KEY=F")
    ap.add_argument("--set", action="append", default=[], metavar="SEC.KEY=V")
    ap.add_argument("--vcc", type=float, default=rb.VCC)
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--drop-unit", metavar="STAGE",
                    help="the stage array one cell short; caught by the drop of Psat (see above)")
    ap.add_argument("--vehicle-feed-ohm", type=float, metavar="R",
                    help="test vehicle: every CE stage array's DC base feed at R ohm per unit")
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--row", help="spec row the fault must fail")
    g.add_argument("--report-only", action="store_true")
    a = ap.parse_args(argv)
    rows = {r["id"]: r for r in check_spec.load_rows(common.ROOT / "spec" / "spec.toml")}
    if a.row and a.row not in rows:
        common.die(f"unknown row '{a.row}'")
    out = rb.BUILD / a.rival / "faults" / a.tag
    min_drop = None
    if a.drop_unit:
        if a.bench != "ls" or a.row != "psat":
            common.die("--drop-unit needs --bench ls --row psat")
        v, _ = rb.rival_netlist.load_sizing(a.rival)
        if a.drop_unit not in v["arrays"]:
            common.die(f"{a.rival} has no stage array '{a.drop_unit}'")
        n = v["arrays"][a.drop_unit]["units"]
        if n < 2:
            common.die(f"{a.rival} {a.drop_unit}: one cell, nothing to drop")
        a.set = a.set + [f"units.{a.drop_unit}={n - 1}"]
        min_drop = 0.25 * 10 * math.log10(n / (n - 1))
    vehicle = []
    if a.vehicle_feed_ohm is not None:
        if a.vehicle_feed_ohm <= 0:
            common.die(f"--vehicle-feed-ohm must be positive, got {a.vehicle_feed_ohm}")
        vehicle = vehicle_sets(a.rival, a.vehicle_feed_ohm)
    label = (f" (test vehicle: CE feeds {a.vehicle_feed_ohm:g} ohm/unit, no emitter degeneration)"
             if vehicle else "")
    try:
        # the nominal benches run trimmed at their corner; the fault sits on the trimmed chip.
        # The fault's own sets come after the vehicle's, so that they take effect.
        trim = rival_dc.trim_sets(a.rival, a.corner, sets=vehicle, tag=f"trim_fault_{a.tag}")
        a.set = vehicle + a.set + trim
        trim = vehicle + trim
        nominal = None
        if a.bench == "aval":
            nom = rival_ls.avalanche_item(a.rival, a.corner, f"fault_{a.tag}_nom", a.vcc, trim, [])
            flt = rival_ls.avalanche_item(a.rival, a.corner, f"fault_{a.tag}", a.vcc, a.set,
                                          a.scale)
            # the row's figure is the worst of three items; this fault is judged on item 1
            figs = {rows["stress"]["figure"]: flt["stress_avalanche_ratio"]}
            nominal = {rows["stress"]["figure"]: nom["stress_avalanche_ratio"]}
        elif a.bench == "dc":
            r = rival_dc.run_dc(a.rival, a.corner, f"fault_{a.tag}", vcc=a.vcc, sets=a.set,
                                scales=a.scale)
            figs = {"iq_ma": r["iq_ma"]}
        elif a.bench == "sp":
            figs, _, d = rival_sp.run_sp(a.rival, a.corner, f"fault_{a.tag}", sets=a.set,
                                         scales=a.scale, vcc=a.vcc)
        else:
            r = rival_ls.run_ls(a.rival, a.corner, "short", f"fault_{a.tag}", vcc=a.vcc,
                                sets=a.set, scales=a.scale)
            figs = {k: r[k] for k in ("op1db_dbm", "psat_dbm", "pae_peak_pct", "stress_ratio")}
    except common.OvError as e:
        common.die(str(e))
    common.write_figures(out / f"{a.bench}_{a.corner}.json", a.rival, a.corner, a.bench, figs,
                         f"planted fault {a.tag}")
    if nominal is None:
        nominal_p = rb.BUILD / a.rival / "figures" / f"{a.bench}_{a.corner}.json"
        nom_file = json.loads(nominal_p.read_text()) if nominal_p.is_file() else {}
        # a nominal figure that does not count (its own time-step check failed) passes nothing
        nominal = {k: (float("nan") if k in nom_file.get("invalid", {}) else v)
                   for k, v in nom_file.get("figures", {}).items()}
    check = [a.row] if a.row else [k for k, r in rows.items() if r["figure"] in figs]
    res = []
    for rid in check:
        row = rows[rid]
        fv = figs.get(row["figure"])
        nv = nominal.get(row["figure"])
        f_ok = check_spec.margin(row, fv) >= 0 if fv is not None else None
        n_ok = check_spec.margin(row, nv) >= 0 if nv is not None else None
        if min_drop is not None and fv is not None and nv is not None:
            # caught by the power the missing cell takes away, not by the row's limit
            f_ok = fv > nv - min_drop
            n_ok = True
        if f_ok is None:
            verdict = "not measured"
        elif not math.isfinite(fv):
            verdict = "bench failure (no finite figure with the fault)"
        elif a.bench == "dc" and row["figure"] == "iq_ma" and fv <= 0:
            # a supply that sinks current: ngspice's operating point is not a physical one
            verdict = "no physical operating point"
        elif n_ok is False:
            verdict = "inconclusive (nominal already fails)"
        elif not f_ok:
            verdict = "caught" if n_ok else "fails (no nominal figure in this run)"
        else:
            verdict = "not caught"
        res.append(dict(row=rid, nominal=nv, fault=fv, verdict=verdict))
    result = dict(rival=a.rival, tag=a.tag, what=a.what, bench=a.bench, corner=a.corner,
                  expected=a.row, min_drop_db=min_drop, vehicle=vehicle,
                  report_only=a.report_only, checks=res,
                  figures={k: float(v) for k, v in figs.items()})
    (out / "result.json").write_text(json.dumps(result, indent=1))
    for c in res:
        common.write_fault_record(
            a.rival, a.tag, a.what + label,
            c["row"], c["verdict"], bool(a.row) and c["row"] == a.row, nominal=c["nominal"],
            value=c["fault"], corner=a.corner)
    if min_drop is not None:
        print(f"fault {a.tag} on {a.rival}: caught if Psat falls by >= {min_drop:.3f} dB")
    on = a.rival + label
    for c in res:
        print(f"fault {a.tag} on {on} ({a.corner}): row {c['row']}: nominal "
              f"{check_spec.fmt(c['nominal'])}, fault {check_spec.fmt(c['fault'])} -> {c['verdict']}")
    v = res[0]["verdict"] if a.row else None
    if a.row and v != "caught":
        print(f"planted fault {a.tag} on {a.rival} ({a.corner}) NOT shown caught by row {a.row}: {v}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
