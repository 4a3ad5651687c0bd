"""The folded trim DAC (designs/dac5/dac5_fold.spice) against dac5 itself.

The short form's nominal drive sweeps simulate each stage's dac5 at its static code as
dac5_fold: the conducting fingers merged into one leg, the off legs and the bit inverters left
out. This bench is what lets them: at every corner and every code 0..31, over the output
voltages a bias pin sees (0.4-1.3 V), both views are driven side by side and their output
currents must agree within TOL (relative). A fold at the wrong count (n +- 1: 1/32-1/16 off)
is planted and must fail, and the judge is checked just inside and just past TOL.

    python -m ovflow.rivals.dacfold            # build/dacfold/<corner>/, fails on a mismatch
"""
from __future__ import annotations

import argparse
import sys

import numpy as np

from ovflow import common
from ovflow.rivals import bench as rb

CORNERS = ("typ", "slow", "fast")
CODES = range(1 << rb.DAC_BITS)
VOUT = (0.4, 1.3, 0.1)        # sweep of the output node, V (start, stop, step)
RL_UM = 25.0                  # master rppd length: the dac5 default
TOL = 1e-4                    # relative; the off legs' leakage is 2e-5 at worst


def deck(corner: str, tech: dict, n_offset: int = 0) -> str:
    """Both views of every code on one output node; n_offset plants a fold at the wrong count."""
    lines = [f"* dac5 against dac5_fold at {corner}, codes 0..31", ".option gmin=1e-15",
             common.corner_libs(tech, corner), f".include {rb.DAC}", f".include {rb.DAC_FOLD}",
             f"VDD vdd 0 {rb.VCC:g}", "VX x 0 0.9"]
    for c in CODES:
        bits = " ".join(f"c{c}b{i}" for i in range(rb.DAC_BITS))
        lines += [f"VB{c}_{i} c{c}b{i} 0 {rb.VCC if c >> i & 1 else 0:g}"
                  for i in range(rb.DAC_BITS)]
        lines += [f"XA{c} vdd 0 a{c} {bits} dac5 rl={RL_UM:g}", f"VA{c} a{c} x 0",
                  f"XB{c} vdd 0 b{c} dac5_fold n={rb.DAC_FIXED_UNITS + c + n_offset} rl={RL_UM:g}",
                  f"VF{c} b{c} x 0"]
    vecs = " ".join(f"i(VA{c}) i(VF{c})" for c in CODES)
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"dc VX {VOUT[0]:g} {VOUT[1]:g} {VOUT[2]:g}", f"wrdata dacfold.dat {vecs}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def worst(corner: str, tech: dict, n_offset: int = 0, tag: str = "") -> tuple[float, int]:
    """(largest relative difference, its code) at one corner."""
    d = common.fresh_run_dir(common.ROOT / "build" / "dacfold" / (corner + tag))
    common.prepare_rundir(tech, d)
    p = d / "dacfold.cir"
    p.write_text(deck(corner, tech, n_offset))
    common.run_ngspice(p)
    a = np.loadtxt(d / "dacfold.dat", skiprows=1, ndmin=2)[:, 1:]
    full, fold = a[:, 0::2], a[:, 1::2]
    if full.shape[1] != len(CODES) or not np.all(np.abs(full) > 0):
        raise common.OvError(f"{p}: expected {len(CODES)} codes of nonzero current")
    return worst_code(full, fold)


def worst_code(full: np.ndarray, fold: np.ndarray) -> tuple[float, int]:
    """(largest relative difference of the fold from the full DAC over the output sweep and
    the codes, the code index where it is): rows are sweep points, columns codes."""
    rel = np.max(np.abs(fold - full) / np.abs(full), axis=0)
    k = int(np.argmax(rel))
    return float(rel[k]), k


def judge(rel: float) -> bool:
    return rel <= TOL


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.parse_args(argv)
    tech = common.load_tech()
    # the judge bites just past its limit and passes just inside it
    if judge(TOL * 1.01) or not judge(TOL * 0.99):
        raise common.OvError("dacfold: the judge does not cut at TOL")
    bad = []
    for c in CORNERS:
        rel, code = worst(c, tech)
        ok = judge(rel)
        print(f"dac5_fold vs dac5 at {c}: worst {rel:.2e} (code {code}) limit {TOL:g}: "
              f"{'PASS' if ok else 'FAIL'}")
        if not ok:
            bad.append(c)
    # planted: a fold one finger long and one short, each at one corner, must be caught
    for off, c in ((+1, "typ"), (-1, "slow")):
        rel, code = worst(c, tech, off, tag=f"_planted{off:+d}")
        caught = not judge(rel)
        print(f"planted fold n{off:+d} at {c}: worst {rel:.2e} (code {code}): "
              f"{'caught' if caught else 'NOT caught'}")
        if not caught:
            bad.append(f"planted n{off:+d}")
    if bad:
        print(f"dacfold: FAIL ({', '.join(bad)})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.OvError as e:
        common.die(str(e))
