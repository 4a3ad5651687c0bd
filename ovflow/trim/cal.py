#!/usr/bin/env python3
"""Trim calibration: for every model-corner combination and every stage with a target
quiescent current, sweep the 5-bit DAC code in ngspice, pick the code that brings the stage
current closest to its target, re-simulate all stages at their chosen codes and report the
pre-trim (reset code) and post-trim errors. Writes trim_err_pct (worst post-trim error) per
combination through ovflow.common.write_figures.

The bench takes a rival's netlist as the rival benches render it (ovflow/rivals/netlist.py
write_netlist; nothing is copied or edited). A config (benches/trim/<rival>.toml) names the
rival and, per stage, the IREF pin its DAC drives, the sizing stage whose Iq is the target and
the DAC master-resistor length. The script adds one dac5 per stage, driving the stage's IREF
pin (node iref_<stage>), and the bit sources; the stage current is the sum of the collector
currents of the stage's lower arrays (as ovflow/rivals/dc.py measures it).

  python -m ovflow.trim.cal --config benches/trim/ce2.toml --form short|long [--fault msb-low]
  python -m ovflow.trim.cal --config ... --mc N     (fixed-seed mismatch Monte Carlo at typ)
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import threading
import time
import tomllib
from pathlib import Path

from ovflow import common
from ovflow.common import OvError

NBITS = 5
NCODES = 1 << NBITS
RESET_CODE = NCODES // 2          # rtl/trim_reg.v resets to mid-code
# A code sweep stops at the first code (past the reset code) where every stage runs above
# CAP_SWEEP x its target: at the fast combinations the top codes drive the stages to ~1.7x
# their current, which no trim needs. Should an operating point fail, the codes from there on
# are dropped, which is accepted only above CAP x target (no code there can be the pick: the
# codes are at most 6.25 % apart).
CAP = 1.2
CAP_SWEEP = 1.6


def load_config(path: Path) -> dict:
    """A rival's trim config (benches/trim/<rival>.toml): the rival, and per stage the IREF pin
    its DAC drives, the sizing stage whose Iq is the target and the DAC master length."""
    if not path.is_file():
        raise OvError(f"trim config {path} not found")
    with open(path, "rb") as f:
        cfg = tomllib.load(f)
    for key in ("design", "rival", "vcc", "stage"):
        if key not in cfg:
            raise OvError(f"{path}: missing '{key}'")
    names = set()
    for s in cfg["stage"]:
        for key in ("name", "pin", "sizing_stage", "dac_rl_um"):
            if key not in s:
                raise OvError(f"{path}: stage without '{key}'")
        if not re.fullmatch(r"[a-z][a-z0-9]*", s["name"]) or s["name"] in names:
            raise OvError(f"{path}: bad or repeated stage name '{s['name']}'")
        if not re.fullmatch(r"IREF\d", s["pin"]):
            raise OvError(f"{path}: stage {s['name']}: pin must be IREF<k>, got '{s['pin']}'")
        if s["dac_rl_um"] <= 0:
            raise OvError(f"{path}: stage {s['name']}: dac_rl_um must be > 0")
        names.add(s["name"])
    return cfg


def prepare_bench(cfg: dict, out_dir: Path) -> dict:
    """Render the rival's netlist (ovflow.rivals.netlist.write_netlist, the sizing as the
    rival benches use it) into out_dir/netlist and fill in per stage: the target (the sizing's
    stage Iq; the differential rival's two halves share one reference, so twice the half
    circuit's), and the meter (sum of the collector currents of the stage's lower arrays, as
    ovflow/rivals/dc.py measures the stage current). Sets cfg['includes'], cfg['dut']."""
    from ovflow.rivals import bench as rb
    from ovflow.rivals import dc as rival_dc
    from ovflow.rivals import netlist as rn
    rival = cfg["rival"]
    if rival not in rn.RIVALS:
        raise OvError(f"unknown rival '{rival}' (known: {', '.join(rn.RIVALS)})")
    tech = common.load_tech()
    net_dir = out_dir / "netlist"
    block = rn.write_netlist(rival, net_dir)
    siz, _ = rn.load_sizing(rival)
    with open(rn.SIZING, "rb") as f:
        order = [st["name"] for st in tomllib.load(f)["rival"][rival]["stage"]]
    halves = 2 if rb.is_diff(rival) else 1
    devs = rb.hbts(rival, net_dir, tech)
    pins = rb.PINS[rival]
    nets = {p: ("0" if p == "GND" else p.lower()) for p in pins}
    for s in cfg["stage"]:
        if s["pin"] not in pins:
            raise OvError(f"{rival} has no pin {s['pin']}")
        if s["sizing_stage"] not in order:
            raise OvError(f"{rival}: no sizing stage '{s['sizing_stage']}' (have {order})")
        k = order.index(s["sizing_stage"]) + 1
        if s["pin"] != f"IREF{k}":
            raise OvError(f"{rival}: stage {s['sizing_stage']} is biased through IREF{k}, "
                          f"not {s['pin']}")
        s["target_ma"] = siz["par"][f"iq_{s['sizing_stage']}_ma"] * halves
        meter = [h["name"] for h in devs if rival_dc.stage_of(h["name"]) == k]
        if not meter:
            raise OvError(f"{rival}: no lower-array devices found for stage {k}")
        s["meter_devs"] = meter
        s["meter_expr"] = " + ".join(f"@q.{n}.qnpn13g2[ic]" for n in meter)
        s["meter_vecs"] = [f"@q.{n}.qnpn13g2[ic]" for n in meter]
        nets[s["pin"]] = f"iref_{s['name']}"
    cfg["includes"] = [str((common.ROOT / "designs" / "dac5" / "dac5.spice").resolve()),
                       str((net_dir / "parts.sp").resolve()), str(block.resolve())]
    cfg["dut"] = "\n".join([f"VCC vcc 0 {cfg['vcc']}", rival_dc.loads(rival),
                             f"XDUT {' '.join(nets[p] for p in pins)} {rival}"])
    return cfg


def combos(tech: dict, form: str) -> list[dict]:
    """Model sets to calibrate at. short: the tech corners as they stand (typ and the two
    extremes). long: every tech corner's hbt/res/cap set at every corner temperature x every
    cornerMOSlv section (3 x 3 x 5 = 45). The hot hbt_typ/hbt_bcs sets were dropped in an earlier design,
    whose high-impedance bias node kept their operating points from converging; the
    low-impedance reference holds the node now, and they are back."""
    m = tech["models"]
    corners = tech["corners"]
    out = []
    if form == "short":
        for cname in ("typ", "slow", "fast"):
            c = corners[cname]
            out.append(dict(name=cname, hbt=c["hbt"], mos=c["mos"], res=c["res"], cap=c["cap"],
                            temp_c=c["temp_c"]))
    else:
        temps = sorted({corners[c]["temp_c"] for c in corners})
        for cname in corners:
            c = corners[cname]
            for t in temps:
                for mos in tech["mos_lv_corners"]["sections"]:
                    out.append(dict(name=f"{c['hbt']}-{mos}-T{t}", hbt=c["hbt"], mos=mos,
                                    res=c["res"], cap=c["cap"], temp_c=t))
    for c in out:
        c["libs"] = "\n".join([f".lib {m['hbt_lib']} {c['hbt']}", f".lib {m['mos_lib']} {c['mos']}",
                               f".lib {m['res_lib']} {c['res']}", f".lib {m['cap_lib']} {c['cap']}",
                               f".temp {c['temp_c']}"])
    return out


def mc_corner(runs: int) -> str:
    """The corner name of the trim Monte Carlo's figure over `runs` draws (at typ)."""
    return f"mc{runs}_typ"


