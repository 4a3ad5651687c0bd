#!/usr/bin/env python3
"""S-parameter bench, 1-100 GHz: Touchstone file, gain/S11/S22 at 30 GHz, 3-dB bandwidth,
Rollett K and mu over the band (scikit-rf reads the Touchstone file for the checks).

Definitions (also in docs/rivals.md):
- gain_db: |S21| at 30 GHz (differential rival: |Sdd21|, 100-ohm differential = 50 ohm/side).
- bw3db_ghz: Gpk = max |S21| over the whole sweep (1-100 GHz); the 3-dB band is the contiguous
  run of frequencies around Gpk's frequency with |S21| >= Gpk - 3 dB (band_lo_ghz ..
  band_hi_ghz, on the sweep's grid); bw3db_ghz is its width when it holds 30 GHz, and 0 when
  30 GHz lies outside it (a 30 GHz driver whose gain peaks elsewhere has no 3-dB band at 30 GHz).
  A window narrower than the sweep could take a local peak for the maximum and report a band
  that holds more gain than its "peak".
- k_min: minimum Rollett K over 1-100 GHz (mu_min, the Edwards-Sinsky mu, is recorded too).
  The differential rival also records the common-mode K (kcc_min), which the K row judges
  beside its differential K (a term of the row, spec/spec.toml).
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from ovflow import common
from ovflow.rivals import bench as rb
from ovflow.rivals import dc as rival_dc

FSTART, FSTOP, NPTS = 1e9, 100e9, 397  # 0.25 GHz steps: 30 GHz is a grid point


def ports(rival: str) -> tuple[str, str]:
    """(port source lines, S vectors to write)."""
    if rb.is_diff(rival):
        # skrf's se2gmm(p=2) pairs ports (0,1) into d1 and (2,3) into d2.
        nets = ["inp", "inn", "outp", "outn"]
    else:
        nets = ["in", "out"]
    lines = [f"VP{i + 1} {n} 0 dc 0 ac 1 portnum {i + 1} z0 {rb.Z0:g}" for i, n in enumerate(nets)]
    n = len(nets)
    vecs = [f"S_{i}_{j}" for j in range(1, n + 1) for i in range(1, n + 1)]
    return "\n".join(lines), " ".join(vecs)


def read_network(dat: Path, nports: int):
    import skrf
    a = rb.read_wrdata(dat)
    f = a[:, 0]
    s = np.zeros((len(f), nports, nports), complex)
    k = 1
    for j in range(nports):
        for i in range(nports):
            s[:, i, j] = a[:, k] + 1j * a[:, k + 1]
            k += 2
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=rb.Z0)


def k_mu(s: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    d = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2) / (2 * abs(s12 * s21))
    mu = (1 - abs(s11) ** 2) / (abs(s22 - d * np.conj(s11)) + abs(s12 * s21))
    return k, mu


def band_3db(f: np.ndarray, g_db: np.ndarray) -> dict:
    """The 3-dB band of a gain curve on its grid: the maximum over the whole curve, the
    contiguous run of points around it within 3 dB, its width if it holds F0 (else 0)."""
    ipk = int(np.argmax(g_db))
    lo = hi = ipk
    while lo > 0 and g_db[lo - 1] >= g_db[ipk] - 3:
        lo -= 1
    while hi < len(f) - 1 and g_db[hi + 1] >= g_db[ipk] - 3:
        hi += 1
    bw = (f[hi] - f[lo]) / 1e9 if f[lo] <= rb.F0 <= f[hi] else 0.0
    return dict(bw3db_ghz=bw, band_lo_ghz=f[lo] / 1e9, band_hi_ghz=f[hi] / 1e9,
                gain_peak_db=g_db[ipk], f_peak_ghz=f[ipk] / 1e9)


def k_min(s: np.ndarray) -> float:
    """The least Rollett K over the sweep of a two-port's S-parameters."""
    return float(np.min(k_mu(s)[0]))


def figures_from(net2, f: np.ndarray) -> dict:
    s = net2.s
    db = lambda x: 20 * np.log10(np.abs(x))
    i0 = int(np.argmin(abs(f - rb.F0)))
    g = db(s[:, 1, 0])
    k, mu = k_mu(s)
    return dict(gain_db=g[i0], s11_db=db(s[i0, 0, 0]), s22_db=db(s[i0, 1, 1]),
                k_min=float(np.min(k)), f_kmin_ghz=f[int(np.argmin(k))] / 1e9,
                mu_min=float(np.min(mu)), **band_3db(f, g))


