#!/usr/bin/env python3
"""Per-unit DC bench and unit-cell current-spread Monte Carlo of a tiled npn13G2 array.

For each variant (pre-layout / extracted netlist, with / without mutual thermal coupling):
  1. the base bus voltage that gives the target total current in the nominal array
     (n_emitters x Icmax/emitter x density), from a DC sweep;
  2. DC bench: nominal operating point at VCE 1.5 V, every unit's collector current through its
     own 0 V source, temperature rise of every thermal node; with coupling, a check that the
     SPICE network reproduces dT = Rth_i P_i + sum_j R_m(d_ij) P_j (fails above 1 %);
  3. Monte Carlo: `runs` passes, fixed seed, per-instance HBT and ballast mismatch; spread =
     3 sigma of Ic_i / run mean, pooled, in %.
The bias density is the sizing table's quiescent jq of a stage (default ce2 output), read from
sizing/sizing.toml; --compare-density adds benches at other densities (reported only).
The worst variant's spread is the spec figure `spread_3sigma_pct` (corner "mc").
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from ovflow import common
from ovflow.array import common as ac
from ovflow.common import OvError


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cell", required=True, help="array cell (.subckt name)")
    ap.add_argument("--sp", type=Path, help="pre-layout netlist <cell>.sp")
    ap.add_argument("--place", type=Path, required=True, help="<cell>.place.csv")
    ap.add_argument("--pex-sp", type=Path, help="extracted netlist in XQ<i> form (ovflow/array/pex.py)")
    ap.add_argument("--out", type=Path, required=True, help="bench folder")
    ap.add_argument("--figures", type=Path, help="figures file (default <out>/../figures/spread_mc.json)")
    ap.add_argument("--design", help="design name in the figures file (default: cell)")
    ap.add_argument("--ovarray", type=Path, required=True, help="ovarray binary")
    ap.add_argument("--form", choices=("long", "short"), default="long",
                    help="MC length: tech [mc] runs_long or runs_short")
    ap.add_argument("--runs", type=int, default=None, help="MC runs (overrides --form)")
    ap.add_argument("--seed", type=int, default=None, help="MC seed (default tech [mc] seed)")
    ap.add_argument("--density", type=float, default=None,
                    help="bias as a fraction of the per-emitter Icmax (default: from --sizing/--stage)")
    ap.add_argument("--sizing", type=Path, default=Path("sizing/sizing.toml"),
                    help="sizing table the bias density is read from")
    ap.add_argument("--stage", default="ce2.output",
                    help="sizing stage (rival.stage) whose jq_ma_per_emitter sets the bias")
    ap.add_argument("--compare-density", type=float, action="append", default=[],
                    help="also bench at this density (reported, not the spec figure); repeatable")
    ap.add_argument("--must-exceed", type=Path,
                    help="figures file of the healthy array: an asserted fault record, caught only if this spread is larger "
                         "(planted-fault runs)")
    a = ap.parse_args(argv)

    tech = common.load_tech()
    common.pdk_dir(tech)
    runs = a.runs if a.runs is not None else tech["mc"][f"runs_{a.form}"]
    seed = a.seed if a.seed is not None else tech["mc"]["seed"]
    if runs < 2:
        raise OvError("--runs must be at least 2 for a spread")
    # an array with the emitter sense tap: its bus loaded as in the block (the stage's
    # reference, from the sizing table)
    a.sense = next((st["sense"] for st in ac.sizing_stages(a.sizing) if st["key"] == a.stage), None)
    if a.density is None:
        a.density = ac.stage_density(a.sizing, a.stage)
        bias_src = f"sizing {a.stage} jq"
        # the ballasted device's own VCE: the cascode's lower device sits at about 0.6 V
        ac.VCE_V = ac.stage_vce(a.sizing, a.stage)
    else:
        bias_src = "--density"
    for d in [a.density, *a.compare_density]:
        if not 0 < d <= 1:
            raise OvError(f"density {d} outside (0, 1]")
    if not (a.sp or a.pex_sp):
        raise OvError("give --sp, --pex-sp or both")
    for p in [x for x in (a.sp, a.place, a.pex_sp) if x]:
        if not p.is_file():
            raise OvError(f"{p} not found")
    design = a.design or a.cell
    figures = a.figures or a.out.parent / "figures" / "spread_mc.json"

    units = ac.read_place(a.place)
    common.prepare_rundir(tech, a.out)
    views = {}
    if a.sp:
        views |= ac.thermal_views(a.ovarray, a.cell, a.sp, a.place, a.out, "pre")
    if a.pex_sp:
        views |= ac.thermal_views(a.ovarray, a.cell, a.pex_sp, a.place, a.out, "post")

    t_all = time.time()
    results = bench(tech, a, design, units, views, a.density, runs, seed, f"{bias_src}", tag="")
    compare = {}
    for d in a.compare_density:
        try:
            compare[f"{d:.2f}"] = bench(tech, a, design, units, views, d, runs, seed, "comparison",
                                        tag=f"d{d:.2f}_")
        except OvError as e:  # e.g. a large ballast cannot pass 0.8 x Icmax below VB 2.5 V
            print(f"comparison at density {d:.2f}: not measured: {e}")
            compare[f"{d:.2f}"] = dict(error=str(e))

    worst = worst_variant(results)
    print(f"\n{design}: spread_3sigma_pct per variant (MC {runs} runs, seed {seed})")
    print(f"{'density':<8} {'variant':<10} {'spread_3s_%':>11} {'dT_peak_nom_K':>14} {'dT_peak_mc_K':>13} {'s':>6}")
    for dens, res in [(f"{a.density:.3f}", results), *[(k, v) for k, v in compare.items() if "error" not in v]]:
        for k, r in res.items():
            print(f"{dens:<8} {k:<10} {r['spread_3sigma_pct']:>11.2f} {r['dt_peak_nom_k']:>14.2f} "
                  f"{r['dt_peak_mc_k']:>13.2f} {r['seconds']:>6.1f}")
    print(f"spec figure spread_3sigma_pct = {results[worst]['spread_3sigma_pct']:.2f} % ({worst}, "
          f"density {a.density:.3f}; {time.time()-t_all:.1f} s)")
    rep = a.out / "spread.json"
    tmp = rep.with_suffix(".tmp")
    tmp.write_text(json.dumps(dict(design=design, runs=runs, seed=seed, density=a.density,
                                   bias=bias_src, worst=worst, variants=results,
                                   compare=compare), indent=1))
    tmp.replace(rep)
    common.write_figures(figures, design, "mc", "array_spread",
                         {"spread_3sigma_pct": results[worst]["spread_3sigma_pct"]},
                         f"ovflow/array/spread.py {runs}-run MC at density {a.density:.3f}, VCE {ac.VCE_V:g} V "
                         f"({bias_src}), worst of {', '.join(results)}: {rep}", draws=runs)
    if a.must_exceed:
        # the paired comparison (same draws) as an asserted fault record of the healthy cell:
        # the run's report and make test's gate judge it, so a miss does not stop the long form
        good = json.loads(a.must_exceed.read_text())["figures"]["spread_3sigma_pct"]
        bad = results[worst]["spread_3sigma_pct"]
        verdict = common.fault_verdict(True if math.isfinite(good) else None,
                                       bad > good if math.isfinite(bad) else None,
                                       "" if math.isfinite(good) else "healthy spread not finite")
        common.write_fault_record(a.cell, "short_re_paired", f"{design}: spread above the healthy "
                                  "array's over the same draws", "spread", verdict, True,
                                  nominal=good, value=bad, corner="mc")
        print(f"planted fault {'seen' if verdict == 'caught' else 'NOT seen'}: spread {bad:.2f} % "
              f"against healthy {good:.2f} % ({verdict})")
    return 0


def worst_variant(results: dict) -> str:
    """The variant with the greatest spread: its figure is the array's spread row."""
    return max(results, key=lambda k: results[k]["spread_3sigma_pct"])


