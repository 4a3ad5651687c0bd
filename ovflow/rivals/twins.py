#!/usr/bin/env python3
"""Independent twins of the rivals' reported figures: each figure recomputed by a second route
and compared with the bench's figure within a stated tolerance (a factor of 2, a swapped sense
or min for max must not pass).

- gain, S11, min K, 3-dB band (bench: ngspice `sp` with port sources, scikit-rf): an `ac`
  analysis of a deck with explicit 50-ohm terminations, one port driven at a time through its
  50-ohm source resistor (the differential rival: both sides driven in anti-phase, and for its
  common-mode K, the K row's second term, in phase against the bench's mixed-mode kcc_min), the
  S-parameters formed from the node voltages (S11 = 2 v(in)/Vs - 1, S21 = 2 v(out)/Vs) and the
  figures computed here by their own code (the band's edges interpolated where the gain crosses
  its maximum over the sweep less 3 dB, not walked on the grid). Within 0.05 dB, 0.5 % in K,
  one frequency step (0.25 GHz) per edge of the band.
- Iq (bench: `op`, VCC plus VDAC supply current after the trim): a transient without drive
  from the same codes, the supply currents averaged over its last half; within 0.5 %, and the
  current drawn from each supply must be positive.
- OP1dB, Psat, peak PAE (bench: one steered transient per corner, a drive level at a time from
  the previous level's state, Pout from the FFT of v(out), ovflow/rivals/ls.py): at the sweep's
  OP1dB check level and its Psat check level, a separate batch transient from the quiescent
  point at that drive alone (its own sine source and a current sense in the load), run for a
  fixed count of cycles and judged settled by its last windows; Pout as the fundamental of
  v(out) x i(load) (each projected on the drive's frequency by this module's code; the
  cycle-average of v x i, which holds the harmonics too, is printed beside), Pdc as the
  cycle-average power of each supply, PAE from those. Within 0.1 dB in Pout and 2 % (relative)
  in Pdc and PAE. Asserted with them: OP1dB <= Psat <= the sweep's largest Pout, each figure
  inside its level bracket (Pout of the level before and the twin's Pout at its check level),
  the compression the twin sees at each check level, and the peak PAE not below either twin's.
- the stress row: item 3 (bench: each HBT's peak Vcb and reverse Veb from the sweep's saved
  window, ovflow/rivals/ls.py) against ngspice's own `meas MAX` of the same differences in the
  twin transients, for the sweep's worst device at each twin level (within 0.01 of the ratio),
  and the row's item 3 not below any twin level inside its range (up to the Psat drive + 3 dB); item 1 (bench: Iq at VCC and
  VCC + 10 %, one DC sweep) against two transients without drive (within 0.02 of the ratio).
- post-trim error (bench: ovflow/trim/cal.py, its own deck of the rival with a dac5 per stage
  driven by bit sources, the stage current summed over the stage's lower arrays): at each of
  the rivals' corners, the calibration's codes applied to the rival's DC bench
  (ovflow/rivals/dc.py: the bench's own DAC lines and stage sums) and the worst stage error
  against the same targets recomputed here; within 0.1 percentage point.
- worst corner: the corner the spec checker reports as a row's worst must be the one with the
  smallest margin among the corners benched (min for max).

Runs at typ and at the worst corner of each row (this run's figures); writes build/twins/<rival>.json
and prints one line per pair. Exits 1 when a pair differs beyond its tolerance or a twin
cannot run. `--selftest` plants a factor of 2 (a power taken as milliwatts), a flipped sign
and a best corner labelled worst into the comparison and requires each to fail.

  python -m ovflow.rivals.twins ce2 [--selftest]
"""
from __future__ import annotations

import argparse
import json
import re
import sys

import numpy as np

from ovflow import common
from ovflow.report import spec as check_spec
from ovflow.rivals import bench as rb
from ovflow.rivals import dc as rival_dc
from ovflow.rivals import ls as rival_ls
from ovflow.trim import cal as trim_cal

FSTART, FSTOP, NPTS = 1e9, 100e9, 397          # the sp bench's grid (0.25 GHz steps)
TOL = dict(gain_db=("abs", 0.05), s11_db=("abs", 0.05), k_min=("rel", 0.005),
           kcc_min=("rel", 0.005),    # the differential rival's common-mode K (the K row's term)
           # the band: the twin interpolates each edge between grid points, the bench keeps
           # the last grid point inside: up to one 0.25 GHz step per edge
           bw3db_ghz=("abs", 0.5 + 1e-9), iq_ma=("rel", 0.005),
           pout_dbm=("abs", 0.1), pdc_mw=("rel", 0.02), pae_pct=("rel", 0.02),
           # stress row: item 3 (peak junction voltage over its limit, worst device of a level)
           # and item 1 (Iq rise at VCC + 10 % over its 10 % limit), both absolute
           junction_ratio=("abs", 0.01), avalanche_ratio=("abs", 0.02),
           # post-trim error, percentage points (the row's unit)
           trim_err_pct=("abs", 0.1))
