#!/usr/bin/env python3
"""Monte Carlo bench: fixed-seed per-instance mismatch (mirror, ballast, every HBT/rppd/MIM:
the kit's *_mismatch sections at typ) on quiescent current and 30 GHz gain.

Long form: 30 runs; short form: 5 runs with the same seed, i.e. the first 5 of the long set
(every pass calls mc_source after setseed, so run k is the same draw in both forms).
Figures (not spec rows; the spread row belongs to the array bench): iq mean / sigma / 3-sigma %,
gain mean / sigma, and the in-situ unit spread: every stage array's unit collector currents
relative to that array's mean in the same run, pooled over the runs, 3 sigma in %, worst array
(the block's own bias and ballasts, self-heating, no mutual heating between units: the array
bench has that); written as mc_typ.json.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

from ovflow import common
from ovflow.rivals import bench as rb
from ovflow.rivals import sp as rival_sp

FORMS = {"long": 30, "short": 5}


def watch_runs(d: Path, runs: int, label: str, stop: threading.Event) -> None:
    """One progress line per finished run. The runs loop inside one ngspice control script
    whose output is read when it ends; run k's last step writes mc_k.dat, so a new file in the
    (fresh) run folder marks a finished run. Reads nothing the figures come from."""
    t0, k = time.time(), 0
    while k < runs:
        last = stop.is_set()
        while k < runs and (d / f"mc_{k}.dat").is_file():
            k += 1
            print(f"  {label} [{k}/{runs}] ({time.time() - t0:.0f} s)", flush=True)
        if last:
            break
        stop.wait(2.0)


ARRAY_UNIT = re.compile(r"^(.*)\.xq\d+$")  # xdut.<array instance>.xq<i>: a unit of a stage array


def array_units(rival: str, d: Path, tech: dict) -> dict[str, list[str]]:
    """{array instance: its units' HBT names}, the stage arrays of the block (references and
    other single HBTs left out)."""
    groups: dict[str, list[str]] = {}
    for h in rb.hbts(rival, d, tech):
        m = ARRAY_UNIT.match(h["name"])
        if m and m.group(1).count(".") == 1:
            groups.setdefault(m.group(1), []).append(h["name"])
    return {k: v for k, v in groups.items() if len(v) > 1}


def unit_spread(out: str, groups: dict[str, list[str]], runs: int) -> dict[str, float]:
    """3-sigma % of each array's unit currents relative to the array's mean per run."""
    vals: dict[str, list[float]] = {}
    for m in re.finditer(r"^@q\.(\S+)\.qnpn13g2\[ic\]\s*=\s*(\S+)", out, re.M):
        vals.setdefault(m.group(1).lower(), []).append(float(m.group(2)))
    res = {}
    for arr, names in groups.items():
        ic = np.array([vals.get(n.lower(), []) for n in names])
        if ic.shape != (len(names), runs):
            raise common.OvError(f"mc: expected {runs} currents of each unit of {arr}")
        rel = ic / ic.mean(axis=0, keepdims=True)
        res[arr] = float(300 * rel.std(ddof=1))
    return res


def worst_unit_spread(spread: dict[str, float]) -> float:
    """The greatest of the arrays' unit spreads (NaN with none)."""
    return max(spread.values()) if spread else float("nan")


def run_mc(rival: str, runs: int, tag: str = "", sets=(), scales=()) -> dict:
    # nominal references trimmed at typ; the mismatch then spreads around that
    from ovflow.rivals import dc as rival_dc
    trim = rival_dc.trim_sets(rival, "typ", sets, scales, tag=f"trim_mc{'_' + tag if tag else ''}")
    d, siz, tech = rb.prepare(rival, "mc", "mc", tag, sets=list(sets) + trim, scales=scales)
    plines, vecs = rival_sp.ports(rival)
    groups = array_units(rival, d, tech)
    fields = rb.common_fields(rival, "mc", siz, tech)
    fields.update(SEED=tech["mc"]["seed"], RUNS=runs, PORTS=plines, SVECS=vecs,
                  UNITS="\n".join(f"  print @q.{n}.qnpn13g2[ic]" for ns in groups.values()
                                  for n in ns))
    deck = rb.write_deck(d, "mc.cir", rb.fill(common.ROOT / "benches" / "mc" / "mc.cir.in", fields))
    stop = threading.Event()
    watch = threading.Thread(target=watch_runs, args=(d, runs, f"{rival} MC", stop), daemon=True)
    watch.start()
    try:
        out = rb.run(deck)
    finally:
        stop.set()
        watch.join()
    isup = [-float(m.group(1)) - float(m.group(2)) for m in
            re.finditer(r"^i\(vcc\)\s*=\s*(\S+)\s*\n\s*i\(vdac\)\s*=\s*(\S+)", out, re.M)]
    if len(isup) != runs:
        raise common.OvError(f"mc: expected {runs} operating points, found {len(isup)}")
    iq = np.array(isup) * 1e3  # collector and bias (DAC) supplies
    gains = []
    for k in range(runs):
        net = rival_sp.read_network(d / f"mc_{k}.dat", 4 if rb.is_diff(rival) else 2)
        s = net.s[1]
        if rb.is_diff(rival):
            # Sdd21 = (S31 - S32 - S41 + S42) / 2 with ports 1..4 = inp inn outp outn
            sdd21 = (s[2, 0] - s[2, 1] - s[3, 0] + s[3, 1]) / 2
        else:
            sdd21 = s[1, 0]
        gains.append(20 * np.log10(abs(sdd21)))
    gains = np.array(gains)
    spread = unit_spread(out, groups, runs) if runs > 1 else {}
    res = dict(rival=rival, runs=runs, seed=tech["mc"]["seed"], iq_ma=iq.tolist(),
               unit_spread_pct=spread,
               unit_spread_3sigma_pct=worst_unit_spread(spread),
               gain_db=gains.tolist(), iq_mean_ma=float(iq.mean()),
               iq_sigma_ma=float(iq.std(ddof=1)) if runs > 1 else 0.0,
               gain_mean_db=float(gains.mean()),
               gain_sigma_db=float(gains.std(ddof=1)) if runs > 1 else 0.0)
    res["iq_3sigma_pct"] = 300 * res["iq_sigma_ma"] / res["iq_mean_ma"]
    tmp = d / "mc.json.tmp"
    tmp.write_text(json.dumps(res, indent=1))
    tmp.replace(d / "mc.json")
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rival", choices=rb.rival_netlist.RIVALS)
    ap.add_argument("--form", choices=FORMS, default="long")
    a = ap.parse_args(argv)
    try:
        r = run_mc(a.rival, FORMS[a.form])
    except common.OvError as e:
        common.die(str(e))
    figs = {k: r[k] for k in ("iq_mean_ma", "iq_sigma_ma", "iq_3sigma_pct", "gain_mean_db",
                              "gain_sigma_db", "unit_spread_3sigma_pct")}
    figs["mc_runs"] = r["runs"]
    common.write_figures(rb.BUILD / a.rival / "figures" / "mc_typ.json", a.rival, "mc", "mc",
                         figs, f"ngspice mismatch MC, seed {r['seed']}, build/{a.rival}/mc/mc")
    print(f"{a.rival} MC x{r['runs']}: " + ", ".join(f"{k}={v:.3g}" for k, v in figs.items()))
    return 0


if __name__ == "__main__":
    import signal
    signal.signal(signal.SIGPIPE, signal.SIG_DFL)  # quiet when piped into head
    sys.exit(main())
