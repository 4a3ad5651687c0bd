#!/usr/bin/env python3
"""Comparison report of the three rivals from this run's figures: the page docs/rivals.md (long
form, `make rivals` writes it to build/docs/rivals.md and `make docs-update` takes it into docs/)
or build/rivals/rivals-short.md (short form), with plots (PNG under build/rivals/img; small
copies beside the page, under --img, when under 100 kB, long form only).
"""
from __future__ import annotations

import argparse
import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np

from ovflow import common
from ovflow.report import docs
from ovflow.report import spec as check_spec
from ovflow.rivals import bench as rb
from ovflow.rivals import netlist as rival_netlist
from ovflow.rivals import sp as rival_sp

RIVALS = rival_netlist.RIVALS
CORNERS = ("typ", "slow", "fast")
NOTES = """
## Topologies and decisions

All three take their arrays (cells of npn13G2 Nx=4 from `ovarray array --rf-cap-ff
--emitter-ohm --emitter-cap-ff --emitter-sense-ohm`: per unit RF through a MIM from pin B and
DC through a small rppd from pin BB, tied to B in the block; per unit an emitter rppd
RF-bypassed by a MIM, and a sense tap from each emitter to the bus ES), match elements, lumped
series base stabilising resistors and each stage's bias reference from `sizing/sizing.toml`;
the stubs are the own lossy line of `ovarray tline --spice` (TopMetal2 over Metal1 at the
sizing's width, RLGC ladder). What the sizing does not fix is each rival's
`designs/<rival>/bias.toml`: the emitter straps, the cascode's common-base arrays and their
base network.

- **ce2**: two common-emitter stages. Input and interstage high-pass pi (shunt stub, series
  MIM, shunt stub), output shunt stub / series MIM / shunt stub; the base-side stubs end on
  the stage's bias node and carry its DC base current, the collector stubs end on VCC with
  their bypass MIMs. Bias per stage: a diode-connected reference HBT at the units' density
  on the bias node (pin IREFk, which the trim DAC sources; a MIM decouples it), its emitter
  on the array's sense bus, so the bias follows the units' common emitter-drop rise under
  drive (the adaptation: docs/bias.md).
- **cascode2**: each CE array under a common-base array of the same cells, built as a plain
  array with a small base ballast (its current is set by the device below, and its base must
  be stiff); the common-base base is tied to VCC through a small rppd and RF-shorted by a MIM
  at the end of a base-bus strap. The lower device runs at the sizing's `vce_v`.
- **diff**: two half circuits per stage (the sizing's half-circuit elements per side),
  emitters meeting at a common node through straps (a virtual ground for the differential
  signal), returned to GND through the sizing's common-mode stubs. One reference per stage
  feeds both halves' bias node. **Differential test bench, no on-chip balun**: a balun needs a
  coupled-line lossy model the own line model does not provide, would cost loss at each port
  and a large share of the core area (the diff's lines are already the largest), and a 30 GHz
  driver normally feeds a differential mixer/PA/antenna on chip. The benches use four 50-ohm
  single-ended ports (mixed-mode S-parameters with scikit-rf: 100 ohm differential = 50 ohm
  per side) and two anti-phase 50-ohm sources/loads for the drive sweep: testbench elements
  only.

## Definitions

- Gain: |S21| at 30 GHz (diff: |Sdd21|). 3-dB bandwidth: contiguous band around the gain's
  maximum over the whole 1-100 GHz sweep where |S21| >= maximum - 3 dB (0 if 30 GHz is outside
  it). K, mu: Rollett
  K and Edwards-Sinsky mu over 1-100 GHz, 0.25 GHz steps; the K row needs K > 1 (a K of
  exactly 1 fails) and judges the diff's common-mode K (K cm) beside its differential K.
- Pin: available source power. Pout: fundamental into the load, from the last 10-cycle
  window of a level that has settled (continuation sweep in one transient; see "Drive
  sweeps" above). PAE = (Pout - Pin)/Pdc, Pdc = VCC x (supply + reference currents). OP1dB:
  Pout at 1 dB below the lowest-drive gain. **Psat: Pout at 6-dB gain compression**. Peak
  PAE: maximum over the sweep. Iq: supply current + reference currents at zero drive. The
  sweep runs to the Psat drive + 3 dB (the stress row's range).
- **Trim**: every bench runs with the trim DAC in the loop, at the codes that put each
  stage's array current nearest the sizing's Iq at its corner (ovflow/rivals/dc.py
  trim_sets). The untrimmed Iq (the typ codes) and the bias node voltage are listed per
  corner; the DAC's residue and compliance over every model set are the trim bench's row
  (docs/trim.md).
- **Spread** (row of each rival): the worst of its two stage arrays `pa_<rival>_<stage>` in
  the spread bench (`ovflow/array/spread.py`: fixed-seed MC, pre/post extraction,
  with/without thermal coupling, worst variant; `ovflow/rivals/rows.py` files it under the
  rival); the cascode's common-base arrays from the rival's in-situ MC. **Area**: the block
  layout's bounding box where the rival has one (docs/layout.md), else the sizing's core
  estimate.
- Stress: see the stress section: the worst of the DC-avalanche ratio, the average-base-
  current reversal ratio and the junction peak ratios; <= 1 passes.
- Monte Carlo: the kit's per-instance mismatch sections at typ (every HBT, rppd, MIM), fixed
  seed; the kit's HBT mismatch on the single reference HBT of each stage dominates the
  untrimmed Iq spread: that is what the trim DAC removes. Corners run with the codes set at
  typ (untrimmed).
"""