ROW_OF = dict(gain_db="gain", s11_db="s11", k_min="kmin", bw3db_ghz="bw3db", iq_ma="iq")
LS_ROW_OF = dict(op1db_dbm="op1db", psat_dbm="psat", pae_peak_pct="pae", stress_ratio="stress")
# A large-signal twin runs LS_CYCLES[0] cycles from the quiescent point, LS_CYCLES[1] if that
# has not settled; settled: the last two windows of LS_WINDOW cycles agree within the sweep's
# limits and the last window is within them of the one LS_TREND windows before (a slow drift
# left would show there). Only the last LS_KEEP cycles are saved.
LS_CYCLES = (300, 600)
LS_WINDOW, LS_TREND, LS_KEEP = 10, 10, 110


def ac_deck(rival: str, corner: str, sets: list[str], fwd: bool, tag: str,
           common_mode: bool = False) -> np.ndarray:
    """One AC run, one port driven through 50 ohm (fwd: the input), the other terminated in
    50 ohm; returns rows of f, then (re, im) of v at the driven and the other port (per side
    for the differential rival: p then n; its sides driven in anti-phase, or in phase with
    common_mode)."""
    mode = "_cm" if common_mode else ""
    d, siz, tech = rb.prepare(rival, "twin_ac", corner, f"{tag}_{'fwd' if fwd else 'rev'}{mode}", sets)
    fields = rb.common_fields(rival, corner, siz, tech)
    z = f"{rb.Z0:g}"
    if rb.is_diff(rival):
        a, b = (("inp", "inn"), ("outp", "outn")) if fwd else (("outp", "outn"), ("inp", "inn"))
        ports = (f"VSP sp 0 dc 0 ac 1\nRSP sp {a[0]} {z}\nVSN sn 0 dc 0 ac 1 {0 if common_mode else 180}\n"
                 f"RSN sn {a[1]} {z}\nRTP {b[0]} 0 {z}\nRTN {b[1]} 0 {z}")
        vecs = f"v({a[0]}) v({a[1]}) v({b[0]}) v({b[1]})"
    else:
        a, b = ("in", "out") if fwd else ("out", "in")
        ports = f"VS s 0 dc 0 ac 1\nRS s {a} {z}\nRT {b} 0 {z}"
        vecs = f"v({a}) v({b})"
    text = "\n".join([f"* AC twin of the sp bench: {rival} {corner}, {'input' if fwd else 'output'} driven",
                      fields["LIBS"], fields["NETLIST"], fields["SUPPLY"], ports, fields["DUT"],
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      f"ac lin {NPTS} {FSTART:g} {FSTOP:g}", f"wrdata ac.dat {vecs}", ".endc", ".end"])
    deck = rb.write_deck(d, "ac.cir", text)
    rb.run(deck)
    if not (d / "ac.dat").is_file():
        raise common.OvError(f"AC twin wrote no data (see {d})")
    return rb.read_wrdata(d / "ac.dat")


def s_from_ac(rival: str, fw: np.ndarray, rv: np.ndarray, common_mode: bool = False):
    """f and S11, S21, S12, S22 (differential rival: the differential-mode ones, or with
    common_mode the common-mode ones) from the two AC runs (source 1 V per side, 50 ohm per
    side)."""
    cx = lambda a, k: a[:, 1 + 2 * k] + 1j * a[:, 2 + 2 * k]
    f = fw[:, 0]
    if common_mode:
        # both sides in phase, 1 V behind 50 ohm each: 1 V behind 25 ohm, the common mode's
        # reference; matched gives v(p) + v(n) = 1
        c_in, c_out = cx(fw, 0) + cx(fw, 1), cx(fw, 2) + cx(fw, 3)
        s11, s21 = c_in - 1, c_out
        s22, s12 = cx(rv, 0) + cx(rv, 1) - 1, cx(rv, 2) + cx(rv, 3)
    elif rb.is_diff(rival):
        d_in = cx(fw, 0) - cx(fw, 1)       # driven pair: v(p) - v(n); matched gives 1
        d_out = cx(fw, 2) - cx(fw, 3)
        s11, s21 = d_in - 1, d_out
        d_in_r, d_out_r = cx(rv, 0) - cx(rv, 1), cx(rv, 2) - cx(rv, 3)
        s22, s12 = d_in_r - 1, d_out_r
    else:
        s11, s21 = 2 * cx(fw, 0) - 1, 2 * cx(fw, 1)
        s22, s12 = 2 * cx(rv, 0) - 1, 2 * cx(rv, 1)
    return f, s11, s21, s12, s22


def junction_ratio(vcb_pk: float, veb_pk: float, soa: dict) -> float:
    """Stress item 3 of one HBT: the larger of its peak Vcb over BVCBO and its peak reverse Veb
    over BVEBO."""
    return max(vcb_pk / soa["bvcbo_v"], veb_pk / soa["bvebo_v"])


def worst_device(ratios: dict) -> str:
    """The HBT with the greatest stress ratio (the first of equals)."""
    return max(ratios, key=ratios.get)


def worst_corner(row: dict, by_corner: dict) -> str:
    """The corner where a row's figures ({corner: {figure: value}}) leave the least margin,
    every figure the row judges counted (check_spec.row_value: the K row's common mode too)."""
    m = {c: check_spec.margin(row, v[1][0]) for c, f in by_corner.items()
         if (v := check_spec.row_value(row, {k: (x, "") for k, x in f.items()}))}
    return min(m, key=m.get)


