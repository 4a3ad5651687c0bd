#!/usr/bin/env python3
"""Cross-check of the ballast sizing: Monte Carlo unit-current spread of the sizing table's
stage arrays (per unit: the DC base rppd from BB beside the RF cap, and the
emitter rppd Re bypassed by Ce) against the spread the table predicts (src/size/ballast.rs).

For every stage of sizing/sizing.toml whose array `make arrays-sizing` built
(<arrays>/pa_<rival>_<stage>/, its views and the distance-coupled thermal view
pa_..._th.sp): the bias pin BB is set (nominal typ DC sweep, log-interpolated) so the
array draws the stage's quiescent current at the table's VCE of the ballasted device
(the cascode's lower device at its bench VCE); pin B (RF, DC-isolated by the caps) sits on
1 Gohm to ground and the emitter sense bus ES carries the stage reference's load, as the spread
bench wires them (ovflow/array/common.py bench_hookup). Then `runs` Monte Carlo passes with the per-instance mismatch sections (tech [mc],
fixed seed, `mc_source` before every pass): 3 sigma of Ic_i / run mean, pooled.
Writes <out>/ballast_check.json and a table; exit 1 if a measured spread exceeds the
prediction by more than the formula's known omissions allow (x 1.5 + 2 sampling sigma):
the formula leaves out the rppd's own mismatch and the mutual heating. A spread above the
10 % spec row is marked, not failed here: the spec figure is the spread bench's.

This is the sizing's own check of its formula, not the project's spread figure: that comes
from the spread bench (ovflow/array/spread.py) on the extracted arrays.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from ovflow import common
from ovflow.array import common as ac
from ovflow.array.common import parse_runs, probed_view, spread_3sigma_pct
from ovflow.common import OvError

SPEC_PCT = 10.0


def deck(run: Path, name: str, cell: str, view: Path, libs: str, vcc: float, vbb: str,
         control: str, npn_t: str, sense=None) -> tuple[Path, list[int]]:
    text, units = probed_view(view.read_text(), npn_t)
    (run / f"{name}_cell.sp").write_text(text)
    # the array's pins as the spread bench wires them (B DC-isolated, BB biased, the emitter
    # sense bus ES loaded as in the block)
    nodes, extra = ac.bench_hookup(ac.view_pins(view.read_text(), cell), sense)
    d = run / f"{name}.sp"
    d.write_text(f"""* {name}: RC-ballast check of {cell}_th, C at {vcc} V, BB biased
{libs}
.include {name}_cell.sp
VCC cc 0 {vcc}
VBB bb 0 {vbb}
{extra}X1 {nodes} {cell}_th
.control
{control}
.endc
.end
""")
    return d, units


def vbb_at(vb, ic, iq_a: float, cell: str):
    """The bias-bus voltage at which the sweep's current reaches iq_a (log-interpolated at its
    first crossing); an error naming the largest current drawn when it never does."""
    if ic.max() < iq_a:
        raise OvError(f"{cell}: {iq_a * 1e3:.2f} mA not reached (max {ic.max() * 1e3:.2f} mA)")
    k = int(np.argmax(ic >= iq_a))
    f = (math.log(iq_a) - math.log(ic[k - 1])) / (math.log(ic[k]) - math.log(ic[k - 1]))
    return vb[k - 1] + f * (vb[k] - vb[k - 1])


def check_stage(tech: dict, run: Path, cell: str, view: Path, iq_a: float, vcc: float,
                runs: int, seed: int, sense=None) -> dict:
    npn_t = tech["models"]["npn_thermal"]
    out = f"{cell}_sweep.txt"
    d, _ = deck(run, f"{cell}_sweep", cell, view, common.corner_libs(tech, "typ"), vcc, "0.8",
                f"dc VBB 0.75 2.5 0.002\nwrdata {out} -i(VCC)", npn_t, sense)
    common.run_ngspice(d)
    a = np.loadtxt(run / out)
    vbb = vbb_at(a[:, 0], a[:, 1], iq_a, cell)
    _, units = probed_view(view.read_text(), npn_t)
    vecs = []
    for i in units:
        vecs += [f"i(v.x1.vm{i})", f"v(x1.t{i})", f"@q.x1.xq{i}.q{tech['models']['npn'].lower()}[p]"]
    prints = "\n".join(f"  print {v}" for v in vecs)
    control = (f"setseed {seed}\nlet run = 0\ndowhile run < {runs}\n  mc_source\n  op\n"
               f"  echo \"RUN $&run\"\n{prints}\n  let run = run + 1\nend")
    d, _ = deck(run, f"{cell}_mc", cell, view, common.corner_libs(tech, "mc", mc=True), vcc,
                f"{vbb:.6f}", control, npn_t, sense)
    r = parse_runs(common.run_ngspice(d), units, runs, tech["models"]["npn"].lower())
    return dict(vbb_v=vbb, spread_pct=spread_3sigma_pct(r["ic"]), samples=int(r["ic"].size),
                mean_ic_ma=float(r["ic"].mean() * 1e3), mean_dt_k=float(r["dt"].mean()))


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sizing", type=Path, default=Path("sizing/sizing.toml"))
    ap.add_argument("--arrays", type=Path, default=Path("build/arrays"))
    ap.add_argument("--out", type=Path, default=Path("build/sizing/ballast"))
    ap.add_argument("--runs", type=int, default=None, help="MC passes (default tech [mc] runs_long)")
    a = ap.parse_args()
    try:
        tech = common.load_tech()
        if not a.sizing.is_file():
            raise OvError(f"sizing table {a.sizing} not found")
        table = tomllib.loads(a.sizing.read_text())
        runs = a.runs or tech["mc"]["runs_long"]
        a.out.mkdir(parents=True, exist_ok=True)
        run = common.prepare_rundir(tech, a.out / "run")
        res, bad = {}, 0
        print(f"{'stage':22} {'units':>5} {'samples':>7} {'pred %':>7} {'MC %':>7} {'+-':>5} {'mean Ic mA':>10}")
        for rival, r in table.get("rival", {}).items():
            for st in r.get("stage", []):
                cell = f"pa_{rival}_{st['name']}"
                view = a.arrays / cell / f"{cell}_th.sp"
                if not view.is_file():
                    raise OvError(f"{view} missing (run `make arrays-sizing` first)")
                sense = next((s["sense"] for s in ac.sizing_stages(a.sizing)
                              if s["key"] == f"{rival}.{st['name']}"), None)
                m = check_stage(tech, run, cell, view, st["iq_ma"] * 1e-3, st["vce_v"], runs,
                                tech["mc"]["seed"], sense)
                # 1-sigma sampling error of a 3-sigma estimate from n samples: s / sqrt(2(n-1)).
                err = m["spread_pct"] / math.sqrt(2 * (m["samples"] - 1))
                m.update(predicted_pct=st["spread_3sigma_pred_pct"], sampling_err_pct=err,
                         units=st["cells"])
                ok = m["spread_pct"] <= 1.5 * st["spread_3sigma_pred_pct"] + 2 * err
                bad += not ok
                res[cell] = m
                flag = "" if ok else "  FAIL (formula off)"
                if m["spread_pct"] > SPEC_PCT:
                    flag += f"  above the {SPEC_PCT:g} % row"
                print(f"{cell:22} {st['cells']:5d} {m['samples']:7d} {m['predicted_pct']:7.2f} "
                      f"{m['spread_pct']:7.2f} {err:5.2f} {m['mean_ic_ma']:10.3f}{flag}")
        (a.out / "ballast_check.json").write_text(json.dumps(res, indent=1) + "\n")
        return 1 if bad else 0
    except OvError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