def figure_corners(tech: dict, form: str) -> list[str]:
    """Every corner the trim bench of a form writes a figure at: its model sets (combos) and its
    Monte Carlo (tech [mc] runs_short / runs_long). The post-trim error row must show each."""
    return [c["name"] for c in combos(tech, form)] + [mc_corner(int(tech["mc"][f"runs_{form}"]))]


def dac_corners(rivals) -> list[str]:
    """The dac5 block's corners (rl<length>, ovflow/trim/layout.py): every master length the
    rivals' trim configs (benches/trim/<rival>.toml) give a stage's DAC, numerically sorted."""
    from ovflow.trim import layout as trim_layout
    lengths = set()
    for r in rivals:
        cfg = common.load_toml(common.ROOT / "benches" / "trim" / f"{r}.toml")
        lengths |= {float(st["dac_rl_um"]) for st in cfg["stage"]}
    return [trim_layout.corner(l) for l in sorted(lengths)]


def bits(code: int) -> list[int]:
    return [(code >> i) & 1 for i in range(NBITS)]


def bit_table(i: int, vcc: float) -> str:
    """PWL pairs of bit i over the code voltage: the bit value of code k from k-0.4 to k+0.4,
    so an integer code voltage gives exactly the digital code."""
    pts = []
    for k in range(NCODES):
        b = ((k >> i) & 1) * vcc
        pts += [f"{k - 0.4:g},{b:g}", f"{k + 0.4:g},{b:g}"]
    return ", ".join(pts)