def figures(f, s11, s21, s12, s22) -> dict:
    """The small-signal figures by this module's own code (definitions as in docs/rivals.md)."""
    db = lambda x: 20 * np.log10(np.abs(x))
    i0 = int(np.argmin(np.abs(f - rb.F0)))
    g = db(s21)
    delta = s11 * s22 - s12 * s21
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))
    return dict(gain_db=float(g[i0]), s11_db=float(db(s11)[i0]), k_min=float(np.min(k)),
                bw3db_ghz=band_width(f, g))


def band_width(f: np.ndarray, g: np.ndarray) -> float:
    """The 3-dB bandwidth by this module's own route: the edges are where the gain crosses
    its maximum over the whole sweep less 3 dB, interpolated linearly in dB between grid
    points, on each side of the maximum; the band counts only when it holds F0 (else 0)."""
    ip = int(np.argmax(g))
    floor = g[ip] - 3
    below = np.flatnonzero(g < floor)
    left, right = below[below < ip], below[below > ip]

    def cross(i, j):   # f where the gain passes the floor between points i and j
        return f[i] + (f[j] - f[i]) * (floor - g[i]) / (g[j] - g[i])
    f_lo = cross(left[-1], left[-1] + 1) if left.size else f[0]
    f_hi = cross(right[0] - 1, right[0]) if right.size else f[-1]
    return float((f_hi - f_lo) / 1e9) if f_lo <= rb.F0 <= f_hi else 0.0


def iq_twin(rival: str, corner: str, sets: list[str], tag: str, vcc: float = rb.VCC,
            scales=()) -> tuple[float, float, float]:
    """(Iq mA, VCC supply mA, VDAC supply mA): transient without drive, averaged over its
    second half, the RF pins terminated as in the DC bench."""
    d, siz, tech = rb.prepare(rival, "twin_tran", corner, tag, sets, scales)
    fields = rb.common_fields(rival, corner, siz, tech, vcc)
    t_end, step = 4e-9, 1 / rb.F0 / 64
    text = "\n".join([f"* Iq twin of the dc bench: {rival} {corner}, transient without drive",
                      fields["LIBS"], fields["NETLIST"], fields["SUPPLY"], rival_dc.loads(rival),
                      fields["DUT"], ".control", "set num_threads=1",
                      f"tran {step:.6g} {t_end:g} 0 {step:.6g}",
                      f"meas tran isup avg i(vcc) from={t_end / 2:g} to={t_end:g}",
                      f"meas tran idac avg i(vdac) from={t_end / 2:g} to={t_end:g}", ".endc", ".end"])
    deck = rb.write_deck(d, "tran.cir", text)
    out = rb.run(deck)
    vals = {}
    for l in out.splitlines():
        p = l.split("=")
        if len(p) >= 2 and p[0].strip() in ("isup", "idac"):
            vals[p[0].strip()] = float(p[1].split()[0])
    if set(vals) != {"isup", "idac"}:
        raise common.OvError(f"Iq twin: no supply averages (see {d})")
    isup, idac = -vals["isup"] * 1e3, -vals["idac"] * 1e3   # drawn from the supplies: positive
    return isup + idac, isup, idac