NAMES = {"ce2": "two-stage CE", "cascode2": "two-stage cascode", "diff": "differential CE"}

# What computes a rival's figures: the benches, the trim and array flows they call, the
# compiler, and the design inputs. A figures file older than the last change of any of them
# came from earlier code (or an earlier design): its figures are marked where they stand.
CODE = ("ovflow/rivals/*.py", "ovflow/trim/*.py", "ovflow/array/*.py", "ovflow/common.py",
        "src/**/*.rs", "tech/sg13g2.toml", *docs.DESIGN_INPUTS)


class Stale:
    """Marks (a dagger) on the figures of files older than the code that computes them."""
    MARK = " †"

    def __init__(self, code=CODE):
        self.t, self.what = docs.last_change(code)
        self.note = None

    def __call__(self, *paths) -> str:
        """The mark for figures read from `paths` ('' when every one is as new as the code)."""
        old = [p for p in paths if p and Path(p).is_file() and Path(p).stat().st_mtime < self.t]
        if not old:
            return ""
        self.note = docs.stale_note(old, CODE)
        return self.MARK

    def line(self) -> list[str]:
        """The explanation, put directly above a table whose rows carry the mark."""
        if not self.note:
            return []
        n, self.note = self.note, None
        return [f"**†** marks a figure {n}.\n"]


STALE: Stale  # set in main(): git is asked once per report


def load_json(p: Path):
    return json.loads(p.read_text()) if p.is_file() else None


def fnum(x, nd=3):
    if x is None or (isinstance(x, float) and not math.isfinite(x)):
        return "-"
    return f"{x:.{nd}g}"


def plots(img: Path, form: str) -> list[str]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import skrf
    img.mkdir(parents=True, exist_ok=True)
    soa = common.load_tech()["soa"]
    made = []
    # S-parameters and K/mu at typ
    fig, ax = plt.subplots(1, 2, figsize=(10, 3.8))
    for r in RIVALS:
        d = rb.BUILD / r / "sp" / "typ"
        stem = f"{r}_typ" + ("_dd" if rb.is_diff(r) else "")
        f = d / f"{stem}.s2p"
        if not f.is_file():
            continue
        n = skrf.Network(str(f))
        fg = n.f / 1e9
        l, = ax[0].plot(fg, 20 * np.log10(abs(n.s[:, 1, 0])), label=f"{r} S21")
        ax[0].plot(fg, 20 * np.log10(abs(n.s[:, 0, 0])), "--", color=l.get_color(), lw=0.8)
        ax[0].plot(fg, 20 * np.log10(abs(n.s[:, 1, 1])), ":", color=l.get_color(), lw=0.8)
        k, mu = rival_sp.k_mu(n.s)
        ax[1].semilogy(fg, np.clip(k, 1e-2, None), color=l.get_color(), label=f"{r} K")
        ax[1].semilogy(fg, np.clip(mu, 1e-2, None), "--", color=l.get_color(), lw=0.8)
    ax[0].set(xlabel="GHz", ylabel="dB", title="S21 (solid), S11 (dashed), S22 (dotted), typ",
              ylim=(-40, 35))
    ax[0].axvline(30, color="k", lw=0.5)
    ax[0].legend(fontsize=7)
    ax[0].grid(alpha=0.3)
    ax[1].axhline(1, color="k", lw=0.5)
    ax[1].set(xlabel="GHz", title="Rollett K (solid), mu (dashed), typ", ylim=(0.3, 1e3))
    ax[1].legend(fontsize=7)
    ax[1].grid(alpha=0.3)
    made.append(common.save_plot(fig, img / "rivals_sp.png"))
    # drive sweep at typ
    fig, ax = plt.subplots(1, 3, figsize=(12, 3.6))
    for r in RIVALS:
        ls = load_json(rb.BUILD / r / "ls" / "typ" / "ls.json")
        if not ls:
            continue
        pin = [l["pin_dbm"] for l in ls["levels"]]
        l, = ax[0].plot(pin, [l["pout_dbm"] for l in ls["levels"]], ".-", label=r)
        ax[1].plot(pin, [l["gain_db"] for l in ls["levels"]], ".-", color=l.get_color())
        ax[2].plot(pin, [l["pae_pct"] for l in ls["levels"]], ".-", color=l.get_color())
    lim = {r["id"]: r["limit"] for r in check_spec.load_rows(common.ROOT / "spec" / "spec.toml")}
    ax[0].axhline(lim["op1db"], color="k", lw=0.5, ls="--")  # the spec's OP1dB and Psat limits
    ax[0].axhline(lim["psat"], color="k", lw=0.5, ls=":")
    for a, t in zip(ax, ("Pout (dBm)", "gain (dB)", "PAE (%)")):
        a.set(xlabel="available Pin (dBm)", title=t + ", typ")
        a.grid(alpha=0.3)
    ax[0].legend(fontsize=7)
    made.append(common.save_plot(fig, img / "rivals_ls.png"))
    # stress items 2 and 3 vs drive, every corner that ran
    fig, ax = plt.subplots(1, 2, figsize=(11, 3.6))
    for r in RIVALS:
        for c, st in zip(CORNERS, ("-", "--", ":")):
            ls = load_json(rb.BUILD / r / "ls" / c / "ls.json")
            if not ls:
                continue
            pin = [l["pin_dbm"] for l in ls["levels"]]
            ax[0].plot(pin, [lowest_ib_ua(l) for l in ls["levels"]], st, label=f"{r} {c}")
            ax[1].plot(pin, [worst_junction(l, soa) for l in ls["levels"]], st, label=f"{r} {c}")
    ax[0].axhline(0, color="k", lw=0.7)
    ax[0].set(xlabel="available Pin (dBm)", ylabel="uA", title="lowest average base current (any HBT)")
    ax[1].axhline(1, color="k", lw=0.7)
    ax[1].set(xlabel="available Pin (dBm)", ylabel="ratio",
              title="peak Vcb/BVCBO, reverse Veb/BVEBO (worst HBT)")
    for x in ax:
        x.legend(fontsize=6, ncol=3)
        x.grid(alpha=0.3)
    made.append(common.save_plot(fig, img / "rivals_stress.png"))
    return made


