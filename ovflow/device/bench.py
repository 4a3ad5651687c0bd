#!/usr/bin/env python3
"""npn13G2 unit-cell characterisation for the PA sizing.

For one corner: CE and cascode units, Nx emitters, swept over collector current density
at VCC = 1.5 V. Per bias point ngspice gives the 50-ohm S-parameters from 10 to 60 GHz;
from them: fT (|h21| at 40 GHz, -20 dB/dec, as the process spec A.s does), fMAX (sqrt(U)
at 40 GHz), MAG/MSG and Rollett K at 30 GHz; the base current (ib_ua, of the CE device) and
the base-emitter voltage's temperature coefficient at constant IC (vbe_tc_mv_k, isothermal
Gummels at +0/+10 K, self-heating off), the isothermal slope dVBE/dln IC (vt_eff_mv, n VT
with the series resistances), and for the base current the same two at constant IB
(vt_b_mv, vbe_tc_ib_mv_k) for the RC-ballast sizing (beta falls with density, so IB is
steeper in VBE than IC: that sets how far a base ballast can equalise the units). Also output curves for the knee voltage, an
le/we probe and (long form) the npn13G2l / npn13G2v comparison.

Usage: python -m ovflow.device.bench --corner typ --form long|short [--out build/device]
"""
from __future__ import annotations

import argparse
import math
import os
import sys
import time
from pathlib import Path
from string import Template

import numpy as np

from ovflow import common
from ovflow.common import OvError

BENCH = common.ROOT / "benches" / "device"
VCC = common.conditions()["vcc"]  # supply of the driver (spec/spec.toml [conditions])
VCE1_CASCODE = 0.6        # CE device's VCE inside the cascode; see docs/device.md
F_EXT = 40e9              # extrapolation frequency of fT/fMAX (process spec A.s)
F_OP = 30e9               # operating frequency
SP_F1, SP_F2, SP_NF = 10e9, 60e9, 11   # 5 GHz steps: holds 30 and 40 GHz exactly

FORMS = {
    # densities in mA per emitter, up to the PCell Icmax
    "long": dict(nx=list(range(1, 11)), jc=np.round(np.arange(0.1, 3.0001, 0.1), 3),
                 vb_step=0.001, lv=True),
    "short": dict(nx=[1, 4, 10], jc=np.round(np.arange(0.25, 3.0001, 0.25), 3),
                  vb_step=0.002, lv=False),
}
CSV_HEADER = ("topology,corner,nx,vbe_v,ic_ma,jc_ma_per_emitter,ft_ghz,fmax_ghz,mag_db,k,"
              "s11_re,s11_im,s12_re,s12_im,s21_re,s21_im,s22_re,s22_im,ib_ua,vbe_tc_mv_k,vt_eff_mv,"
              "vt_b_mv,vbe_tc_ib_mv_k")
TC_DT_K = 10.0            # temperature step of the isothermal Gummels for vbe_tc_mv_k


def tmpl(name: str, **kw) -> str:
    return Template((BENCH / name).read_text()).substitute(**kw)


def unit_netlist(topology: str, npn: str, nx: int, tag: str, b: str, c: str,
                 b2: str = "nb2", geom: str = "") -> str:
    return tmpl(f"unit_{topology}.tmpl", npn=npn, nx=nx, tag=tag, b=b, c=c, b2=b2, geom=geom)


def vb2_line(topology: str) -> str:
    # CB base rides VCE1 above the CE base, so the CE device keeps VCE ~ VCE1 at every bias
    return f"VB2 nb2 nb dc {VCE1_CASCODE}" if topology == "cascode" else "* (no CB base)"


