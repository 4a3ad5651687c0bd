"""Shared pieces of the array benches (ovflow/array/spread.py).

An array variant is a thermal view (`ovarray thermal`, subckt `<cell>_th C B E SUB [BB]`, one
`XQ<i> ... t<i> npn13G2_5t` per unit) of either the pre-layout or the extracted netlist, with
or without mutual coupling. The bench copies the view and puts a 0 V source in series with
every unit's collector (`VM<i>`), so each unit's collector current is measured, not inferred.

Pin sets: `C B E SUB` (plain base ballast: the bias goes on B) or `C B E SUB BB` (RC ballast:
the DC bias goes on BB through the ballasts; B is the RF pin behind the cmim caps and gets
only a 1 Gohm path to ground so the DC solution has no floating node), either followed by ES
with the emitter sense tap: the bench gives the sense bus what it sees in the block, the
stage reference's emitter resistor to ground and the reference's current into the bus (the
DAC fixes that current), from the sizing table.

`python3 -m ovflow.array.common stages sizing/sizing.toml` lists the sizing table's stage arrays
for the Makefile (stdlib only: it runs at make parse time under the system python).
"""
from __future__ import annotations

import csv
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

try:
    import numpy as np
except ImportError:  # only the `stages` lister runs without the venv
    np = None

from ovflow import common
from ovflow.common import OvError

# Bench-side resistor that gives the RF pin B a DC path when the bias enters on BB.
RF_PIN_DC_OHM = 1e9

VCE_V = common.conditions()["vcc"]  # the bench holds C at VCC, E and SUB at ground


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


def view_pins(view_text: str, cell: str) -> list[str]:
    """Pins of `.subckt <cell>_th` in the view, upper case."""
    for line in view_text.splitlines():
        t = line.split()
        if len(t) > 2 and t[0].lower() == ".subckt" and t[1].lower() == f"{cell}_th".lower():
            pins = [p.upper() for p in t[2:]]
            core = pins[:-1] if pins and pins[-1] == "ES" else pins
            if core not in (["C", "B", "E", "SUB"], ["C", "B", "E", "SUB", "BB"]):
                raise OvError(f"{cell}_th pins {' '.join(t[2:])}: expected C B E SUB [BB] [ES]")
            return pins
    raise OvError(f"view has no .subckt {cell}_th")


def bench_hookup(pins: list[str], sense: tuple[float, float] | None = None) -> tuple[str, str]:
    """(instance nodes, extra bench lines): C at VCC, E and SUB at ground, the bias source
    node `bb` on B (plain) or on BB (RC ballast, B then 1 Gohm to ground); with pin ES the
    sense bus `es`, loaded as in the block: sense = (reference emitter ohm to ground,
    reference current A into the bus)."""
    node = dict(C="cc", E="0", SUB="0", B="bb", ES="es")
    extra = ""
    if "BB" in pins:
        node |= dict(B="brf", BB="bb")
        extra = f"RBRF brf 0 {RF_PIN_DC_OHM:.0e}\n"
    if "ES" in pins:
        if sense is None:
            raise OvError("the array has a sense pin ES but the bench was given no sense load")
        extra += f"RES es 0 {sense[0]:.6g}\nIES 0 es {sense[1]:.6g}\n"
    return " ".join(node[p] for p in pins), extra


def write_deck(run_dir: Path, name: str, cell: str, view: Path, libs: str, vb: float | str,
               control: str, npn_thermal: str, sense: tuple[float, float] | None = None
               ) -> tuple[Path, list[int]]:
    """Deck `<name>.sp` in run_dir: probed copy of the view, VCC at C, bias bus at VB (and the
    sense bus's load, bench_hookup)."""
    view_text = view.read_text()
    text, units = probed_view(view_text, npn_thermal)
    nodes, extra = bench_hookup(view_pins(view_text, cell), sense)
    (run_dir / f"{name}_cell.sp").write_text(text)
    deck = run_dir / f"{name}.sp"
    tmp = deck.with_suffix(".tmp")
    tmp.write_text(f"""* {name}: array bench, {cell}_th at VCE {VCE_V} V
{libs}
.include {name}_cell.sp
VCC cc 0 {VCE_V}
VBB bb 0 {vb}
{extra}X1 {nodes} {cell}_th
.control
{control}
.endc
.end
""")
    tmp.replace(deck)
    return deck, units


