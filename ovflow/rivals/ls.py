#!/usr/bin/env python3
"""Large-signal bench: 30 GHz drive sweep measured in the settled steady state.

How a point is measured:
- One transient per sweep, steered through ngspice's pipe mode (ovflow.common.NgSession). The drive
  is a sine whose amplitude is the DC value of VAMP; a level starts from the previous level's
  final state (continuation: `alter VAMP`, `resume`), the first from the quiescent point.
- The transient advances in windows of WINDOW cycles. A level is settled when the last two
  windows agree within SETTLE_DB in Pout and SETTLE_REL in every DC current (supply current,
  average collector and base current of every HBT), and the geometric trend of three windows
  SPAN apart says the drift still to come is inside the same limits (the first test alone
  passes a slow exponential). A level that does not settle within MAX_LEVEL_CYCLES cycles
  fails the bench. Every figure of a level comes from its last window; cycles-to-settle is
  recorded per level.
- Base-current tolerance: 1 % of the larger of the window's and the quiescent average base
  current, but not below IB_FLOOR_REL x the window's peak |ib(t)|: the average of a current
  that swings by milliamperes is known to about that from the simulator's own steps.
- Time step: T/NS throughout (see OPTIONS). Checks, in every sweep (both forms, every corner),
  each figure judged by its own move at its own level: at the first level compressed
  by 1 dB or more (OP1dB, by its Pout move) and at the first level past the Psat drive (gain
  compressed by PSAT_COMPRESSION_DB or more, the strongest nonlinearity short of the stress
  range: Psat by its Pout move, peak PAE and the supply current by theirs, the stress row by its
  items 2 and 3; JUDGED lists them), the sweep settles to TSTEP_TIGHT of the
  limits above; its state's DC part (node voltages averaged over a cycle, wrnodev) is written
  and a second transient at T/(2 NS) starts
  from it (.ic: an initial condition at the loaded bias, so it needs no slow settling of its
  own) and settles to the same tight limits. The two must agree within TSTEP_DB (dB) and
  TSTEP_REL (supply current, PAE) and in the stress row's items 2 and 3 as the level gives
  them (worst device's base-current ratio within TSTEP_IB_RATIO, worst junction ratio within
  TSTEP_JN_RATIO, both absolute). Those two tolerances replace a 1 % bound on every
  HBT's raw average base current and peak junction voltage: with the kit's VBIC the average
  DC current of a device driven into quasi-saturation does not converge with the step at all:
  its move per halving grows as the step shrinks (ovflow/device/tstep.py measures one Nx=4
  unit, `make device-tstep`; the quasi-saturation epi charge, qco 1e-18 C with gamm 2.25e-14,
  is near-algebraic: with gamm set to 0 in a copy of the card the same ladder converged), so a
  1 % bound on raw base currents fails any voltage-fed base at deep compression at every step,
  while the figures the rows read move by a few hundredths of a dB; the bound on the items still catches a false
  base-current reversal or a false junction peak (the errors the raw bound was for). The raw
  moves stay in the record. If the check fails, the long form restarts the sweep from the quiescent point at half
  the step (down to T/NS_MAX["long"]); the short form keeps T/NS (a cascode sweep restarted at
  T/256 alone would run longer than CI's budget). A failed term leaves the figures it judges
  written as invalid (shown with the finest step's Pout at that level, never passing a row);
  the others count. Otherwise the short form differs from the long one only in its drive
  levels.

Definitions (also in docs/rivals.md):
- Pin: available power of the 50-ohm source(s) (differential rival: both anti-phase sources
  together). Pout: fundamental power into the 50-ohm load(s) (differential: into 100 ohm
  between OUTP/OUTN). Pdc: VCC x mean supply current + VCC x the reference currents.
  PAE = (Pout - Pin) / Pdc.
- Small-signal gain: gain at the lowest drive. OP1dB: Pout where gain first falls 1 dB below it
  (linear interpolation in dB). Psat: Pout at 6-dB gain compression (interpolated); if the
  sweep ends before 6 dB the largest Pout seen is used and flagged (sat_reached = false).
  Peak PAE: maximum over the sweep. The sweep runs at least 3 dB past the Psat drive (the
  stress row's range).
- Stress, every HBT, every level up to the Psat drive + 3 dB:
  2. average base current >= 0: ratio 1 - Ib_avg / |Ib_q| (worst device and level; > 1 when
     the average base current reverses);
  3. peak Vcb / BVCBO min and peak reverse Veb / BVEBO min;
  1. (DC avalanche) Iq(VCC + 10 %) / Iq(VCC) - 1, no drive, references as trimmed at VCC,
     over 10 %: one DC sweep of VCC (ovflow/rivals/dc.py supply_sweep).
  The row is the worst of the three. The former figure (Vce against the BVCER of each
  device's base resistance, ovflow/rivals/soa.py) is kept as a reported column.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

from ovflow import common
from ovflow.rivals import bench as rb
from ovflow.rivals import dc as rival_dc
from ovflow.rivals import soa as rival_soa

NS = 128                   # time step T/NS (the check reruns at T/(2 NS))
# a sweep whose check fails restarts at half the step, down to T/NS_MAX (per form)
NS_MAX = {"long": 256, "short": 128}
# Numerics. The step is T/NS throughout: the truncation-error test is relaxed (trtol 1000) so
# that it never shortens the step, which makes the check's halving a real halving (with
# ngspice's default trtol 7 the error test sets 300-450 points per cycle here, and halving
# T/NS changes nothing while the figures still move with the step). reltol 1e-5: with the
# default 1e-3 a stage whose base is fed through tens of kohm drifts with the number of steps
# (its bias rides on the average of a base current that swings by milliamperes); measured on
# ce2 at typ, -4 dBm: 1e-4, 1e-5, 1e-6 agree within 0.02 dB, 1e-3 moves by 0.5 dB per halving.
OPTIONS = "option reltol=1e-5 trtol=1000"
WINDOW = 10                # cycles per window
SPAN = 3                   # windows between the trend test's samples
SETTLE_DB = 0.05
SETTLE_REL = 0.01
IB_FLOOR_REL = 2e-5
MAX_LEVEL_CYCLES = 4000
TSTEP_DB = 0.1
TSTEP_REL = 0.01
TSTEP_IB_RATIO = 0.02      # stress item 2 (1 - Ib_avg/|Ib_q|, worst device), absolute
TSTEP_JN_RATIO = 0.01      # stress item 3 (peak junction voltage / limit, worst device), absolute
TSTEP_TIGHT = 0.25         # the check's runs settle to a quarter of the sweep's limits
TSTEP_MIN_RATIO = 1.8      # the check's points per cycle over the sweep's (a halved step: 2)
SNAP_PER_CYCLE = 16        # instants per cycle averaged for the half-step run's start
# the bias network's state (ovflow.rivals.netlist's names): BB pins, ballast chain and base nodes of
# each unit (b<i>, b<i>_<k>), thermal nodes of HBTs (t) and rppd (dt)
SLOW_NODES = re.compile(r"^(iref\d+|.*\.b\d+(_\d+)?|.*\.d?t)$")
PSAT_COMPRESSION_DB = 6.0
STRESS_PAST_PSAT_DB = 3.0
AVALANCHE_VCC_STEP = 0.10  # stress item 1: Iq at VCC x 1.10
AVALANCHE_LIMIT = 0.10     # ... may rise by at most 10 %

FORMS = {
    # available input power per level (dBm, total); extended past the Psat drive as needed
    "long": [-30.0, -20.0, -16.0, -13.0, -10.0, -8.0, -6.0, -4.0, -2.0, 0.0, 2.0, 4.0, 6.0, 8.0,
             10.0],
    "short": [-30.0, -18.0, -12.0, -8.0, -4.0, 0.0],
}
PIN_MAX_DBM = 20.0


def sources(rival: str) -> tuple[str, list[str]]:
    """Source lines (amplitude = v(amp), open-circuit peak volts per source) and output nets."""
    w = f"6.283185307179586*{rb.F0:g}*time"
    if rb.is_diff(rival):
        return (f"BSP sp 0 v=v(amp)*sin({w})\nRSP sp inp {rb.Z0:g}\n"
                f"BSN sn 0 v=-v(amp)*sin({w})\nRSN sn inn {rb.Z0:g}\n"
                f"RLP outp 0 {rb.Z0:g}\nRLN outn 0 {rb.Z0:g}", ["outp", "outn"])
    return (f"BS s 0 v=v(amp)*sin({w})\nRS s in {rb.Z0:g}\nRL out 0 {rb.Z0:g}", ["out"])


def amp_for(pin_dbm: float, rival: str) -> float:
    """Open-circuit peak volts per source for a total available power."""
    n = 2 if rb.is_diff(rival) else 1
    p = 10 ** (pin_dbm / 10) * 1e-3 / n
    return float(np.sqrt(8 * rb.Z0 * p))


def _q(name: str, what: str) -> str:
    return f"@q.{name}.qnpn13g2[{what}]"


class Sweep:
    """One steered transient: drive levels in order, each run window by window until settled
    (continuation: a level starts from the previous level's final state, the first from the
    quiescent point)."""

    def __init__(self, rival, corner, d, devs, outs, fields, name, ns=None, options=OPTIONS,
                 ic: Path | None = None):
        self.rival, self.corner, self.d, self.devs, self.outs = rival, corner, d, devs, outs
        self.fields = fields
        self.T, self.name, self.ns = 1 / rb.F0, name, ns or NS
        nodes = sorted({n for h in devs for n in (h["c"], h["b"], h["e"]) if n != "0"} | set(outs))
        self.vecs = ([f"v({n})" for n in nodes] + ["i(vcc)", "i(vdac)"] +
                     [_q(h["name"], k) for h in devs for k in ("ib", "ic")])
        self.col = {v: i + 1 for i, v in enumerate(self.vecs)}
        saves = ".save " + "\n+ ".join(self.vecs)
        if ic is not None:  # start from a state ngspice wrote (wrnodev): .ic lines
            saves += f"\n.include {ic.name}"
        deck = rb.write_deck(d, f"{name}.cir", rb.fill(
            common.ROOT / "benches" / "ls" / "ls.cir.in", dict(fields, SAVES=saves)))
        self.s = common.NgSession(deck, d / f"{name}.log")
        self.s.cmd("set num_threads=1\nset wr_singlescale\nset wr_vecnames\n" + options)
        out = self.s.cmd("op\n" + "\n".join(f"print {_q(h['name'], 'ib')} {_q(h['name'], 'ic')}"
                                           for h in devs))
        vals = _printed(out)
        self.ibq = np.array([vals[_q(h["name"], "ib").lower()] for h in devs])
        self.icq = np.array([vals[_q(h["name"], "ic").lower()] for h in devs])
        self.t_now, self.plot, self.cycles = 0.0, None, 0
        # one line per window: amplitude, window, Pout dBm, Idc mA, min/max Ib uA, points/cycle
        self.trace = open(d / f"{name}_trace.txt", "w")

    def _advance(self, amp: float | None) -> np.ndarray:
        """Run one more window (at a new amplitude if given) and return its samples."""
        t_stop = self.t_now + WINDOW * self.T
        if self.plot is None:
            out = self.s.cmd(f"alter VAMP dc={amp:.9g}\nstop when time > {t_stop:.12g}\n"
                             f"tran {self.T / self.ns:.6g} 1 0 {self.T / self.ns:.6g}")
            self.plot = self.s.cmd("echo $curplot").split()[-1]
        else:
            pre = f"alter VAMP dc={amp:.9g}\n" if amp is not None else ""
            out = self.s.cmd(pre + f"delete all\nstop when time > {t_stop:.12g}\nresume")
        if "interrupted" not in out:  # the stop was not reached: the transient ended or failed
            raise common.OvError(f"{self.rival} {self.corner}: transient stopped before "
                                 f"{t_stop * 1e9:.3f} ns (see {self.s.log.name}):\n{out[-600:]}")
        p = self.plot
        c = [f"let ov_i1 = mean(time lt {self.t_now:.12g})*length(time) - 1",
             "let ov_i2 = length(time) - 1", "setplot new",
             f"let w0 = {p}.time[{p}.ov_i1,{p}.ov_i2]"]
        c += [f"let w{i + 1} = {p}.{v}[{p}.ov_i1,{p}.ov_i2]" for i, v in enumerate(self.vecs)]
        c += ["setscale w0", "wrdata ov_window.dat " + " ".join(f"w{i + 1}" for i in range(len(self.vecs))),
              "echo $curplot"]
        scratch = self.s.cmd("\n".join(c)).split()[-1]
        self.s.cmd(f"setplot {p}\ndestroy {scratch}")
        a = np.loadtxt(self.d / "ov_window.dat", ndmin=2, skiprows=1)
        t0 = self.t_now
        self.t_now = t_stop
        self.cycles += WINDOW
        return _clip(a, t0, t_stop)

    def level(self, amp: float | None, tight: float = 1.0) -> tuple[dict, np.ndarray, int]:
        """Drive at `amp` (None: keep the drive) until settled within `tight` x the settle
        limits: (last window's stats, its samples, cycles taken)."""
        hist, c0 = [], self.cycles
        first = True
        while True:
            a = self._advance(amp if first else None)
            first = False
            hist.append(self.window_stats(a))
            h = hist[-1]
            self.trace.write(f"{amp} {len(hist)} {h['pout_dbm']:.5f} {h['idc'] * 1e3:.5f} "
                             f"{h['ib'].min() * 1e6:.5f} {h['ib'].max() * 1e6:.5f} {h['ppc']:.0f}\n")
            self.trace.flush()
            if settled(hist, tight):
                return h, a, self.cycles - c0
            if self.cycles - c0 >= MAX_LEVEL_CYCLES:
                raise common.OvError(
                    f"{self.rival} {self.corner}: drive amplitude {amp} V did not settle in "
                    f"{MAX_LEVEL_CYCLES} cycles (last windows: Pout {hist[-2]['pout_dbm']:.3f} -> "
                    f"{hist[-1]['pout_dbm']:.3f} dBm); see {self.trace.name}")

    def snapshot(self, name: str, k: int = SNAP_PER_CYCLE) -> Path:
        """The slow part of the present state as .ic lines: the bias network's nodes (SLOW_NODES:
        the BB pins, each unit's ballast chain and base behind it, every thermal node), each
        averaged (ngspice's wrnodev) over k instants evenly spread over one more cycle of the
        drive (exact for harmonics below k). Only those: ngspice holds .ic nodes in its initial
        operating point, and a node on a line (series inductors) or on a supply held there at
        an instant's value would start the transient with a huge inductor or source current;
        the RF state builds up again within a few cycles. The sweep's clock moves on by that
        cycle."""
        sums: dict[str, float] = {}
        for i in range(k):
            t = self.t_now + (i + 1) * self.T / k
            out = self.s.cmd(f"delete all\nstop when time > {t:.12g}\nresume\nwrnodev ov_snap.ic")
            if "interrupted" not in out and i < k - 1:
                raise common.OvError(f"{self.rival} {self.corner}: transient stopped before "
                                     f"{t * 1e9:.3f} ns while taking its state")
            for l in (self.d / "ov_snap.ic").read_text().splitlines():
                m = re.match(r"\.ic v\((\S+)\) = (\S+)", l)
                if m and SLOW_NODES.match(m.group(1)):
                    sums[m.group(1)] = sums.get(m.group(1), 0.0) + float(m.group(2)) / k
        if not sums:
            raise common.OvError(f"{self.rival} {self.corner}: ngspice wrote no node voltages")
        self.t_now += self.T
        self.cycles += 1
        p = self.d / name
        p.write_text("".join(f".ic v({n}) = {v:.9g}\n" for n, v in sums.items()))
        return p

    def close(self, kill: bool = False):
        """End the session; kill: the bench is failing or interrupted (ngspice is killed
        instead of finishing its batch)."""
        self.trace.close()
        self.s.close(kill=kill)

    def window_stats(self, a: np.ndarray) -> dict:
        t = a[:, 0]
        span = t[-1] - t[0]

        def v(node):
            return np.zeros(len(t)) if node == "0" else a[:, self.col[f"v({node})"]]

        def avg(x):
            return float(np.trapezoid(x, t) / span)
        vout = v(self.outs[0]) - (v(self.outs[1]) if len(self.outs) > 1 else 0)
        ph = np.exp(-2j * np.pi * rb.F0 * t)
        v1 = 2 * np.trapezoid(vout * ph, t) / span
        rload = rb.Z0 * len(self.outs)
        pout = abs(v1) ** 2 / (2 * rload)
        ib = np.array([avg(a[:, self.col[_q(h["name"], "ib")]]) for h in self.devs])
        ic = np.array([avg(a[:, self.col[_q(h["name"], "ic")]]) for h in self.devs])
        ib_pk = np.array([np.max(np.abs(a[:, self.col[_q(h["name"], "ib")]])) for h in self.devs])
        idc = -avg(a[:, self.col["i(vcc)"]])
        idac = -avg(a[:, self.col["i(vdac)"]])
        cur = np.concatenate([[idc], ib, ic])
        tol = np.concatenate([[SETTLE_REL * abs(idc)],
                              np.maximum(SETTLE_REL * np.maximum(abs(ib), abs(self.ibq)),
                                         IB_FLOOR_REL * ib_pk),
                              SETTLE_REL * np.maximum(abs(ic), abs(self.icq))])
        peaks = []
        for h in self.devs:
            vc, vb, ve = v(h["c"]), v(h["b"]), v(h["e"])
            peaks.append(dict(vce_pk=float(np.max(vc - ve)), vcb_pk=float(np.max(vc - vb)),
                              veb_pk=float(np.max(ve - vb)), vbe_avg=avg(vb - ve)))
        # the stages' bias nodes (the reference collectors, pins IREFk)
        bias_v = {n: avg(v(n)) for n in ("iref1", "iref2") if f"v({n})" in self.col}
        return dict(pout_w=pout, ppc=(len(t) - 1) / WINDOW, pout_dbm=10 * np.log10(max(pout, 1e-30) / 1e-3), idc=idc,
                    ib=ib, ic=ic, cur=cur, tol=tol, peaks=peaks, bias_v=bias_v, idac=idac)


def _clip(a: np.ndarray, t0: float, t1: float) -> np.ndarray:
    """Samples in [t0, t1] with both ends interpolated onto the bounds."""
    t = a[:, 0]
    inner = a[(t > t0) & (t < t1)]
    ends = [np.array([np.interp(x, t, a[:, j]) for j in range(a.shape[1])]) for x in (t0, t1)]
    return np.vstack([ends[0], inner, ends[1]])


def _printed(out: str) -> dict:
    vals = {}
    for l in out.splitlines():
        if "=" in l and not l.startswith("ngspice"):
            k, _, v = l.partition("=")
            try:
                vals[k.strip().lower()] = float(v.split()[0])
            except (ValueError, IndexError):
                pass
    return vals


def settled(hist: list[dict], tight: float = 1.0) -> bool:
    """The last two windows agree, and the trend over three windows SPAN apart says the
    remaining drift is inside the same limits (geometric extrapolation)."""
    if len(hist) < 1 + 2 * SPAN:
        return False
    x = [np.concatenate([[h["pout_dbm"]], h["cur"]]) for h in hist]
    tol = tight * np.concatenate([[SETTLE_DB], hist[-1]["tol"]])
    if np.any(np.abs(x[-1] - x[-2]) > tol):
        return False
    d1 = x[-1 - SPAN] - x[-1 - 2 * SPAN]
    d2 = x[-1] - x[-1 - SPAN]
    rest = np.abs(d2).copy()          # opposite signs: an oscillation no larger than its step
    same = (d1 * d2 > 0)
    r = np.where(same, d2 / np.where(d1 == 0, 1, d1), 0.0)
    geo = same & (r < 1)
    rest[geo] = np.abs(d2[geo]) * r[geo] / (1 - r[geo])
    rest[same & (r >= 1)] = np.inf    # growing: not settling
    noise = (np.abs(d1) <= tol / 50) & (np.abs(d2) <= tol / 50)
    return bool(np.all((rest <= tol) | noise))


def level_record(sw: Sweep, st: dict, pin: float, vcc: float, iref: float, cycles: int) -> dict:
    pin_w = 10 ** (pin / 10) * 1e-3
    # DC power: the collector supply and the bias supply (the trim DACs, at the nominal VCC)
    pdc = vcc * st["idc"] + rb.VCC * st["idac"]
    return dict(pin_dbm=pin, pout_dbm=st["pout_dbm"],
                gain_db=st["pout_dbm"] - pin, idc_ma=st["idc"] * 1e3, idac_ma=st["idac"] * 1e3,
                pdc_mw=pdc * 1e3,
                pae_pct=100 * (st["pout_w"] - pin_w) / pdc, cycles_to_settle=cycles,
                points_per_cycle=st["ppc"], bias_v=st["bias_v"],
                devices=[dict(name=h["name"], ib_ua=float(st["ib"][i] * 1e6),
                              ic_ma=float(st["ic"][i] * 1e3), **st["peaks"][i])
                         for i, h in enumerate(sw.devs)])


def run_ls(rival: str, corner: str, form: str = "long", tag: str = "", vcc: float = rb.VCC,
           sets=(), scales=(), pins=None, tstep_check: bool = True, avalanche: bool = True,
           mc_sample: int | None = None, lump: bool | None = None) -> dict:
    """The settled sweep. mc_sample k (corner "mc"): the kit's mismatch sections at typ, the
    k-th draw after `setseed` (tech [mc] seed), as the Monte Carlo bench draws run k."""
    # the short form folds each array's identical units into one (netlist.lump_array) and each
    # trim DAC's conducting fingers into one leg (dac5_fold): exact at a nominal corner (the DAC
    # to its off legs' leakage); a mismatch draw keeps every unit and the whole DAC
    if lump is None:
        lump = form == "short" and mc_sample is None
    d, siz, tech = rb.prepare(rival, "ls", corner, tag, sets, scales, lump=lump)
    devs = rb.hbts(rival, d, tech)
    src, outs = sources(rival)
    pins = list(pins if pins is not None else FORMS[form])
    fields = rb.common_fields(rival, corner, siz, tech, vcc, fold_dac=lump)
    fields.update(VCC=f"{vcc:g}", F0=f"{rb.F0:g}", AMP0=f"{amp_for(pins[0], rival):.6g}",
                  SOURCES=src)
    soa = tech["soa"]
    temp_c = tech["corners"]["typ" if corner == "mc" else corner]["temp_c"]
    options = OPTIONS
    if mc_sample is not None:
        if corner != "mc":
            raise common.OvError("a Monte Carlo sample runs at corner 'mc'")
        # every draw after setseed re-sources the deck (so the options come after them)
        options = f"setseed {tech['mc']['seed']}\n" + "mc_source\n" * (mc_sample + 1) + OPTIONS
    iref = 0.0  # the references' current comes from the bias supply, measured (i(vdac))
    name = f"{rival} {corner}{' ' + tag if tag else ''}"
    t_start = time.time()
    pins0, ns, restarts = list(pins), NS, []
    while True:
        try:
            sw, pins, levels, windows, tstep, tstep_op1 = _sweep(rival, corner, d, devs, outs, fields, ns,
                                                     NS_MAX[form], list(pins0), vcc, iref, name,
                                                     tstep_check, t_start, options)
            break
        except _StepTooLong as e:
            restarts.append(e.check)
            print(f"  {name}: T/{ns} not converged at Pin {e.check['pin_dbm']:.2f} dBm; the sweep "
                  f"restarts at T/{2 * ns}", flush=True)
            ns *= 2
    res = summarise(levels)
    if tstep_check and tstep is None:
        raise common.OvError(f"{name}: no level reached {PSAT_COMPRESSION_DB:g} dB of compression "
                             f"up to {pins[-1]:g} dBm, so the time-step check did not run")
    res.update(stress_items(levels, sw, res, siz, tech, soa, temp_c, windows, rival))
    res.update(bias_items(levels, res))
    if avalanche:
        res.update(avalanche_item(rival, corner, tag, vcc, sets, scales))
    res["stress_ratio"] = stress_ratio(res)
    res.update(iref_ma=iref * 1e3, rival=rival, corner=corner, vcc=vcc, tag=tag, levels=levels,
               sets=list(sets), scales=list(scales), lump=lump,
               ns=ns, restarts=restarts, options=options, window_cycles=WINDOW, mc_sample=mc_sample,
               max_cycles_to_settle=max_cycles(levels),
               total_cycles=sw.cycles, tstep=tstep, tstep_op1=tstep_op1,
               soa_warnings=rb.soa_warnings((d / "ls.log").read_text()),
               run_dir=str(d.relative_to(common.ROOT)), seconds=time.time() - t_start)
    tmp = d / "ls.json.tmp"
    tmp.write_text(json.dumps(res, indent=1))
    tmp.replace(d / "ls.json")
    return res


def stress_ratio(res: dict) -> float:
    """The stress row: the worst (largest) of its items 2 and 3 and, when run, item 1."""
    return max(res["stress_ib_ratio"], res["stress_junction_ratio"],
               res.get("stress_avalanche_ratio", 0.0))


def max_cycles(levels: list[dict]) -> int:
    """The most cycles any level of the sweep took to settle."""
    return max(l["cycles_to_settle"] for l in levels)


class _StepTooLong(Exception):
    def __init__(self, check: dict):
        self.check = check


def _sweep(rival, corner, d, devs, outs, fields, ns, ns_max, pins, vcc, iref, name, tstep_check,
           t_start, options=OPTIONS):
    """The drive levels at step T/ns (continuation), extended past the Psat drive by the
    stress row's margin, with the time-step check at the first level past the Psat drive.
    Raises _StepTooLong when that check fails and a finer step (up to ns_max) is left."""
    sw = Sweep(rival, corner, d, devs, outs, fields, "ls", ns=ns, options=options)
    levels, windows = [], []
    tstep = tstep_op1 = None
    try:
        k = 0
        while k < len(pins):
            st, a, cyc = sw.level(amp_for(pins[k], rival))
            gain = st["pout_dbm"] - pins[k]
            past_op1 = bool(levels) and gain <= levels[0]["gain_db"] - 1.0
            past_sat = bool(levels) and gain <= levels[0]["gain_db"] - PSAT_COMPRESSION_DB
            # Each figure is judged at its own level: OP1dB at the first level
            # compressed by 1 dB, Psat/PAE/stress at the first past the Psat drive (one check
            # serves both when that is the same level).
            if tstep_check and tstep_op1 is None and past_op1:
                tstep_op1, st, a, cyc = check_tstep(sw, st, a, cyc, pins[k], vcc, iref, name)
                if not tstep_op1["ok"] and 2 * ns <= ns_max:
                    raise _StepTooLong(tstep_op1)
                if past_sat:
                    tstep = tstep_op1
            if tstep_check and tstep is None and past_sat:
                tstep, st, a, cyc = check_tstep(sw, st, a, cyc, pins[k], vcc, iref, name)
                if not tstep["ok"] and 2 * ns <= ns_max:
                    raise _StepTooLong(tstep)
            levels.append(level_record(sw, st, pins[k], vcc, iref, cyc))
            windows.append(a)
            np.savetxt(d / f"ls_{k}.dat", a, header=" ".join(["time"] + sw.vecs))
            l = levels[-1]
            k += 1
            if k == len(pins):  # run past the Psat drive by the stress row's margin
                s = summarise(levels)
                target = round(min(s["pin_sat_dbm"] + STRESS_PAST_PSAT_DB, PIN_MAX_DBM), 2)
                if s["sat_reached"] and pins[-1] < target - 1e-6:
                    pins.append(target)
                elif not s["sat_reached"] and pins[-1] < PIN_MAX_DBM:
                    pins.append(min(pins[-1] + 2.0, PIN_MAX_DBM))
            print(f"  {name} [{k}/{len(pins)}] Pin {l['pin_dbm']:6.2f} dBm: Pout {l['pout_dbm']:6.2f} "
                  f"dBm, G {l['gain_db']:5.2f} dB, Idc {l['idc_ma']:6.1f} mA, PAE {l['pae_pct']:5.1f} %,"
                  f" settled in {cyc} cycles, T/{ns} ({time.time() - t_start:.0f} s)", flush=True)
    except BaseException:
        sw.close(kill=True)
        raise
    sw.close()
    return sw, pins, levels, windows, tstep, tstep_op1


def check_tstep(sw: Sweep, st: dict, a: np.ndarray, cyc: int, pin: float, vcc: float,
                iref: float, name: str):
    """Time-step check at this level of the sweep: the sweep (T/NS) settles on to TSTEP_TIGHT x
    its limits, so that what is left of the settling cannot pass for a time-step effect; a
    second transient at T/(2 NS) starts from the sweep's state (its DC part, Sweep.snapshot ->
    .ic) and settles to
    the same limits; every figure of the two is compared. Returns (the check, and the level's
    tightened state, samples and cycles for the sweep's record)."""
    t0 = time.time()
    st2, a2, more = sw.level(None, tight=TSTEP_TIGHT)
    st, a, cyc = st2, a2, cyc + more
    ref = level_record(sw, st, pin, vcc, iref, cyc)
    ic = sw.snapshot("ls_halfstep.ic")
    fine_sw = Sweep(sw.rival, sw.corner, sw.d, sw.devs, sw.outs, sw.fields, "ls_halfstep",
                    ns=2 * sw.ns, ic=ic)
    try:
        stf, _, cycf = fine_sw.level(amp_for(pin, sw.rival), tight=TSTEP_TIGHT)
    except BaseException:
        fine_sw.close(kill=True)
        raise
    fine_sw.close()
    fine = level_record(fine_sw, stf, pin, vcc, iref, cycf)
    moves = dict(pout_db=abs(fine["pout_dbm"] - ref["pout_dbm"]),
                 idc_rel=abs(fine["idc_ma"] / ref["idc_ma"] - 1),
                 pae_rel=abs(fine["pae_pct"] / ref["pae_pct"] - 1),
                 step_ratio=fine["points_per_cycle"] / ref["points_per_cycle"])
    worst_ib, worst_v = raw_moves(ref, fine, sw.ibq)
    soa = common.load_tech()["soa"]
    (ib0, jn0), (ib1, jn1) = level_items(ref, sw.ibq, soa), level_items(fine, sw.ibq, soa)
    moves.update(ib_rel=worst_ib[0], ib_device=worst_ib[1], vpk_rel=worst_v[0],
                 vpk_what=worst_v[1], ib_item_move=abs(ib1 - ib0), jn_item_move=abs(jn1 - jn0))
    verdict = check_verdict(moves)
    ok = all(verdict.values())
    print(f"  {name} time-step check at Pin {pin:.2f} dBm ({ref['points_per_cycle']:.0f} -> "
          f"{fine['points_per_cycle']:.0f} points/cycle, half step from the sweep's state): Pout "
          f"{moves['pout_db']:.3f} dB, Idc {100 * moves['idc_rel']:.2f} %, PAE "
          f"{100 * moves['pae_rel']:.2f} %, stress items 2/3 {moves['ib_item_move']:.3f}/"
          f"{moves['jn_item_move']:.3f} (raw: Ib {100 * moves['ib_rel']:.2f} % {moves['ib_device']}, "
          f"peak V {100 * moves['vpk_rel']:.2f} %) -> {'ok' if ok else 'FAILED'}"
          + ("" if ok else f" ({', '.join(k for k, v in verdict.items() if not v)})") +
          f" ({more} + {cycf} cycles, {time.time() - t0:.0f} s)", flush=True)
    return dict(pin_dbm=pin, ok=bool(ok), verdict=verdict, ref=ref, fine=fine, **moves), st, a, cyc


def raw_moves(ref: dict, fine: dict, ibq) -> tuple[tuple[float, str], tuple[float, str]]:
    """The largest raw moves between the two runs' level records, each with what moved:
    (base current, its HBT) relative to the larger of the value and the quiescent base
    current, (peak voltage, its HBT and which) with a 0.1 V floor."""
    worst_ib, worst_v = (0.0, ""), (0.0, "")
    for x, y, q in zip(ref["devices"], fine["devices"], ibq):
        r = abs(x["ib_ua"] - y["ib_ua"]) / max(abs(x["ib_ua"]), abs(q) * 1e6)
        worst_ib = max(worst_ib, (r, x["name"]))
        for key in ("vcb_pk", "veb_pk", "vce_pk"):
            rv = abs(x[key] - y[key]) / max(abs(x[key]), 0.1)
            worst_v = max(worst_v, (rv, f"{x['name']} {key}"))
    return worst_ib, worst_v


def level_items(rec: dict, ibq, soa: dict) -> tuple[float, float]:
    """A level's stress items 2 and 3 (worst device of each), as stress_items() reads them."""
    ib = max(1 - d["ib_ua"] / (abs(q) * 1e6) for d, q in zip(rec["devices"], ibq))
    jn = max(max(d["vcb_pk"] / soa["bvcbo_v"], d["veb_pk"] / soa["bvebo_v"]) for d in rec["devices"])
    return ib, jn


def check_verdict(moves: dict) -> dict:
    """Which figures a time-step check lets count: each by its own move. Pout
    (OP1dB, Psat) by the fundamental power, PAE and the supply current by their own relative
    moves, the stress row by its items 2 and 3; none counts if the second run's step was not
    about half the first's."""
    halved = bool(moves["step_ratio"] >= TSTEP_MIN_RATIO)
    return dict(pout=halved and bool(moves["pout_db"] < TSTEP_DB),
                pae=halved and bool(max(moves["idc_rel"], moves["pae_rel"]) < TSTEP_REL),
                stress=halved and bool(moves["ib_item_move"] < TSTEP_IB_RATIO)
                and bool(moves["jn_item_move"] < TSTEP_JN_RATIO))


# Figures each check judges, by the verdict term that decides them: the OP1dB check (at the
# first level compressed by 1 dB or more) decides OP1dB, the Psat check (first level past
# PSAT_COMPRESSION_DB) decides Psat, the peak PAE and the largest supply current, and the
# stress row's transient items.
JUDGED = {
    "op1": {"pout": ("op1db_dbm",)},
    "psat": {"pout": ("psat_dbm", "pin_sat_dbm"), "pae": ("pae_peak_pct", "idc_max_ma"),
             "stress": ("stress_ratio", "stress_ib_ratio", "stress_junction_ratio",
                        "stress_bvcer_ratio", "bias_shift_mv", "bias_ref_use_pct")},
}


def invalid_figures(checks: dict) -> dict:
    """{figure: why} for every figure a failed term of its own check leaves uncounted; a check
    that did not run leaves its figures uncounted too."""
    out = {}
    for name, terms in JUDGED.items():
        t = checks.get(name)
        for term, figs in terms.items():
            if t is None:
                why = f"time-step check at the {name} level did not run"
            elif t["verdict"][term]:
                continue
            else:
                why = (f"time step not converged ({term}): at Pin {t['pin_dbm']:.1f} dBm halving the "
                       f"step moved Pout {t['pout_db']:.2f} dB, Idc {100 * t['idc_rel']:.1f} %, PAE "
                       f"{100 * t['pae_rel']:.1f} %, stress items 2/3 {t['ib_item_move']:.3f}/"
                       f"{t['jn_item_move']:.3f}; finest step's Pout there {t['fine']['pout_dbm']:.2f} dBm")
            for f in figs:
                out[f] = why
    return out


def stress_items(levels, sw, res, siz, tech, soa, temp_c, windows, rival) -> dict:
    """Items 2 and 3 of the stress row over every level up to the Psat drive + 3 dB, and the
    former BVCER column up to the Psat drive."""
    lim = res["pin_sat_dbm"] + STRESS_PAST_PSAT_DB + 0.01  # the sweep rounds its levels to 0.01 dB
    upto = [l for l in levels if l["pin_dbm"] <= lim]
    ib_w, jn_w = (-np.inf, None), (-np.inf, None)
    for l in upto:
        for dv, ibq in zip(l["devices"], sw.ibq):
            r_ib = 1 - dv["ib_ua"] / (abs(ibq) * 1e6)
            ib_w = max(ib_w, (r_ib, (l["pin_dbm"], dv["name"], dv["ib_ua"], ibq * 1e6)), key=lambda x: x[0])
            r_j = max(dv["vcb_pk"] / soa["bvcbo_v"], dv["veb_pk"] / soa["bvebo_v"])
            jn_w = max(jn_w, (r_j, (l["pin_dbm"], dv["name"], dv["vcb_pk"], dv["veb_pk"])),
                       key=lambda x: x[0])
    # former criterion: Vce against BVCER(R_B, Ic(t)), levels up to the Psat drive
    diff = rb.is_diff(rival)
    bv = (-np.inf, None)
    for l, a in zip(levels, windows):
        if l["pin_dbm"] > res["pin_sat_dbm"] + 1e-6 and bv[1] is not None:
            break
        t_col = sw.col
        for i, h in enumerate(sw.devs):
            def v(node):
                return np.zeros(len(a)) if node == "0" else a[:, t_col[f"v({node})"]]
            vbeq = levels[0]["devices"][i]["vbe_avg"]
            rbx = rival_soa.rb_ext(h["name"], siz, temp_c, diff, tech, soa)
            s = rival_soa.stress(v(h["c"]), v(h["b"]), v(h["e"]), float(sw.icq[i]), vbeq, rbx,
                                 temp_c, soa)
            if s["ratio"] > bv[0]:
                bv = (s["ratio"], dict(pin_dbm=l["pin_dbm"], name=h["name"], **s))
    return dict(stress_ib_ratio=float(ib_w[0]),
                stress_ib_worst=dict(zip(("pin_dbm", "name", "ib_ua", "ibq_ua"), ib_w[1])),
                stress_junction_ratio=float(jn_w[0]),
                stress_junction_worst=dict(zip(("pin_dbm", "name", "vcb_pk", "veb_pk"), jn_w[1])),
                stress_pin_max_dbm=float(upto[-1]["pin_dbm"]),
                stress_bvcer_ratio=float(bv[0]), stress_bvcer_worst=bv[1])


def avalanche_item(rival, corner, tag, vcc, sets, scales) -> dict:
    """Item 1: Iq at VCC x 1.10 over Iq at VCC, no drive, same reference currents, from one DC
    sweep of VCC (rival_dc.supply_sweep: each point continues from the one before)."""
    v1 = vcc * (1 + AVALANCHE_VCC_STEP)
    lo, hi = rival_dc.supply_sweep(rival, corner, f"{tag}aval" if tag else "aval", vcc, v1,
                                   sets=sets, scales=scales)
    rise = hi / lo - 1
    return dict(stress_avalanche_ratio=rise / AVALANCHE_LIMIT, iq_vcc_ma=lo,
                iq_vcc_hi_ma=hi, vcc_hi=v1)


def _at_compression(pin, pout, g, drop):
    """(Pin, Pout) where the gain first falls `drop` dB below the small-signal gain, or None."""
    for i in range(1, len(g)):
        if g[i] <= g[0] - drop:
            f = (g[i - 1] - (g[0] - drop)) / (g[i - 1] - g[i])
            return (float(pin[i - 1] + f * (pin[i] - pin[i - 1])),
                    float(pout[i - 1] + f * (pout[i] - pout[i - 1])))
    return None


def bias_items(levels: list[dict], res: dict) -> dict:
    """How stiff each stage's bias node stays up to the Psat drive + 3 dB: its largest move
    from the quiescent level (mV, signed: negative is a droop), and the largest share of the
    reference's quiescent current the stage's arrays take away from it for their base current
    (%; the DAC's output is fixed, so at 100 the reference starves and the node collapses)."""
    lim = res["pin_sat_dbm"] + STRESS_PAST_PSAT_DB + 0.01
    upto = [l for l in levels if l["pin_dbm"] <= lim]
    shift, use = 0.0, 0.0
    for k in (1, 2):
        node = f"iref{k}"
        if node not in levels[0]["bias_v"]:
            continue
        def ref_ma(l):
            r = [d for d in l["devices"] if d["name"].endswith(f".xqr{k}")]
            return r[0]["ic_ma"] + r[0]["ib_ua"] * 1e-3 if r else None
        q = ref_ma(levels[0])
        for l in upto:
            dv = 1e3 * (l["bias_v"][node] - levels[0]["bias_v"][node])
            shift = dv if abs(dv) > abs(shift) else shift
            if q:
                use = max(use, 100 * (q - ref_ma(l)) / q)
    return dict(bias_shift_mv=shift, bias_ref_use_pct=use)


def summarise(levels: list[dict]) -> dict:
    pin = np.array([l["pin_dbm"] for l in levels])
    pout = np.array([l["pout_dbm"] for l in levels])
    g = np.array([l["gain_db"] for l in levels])
    c1 = _at_compression(pin, pout, g, 1.0)
    csat = _at_compression(pin, pout, g, PSAT_COMPRESSION_DB)
    sat = csat is not None
    if csat is None:  # sweep too short: the largest Pout seen, flagged
        isat = int(np.argmax(pout))
        csat = (float(pin[isat]), float(pout[isat]))
    ipae = int(np.argmax([l["pae_pct"] for l in levels]))
    return dict(gain_ss_db=float(g[0]), op1db_dbm=c1[1] if c1 else float("nan"),
                psat_dbm=csat[1], pin_sat_dbm=csat[0], sat_reached=sat,
                pout_max_dbm=float(np.max(pout)),
                pae_peak_pct=float(levels[ipae]["pae_pct"]),
                idc_at_pae_peak_ma=float(levels[ipae]["idc_ma"]),
                idc_max_ma=float(max(l["idc_ma"] for l in levels)))


FIGURES = ("op1db_dbm", "psat_dbm", "pae_peak_pct", "gain_ss_db", "pin_sat_dbm", "stress_ratio",
           "stress_avalanche_ratio", "stress_ib_ratio", "stress_junction_ratio",
           "stress_bvcer_ratio", "idc_max_ma", "max_cycles_to_settle", "bias_shift_mv",
           "bias_ref_use_pct")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rival", choices=rb.rival_netlist.RIVALS)
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--form", choices=FORMS, default="long")
    ap.add_argument("--vcc", type=float, default=rb.VCC)
    ap.add_argument("--tag", default="")
    ap.add_argument("--untrimmed", action="store_true", help="keep the references set at typ")
    ap.add_argument("--figures", type=Path)
    a = ap.parse_args(argv)
    try:
        rb.check_vcc(a.vcc)
        trim = [] if a.untrimmed else rival_dc.trim_sets(a.rival, a.corner,
                                                          tag="trim_ls" + (f"_{a.tag}" if a.tag else ""))
        r = run_ls(a.rival, a.corner, a.form, a.tag, a.vcc, sets=trim)
        ts = r["tstep"]
    except common.OvError as e:
        common.die(str(e))
    figs = {k: r[k] for k in FIGURES}
    figs.update(tstep_pout_db=ts["pout_db"], tstep_idc_rel=ts["idc_rel"],
                tstep_pae_rel=ts["pae_rel"], tstep_ib_rel=ts["ib_rel"], tstep_vpk_rel=ts["vpk_rel"],
                tstep_ib_item=ts["ib_item_move"], tstep_jn_item=ts["jn_item_move"],
                tstep_ok=float(ts["ok"]))
    t1 = r.get("tstep_op1")
    if t1:
        figs.update(tstep_op1_pout_db=t1["pout_db"], tstep_op1_ok=float(t1["ok"]))
    # a figure whose own check failed is shown, never passing a row (the DC avalanche item
    # does not come from the transient and stays valid on its own; the stress row then
    # stands on it only if its transient items converged)
    invalid = invalid_figures({"op1": t1, "psat": ts})
    out = a.figures or rb.BUILD / a.rival / "figures" / f"ls_{a.corner}.json"
    common.write_figures(out, a.rival, a.corner, "ls", figs,
                         f"ngspice tran to the settled state (continuation), {r['run_dir']}",
                         invalid=invalid)
    print(f"{a.rival} {a.corner}: " + ", ".join(f"{k}={v:.3g}" for k, v in figs.items()) +
          f", sat_reached={r['sat_reached']}, {r['total_cycles']} cycles in {r['seconds']:.0f} s")
    for k, why in sorted(invalid.items()):
        print(f"{a.rival} {a.corner}: {k} does not count: {why}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    import signal
    signal.signal(signal.SIGPIPE, signal.SIG_DFL)  # quiet when piped into head
    sys.exit(main())
