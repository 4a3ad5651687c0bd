#!/usr/bin/env python3
"""Monte Carlo of the settled large-signal figures: the rival at the kit's mismatch
sections (typ), draw k as the Monte Carlo bench draws run k (ovflow/rivals/mc.py), the trim
DACs at the typ codes, each draw a settled drive sweep (ovflow/rivals/ls.py, the same step)
over the nominal typ sweep's levels up to 2 dB past its Psat drive (OP1dB and Psat are
interpolated between levels, as in the nominal), then on past the draw's own Psat drive as the
sweep does. The time-step check is the nominal typ
sweep's (same step, same drives); a draw does not repeat it.

  python -m ovflow.rivals.mcls RIVAL --draws A:B        one chunk (draws A..B-1), a make target each
  python -m ovflow.rivals.mcls RIVAL --merge --form F   the chunks' draws -> figures mcls_typ.json

Chunk files: build/<rival>/mcls/draws_<A>_<B>.json; one progress line per finished draw.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from ovflow import common
from ovflow.rivals import bench as rb
from ovflow.rivals import dc as rival_dc
from ovflow.rivals import ls as rival_ls

FORMS = {"long": 30, "short": 1}   # the short form exercises one draw per rival (CPU budget)
CHUNK = 5


def chunks(form: str) -> list[tuple[int, int]]:
    n = FORMS[form]
    return [(a, min(a + CHUNK, n)) for a in range(0, n, CHUNK)]


def levels(rival: str) -> list[float]:
    nom = rb.BUILD / rival / "ls" / "typ" / "ls.json"
    if not nom.is_file():
        raise common.OvError(f"{nom} not found: the nominal typ sweep runs first")
    ls = json.loads(nom.read_text())
    ps = ls["pin_sat_dbm"]
    pins = [p for p in (l["pin_dbm"] for l in ls["levels"]) if p <= ps + 2.0]
    return sorted(set(pins) | {round(ps + 2.0, 2)})


def run_chunk(rival: str, a: int, b: int) -> Path:
    trim = rival_dc.trim_sets(rival, "typ", tag=f"trim_mcls_{a}")
    pins = levels(rival)
    out, t0 = [], time.time()
    for k in range(a, b):
        r = rival_ls.run_ls(rival, "mc", "short", f"mcls{k}", sets=trim, pins=pins,
                            tstep_check=False, avalanche=False, mc_sample=k)
        l0 = r["levels"][0]
        out.append(dict(draw=k, psat_dbm=r["psat_dbm"], op1db_dbm=r["op1db_dbm"],
                        gain_ss_db=r["gain_ss_db"], pae_peak_pct=r["pae_peak_pct"],
                        iq_ma=l0["idc_ma"] + l0["idac_ma"], sat_reached=r["sat_reached"]))
        print(f"  {rival} MC large-signal [{k - a + 1}/{b - a}] draw {k}: Psat {r['psat_dbm']:.2f} dBm, "
              f"OP1dB {r['op1db_dbm']:.2f} dBm ({time.time() - t0:.0f} s)", flush=True)
    p = rb.BUILD / rival / "mcls" / f"draws_{a}_{b}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps(dict(rival=rival, draws=out, pins=pins), indent=1))
    tmp.replace(p)
    return p


def merge(rival: str, form: str) -> dict:
    draws = []
    for a, b in chunks(form):
        p = rb.BUILD / rival / "mcls" / f"draws_{a}_{b}.json"
        if not p.is_file():
            raise common.OvError(f"{p} missing: run every chunk first")
        draws += json.loads(p.read_text())["draws"]
    figs = draw_figures(draws)
    common.write_figures(rb.BUILD / rival / "figures" / "mcls_typ.json", rival, "mc", "mcls", figs,
                         f"settled sweeps at mismatch draws 0..{len(draws) - 1}, build/{rival}/mcls")
    return figs


def draw_figures(draws: list[dict]) -> dict:
    """The figures of the draws' settled sweeps: Psat and OP1dB mean and least (an OP1dB a
    draw did not reach, NaN, left out), Psat sigma, Iq mean, whether every draw saturated."""
    ps = np.array([d["psat_dbm"] for d in draws])
    op = np.array([d["op1db_dbm"] for d in draws])
    iq = np.array([d["iq_ma"] for d in draws])
    figs = dict(mcls_draws=len(draws), mcls_psat_mean_dbm=float(ps.mean()),
                mcls_psat_sigma_db=float(ps.std(ddof=1)) if len(ps) > 1 else 0.0,
                mcls_psat_min_dbm=float(ps.min()), mcls_op1db_mean_dbm=float(np.nanmean(op)),
                mcls_op1db_min_dbm=float(np.nanmin(op)), mcls_iq_mean_ma=float(iq.mean()),
                mcls_sat_reached_all=float(all(d["sat_reached"] for d in draws)))
    return figs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rival", choices=rb.rival_netlist.RIVALS)
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--draws", metavar="A:B")
    g.add_argument("--merge", action="store_true")
    ap.add_argument("--form", choices=FORMS, default="long")
    a = ap.parse_args(argv)
    try:
        if a.merge:
            f = merge(a.rival, a.form)
            print(f"{a.rival} MC large-signal x{f['mcls_draws']}: " +
                  ", ".join(f"{k}={v:.3g}" for k, v in f.items()))
        else:
            try:
                lo, hi = (int(x) for x in a.draws.split(":"))
            except ValueError:
                common.die(f"--draws {a.draws}: want A:B")
            if not 0 <= lo < hi:
                common.die(f"--draws {a.draws}: want 0 <= A < B")
            print(run_chunk(a.rival, lo, hi))
    except common.OvError as e:
        common.die(str(e))
    return 0


if __name__ == "__main__":
    sys.exit(main())