def lowest_ib_ua(level: dict) -> float:
    """The lowest average base current (uA) of any HBT at one drive level."""
    return min(dv["ib_ua"] for dv in level["devices"])


def worst_junction(level: dict, soa: dict) -> float:
    """The largest of peak Vcb / BVCBO and peak reverse Veb / BVEBO over the HBTs of a level."""
    return max(max(dv["vcb_pk"] / soa["bvcbo_v"], dv["veb_pk"] / soa["bvebo_v"])
               for dv in level["devices"])


def lowest_k(elements: list[dict]) -> dict | None:
    """The capacitor whose cut leaves the lowest K (ovflow/rivals/ksens.py), or None."""
    return min(elements, key=lambda e: e["k_min"]) if elements else None


def settled_section() -> str:
    """How each drive sweep settled: levels, cycles per level, the time-step check."""
    from ovflow.rivals import ls as ls_
    L = ["\n## Drive sweeps: settling and time step\n",
         f"Every level runs until its last two {ls_.WINDOW}-cycle windows agree ({ls_.SETTLE_DB:g} dB "
         f"in Pout, {100 * ls_.SETTLE_REL:g} % in the supply current and in every HBT's average "
         f"collector and base current) and the trend of three windows {ls_.SPAN} apart says no "
         "more drift is to come (ovflow/rivals/ls.py); a level starts from the previous level's "
         "final state (continuation), the first from the quiescent point. Step: "
         f"T/{ls_.NS} fixed, `{ls_.OPTIONS}`; a sweep whose check fails restarts at half the "
         f"step, down to T/{ls_.NS_MAX['long']} in the long form (the short form keeps T/{ls_.NS_MAX['short']}). Time-step checks, in every sweep, each figure "
         "judged by its own move at its own level: at the first level compressed by 1 dB (OP1dB) "
         f"and at the first level past the Psat drive ({ls_.PSAT_COMPRESSION_DB:g} dB or more of "
         "compression: Psat, peak PAE and the supply current, the stress row's items 2 and 3): the "
         f"sweep settles on to {ls_.TSTEP_TIGHT:g} x those limits, ngspice writes its state "
         f"(`wrnodev`) and a second transient at T/{2 * ls_.NS} starts from it (`.ic`) and "
         f"settles to the same limits; Pout must agree within {ls_.TSTEP_DB:g} dB (OP1dB, Psat), "
         f"the supply current and PAE within {100 * ls_.TSTEP_REL:g} % (PAE), the stress items 2 / 3 "
         f"within {ls_.TSTEP_IB_RATIO:g} / {ls_.TSTEP_JN_RATIO:g} (absolute; the stress row), or "
         "those figures count as failed rows. The raw moves of the worst HBT's average base current and "
         "peak junction voltage are shown beside: with the kit's VBIC they do not converge with "
         "the step in quasi-saturation (ovflow/rivals/ls.py explains). Both forms run every "
         "corner; the short form has fewer drive levels and, at the nominal corners, folds each "
         "array's identical units into one (m = N) and each trim DAC's conducting fingers into one "
         "leg (designs/dac5/dac5_fold.spice, checked against dac5 at every corner and code by "
         "`make dacfold`); Monte Carlo draws keep every unit and the whole DAC.\n",
         "| rival | corner | step | levels | cycles to settle per level | total cycles | OP1dB check at "
         "dBm: dPout dB | Psat check at dBm | points/cycle | half-step cycles | dPout dB | dIdc % | "
         "dPAE % | d item 2 | d item 3 | raw dIb % | raw dVpk % | failed terms |",
         "|" + "---|" * 18]
    for r in RIVALS:
        for c in CORNERS:
            ls = load_json(rb.BUILD / r / "ls" / c / "ls.json")
            if not ls:
                continue
            t = ls.get("tstep") or {}
            cyc = " ".join(str(l["cycles_to_settle"]) for l in ls["levels"])
            ppc = (f"{t['fine']['points_per_cycle'] / t['step_ratio']:.0f} -> "
                   f"{t['fine']['points_per_cycle']:.0f}") if t else "-"
            step = f"T/{ls['ns']}" + "".join(f" (T/{round(x['ref']['points_per_cycle'])} failed its check: "
                                              f"{fnum(x['pout_db'], 2)} dB)" for x in ls.get("restarts", []))
            t1 = ls.get("tstep_op1") or {}
            op1 = (f"{fnum(t1.get('pin_dbm'))}: {fnum(t1.get('pout_db'), 3)}"
                   f"{'' if t1.get('ok', True) or t1.get('verdict', {}).get('pout') else ' **FAILED**'}"
                   if t1 else "not run")
            bad = [k for k, v in (t.get("verdict") or {}).items() if not v]
            mark = STALE(rb.BUILD / r / "ls" / c / "ls.json")
            L.append(f"| {r} | {c}{mark} | {step} | {len(ls['levels'])} | {cyc} | {ls['total_cycles']} | "
                     f"{op1} | {fnum(t.get('pin_dbm'))} | {ppc} | {t['fine']['cycles_to_settle'] if t else '-'} | "
                     f"{fnum(t.get('pout_db'), 2)} | "
                     f"{fnum(100 * t['idc_rel'], 2) if t else '-'} | "
                     f"{fnum(100 * t['pae_rel'], 2) if t else '-'} | "
                     f"{fnum(t.get('ib_item_move'), 3)} | {fnum(t.get('jn_item_move'), 3)} | "
                     f"{fnum(100 * t['ib_rel'], 2) if t else '-'} | "
                     f"{fnum(100 * t['vpk_rel'], 2) if t else '-'} | "
                     f"{('none' if not bad else '**' + ', '.join(bad) + '**') if t else 'not run'} |")
    return "\n".join(L[:2] + STALE.line() + L[2:]) + "\n"


