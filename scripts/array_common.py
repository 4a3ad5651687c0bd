"""Shared pieces of the array benches (scripts/array_dc.py, scripts/array_spread.py).

An array variant is a thermal view (`ovarray thermal`, subckt `<cell>_th C B E SUB`, one
`XQ<i> ... t<i> npn13G2_5t` per unit) of either the pre-layout or the extracted netlist, with
or without mutual coupling. The bench copies the view and puts a 0 V source in series with
every unit's collector (`VM<i>`), so each unit's collector current is measured, not inferred.
"""
from __future__ import annotations

import csv
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import ovtech
from ovtech import OvError

VCE_V = 1.5  # VCC of the spec: the bench holds C at VCC, E and SUB at ground


@dataclass
class Unit:
    index: int
    x_nm: int
    y_nm: int
    nx: int


def read_place(path: Path) -> list[Unit]:
    if not path.is_file():
        raise OvError(f"placement file {path} not found")
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise OvError(f"placement file {path} holds no units")
    return [Unit(int(r["index"]), int(r["x_nm"]), int(r["y_nm"]), int(r["nx"])) for r in rows]


def thermal_views(ovarray: Path, cell: str, sp: Path, place: Path, out_dir: Path, tag: str) -> dict:
    """Write `<tag>_cpl.sp` and `<tag>_nc.sp` thermal views of netlist `sp` through the
    compiler; returns {variant: path}."""
    out_dir.mkdir(parents=True, exist_ok=True)
    views = {}
    for suffix, extra in (("cpl", []), ("nc", ["--no-coupling"])):
        out = out_dir / f"{tag}_{suffix}.sp"
        cmd = [str(ovarray), "thermal", "--cell", cell, "--sp", str(sp), "--place", str(place),
               "--out", str(out), *extra]
        r = subprocess.run(cmd, capture_output=True, text=True)
        if r.returncode != 0:
            raise OvError(f"ovarray thermal failed: {r.stderr.strip()}")
        views[f"{tag}_{suffix}"] = out
    return views


_XQ = re.compile(r"^xq(\d+)$", re.I)


def probed_view(view_text: str, npn_thermal: str) -> tuple[str, list[int]]:
    """The view with `VM<i> <collector net> cm<i> 0` in series with every unit's collector."""
    out, units = [], []
    for line in view_text.splitlines():
        t = line.split()
        m = _XQ.match(t[0]) if t else None
        if m and any(x.lower() == npn_thermal.lower() for x in t):
            i = int(m.group(1))
            orig = t[1]
            t[1] = f"cm{i}"
            out.append(" ".join(t))
            out.append(f"VM{i} {orig} cm{i} 0")
            units.append(i)
        else:
            out.append(line)
    if not units:
        raise OvError(f"thermal view holds no {npn_thermal} units")
    return "\n".join(out) + "\n", sorted(units)


def write_deck(run_dir: Path, name: str, cell: str, view: Path, libs: str, vb: float | str,
               control: str, npn_thermal: str) -> tuple[Path, list[int]]:
    """Deck `<name>.sp` in run_dir: probed copy of the view, VCC at C, base bus at VB."""
    text, units = probed_view(view.read_text(), npn_thermal)
    (run_dir / f"{name}_cell.sp").write_text(text)
    deck = run_dir / f"{name}.sp"
    tmp = deck.with_suffix(".tmp")
    tmp.write_text(f"""* {name}: array bench, {cell}_th at VCE {VCE_V} V
{libs}
.include {name}_cell.sp
VCC cc 0 {VCE_V}
VBB bb 0 {vb}
X1 cc bb 0 0 {cell}_th
.control
{control}
.endc
.end
""")
    tmp.replace(deck)
    return deck, units


def solve_vb(tech: dict, run_dir: Path, name: str, cell: str, view: Path, target_a: float,
             v_lo: float = 0.70, v_hi: float = 1.10, step: float = 0.002) -> float:
    """Base-bus voltage at which the nominal (typ) array draws target_a in total: a DC sweep of
    VB, interpolated in log(I). The bias source the MC then holds fixed."""
    libs = ovtech.corner_libs(tech, "typ")
    out = f"{name}_sweep.txt"
    control = f"dc VBB {v_lo} {v_hi} {step}\nwrdata {out} -i(VCC)"
    deck, _ = write_deck(run_dir, f"{name}_sweep", cell, view, libs, v_lo, control,
                         tech["models"]["npn_thermal"])
    ovtech.run_ngspice(deck)
    d = np.loadtxt(run_dir / out)
    vb, ic = d[:, 0], d[:, 1]
    ok = ic > 0
    vb, ic = vb[ok], ic[ok]
    if ic.size < 2 or ic.max() < target_a:
        raise OvError(f"{name}: total collector current never reaches {target_a*1e3:.2f} mA "
                      f"(max {ic.max()*1e3 if ic.size else 0:.2f} mA at VB <= {v_hi} V)")
    k = int(np.argmax(ic >= target_a))
    lo, hi = max(k - 1, 0), k
    if lo == hi:
        return float(vb[0])
    f = (math.log(target_a) - math.log(ic[lo])) / (math.log(ic[hi]) - math.log(ic[lo]))
    return float(vb[lo] + f * (vb[hi] - vb[lo]))


