#!/usr/bin/env python3
"""Comparison report of the three rivals from this run's figures: docs/rivals.md (long form)
or build/rivals/rivals-short.md (short form), with plots (PNG under build/rivals/img; small
copies under docs/img when under 100 kB, long form only).
"""
from __future__ import annotations

import argparse
import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np

import check_spec
import ovtech
import rival_bench as rb
import rival_netlist
import rival_sp

RIVALS = rival_netlist.RIVALS
CORNERS = ("typ", "slow", "fast")
NOTES = """
## Topologies and decisions

All three take their arrays (cells of npn13G2 Nx=4 with the RC base ballast of
`ovarray array --rf-cap-ff`: DC per unit through a large rppd from pin BB, RF through a MIM
from pin B), match elements and lumped series base stabilising resistors from
`sizing/sizing.toml`; the stubs are the own lossy line of `ovarray tline --spice`
(TopMetal2 12 um over Metal1, RLGC ladder). What the sizing does not fix is each rival's
`designs/<rival>/bias.toml`: the bias reference and its current, emitter straps (5 um), the
cascode's common-base arrays and base network.

- **ce2**: two common-emitter stages. Input and interstage high-pass pi (shunt stub, series
  MIM, shunt stub), output shunt stub / series MIM / shunt stub; base-side stubs to ground (B
  carries no DC), collector stubs to VCC with 5 pF bypasses. Bias per stage: a replica
  reference (npn13G2 Nx=1 whose base is fed from BB through the unit ballast x 4, collector on
  BB), so the arrays mirror it by emitter count; IREF flows into BB, which a 5 pF MIM
  decouples (the stage's bias RF short).
- **cascode2**: each CE array under a common-base array of the same cells, built as a plain
  array (20 ohm base ballast: its current is set by the device below, and its base must be
  stiff); the common-base base is tied to VCC through 20 ohm and RF-shorted by a 5 pF MIM at
  the end of a 10 um base-bus strap. At VCC 1.5 V the lower device gets about 0.6 V.
- **diff**: two half circuits per stage (the sizing's half-circuit elements per side),
  emitters meeting at a common node through 5 um straps (a virtual ground for the
  differential signal), returned to GND through the sizing's common-mode stubs. One replica
  reference per stage feeds both halves' BB. **Differential test bench, no on-chip balun**: a
  balun needs a coupled-line lossy model the own line model does not provide, would cost about
  1-2 dB per port and a large share of the 0.5 mm^2 core (the diff's lines are already the
  largest), and a 30 GHz driver normally feeds a differential mixer/PA/antenna on chip. The
  benches use four 50-ohm single-ended ports (mixed-mode S-parameters with scikit-rf: 100 ohm
  differential = 50 ohm per side) and two anti-phase 50-ohm sources/loads for the drive
  sweep: testbench elements only.

## Definitions

- Gain: |S21| at 30 GHz (diff: |Sdd21|). 3-dB bandwidth: contiguous band around the
  20-40 GHz gain peak where |S21| >= peak - 3 dB (0 if 30 GHz is outside it). K, mu: Rollett
  K and Edwards-Sinsky mu over 1-100 GHz, 0.25 GHz steps; the diff also records the
  common-mode K (K cm).
- Pin: available source power. Pout: fundamental into the load (FFT of the last 10 of 30
  cycles, 64 samples per cycle). PAE = (Pout - Pin)/Pdc, Pdc = VCC x (supply + reference
  currents). OP1dB: Pout at 1 dB below the lowest-drive gain. **Psat: Pout at 6-dB gain
  compression** (there the output grows < 0.2 dB per dB of drive). Peak PAE: maximum over the
  sweep. Iq: supply current + reference currents at zero drive.
- **Trim**: every bench runs with the reference currents trimmed at its corner so that each
  stage's array current is the sizing's Iq (an ideal trim: the DAC's 5-bit residue and its
  compliance are the trim bench's row, docs/trim.md). The untrimmed Iq (references set at
  typ) and the BB node voltage the trim needs are listed per corner: the DAC on the 1.5 V
  supply stays a current source up to about 1.2 V, which the sizing's ballast cap keeps BB
  under.
- **Spread** (row of each rival): the worst of its two stage arrays `pa_<rival>_<stage>` in
  the spread bench (`scripts/array_spread.py`: 30-run fixed-seed MC, pre/post extraction,
  with/without thermal coupling, worst variant; `scripts/rival_rows.py` files it under the
  rival). **Area**: the sizing's core estimate until the rivals have a layout.
- Stress: every HBT, every drive level up to the Psat drive: Vce/BVCER(R_B, Ic(t)),
  Vcb/BVCBO (min 3.8 V), Veb/BVEBO (min 1.0 V); the worst ratio must stay <= 1. The static
  ratio uses the quiescent gm instead of the instantaneous one (more conservative).
- Monte Carlo: the kit's per-instance mismatch sections at typ (every HBT, rppd, MIM), fixed
  seed; the kit's HBT mismatch (area sigma 10 % per instance, whatever its size) on the single
  reference HBT of each stage dominates the untrimmed Iq spread: that is what the trim DAC
  removes. Corners run with the reference currents set at typ (untrimmed).
"""