# ---------------------------------------------------------------- two-port figures
def twoport(s: np.ndarray) -> dict:
    """s: (..., 2, 2) complex, 50-ohm. Returns h21, K, MSG, MAG (MSG when K<=1), U."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    h21 = -2 * s21 / ((1 - s11) * (1 + s22) + s12 * s21)
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    msg = abs(s21) / abs(s12)
    stable = k > 1
    mag = np.where(stable, msg * (k - np.sqrt(np.where(stable, k * k - 1, 0))), msg)
    r = s21 / s12
    u = abs(r - 1) ** 2 / (2 * (k * abs(r) - r.real))
    return dict(h21=h21, k=k, msg=msg, mag=mag, u=u)


def read_wrdata(path: Path, ncol: int) -> np.ndarray:
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) != ncol:
            continue
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            continue  # header lines (repeated once per appended block)
    if not rows:
        raise OvError(f"no data in {path}")
    return np.array(rows)


# ---------------------------------------------------------------- passes
def gummel(tech, corner, topology, npn, nxs, run: Path, vb_step, geom: str = "",
           tag: str = "", with_ib: bool = False) -> dict:
    """VBE -> IC per Nx at VCC (DC only, every unit side by side in one deck); with_ib also
    the CE device's base current through its own ammeter (then values are (vb, ic, ib))."""
    units, amms = [], []
    for nx in nxs:
        units.append(f"VI{nx} nc c{nx} dc 0")
        if with_ib:
            units.append(f"VIB{nx} nb b{nx} dc 0")
        units.append(unit_netlist(topology, npn, nx, f"u{nx}", f"b{nx}" if with_ib else "nb",
                                  f"c{nx}", geom=geom))
        amms.append(f"i(VI{nx})")
        if with_ib:
            amms.append(f"i(VIB{nx})")
    out = f"gummel_{topology}{tag}.txt"
    deck = run / f"gummel_{topology}{tag}.cir"
    deck.write_text(tmpl("gummel.cir.tmpl", libs=common.corner_libs(tech, corner),
                         vb2_line=vb2_line(topology), vcc=VCC, units="\n".join(units),
                         vb_start=0.60, vb_stop=1.15, vb_step=vb_step, out=out,
                         ammeters=" ".join(amms)))
    (run / out).unlink(missing_ok=True)
    common.run_ngspice(deck)
    k = 2 if with_ib else 1
    d = read_wrdata(run / out, 1 + k * len(nxs))
    vb = d[:, 0]
    if with_ib:
        return {nx: (vb, d[:, 1 + 2 * i], d[:, 2 + 2 * i]) for i, nx in enumerate(nxs)}
    return {nx: (vb, d[:, 1 + i]) for i, nx in enumerate(nxs)}


def at_ic(vb, ic, y, target) -> float:
    """y (any quantity of the same Gummel) at collector current `target`, log-interpolated."""
    v = vbe_for(vb, ic, target)
    return float(np.interp(v, vb, y))


def ib_and_tc(tech, corner, topology, npn, nxs, run: Path, vb_step) -> dict:
    """Per Nx: functions ic -> base current (A, self-heating on, as biased in the sweep),
    ic -> dVBE/dT at constant IC (V/K; isothermal Gummels at +0 and +TC_DT_K, selft=0) and
    ic -> isothermal dVBE/dln IC (V)."""
    hot = gummel(tech, corner, topology, npn, nxs, run, vb_step, tag="_ib", with_ib=True)
    t0 = gummel(tech, corner, topology, npn, nxs, run, vb_step, geom=" selft=0 dtemp=0",
                tag="_t0", with_ib=True)
    t1 = gummel(tech, corner, topology, npn, nxs, run, vb_step,
                geom=f" selft=0 dtemp={TC_DT_K}", tag="_t1", with_ib=True)
    out = {}
    for nx in nxs:
        vb, ic, ib = hot[nx]

        def ib_at(i, vb=vb, ic=ic, ib=ib):
            # the base ammeter sits in series from the bias node into the base: +Ib
            return at_ic(vb, ic, ib, i)

        def tc_at(i, nx=nx):
            return (vbe_for(*t1[nx][:2], i) - vbe_for(*t0[nx][:2], i)) / TC_DT_K

        def vt_at(i, nx=nx):
            vb0, ic0, _ = t0[nx]
            ok = ic0 > 1e-12
            slope = np.gradient(vb0[ok], np.log(ic0[ok]))
            return at_ic(vb0[ok], ic0[ok], slope, i)

        def vtb_at(i, nx=nx):
            # dVBE/dln IB (isothermal) at the bias where IC = i
            vb0, ic0, ib0 = t0[nx]
            ok = (ic0 > 1e-12) & (ib0 > 1e-15)
            slope = np.gradient(vb0[ok], np.log(ib0[ok]))
            return at_ic(vb0[ok], ic0[ok], slope, i)

        def tcb_at(i, nx=nx):
            # dVBE/dT at constant IB, at the IB that gives IC = i at +0 K
            vb0, ic0, ib0 = t0[nx]
            vb1, _, ib1 = t1[nx]
            target = at_ic(vb0, ic0, ib0, i)
            return (vbe_for(vb1, ib1, target) - vbe_for(vb0, ib0, target)) / TC_DT_K

        out[nx] = (ib_at, tc_at, vt_at, vtb_at, tcb_at)
    return out


