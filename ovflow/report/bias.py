#!/usr/bin/env python3
"""Bias trade-off report, the page docs/bias.md (`make bias-report` writes it under build/docs/,
`make docs-update` takes it into docs/): per rival, the unit spread, the DC-avalanche ratio
and the settled OP1dB, Psat and peak PAE against the per-unit emitter degeneration Re and the
strength of the adaptation (the emitter sense tap Rs: the bias node follows Re_ref / (Re_ref +
Rs / n) of the units' common emitter-drop rise), from the trade-off bench
(ovflow/rivals/tradeoff.py: build/<rival>/tradeoff/<corner>.json), with the sizing's own point
(factor 1 on both) marked and the spec rows' limits drawn from spec.toml. Every figure in the
text comes from those files; a figure whose own time-step check failed is drawn hollow and
marked in the table.
"""
from __future__ import annotations

import argparse
import functools
import json
import os
import shutil
import sys
import tomllib
from pathlib import Path

from ovflow import common
from ovflow.report import docs
from ovflow.report import rivals as rival_report
from ovflow.report import spec as check_spec
from ovflow.rivals import bench as rb

RIVALS = ("ce2", "cascode2", "diff")
CORNERS = ("typ", "slow")


def load(rival: str) -> dict[str, list[dict]]:
    out = {}
    for c in CORNERS:
        p = rb.BUILD / rival / "tradeoff" / f"{c}.json"
        if p.is_file():
            out[c] = json.loads(p.read_text())["points"]
    return out


def limits() -> dict[str, float]:
    rows = check_spec.load_rows(common.ROOT / "spec" / "spec.toml")
    return {r["id"]: r["limit"] for r in rows}


def plot(rival: str, data: dict, lim: dict, img: Path) -> str | None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    if not any(data.values()):
        return None
    fig, ax = plt.subplots(1, 2, figsize=(10, 3.6))
    for c, v in data.items():
        for key, mark, row in (("op1db_dbm", "o", "op1db"), ("psat_dbm", "s", "psat")):
            # adaptation axis at the sizing's Re; Re axis at the sizing's Rs
            va = sorted((p for p in v if p["re_factor"] == 1.0), key=lambda p: p["comp"])
            l, = ax[0].plot([p["comp"] for p in va], [p[key] for p in va], "-", lw=0.8,
                            label=f"{key.split('_')[0]} {c}")
            for p in va:
                ax[0].plot(p["comp"], p[key], mark, color=l.get_color(),
                           mfc="none" if key in p.get("invalid", []) else l.get_color())
        if c == "typ":
            vr = sorted((p for p in v if p["rs_factor"] == 1.0 and "unit_spread_3sigma_pct" in p),
                        key=lambda p: p["re_ohm"]["output"])
            ax[1].plot([p["re_ohm"]["output"] for p in vr], [p["unit_spread_3sigma_pct"] for p in vr],
                       "o-", label="unit spread (MC, in situ), Rs x1")
    for c, v in data.items():
        for p in v:
            if p["re_factor"] == 1.0 and p["rs_factor"] == 1.0:
                ax[0].axvline(p["comp"], color="k", lw=0.6, ls=":")
                ax[1].axvline(p["re_ohm"]["output"], color="k", lw=0.6, ls=":")
                break
    ax[0].axhline(lim["op1db"], color="C0", lw=0.6, ls="--")
    ax[0].axhline(lim["psat"], color="C1", lw=0.6, ls="--")
    ax[0].set(xlabel="adaptation: share of the emitter-drop rise the output bias follows",
              ylabel="dBm", title=f"{rival}: settled OP1dB, Psat (hollow: own time-step check failed)")
    ax[1].axhline(lim["spread"], color="C0", lw=0.6, ls="--")
    ax[1].set(xlabel="emitter rppd per unit, output stage (ohm)", ylabel="%",
              title=f"{rival}: unit spread, typ")
    for a in ax:
        a.grid(alpha=0.3)
        a.legend(fontsize=7)
    return common.save_plot(fig, img / f"bias_{rival}.png")


