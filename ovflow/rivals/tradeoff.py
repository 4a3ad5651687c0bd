#!/usr/bin/env python3
"""Bias trade-off bench of one rival: the per-unit emitter degeneration Re and the strength of
the adaptation (the emitter sense tap Rs, whose bus the stage's reference rides on) swept
around the sizing's point, each point measured on the block with the same benches as the rows:
- unit spread: the rival MC bench's in-situ unit spread (ovflow/rivals/mc.py: every stage
  array's units in the block, the kit's mismatch sections, self-heating, no mutual heating);
- DC avalanche: item (1) of the stress row (Iq at VCC + 10 % over Iq at VCC, ovflow/rivals/ls.py);
- settled OP1dB, Psat and peak PAE: the settled large-signal sweep with its time-step checks
  (ls.py).
Every point is an override of the sizing's values, the same factor in both stages:
`emitter.<stage>` scales Re (the references with it), `sense.<stage>` scales Rs (a larger Rs is
a weaker adaptation: the bias follows Re_ref / (Re_ref + Rs / n) of the units' common
emitter-drop rise); Rs factor 0 cuts the sense bus from the reference (no adaptation, the
earlier bias). Factor 1 on both is the sizing's own point, the chosen one. Long form: Re x
(0.75, 1, 1.25) at Rs x 1, Rs x (0, 0.5, 2) at Re x 1, at typ and slow, MC 30 runs; short
form: (1, 1) and (1, 0) at typ, MC 5 runs. The sweeps are the short form's levels (the
trade-off reads OP1dB, Psat and PAE, not the shape). The compiler draws no Re below about 20
ohm at Nx=4.
Writes build/<rival>/tradeoff/<corner>.json (one record per point), one progress line per point.
"""
from __future__ import annotations

import argparse
import json
import sys
import time

from ovflow import common
from ovflow.rivals import bench as rb
from ovflow.rivals import dc as rival_dc
from ovflow.rivals import ls as rival_ls
from ovflow.rivals import mc as rival_mc

FORMS = {
    # (Re factor, Rs factor) points; MC runs; ls form
    "long": ([(1.0, 1.0), (0.75, 1.0), (1.25, 1.0), (1.0, 0.5), (1.0, 2.0), (1.0, 0.0)], 30, "short"),
    "short": ([(1.0, 1.0), (1.0, 0.0)], 5, "short"),
}
STAGES = ("driver", "output")


def point_overrides(re_f: float, rs_f: float) -> tuple[list[str], list[str]]:
    """(--set, --scale) items of a point: Re x re_f, Rs x rs_f, or the sense bus cut (rs_f 0)."""
    scales = [f"emitter.{s}={re_f:g}" for s in STAGES]
    if rs_f > 0:
        return [], scales + [f"sense.{s}={rs_f:g}" for s in STAGES]
    return [f"par.sense_tie{k}=0" for k in (1, 2)], scales


def run_point(rival: str, corner: str, re_f: float, rs_f: float, runs: int, ls_form: str,
              with_mc: bool) -> dict:
    tag = f"tr_re{re_f:g}_rs{rs_f:g}"
    sets, scales = point_overrides(re_f, rs_f)
    siz, _ = rb.rival_netlist.load_sizing(rival)
    rb.rival_netlist.apply_overrides(siz, sets, scales)
    rec = dict(re_factor=re_f, rs_factor=rs_f,
               re_ohm={s: siz["arrays"][s].get("emitter_ohm", 0.0) for s in STAGES},
               rs_ohm={s: (siz["arrays"][s].get("sense_ohm") or 0.0) if rs_f > 0 else 0.0
                       for s in STAGES})
    trim = rival_dc.trim_sets(rival, corner, sets=sets, scales=scales, tag=f"trim_{tag}")
    r = rival_ls.run_ls(rival, corner, ls_form, tag, sets=sets + trim, scales=scales)
    rec.update({k: r[k] for k in ("op1db_dbm", "psat_dbm", "pae_peak_pct", "gain_ss_db",
                                  "stress_avalanche_ratio", "stress_ratio", "bias_shift_mv",
                                  "bias_ref_use_pct")})
    inv = rival_ls.invalid_figures({"op1": r.get("tstep_op1"), "psat": r["tstep"]})
    rec["invalid"] = sorted(k for k in inv if k in rec)
    rec["tstep_ok"] = bool(r["tstep"]["ok"]) and bool((r.get("tstep_op1") or {}).get("ok"))
    if with_mc:
        m = rival_mc.run_mc(rival, runs, tag, sets=sets, scales=scales)
        rec["unit_spread_3sigma_pct"] = m["unit_spread_3sigma_pct"]
    return rec


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rival", choices=rb.rival_netlist.RIVALS)
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--form", choices=FORMS, default="long")
    a = ap.parse_args(argv)
    points, runs, ls_form = FORMS[a.form]
    out = rb.BUILD / a.rival / "tradeoff" / f"{a.corner}.json"
    recs, t0 = [], time.time()
    try:
        for k, (re_f, rs_f) in enumerate(points, start=1):
            # the spread is a typ-corner MC (mismatch sections exist at typ only)
            rec = run_point(a.rival, a.corner, re_f, rs_f, runs, ls_form, a.corner == "typ")
            recs.append(rec)
            print(f"  {a.rival} {a.corner} trade-off [{k}/{len(points)}] Re x{re_f:g} Rs x{rs_f:g}: "
                  f"OP1dB {rec['op1db_dbm']:.2f} dBm, Psat {rec['psat_dbm']:.2f} dBm, avalanche "
                  f"{rec['stress_avalanche_ratio']:.2f}" +
                  (f", spread {rec['unit_spread_3sigma_pct']:.1f} %" if "unit_spread_3sigma_pct" in rec
                   else "") + f" ({time.time() - t0:.0f} s)", flush=True)
    except common.OvError as e:
        common.die(str(e))
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(dict(rival=a.rival, corner=a.corner, form=a.form, points=recs), indent=1))
    tmp.replace(out)
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