def ls_twin(rival: str, corner: str, rec: dict, pin: float, tag: str) -> dict:
    """A batch transient from the quiescent point at one drive level (the sweep's netlist view,
    trim codes and numerics; its own sources and load sense). Returns Pout (fundamental and
    total), Pdc, PAE, Idc and the cycles run."""
    lump = bool(rec.get("lump", False))
    ns = int(rec["ns"])
    T = 1 / rb.F0
    diff = rb.is_diff(rival)
    n_src = 2 if diff else 1
    amp = float(np.sqrt(8 * rb.Z0 * 10 ** (pin / 10) * 1e-3 / n_src))  # open-circuit peak, per source
    for ncyc in LS_CYCLES:
        d, siz, tech = rb.prepare(rival, "twin_ls", corner, f"{tag}_{ncyc}", rec["sets"],
                                  rec["scales"], lump=lump)
        # the sweep's supply and numerics (its record), its netlist view
        fields = rb.common_fields(rival, corner, siz, tech, float(rec["vcc"]), fold_dac=lump)
        devs = rb.hbts(rival, d, tech)
        soa = tech["soa"]
        # every HBT's peak Vcb and reverse Veb over the last window, by ngspice's own meas
        node = lambda n: "0" if n == "0" else f"v({n})"
        t_a, t_b = (ncyc - LS_WINDOW) * T, ncyc * T
        meas = []
        for i, h in enumerate(devs):
            meas += [f"let ovcb{i} = {node(h['c'])} - {node(h['b'])}",
                     f"let oveb{i} = {node(h['e'])} - {node(h['b'])}",
                     f"meas tran vcbpk{i} MAX ovcb{i} from={t_a:.9g} to={t_b:.9g}",
                     f"meas tran vebpk{i} MAX oveb{i} from={t_a:.9g} to={t_b:.9g}"]
        dev_nodes = sorted({f"v({n})" for h in devs for n in (h["c"], h["b"], h["e"]) if n != "0"})
        z = f"{rb.Z0:g}"
        if diff:
            ports = [f"VSP sp 0 dc 0 sin(0 {amp:.9g} {rb.F0:g})", f"RSP sp inp {z}",
                     f"VSN sn 0 dc 0 sin(0 {-amp:.9g} {rb.F0:g})", f"RSN sn inn {z}",
                     "VILP outp olp 0", f"RLP olp 0 {z}", "VILN outn oln 0", f"RLN oln 0 {z}"]
            vecs = "v(outp) i(vilp) v(outn) i(viln) i(vcc) i(vdac)"
        else:
            ports = [f"VS s 0 dc 0 sin(0 {amp:.9g} {rb.F0:g})", f"RS s in {z}",
                     "VIL out ol 0", f"RL ol 0 {z}"]
            vecs = "v(out) i(vil) i(vcc) i(vdac)"
        step = T / ns
        text = "\n".join([f"* Large-signal twin of the drive sweep: {rival} {corner}, Pin {pin:g} dBm "
                          f"from the quiescent point, {ncyc} cycles", ".option warn=1",
                          fields["LIBS"], fields["NETLIST"], fields["SUPPLY"], *ports, fields["DUT"],
                          f".save {vecs} {' '.join(dev_nodes)}", ".control", "set num_threads=1",
                          "set wr_singlescale", "set wr_vecnames",
                          rec.get("options", rival_ls.OPTIONS).strip().splitlines()[-1],
                          f"tran {step:.6g} {ncyc * T:.9g} {(ncyc - LS_KEEP) * T:.9g} {step:.6g}",
                          *meas, "linearize", f"wrdata twin.dat {vecs}", ".endc", ".end"])
        deck = rb.write_deck(d, "twin.cir", text)
        out = rb.run(deck)
        pk = {}
        for l in out.splitlines():
            m = re.match(r"^\s*(vcbpk|vebpk)(\d+)\s*=\s*(\S+)", l)
            if m:
                pk[(m.group(1), int(m.group(2)))] = float(m.group(3))
        if len(pk) != 2 * len(devs):
            raise common.OvError(f"large-signal twin: {len(pk)} junction peaks measured for "
                                 f"{len(devs)} HBTs (see {d})")
        junction = {h["name"]: junction_ratio(pk[("vcbpk", i)], pk[("vebpk", i)], soa)
                    for i, h in enumerate(devs)}
        if not (d / "twin.dat").is_file():
            raise common.OvError(f"large-signal twin wrote no data (see {d})")
        a = rb.read_wrdata(d / "twin.dat")
        t = a[:, 0]
        wins = []
        w = 2 * np.pi * rb.F0
        for k in range(LS_TREND + 1):
            t1 = (ncyc - k * LS_WINDOW) * T
            m = (t >= t1 - LS_WINDOW * T - step / 2) & (t < t1 - step / 2)
            tt = t[m]
            pf = pt = 0.0
            for j in range(n_src):
                v, i = a[m, 1 + 2 * j], a[m, 2 + 2 * j]
                v1 = 2 * np.mean(v * np.exp(-1j * w * tt))
                i1 = 2 * np.mean(i * np.exp(-1j * w * tt))
                pf += 0.5 * float(np.real(v1 * np.conj(i1)))
                pt += float(np.mean(v * i))
            ivcc, idac = -float(np.mean(a[m, -2])), -float(np.mean(a[m, -1]))
            # the supplies are DC: the cycle-average power is V x the average current
            pdc = float(rec["vcc"]) * ivcc + rb.VCC * idac
            wins.append(dict(pf=pf, pt=pt, pdc=pdc, idc=ivcc))
        db = lambda p: 10 * np.log10(max(p, 1e-30) / 1e-3)
        last, prev, old = wins[0], wins[1], wins[LS_TREND]
        ok = (abs(db(last["pf"]) - db(prev["pf"])) <= rival_ls.SETTLE_DB
              and abs(last["idc"] / prev["idc"] - 1) <= rival_ls.SETTLE_REL
              and abs(db(last["pf"]) - db(old["pf"])) <= rival_ls.SETTLE_DB
              and abs(last["idc"] / old["idc"] - 1) <= rival_ls.SETTLE_REL)
        if ok:
            pin_w = 10 ** (pin / 10) * 1e-3
            return dict(pout_dbm=db(last["pf"]), pout_total_dbm=db(last["pt"]),
                        pdc_mw=last["pdc"] * 1e3, idc_ma=last["idc"] * 1e3,
                        pae_pct=100 * (last["pf"] - pin_w) / last["pdc"], cycles=ncyc,
                        junction=junction)
    raise common.OvError(f"large-signal twin {rival} {corner} at {pin:g} dBm did not settle in "
                         f"{LS_CYCLES[-1]} cycles")