def stress_section() -> str:
    """The stress row's three items per rival and corner, and the former BVCER figure."""
    soa = common.load_tech()["soa"]
    L = ["\n## Stress row: DC avalanche, base-current reversal, junction peaks\n",
         "Row figure = the worst of: (1) DC avalanche, (Iq(1.1 VCC)/Iq(VCC) - 1) / 10 %, no "
         "drive, references as trimmed at VCC; (2) 1 - Ib_avg/|Ib_q| of the worst HBT over the "
         "settled levels up to the Psat drive + 3 dB (> 1: the average base current reverses); "
         f"(3) peak Vcb / {fnum(soa['bvcbo_v'])} V (BVCBO min) and peak reverse Veb / "
         f"{fnum(soa['bvebo_v'])} V (BVEBO min), same levels. The former figure, Vce against the "
         "BVCER of each device's DC base resistance (ovflow/rivals/soa.py), compares a DC "
         "breakdown with an RF peak at which the collector current is near zero; it is kept as "
         "a column, not the row.\n",
         "| rival | corner | Iq mA | Iq at 1.1 VCC mA | (1) avalanche | worst Ib device | its Ib / Ib_q uA "
         "| at dBm | (2) Ib | worst junction device | Vcb pk V | Veb pk V | (3) junction | "
         "row | former BVCER ratio |",
         "|" + "---|" * 15]
    for r in RIVALS:
        for c in CORNERS:
            ls = load_json(rb.BUILD / r / "ls" / c / "ls.json")
            if not ls:
                continue
            ib, jn = ls["stress_ib_worst"], ls["stress_junction_worst"]
            mark = STALE(rb.BUILD / r / "ls" / c / "ls.json")
            L.append(f"| {r} | {c}{mark} | {fnum(ls.get('iq_vcc_ma'))} | {fnum(ls.get('iq_vcc_hi_ma'))} | "
                     f"{fnum(ls.get('stress_avalanche_ratio'))} | {ib['name']} | "
                     f"{fnum(ib['ib_ua'])} / {fnum(ib['ibq_ua'])} | {fnum(ib['pin_dbm'])} | "
                     f"{fnum(ls['stress_ib_ratio'])} | {jn['name']} | {fnum(jn['vcb_pk'])} | "
                     f"{fnum(jn['veb_pk'])} | {fnum(ls['stress_junction_ratio'])} | "
                     f"**{fnum(ls['stress_ratio'])}** | {fnum(ls['stress_bvcer_ratio'])} |")
    return "\n".join(L[:2] + STALE.line() + L[2:]) + "\n"


# the unit of an absolute twin difference, by figure
TWIN_UNIT = dict(gain_db="dB", s11_db="dB", pout_dbm="dB", bw3db_ghz="GHz", trim_err_pct="points",
                 junction_ratio="(ratio)", avalanche_ratio="(ratio)")


