#!/usr/bin/env python3
"""Independent twin of the unit-cell spread (ovflow/array/spread.py): the array rebuilt as N
separate unit cells and its Monte Carlo spread computed by this module's own code.

The bench simulates the compiler's thermal view of the whole array (`<cell>_th`, its units
written out one after another) and pools Ic_i / run mean over units and runs. The twin takes
the view without mutual coupling (variant pre_nc), checks that every unit is the same cell,
writes that cell once as its own subcircuit `unit`, and instantiates it N times side by side,
each collector through its own ammeter, with the bench's bias-bus voltage, sense-bus load,
collector voltage, draws and seed. Its spread (3 sigma of each unit's current over its own
run's mean, in %) must be within 10 % of the bench's pre_nc figure, and the row's figure (the
bench's worst variant) must not be below it (min for max). Writes build/twins/spread_<cell>.json.

  python -m ovflow.array.spread_twin --cell pa_ce2_output --out build/spread/pa_ce2_output/array \
      --sizing sizing/sizing.toml --stage ce2.output [--selftest]
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from ovflow import common
from ovflow.array import common as ac

TOL_REL = 0.10
VARIANT = "pre_nc"
_IDX = re.compile(r"^([A-Za-z_]+?)(\d+)$")


def unit_cell(view_text: str, cell: str) -> tuple[list[str], list[str], list[int]]:
    """(pins of the view, the lines of one unit with its index taken out, the unit indices).
    Every unit must be the same cell as unit 0 (names and nets with its index)."""
    body, pins, inside = [], None, False
    for line in view_text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt" and t[1].lower() == f"{cell}_th".lower():
            pins, inside = [p.upper() for p in t[2:]], True
            continue
        if t[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            body.append(t)
    if pins is None:
        raise common.OvError(f"view has no .subckt {cell}_th")
    by_unit: dict[int, list[list[str]]] = {}
    for t in body:
        m = _IDX.match(t[0])
        if not m:
            raise common.OvError(f"{cell}_th: element {t[0]} has no unit index")
        by_unit.setdefault(int(m.group(2)), []).append(t)
    units = sorted(by_unit)

    def generic(t: list[str], i: int) -> str:
        # element name and the unit's own nets lose the index (the nets become n_<name>: SPICE
        # names are case-blind, so a bare "e" would be the pin E); pins stay
        name = _IDX.match(t[0]).group(1)
        nets = [re.sub(rf"^([a-z]+){i}$", r"n_\1", n) if n.upper() not in pins else n for n in t[1:]]
        return " ".join([name, *nets])

    ref = [generic(t, units[0]) for t in by_unit[units[0]]]
    for i in units[1:]:
        if [generic(t, i) for t in by_unit[i]] != ref:
            raise common.OvError(f"{cell}_th: unit {i} is not the same cell as unit {units[0]}")
    return pins, ref, units


def spread_pct(ic: np.ndarray) -> float:
    """3 sigma of Ic_i over its own run's mean, every unit of every run pooled, in %."""
    rel = ic / ic.mean(axis=1)[:, None]
    return float(300.0 * np.std(rel.ravel(), ddof=1))