def deck_text(cfg: dict, libs: str, codes: dict | None, fault: str | None,
              mc_draws: list[int] | None = None, seed: int = 0) -> str:
    """One deck. codes None: the code sweep, all stages at the same code, one op per code
    from 0 up to where every stage is above CAP_SWEEP x target (at least to the reset code);
    it echoes 'ROW <code> <stage> <current A>' and 'VROW <code> <stage> <IREF node V>'.
    codes {stage: code}: one op with every stage at its code, tag 0; a list of such dicts: one op
    per set in turn, tag = its index (the stages at unequal codes, as the register loads them).
    With mc_draws (global draw indices), the sweep repeats per mismatch sample (tags '<run>:<code>').
    The code reaches the DAC bits through testbench sources: node code_<stage> carries the
    code as a voltage (VCODE + the stage's offset VCO_<stage>) and B sources decode its bits."""
    vcc = cfg["vcc"]
    code_sets = codes if isinstance(codes, list) else None
    if code_sets is not None:
        codes = code_sets[0]
    lines = [f"* trim bench for {cfg['design']} (generated by ovflow/trim/cal.py)", libs]
    lines += [f".include {inc}" for inc in cfg["includes"]]
    lines += [f"VCC_DAC vcc_dac 0 {vcc}", cfg["dut"].strip(), "VCODE code 0 0"]
    for s in cfg["stage"]:
        n = s["name"]
        pins = " ".join(f"b_{n}_{i}" for i in range(NBITS))
        lines.append(f"XDAC_{n} vcc_dac 0 iref_{n} {pins} dac5 rl={s['dac_rl_um']}")
        off = codes[n] if codes is not None else 0
        lines.append(f"VCO_{n} code_{n} code {off}")
        for i in range(NBITS):
            if fault == "msb-low" and i == NBITS - 1:
                expr = "0"   # planted fault: the DAC's MSB input is tied low
            else:
                expr = f"pwl(v(code_{n}), {bit_table(i, vcc)})"
            lines.append(f"BB_{n}_{i} b_{n}_{i} 0 V={expr}")
    ctl = [".control", "set num_threads=1"]
    mc_runs = len(mc_draws or [])
    for r in (range(mc_runs) if mc_runs else [None]):
        if mc_runs:
            # draw i is the first draw after setseed(seed + i), whichever deck runs it and
            # however the draws are split over jobs
            ctl += [f"setseed {seed + mc_draws[r]}", "mc_source"]
        if codes is None:  # (again after mc_source, which drops the saves)
            ctl.append("save " + " ".join(v for s in cfg["stage"] for v in s["meter_vecs"])
                       + " " + " ".join(f"v(iref_{s['name']})" for s in cfg["stage"]))
        pre = f"{r}:" if mc_runs else ""
        if codes is None:
            # One op per code, up to the first code where every stage is above CAP_SWEEP x
            # target: at the fast combinations the top codes drive the stages to ~2x their
            # current, which no trim needs. (A dc sweep over the code would be faster where it
            # converges, but its points stall in gmin stepping and fail at the hot corners,
            # while the operating point of each code on its own converges; the loop state is
            # kept in shell variables since vectors live in the plot of the last analysis.)
            ctl += ["set kk = 0", f"while $kk < {NCODES}", "alter VCODE $kk",
                    f'echo "OP {pre}$kk"', "op",
                    "let above = 1"]
            for s in cfg["stage"]:
                n, lim = s["name"], CAP_SWEEP * s["target_ma"] * 1e-3
                ctl += [f"let i_{n} = {s['meter_expr']}",
                        f'echo "ROW {pre}$kk {n} $&i_{n}"', f'echo "VROW {pre}$kk {n} $&v(iref_{n})"',
                        f"if i_{n} < {lim:.6g}", "let above = 0", "end"]
            ctl += ["let nk = $kk + 1", f"if nk > {RESET_CODE}", "if above > 0", "break", "end",
                    "end", 'set kk = "$&nk"', "end"]
        else:
            for j, cs in enumerate(code_sets or [codes]):
                if j:
                    ctl += [f"alter VCO_{s['name']} {cs[s['name']]}" for s in cfg["stage"]]
                # (the DACs' supply current, both stages: key '_idac')
                ctl += [f'echo "OP {pre}{j}"', "op", "let idac = -i(vcc_dac)",
                        f'echo "ROW {pre}{j} _idac $&idac"']
                for s in cfg["stage"]:
                    ctl.append(f"let i_{s['name']} = {s['meter_expr']}")
                for s in cfg["stage"]:
                    n = s["name"]
                    ctl += [f'echo "ROW {pre}{j} {n} $&i_{n}"', f'echo "VROW {pre}{j} {n} $&v(iref_{n})"']
    # quit: without it the batch run ends with an extra op of the deck as it stands
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