def vbe_for(vb, ic, target) -> float:
    """Base voltage giving collector current `target` (log-interpolated, rising part)."""
    ok = ic > 1e-12
    vb, lic = vb[ok], np.log(ic[ok])
    top = int(np.argmax(lic))
    vb, lic = vb[: top + 1], lic[: top + 1]
    if not np.all(np.diff(lic) > 0):
        raise OvError("Gummel curve not monotonic; cannot place bias points")
    lt = math.log(target)
    if not lic[0] <= lt <= lic[-1]:
        raise OvError(f"IC {target * 1e3:.3g} mA outside the Gummel sweep "
                      f"({math.exp(lic[0]) * 1e3:.3g}..{math.exp(lic[-1]) * 1e3:.3g} mA)")
    return float(np.interp(lt, lic, vb))


def sp_sweep(tech, corner, topology, npn, nx, vbes, run: Path, geom: str = "",
             tag: str = "") -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Returns (op rows [vbe, ic, vce_ce, vc], freqs, S[point, freq, 2, 2])."""
    name = f"sp_{topology}_nx{nx}{tag}"
    out_sp, out_op = f"{name}_s.txt", f"{name}_op.txt"
    for f in (out_sp, out_op):
        (run / f).unlink(missing_ok=True)
    deck = run / f"{name}.cir"
    deck.write_text(tmpl(
        "sp_sweep.cir.tmpl", libs=common.corner_libs(tech, corner),
        vb2_line=vb2_line(topology), vcc=VCC,
        unit=unit_netlist(topology, npn, nx, "u", "b", "c", geom=geom),
        vbes=" ".join(f"{v:.6f}" for v in vbes),
        vce_node="umid" if topology == "cascode" else "c",
        nf=SP_NF, f1=SP_F1, f2=SP_F2, out_sp=out_sp, out_op=out_op))
    common.run_ngspice(deck)
    op = read_wrdata(run / out_op, 8)[:, 1::2]          # wrdata: scale,value pairs
    op[:, 1] = -op[:, 1]                                # i(VC) flows into the supply
    sd = read_wrdata(run / out_sp, 9)
    if len(sd) != len(vbes) * SP_NF or len(op) != len(vbes):
        raise OvError(f"{name}: expected {len(vbes)} bias points, ngspice gave "
                      f"{len(op)} op / {len(sd) / SP_NF:g} sp")
    sd = sd.reshape(len(vbes), SP_NF, 9)
    f = sd[0, :, 0]
    c = sd[..., 1::2] + 1j * sd[..., 2::2]              # S11 S12 S21 S22
    s = c.reshape(len(vbes), SP_NF, 2, 2)
    return op, f, s


def figures(f, s):
    """Per bias point: fT, fMAX (GHz) at F_EXT; at F_OP: MAG/MSG (dB), K, S."""
    i_ext = int(np.argmin(abs(f - F_EXT)))
    i_op = int(np.argmin(abs(f - F_OP)))
    assert abs(f[i_ext] - F_EXT) < 1 and abs(f[i_op] - F_OP) < 1
    tp = twoport(s)
    ft = abs(tp["h21"][:, i_ext]) * F_EXT / 1e9
    u = tp["u"][:, i_ext]
    fmax = np.sqrt(np.where(u > 0, u, np.nan)) * F_EXT / 1e9
    mag = 10 * np.log10(tp["mag"][:, i_op])
    # slope of |h21| between 20 and 60 GHz, dB/dec: the -20 dB/dec extrapolation check
    i20, i60 = int(np.argmin(abs(f - 20e9))), int(np.argmin(abs(f - 60e9)))
    slope = 20 * np.log10(abs(tp["h21"][:, i60]) / abs(tp["h21"][:, i20])) / np.log10(3)
    return dict(ft=ft, fmax=fmax, mag=mag, k=tp["k"][:, i_op], s30=s[:, i_op],
                h21_slope=slope, msg=10 * np.log10(tp["msg"][:, i_op]))


def sweep_topology(tech, corner, topology, form, run: Path, npn: str, tick=None) -> list[dict]:
    """tick(label): called after each Nx's sweep (progress line)."""
    cfg = FORMS[form]
    gum = gummel(tech, corner, topology, npn, cfg["nx"], run, cfg["vb_step"])
    extra = ib_and_tc(tech, corner, topology, npn, cfg["nx"], run, cfg["vb_step"])
    rows = []
    for nx in cfg["nx"]:
        vb, ic = gum[nx]
        vbes = [vbe_for(vb, ic, j * 1e-3 * nx) for j in cfg["jc"]]
        op, f, s = sp_sweep(tech, corner, topology, npn, nx, vbes, run)
        fig = figures(f, s)
        if topology == "cascode":
            # The cascode's K < 0 and |S21/S12| ~ 70 make Mason's U denominator
            # 2(K|S21/S12| - Re S21/S12) a near-cancellation: U swings negative or to
            # 800+ GHz "fMAX" at 0.1 mA. Not a usable figure; nan rather than a false one.
            fig["fmax"] = np.full(len(vbes), np.nan)
        if tick:
            tick(f"{topology} Nx={nx}, {len(vbes)} bias points")
        ib_at, tc_at, vt_at, vtb_at, tcb_at = extra[nx]
        for i in range(len(vbes)):
            ic_ma = op[i, 1] * 1e3
            rows.append(dict(topology=topology, corner=corner, nx=nx, vbe_v=op[i, 0],
                             ib_ua=ib_at(op[i, 1]) * 1e6, vbe_tc_mv_k=tc_at(op[i, 1]) * 1e3,
                             vt_eff_mv=vt_at(op[i, 1]) * 1e3, vt_b_mv=vtb_at(op[i, 1]) * 1e3,
                             vbe_tc_ib_mv_k=tcb_at(op[i, 1]) * 1e3,
                             ic_ma=ic_ma, jc_ma_per_emitter=ic_ma / nx,
                             ft_ghz=fig["ft"][i], fmax_ghz=fig["fmax"][i],
                             mag_db=fig["mag"][i], k=fig["k"][i], s=fig["s30"][i],
                             vce_ce=op[i, 2], vc=op[i, 3], h21_slope=fig["h21_slope"][i]))
    for r in rows:
        if abs(r["vc"] - VCC) > 1e-6:
            raise OvError(f"collector not at {VCC} V ({r['vc']:.6f} V): bias feed drops DC")
    return rows