def deck_text(rival: str, corner: str, siz: dict, tech: dict, vcc: float = rb.VCC) -> str:
    """The bench's deck; it includes the rival's netlist (<rival>.sp, parts.sp) from its own
    folder. Also what the block's LVS netlist is compared with (ovflow/signoff/netcmp.py)."""
    fields = rb.common_fields(rival, corner, siz, tech, vcc)
    plines, vecs = ports(rival)
    fields.update(PORTS=plines, NPTS=NPTS, FSTART=f"{FSTART:g}", FSTOP=f"{FSTOP:g}", SVECS=vecs)
    return rb.fill(common.ROOT / "benches" / "sp" / "sp.cir.in", fields)


def run_sp(rival: str, corner: str, tag: str = "", sets=(), scales=(), vcc: float = rb.VCC):
    """Simulate; return (figures, 2-port network, run folder)."""
    d, siz, tech = rb.prepare(rival, "sp", corner, tag, sets, scales)
    deck = rb.write_deck(d, "sp.cir", deck_text(rival, corner, siz, tech, vcc))
    rb.run(deck)
    if not (d / "sp.dat").is_file():
        raise common.OvError(f"sp analysis wrote no data (see {d / 'sp.log'})")
    diff = rb.is_diff(rival)
    net = read_network(d / "sp.dat", 4 if diff else 2)
    stem = f"{rival}_{corner}" + (f"_{tag}" if tag else "")
    net.write_touchstone(str(d / stem))
    f = net.f
    extra = {}
    if diff:
        mm = net.copy()
        mm.se2gmm(p=2)  # ports: d1 d2 c1 c2, 100 ohm differential / 25 ohm common
        import skrf
        dd = skrf.Network(frequency=mm.frequency, s=mm.s[:, :2, :2], z0=mm.z0[:, :2])
        cc = skrf.Network(frequency=mm.frequency, s=mm.s[:, 2:, 2:], z0=mm.z0[:, 2:])
        extra = dict(kcc_min=k_min(cc.s), cm_gain_db=float(20 * np.log10(
            abs(cc.s[int(np.argmin(abs(f - rb.F0))), 1, 0]))))
        dd.write_touchstone(str(d / (stem + "_dd")))
        net2 = dd
    else:
        net2 = net
    figs = figures_from(net2, f)
    figs.update(extra)
    return figs, net2, d


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rival", choices=rb.rival_netlist.RIVALS)
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--tag", default="", help="run name suffix (faults)")
    ap.add_argument("--scale", action="append", default=[], metavar="SEC.KEY=F")
    ap.add_argument("--set", action="append", default=[], metavar="SEC.KEY=V")
    ap.add_argument("--untrimmed", action="store_true", help="keep the references set at typ")
    ap.add_argument("--figures", type=Path, help="figures JSON (default build/<rival>/figures/"
                    "sp_<corner>.json; faults write elsewhere so `make check` never sees them)")
    a = ap.parse_args(argv)
    try:
        # the references trimmed at this corner (ideal trim, ovflow/rivals/dc.py)
        trim = [] if a.untrimmed else rival_dc.trim_sets(a.rival, a.corner, a.set, a.scale,
                                                       tag=f"trim_sp{'_' + a.tag if a.tag else ''}")
        figs, _, d = run_sp(a.rival, a.corner, a.tag, sets=a.set + trim, scales=a.scale)
    except common.OvError as e:
        common.die(str(e))
    out = a.figures or rb.BUILD / a.rival / "figures" / f"sp_{a.corner}.json"
    common.write_figures(out, a.rival, a.corner, "sp", figs, f"ngspice sp, {d.relative_to(common.ROOT)}")
    print(f"{a.rival} {a.corner}{' ' + a.tag if a.tag else ''}: " +
          ", ".join(f"{k}={v:.3g}" for k, v in figs.items()))
    return 0


if __name__ == "__main__":
    import signal
    signal.signal(signal.SIGPIPE, signal.SIG_DFL)  # quiet when piped into head
    sys.exit(main())