def loop_section() -> list[str]:
    """The sense loop's return ratio per rival, corner and stage (ovflow/rivals/loop.py)."""
    from ovflow.rivals import loop as rival_loop
    L = ["## Loop check: the adaptive bias is stable\n",
         "Each stage's sense loop (units' emitters -> sense taps -> bus -> reference -> bias node -> "
         "units) is cut at the sense tie and closed through Middlebrook's voltage and current "
         "injections (ovflow/rivals/loop.py, ac 1 kHz - 100 GHz, trimmed at the corner). G is the "
         "returned signal in phase with the injected one (the loop is positive feedback by design); "
         f"|G| < {rival_loop.LOOP_GAIN_LIMIT:g} at every frequency is sufficient for stability.\n",
         "| rival | corner | stage | G at DC | max abs(G) | at MHz | phase there (deg) | verdict |",
         "|---|---|---|---|---|---|---|---|"]
    n = 0
    stale = rival_report.Stale()
    for r in RIVALS:
        for c in ("typ", "slow", "fast"):
            p = rb.BUILD / r / "loop" / f"{c}.json"
            if not p.is_file():
                continue
            for st in json.loads(p.read_text())["stages"]:
                n += 1
                ok = st["g_max"] < rival_loop.LOOP_GAIN_LIMIT
                L.append(f"| {r} | {c}{stale(p)} | {st['stage']} | {st['g_dc']:.3f} | {st['g_max']:.3f} | "
                         f"{st['f_max_hz'] / 1e6:.3g} | {st['g_phase_at_max_deg']:.0f} | "
                         f"{'stable' if ok else '**not shown stable**'} |")
    if not n:
        L.append("| - | - | - | - | - | - | - | not run in this build |")
    return L[:2] + stale.line() + L[2:] + [""]


def attempts_section(lim: dict, record: Path | None = None) -> list[str]:
    """ce2's recorded attempts at OP1dB and Psat at slow (record: designs/ce2/attempts.toml)
    and what they show; every figure quoted comes from the record."""
    from ovflow.rivals import ls as rival_ls
    rec = tomllib.loads((record or common.ROOT / "designs" / "ce2" / "attempts.toml").read_text())
    L = ["## ce2 at slow: the recorded attempts at OP1dB and Psat\n",
         "Each run: the settled drive sweep at slow (short-form levels, T/128), trimmed with the DAC "
         "in the loop; Psat move = how far Pout moved at half the step at the Psat check (a figure "
         f"counts only below {rival_ls.TSTEP_DB:g} dB); item 2 move = the stress row's item 2 there "
         f"(limit {rival_ls.TSTEP_IB_RATIO:g}). The record is designs/ce2/attempts.toml (what was "
         "changed, the sizing and overrides of each run).\n"]
    # The record is of runs by the code of their day, not remade by make: each attempt is marked
    # where it stands; the last attempt's chosen run is this design, remade by `make rivals`.
    cand = []
    last = rec["attempt"][-1]["id"]
    for a in rec["attempt"]:
        L.append(f"### Attempt {a['id']}: {a['what']}\n")
        T = [f"Sizing: {a['sizing']}.\n",
             "| run | OP1dB dBm | Psat dBm | Psat move dB | item 2 move | PAE % | gain dB | note |",
             "|---|---|---|---|---|---|---|---|"]
        for r in a["runs"]:
            note = r.get("outside", "")
            if not note:
                cand.append(dict(r, attempt=a["id"]))
            T.append(f"| {r['label']} | {r['op1db']:.2f} | {r['psat']:.2f} | {r['psat_move_db']:.3f} | "
                     f"{r['item2_move']:.3f} | {r['pae']:.1f} | {r['gain']:.2f} | {note or '-'} |")
        rec_of = f"attempt {a['id']} of ce2's record designs/ce2/attempts.toml, typed from its runs"
        L.append(docs.earlier(rec_of, "\n".join(T)) if a["id"] != last else
                 docs.earlier(rec_of, "\n".join(T), run="`make rivals` remakes this design's "
                              "figures at every corner in docs/rivals.md"))
    conv = [r for r in cand if r["psat_move_db"] < rival_ls.TSTEP_DB]
    good = [r for r in cand if r["op1db"] >= lim["op1db"]]
    best = max(cand, key=lambda r: r["op1db"])
    L.append("### What the attempts show\n")
    if conv and good:
        L.append(docs.EARLY_OPEN)
        L.append(f"{docs.EARLY_LINES[1]}the record designs/ce2/attempts.toml): not remade by `make`; "
                 "`make rivals` remakes this design's figures in docs/rivals.md.*\n")
        L.append(f"Of the {len(cand)} runs that keep the spread and the quiescent budget, the "
                 f"{len(conv)} whose Psat converges with the step (move below {rival_ls.TSTEP_DB:g} dB) "
                 f"reach at most OP1dB {max(r['op1db'] for r in conv):.2f} dBm and Psat "
                 f"{max(r['psat'] for r in conv):.2f} dBm, and the {len(good)} that reach OP1dB "
                 f"{lim['op1db']:g} dBm have Psat moves of {min(r['psat_move_db'] for r in good):.2f}-"
                 f"{max(r['psat_move_db'] for r in good):.2f} dB at half the step. The best OP1dB is "
                 f"{best['op1db']:.2f} dBm (attempt {best['attempt']}: {best['label']}), "
                 f"{best['op1db'] - lim['op1db']:.2f} dB above the row's limit, short of the 0.5 dB "
                 "margin asked of it.")
        L.append(docs.EARLY_CLOSE + "\n")
    L.append("Why: a stage holds OP1dB only if its average current is free to rise under drive, which is "
             "what the adaptation restores; the same freedom carries the output array into deep "
             "quasi-saturation at the 6-dB compression that defines Psat, where the kit's VBIC does "
             "not converge with the step (its epi charge, `make device-tstep`). Only a bias that "
             "limits the current (the degeneration without adaptation, or the driver alone adapted) "
             "compresses by current starvation before the deep knee and converges there, and those "
             "are the runs with the low OP1dB. Raising the load line trades Psat for OP1dB one for "
             "one once the swing is voltage-limited (attempt 3), and moving current between the "
             "stages does not change the picture (attempt 2). So at VCC 1.5 V with this model, OP1dB "
             "with its margin and a step-converged Psat exclude each other at slow: both rows stay on "
             "the open list with the chosen design's figures (docs/rivals.md), the same bias is "
             "applied to diff and cascode2.\n")
    return L