def fmt_row(r: dict) -> str:
    s = r["s"]
    vals = [r["topology"], r["corner"], str(r["nx"])] + [
        f"{r[k]:.6g}" for k in ("vbe_v", "ic_ma", "jc_ma_per_emitter", "ft_ghz", "fmax_ghz",
                                "mag_db", "k")] + [
        f"{x:.6g}" for z in (s[0, 0], s[0, 1], s[1, 0], s[1, 1]) for x in (z.real, z.imag)] + [
        f"{r[k]:.6g}" for k in ("ib_ua", "vbe_tc_mv_k", "vt_eff_mv", "vt_b_mv", "vbe_tc_ib_mv_k")]
    return ",".join(vals)


def write_atomic(path: Path, text: str) -> None:
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


# ---------------------------------------------------------------- knee
def knee(tech, corner, npn, nxs, jcs, gum, run: Path) -> list[dict]:
    """Isothermal IC(VCE) at the VBE giving jc at VCE = VCC, each unit held at its own
    junction temperature rise at that bias. Knee: lowest VCE with IC >= 90 % of IC(VCC).
    Also the VCE where the base current reverses (avalanche), if below 2 V."""
    keys, bias = [], []
    for nx in nxs:
        vb, ic = gum[nx]
        for j, jc in enumerate(jcs):
            keys.append((nx, jc, f"n{nx}j{j}"))
            bias.append(vbe_for(vb, ic, jc * 1e-3 * nx))

    def units(geom):
        out = []
        for (nx, jc, t), v, g in zip(keys, bias, geom):
            out += [f"VB{t} b{t} 0 dc {v:.6f}", f"VI{t} nc c{t} dc 0",
                    unit_netlist("ce", npn, nx, t, f"b{t}", f"c{t}", geom=g)]
        return "\n".join(out)

    deck = run / "junction_temp.cir"
    (run / "junction_temp.txt").unlink(missing_ok=True)
    deck.write_text(tmpl("junction_temp.cir.tmpl", libs=common.corner_libs(tech, corner),
                         units=units([""] * len(keys)), out="junction_temp.txt",
                         probes=" ".join(f"v(x{t}q.t)" for _, _, t in keys)))
    common.run_ngspice(deck)
    dt = read_wrdata(run / "junction_temp.txt", 2 * len(keys))[0, 1::2]

    deck = run / "knee.cir"
    out = "knee.txt"
    (run / out).unlink(missing_ok=True)
    amms = " ".join(f"i(VI{t}) i(VB{t})" for _, _, t in keys)
    deck.write_text(tmpl("knee.cir.tmpl", libs=common.corner_libs(tech, corner),
                         units=units([f" selft=0 dtemp={x:.4f}" for x in dt]),
                         vce_stop=2.0, vce_step=0.005, out=out, ammeters=amms))
    common.run_ngspice(deck)
    d = read_wrdata(run / out, 1 + 2 * len(keys))
    vce = d[:, 0]
    res = []
    for k, (nx, jc, _) in enumerate(keys):
        ic, ib = d[:, 1 + 2 * k], -d[:, 2 + 2 * k]
        ic_vcc = float(np.interp(VCC, vce, ic))
        i0 = int(np.nonzero(ic >= 0.9 * ic_vcc)[0][0])
        vk = float(np.interp(0.9 * ic_vcc, [ic[i0 - 1], ic[i0]], [vce[i0 - 1], vce[i0]]))
        neg = np.nonzero((ib < 0) & (vce > 0.5))[0]
        vrev = float(vce[neg[0]]) if len(neg) else float("nan")
        res.append(dict(nx=nx, jc_ma=jc, vknee_v=vk, ic_vcc_ma=ic_vcc * 1e3, dtemp_k=dt[k],
                        vce_ib_reversal_v=vrev, vce=vce, ic=ic))
    return res


