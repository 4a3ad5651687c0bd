#!/usr/bin/env python3
"""Compile and sign off the arrays the sizing table asks for (long form of `make arrays`).

For every stage of every rival in sizing/sizing.toml: `cells` unit cells of npn13G2 with the
table's Nx, in one row when cells <= 16 (each unit then sits on the same feed), else the
fewest rows that divide the cells into rows of at most 16, with the table's per-unit network
(ovflow/array/common.py compile_args): the DC rppd `ballast_ohm` from pin BB and the RF cap
`rf_cap_ff` from pin B, the emitter rppd `re_ohm` bypassed by `ce_ff`. The stage's series stabilising resistor
r_base_stab_ohm is a separate lumped element of the rival, not part of the array.
Each array is written to <out>/pa_<rival>_<stage>/ and DRC/LVS-checked with ovflow.signoff.drclvs;
verdict lines go to <out>/sizing_signoff.txt. Exit 1 if any array fails.
"""
from __future__ import annotations

import argparse
import subprocess
import sys
from pathlib import Path


def shape(cells: int) -> tuple[int, int]:
    if cells <= 16:
        return 1, cells
    for rows in range(2, 17):
        if cells % rows == 0 and cells // rows <= 16:
            return rows, cells // rows
    raise SystemExit(f"error: {cells} cells do not tile into at most 16x16")


def run(cmd: list[str]) -> tuple[int, str]:
    p = subprocess.run(cmd, capture_output=True, text=True)
    return p.returncode, (p.stdout + p.stderr).strip()


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sizing", type=Path, default=Path("sizing/sizing.toml"))
    ap.add_argument("--ovarray", required=True)
    ap.add_argument("--out", type=Path, required=True)
    a = ap.parse_args()
    if not a.sizing.is_file():
        print(f"error: sizing table {a.sizing} not found", file=sys.stderr)
        return 2
    from ovflow.array.common import compile_args, sizing_stages
    a.out.mkdir(parents=True, exist_ok=True)
    lines, bad = [], 0
    for st in sizing_stages(a.sizing):
        name = st["cell"]
        d = a.out / name
        rc, text = run([a.ovarray, "array", *compile_args(st), "--name", name, "--out", str(d)])
        if rc != 0:
            lines.append(f"{name}: COMPILE FAILED: {text.splitlines()[-1]}")
            bad += 1
            continue
        size = next(ln for ln in text.splitlines() if ln.startswith("array "))
        pitch = next(ln for ln in text.splitlines() if ln.startswith("pitch "))
        degen = f", emitter {st['re_ohm']:.1f} ohm || {st['ce_ff']:.0f} fF" if st["re_ohm"] else ""
        lines.append(f"{name}: {st['rows']}x{st['cols']} Nx={st['nx']}, base {st['ballast_ohm']:.1f} ohm || "
                     f"{st['rf_cap_ff']:.1f} fF per unit{degen}; {size.split(', ', 1)[1]}; "
                     f"{pitch.split(' (')[0]}")
        gds = d / f"{name}.gds"
        for check in (["drc", "--gds", str(gds), "--top", name],
                      ["lvs", "--gds", str(gds), "--cdl", str(d / f"{name}.cdl"), "--top", name]):
            rc, text = run([sys.executable, "-m", "ovflow.signoff.drclvs", *check])
            lines.append("  " + (text.splitlines()[-1] if text else f"{check[0]}: no output"))
            bad += rc != 0
    report = "\n".join(lines) + "\n"
    (a.out / "sizing_signoff.txt").write_text(report)
    print(report, end="")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
