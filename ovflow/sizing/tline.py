#!/usr/bin/env python3
"""Check the SPICE view of our lossy line against its closed form.

Runs ngspice `sp` (1-100 GHz, 50 ohm ports) on the RLGC ladder that `ovarray tline --spice`
wrote, and compares S11/S21 with the closed-form S-parameters that `ovarray tline
--touchstone` wrote for the same line. Exit 1 when any |dS| exceeds --tol.

usage: python -m ovflow.sizing.tline SUBCKT.sp CLOSED.s2p RUN_DIR [--tol 0.02]
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from ovflow import common


def read_s2p(path: Path) -> tuple[np.ndarray, np.ndarray]:
    rows = [l.split() for l in path.read_text().splitlines() if l.strip() and l[0] not in "!#"]
    a = np.array(rows, dtype=float)
    s = np.empty((len(a), 2, 2), complex)
    s[:, 0, 0] = a[:, 1] + 1j * a[:, 2]
    s[:, 1, 0] = a[:, 3] + 1j * a[:, 4]
    s[:, 0, 1] = a[:, 5] + 1j * a[:, 6]
    s[:, 1, 1] = a[:, 7] + 1j * a[:, 8]
    return a[:, 0] * 1e9, s


def ladder_error(f, fs, s11, s21, s_cf) -> tuple[float, float, float]:
    """(largest |dS11|, largest |dS21|, the larger of the two) of the ladder's S-parameters on
    grid fs against the closed form's on grid f; grids more than 1 Hz apart anywhere are an
    error."""
    if len(fs) != len(f) or np.max(np.abs(fs - f)) > 1.0:
        raise common.OvError("ngspice frequency grid differs from the touchstone grid")
    e11 = np.abs(s11 - s_cf[:, 0, 0]).max()
    e21 = np.abs(s21 - s_cf[:, 1, 0]).max()
    return e11, e21, max(e11, e21)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("subckt", type=Path)
    ap.add_argument("s2p", type=Path)
    ap.add_argument("run_dir", type=Path)
    ap.add_argument("--tol", type=float, default=0.02)
    a = ap.parse_args()
    text = a.subckt.read_text()
    m = re.search(r"^\.subckt\s+(\S+)", text, re.M)
    if not m:
        raise common.OvError(f"{a.subckt}: no .subckt line")
    name = m.group(1)
    f, s_cf = read_s2p(a.s2p)
    run = a.run_dir
    run.mkdir(parents=True, exist_ok=True)  # no kit models needed: plain R, L, C
    (run / "line.sp").write_text(text)
    out = run / "s.txt"
    deck = run / "check_tline.cir"
    deck.write_text(f"""* SPICE ladder vs closed form: {name}
.include line.sp
VP1 p1 0 dc 0 ac 1 portnum 1 z0 50
VP2 p2 0 dc 0 ac 1 portnum 2 z0 50
X1 p1 p2 0 {name}
.control
sp lin 100 1e9 100e9
set wr_singlescale
wrdata {out.name} real(S_1_1) imag(S_1_1) real(S_2_1) imag(S_2_1)
.endc
.end
""")
    common.run_ngspice(deck)
    d = np.loadtxt(out)
    fs = d[:, 0]
    s11 = d[:, 1] + 1j * d[:, 2]
    s21 = d[:, 3] + 1j * d[:, 4]
    e11, e21, worst = ladder_error(f, fs, s11, s21, s_cf)
    i30 = int(np.argmin(np.abs(f - 30e9)))
    print(f"{name}: max |dS11| = {e11:.4f}, max |dS21| = {e21:.4f} over 1-100 GHz; "
          f"at 30 GHz |S21| ngspice {20*np.log10(abs(s21[i30])):.3f} dB, closed form "
          f"{20*np.log10(abs(s_cf[i30,1,0])):.3f} dB")
    if worst > a.tol:
        print(f"FAIL: ladder differs from closed form by more than {a.tol}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.OvError as e:
        common.die(str(e))
