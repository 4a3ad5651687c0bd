#!/usr/bin/env python3
"""Which element sets K: the S-parameter bench at typ (references trimmed for the nominal) with
each capacitor of the rival's netlist (section cap: bias-node RF shorts, supply bypasses,
cascode base shorts, match MIMs) at a tenth of its value, one at a time. Per element: the minimum Rollett K over 1-100 GHz and where it sits, against the
nominal's. The element whose tenth lowers K the most is the one the planted base RF-short
fault must cut (the specification's fault: K must fall below 1 with it).

Writes build/<rival>/ksens/ksens.json and prints the table, lowest K first.

  python -m ovflow.rivals.ksens ce2 [--jobs 4]
"""
from __future__ import annotations

import argparse
import json
import sys

from ovflow import common
from ovflow.rivals import bench as rb
from ovflow.rivals import dc as rival_dc
from ovflow.rivals import sp as rival_sp

FACTOR = 0.1


def candidates(rival: str) -> list[str]:
    """sec.key of every capacitor the rival's netlist uses (the stabilising rppd has its own
    fault: make rv-fault-stab-<rival>)."""
    v, _ = rb.rival_netlist.load_sizing(rival)
    text = (common.ROOT / "designs" / rival / f"{rival}.sp.in").read_text()
    out = [f"cap.{k}" for k in v["cap"] if f"$C{{{k}}}" in text]
    return out


def lowest_first(res: list[tuple[str, dict]]) -> list[dict]:
    """The (element, figures) results as rows, lowest K first."""
    return sorted(({"element": el, "k_min": f["k_min"], "f_kmin_ghz": f["f_kmin_ghz"],
                    "gain_db": f["gain_db"]} for el, f in res), key=lambda r: r["k_min"])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rival", choices=rb.rival_netlist.RIVALS)
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args(argv)
    if a.jobs < 1:
        common.die("--jobs must be at least 1")
    try:
        trim = rival_dc.trim_sets(a.rival, a.corner, tag="trim_ksens")
        els = candidates(a.rival)

        def one(el):
            tag = "ksens_nominal" if el is None else f"ksens_{el.replace('.', '_')}"
            scales = [] if el is None else [f"{el}={FACTOR:g}"]
            figs, _, _ = rival_sp.run_sp(a.rival, a.corner, tag, sets=trim, scales=scales)
            return el, figs

        res = common.thread_map(one, [None] + els, a.jobs)
    except common.OvError as e:
        common.die(str(e))
    nom = res[0][1]
    rows = lowest_first(res[1:])
    out = rb.BUILD / a.rival / "ksens"
    out.mkdir(parents=True, exist_ok=True)
    rec = dict(rival=a.rival, corner=a.corner, factor=FACTOR,
               nominal=dict(k_min=nom["k_min"], f_kmin_ghz=nom["f_kmin_ghz"], gain_db=nom["gain_db"]),
               elements=rows)
    p = out / "ksens.json"
    p.with_suffix(".tmp").write_text(json.dumps(rec, indent=1))
    p.with_suffix(".tmp").replace(p)
    print(f"{a.rival} {a.corner}: nominal K_min {nom['k_min']:.3g} at {nom['f_kmin_ghz']:.2f} GHz")
    for r in rows:
        print(f"  {r['element']:<22} x{FACTOR:g}: K_min {r['k_min']:.3g} at {r['f_kmin_ghz']:.2f} GHz, "
              f"gain {r['gain_db']:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