def peak_k(dt: np.ndarray) -> float:
    """The hottest unit's temperature rise (K) over every unit (and run)."""
    return float(np.max(dt))


def bench(tech, a, design, units, views, density, runs, seed, bias_src, tag) -> dict:
    """Every variant at one bias density: VB for the target, nominal DC, MC spread."""
    by_index = {u.index: u for u in units}
    n_em = sum(u.nx for u in units)
    icmax = tech["npn13G2"]["icmax_per_emitter_ma"]
    target = n_em * icmax * 1e-3 * density
    temp_c = tech["corners"]["typ"]["temp_c"]
    print(f"\n{design}: {len(units)} units, {n_em} emitters, target {target*1e3:.2f} mA "
          f"({density:.3f} x {icmax} mA/emitter, {bias_src}), VCE {ac.VCE_V} V, MC {runs} runs seed {seed}")
    results = {}
    t_bench = time.time()
    for k_view, (name, view) in enumerate(views.items(), 1):
        t0 = time.time()
        vb = ac.solve_vb(tech, a.out, tag + name, a.cell, view, target, sense=a.sense)
        nom = ac.measure(tech, a.out, f"{tag}{name}_dc", a.cell, view, vb, 0, None, a.sense)
        ic0, dt0, p0 = nom["ic"][0], nom["dt"][0], nom["p"][0]
        print(f"\n[{tag}{name}] VB {vb:.4f} V, nominal total {ic0.sum()*1e3:.3f} mA")
        print(f"  {'unit':>4} {'x_um':>7} {'y_um':>7} {'Ic_mA':>8} {'dT_K':>7} {'P_mW':>7}")
        for k, i in enumerate(nom["units"]):
            u = by_index[i]
            print(f"  {i:>4} {u.x_nm/1e3:>7.2f} {u.y_nm/1e3:>7.2f} {ic0[k]*1e3:>8.4f} "
                  f"{dt0[k]:>7.2f} {p0[k]*1e3:>7.3f}")
        r = dict(vb=vb, target_ma=target * 1e3, ic_nom_ma=(ic0 * 1e3).tolist(),
                 dt_nom_k=dt0.tolist(), dt_peak_nom_k=peak_k(dt0))
        mc = ac.measure(tech, a.out, f"{tag}{name}_mc", a.cell, view, vb, runs, seed, a.sense)
        s = ac.spread_3sigma_pct(mc["ic"])
        r |= dict(spread_3sigma_pct=s, dt_peak_mc_k=peak_k(mc["dt"]),
                  ic_total_mc_ma=(mc["ic"].sum(axis=1) * 1e3).tolist(), seconds=time.time() - t0)
        np.savez(a.out / f"{tag}{name}_mc.npz", units=mc["units"], ic=mc["ic"], dt=mc["dt"], p=mc["p"])
        print(f"  MC: spread {s:.2f} % (3 sigma), peak dT {r['dt_peak_mc_k']:.2f} K, "
              f"{time.time()-t0:.1f} s")
        r["zp_check_pct"] = None
        results[name] = r
        if name.endswith("_cpl") and name.replace("_cpl", "_nc") in views:
            r["zp_check_pct"] = zp_check(tech, views, name, r, nom, by_index, a, temp_c, tag)
        print(f"  {design} [{k_view}/{len(views)}] {tag}{name}: MC x{runs} spread {s:.2f} % "
              f"({time.time() - t_bench:.0f} s)", flush=True)
    return results


