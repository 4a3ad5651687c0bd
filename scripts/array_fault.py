#!/usr/bin/env python3
"""Plant a ballast short in an array netlist (until the compiler's faulty GDS is extracted):
a metal short (0.01 ohm) across unit K's ballast, i.e. its base tied straight to the bus.
Writes <out> (`.subckt <cell>` unchanged in name, so every bench runs on it as is)."""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import ovtech
from ovtech import OvError

R_SHORT_OHM = 0.01  # a metal strap, not an element of the design


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--sp", type=Path, required=True)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--unit", type=int, default=None, help="unit whose ballast is shorted (default: middle)")
    a = ap.parse_args(argv)
    if not a.sp.is_file():
        raise OvError(f"{a.sp} not found")
    tech = ovtech.load_tech()
    rppd = tech["models"]["rppd"].lower()
    lines = a.sp.read_text().splitlines()
    ballasts = {}
    for l in lines:
        t = l.split()
        m = re.match(r"^xr(\d+)$", t[0], re.I) if t else None
        if m and len(t) > 4 and t[4].lower() == rppd:
            ballasts[int(m.group(1))] = (t[1], t[2])
    if not ballasts:
        raise OvError(f"{a.sp}: no XR<i> {rppd} ballasts")
    k = a.unit if a.unit is not None else sorted(ballasts)[len(ballasts) // 2]
    if k not in ballasts:
        raise OvError(f"{a.sp}: no ballast XR{k}")
    ends = max(i for i, l in enumerate(lines) if l.strip().lower().startswith(".ends"))
    na, nb = ballasts[k]
    lines[ends:ends] = [f"* planted fault: ballast XR{k} shorted", f"RFAULT{k} {na} {nb} {R_SHORT_OHM}"]
    a.out.parent.mkdir(parents=True, exist_ok=True)
    tmp = a.out.with_suffix(".tmp")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.replace(a.out)
    print(f"wrote {a.out}: ballast XR{k} shorted")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except OvError as e:
        ovtech.die(str(e))