def fmt(x, spec=".2f") -> str:
    return "-" if x is None else format(x, spec)


@functools.cache
def sizing_table() -> dict:
    return tomllib.loads((common.ROOT / "sizing" / "sizing.toml").read_text())


def comp_of(rival: str, p: dict) -> float:
    """Adaptation of a point: Re_ref / (Re_ref + Rs / n) of the output stage (0: bus cut),
    with Re_ref and n from the sizing table and Re, Rs as the point scales them."""
    if not p["rs_factor"]:
        return 0.0
    siz = sizing_table()
    st = next(s for s in siz["rival"][rival]["stage"] if s["name"] == "output")
    n = st["cells"] * siz["rival"][rival].get("half_circuits", 1)
    re_ref = st["re_ref_ohm"] * p["re_factor"]
    return re_ref / (re_ref + p["rs_ohm"]["output"] / n)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--form", choices=("short", "long"), default="long",
                    help="which target's page: bias-report (long) or bias-report-short")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--img", type=Path, help="folder for small plot copies the page links to")
    a = ap.parse_args(argv)
    lim = limits()
    stale = rival_report.Stale()
    img_build = rb.BUILD / "bias" / "img"
    img_build.mkdir(parents=True, exist_ok=True)
    target = "bias-report" if a.form == "long" else "bias-report-short"
    # the page links its plots where they are: the copies under --img, else build/bias/img
    img_link = Path(os.path.relpath(a.img or img_build, a.out.parent)).as_posix()
    L = ["# Bias network trade-off: emitter degeneration and its adaptation\n",
         f"Generated by `make {target}` (ovflow/report/bias.py) from the trade-off bench "
         "(ovflow/rivals/tradeoff.py). Each point is the block with the sizing's per-unit emitter "
         "rppd Re and emitter sense tap Rs scaled by the factors shown (both stages, the "
         "references scaled with Re); Rs x 0 cuts the sense bus from the reference (no "
         "adaptation). Adaptation: the share of the units' common emitter-drop rise the bias node "
         "follows, Re_ref / (Re_ref + Rs / n) for the output stage. Each point is trimmed at its "
         "corner with the DAC in the loop. Unit spread: the in-situ Monte Carlo of the block (kit "
         "mismatch sections, self-heating, no mutual heating; the spread row itself comes from the "
         "array bench). DC avalanche: Iq at VCC + 10 % over Iq, in units of the stress row's 10 %. "
         "OP1dB, Psat and PAE: the settled drive sweep, each figure with its own time-step check "
         "(a figure marked * did not converge with the step and counts as a failed row).\n"]
    any_data = False
    for r in RIVALS:
        data = load(r)
        if not data:
            L.append(f"## {r}\n\nNo trade-off run in this build.\n")
            continue
        any_data = True
        for v in data.values():
            for p in v:
                p["comp"] = comp_of(r, p)
        L.append(f"## {r}\n")
        name = plot(r, data, lim, img_build)
        if name:
            L.append(f"![{r} trade-off]({img_link}/{name})\n")
        L.append("| corner | Re x | Rs x | Re out (ohm) | Rs out (ohm) | adaptation | spread % | avalanche "
                 "| OP1dB dBm | Psat dBm | PAE % | bias shift mV | ref use % |")
        L.append("|---|---|---|---|---|---|---|---|---|---|---|---|---|")

        def val(p, k, spec=".2f"):
            return fmt(p[k], spec) + ("*" if k in p.get("invalid", []) else "")
        at_table = len(L) - 2
        for c, pts in data.items():
            old = stale(rb.BUILD / r / "tradeoff" / f"{c}.json")
            for p in pts:
                mark = (" (chosen)" if p["re_factor"] == 1.0 and p["rs_factor"] == 1.0 else "") + old
                L.append(f"| {c}{mark} | {p['re_factor']:g} | {p['rs_factor']:g} | "
                         f"{p['re_ohm']['output']:.1f} | {p['rs_ohm']['output']:.0f} | {p['comp']:.2f} | "
                         f"{fmt(p.get('unit_spread_3sigma_pct'), '.1f')} | "
                         f"{p['stress_avalanche_ratio']:.2f} | {val(p, 'op1db_dbm')} | {val(p, 'psat_dbm')} | "
                         f"{val(p, 'pae_peak_pct', '.1f')} | {val(p, 'bias_shift_mv', '.1f')} | "
                         f"{val(p, 'bias_ref_use_pct', '.0f')} |")
        L[at_table:at_table] = stale.line()
        L.append("")
        # the reading, from the figures
        for c in CORNERS:
            pts = data.get(c, [])
            ch = next((p for p in pts if p["re_factor"] == 1.0 and p["rs_factor"] == 1.0), None)
            off = next((p for p in pts if p["re_factor"] == 1.0 and p["rs_factor"] == 0.0), None)
            if ch and off:
                L.append(f"At {c}, the adaptation of the sizing's point ({ch['comp']:.2f}) moves OP1dB from "
                         f"{off['op1db_dbm']:.2f} to {ch['op1db_dbm']:.2f} dBm (limit {lim['op1db']:g} dBm) and "
                         f"Psat from {off['psat_dbm']:.2f} to {ch['psat_dbm']:.2f} dBm (limit {lim['psat']:g} dBm)"
                         + (f"; the unit spread from {fmt(off.get('unit_spread_3sigma_pct'), '.1f')} to "
                            f"{fmt(ch.get('unit_spread_3sigma_pct'), '.1f')} % (limit {lim['spread']:g} %)"
                            if "unit_spread_3sigma_pct" in ch else "") + ".\n")
    if not any_data:
        common.die("no trade-off figures found (run `make bias-tradeoff` first)")
    L += loop_section()
    L += attempts_section(lim)
    tech = common.load_tech()
    bare = 300 * tech["hbt_mismatch"]["area_sigma"]
    siz = tomllib.loads((common.ROOT / "sizing" / "sizing.toml").read_text())
    st = siz["rival"]["ce2"]["stage"][-1]
    L.append("## Why degeneration costs compression\n\n"
             "A DC feedback that holds each unit's quiescent current against its area mismatch holds "
             "the stage's average current against drive too: under drive the class-AB collector "
             "current rises, its average drop across the bypassed Re rises with it and lowers the "
             "junction's DC bias, so the stage slides toward class B and its gain falls early. The "
             "base ballast of the earlier design did the same through its base-current drop. To take "
             f"the kit's {bare:g} % bare 3-sigma (per-instance area sigma {100 * tech['hbt_mismatch']['area_sigma']:g} %) "
             f"under the {lim['spread']:g} % row, the sizing gives the ce2 output units "
             f"xe = Ic Re / VT = {st['xe']:.2f}, a quiescent drop of {st['emitter_drop_q_mv']:.0f} mV "
             f"({st['emitter_drop_sat_mv']:.0f} mV at the saturated DC current): the size of the "
             "shift that compresses the stage.\n")
    text = docs.wrap(target, "ovflow/report/bias.py", "bias", "\n".join(L))
    a.out.parent.mkdir(parents=True, exist_ok=True)
    common.write_atomic(a.out, text)
    if a.img:
        a.img.mkdir(parents=True, exist_ok=True)
        for f in img_build.glob("bias_*.png"):
            if f.stat().st_size < 100_000:
                shutil.copyfile(f, a.img / f.name)
    print(a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