def zp_check(tech, views, name, res, nom, by_index, a, temp_c, tag) -> float:
    """The coupled view must give dT_i = Rth_i P_i + sum_j R_m(d_ij) P_j, with Rth_i the kit's
    (measured here as dT/P of the uncoupled view at its own operating point) and R_m the
    stated model computed independently in Python. Raises above 1 %."""
    nc = name.replace("_cpl", "_nc")
    ncm = ac.measure(tech, a.out, f"{tag}{nc}_rth", a.cell, views[nc], res["vb"], 0, None, a.sense)
    rth = ncm["dt"][0] / ncm["p"][0]
    order = [by_index[i] for i in nom["units"]]
    rm = ac.mutual_r(tech, order, temp_c)
    err, line = coupling_error(nom["dt"][0], rth, rm, nom["p"][0])
    print(line)
    if err > 1.0:
        raise OvError(f"{name}: thermal network does not reproduce the coupling model ({err:.2f} %)")
    return err


def coupling_error(dt, rth, rm, p) -> tuple[float, str]:
    """(the largest relative error of dT = Rth P + Rm P over the units, in %, and the line
    that reports it with the Rth range and the largest mutual share of a unit's dT)."""
    pred = rth * p + rm @ p
    err = float(np.max(np.abs(dt - pred) / pred) * 100)
    return err, (f"  coupling check: dT = Rth P + Rm P within {err:.3f} % "
                 f"(Rth {rth.min():.0f}-{rth.max():.0f} K/W, mutual share of peak dT "
                 f"{float(np.max((rm @ p) / pred))*100:.1f} %)")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except OvError as e:
        common.die(str(e))
