#!/usr/bin/env python3
"""The specification pinned (tests/fixtures/specification.toml, the table as written): the
project's own tables must hold its rows (id, kind, limit, unit), its conditions (30 GHz, 50 ohm,
VCC 1.5 V) as the benches read them, its Monte Carlo (30 draws, a fixed seed) and its corners'
model sections and temperatures. The test then shows that it bites: each of the mutations that
once left the checker's own test passing (Psat 12 -> 6, Iq 40 -> 400, trim 5 -> 50, the K row's
kind min -> max, K > 1 made K >= 1, the K row without its common-mode term, S11's max -> min) and a corner moved to another model section or temperature
must fail it. Prints each difference and 'N passed, N failed'."""
import copy
import sys
import tomllib

from ovflow import common
from ovflow.rivals import bench as rb

ROOT = common.ROOT
FIXTURE = ROOT / "tests" / "fixtures" / "specification.toml"


def differences(ref: dict, spec: dict, tech: dict, benches: dict) -> list[str]:
    """Every way the project's tables differ from the specification as written."""
    out = []
    rows = {r["id"]: r for r in spec.get("row", [])}
    for r in ref["row"]:
        got = rows.get(r["id"])
        if got is None:
            out.append(f"row {r['id']} missing from spec/spec.toml")
            continue
        for k in ("kind", "limit", "unit"):
            if got.get(k) != r[k]:
                out.append(f"row {r['id']}: {k} {got.get(k)!r}, the specification says {r[k]!r}")
        if bool(got.get("strict", False)) != bool(r.get("strict", False)):
            out.append(f"row {r['id']}: strict {bool(got.get('strict', False))}, the specification "
                       f"says {'beyond' if r.get('strict') else 'at or beyond'} its limit")
        missing = sorted(set(r.get("terms", [])) - set(got.get("terms", [])))
        if missing:
            out.append(f"row {r['id']}: does not judge {missing}, which the specification's row covers")
    extra = sorted(set(rows) - {r["id"] for r in ref["row"]})
    if extra:
        out.append(f"rows not in the specification: {extra}")
    cond = spec.get("conditions", {})
    for k, v in ref["conditions"].items():
        if cond.get(k) != v:
            out.append(f"condition {k}: spec/spec.toml {cond.get(k)!r}, the specification {v!r}")
    for k, v in (("f0_ghz", benches["f0"] / 1e9), ("z0_ohm", benches["z0"]), ("vcc_v", benches["vcc"])):
        if abs(v - ref["conditions"][k]) > 1e-12:
            out.append(f"the benches run at {k} = {v}, the specification says {ref['conditions'][k]}")
    mc = tech.get("mc", {})
    if mc.get("runs_long") != ref["monte_carlo"]["draws"]:
        out.append(f"Monte Carlo: {mc.get('runs_long')} draws in the long form, the specification "
                   f"{ref['monte_carlo']['draws']}")
    if ref["monte_carlo"]["fixed_seed"] and not isinstance(mc.get("seed"), int):
        out.append("Monte Carlo: no fixed seed")
    for name, want in ref["corners"].items():
        got = tech.get("corners", {}).get(name)
        if got is None:
            out.append(f"corner {name} missing from tech/sg13g2.toml")
            continue
        for k, v in want.items():
            if (float(got.get(k, "nan")) != v) if k == "temp_c" else (got.get(k) != v):
                out.append(f"corner {name}: {k} {got.get(k)!r}, the specification says {v!r}")
    return out


def main() -> int:
    common.no_args(__doc__)
    ref = tomllib.loads(FIXTURE.read_text())
    spec = tomllib.loads((ROOT / "spec" / "spec.toml").read_text())
    tech = common.load_tech()
    benches = dict(f0=rb.F0, z0=rb.Z0, vcc=rb.VCC)
    passed, failed = 0, []
    diffs = differences(ref, spec, tech, benches)
    if diffs:
        failed += [f"the project differs from the specification: {d}" for d in diffs]
    else:
        passed += 1

    def row_set(s, rid, k, v):
        next(r for r in s["row"] if r["id"] == rid)[k] = v

    def corner_set(t, c, k, v):
        t["corners"][c][k] = v
    mutations = [
        ("Psat limit 12 -> 6", lambda s, t, b: row_set(s, "psat", "limit", 6.0)),
        ("Iq limit 40 -> 400", lambda s, t, b: row_set(s, "iq", "limit", 400.0)),
        ("trim limit 5 -> 50", lambda s, t, b: row_set(s, "trim", "limit", 50.0)),
        ("K row min -> max", lambda s, t, b: row_set(s, "kmin", "kind", "max")),
        ("K > 1 -> K >= 1", lambda s, t, b: row_set(s, "kmin", "strict", False)),
        ("K row without the common-mode K", lambda s, t, b: row_set(s, "kmin", "terms", [])),
        ("gain >= 15 -> gain > 15", lambda s, t, b: row_set(s, "gain", "strict", True)),
        ("S11 row max -> min", lambda s, t, b: row_set(s, "s11", "kind", "min")),
        ("slow corner on hbt_typ", lambda s, t, b: corner_set(t, "slow", "hbt", "hbt_typ")),
        ("fast corner at 27 C", lambda s, t, b: corner_set(t, "fast", "temp_c", 27)),
        ("benches at 28 GHz", lambda s, t, b: b.update(f0=28e9)),
        ("10 Monte Carlo draws", lambda s, t, b: t["mc"].update(runs_long=10)),
    ]
    for what, mutate in mutations:
        s, t, b = copy.deepcopy(spec), copy.deepcopy(tech), dict(benches)
        mutate(s, t, b)
        if differences(ref, s, t, b):
            passed += 1
        else:
            failed.append(f"mutation '{what}' left the pin test passing")
    print("\n".join(failed))
    print(f"pin: {passed} passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
