#!/usr/bin/env python3
"""Gate cases of the checker (tests/cases/checker/gates.toml): every row of the specification
just past (one part in 10^3) and just inside its limit, on each side, at one corner and with
one corner of three past; every row on its limit (passes, but for the strict K > 1); the K
row's common-mode term past its limit at one corner while the differential K passes; the sign-off checks' counts; NaN and the infinities; a Monte Carlo row
over fewer draws than the specification's. Each case runs
through the strict table (evaluate) and the open list (open_figures) of ovflow/report/spec.py,
which must both give the case's verdict. Then the planted-fault gate: --expect-fail counts a
fault caught only on a finite figure outside the limit, not on one inside it that its bench
flagged invalid; with --expect-fail-at, only when the row fails at every corner named; a
recorded verdict exits 0 and an asserted fault not caught stands on the open list and fails
--asserted-faults. Corner lists are never empty and resolve per form. Prints one line per
disagreement and 'N passed, N failed'."""
import json
import sys
import tempfile
import tomllib
from pathlib import Path

from ovflow import common
from ovflow.report import spec as check_spec

common.no_args(__doc__)

ROOT = common.ROOT
spec_path = ROOT / "spec" / "spec.toml"
rows = {r["id"]: r for r in check_spec.load_rows(spec_path)}
_, checks = check_spec.load_blocks(ROOT / "spec" / "blocks.toml", list(rows.values()),
                                   ROOT / "sizing" / "sizing.toml")
spec_ids = set(rows)
rows |= {c["id"]: c for c in checks}
cases = tomllib.loads((ROOT / "tests" / "cases" / "checker" / "gates.toml").read_text())["case"]

passed, failed = 0, []
# Every row on its limit, at one corner of three (the rest well inside): passes, but for a
# strict row (K > 1), which must lie beyond its limit.
for rid, row in list(rows.items()):
    if rid not in spec_ids:
        continue
    inside = row["limit"] + (1 if row["kind"] == "min" else -1) * max(1.0, abs(row["limit"]))
    for corner in ("typ", "slow", "fast"):
        vals = {c: (row["limit"] if c == corner else inside) for c in ("typ", "slow", "fast")}
        cases.append(dict(name=f"{rid} {row['kind']} on its limit at {corner}", row=rid, figure=row["figure"],
                          values=vals, expect="fail" if row.get("strict") else "pass"))

for c in cases:
    row = rows[c["row"]]
    if c["figure"] not in check_spec.row_figures(row):
        failed.append(f"{c['name']}: the row judges {check_spec.row_figures(row)}, the case names {c['figure']}")
        continue
    unknown = set(c.get("others", {})) - set(check_spec.row_figures(row))
    if unknown:
        failed.append(f"{c['name']}: the row does not judge {sorted(unknown)}")
        continue
    # written by a bench that measures the row (a row naming its benches: the first of them)
    bench = c.get("bench", row.get("measured_by", ["gate"])[0])
    figs = {"gate": {corner: {c["figure"]: (float(v), "gate case"),
                              **{f: (float(o), "gate case") for f, o in c.get("others", {}).items()},
                              check_spec.BENCHES: {f: bench for f in [c["figure"], *c.get("others", {})]}}
                     for corner, v in c["values"].items()}}
    table_ok = check_spec.evaluate([row], figs)[0]["ok"]
    block = dict(name="gate", rows=[row], corners={row["id"]: list(c["values"])})
    open_ok = not check_spec.open_figures([block], figs)
    want = c["expect"] == "pass"
    # a row not measured (ok None) passes nothing
    if (table_ok is True) is not want or open_ok is not want:
        failed.append(f"{c['name']}: table {'PASS' if table_ok else 'FAIL'}, open list "
                      f"{'empty' if open_ok else 'holds it'}, expected {c['expect']}")
    else:
        passed += 1

# Monte Carlo draws: a spread inside its limit over fewer draws than the specification's stays
# on the open list; over all of them it leaves it.
need = check_spec.mc_draws_required()
row = rows["spread"]
for n, want_open in ((need - 1, True), (need, False)):
    figs = {"gate": {"mc": {row["figure"]: (row["limit"] * 0.5, "gate case"), check_spec.DRAWS: n}}}
    got = bool(check_spec.open_figures([dict(name="gate", rows=[row], corners={"spread": ["mc"]})], figs))
    if got is not want_open:
        failed.append(f"spread over {n} of {need} draws: open list {'holds' if got else 'empty'}, "
                      f"expected {'held' if want_open else 'empty'}")
    else:
        passed += 1

# Planted-fault gate: caught by a real miss only.
tmp = ROOT / "build" / "test-checker" / "gates"
tmp.mkdir(parents=True, exist_ok=True)
lim = rows["psat"]["limit"]


def psat_file(path: Path, value: float, invalid: str | None = None, corner: str = "typ") -> Path:
    path.write_text(json.dumps(dict(design="gate", corner=corner, bench="gate",
                                    figures={"psat_dbm": value}, source="gate case",
                                    invalid={"psat_dbm": invalid} if invalid else {})))
    return path