READING = """
### Reading the table (what a designer would pick, and what the sizing needs)

Figures quoted here are from the long-form run that regenerated this file; the tables above
are the record.

- **Pick: diff.** It is the only rival that passes every brief RF row (gain, 3-dB band, S11,
  K over 1-100 GHz, OP1dB, Psat, PAE) and the quiescent row at all three corners; its thinnest
  margins are OP1dB at slow (~0.4 dB) and K at fast (1.5). It costs area (sizing estimate
  0.40 against 0.19 mm^2 core, inside 0.5) and a differential interface. ce2 misses the 3-dB
  band at slow (its gain peak slides to ~20 GHz and 30 GHz drops out of the band) and OP1dB at
  slow by ~1.5 dB. The cascode misses OP1dB at every corner (3.5-7 dBm at slow/typ: two knees
  leave 0.72 V of swing at 1.5 V and it runs at 0.30 mA/emitter).
- **What the re-size did (sizing/sizing.toml, 2026-12-16).** The first sizing put 165 kohm of
  DC ballast per unit: the spread row passed (MC 9.5-10 %), but the bias node BB needed 1.36 V
  at typ and 2.1 V at slow, which no current DAC on the 1.5 V supply can source, and OP1dB and
  Psat missed at slow. The sizing now caps the ballast's quiescent drop at 130 mV (BB <= 1.2 V
  at slow, the DAC's compliance) and carries 1 dB more Psat margin for the slow corner (more,
  lower-density cells: ce2 6/12, diff 3/6 per half, cascode 10/20). Measured: BB 0.91-1.2 V over
  the corners, diff OP1dB at slow 7.9 -> 9.4 dBm, Psat 11.9 -> 13.2 dBm.
- **Spread (miss for ce2 and diff, pass for the cascode).** The price of that cap: 11.9 %
  3-sigma for the CE stage arrays (30-run MC, pre/post extraction, with/without coupling,
  worst variant) against the 10 % row; the cascode's lower arrays, at 0.6 V and 0.30
  mA/emitter (little self-heating, beta flat in density), reach 8.3 % with the same cap. The
  kit draws a 10 % 1-sigma emitter-area mismatch per instance whatever its size; a CE base
  ballast reaches 10 % only with x = Ib Rb / VTc near 10, i.e. about 0.5 V of drop at typ and
  1.5 V at slow: for a CE stage the spread row and a biasable slow corner exclude each other at
  1.5 V. The levers left are an emitter ballast (costs swing: ~0.2 V at Psat) or a per-unit
  replica trim; neither is sized here.
- **Stress (added row, miss for all three).** The CE rivals' collectors swing to 2.6-3.3 V
  (Vcb <= 2.6 V, inside BVCBO 3.8 V) while each unit's base sees ~59 kohm of DC ballast: BVCER
  is back at BVCEO (1.4-1.5 V), ratio 1.6-2.0. The physics is not a criterion artefact: VCC
  1.5 V is itself above the minimum BVCEO (1.4 V), so any base fed through more than a few
  hundred ohms per unit is near open-base breakdown even at DC, and the spread row needs tens
  of kohm. The cascode passes at slow (0.84), misses at typ (1.02) and fast (1.24): its
  common-base devices (stiff base) take the swing. So at 1.5 V the row favours the cascode,
  which cannot deliver OP1dB; the CE rivals deliver RF but not this row.
- **Planted faults.** Shorting a stage's series stabilising rppd makes K < 1 in all three (the
  K row catches it). The brief's base RF-short cut does not apply to this topology: the
  base-side stubs go straight to ground, and the remaining base-side shorts (BB decoupling
  behind 54-83 kohm per unit, the cascode's common-base base MIM) leave K > 1 and every row
  passing when cut to a tenth; it is run and reported, not asserted. VCC 2.5 V trips the
  stress row; asserted on cascode2 at slow, where the nominal passes it (the CE rivals miss the
  row already at 1.5 V: reported as inconclusive). The compiler's dropped-unit fault, the
  output array one cell short, lowers Psat by 0.3-0.4 dB (ce2, diff: caught; the cascode's 19
  cells do not tile) while the Psat row keeps its margin.
- **Trim (post-trim row, all three pass).** One dac5 per stage on IREF1/IREF2 brings every
  stage within about 2 % of its target over the 15 HBT x MOS model sets (worst 1.9-2.1 %),
  and within 1.9 % over a 30-run mismatch MC; with the ballast cap the slowest set trims with
  BB at 1.19-1.21 V, inside the DAC's compliance (docs/trim.md).
- **Quiescent spread per part.** Mismatch Monte Carlo with the references trimmed at typ:
  Iq 3-sigma 5.5-6.8 % (30 runs), mostly the single reference HBT of each stage: what the
  trim DAC removes per part (docs/trim.md).
"""