ROW = re.compile(r"^(V?)ROW (\S+) (\S+) (\S+)\s*$")


def run_ngspice(tech: dict, deck: Path) -> str:
    """common.run_ngspice, except that an analysis error is not fatal here: run_deck drops the
    rows of an operating point that failed and curve_of judges what is left (every code needed
    must be there). A non-zero exit, any other error line, a missing library, a fatal message
    or no rows at all still fail."""
    out = common.run_ngspice(deck, benign=(
        "operating point could not", "transient op failed", "timestep too small"))
    if "fatal" in out.lower():
        raise OvError(f"ngspice failed on {deck} (see {deck.with_suffix('.log')})")
    return out


_PREPARED: set = set()
_PREP_LOCK = threading.Lock()


def run_deck(tech: dict, run_dir: Path, name: str, text: str) -> dict:
    # .spiceinit is copied once per folder: a copy while another thread's ngspice reads it
    # leaves that run without the kit's model path
    with _PREP_LOCK:
        if run_dir not in _PREPARED:
            common.prepare_rundir(tech, run_dir)
            _PREPARED.add(run_dir)
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    out = run_ngspice(tech, deck)
    rows: dict = {}
    failed, tag = set(), None
    for line in out.splitlines():
        if line.startswith("OP "):          # echoed before every op: which code runs
            tag = line.split()[1]
        low = line.lower()
        if "operating point could not" in low or "simulation(s) aborted" in low:
            failed.add(tag)                 # its device values are not a solution
        m = ROW.match(line.strip())
        if m:
            # ROW: stage current (A); VROW: the stage's IREF (BB) node voltage, key 'v_<stage>'
            key = ("v_" if m.group(1) else "") + m.group(3)
            rows.setdefault(m.group(2), {})[key] = float(m.group(4))
    for t in failed:
        rows.pop(t, None)
    if not rows:
        raise OvError(f"no ROW lines in {deck.with_suffix('.log')}")
    return rows


def curve_of(rows: dict, n: str, target: float, where: str, prefix: str = "") -> list:
    """Stage n's current over the 32 codes from a sweep's rows. Every code must be there and
    finite up to the last one simulated; the sweep may stop early only where the stage is
    above CAP x target (the codes above are None). A point ngspice could not solve below that
    is an error, not a gap to interpolate."""
    import math
    curve = []
    for c in range(NCODES):
        v = rows.get(f"{prefix}{c}", {}).get(n)
        if v is None or not math.isfinite(v):
            break
        curve.append(v)
    if len(curve) < NCODES and (len(curve) <= RESET_CODE or curve[-1] < CAP * target):
        raise OvError(f"{where}: no operating point for stage {n} at code {len(curve)} "
                      f"({len(curve) and curve[-1] / target:.2f} x target at the code below)")
    return curve + [None] * (NCODES - len(curve))