def solve_vb(tech: dict, run_dir: Path, name: str, cell: str, view: Path, target_a: float,
             ranges=((0.70, 1.10, 0.002), (1.10, 2.50, 0.005)), sense=None) -> float:
    """Bias-bus voltage at which the nominal (typ) array draws target_a in total: a DC sweep of
    VB, interpolated in log(I). The bias source the MC then holds fixed. A large ballast drops
    a large I_B R_B, so the sweep goes on past 1.1 V (coarser) only when the target was not
    reached below it (a small ballast would run away up there)."""
    libs = common.corner_libs(tech, "typ")
    npn_t = tech["models"]["npn_thermal"]

    def sweeps():  # one range at a time: the next runs only if the target was not reached
        for k, (v_lo, v_hi, step) in enumerate(ranges):
            out = f"{name}_sweep{k}.txt"
            control = f"dc VBB {v_lo} {v_hi} {step}\nwrdata {out} -i(VCC)"
            deck, _ = write_deck(run_dir, f"{name}_sweep{k}", cell, view, libs, v_lo, control, npn_t, sense)
            common.run_ngspice(deck)
            d = np.atleast_2d(np.loadtxt(run_dir / out))
            yield d[:, 0], d[:, 1]
    return vb_at_target(sweeps(), target_a, name, ranges[-1][1])


def vb_at_target(sweeps, target_a: float, name: str, v_top: float) -> float:
    """The VB at which the total current reaches target_a, from the (vb, ic) sweeps in order:
    in the first that reaches it, interpolated in log(I). None reaching it: an error naming the
    largest current any of them drew."""
    best = 0.0
    for vb, ic in sweeps:
        ok = ic > 0
        vb, ic = vb[ok], ic[ok]
        if ic.size:
            best = max(best, float(ic.max()))
        if ic.size < 2 or ic.max() < target_a:
            continue
        i = int(np.argmax(ic >= target_a))
        if i == 0:
            return float(vb[0])
        lo, hi = i - 1, i
        f = (math.log(target_a) - math.log(ic[lo])) / (math.log(ic[hi]) - math.log(ic[lo]))
        return float(vb[lo] + f * (vb[hi] - vb[lo]))
    raise OvError(f"{name}: total collector current never reaches {target_a*1e3:.2f} mA "
                  f"(max {best*1e3:.2f} mA at VB <= {v_top} V)")


def measure(tech: dict, run_dir: Path, name: str, cell: str, view: Path, vb: float, runs: int,
            seed: int | None, sense=None) -> dict:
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
        libs = common.corner_libs(tech, "typ")
        control = f"op\necho \"RUN 0\"\n{prints}"
        n = 1
    else:
        libs = common.corner_libs(tech, "mc", mc=True)
        control = (f"setseed {seed}\nlet run = 0\ndowhile run < {runs}\n  mc_source\n  op\n"
                   f"  echo \"RUN $&run\"\n{prints}\n  let run = run + 1\nend")
        n = runs
    deck, _ = write_deck(run_dir, name, cell, view, libs, f"{vb:.6f}", control, npn_t, sense)
    out = common.run_ngspice(deck)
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