# ---------------------------------------------------------------- le/we probe, L/V
def le_we_probe(tech, corner, npn, run: Path, gum) -> float:
    """Largest |S| change at 30 GHz when le/we are set far from the defaults (Nx=1)."""
    vb, ic = gum[1]
    vbes = [vbe_for(vb, ic, 2e-3)]
    _, _, s0 = sp_sweep(tech, corner, "ce", npn, 1, vbes, run, tag="_geom0")
    _, _, s1 = sp_sweep(tech, corner, "ce", npn, 1, vbes, run,
                        geom=" le=2.5e-6 we=0.2e-6", tag="_geom1")
    return largest_change(s0, s1)


def largest_change(s0: np.ndarray, s1: np.ndarray) -> float:
    """The largest |S1 - S0| over every bias point, frequency and S-parameter."""
    return float(np.max(abs(s1 - s0)))


def lv_compare(tech, corner, run: Path) -> list[dict]:
    """npn13G2 (Nx=1) vs npn13G2l / npn13G2v (Nx=1, le_um of tech) as CE units at VCC."""
    n = tech["npn13G2"]
    devs = [dict(model=tech["models"]["npn"], le_um=n["le_um"], we_um=n["we_um"],
                 icmax_ma=n["icmax_per_emitter_ma"], bvceo_v=n["bvceo_v"],
                 bvcbo_v=n["bvcbo_v"], geom="")]
    for v in tech["npn_variants"].values():
        devs.append(dict(model=v["model"], le_um=v["le_um"], we_um=v["we_um"],
                         icmax_ma=v["icmax_ma_per_um"] * v["le_um"], bvceo_v=v["bvceo_v"],
                         bvcbo_v=v["bvcbo_v"], geom=f" le={v['le_um']}e-6"))
    out = []
    for dv in devs:
        gum = gummel_geom(tech, corner, dv, run)
        jcs = np.linspace(0.05, 1.0, 20) * dv["icmax_ma"]
        vb, ic = gum
        vbes = [vbe_for(vb, ic, j * 1e-3) for j in jcs]
        op, f, s = sp_sweep(tech, corner, "ce", dv["model"], 1, vbes, run, geom=dv["geom"],
                            tag=f"_{dv['model']}")
        fig = figures(f, s)
        i_ft, i_fm = peak_points(fig)
        area = dv["le_um"] * dv["we_um"]
        out.append(dict(model=dv["model"], le_um=dv["le_um"], we_um=dv["we_um"],
                        icmax_ma=dv["icmax_ma"], bvceo_v=dv["bvceo_v"], bvcbo_v=dv["bvcbo_v"],
                        peak_ft_ghz=fig["ft"][i_ft], ic_peak_ft_ma=op[i_ft, 1] * 1e3,
                        peak_fmax_ghz=fig["fmax"][i_fm], ic_peak_fmax_ma=op[i_fm, 1] * 1e3,
                        msg30_db_at_peak_fmax=fig["mag"][i_fm],
                        ma_per_um2_at_peak_fmax=op[i_fm, 1] * 1e3 / area,
                        ic_ma=op[:, 1] * 1e3, ft=fig["ft"], fmax=fig["fmax"]))
    return out