def pick(curve: list, target: float) -> int:
    """The code whose current is closest to target (exhaustive over the codes simulated, as
    the production test would do with the measured supply current)."""
    return min((c for c in range(NCODES) if curve[c] is not None),
               key=lambda c: abs(curve[c] - target))


def top_code(curve: list) -> int:
    """The highest code the sweep simulated (codes above CAP_SWEEP x target are left out)."""
    return max(c for c in range(NCODES) if curve[c] is not None)


def worst_post_err(r: dict) -> float:
    """A combination's post-trim error of largest magnitude over its stages, with its sign."""
    return max((d["post_err_pct"] for d in r["stages"].values()), key=abs)


def err_pct(i: float, target: float) -> float:
    return 100.0 * (i - target) / target


def calibrate_combo(tech: dict, cfg: dict, combo: dict, run_dir: Path, fault: str | None) -> dict:
    """Sweep the code, pick it, re-simulate at the picked codes. A planted fault sits in the
    register's output after the calibration: the codes are picked on the sound circuit and then
    applied through the fault (the MSB stuck low turns code k into k mod 16), so it shows at
    every combination whose code needs the MSB and nowhere else."""
    stages = cfg["stage"]
    rows = run_deck(tech, run_dir, f"sweep_{combo['name']}",
                    deck_text(cfg, combo["libs"], None, None))
    res = dict(combo=combo["name"], libs=combo["libs"], stages={})
    codes = {}
    for s in stages:
        n, tgt = s["name"], s["target_ma"] * 1e-3
        curve = curve_of(rows, n, tgt, f"sweep {combo['name']}")
        codes[n] = pick(curve, tgt)
        # headroom: the most the DAC can give (code 31) against the target, at the node
        # voltage it drives there (compliance)
        top = top_code(curve)
        res["stages"][n] = dict(target_ma=s["target_ma"], needs_msb=codes[n] >= NCODES // 2,
                                curve_ma=[None if x is None else x * 1e3 for x in curve],
                                code=codes[n], pre_err_pct=err_pct(curve[RESET_CODE], tgt),
                                top_code=top, top_ratio=curve[top] / tgt,
                                bb_top_v=rows[str(top)][f"v_{n}"])
    # Post-trim: all stages at their chosen codes at once (also checks they do not interact).
    # With a planted fault the sound circuit's post-trim point is simulated too: the fault is
    # judged against it, at the same corner and codes.
    for pre, flt in (("sound_", None), ("", fault)) if fault else (("", None),):
        rows = run_deck(tech, run_dir, f"post_{pre}{combo['name']}",
                        deck_text(cfg, combo["libs"], codes, flt))
        for s in stages:
            n, tgt = s["name"], s["target_ma"] * 1e-3
            i = rows.get("0", {}).get(n)
            if i is None or i != i:
                raise OvError(f"post-trim op at {combo['name']} did not converge ({run_dir})")
            res["stages"][n].update({f"{pre}post_ma": i * 1e3, f"{pre}post_err_pct": err_pct(i, tgt)})
            if not pre:
                res["stages"][n]["bb_v"] = rows["0"][f"v_{n}"]
    res["dac_supply_ma"] = rows["0"]["_idac"] * 1e3
    return res


