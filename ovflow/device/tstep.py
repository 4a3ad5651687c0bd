#!/usr/bin/env python3
"""Time-step ladder of one driven npn13G2: how the settled DC collector current of an
Nx=4 unit driven hard at 30 GHz moves as the fixed step halves.

The unit (typ, self-heating off so that only the step varies) sits on a 10-ohm source with
VBE 0.83 V DC and a 0.35 V sine at 30 GHz, its collector on 60 ohm to 1.5 V: the peaks reach
quasi-saturation, as the output stages do past their 1-dB point. Each step T/N runs WINDOWS x
20 cycles; the figure is the mean collector current of the last 20-cycle window (the windows
before it show the run settled). With the kit's VBIC card this current does not converge as N
grows: its per-halving move grows (the epi-charge of the quasi-saturation model, qco 1e-18 C
with gamm 2.25e-14, is near-algebraic). That is why ovflow/rivals/ls.py checks the step on the
figures the rows read and not on raw average base currents. Report only (no pass/fail): the
moves go to <out>/tstep_qsat.json and a line per step.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from ovflow import common

STEPS = {"long": (128, 256, 512, 1024, 2048), "short": (128, 256, 512)}
WINDOWS = 3


def deck(tech: dict, ns: int) -> str:
    cond = common.conditions()
    t = 1 / cond["f0"]
    meas = "\n".join(f"meas tran ic{k} avg i(VCC) from={20 * k * t:.6g} to={20 * (k + 1) * t:.6g}"
                     for k in range(WINDOWS))
    return f"""* npn13G2 Nx=4 driven into quasi-saturation, fixed step T/{ns}
{common.corner_libs(tech, "typ")}
VB s 0 dc 0.83 sin(0.83 0.35 {cond["f0"]:g})
RS s b 10
XQ c b 0 0 {tech["models"]["npn"]} Nx=4 selft=0
RL vcc c 60
VCC vcc 0 {cond["vcc"]:g}
.option trtol=1000 reltol=1e-7 vntol=1e-9
.control
set num_threads=1
tran {t / ns:.6g} {20 * WINDOWS * t:.6g} 0 {t / ns:.6g}
{meas}
quit
.endc
.end
"""


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--form", choices=STEPS, default="long")
    ap.add_argument("--out", type=Path, required=True)
    a = ap.parse_args(argv)
    tech = common.load_tech()
    run = common.prepare_rundir(tech, a.out / "tstep_qsat")
    rows, prev = [], None
    try:
        for ns in STEPS[a.form]:
            p = run / f"t{ns}.cir"
            p.write_text(deck(tech, ns))
            out = common.run_ngspice(p)
            ic = [-float(v) * 1e3 for v in re.findall(r"^ic\d+\s*=\s*(\S+)", out, re.M)]
            if len(ic) != WINDOWS:
                raise common.OvError(f"{p}: expected {WINDOWS} window means, found {len(ic)}")
            move = None if prev is None else 100 * (ic[-1] / prev - 1)
            rows.append(dict(points_per_cycle=ns, ic_windows_ma=ic, ic_ma=ic[-1], move_pct=move))
            print(f"  T/{ns}: Ic {ic[-1]:.4f} mA (windows {' '.join(f'{x:.4f}' for x in ic)})"
                  + (f", {move:+.3f} % from T/{ns // 2}" if move is not None else ""), flush=True)
            prev = ic[-1]
    except common.OvError as e:
        common.die(str(e))
    (a.out / "tstep_qsat.json").write_text(json.dumps(rows, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