def peak_points(fig: dict) -> tuple[int, int]:
    """The bias points of the peak fT and of the peak fMAX (NaN, an undefined fMAX, left out)."""
    return int(np.nanargmax(fig["ft"])), int(np.nanargmax(fig["fmax"]))


def gummel_geom(tech, corner, dv, run: Path):
    name = f"gummel_{dv['model']}"
    units = ["VI1 nc c1 dc 0", f"Xq c1 nb 0 0 {dv['model']} Nx=1{dv['geom']}"]
    deck = run / f"{name}.cir"
    (run / f"{name}.txt").unlink(missing_ok=True)
    deck.write_text(tmpl("gummel.cir.tmpl", libs=common.corner_libs(tech, corner),
                         vb2_line="* (no CB base)", vcc=VCC, units="\n".join(units),
                         vb_start=0.60, vb_stop=1.15, vb_step=0.002, out=f"{name}.txt",
                         ammeters="i(VI1)"))
    common.run_ngspice(deck)
    d = read_wrdata(run / f"{name}.txt", 2)
    return d[:, 0], d[:, 1]


# ---------------------------------------------------------------- summary, plots
def peak(rows, key):
    """Row with the largest finite `key`, or None (cascode U < 0: fMAX undefined)."""
    ok = [r for r in rows if np.isfinite(r[key])]
    return max(ok, key=lambda r: r[key]) if ok else None


def toml_val(v) -> str:
    if isinstance(v, str):
        return f'"{v}"'
    if isinstance(v, (int, np.integer)):
        return str(int(v))
    return "nan" if not np.isfinite(v) else f"{float(v):.6g}"


def row_table(r: dict) -> str:
    s = r["s"]
    keys = ["topology", "nx", "vbe_v", "ic_ma", "jc_ma_per_emitter", "ft_ghz", "fmax_ghz",
            "mag_db", "k"]
    lines = [f"{k} = {toml_val(r[k])}" for k in keys]
    for nm, z in (("s11", s[0, 0]), ("s12", s[0, 1]), ("s21", s[1, 0]), ("s22", s[1, 1])):
        lines += [f"{nm}_re = {toml_val(z.real)}", f"{nm}_im = {toml_val(z.imag)}"]
    return "\n".join(lines)