def worst_pairs(pairs: list[dict]) -> dict:
    """Per figure (its name before '@'), the twin pair with the largest difference over its
    tolerance (the first of equals)."""
    worst = {}
    for p in pairs:
        key = p["figure"].split("@")[0]
        if key not in worst or p["diff"] / p["tol"] > worst[key]["diff"] / worst[key]["tol"]:
            worst[key] = p
    return worst


def twins_section(figs: dict) -> str:
    """The independent twins of this run (make twins, build/twins/<rival>.json). A pair whose
    bench figures come from a run older than the code is marked: its verdict compares earlier
    code with the present twin."""
    out = ["## Independent twins\n",
           "Each figure recomputed by a second route (ovflow/rivals/twins.py): the small-signal rows "
           "from an AC deck with explicit terminations, Iq from a transient without drive, the "
           "drive sweep's levels at its OP1dB and Psat checks from batch transients that start from "
           "the quiescent point (Pout as the fundamental of v x i in the load, the stress row's "
           "junction peaks by ngspice's meas), the stress row's avalanche item from two "
           "transients, the post-trim error from the rival's DC bench at the calibration's codes; "
           "and each stage array's unit-cell spread from the array rebuilt as separate unit cells "
           "(ovflow/array/spread_twin.py). The largest difference per figure and rival:\n",
           "| rival | figure | corner | bench | twin | difference | tolerance | verdict |",
           "|---|---|---|---|---|---|---|---|"]
    for r in RIVALS:
        t = load_json(rb.BUILD / "twins" / f"{r}.json")
        if not t:
            out.append(f"| {r} | (no twin run) | | | | | | FAIL |")
            continue
        for key, p in worst_pairs(t["pairs"]).items():
            unit = "(rel)" if p["kind"] == "rel" else TWIN_UNIT.get(key, "")
            bench_files = {v[1] for v in figs.get(r, {}).get(p["corner"], {}).values()
                           if isinstance(v, tuple)}
            mark = STALE(rb.BUILD / "twins" / f"{r}.json", rb.BUILD / r / "ls" / p["corner"] / "ls.json",
                         *bench_files)
            out.append(f"| {r} | {p['figure']}{mark} | {p['corner']} | {fnum(p['bench'], 4)} | "
                       f"{fnum(p['twin'], 4)} | {p['diff']:.2g} {unit} | "
                       f"{p['tol']:g} | {'ok' if p['ok'] else 'DIFFERS'} |")
        for f in t["fails"]:
            out.append(f"| {r} | {f}{STALE(rb.BUILD / 'twins' / f'{r}.json', *sorted((rb.BUILD / r / 'ls').glob('*/ls.json')))}"
                       " | | | | | | FAIL |")
    # the unit-cell spread: the array as N separate unit cells (ovflow/array/spread_twin.py)
    for p in sorted((rb.BUILD / "twins").glob("spread_*.json")):
        t = load_json(p)
        out.append(f"| {t['cell']}{STALE(p)} | spread_3sigma_pct ({t['variant']}) | mc | {fnum(t['bench'], 4)} | "
                   f"{fnum(t['twin'], 4)} | {t['rel_diff']:.2g} (rel) | {t['tol']:g} | "
                   f"{'ok' if not t['fails'] else 'DIFFERS'} |")
    return "\n".join(out[:2] + STALE.line() + out[2:]) + "\n"