nom_good = psat_file(tmp / "psat_nominal.json", lim * 1.05)
for name, value, invalid, nominal, want in (
        ("a finite Psat just past its limit", lim * 0.999, None, nom_good, 0),
        ("a Psat inside its limit flagged invalid", lim * 1.05, "time step not converged", nom_good, 1),
        ("a NaN Psat", float("nan"), None, nom_good, 1),
        # a planted fault counts only against a clean, passing nominal
        ("a Psat past its limit, the nominal past it too", lim * 0.999, None,
         psat_file(tmp / "psat_nominal_bad.json", lim * 0.999), 1),
        ("a Psat past its limit, the nominal flagged invalid", lim * 0.999, None,
         psat_file(tmp / "psat_nominal_invalid.json", lim * 1.05, "time step not converged"), 1),
        ("a Psat past its limit, the nominal NaN", lim * 0.999, None,
         psat_file(tmp / "psat_nominal_nan.json", float("nan")), 1),
        ("a Psat past its limit, the nominal at another corner", lim * 0.999, None,
         psat_file(tmp / "psat_nominal_slow.json", lim * 1.05, corner="slow"), 1)):
    f = psat_file(tmp / "psat.json", value, invalid)
    got = check_spec.main(["--spec", str(spec_path), "--figures", str(f), "--expect-fail", "psat",
                           "--nominal", str(nominal)])
    if got != want:
        failed.append(f"--expect-fail psat with {name}: exit {got}, expected {want} "
                      f"({'caught' if want == 0 else 'not caught'})")
    else:
        passed += 1
# Per-corner planted-fault gate (--expect-fail-at): every named corner must fail on its own.
tl = rows["trim"]["limit"]
for name, vals, at, want in (
        ("trim just past at typ and slow, both named", {"typ": tl * 1.001, "slow": -tl * 1.001, "fast": 0.0},
         "typ,slow", 0),
        ("trim just past at typ only, typ and slow named", {"typ": tl * 1.001, "slow": tl * 0.999, "fast": 0.0},
         "typ,slow", 1),
        ("trim just past at fast, typ named", {"typ": tl * 0.999, "slow": 0.0, "fast": tl * 1.001}, "typ", 1),
        ("trim just past everywhere, no corner named", {"typ": tl * 1.001}, "", 1)):
    files, noms = [], []
    for corner, v in vals.items():
        for kind, val, lst in (("fault", v, files), ("nominal", 0.0, noms)):
            f = tmp / f"trim_{kind}_{corner}.json"
            f.write_text(json.dumps(dict(design="gate", corner=corner, bench="gate",
                                         figures={"trim_err_pct": val}, source="gate case")))
            lst.append(str(f))
    got = check_spec.main(["--spec", str(spec_path), "--figures", *files, "--expect-fail", "trim",
                           "--expect-fail-at", at, "--nominal", *noms])
    for f in files + noms:
        Path(f).unlink()
    if got != want:
        failed.append(f"--expect-fail trim --expect-fail-at '{at}' with {name}: exit {got}, expected {want}")
    else:
        passed += 1
# Fault rows of the specification (spec/blocks.toml): closed only when every record named is
# 'caught' and nothing keeps them open.
def rec(name, verdict):
    block, tag, check = name.split("-")
    return dict(block=block, tag=tag, check=check, verdict=verdict)
for name, fr, recs, want_open in (
        ("all records caught", dict(records=["a-x-lvs", "b-x-lvs"]),
         [rec("a-x-lvs", "caught"), rec("b-x-lvs", "caught")], False),
        ("one record not caught", dict(records=["a-x-lvs", "b-x-lvs"]),
         [rec("a-x-lvs", "caught"), rec("b-x-lvs", "not caught")], True),
        ("one record inconclusive", dict(records=["a-x-lvs"]), [rec("a-x-lvs", "inconclusive")], True),
        ("one record missing", dict(records=["a-x-lvs", "b-x-lvs"]), [rec("a-x-lvs", "caught")], True),
        ("records caught, a part open", dict(records=["a-x-lvs"], open_because="psat keeps margin"),
         [rec("a-x-lvs", "caught")], True),
        ("no record named", dict(records=[]), [], True)):
    got = check_spec.fault_row_open(fr, recs) is not None
    if got is not want_open:
        failed.append(f"fault row with {name}: {'open' if got else 'closed'}, expected "
                      f"{'open' if want_open else 'closed'}")
    else:
        passed += 1