def ls_pairs(rival: str, corner: str, rec: dict) -> tuple[list[dict], list[str]]:
    """The twin at the sweep's OP1dB and Psat check levels: level pairs and figure assertions."""
    pairs, fails = [], []
    soa = common.load_tech()["soa"]
    levels = rec["levels"]
    checks = {}
    for what, key in (("op1", "tstep_op1"), ("psat", "tstep")):
        c = rec.get(key)
        if not c:
            fails.append(f"{corner}: the sweep has no {what} check level to twin")
            continue
        checks[what] = float(c["pin_dbm"])
    twins = {}
    for pin in sorted(set(checks.values())):
        lv = [l for l in levels if abs(l["pin_dbm"] - pin) < 1e-9]
        if not lv:
            fails.append(f"{corner}: no sweep level at {pin:g} dBm")
            continue
        tw = ls_twin(rival, corner, rec, pin, f"{corner}_{pin:g}")
        twins[pin] = tw
        for fig in ("pout_dbm", "pdc_mw", "pae_pct"):
            dlt, tol, ok = differ(fig, lv[0][fig], tw[fig])
            pairs.append(dict(corner=corner, figure=f"{fig}@{pin:g}dBm", bench=float(lv[0][fig]),
                              twin=float(tw[fig]), diff=dlt, tol=tol, kind=TOL[fig][0], ok=bool(ok),
                              note=f"twin total v x i {tw['pout_total_dbm']:.3f} dBm, {tw['cycles']} cycles"
                              if fig == "pout_dbm" else ""))
            if not ok:
                fails.append(f"{corner} {fig} at {pin:g} dBm: sweep {lv[0][fig]:.6g}, twin "
                             f"{tw[fig]:.6g} ({TOL[fig][0]} diff {dlt:.3g} > {tol:g})")
        # stress item 3 at this level: the sweep's worst device there against the twin's meas
        jn = {dv["name"]: junction_ratio(dv["vcb_pk"], dv["veb_pk"], soa) for dv in lv[0]["devices"]}
        worst = worst_device(jn)
        if worst not in tw["junction"]:
            fails.append(f"{corner}: the sweep's device {worst} is not in the twin's netlist")
        else:
            dlt, tol, ok = differ("junction_ratio", jn[worst], tw["junction"][worst])
            pairs.append(dict(corner=corner, figure=f"junction_ratio@{pin:g}dBm", bench=jn[worst],
                              twin=tw["junction"][worst], diff=dlt, tol=tol, kind="abs", ok=ok,
                              note=worst))
            if not ok:
                fails.append(f"{corner} junction ratio of {worst} at {pin:g} dBm: sweep {jn[worst]:.4g}, "
                             f"twin {tw['junction'][worst]:.4g} (abs diff {dlt:.3g} > {tol:g})")
            tw_worst = tw["junction"][worst_device(tw["junction"])]
            # the row reads the levels up to the Psat drive + 3 dB only (stress_pin_max_dbm)
            in_range = pin <= rec.get("stress_pin_max_dbm", float("inf")) + 1e-6
            if in_range and rec["stress_junction_ratio"] < tw_worst - tol:
                fails.append(f"{corner}: stress item 3 {rec['stress_junction_ratio']:.4g} below the "
                             f"twin's {tw_worst:.4g} at {pin:g} dBm (min for max)")
    fails += ls_assertions(corner, rec, checks, twins)
    # stress item 1: one DC sweep of VCC (the sweep's bench) against two transients (the twin)
    if "stress_avalanche_ratio" not in rec:
        fails.append(f"{corner}: the sweep has no stress item 1 to twin")
    else:
        tw_a = avalanche_twin(rival, corner, rec, corner)
        dlt, tol, ok = differ("avalanche_ratio", rec["stress_avalanche_ratio"], tw_a)
        pairs.append(dict(corner=corner, figure="avalanche_ratio", bench=float(rec["stress_avalanche_ratio"]),
                          twin=float(tw_a), diff=dlt, tol=tol, kind="abs", ok=ok, note=""))
        if not ok:
            fails.append(f"{corner} stress item 1: sweep {rec['stress_avalanche_ratio']:.4g}, twin "
                         f"{tw_a:.4g} (abs diff {dlt:.3g} > {tol:g})")
    return pairs, fails


def avalanche_twin(rival: str, corner: str, rec: dict, tag: str) -> float:
    """Stress item 1 from two transients without drive (the Iq twin's deck) at VCC and at
    VCC + 10 %: their average supply currents, the rise over the 10 % limit."""
    v0 = float(rec["vcc"])
    v1 = v0 * (1 + rival_ls.AVALANCHE_VCC_STEP)
    lo = iq_twin(rival, corner, rec["sets"], f"{tag}_aval_lo", v0, rec["scales"])[0]
    hi = iq_twin(rival, corner, rec["sets"], f"{tag}_aval_hi", v1, rec["scales"])[0]
    return (hi / lo - 1) / rival_ls.AVALANCHE_LIMIT