def print_table(results: list[dict], stages: list[dict], limit: float, out=sys.stdout) -> None:
    hdr = f"{'combination':<26}" + "".join(
        f" | {s['name'] + ' code':>8} {'pre %':>7} {'post %':>7} {'I mA':>7} {'BB V':>6}"
        f" {'Itop/tgt':>11}" for s in stages)
    print(hdr, file=out)
    print("-" * len(hdr), file=out)
    for r in results:
        line = f"{r['combo']:<26}"
        for s in stages:
            d = r["stages"][s["name"]]
            line += (f" | {d['code']:>8d} {d['pre_err_pct']:>+7.2f} {d['post_err_pct']:>+7.2f}"
                     f" {d['post_ma']:>7.3f} {d['bb_v']:>6.3f}"
                     f" {d['top_ratio']:>6.3f}@{d['top_code']:<2d} ")
        print(line, file=out)
    worst_pre = max(results, key=lambda r: max(abs(d["pre_err_pct"]) for d in r["stages"].values()))
    worst = max(results, key=lambda r: max(abs(d["post_err_pct"]) for d in r["stages"].values()))
    wpre = max(abs(d["pre_err_pct"]) for d in worst_pre["stages"].values())
    wpost = max(abs(d["post_err_pct"]) for d in worst["stages"].values())
    print(f"worst pre-trim error  {wpre:6.2f} % ({worst_pre['combo']})", file=out)
    ids = [(r["dac_supply_ma"], r["combo"]) for r in results]
    print(f"DAC supply current (all stages, post-trim): {min(ids)[0]:.3f} mA ({min(ids)[1]}) .. "
          f"{max(ids)[0]:.3f} mA ({max(ids)[1]})", file=out)
    # compliance: where the sweep reached the top code, how far above the target it gets
    top = [(d["top_ratio"], r["combo"], n, d["bb_top_v"]) for r in results
           for n, d in r["stages"].items() if d["top_code"] == NCODES - 1]
    if top:
        t = min(top)
        print(f"least headroom: code {NCODES - 1} gives {t[0]:.3f} x target ({t[2]} at {t[1]}, "
              f"IREF node {t[3]:.3f} V)", file=out)
    print(f"worst post-trim error {wpost:6.2f} % ({worst['combo']}), limit +-{limit:g} %: "
          f"{'PASS' if wpost <= limit else 'FAIL'}", file=out)


def frac_code(curve: list[float], target: float) -> float:
    """The (fractional) code at which the stage would meet its target: interpolated between
    the two codes around it, extrapolated along the end step when outside the range (the
    curve is monotonic, checked; codes not simulated (None, above CAP) are left out)."""
    curve = [x for x in curve if x is not None]
    if any(b <= a for a, b in zip(curve, curve[1:])):
        raise OvError("stage current not monotonic in the code")
    if target <= curve[0]:
        return (target - curve[0]) / (curve[1] - curve[0])
    if target >= curve[-1]:
        return len(curve) - 1 + (target - curve[-1]) / (curve[-1] - curve[-2])
    k = next(i for i in range(len(curve) - 1) if curve[i + 1] >= target)
    return k + (target - curve[k]) / (curve[k + 1] - curve[k])


def centring(results: list[dict], stages: list[dict], out=sys.stdout) -> None:
    """docs/trim.md 2: the master length that puts the slowest and fastest combination's codes
    symmetric in the range, (K0 + c_slow)(K0 + c_fast) = (K0 + 31) K0, with K0 = RESET_CODE
    fixed units. The DAC current is about inversely proportional to the master length, so the
    codes (in units) scale with it. Advice printed with the long form, not applied."""
    k0 = RESET_CODE
    for s in stages:
        n = s["name"]
        fc = [frac_code(r["stages"][n]["curve_ma"], r["stages"][n]["target_ma"]) for r in results]
        lo, hi = min(fc), max(fc)
        f = ((k0 + NCODES - 1) * k0 / ((k0 + lo) * (k0 + hi))) ** 0.5
        print(f"centring {n}: fractional codes {lo:.1f} .. {hi:.1f} at dac_rl_um = "
              f"{s['dac_rl_um']:g}; symmetric at about {s['dac_rl_um'] * f:.1f} um "
              f"(headroom {100 * ((k0 + lo) / k0 - 1):+.0f} % above the fastest, "
              f"{100 * ((k0 + NCODES - 1) / (k0 + hi) - 1):+.0f} % beyond the slowest)", file=out)


def spec_limit(row_id: str = "trim") -> float:
    with open(common.ROOT / "spec" / "spec.toml", "rb") as f:
        return next(r["limit"] for r in tomllib.load(f)["row"] if r["id"] == row_id)