# An asserted planted fault not shown caught never stops a run: --expect-fail --record writes
# its verdict and exits 0; the report's open list holds it, and --asserted-faults (make test's
# gate) exits 1 on it after the report, --report alone does not. A caught one, or one reported
# and not asserted, leaves the gate passing.
# (a temporary folder: under build/ the run's own check would read its figures and faults)
run_tmp = tempfile.TemporaryDirectory(prefix="ovflow-test-gates-")
run = Path(run_tmp.name) / "faults_run"
nominal = psat_file(tmp / "psat_nominal_ok.json", lim * 1.05)
(run / "gate" / "figures").mkdir(parents=True)
psat_file(run / "gate" / "figures" / "ls_typ.json", lim * 1.05)
for tag, value, nom in (("fall", lim * 0.999, nominal), ("nofall", lim * 1.05, nominal),
                        ("undecided", lim * 0.999, psat_file(tmp / "psat_nom_inv.json", lim * 1.05, "time step not converged"))):
    f = psat_file(tmp / f"psat_{tag}.json", value)
    got = check_spec.main(["--spec", str(spec_path), "--figures", str(f), "--expect-fail", "psat",
                           "--nominal", str(nom), "--record", str(run), "--block", "gate", "--tag", tag])
    if got != 0 or not (run / "faults" / f"gate-{tag}-psat.json").is_file():
        failed.append(f"--expect-fail --record with the {tag} fault: exit {got} "
                      f"(expected 0 once its verdict is recorded)")
    else:
        passed += 1
common.write_fault_record("gate", "reportonly", "a fault run to record what it does", "psat",
                          "not caught", False, build=run)
gblocks = tmp / "blocks_faults.toml"
gblocks.write_text('[corners]\ndefault = ["typ"]\n[[block]]\nname = "gate"\nrows = ["psat"]\n')
for name, keep, extra, want_rc, want_open in (
        ("two asserted faults not caught, --asserted-faults", None, ["--asserted-faults"], 1,
         {"gate-nofall-psat", "gate-undecided-psat"}),
        ("two asserted faults not caught, --report alone", None, [], 0, {"gate-nofall-psat", "gate-undecided-psat"}),
        ("only the caught and the reported fault, --asserted-faults", ("gate-fall-psat", "gate-reportonly-psat"),
         ["--asserted-faults"], 0, set())):
    if keep:
        for f in (run / "faults").glob("*.json"):
            if f.stem not in keep:
                f.unlink()
    out = tmp / "faults_open.txt"
    got = check_spec.main(["--spec", str(spec_path), "--blocks", str(gblocks), "--sizing",
                           str(ROOT / "sizing" / "sizing.toml"), "--figures", str(run), "--open-list",
                           str(out), "--report", *extra])
    listed = {l.split()[2].rstrip(":") for l in out.read_text().splitlines() if l.startswith("faults ")}
    if got != want_rc or listed != want_open:
        failed.append(f"{name}: exit {got}, open list {sorted(listed)}, expected exit {want_rc}, "
                      f"{sorted(want_open)}")
    else:
        passed += 1

# Corners a row must show are never "at least one": an empty corner list in spec/blocks.toml or
# spec/met.toml is refused; the named sets resolve to the bench's own corners of each form.
blocks_text = (ROOT / "spec" / "blocks.toml").read_text()
for name, text in (("trim = [] in [corners]", blocks_text.replace('trim = "trim-sets"', "trim = []")),
                   ("dac5's drc = []", blocks_text.replace('drc = "dac-lengths"', "drc = []"))):
    bt = tmp / "blocks_empty.toml"
    bt.write_text(text)
    try:
        check_spec.load_blocks(bt, list(r for r in rows.values() if r["id"] in spec_ids),
                               ROOT / "sizing" / "sizing.toml")
        failed.append(f"spec/blocks.toml with {name}: accepted, expected refused")
    except SystemExit:
        passed += 1
spec_rows = [r for r in rows.values() if r["id"] in spec_ids]
blocks_short = check_spec.load_blocks(ROOT / "spec" / "blocks.toml", spec_rows, ROOT / "sizing" / "sizing.toml")[0]
for name, text, ok in (("ce2 trim = []", "[ce2]\ntrim = []\n", False),
                       ("ce2 trim at a corner the short form has not", "[ce2]\ntrim = [\"hbt_typ-mos_tt-T27\"]\n", False),
                       ("ce2 trim at typ", "[ce2]\ntrim = [\"typ\"]\n", True)):
    mt = tmp / "met_case.toml"
    mt.write_text(text)
    try:
        check_spec.load_met(mt, blocks_short)
        got = True
    except common.OvError:
        got = False
    if got is not ok:
        failed.append(f"spec/met.toml with {name}: {'accepted' if got else 'refused'}, expected "
                      f"{'accepted' if ok else 'refused'}")
    else:
        passed += 1
tech = common.load_tech()
for form, n in (("short", 3 + 1), ("long", 45 + 1)):
    trim = next(b for b in check_spec.load_blocks(ROOT / "spec" / "blocks.toml", spec_rows,
                                                  ROOT / "sizing" / "sizing.toml", form)[0]
                if b["name"] == "ce2")["corners"]["trim"]
    mc = f"mc{tech['mc'][f'runs_{form}']}_typ"
    if len(trim) != n or mc not in trim:
        failed.append(f"trim corners of the {form} form: {trim}, expected {n - 1} model sets and {mc}")
    else:
        passed += 1
print("\n".join(failed))
print(f"gates: {passed} passed, {len(failed)} failed")
sys.exit(1 if failed else 0)