def twin_deck(pins: list[str], unit: list[str], units: list[int], vb: float, vce: float,
              sense, runs: int, seed: int, libs: str) -> str:
    node = dict(C=None, B="brf" if "BB" in pins else "bb", E="0", SUB="0", BB="bb", ES="es")
    lines = [f"* unit-cell spread twin: {len(units)} separate unit cells", libs,
             f".subckt unit {' '.join(pins)}", *unit, ".ends unit",
             f"VCC cc 0 {vce:g}", f"VBB bb 0 {vb:.6f}"]
    if "BB" in pins:
        lines.append(f"RBRF brf 0 {ac.RF_PIN_DC_OHM:.0e}")
    if "ES" in pins:
        lines += [f"RES es 0 {sense[0]:.6g}", f"IES 0 es {sense[1]:.6g}"]
    for i in units:
        nets = [f"c{i}" if p == "C" else node[p] for p in pins]
        lines += [f"VU{i} cc c{i} 0", f"XU{i} {' '.join(nets)} unit"]
    prints = " ".join(f"i(vu{i})" for i in units)
    lines += [".control", "set num_threads=1", f"setseed {seed}", "let run = 0",
              f"dowhile run < {runs}", "  mc_source", "  op", '  echo "RUN $&run"',
              f"  print {prints}", "  let run = run + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def selftest() -> list[str]:
    """The comparison rejects a 1-sigma figure taken for 3 sigma and a best variant for the worst."""
    bad = []
    rng = np.random.default_rng(1)
    ic = 1e-3 * (1 + 0.03 * rng.standard_normal((30, 8)))
    s = spread_pct(ic)
    if not 7.0 < s < 10.0:                       # 3 x 3 % drawn (less the per-run mean)
        bad.append(f"the spread of a 3 % (1 sigma) draw is {s:.2f} %, not about 9 %")
    if not judge(s / 3, s, s)[1]:                # the bench reporting 1 sigma
        bad.append("a 1-sigma spread passed for 3 sigma")
    if judge(s, s, s)[1]:                        # consistent
        bad.append("a consistent spread failed")
    if len(judge(s, s, 0.5 * s)[1]) != 1:        # the row's figure below its variant's twin
        bad.append("a row figure below its own variant's twin passed (min for max)")
    return bad


def judge(twin: float, bench_variant: float, figure: float) -> tuple[float, list[str]]:
    fails = []
    rel = abs(bench_variant - twin) / max(abs(twin), 1e-30)
    if rel > TOL_REL:
        fails.append(f"spread {bench_variant:.3f} % against the twin's {twin:.3f} % "
                     f"(rel diff {rel:.3f} > {TOL_REL:g})")
    if figure < twin * (1 - TOL_REL):
        fails.append(f"the row's figure {figure:.3f} % is below the twin's {twin:.3f} % (min for max)")
    return rel, fails


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell")
    ap.add_argument("--out", type=Path, help="the spread bench's folder (spread.json)")
    ap.add_argument("--sizing", type=Path, default=Path("sizing/sizing.toml"))
    ap.add_argument("--stage", default="ce2.output")
    ap.add_argument("--selftest", action="store_true")
    a = ap.parse_args(argv)
    bad = selftest()
    if bad or a.selftest:
        print("\n".join(bad) or "spread twin selftest: planted cases caught")
        return 1 if bad else 0
    if not (a.cell and a.out):
        ap.error("--cell and --out are required (except with --selftest)")
    rep = a.out / "spread.json"
    if not rep.is_file():
        raise common.OvError(f"{rep} not found (run the spread bench first)")
    sp = json.loads(rep.read_text())
    if VARIANT not in sp["variants"]:
        raise common.OvError(f"{rep}: no variant {VARIANT}")
    view = a.out / f"{VARIANT}.sp"
    tech = common.load_tech()
    pins, unit, units = unit_cell(view.read_text(), a.cell)
    sense = next((st["sense"] for st in ac.sizing_stages(a.sizing) if st["key"] == a.stage), None)
    if "ES" in pins and sense is None:
        raise common.OvError(f"{a.cell} has a sense pin but stage {a.stage} no sense load")
    vce = ac.stage_vce(a.sizing, a.stage)
    v = sp["variants"][VARIANT]
    d = common.fresh_run_dir(common.ROOT / "build" / "twins" / f"spread_{a.cell}")
    common.prepare_rundir(tech, d)
    deck = d / "twin.sp"
    deck.write_text(twin_deck(pins, unit, units, v["vb"], vce, sense, sp["runs"], sp["seed"],
                              common.corner_libs(tech, "mc", mc=True)))
    out = common.run_ngspice(deck)
    ic = np.full((sp["runs"], len(units)), np.nan)
    run = -1
    for line in out.splitlines():
        line = line.strip()
        if line.startswith("RUN "):
            run = int(float(line.split()[1]))
        m = re.match(r"^i\(vu(\d+)\)\s*=\s*(\S+)$", line, re.I)
        if m and run >= 0:
            ic[run, units.index(int(m.group(1)))] = float(m.group(2))
    if np.isnan(ic).any():
        raise common.OvError(f"spread twin: {int(np.isnan(ic).sum())} unit currents missing (see {d})")
    twin = spread_pct(ic)
    bench = v["spread_3sigma_pct"]
    figure = sp["variants"][sp["worst"]]["spread_3sigma_pct"]
    rel, fails = judge(twin, bench, figure)
    res = dict(cell=a.cell, variant=VARIANT, bench=bench, twin=twin, rel_diff=rel, tol=TOL_REL,
               figure=figure, worst=sp["worst"], runs=sp["runs"], units=len(units), fails=fails)
    common.write_atomic(common.ROOT / "build" / "twins" / f"spread_{a.cell}.json", json.dumps(res, indent=1))
    print(f"{a.cell} spread {VARIANT}: bench {bench:.3f} %, twin ({len(units)} separate unit cells) "
          f"{twin:.3f} %, rel diff {rel:.3g} (tol {TOL_REL:g}); row figure {figure:.3f} % ({sp['worst']})")
    for f in fails:
        print(f"{a.cell}: TWIN FAIL {f}")
    return 1 if fails else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.OvError as e:
        common.die(str(e))