def run_corners(tech, cfg, form, fault, out_dir: Path, fig_dir: Path, jobs: int) -> list[dict]:
    cs = combos(tech, form)
    tag = f"{form}" + (f"_fault_{fault}" if fault else "")
    run_dir = out_dir / "sim" / tag
    t0, done, lock = time.time(), [0], threading.Lock()

    def one(c):
        r = calibrate_combo(tech, cfg, c, run_dir, fault)
        worst = worst_post_err(r)
        with lock:
            done[0] += 1
            print(f"  {cfg['design']} trim {tag} [{done[0]}/{len(cs)}] {c['name']}: worst post-trim "
                  f"{worst:+.2f} % ({time.time() - t0:.0f} s)", flush=True)
        return r
    results = common.thread_map(one, cs, jobs)
    limit = spec_limit()
    table = out_dir / f"codes_{tag}.txt"
    with open(table.with_suffix(".tmp"), "w") as f:
        print_table(results, cfg["stage"], limit, out=f)
    table.with_suffix(".tmp").replace(table)
    print_table(results, cfg["stage"], limit)
    if form == "long":
        centring(results, cfg["stage"])
        with open(table, "a") as f:
            centring(results, cfg["stage"], out=f)
    js = out_dir / f"codes_{tag}.json"
    js.with_suffix(".jtmp").write_text(json.dumps(results, indent=1))
    js.with_suffix(".jtmp").replace(js)
    if fault == "msb-low":
        # the corners where the fault must show: a stage's calibrated code needs the MSB
        need = [r["combo"] for r in results if any(d["needs_msb"] for d in r["stages"].values())]
        for r in results:
            names = [n for n, d in r["stages"].items() if d["needs_msb"]]
            print(f"  {r['combo']}: " + (f"the code of {', '.join(names)} needs the MSB"
                                        if names else "no calibrated code needs the MSB: the fault cannot show"))
        p = out_dir / f"needs_msb_{tag}.txt"
        p.with_suffix(".tmp").write_text(",".join(need) + "\n")
        p.with_suffix(".tmp").replace(p)
    for r in results:
        worst = worst_post_err(r)
        common.write_figures(fig_dir / f"trim_{r['combo']}.json", cfg["design"], r["combo"],
                             "trim", {"trim_err_pct": worst},
                             f"ovflow/trim/cal.py {tag}: {table}")
        if fault:   # the sound circuit at the same codes: the fault's nominal
            sound = max((d["sound_post_err_pct"] for d in r["stages"].values()), key=abs)
            common.write_figures(fig_dir / "nominal" / f"trim_{r['combo']}.json", cfg["design"], r["combo"],
                                 "trim", {"trim_err_pct": sound},
                                 f"ovflow/trim/cal.py {tag}, the sound circuit at the same codes: {table}")
    return results


def run_mc(tech, cfg, runs: int, out_dir: Path, fig_dir: Path, jobs: int) -> dict:
    """Mismatch MC at typ (tech [mc] sections, fixed seed): per sample, the full code sweep;
    the trim is re-done per sample, as on every chip."""
    stages = cfg["stage"]
    libs = common.corner_libs(tech, "typ", mc=True)
    seed = tech["mc"]["seed"]
    # The runs split over jobs decks; each draw seeds itself (deck_text), so draw i is the same
    # whatever the split.
    chunks = [list(range(j, runs, jobs)) for j in range(jobs) if j < runs]
    run_dir = out_dir / "sim" / f"mc{runs}"
    t0, done, lock = time.time(), [0, 0], threading.Lock()

    def one(j_chunk):
        j, chunk = j_chunk
        rows = run_deck(tech, run_dir, f"mc{runs}_{j}",
                        deck_text(cfg, libs, None, None, mc_draws=chunk, seed=seed))
        # the samples of a deck run in one ngspice control loop, read when it ends
        with lock:
            done[0] += 1
            done[1] += len(chunk)
            print(f"  {cfg['design']} trim mc{runs} [{done[1]}/{runs}] samples (deck {done[0]}/"
                  f"{len(chunks)}, {len(chunk)} samples) ({time.time() - t0:.0f} s)", flush=True)
        return rows
    parts = common.thread_map(one, list(enumerate(chunks)), jobs)
    by_draw = {}
    for j, rows in enumerate(parts):
        for r, i in enumerate(chunks[j]):
            by_draw[i] = {s["name"]: curve_of(rows, s["name"], s["target_ma"] * 1e-3,
                                              f"mc draw {i} (deck {j} run {r})", f"{r}:")
                          for s in stages}
    samples = [by_draw[i] for i in range(runs)]
    res, lines, worst_post = mc_summary(samples, stages, runs, seed)
    text = "\n".join(lines)
    print(text)
    rep = out_dir / f"mc{runs}.txt"
    rep.with_suffix(".tmp").write_text(text + "\n")
    rep.with_suffix(".tmp").replace(rep)
    common.write_figures(fig_dir / f"trim_mc{runs}.json", cfg["design"], mc_corner(runs), "trim",
                         {"trim_err_pct": worst_post}, f"ovflow/trim/cal.py --mc {runs}: {rep}")
    return res