def ls_assertions(corner: str, rec: dict, checks: dict, twins: dict) -> list[str]:
    """Figure-level checks of the sweep's OP1dB, Psat and peak PAE against the twins."""
    bad = []
    tol = TOL["pout_dbm"][1]
    op1, psat, pmax = rec["op1db_dbm"], rec["psat_dbm"], rec["pout_max_dbm"]
    if not (op1 <= psat + 1e-9 <= pmax + 2e-9):
        bad.append(f"{corner}: OP1dB {op1:.3f} <= Psat {psat:.3f} <= largest Pout {pmax:.3f} fails")
    pins = [l["pin_dbm"] for l in rec["levels"]]
    for what, fig, comp in (("op1", op1, 1.0), ("psat", psat, rival_ls.PSAT_COMPRESSION_DB)):
        if what not in checks or checks[what] not in twins:
            continue
        pin = checks[what]
        tw = twins[pin]
        k = pins.index(pin)
        below = rec["levels"][k - 1]["pout_dbm"] if k > 0 else -np.inf
        if not (below - 1e-9 <= fig <= tw["pout_dbm"] + tol):
            bad.append(f"{corner}: {what} {fig:.3f} dBm outside its bracket ({below:.3f} .. twin "
                       f"{tw['pout_dbm']:.3f} dBm at {pin:g} dBm)")
        g_twin = tw["pout_dbm"] - pin
        if g_twin > rec["gain_ss_db"] - comp + tol:
            bad.append(f"{corner}: at the {what} check level the twin's gain {g_twin:.2f} dB is not "
                       f"compressed by {comp:g} dB from {rec['gain_ss_db']:.2f} dB")
    for pin, tw in twins.items():
        if rec["pae_peak_pct"] < tw["pae_pct"] * (1 - TOL["pae_pct"][1]):
            bad.append(f"{corner}: peak PAE {rec['pae_peak_pct']:.2f} % below the twin's "
                       f"{tw['pae_pct']:.2f} % at {pin:g} dBm")
    return bad


def trim_pairs(rival: str, form: str) -> tuple[list[dict], list[str]]:
    """The calibration's post-trim error at each rival corner against the rival DC bench at the
    calibration's codes."""
    tech = common.load_tech()
    cfg = trim_cal.load_config(common.ROOT / "benches" / "trim" / f"{rival}.toml")
    p = rb.BUILD / cfg["design"] / "trim" / f"codes_{form}.json"
    if not p.is_file():
        return [], [f"no trim calibration ({form}) in this run to twin"]
    results = json.loads(p.read_text())
    pairs, fails = [], []
    for cname in ("typ", "slow", "fast"):
        c = tech["corners"][cname]
        want = [f".lib {tech['models']['hbt_lib']} {c['hbt']}", f".lib {tech['models']['mos_lib']} {c['mos']}",
                f".temp {c['temp_c']}"]
        match = [r for r in results if all(w in r["libs"].splitlines() for w in want)]
        if not match:
            fails.append(f"{cname}: no calibrated model set matches the corner")
            continue
        r = match[0]
        sets, targets = [], {}
        for st in cfg["stage"]:
            k = int(st["pin"][-1])
            sets.append(f"par.code{k}={r['stages'][st['name']]['code']}")
            targets[str(k)] = r["stages"][st["name"]]["target_ma"]
        d = rival_dc.run_dc(rival, cname, "twin_trim", sets=sets)
        errs = [100 * (d["stage_ma"][k] / t - 1) for k, t in targets.items()]
        twin = trim_cal.worst_post_err(dict(stages={k: dict(post_err_pct=e) for k, e in zip(targets, errs)}))
        bench = trim_cal.worst_post_err(r)
        dlt, tol, ok = differ("trim_err_pct", bench, twin)
        pairs.append(dict(corner=cname, figure="trim_err_pct", bench=float(bench), twin=float(twin),
                          diff=dlt, tol=tol, kind="abs", ok=ok,
                          note=", ".join(sets) + f" ({r['combo']})"))
        if not ok:
            fails.append(f"{cname} post-trim error: calibration {bench:.4g} %, DC bench at its codes "
                         f"{twin:.4g} % (abs diff {dlt:.3g} > {tol:g})")
    return pairs, fails


def differ(fig: str, bench: float, twin: float) -> tuple[float, float, bool]:
    """(difference, tolerance, within): absolute or relative as TOL states."""
    kind, tol = TOL[fig]
    if not (np.isfinite(bench) and np.isfinite(twin)):
        return float("inf"), tol, False
    dlt = abs(bench - twin) if kind == "abs" else abs(bench - twin) / max(abs(twin), 1e-30)
    return float(dlt), tol, bool(dlt <= tol)


def worst_corner_ok(row: dict, by_corner: dict, claimed: str) -> bool:
    """The corner claimed as the row's worst has the smallest margin (min for max)."""
    m = {c: check_spec.margin(row, v) for c, v in by_corner.items()}
    return m[claimed] <= min(m.values()) + 1e-12


def load_figs(rival: str, bench: str) -> dict:
    out = {}
    for p in sorted((rb.BUILD / rival / "figures").glob(f"{bench}_*.json")):
        d = json.loads(p.read_text())
        out[d["corner"]] = d["figures"]
    return out


