#!/usr/bin/env python3
"""docs/compiler.md's measured section from the array compiler's last run (`make arrays`, or
`make arrays-short`): every array under build/arrays/ with its drawn elements, size, area,
compile time and DRC/LVS verdicts and times, read from the compile logs
(build/arrays/<cell>.compile.txt), the sign-off files (build/arrays/<cell>/signoff.txt) and the
stage arrays' sign-off (build/arrays/sizing_signoff.txt). A figure from a run older than the
code or design that computes it is marked where it stands.

  python -m ovflow.report.arrays --doc docs/compiler.md --out build/docs/compiler.md
        (make arrays-doc: the doc is read, the page written under build/docs/; `make
        docs-update` takes its region into docs/)
  python -m ovflow.report.arrays --out build/arrays/arrays-short.md
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from ovflow import common
from ovflow.report import docs

TARGET = "arrays-doc"
GEN = "ovflow/report/arrays.py"
# the design inputs its figures depend on (docs.py: the check holds the region to them)
DESIGN = ("sizing/sizing.toml",)
REGION = "arrays"
# what computes these figures: the compiler, its KLayout PCell driver, the sign-off, the
# stage arrays' arguments, and the design inputs
CODE = ("src/**/*.rs", "klayout/*.py", "ovflow/signoff/*.py", "ovflow/array/sizing.py",
        "ovflow/array/common.py", "tech/sg13g2.toml", *docs.DESIGN_INPUTS)

ARRAY = re.compile(r"^array (\S+): (\d+x\d+) units of npn13G2 Nx=(\d+), size ([\d.]+) x ([\d.]+) um "
                   r"\(([\d.]+) mm\^2\)")
BALLAST = re.compile(r"^ballast: asked (\S+) ohm")
RC_DC = re.compile(r"^RC ballast: DC .*= ([\d.]+) ohm nominal")
RC_RF = re.compile(r"^RC ballast: RF .*= ([\d.]+) fF nominal")
RE = re.compile(r"^emitter degeneration: Re .*= ([\d.]+) ohm nominal")
CE = re.compile(r"^emitter degeneration: Ce .*= ([\d.]+) fF nominal")
RS = re.compile(r"^emitter sense.*= ([\d.]+) ohm nominal")
COMPILE = re.compile(r"^compile time (\d+) ms")
SIGNOFF = re.compile(r"^\s*(DRC|LVS) \S+: (\S+)(?: (\d+) violations)?.* in ([\d.]+) s")
STAGE = re.compile(r"^(pa_\w+): (\d+x\d+) Nx=(\d+), base ([\d.]+) ohm \|\| ([\d.]+) fF per unit"
                   r"(?:, emitter ([\d.]+) ohm \|\| ([\d.]+) fF)?; .*?size ([\d.]+) x ([\d.]+) um \(([\d.]+) mm\^2\)")


def ohm(v: float) -> str:
    return f"{v / 1e3:.3g} kohm" if v >= 1e3 else f"{v:.1f} ohm"


def first(rx, lines):
    return next((m for m in map(rx.match, lines) if m), None)


def signoff(lines) -> dict:
    out = {}
    for m in filter(None, map(SIGNOFF.match, lines)):
        out[m.group(1)] = f"{m.group(2).lower()}{' ' + m.group(3) if m.group(3) else ''}, {float(m.group(4)):.0f} s"
    return out


def test_arrays(build: Path) -> list[dict]:
    rows = []
    for log in sorted((build / "arrays").glob("*.compile.txt")):
        lines = log.read_text().splitlines()
        a = first(ARRAY, lines)
        if not a:
            continue
        so = build / "arrays" / a.group(1) / "signoff.txt"
        b, dc, rf = first(BALLAST, lines), first(RC_DC, lines), first(RC_RF, lines)
        re_, ce, rs, ct = first(RE, lines), first(CE, lines), first(RS, lines), first(COMPILE, lines)
        base = (f"{ohm(float(dc.group(1)))} DC / {float(rf.group(1)):.0f} fF RF" if dc and rf else
                ohm(float(b.group(1))) if b else "-")
        emit = " / ".join(x for x in (f"Re {float(re_.group(1)):.1f} ohm" if re_ else "",
                                      f"Ce {float(ce.group(1)):.0f} fF" if ce else "",
                                      f"Rs {float(rs.group(1)):.1f} ohm" if rs else "") if x) or "-"
        rows.append(dict(cell=a.group(1), shape=f"{a.group(2)} Nx={a.group(3)}", base=base, emit=emit,
                         size=f"{float(a.group(4)):.1f} x {float(a.group(5)):.1f}", area=a.group(6),
                         compile=(f"{int(ct.group(1))} ms" if ct and int(ct.group(1)) < 1000 else
                                  f"{int(ct.group(1)) / 1e3:.1f} s" if ct else "-"),
                         so=signoff(so.read_text().splitlines()) if so.is_file() else {},
                         files=[log] + ([so] if so.is_file() else [])))
    return rows


def stage_arrays(build: Path) -> list[dict]:
    p = build / "arrays" / "sizing_signoff.txt"
    if not p.is_file():
        return []
    rows, cur = [], None
    for l in p.read_text().splitlines():
        m = STAGE.match(l)
        if m:
            cur = dict(cell=m.group(1), shape=f"{m.group(2)} Nx={m.group(3)}",
                       base=f"{ohm(float(m.group(4)))} DC / {float(m.group(5)):.1f} fF RF",
                       emit=(f"Re {float(m.group(6)):.1f} ohm / Ce {float(m.group(7)):.0f} fF"
                             if m.group(6) else "-"),
                       size=f"{float(m.group(8)):.1f} x {float(m.group(9)):.1f}", area=m.group(10),
                       compile="-", so={}, files=[p])
            rows.append(cur)
        elif cur is not None:
            cur["so"] |= signoff([l])
    return rows


def render(build: Path) -> str:
    rows = test_arrays(build) + stage_arrays(build)
    if not rows:
        raise common.OvError(f"no compiled array under {build / 'arrays'} (make arrays first)")
    t, what = docs.last_change(CODE)
    note = None
    L = [f"Generated by `make {TARGET}` ({GEN}) from the array compiler's last run under build/arrays/ "
         "(`make arrays`; `make arrays-short` builds the test arrays alone): the compile logs "
         "(`<cell>.compile.txt`), the sign-off files (`<cell>/signoff.txt`) and the stage arrays' "
         "sign-off (`sizing_signoff.txt`, ovflow/array/sizing.py). Drawn values are the compiler's "
         "nominal ones; DRC is the kit deck without the density rules, LVS the kit deck in deep mode "
         "with series resistors kept apart.", ""]
    body = ["| array | units | base ballast | emitter | size um | area mm^2 | compile | DRC | LVS |",
            "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        old = [f for f in r["files"] if f.stat().st_mtime < t]
        mark = ""
        if old:
            note, mark = docs.stale_note(old, CODE), " †"
        body.append(f"| {r['cell']}{mark} | {r['shape']} | {r['base']} | {r['emit']} | {r['size']} | "
                    f"{r['area']} | {r['compile']} | {r['so'].get('DRC', 'not run')} | "
                    f"{r['so'].get('LVS', 'not run')} |")
    if note:
        L += [f"**†** marks a figure {note}.", ""]
    return "\n".join(L + body)


def main(argv=None) -> int:
    return docs.region_main(__doc__, TARGET, GEN, REGION, DESIGN, render, argv)


if __name__ == "__main__":
    sys.exit(main())