def reading(rows, results) -> str:
    """The reading of the comparison, every figure taken from this run's results."""
    L = ["### Reading the table (generated from the figures above)\n"]
    fails = {r: [x for x in results if x["design"] == r and x["ok"] is False] for r in RIVALS}
    measured = {r: [x for x in results if x["design"] == r and x["ok"] is not None] for r in RIVALS}
    clean = [r for r in RIVALS if len(measured[r]) == len(rows) and not fails[r]]
    order = sorted(RIVALS, key=lambda r: (len(fails[r]), sum(max(-x["margin"], 0) for x in fails[r])))
    if clean:
        L.append(f"- Rivals that pass every row at every corner measured: "
                 f"{', '.join(clean)}.")
    else:
        L.append("- No rival passes every row. Fewest misses first: " + "; ".join(
            f"**{r}** {len(fails[r])} ({', '.join(x['row']['id'] for x in fails[r]) or 'none'}"
            f"{'; %d row(s) not measured' % (len(rows) - len(measured[r])) if len(measured[r]) < len(rows) else ''})"
            for r in order) + ".")
    for r in RIVALS:
        ok = [x for x in results if x["design"] == r and x["ok"]]
        if ok:
            thin = min(ok, key=lambda x: x["margin"] / max(abs(x["row"]["limit"]), 1e-9))
            L.append(f"- {r}: thinnest passing row {thin['row']['id']} "
                     f"{fnum(thin['vals'][thin['worst']])} {thin['row']['unit']} at "
                     f"{thin['worst']} (margin {fnum(thin['margin'], 2)}).")
    L.append("- The pick is made after extraction; this table is the schematic-level "
             "state with the low-impedance bias, the per-unit emitter degeneration with its "
             "adaptation (the emitter sense bus under each stage's reference) and the trim DAC in "
             "every bench (the trade-off and ce2's recorded attempts at OP1dB and "
             "Psat: docs/bias.md).")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    global STALE
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--form", choices=("short", "long"), default="long")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--img", type=Path, help="folder for small plot copies the page links to")
    a = ap.parse_args(argv)
    STALE = Stale()
    root = common.ROOT
    rows = check_spec.load_rows(root / "spec" / "spec.toml")
    paths = [rb.BUILD / r for r in RIVALS if (rb.BUILD / r / "figures").is_dir()]
    if not paths:
        common.die("no rival figures found (run the benches first)")
    figs = check_spec.load_figures(paths)
    results = check_spec.evaluate(rows, figs)
    by = {(x["design"], x["row"]["id"]): x for x in results}
    # corners a row must show (spec/blocks.toml) that this run did not measure
    blocks, _ = check_spec.load_blocks(root / "spec" / "blocks.toml", rows,
                                       root / "sizing" / "sizing.toml", a.form)
    unmeasured: dict = {}
    for o in check_spec.open_figures([b for b in blocks if b["name"] in RIVALS], figs):
        if o["why"].startswith("not measured"):
            unmeasured.setdefault((o["block"], o["row"]), []).append(o["corner"])
    img_build = rb.BUILD / "rivals" / "img"
    made = plots(img_build, a.form)
    if a.img:
        a.img.mkdir(parents=True, exist_ok=True)
        for m in made:
            if (img_build / m).stat().st_size < 100_000:
                shutil.copyfile(img_build / m, a.img / m)
    L = []
    w = L.append
    w("# The three 30 GHz driver rivals: schematic-level comparison\n")
    w(f"Generated by `ovflow/report/rivals.py` ({a.form} form, `make {'rivals' if a.form == 'long' else 'rivals-short'}`)"
      " from the figures ngspice measured in that run. Do not edit by hand.\n")
    from ovflow.rivals import netlist as rn
    arr = ("`ovarray array` views" if rn.compiler_ready() else
           "PROVISIONAL stand-ins with the compiler's interface (no layout parasitics) until "
           "`ovarray array` lands on main")
    w(f"**Status:** schematic level. Sizing from `sizing/sizing.toml`, lines from "
      f"`ovarray tline --spice`, arrays: {arr}. Ground, supply and ports are ideal testbench "
      "elements; no layout parasitics beyond the lines and straps.\n")
    w("## Comparison (worst corner per row)\n")
    at_table = len(L)
    hdr = "| row | limit | " + " | ".join(f"{r} ({NAMES[r]})" for r in RIVALS) + " |"
    w(hdr)
    w("|" + "---|" * (2 + len(RIVALS)))
    for row in rows:
        sign = {"min": ">=", "max": "<=", "absmax": "abs <="}[row["kind"]]
        sign = sign.replace("=", "") if row.get("strict") else sign   # K > 1
        cells = []
        for r in RIVALS:
            x = by.get((r, row["id"]))
            if not x or x["ok"] is None:
                cells.append("not measured")
                continue
            v = x["vals"][x["worst"]]
            src = figs.get(r, {}).get(x["worst"], {}).get(row["figure"])
            mark = STALE(src[1]) if src else ""
            if x["invalid"]:
                cells.append(f"{fnum(v)}{mark} ({x['worst']}) **FAIL**: not time-step converged at "
                             + ", ".join(sorted(x["invalid"])))
                continue
            miss = unmeasured.get((r, row["id"]))
            if x["ok"] and miss:  # passes where measured, but a corner is missing: not a pass
                cells.append(f"{fnum(v)}{mark} ({x['worst']}) **OPEN**: not measured at {', '.join(miss)}")
                continue
            cells.append(f"{fnum(v)}{mark} ({x['worst']}) **{'PASS' if x['ok'] else 'FAIL'}**"
                         + ("" if x["ok"] else f" by {fnum(-x['margin'], 2)}")
                         + (f"; not measured at {', '.join(miss)}" if miss else ""))
        name = row["text"] + (" *(added)*" if row.get("added") else "")
        w(f"| {name} | {sign} {fnum(row['limit'])} {row['unit']} | " + " | ".join(cells) + " |")
    L[at_table:at_table] = STALE.line()
    w("\nSpread: worst array of unit cells (the stage arrays from the spread bench, the "
      "cascode's common-base arrays from the rival's in-situ MC); area: the block layout's bounding "
      "box (a rival without a layout has none: the sizing's estimate is not a measurement); trim: the trim bench (docs/trim.md). "
      "A row shows *not measured* when its bench did not run.\n")
    w("### Misses (worst corner, by how much)\n")
    at_list = len(L)
    for r in RIVALS:
        miss = [x for x in results if x["design"] == r and x["ok"] is False]
        if not miss:
            w(f"- **{r}**: none of the measured rows.")
            continue
        w(f"- **{r}**: " + "; ".join(
            f"{x['row']['id']} {fnum(x['vals'][x['worst']])}"
            f"{STALE(figs.get(r, {}).get(x['worst'], {}).get(x['row']['figure'], (None, None))[1])}"
            f" {x['row']['unit']} at {x['worst']} "
            + (f"(not time-step converged at {', '.join(sorted(x['invalid']))})" if x["invalid"] else
               f"(limit {fnum(x['row']['limit'])}, short by {fnum(-x['margin'], 2)})") for x in miss))
    L[at_list:at_list] = STALE.line()
    w("")
    w(reading(rows, results))
    # re-sizing: what changed from the sizing table, why, and the sizing table as is
    w("## Re-sizing on top of `sizing/sizing.toml`\n")
    w("The sizing table was simulated as is first; where rows missed, the values below were "
      "re-sized (`designs/<rival>/resize.toml`, found with `ovflow/rivals/tune.py` on the "
      "S-parameter bench at slow/typ/fast) and the tables above use them. They are proposals "
      "for the sizing (`ovarray size`), with the reason.\n")
    import tomllib
    for r in RIVALS:
        p = root / "designs" / r / "resize.toml"
        if not p.is_file():
            w(f"- **{r}**: sizing table as is.")
            continue
        rs = tomllib.loads(p.read_text())
        v, _ = rival_netlist.load_sizing(r)
        w(f"- **{r}**: {rs.get('reason', '')}")
        for name, old, new in v["meta"]["resized"]:
            w(f"  - `{name}`: {fnum(old, 4)} -> {fnum(new, 4)}")
    w("")
    based = [r for r in RIVALS if (rb.BUILD / r / "baseline" / "sp_typ.json").is_file()]
    if based:
        w("Sizing table as is (`OV_RIVAL_BASELINE=1`), typ:\n")
        w("| rival | gain dB | BW GHz | S11 dB | K min (typ) | K min (fast) |")
        w("|---|---|---|---|---|---|")
    for r in based:
        b = load_json(rb.BUILD / r / "baseline" / "sp_typ.json")
        bf = load_json(rb.BUILD / r / "baseline" / "sp_fast.json")
        if b:
            g = b["figures"]
            kf = bf["figures"]["k_min"] if bf else None
            w(f"| {r} | {fnum(g['gain_db'])} | {fnum(g['bw3db_ghz'])} | {fnum(g['s11_db'])} | "
              f"{fnum(g['k_min'])} | {fnum(kf)} |")
    w("")
    # per-corner detail
    w("## Per corner\n")
    keys = [("gain_db", "gain dB"), ("bw3db_ghz", "BW GHz"), ("s11_db", "S11 dB"),
            ("s22_db", "S22 dB"), ("k_min", "K min"), ("mu_min", "mu min"),
            ("kcc_min", "K cm"), ("iq_ma", "Iq mA"), ("iq_stage1_ma", "Iq1 mA"),
            ("iq_stage2_ma", "Iq2 mA"), ("iq_untrimmed_ma", "Iq untrim."),
            ("code1", "DAC1 code"), ("code2", "DAC2 code"), ("iref1_trim_ma", "DAC1 mA"),
            ("iref2_trim_ma", "DAC2 mA"), ("bb2_v", "bias node 2 V"), ("op1db_dbm", "OP1dB"),
            ("psat_dbm", "Psat"), ("pae_peak_pct", "PAE %"), ("idc_max_ma", "Idc max mA"),
            ("bias_shift_mv", "bias shift mV"), ("bias_ref_use_pct", "ref use %"),
            ("stress_ratio", "stress"), ("max_cycles_to_settle", "max cycles to settle")]
    at_table = len(L)
    w("| rival | corner | " + " | ".join(k[1] for k in keys) + " |")
    w("|" + "---|" * (2 + len(keys)))
    for r in RIVALS:
        for c in CORNERS:
            fc = figs.get(r, {}).get(c)
            if not fc:
                continue
            w(f"| {r} | {c} | " + " | ".join(fnum(fc[k][0]) + STALE(fc[k][1]) if k in fc else "-"
                                             for k, _ in keys) + " |")
    L[at_table:at_table] = STALE.line()
    # Monte Carlo
    w("\n## Monte Carlo (mismatch, typ, fixed seed)\n")
    w("The trim DACs sit at the typ codes; unit spread: every stage array's units in the block "
      "(self-heating, no mutual heating; the spread row takes the stage arrays from the array "
      "bench, with mutual heating, and the cascode's common-base arrays from here).\n")
    w("| rival | runs | Iq mean mA | Iq sigma mA | Iq 3-sigma % | gain mean dB | gain sigma dB | "
      "unit spread 3-sigma % |")
    w("|---|---|---|---|---|---|---|---|")
    at_table = len(L) - 2
    for r in RIVALS:
        m = load_json(rb.BUILD / r / "mc" / "mc" / "mc.json")
        if m:
            w(f"| {r}{STALE(rb.BUILD / r / 'mc' / 'mc' / 'mc.json')} | {m['runs']} | {fnum(m['iq_mean_ma'])} | {fnum(m['iq_sigma_ma'])} | "
              f"{fnum(m['iq_3sigma_pct'])} | {fnum(m['gain_mean_db'])} | {fnum(m['gain_sigma_db'])} | "
              f"{fnum(m.get('unit_spread_3sigma_pct'))} |")
    L[at_table:at_table] = STALE.line()
    w("\nSettled large-signal figures at the same mismatch draws (ovflow/rivals/mcls.py: the "
      "nominal typ sweep's step and levels around its Psat drive):\n")
    w("| rival | draws | Psat mean dBm | Psat sigma dB | Psat min dBm | OP1dB mean dBm | OP1dB min dBm | "
      "Iq mean mA |")
    w("|---|---|---|---|---|---|---|---|")
    at_table = len(L) - 2
    for r in RIVALS:
        m = load_json(rb.BUILD / r / "figures" / "mcls_typ.json")
        if m:
            f = m["figures"]
            w(f"| {r}{STALE(rb.BUILD / r / 'figures' / 'mcls_typ.json')} | {fnum(f['mcls_draws'])} | {fnum(f['mcls_psat_mean_dbm'])} | "
              f"{fnum(f['mcls_psat_sigma_db'])} | {fnum(f['mcls_psat_min_dbm'])} | "
              f"{fnum(f['mcls_op1db_mean_dbm'])} | {fnum(f['mcls_op1db_min_dbm'])} | "
              f"{fnum(f['mcls_iq_mean_ma'])} |")
    L[at_table:at_table] = STALE.line()
    w(settled_section())
    w(stress_section())
    w(twins_section(figs))
    # faults
    w("## Planted faults\n")
    w("A fault marked *on the test vehicle* runs on the rival with every CE stage's DC base feed "
      "set to `--vehicle-feed-ohm` and no emitter degeneration: the rival as sized holds that "
      "row far inside its limit under any single fault of its bias network, so the fault is "
      "shown caught on a circuit near the limit. The vehicle's figures are not the rival's.\n")
    at_table = len(L)
    w("| rival | fault | corner | row | nominal | with fault | verdict |")
    w("|---|---|---|---|---|---|---|")
    for r in RIVALS:
        fdir = rb.BUILD / r / "faults"
        for p in sorted(fdir.glob("*/result.json")) if fdir.is_dir() else []:
            f = load_json(p)
            for c in f["checks"]:
                if f["report_only"] and c["row"] not in ("gain", "kmin", "s11", "bw3db"):
                    continue
                v = (c["verdict"] + (" (report only)" if f["report_only"] else "")
                     + (" on the test vehicle" if f.get("vehicle") else ""))
                w(f"| {r} | {f['what']}{STALE(p)} | {f.get('corner', 'typ')} | {c['row']} | {fnum(c['nominal'])} | "
                  f"{fnum(c['fault'])} | {v} |")
    L[at_table:at_table] = STALE.line()
    w("")
    # which element sets K (the specification's base RF-short fault: ovflow/rivals/ksens.py)
    ks = [(r, load_json(rb.BUILD / r / "ksens" / "ksens.json")) for r in RIVALS
          if (rb.BUILD / r / "ksens" / "ksens.json").is_file()]
    if ks:
        w("### Which capacitor sets K\n")
        w("Each capacitor of the rival's netlist at a tenth of its value in turn (S-parameter bench, "
          "references trimmed for the nominal): the minimum K over 1-100 GHz and where it sits. "
          "The specification's base RF-short fault needs the capacitor whose cut takes K below 1.\n")
        marks = {r: STALE(rb.BUILD / r / "ksens" / "ksens.json") for r, _ in ks}
        L.extend(STALE.line())
        w("| rival | corner | capacitor at x0.1 | K min | at GHz | gain dB |")
        w("|---|---|---|---|---|---|")
        for r, k in ks:
            n = k["nominal"]
            w(f"| {r}{marks[r]} | {k['corner']} | (nominal) | {fnum(n['k_min'])} | {fnum(n['f_kmin_ghz'])} | "
              f"{fnum(n['gain_db'])} |")
            for e in k["elements"]:
                w(f"| {r} | {k['corner']} | {e['element']} | {fnum(e['k_min'])} | {fnum(e['f_kmin_ghz'])} | "
                  f"{fnum(e['gain_db'])} |")
            low = lowest_k(k["elements"])
            if low:
                below = low["k_min"] < 1
                w(f"\n{r}: the lowest K with one capacitor at a tenth is {fnum(low['k_min'])} "
                  f"({low['element']}), {'below' if below else 'not below'} 1"
                  f"{'' if below else ' (nominal ' + fnum(n['k_min']) + ')'}.\n")
    # plots
    w("\n## Plots\n")
    for m in made:
        if a.img and (a.img / m).is_file():
            rel = Path(shutil.os.path.relpath(a.img / m, a.out.parent))
            w(f"![{m}]({rel.as_posix()})\n")
        else:
            w(f"- `build/rivals/img/{m}`\n")
    w(NOTES)
    text = docs.wrap("rivals" if a.form == "long" else "rivals-short", "ovflow/report/rivals.py",
                     "rivals", "\n".join(L))
    a.out.parent.mkdir(parents=True, exist_ok=True)
    common.write_atomic(a.out, text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