def mc_summary(samples: list[dict], stages: list[dict], runs: int, seed: int):
    """The Monte Carlo's record, report lines and worst post-trim error (magnitude, %) from each
    draw's code sweep of every stage (samples[i][stage name] = curve)."""
    import numpy as np
    res = dict(runs=runs, seed=seed, stages={})
    lines = [f"mismatch MC at typ, {runs} runs, draw i seeded with {seed} + i"]
    worst_post = 0.0
    for s in stages:
        n, tgt = s["name"], s["target_ma"] * 1e-3
        pre = np.array([err_pct(sm[n][RESET_CODE], tgt) for sm in samples])
        codes = [pick(sm[n], tgt) for sm in samples]
        post = np.array([err_pct(sm[n][c], tgt) for sm, c in zip(samples, codes)])
        # DNL of the DAC+mirror per sample: steps in units of the nominal mean step
        # (over the codes simulated: a sweep may end above CAP x target)
        steps = np.concatenate([np.diff([x for x in sm[n] if x is not None]) for sm in samples])
        mean_step = steps.mean()
        dnl = (steps / mean_step - 1.0)
        mono = bool((steps > 0).all())
        res["stages"][n] = dict(pre_mean=float(pre.mean()), pre_sigma=float(pre.std(ddof=1)),
                                post_worst=float(np.abs(post).max()), post_sigma=float(post.std(ddof=1)),
                                codes=codes, dnl_worst_lsb=float(np.abs(dnl).max()), monotonic=mono)
        worst_post = max(worst_post, float(np.abs(post).max()))
        lines.append(f"{n}: pre-trim error mean {pre.mean():+.2f} % sigma {pre.std(ddof=1):.2f} %"
                     f" (3 sigma {3 * pre.std(ddof=1):.2f} %); codes {min(codes)}..{max(codes)};"
                     f" post-trim worst {np.abs(post).max():.2f} % sigma {post.std(ddof=1):.2f} %;"
                     f" worst DNL {np.abs(dnl).max():.2f} LSB, monotonic {mono}")
    lines.append(f"worst post-trim error over {runs} samples: {worst_post:.2f} %")
    return res, lines, worst_post


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", type=Path, required=True)
    ap.add_argument("--form", choices=("short", "long"), default="short")
    ap.add_argument("--fault", choices=("msb-low",))
    ap.add_argument("--mc", type=int, default=0, metavar="N")
    ap.add_argument("--out", type=Path, help="output folder (default build/<design>/trim)")
    ap.add_argument("--figures", type=Path, help="figures folder (default build/<design>/figures)")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    try:
        tech = common.load_tech()
        common.pdk_dir(tech)
        cfg = load_config(a.config)
        if a.mc < 0 or a.jobs < 1:
            raise OvError("--mc and --jobs must be positive")
        build = common.ROOT / "build" / cfg["design"]
        out = a.out or build / "trim"
        figs = a.figures or build / "figures"
        out.mkdir(parents=True, exist_ok=True)
        prepare_bench(cfg, out)
        if a.mc:
            run_mc(tech, cfg, a.mc, out, figs, a.jobs)
        else:
            run_corners(tech, cfg, a.form, a.fault, out, figs, a.jobs)
    except OvError as e:
        common.die(str(e))
    return 0


if __name__ == "__main__":
    sys.exit(main())