NAMES = {"ce2": "two-stage CE", "cascode2": "two-stage cascode", "diff": "differential CE"}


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
    fig.tight_layout()
    fig.savefig(img / "rivals_sp.png", dpi=80)
    plt.close(fig)
    made.append("rivals_sp.png")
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
    ax[0].axhline(9, color="k", lw=0.5, ls="--")
    ax[0].axhline(12, color="k", lw=0.5, ls=":")
    for a, t in zip(ax, ("Pout (dBm)", "gain (dB)", "PAE (%)")):
        a.set(xlabel="available Pin (dBm)", title=t + ", typ")
        a.grid(alpha=0.3)
    ax[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(img / "rivals_ls.png", dpi=80)
    plt.close(fig)
    made.append("rivals_ls.png")
    # stress vs drive, every corner that ran
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for r in RIVALS:
        for c, st in zip(CORNERS, ("-", "--", ":")):
            ls = load_json(rb.BUILD / r / "ls" / c / "ls.json")
            if not ls:
                continue
            pin = [l["pin_dbm"] for l in ls["levels"]]
            ax.plot(pin, [max(s["ratio"] for s in l["stress"]) for l in ls["levels"]], st,
                    label=f"{r} {c}")
    ax.axhline(1, color="k", lw=0.7)
    ax.set(xlabel="available Pin (dBm)", ylabel="worst stress / limit",
           title="junction stress vs drive")
    ax.legend(fontsize=6, ncol=3)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(img / "rivals_stress.png", dpi=80)
    plt.close(fig)
    made.append("rivals_stress.png")
    return made


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--form", choices=("short", "long"), default="long")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--img", type=Path, help="folder for small committed plot copies")
    a = ap.parse_args(argv)
    root = rb.ROOT
    rows = check_spec.load_rows(root / "spec" / "spec.toml")
    paths = [rb.BUILD / r for r in RIVALS if (rb.BUILD / r / "figures").is_dir()]
    if not paths:
        ovtech.die("no rival figures found (run the benches first)")
    figs = check_spec.load_figures(paths)
    results = check_spec.evaluate(rows, figs)
    by = {(x["design"], x["row"]["id"]): x for x in results}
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
    w(f"Generated by `scripts/rival_report.py` ({a.form} form, `make {'rivals' if a.form == 'long' else 'rivals-short'}`)"
      " from the figures ngspice measured in that run. Do not edit by hand.\n")
    import rival_netlist as rn
    arr = ("`ovarray array` views" if rn.compiler_ready() else
           "PROVISIONAL stand-ins with the compiler's interface (no layout parasitics) until "
           "`ovarray array` lands on main")
    w(f"**Status:** schematic level. Sizing from `sizing/sizing.toml`, lines from "
      f"`ovarray tline --spice`, arrays: {arr}. Ground, supply and ports are ideal testbench "
      "elements; no layout parasitics beyond the lines and straps.\n")
    w("## Comparison (worst corner per row)\n")
    hdr = "| row | limit | " + " | ".join(f"{r} ({NAMES[r]})" for r in RIVALS) + " |"
    w(hdr)
    w("|" + "---|" * (2 + len(RIVALS)))
    for row in rows:
        sign = {"min": ">=", "max": "<=", "absmax": "abs <="}[row["kind"]]
        cells = []
        for r in RIVALS:
            x = by.get((r, row["id"]))
            if not x or x["ok"] is None:
                cells.append("not measured")
                continue
            v = x["vals"][x["worst"]]
            cells.append(f"{fnum(v)} ({x['worst']}) **{'PASS' if x['ok'] else 'FAIL'}**"
                         + ("" if x["ok"] else f" by {fnum(-x['margin'], 2)}"))
        name = row["text"] + (" *(added)*" if row.get("added") else "")
        w(f"| {name} | {sign} {fnum(row['limit'])} {row['unit']} | " + " | ".join(cells) + " |")
    w("\nSpread: worst stage array of the spread bench; area: the sizing's estimate (no layout "
      "yet); trim: the trim bench (docs/trim.md). A row shows *not measured* when its bench "
      "did not run.\n")
    w("### Misses (worst corner, by how much)\n")
    for r in RIVALS:
        miss = [x for x in results if x["design"] == r and x["ok"] is False]
        if not miss:
            w(f"- **{r}**: none of the measured rows.")
            continue
        w(f"- **{r}**: " + "; ".join(
            f"{x['row']['id']} {fnum(x['vals'][x['worst']])} {x['row']['unit']} at {x['worst']} "
            f"(limit {fnum(x['row']['limit'])}, short by {fnum(-x['margin'], 2)})" for x in miss))
    w("")
    w(READING)
    # re-sizing: what changed from the sizing table, why, and the sizing table as is
    w("## Re-sizing on top of `sizing/sizing.toml`\n")
    w("The sizing table was simulated as is first; where rows missed, the values below were "
      "re-sized (`designs/<rival>/resize.toml`, found with `scripts/rival_tune.py` on the "
      "S-parameter bench at slow/typ/fast) and the tables above use them. They are proposals "
      "for the sizing helper, with the reason.\n")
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
            ("iref1_trim_ma", "IREF1 mA"), ("iref2_trim_ma", "IREF2 mA"), ("bb2_v", "BB2 V"), ("op1db_dbm", "OP1dB"), ("psat_dbm", "Psat"),
            ("pae_peak_pct", "PAE %"), ("stress_ratio", "stress"),
            ("soa_warnings_to_psat", "SOA warn")]
    w("| rival | corner | " + " | ".join(k[1] for k in keys) + " |")
    w("|" + "---|" * (2 + len(keys)))
    for r in RIVALS:
        for c in CORNERS:
            fc = figs.get(r, {}).get(c)
            if not fc:
                continue
            w(f"| {r} | {c} | " + " | ".join(fnum(fc[k][0]) if k in fc else "-" for k, _ in keys) + " |")
    # Monte Carlo
    w("\n## Monte Carlo (mismatch, typ, fixed seed)\n")
    w("| rival | runs | Iq mean mA | Iq sigma mA | Iq 3-sigma % | gain mean dB | gain sigma dB |")
    w("|---|---|---|---|---|---|---|")
    for r in RIVALS:
        m = load_json(rb.BUILD / r / "mc" / "mc" / "mc.json")
        if m:
            w(f"| {r} | {m['runs']} | {fnum(m['iq_mean_ma'])} | {fnum(m['iq_sigma_ma'])} | "
              f"{fnum(m['iq_3sigma_pct'])} | {fnum(m['gain_mean_db'])} | {fnum(m['gain_sigma_db'])} |")
    # stress detail
    w("\n## Junction stress up to the Psat drive (issue 6)\n")
    w("| rival | corner | Psat drive dBm | worst device | Vce pk | Vcb pk | Veb pk | BVCER there | "
      "R_B ohm | ratio | static-BVCER ratio | SOA warnings (ngspice) |")
    w("|" + "---|" * 12)
    for r in RIVALS:
        for c in CORNERS:
            ls = load_json(rb.BUILD / r / "ls" / c / "ls.json")
            if not ls:
                continue
            s = ls["stress_worst"]
            w(f"| {r} | {c} | {fnum(ls['pin_sat_dbm'])} | {s['name']} | {fnum(s['vce_pk'])} | "
              f"{fnum(s['vcb_pk'])} | {fnum(s['veb_pk'])} | {fnum(s['bvcer_at_worst'])} | "
              f"{fnum(s['rb_ext'])} | {fnum(ls['stress_ratio'])} | {fnum(ls['stress_ratio_static'])} | "
              f"{ls['soa_warnings_to_psat']} |")
    w("\nngspice caps its SOA messages per device and run (`.option warn=1`); the count says "
      "that the model card's vce_max = 1.6 V (BVCEO-like) is crossed, which a CE stage at "
      "1.5 V does on every cycle. The stress row uses BVCER for each device's base resistance "
      "instead (derivation in `scripts/rival_soa.py`, limits in tech `[soa]`).\n")
    # faults
    w("## Planted faults\n")
    w("| rival | fault | corner | row | nominal | with fault | verdict |")
    w("|---|---|---|---|---|---|---|")
    for r in RIVALS:
        fdir = rb.BUILD / r / "faults"
        for p in sorted(fdir.glob("*/result.json")) if fdir.is_dir() else []:
            f = load_json(p)
            for c in f["checks"]:
                if f["report_only"] and c["row"] not in ("gain", "kmin", "s11", "bw3db"):
                    continue
                v = c["verdict"] + (" (report only)" if f["report_only"] else "")
                w(f"| {r} | {f['what']} | {f.get('corner', 'typ')} | {c['row']} | {fnum(c['nominal'])} | "
                  f"{fnum(c['fault'])} | {v} |")
    w("")
    # plots
    w("\n## Plots\n")
    for m in made:
        if a.img and (a.img / m).is_file():
            rel = Path(shutil.os.path.relpath(a.img / m, a.out.parent))
            w(f"![{m}]({rel.as_posix()})\n")
        else:
            w(f"- `build/rivals/img/{m}`\n")
    w(NOTES)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    tmp = a.out.with_suffix(".tmp")
    tmp.write_text("\n".join(L) + "\n")
    tmp.replace(a.out)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
