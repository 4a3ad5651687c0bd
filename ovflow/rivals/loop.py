#!/usr/bin/env python3
"""Loop bench of the adaptive bias (its loop must be stable: no low-frequency bias oscillation): the small-signal return ratio of each stage's
sense loop at the quiescent point, trimmed at the corner with the DAC in the loop.

The loop: the stage's units' emitter voltages -> their sense taps -> the sense bus -> the
reference's emitter -> the bias node -> the units' bases -> their currents -> their emitter
voltages. It is a positive-feedback loop by design (the bias follows the emitter drop); at DC
its gain is the adaptation times the units' xe / (1 + xe), below 1. The bench cuts the bus from
the reference (netlist override par.sense_tie<k> = 0) and joins them again at node lp_j<k>
through two 0 V sources, then runs Middlebrook's two injections (ac, 1 kHz - 100 GHz): a
voltage in series (T_v = -v_y / v_x) and a current into the joint (T_i = -i_y / i_x), and
combines them, T = (T_v T_i - 1) / (T_v + T_i + 2), which holds whatever the impedances on
either side of the cut. The loop gain reported is G = -T (the returned signal in phase with
the injected one: positive feedback). |G| < 1 at every frequency is sufficient for the loop
to be stable (small-gain); the figure loop_gain_max is max |G| over the band, with G at DC and
the frequency of the maximum. Writes build/<rival>/loop/<corner>.json and a figures file
(not a spec row; docs/bias.md reports it).
"""
from __future__ import annotations

import argparse
import json
import sys

import numpy as np

from ovflow import common
from ovflow.rivals import bench as rb
from ovflow.rivals import dc as rival_dc

STAGES = {1: "driver", 2: "output"}
LOOP_GAIN_LIMIT = 1.0  # small-gain: |G| below it at every frequency


def joint_lines(k: int, run: str) -> str:
    """Elements closing stage k's cut sense tie at lp_j<k> (inside the block subckt)."""
    vac, iac = (1, 0) if run == "v" else (0, 1)
    return (f"VINJ{k} lp_j{k} es{k}_cut dc 0 ac {vac}\n"
            f"VMX{k} lp_j{k} z{k} dc 0\n"
            f"IINJ{k} 0 lp_j{k} dc 0 ac {iac}\n")


def run_stage(rival: str, corner: str, k: int, trim: list[str]) -> dict:
    runs = {}
    for run in ("v", "i"):
        d, siz, tech = rb.prepare(rival, "loop", corner, f"s{k}{run}",
                                  sets=list(trim) + [f"par.sense_tie{k}=0"])
        blk = d / f"{rival}.sp"
        text = blk.read_text()
        if f"es{k}_cut" not in text:
            raise common.OvError(f"{rival}: stage {k} has no emitter sense bus to cut")
        blk.write_text(text.replace(f".ends {rival}", joint_lines(k, run) + f".ends {rival}"))
        fields = rb.common_fields(rival, corner, siz, tech)
        fields.update(STAGE=k, RUN=run, LOADS=rival_dc.loads(rival))
        deck = rb.write_deck(d, "loop.cir", rb.fill(common.ROOT / "benches" / "loop" / "loop.cir.in",
                                                     fields))
        rb.run(deck)
        a = np.loadtxt(d / f"loop_{run}.dat", skiprows=1, ndmin=2)
        # complex columns: frequency, then re/im pairs of each vector
        f = a[:, 0]
        c = [a[:, 1 + 2 * j] + 1j * a[:, 2 + 2 * j] for j in range(4)]
        runs[run] = dict(f=f, vj=c[0], vy=c[1], ix=c[2], iinj_v=c[3])
    f = runs["v"]["f"]
    tv = -runs["v"]["vy"] / runs["v"]["vj"]
    i_x = runs["i"]["ix"]             # from the joint into the reference side
    i_y = -runs["i"]["iinj_v"]        # from the bus side into the joint (i_x = i_y + i_inj)
    ti = -i_y / i_x
    t = (tv * ti - 1) / (tv + ti + 2)
    return dict(stage=STAGES[k], **loop_figures(f, -t))


def loop_figures(f: np.ndarray, g: np.ndarray) -> dict:
    """The return ratio G over frequency f: at DC, at its largest magnitude (where, and its
    phase there), and the whole curve."""
    imax = int(np.argmax(np.abs(g)))
    return dict(g_dc=float(g[0].real), g_max=float(abs(g[imax])),
                f_max_hz=float(f[imax]), g_phase_at_max_deg=float(np.degrees(np.angle(g[imax]))),
                freq_hz=f.tolist(), g_mag=np.abs(g).tolist(), g_deg=np.degrees(np.angle(g)).tolist())


def worst_loop_gain(stages: list[dict]) -> float:
    """The largest |G| over the stages: the figure the stability limit judges."""
    return max(r["g_max"] for r in stages)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rival", choices=rb.rival_netlist.RIVALS)
    ap.add_argument("--corner", default="typ")
    a = ap.parse_args(argv)
    try:
        trim = rival_dc.trim_sets(a.rival, a.corner, tag="trim_loop")
        res = [run_stage(a.rival, a.corner, k, trim) for k in STAGES]
    except common.OvError as e:
        common.die(str(e))
    out = rb.BUILD / a.rival / "loop" / f"{a.corner}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(dict(rival=a.rival, corner=a.corner, trim=trim, stages=res), indent=1))
    tmp.replace(out)
    worst = worst_loop_gain(res)
    common.write_figures(rb.BUILD / a.rival / "loop" / f"figures_{a.corner}.json", a.rival, a.corner,
                         "loop", {"loop_gain_max": worst},
                         f"ovflow/rivals/loop.py, Middlebrook injection at each sense tie, {out}")
    for r in res:
        print(f"{a.rival} {a.corner} {r['stage']}: sense-loop gain {r['g_dc']:.3f} at DC, max |G| "
              f"{r['g_max']:.3f} at {r['f_max_hz'] / 1e6:.3g} MHz ({r['g_phase_at_max_deg']:.0f} deg): "
              f"{'stable (|G| < 1 everywhere)' if r['g_max'] < LOOP_GAIN_LIMIT else 'NOT shown stable'}")
    return 0 if worst < LOOP_GAIN_LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