def sizing_stages(path: Path) -> list[dict]:
    """The stage arrays of the sizing table, as ovflow/array/sizing.py compiles them: cell
    `pa_<rival>_<stage>`, `cells` units of Nx in the fewest rows of <= 16, per-unit ballast
    `ballast_ohm` when the table gives one (RC ballast, with `rf_cap_ff`), else
    r_base_stab_ohm x cells (the parallel units give the stage's stabilisation resistance),
    the per-unit emitter degeneration `re_ohm` bypassed by `ce_ff` when the table gives it;
    bias density = jq_ma_per_emitter / icmax_per_emitter_ma."""
    from ovflow.array.sizing import shape
    if not path.is_file():
        raise OvError(f"sizing table {path} not found")
    table = tomllib.loads(path.read_text())
    icmax = float(table["assumptions"]["icmax_per_emitter_ma"])
    out = []
    for rival, r in table.get("rival", {}).items():
        for st in r.get("stage", []):
            cells, nx = int(st["cells"]), int(st["nx"])
            rows, cols = shape(cells)
            ohm = float(st.get("ballast_ohm", float(st["r_base_stab_ohm"]) * cells))
            out.append(dict(cell=f"pa_{rival}_{st['name']}", key=f"{rival}.{st['name']}", nx=nx,
                            rows=rows, cols=cols, ballast_ohm=ohm,
                            rf_cap_ff=float(st.get("rf_cap_ff", 0.0)),
                            re_ohm=float(st.get("re_ohm", 0.0)), ce_ff=float(st.get("ce_ff", 0.0)),
                            rs_ohm=float(st.get("rs_ohm", 0.0)),
                            sense=((float(st["re_ref_ohm"]), float(st["ref_ma"]) * 1e-3)
                                   if st.get("rs_ohm") else None),
                            density=float(st["jq_ma_per_emitter"]) / icmax,
                            vce=float(st.get("vce_v", VCE_V))))
    return out


def compile_args(s: dict) -> list[str]:
    """`ovarray array` arguments of a stage array (sizing_stages), as every caller builds it."""
    args = ["--nx", str(s["nx"]), "--rows", str(s["rows"]), "--cols", str(s["cols"]),
            "--ballast-ohm", f"{s['ballast_ohm']:.2f}"]
    if s["rf_cap_ff"]:
        args += ["--rf-cap-ff", f"{s['rf_cap_ff']:.2f}"]
    if s["re_ohm"]:
        args += ["--emitter-ohm", f"{s['re_ohm']:.2f}"]
        if s["ce_ff"]:
            args += ["--emitter-cap-ff", f"{s['ce_ff']:.1f}"]
        if s["rs_ohm"]:
            args += ["--emitter-sense-ohm", f"{s['rs_ohm']:.2f}"]
    return args


def stage_vce(path: Path, key: str) -> float:
    """VCE of the ballasted device of sizing stage `rival.stage` (the table's vce_v: VCC for
    a CE stage, the lower device's bench VCE in the cascode)."""
    for s in sizing_stages(path):
        if s["key"] == key:
            return s["vce"]
    raise OvError(f"sizing table {path} has no stage {key}")


def stage_density(path: Path, key: str) -> float:
    """Quiescent bias density (fraction of Icmax per emitter) of sizing stage `rival.stage`."""
    for s in sizing_stages(path):
        if s["key"] == key:
            return s["density"]
    raise OvError(f"sizing table {path} has no stage {key}")


if __name__ == "__main__":
    # `stages SIZING`: one line per stage array for mk/thermal.mk: cell:density:<compile args
    # with ':' for ' '>
    import argparse
    ap = argparse.ArgumentParser(description="The sizing table's stage arrays, one line each "
                                 "for mk/thermal.mk: cell:density:<compile args, ':' for ' '>")
    ap.add_argument("what", choices=["stages"])
    ap.add_argument("sizing", type=Path, help="sizing table (sizing/sizing.toml)")
    a = ap.parse_args()
    try:
        for s in sizing_stages(a.sizing):
            print(f"{s['cell']}:{s['density']:.4f}:" + ":".join(compile_args(s)))
    except OvError as e:
        common.die(str(e))
