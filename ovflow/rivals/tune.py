#!/usr/bin/env python3
"""Design aid for the PROVISIONAL hand sizing: Nelder-Mead over a rival's match and bias-feed
values (log scale) on the ngspice S-parameter bench at typ, with optional slow/fast stability
checks, aiming at targets with margin over the spec (gain, S11, 3-dB band, K over 1-100 GHz).
Prints the tuned values as TOML to paste into designs/<rival>/provisional.toml.
It is not a bench and writes no figures.
"""
from __future__ import annotations

import argparse
import sys

import numpy as np
from scipy.optimize import minimize

from ovflow import common
from ovflow.rivals import ls as rival_ls
from ovflow.rivals import netlist as rival_netlist
from ovflow.rivals import sp as rival_sp


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rival", choices=rival_netlist.RIVALS)
    ap.add_argument("--vars", required=True, help="comma list of sec.key to tune")
    ap.add_argument("--gain", type=float, default=18.0, help="target gain at 30 GHz, dB")
    ap.add_argument("--s11", type=float, default=-13.0)
    ap.add_argument("--s22", type=float, default=-8.0)
    ap.add_argument("--bw", type=float, default=9.0)
    ap.add_argument("--k", type=float, default=1.15)
    ap.add_argument("--corners", default="typ", help="comma list; K is checked at each")
    ap.add_argument("--iters", type=int, default=300)
    ap.add_argument("--step", type=float, default=0.25, help="initial simplex step (log)")
    ap.add_argument("--max-gain", type=float, default=24.0, help="penalise gain above this")
    ap.add_argument("--ls", action="store_true", help="add the short large-signal sweep at typ "
                    "(targets: --op1db, --psat, --pae, total quiescent current <= --iq)")
    ap.add_argument("--op1db", type=float, default=10.0)
    ap.add_argument("--psat", type=float, default=13.0)
    ap.add_argument("--pae", type=float, default=15.0)
    ap.add_argument("--iq", type=float, default=37.0)
    ap.add_argument("--stress", type=float, default=0.9, help="max junction-stress ratio")
    a = ap.parse_args(argv)
    siz, _ = rival_netlist.load_sizing(a.rival)
    names = a.vars.split(",")
    x0 = []
    for n in names:
        sec, key = n.split(".")
        if key not in siz.get(sec, {}):
            common.die(f"no value {n} in the sizing")
        x0.append(np.log(siz[sec][key]))
    corners = a.corners.split(",")
    best = [np.inf, None, None]

    def cost(x):
        sets = [f"{n}={np.exp(v):.6g}" for n, v in zip(names, x)]
        p = 0.0
        figs0 = None
        for c in corners:
            try:
                figs, _, _ = rival_sp.run_sp(a.rival, c, "tune", sets=sets)
            except (common.OvError, OSError, ValueError):
                return 1e6
            if figs0 is None:
                figs0 = figs
            # every corner: gain floor and ceiling, S11, S22, band, and the band centred
            p += max(0, a.gain - figs["gain_db"]) ** 2
            p += 0.3 * max(0, figs["gain_db"] - a.max_gain) ** 2
            p += max(0, figs["s11_db"] - a.s11) ** 2
            p += 0.3 * max(0, figs["s22_db"] - a.s22) ** 2
            p += 0.5 * max(0, a.bw - figs["bw3db_ghz"]) ** 2
            p += 0.05 * (figs["f_peak_ghz"] - 30.0) ** 2
            p += 100 * max(0, a.k - figs["k_min"]) ** 2
            if "kcc_min" in figs:
                p += 100 * max(0, a.k - figs["kcc_min"]) ** 2
        if a.ls and p < 50:
            try:
                r = rival_ls.run_ls(a.rival, "typ", "short", "tune", sets=sets)
            except (common.OvError, OSError, ValueError, KeyError):
                return 1e6
            op1 = r["op1db_dbm"] if np.isfinite(r["op1db_dbm"]) else 0.0
            iq = r["levels"][0]["idc_ma"] + r["levels"][0]["idac_ma"]
            figs0 = dict(figs0, op1db_dbm=op1, psat_dbm=r["psat_dbm"], pae_peak_pct=r["pae_peak_pct"], iq_ma=iq)
            p += 2 * max(0, a.op1db - op1) ** 2 + max(0, a.psat - r["psat_dbm"]) ** 2
            p += 0.1 * max(0, a.pae - r["pae_peak_pct"]) ** 2 + 2 * max(0, iq - a.iq) ** 2
            p += 100 * max(0, r["stress_ratio"] - a.stress) ** 2
            figs0["stress_ratio"] = r["stress_ratio"]
        elif a.ls:
            p += 100
        if p < best[0]:
            best[:] = [p, sets, figs0]
            print(f"cost {p:.4g}: " + ", ".join(f"{k}={v:.3g}" for k, v in figs0.items()
                                                 if k in ("gain_db", "bw3db_ghz", "s11_db",
                                                          "s22_db", "k_min", "kcc_min", "op1db_dbm",
                                                          "psat_dbm", "pae_peak_pct", "iq_ma",
                                                          "stress_ratio")),
                  flush=True)
            print("  sets: " + " ".join(sets), flush=True)
        return p

    # initial simplex: each value stepped by --step (log scale), larger than scipy's 5 %
    x0 = np.array(x0)
    simplex = [x0] + [x0 + a.step * np.eye(len(x0))[i] for i in range(len(x0))]
    minimize(cost, x0, method="Nelder-Mead",
             options=dict(maxfev=a.iters, xatol=0.01, fatol=1e-4,
                          initial_simplex=np.array(simplex)))
    print("\n# tuned values")
    for s in best[1]:
        print(s)
    return 0


if __name__ == "__main__":
    sys.exit(main())
