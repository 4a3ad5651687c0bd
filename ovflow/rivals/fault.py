#!/usr/bin/env python3
"""Planted fault: run one bench at a corner (default typ) with a fault applied (scaled element
or raised VCC), compare the spec row against this run's nominal figure at the same corner, and
write the verdict.

Verdicts (judge(), common.fault_verdict): caught (the nominal passes the row, the fault fails
it), not caught (the fault passes the row), inconclusive (the nominal already fails the row, or
its figure is undecided: not run, flagged invalid by its own check, or not finite; a check whose
reference is undecided reaches no verdict), bench failure (the fault's own figure is undecided).
With --row the row's verdict is asserted: an asserted fault must be shown caught. The verdict is
recorded (build/faults/) and the bench exits 0 whatever it is: the run's report lists an
asserted fault that is not caught on the open list, and make test's gate (ovflow/report/spec.py
--asserted-faults) fails on it after the report. --report-only runs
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
below this run's nominal (the benches are deterministic: the nominal repeats to < 0.01 dB), and
only when that nominal Psat counts (its own time-step check passed) and passes its row. The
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


def drop_min_db(units: int) -> float:
    """The Psat fall that shows one of `units` cells dropped: a quarter of the device power the
    cell takes away, 10 log10(N/(N-1))."""
    return 0.25 * 10 * math.log10(units / (units - 1))


def judge(row: dict, nominal: dict | None, fault: dict, min_drop: float | None = None,
          bench: str = "") -> dict:
    """The verdict of one row: nominal and fault are figure sets as the benches write them
    ({"figures": {...}, "invalid": {figure: why}}); nominal None when the unfaulted design did
    not run. min_drop: judged by how far the figure falls below the nominal, not by the limit.
    Returns dict(row, nominal, fault, verdict)."""
    def value(files):
        """(value, why it does not count or None) of the row in a figure set: the worst of the
        row's figures (check_spec.row_value), void when its bench flagged it or not finite."""
        if files is None:
            return None, "not run in this run"
        corner = {k: (float(v), "") + ((files["invalid"][k],) if k in files.get("invalid", {}) else ())
                  for k, v in files.get("figures", {}).items()}
        got = check_spec.row_value(row, corner)
        if got is None:
            return None, "not measured"
        v = got[1]
        return v[0], (v[2] if len(v) > 2 else None if math.isfinite(v[0]) else "not a finite figure")
    nv, n_why = value(nominal)
    fv, f_why = value(fault)
    out = dict(row=row["id"], nominal=nv, fault=fv)
    if fv is None:
        return dict(out, verdict="not measured")
    nom_ok = None if n_why else check_spec.passes(row, nv)
    if nom_ok is False:
        n_why = f"{check_spec.fmt(nv)} misses {check_spec.limit_text(row)}"
    if f_why:
        flt = None
    elif bench == "dc" and row["figure"] == "iq_ma" and fv <= 0:
        # a supply that sinks current: ngspice's operating point is not a physical one
        return dict(out, verdict="no physical operating point")
    elif min_drop is not None:
        # caught by the power the missing cell takes away, not by the row's limit
        flt = None if nom_ok is None else fv <= nv - min_drop
    else:
        flt = not check_spec.passes(row, fv)
    return dict(out, verdict=common.fault_verdict(nom_ok, flt, "" if nom_ok else n_why or ""))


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
    min_drop, invalid = None, {}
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
        min_drop = drop_min_db(n)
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
            # the fault's figures count only where their own time-step checks passed
            invalid = {k: v for k, v in rival_ls.invalid_figures(
                {"op1": r.get("tstep_op1"), "psat": r["tstep"]}).items() if k in figs}
    except common.OvError as e:
        common.die(str(e))
    common.write_figures(out / f"{a.bench}_{a.corner}.json", a.rival, a.corner, a.bench, figs,
                         f"planted fault {a.tag}", invalid=invalid or None)
    fault = dict(figures=figs, invalid=invalid)
    if nominal is None:
        nominal_p = rb.BUILD / a.rival / "figures" / f"{a.bench}_{a.corner}.json"
        # this run's nominal figures with their own invalid flags (None: not run)
        nominal = json.loads(nominal_p.read_text()) if nominal_p.is_file() else None
    else:
        nominal = dict(figures=nominal, invalid={})
    check = [a.row] if a.row else [k for k, r in rows.items() if set(check_spec.row_figures(r)) & set(figs)]
    res = [judge(rows[rid], nominal, fault, min_drop, a.bench) for rid in check]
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
        # recorded: the run's report lists it open, and make test's gate fails on it after the
        # report (a verdict is a result of the run, not an error of this bench)
        print(f"planted fault {a.tag} on {a.rival} ({a.corner}) NOT shown caught by row {a.row}: {v} "
              "(recorded; the report's open list holds it)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