def summary_text(tech, corner, form, rows, knees, le_we, lv) -> str:
    n = tech["npn13G2"]
    ce = [r for r in rows if r["topology"] == "ce"]
    cas = [r for r in rows if r["topology"] == "cascode"]
    pft, pfm = peak(ce, "ft_ghz"), peak(ce, "fmax_ghz")
    vknee = max(k["vknee_v"] for k in knees)
    c = tech["corners"][corner]
    out = [f"# npn13G2 unit characterisation, corner {corner} ({c['hbt']}, {c['temp_c']} C), "
           f"form {form}. Written by ovflow/device/bench.py.",
           "# Top-level peaks: CE unit over every Nx and density <= icmax at VCE = 1.5 V.",
           "# fT/fMAX: |h21| and sqrt(U) at 40 GHz extrapolated at -20 dB/dec (proc A.s).",
           f'corner = "{corner}"', f'form = "{form}"',
           f"vcc_v = {VCC}",
           f"vknee_v = {vknee:.4g}   # max over [[knee]]: VCE where IC = 90 % of IC(1.5 V), fixed VBE, isothermal",
           f"icmax_per_emitter_ma = {n['icmax_per_emitter_ma']}   # PCell Icmax (proc ICMAX 3.5)",
           f"bvceo_v = {n['bvceo_v']}   # proc target (min {n['bvceo_min_v']})",
           f"bvcbo_v = {n['bvcbo_v']}   # proc target (min {n['bvcbo_min_v']})",
           f"peak_ft_ghz = {pft['ft_ghz']:.5g}",
           f"jc_peak_ft_ma = {pft['jc_ma_per_emitter']:.4g}",
           f"nx_peak_ft = {pft['nx']}",
           f"peak_fmax_ghz = {pfm['fmax_ghz']:.5g}",
           f"jc_peak_fmax_ma = {pfm['jc_ma_per_emitter']:.4g}",
           f"nx_peak_fmax = {pfm['nx']}",
           f"msg30_db_at_peak_fmax = {pfm['mag_db']:.4g}",
           f"k30_at_peak_fmax = {pfm['k']:.4g}",
           f"h21_slope_db_per_dec_at_peak_ft = {pft['h21_slope']:.3g}   # 20-60 GHz",
           f"le_we_max_abs_ds30 = {le_we:.3g}   # |dS| at 30 GHz, le/we 0.9/0.07 um -> 2.5/0.2 um"]
    if cas:
        cft, cfm = peak(cas, "ft_ghz"), peak(cas, "fmax_ghz")
        vce1 = [r["vce_ce"] for r in cas]
        pmsg = peak(cas, "mag_db")
        out += ["", "[cascode]",
                f"vcb_base_above_ce_base_v = {VCE1_CASCODE}",
                f"vce_ce_min_v = {min(vce1):.4g}", f"vce_ce_max_v = {max(vce1):.4g}",
                f"peak_ft_ghz = {cft['ft_ghz']:.5g}",
                f"jc_peak_ft_ma = {cft['jc_ma_per_emitter']:.4g}",
                "# fMAX from Mason's U is ill-conditioned for the cascode (K < 0): not reported",
                f"peak_fmax_ghz = {toml_val(cfm['fmax_ghz'] if cfm else float('nan'))}",
                f"jc_peak_fmax_ma = {toml_val(cfm['jc_ma_per_emitter'] if cfm else float('nan'))}",
                f"k30_min = {min(r['k'] for r in cas):.4g}",
                f"s22_mag30_max = {max(abs(r['s'][1, 1]) for r in cas):.5g}",
                f"peak_msg30_db = {pmsg['mag_db']:.4g}",
                f"jc_peak_msg30_ma = {pmsg['jc_ma_per_emitter']:.4g}",
                f"k30_at_peak_msg30 = {pmsg['k']:.4g}"]
    for kind, key in (("peak_ft", "ft_ghz"), ("peak_fmax", "fmax_ghz")):
        for topo, rs in (("ce", ce), ("cascode", cas)):
            for nx in sorted({r["nx"] for r in rs}):
                p = peak([r for r in rs if r["nx"] == nx], key)
                if p is not None:
                    out += ["", f"[[{kind}]]", row_table(p)]
    for k in knees:
        out += ["", "[[knee]]", f"nx = {k['nx']}", f"jc_ma = {k['jc_ma']:.4g}",
                f"vknee_v = {k['vknee_v']:.4g}", f"ic_at_vcc_ma = {k['ic_vcc_ma']:.4g}",
                f"junction_rise_k = {k['dtemp_k']:.4g}",
                f"vce_ib_reversal_v = {toml_val(k['vce_ib_reversal_v'])}"]
    for d in lv or []:
        out += ["", "[[lv_compare]]"] + [
            f"{k} = {toml_val(d[k])}" for k in
            ("model", "le_um", "we_um", "icmax_ma", "bvceo_v", "bvcbo_v", "peak_ft_ghz",
             "ic_peak_ft_ma", "peak_fmax_ghz", "ic_peak_fmax_ma", "msg30_db_at_peak_fmax",
             "ma_per_um2_at_peak_fmax")]
    return "\n".join(out) + "\n"