def measure(tech: dict, run_dir: Path, name: str, cell: str, view: Path, vb: float, runs: int,
            seed: int | None) -> dict:
    """Per-unit collector current (A), temperature rise (K) and dissipation (W).
    runs=0: one nominal (typ) operating point. runs>0: that many Monte Carlo passes with the
    per-instance mismatch sections, `setseed` once and `mc_source` before every pass (so
    every sample is drawn after the seed is set and the runs repeat)."""
    npn_t = tech["models"]["npn_thermal"]
    text, units = probed_view(view.read_text(), npn_t)
    vecs = []
    for i in units:
        vecs += [f"i(v.x1.vm{i})", f"v(x1.t{i})", f"@q.x1.xq{i}.q{tech['models']['npn'].lower()}[p]"]
    prints = "\n".join(f"  print {v}" for v in vecs)
    if runs == 0:
        libs = ovtech.corner_libs(tech, "typ")
        control = f"op\necho \"RUN 0\"\n{prints}"
        n = 1
    else:
        libs = ovtech.corner_libs(tech, "mc", mc=True)
        control = (f"setseed {seed}\nlet run = 0\ndowhile run < {runs}\n  mc_source\n  op\n"
                   f"  echo \"RUN $&run\"\n{prints}\n  let run = run + 1\nend")
        n = runs
    deck, _ = write_deck(run_dir, name, cell, view, libs, f"{vb:.6f}", control, npn_t)
    out = ovtech.run_ngspice(deck)
    return parse_runs(out, units, n, tech["models"]["npn"].lower())


_VAL = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def parse_runs(out: str, units: list[int], n: int, npn: str) -> dict:
    ic = np.full((n, len(units)), np.nan)
    dt = np.full_like(ic, np.nan)
    p = np.full_like(ic, np.nan)
    col = {u: k for k, u in enumerate(units)}
    run = -1
    for line in out.splitlines():
        line = line.strip()
        if line.startswith("RUN "):
            run = int(float(line.split()[1]))
            continue
        m = _VAL.match(line)
        if not m or run < 0:
            continue
        name, val = m.group(1).lower(), float(m.group(2))
        if (mm := re.fullmatch(r"i\(v\.x1\.vm(\d+)\)", name)):
            ic[run, col[int(mm.group(1))]] = val
        elif (mm := re.fullmatch(r"v\(x1\.t(\d+)\)", name)):
            dt[run, col[int(mm.group(1))]] = val
        elif (mm := re.fullmatch(rf"@q\.x1\.xq(\d+)\.q{npn}\[p\]", name)):
            p[run, col[int(mm.group(1))]] = val
    if np.isnan(ic).any() or np.isnan(dt).any() or np.isnan(p).any():
        raise OvError(f"ngspice output incomplete: {int(np.isnan(ic).sum())} of {ic.size} unit "
                      f"currents missing")
    return dict(units=units, ic=ic, dt=dt, p=p)


def spread_3sigma_pct(ic: np.ndarray) -> float:
    """3 sigma of Ic_i / mean(Ic) of its own run, pooled over runs and units, in %."""
    r = ic / ic.mean(axis=1, keepdims=True)
    return float(3.0 * r.std(ddof=1) * 100.0)


def mutual_r(tech: dict, units: list[Unit], temp_c: float) -> np.ndarray:
    """Forward form of the coupling model of src/thermal.rs (zero diagonal), K/W: used to
    check that the SPICE network reproduces dT = Z P."""
    th = tech["thermal"]
    k = th["k_si_300_w_mk"] * ((temp_c + 273.15) / 300.0) ** th["k_si_exp"]
    xy = np.array([[u.x_nm, u.y_nm] for u in units], float) * 1e-9
    d = np.hypot(*(xy[:, None, :] - xy[None, :, :]).transpose(2, 0, 1))
    rm = 1.0 / (2 * math.pi * k * np.maximum(d, th["r_near_um"] * 1e-6))
    np.fill_diagonal(rm, 0.0)
    return rm