def selftest(rows: dict) -> list[str]:
    """Planted cases the comparison must reject."""
    bad = []
    g = 20.0
    if differ("gain_db", g + 10 * np.log10(2) * 2, g)[2]:   # a voltage gain off by 2
        bad.append("a gain off by a factor of 2 passed")
    if differ("iq_ma", 38.0 * 1e3, 38.0)[2]:                # a current in A taken as mA
        bad.append("an Iq in the wrong unit passed")
    if differ("iq_ma", -38.0, 38.0)[2]:                     # sign flipped
        bad.append("an Iq with its sign flipped passed")
    if differ("s11_db", 15.0, -15.0)[2]:                    # swapped sense
        bad.append("an S11 with its sign flipped passed")
    if differ("k_min", 3.0, 1.5)[2]:                        # max for min
        bad.append("a K max reported as the minimum passed")
    # the band from the gain's maximum over the whole sweep: a 28 dB resonance at 16 GHz on a
    # broad 22 dB shoulder (21.5 dB at 30 GHz) has no 3-dB band at 30 GHz, though the band
    # around the largest gain inside 20-40 GHz would span 10-34 GHz; a curve that peaks at
    # 27.5 GHz with 3-dB points at 23 and 32 GHz has 9 GHz
    fg = np.linspace(FSTART, FSTOP, NPTS)
    peak16 = 22.0 - 2.0 * ((fg - 22e9) / 10e9) ** 2 + 6.0 * np.exp(-((fg - 16e9) / 1e9) ** 2)
    peak27 = 23.0 - 3.0 * ((fg - 27.5e9) / 4.5e9) ** 2
    if band_width(fg, peak16) != 0.0:
        bad.append("a band measured from a local maximum instead of the sweep's passed")
    if abs(band_width(fg, peak27) - 9.0) > 0.05:
        bad.append(f"a 9 GHz band came out {band_width(fg, peak27):.2f} GHz")
    if worst_corner_ok(rows["gain"], {"typ": 22.0, "slow": 18.0, "fast": 27.0}, "fast"):
        bad.append("the best gain corner labelled worst passed")
    if not worst_corner_ok(rows["gain"], {"typ": 22.0, "slow": 18.0, "fast": 27.0}, "slow"):
        bad.append("the worst gain corner was refused")
    # large signal: a Pout in watts taken as milliwatts, a Pdc off by 2, a PAE with its sign
    # flipped, a Psat below OP1dB (min for max), a peak PAE below a level's, and one figure just
    # past its tolerance while the rest are inside it
    if differ("pout_dbm", 14.0 - 30.0, 14.0)[2]:
        bad.append("a Pout in W taken as mW passed")
    if differ("pdc_mw", 2 * 120.0, 120.0)[2]:
        bad.append("a Pdc off by a factor of 2 passed")
    if differ("pae_pct", -20.0, 20.0)[2]:
        bad.append("a PAE with its sign flipped passed")
    if differ("pout_dbm", 14.0 + 0.101, 14.0)[2] or not differ("pout_dbm", 14.0 + 0.099, 14.0)[2]:
        bad.append("the Pout tolerance does not cut at 0.1 dB")
    if differ("junction_ratio", 2 * 0.45, 0.45)[2]:          # a peak off by 2 (Vce for Vcb...)
        bad.append("a junction ratio off by a factor of 2 passed")
    if differ("junction_ratio", 0.45 + 0.0101, 0.45)[2] or not differ("junction_ratio", 0.45 + 0.0099, 0.45)[2]:
        bad.append("the junction tolerance does not cut at 0.01")
    if differ("avalanche_ratio", -0.3, 0.3)[2]:              # a fall taken as a rise
        bad.append("an avalanche item with its sign flipped passed")
    if differ("trim_err_pct", 0.8, -0.8)[2]:                  # an error with its sign flipped
        bad.append("a post-trim error with its sign flipped passed")
    if differ("trim_err_pct", 0.5 + 0.101, 0.5)[2] or not differ("trim_err_pct", 0.5 + 0.099, 0.5)[2]:
        bad.append("the post-trim tolerance does not cut at 0.1 point")
    lv = [dict(pin_dbm=-30.0, pout_dbm=-8.0), dict(pin_dbm=-10.0, pout_dbm=11.0),
          dict(pin_dbm=-6.0, pout_dbm=13.0), dict(pin_dbm=0.0, pout_dbm=14.0)]
    rec = dict(levels=lv, op1db_dbm=12.5, psat_dbm=14.0, pout_max_dbm=14.0, gain_ss_db=22.0,
               pae_peak_pct=20.0)
    tw = {-6.0: dict(pout_dbm=13.0, pae_pct=18.0), 0.0: dict(pout_dbm=14.0, pae_pct=19.0)}
    checks = dict(op1=-6.0, psat=0.0)
    if ls_assertions("selftest", rec, checks, tw):
        bad.append("a consistent sweep failed the large-signal assertions")
    if not ls_assertions("selftest", dict(rec, op1db_dbm=14.5, psat_dbm=12.5), checks, tw):
        bad.append("a Psat below OP1dB passed")
    if not ls_assertions("selftest", dict(rec, pae_peak_pct=17.0), checks, tw):
        bad.append("a peak PAE below a twin's level passed")
    if not ls_assertions("selftest", rec, checks, {**tw, -6.0: dict(pout_dbm=16.5, pae_pct=18.0)}):
        bad.append("a check level without 1 dB of compression passed")
    return bad


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rival", choices=rb.rival_netlist.RIVALS)
    ap.add_argument("--selftest", action="store_true", help="only the planted comparison cases")
    ap.add_argument("--form", choices=("short", "long"), default="short",
                    help="which trim calibration to twin (codes_<form>.json)")
    ap.add_argument("--small-signal-only", action="store_true",
                    help="leave the drive sweeps' twins out (a run without drive sweeps)")
    a = ap.parse_args(argv)
    rows = {r["id"]: r for r in check_spec.load_rows(common.ROOT / "spec" / "spec.toml")}
    bad = selftest(rows)
    if a.selftest:
        print("\n".join(bad) or "twins selftest: every planted case caught, every consistent case passed")
        return 1 if bad else 0
    if bad:
        print("\n".join(bad))
        return 1
    sp, dc = load_figs(a.rival, "sp"), load_figs(a.rival, "dc")
    if "typ" not in sp or "typ" not in dc:
        common.die(f"{a.rival}: no sp/dc figures at typ in this run (run the benches first)")
    # typ and the worst corner of each row, as this run's figures give them
    corners = {"typ"}
    for fig, row in ROW_OF.items():
        src = dc if fig == "iq_ma" else sp
        if any(set(check_spec.row_figures(rows[row])) & set(f) for f in src.values()):
            corners.add(worst_corner(rows[row], src))
    pairs, fails = [], []
    try:
        for c in sorted(corners):
            if c not in sp or c not in dc:
                fails.append(f"{c}: no sp/dc figures to twin")
                continue
            codes = [f"par.code1={int(dc[c]['code1'])}", f"par.code2={int(dc[c]['code2'])}"]
            fw = ac_deck(a.rival, c, codes, True, c)
            rv = ac_deck(a.rival, c, codes, False, c)
            tw = figures(*s_from_ac(a.rival, fw, rv))
            if rb.is_diff(a.rival):
                # the K row judges the common mode too: its K from the sides driven in phase
                cm = figures(*s_from_ac(a.rival, ac_deck(a.rival, c, codes, True, c, True),
                                        ac_deck(a.rival, c, codes, False, c, True), common_mode=True))
                tw["kcc_min"] = cm["k_min"]
            iq, isup, idac = iq_twin(a.rival, c, codes, c)
            if not (isup > 0 and idac > 0):
                fails.append(f"{c}: current drawn from a supply is not positive (VCC {isup:.3f}, VDAC {idac:.3f} mA)")
            tw["iq_ma"] = iq
            for fig, twin in tw.items():
                bench = (dc if fig == "iq_ma" else sp)[c][fig]
                dlt, tol, ok = differ(fig, bench, twin)
                pairs.append(dict(corner=c, figure=fig, bench=bench, twin=twin, diff=dlt, tol=tol,
                                  kind=TOL[fig][0], ok=ok))
                if not ok:
                    fails.append(f"{c} {fig}: bench {bench:.6g}, twin {twin:.6g} ({TOL[fig][0]} diff {dlt:.3g} > {tol:g})")
    except common.OvError as e:
        fails.append(f"a twin could not run: {e}")
    # large signal: typ and the worst corner of OP1dB, Psat and peak PAE
    ls = {} if a.small_signal_only else load_figs(a.rival, "ls")
    if not a.small_signal_only:
        ls_corners = {"typ"}
        for fig, row in LS_ROW_OF.items():
            if any(fig in f for f in ls.values()):
                ls_corners.add(worst_corner(rows[row], ls))
        for c in sorted(ls_corners):
            p = rb.run_dir(a.rival, "ls", c) / "ls.json"
            if c not in ls or not p.is_file():
                fails.append(f"{c}: no drive sweep in this run to twin")
                continue
            try:
                pr, fl = ls_pairs(a.rival, c, json.loads(p.read_text()))
            except common.OvError as e:
                fails.append(f"a large-signal twin could not run: {e}")
                continue
            pairs += pr
            fails += fl
    # post-trim error at each corner
    if not a.small_signal_only:
        try:
            pr, fl = trim_pairs(a.rival, a.form)
            pairs += pr
            fails += fl
        except common.OvError as e:
            fails.append(f"the post-trim twin could not run: {e}")
    # the corner the spec checker reports as each row's worst must have the smallest margin
    for fig, row in list(ROW_OF.items()) + list(LS_ROW_OF.items()):
        src = dc if fig == "iq_ma" else ls if fig in LS_ROW_OF else sp
        vals = {c: f[fig] for c, f in src.items() if fig in f}
        if not vals:
            continue
        w = check_spec.evaluate([rows[row]], {a.rival: {c: {fig: (v, "twin")} for c, v in vals.items()}})[0]["worst"]
        if not worst_corner_ok(rows[row], vals, w):
            fails.append(f"{fig}: the checker's worst corner {w} is not the smallest margin")
    out = common.ROOT / "build" / "twins"
    out.mkdir(parents=True, exist_ok=True)
    common.write_atomic(out / f"{a.rival}.json", json.dumps(dict(rival=a.rival, pairs=pairs, fails=fails), indent=1))
    for p in pairs:
        print(f"{a.rival} {p['corner']:<5} {p['figure']:<18} bench {p['bench']:>10.5g}  twin {p['twin']:>10.5g}  "
              f"{p['kind']} diff {p['diff']:.3g} (tol {p['tol']:g})  {'ok' if p['ok'] else 'DIFFERS'}"
              + (f"  ({p['note']})" if p.get("note") else ""))
    for f in fails:
        print(f"{a.rival}: TWIN FAIL {f}")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