def plots(outdir: Path, corner, rows, knees, lv):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    for topo in ("ce", "cascode"):
        rs = [r for r in rows if r["topology"] == topo]
        if not rs:
            continue
        fig, ax = plt.subplots(1, 2, figsize=(11, 4.2))
        for nx in sorted({r["nx"] for r in rs}):
            q = [r for r in rs if r["nx"] == nx]
            j = [r["jc_ma_per_emitter"] for r in q]
            l, = ax[0].plot(j, [r["ft_ghz"] for r in q], label=f"Nx={nx}")
            ax[0].plot(j, [r["fmax_ghz"] for r in q], "--", color=l.get_color())
            ax[1].plot(j, [r["mag_db"] for r in q], color=l.get_color(), label=f"Nx={nx}")
        ax[0].set(xlabel="JC (mA/emitter)", ylabel="GHz",
                  title=f"{topo} {corner}: fT (solid)" + (", fMAX (dashed)" if topo == "ce" else ""))
        ax[1].set(xlabel="JC (mA/emitter)", ylabel="dB", title="MAG (K>1) / MSG at 30 GHz")
        for a in ax:
            a.grid(True, alpha=0.3)
        ax[0].legend(fontsize=7, ncol=2)
        fig.tight_layout()
        fig.savefig(outdir / f"sweep_{topo}.png", dpi=110)
        plt.close(fig)
    fig, ax = plt.subplots(figsize=(6, 4.2))
    for k in knees:
        ax.plot(k["vce"], k["ic"] * 1e3 / k["nx"], label=f"Nx={k['nx']} {k['jc_ma']:.2g} mA")
        ax.axvline(k["vknee_v"], color="gray", lw=0.5)
    ax.set(xlabel="VCE (V)", ylabel="IC (mA/emitter)", title=f"CE output curves, {corner}")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(outdir / "knee.png", dpi=110)
    plt.close(fig)
    if lv:
        fig, ax = plt.subplots(figsize=(6, 4.2))
        for d in lv:
            l, = ax.plot(d["ic_ma"], d["ft"], label=f"{d['model']} fT")
            ax.plot(d["ic_ma"], d["fmax"], "--", color=l.get_color(), label=f"{d['model']} fMAX")
        ax.set(xscale="log", xlabel="IC (mA), Nx=1", ylabel="GHz",
               title=f"unit-cell choice at VCE 1.5 V, {corner}")
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(outdir / "lv_compare.png", dpi=110)
        plt.close(fig)


# ---------------------------------------------------------------- main
def run(corner: str, form: str, out: Path, nx_override: list[int] | None = None) -> None:
    tech = common.load_tech()
    common.corner(tech, corner)            # unknown corner -> OvError
    common.pdk_dir(tech)                   # missing kit -> OvError
    if form not in FORMS:
        raise OvError(f"unknown form '{form}' (long, short)")
    n = tech["npn13G2"]
    if nx_override is not None:
        bad = [x for x in nx_override if not n["nx_min"] <= x <= n["nx_max"]]
        if bad:
            raise OvError(f"Nx {bad[0]} outside {n['nx_min']}..{n['nx_max']}")
        FORMS[form] = dict(FORMS[form], nx=sorted(set(nx_override)))
    npn = tech["models"]["npn"]
    outdir = out / corner
    outdir.mkdir(parents=True, exist_ok=True)
    rundir = common.prepare_rundir(tech, outdir / "run")
    t0 = time.time()
    rows = []
    gum_ce = None
    done, n_sweeps = [0], 2 * len(FORMS[form]["nx"])

    def tick(label: str) -> None:
        done[0] += 1
        print(f"  device {corner} ({form}) [{done[0]}/{n_sweeps}] {label} ({time.time() - t0:.0f} s)",
              flush=True)
    for topo in ("ce", "cascode"):
        r = sweep_topology(tech, corner, topo, form, rundir, npn, tick)
        rows += r
        write_atomic(outdir / f"sweep_{topo}.csv",
                     CSV_HEADER + "\n" + "\n".join(fmt_row(x) for x in r) + "\n")
    gum_ce = gummel(tech, corner, "ce", npn, sorted({1, max(FORMS[form]["nx"])}), rundir, 0.002)
    ce = [r for r in rows if r["topology"] == "ce"]
    jsel = sorted({1.0, 2.0, 3.0, round(peak(ce, "fmax_ghz")["jc_ma_per_emitter"], 2),
                   round(peak(ce, "ft_ghz")["jc_ma_per_emitter"], 2)})
    knees = knee(tech, corner, npn, sorted(gum_ce), jsel, gum_ce, rundir)
    le_we = le_we_probe(tech, corner, npn, rundir, gum_ce)
    lv = lv_compare(tech, corner, rundir) if FORMS[form]["lv"] else None
    write_atomic(outdir / "summary.toml", summary_text(tech, corner, form, rows, knees, le_we, lv))
    plots(outdir, corner, rows, knees, lv)
    print(f"device {corner} ({form}): {len(rows)} bias points in {time.time() - t0:.0f} s -> {outdir}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--form", default="long")
    ap.add_argument("--nx", type=int, nargs="+", help="override the form's Nx list")
    ap.add_argument("--out", default="build/device")
    a = ap.parse_args(argv)
    try:
        run(a.corner, a.form, Path(a.out), a.nx)
    except OvError as e:
        msg = str(e).splitlines()
        print(f"error: {msg[0]}", file=sys.stderr)
        if len(msg) > 1:
            print("\n".join(msg[1:]), file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
