#!/usr/bin/env python3
"""Tiny ngspice probe that wrote the hand-made test sweeps in tests/cases/sizing/device/.

Not the device sweep (that is the device bench's job): a coarse grid of a few Nx and
bias points, in the format the device bench documents, so `ovarray size` can be tested
before the real sweep exists. Run once from the repo root:
    PYTHONPATH=. build/venv/bin/python tests/cases/sizing/probe/make_cases.py build/sizing/probe
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from ovflow import common

F = 30e9
VCC = 1.5
VCAS = 1.45   # cascode top-base bias: bottom VCE ~0.55 V, top ~0.95 V
HEADER = ("topology,corner,nx,vbe_v,ic_ma,jc_ma_per_emitter,ft_ghz,fmax_ghz,mag_db,k,"
          "s11_re,s11_im,s12_re,s12_im,s21_re,s21_im,s22_re,s22_im,ib_ua,vbe_tc_mv_k,vt_eff_mv,vt_b_mv,vbe_tc_ib_mv_k")
DT = 10.0     # K: isothermal probes (selft=0) at +0 and +DT for the VBE temperature coefficient
DV = 0.005    # V: isothermal probe at VBE + DV for the slope dVBE/dln IC


def deck(tech: dict, topo: str, nx: int, vbe: float, geom: str = "") -> str:
    npn = tech["models"]["npn"]
    core = (f"XQ1 c b 0 0 {npn} Nx={nx}{geom}\n" if topo == "ce" else
            f"XQ1 m b 0 0 {npn} Nx={nx}{geom}\nXQ2 c cb m 0 {npn} Nx={nx}{geom}\nVCB cb 0 dc {VCAS}\n")
    return f"""* probe {topo} Nx={nx} vbe={vbe}
{common.corner_libs(tech, 'typ')}
VB vb 0 dc {vbe}
LB vb b 1
CB p1 b 1
VC vc 0 dc {VCC}
LC vc c 1
CC p2 c 1
VP1 p1 0 dc 0 ac 1 portnum 1 z0 50
VP2 p2 0 dc 0 ac 1 portnum 2 z0 50
{core}.control
op
let ic = -i(vc)
let ib = -i(vb)
print ic ib
sp lin 1 {F} {F}
print S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
"""


def parse(out: str) -> tuple[float, float, np.ndarray]:
    ic = ib = None
    s = {}
    for line in out.splitlines():
        t = line.replace(",", " ").split()
        if len(t) >= 3 and t[0] == "ic" and t[1] == "=":
            ic = float(t[2])
        if len(t) >= 3 and t[0] == "ib" and t[1] == "=":
            ib = float(t[2])
        for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"):
            if len(t) >= 4 and t[0].lower() == name and t[1] == "=":
                s[name] = complex(float(t[2]), float(t[3]))
    if ic is None or ib is None or len(s) != 4:
        raise common.OvError("probe output not understood")
    m = np.array([[s["s_1_1"], s["s_1_2"]], [s["s_2_1"], s["s_2_2"]]])
    return ic, ib, m


def figures(sm: np.ndarray) -> tuple[float, float, float, float]:
    z0 = 50.0
    i = np.eye(2)
    y = np.linalg.solve(i + sm, i - sm) / z0
    h21 = y[1, 0] / y[0, 0]
    u = abs(y[1, 0] - y[0, 1]) ** 2 / (4 * (y[0, 0].real * y[1, 1].real - y[0, 1].real * y[1, 0].real))
    s11, s12, s21, s22 = sm[0, 0], sm[0, 1], sm[1, 0], sm[1, 1]
    d = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2) / (2 * abs(s12 * s21))
    msg = abs(s21) / abs(s12)
    mag = msg * (k - np.sqrt(k * k - 1)) if k > 1 else msg
    return abs(h21) * F / 1e9, np.sqrt(u) * F / 1e9, 10 * np.log10(mag), k


def main() -> None:
    run = Path(sys.argv[1])
    tech = common.load_tech()
    common.prepare_rundir(tech, run)
    dest = Path(__file__).resolve().parent.parent / "device" / "typ"
    dest.mkdir(parents=True, exist_ok=True)
    grid = {"ce": [(1, v) for v in (0.84, 0.87, 0.90, 0.93, 0.96)] +
                  [(10, v) for v in (0.84, 0.87, 0.90, 0.93, 0.96)],
            "cascode": [(10, v) for v in (0.84, 0.87, 0.90, 0.93, 0.96)]}
    for topo, pts in grid.items():
        rows = [HEADER]
        for nx, vbe in pts:
            p = run / f"{topo}_{nx}_{int(vbe*1000)}.cir"
            p.write_text(deck(tech, topo, nx, vbe))
            ic, ib, sm = parse(common.run_ngspice(p))
            ft, fmax, mag, k = figures(sm)
            # Isothermal slope n VT = DV / ln(IC(VBE+DV)/IC(VBE)); VBE tempco at constant IC
            # from the IC ratio at fixed VBE through that slope.
            ics, ibs = [], []
            for dv, dt in ((0.0, 0.0), (DV, 0.0), (0.0, DT)):
                q = run / f"{topo}_{nx}_{int(vbe*1000)}_v{int(dv*1000)}_t{int(dt)}.cir"
                q.write_text(deck(tech, topo, nx, vbe + dv, f" selft=0 dtemp={dt}"))
                o = parse(common.run_ngspice(q))
                ics.append(o[0])
                ibs.append(o[1])
            vt_eff = DV / np.log(ics[1] / ics[0])
            tc = -vt_eff * np.log(ics[2] / ics[0]) / DT
            vt_b = DV / np.log(ibs[1] / ibs[0])
            tc_b = -vt_b * np.log(ibs[2] / ibs[0]) / DT
            vals = [topo, "typ", nx, vbe, ic * 1e3, ic * 1e3 / nx, ft, fmax, mag, k]
            vals += [x for z in (sm[0, 0], sm[0, 1], sm[1, 0], sm[1, 1]) for x in (z.real, z.imag)]
            vals += [ib * 1e6, float(tc) * 1e3, float(vt_eff) * 1e3, float(vt_b) * 1e3, float(tc_b) * 1e3]
            rows.append(",".join(f"{v:.6g}" if isinstance(v, float) else str(v) for v in vals))
        (dest / f"sweep_{topo}.csv").write_text("\n".join(rows) + "\n")
        print(f"wrote {dest / f'sweep_{topo}.csv'} ({len(pts)} points)")


if __name__ == "__main__":
    try:
        main()
    except common.OvError as e:
        common.die(str(e))
