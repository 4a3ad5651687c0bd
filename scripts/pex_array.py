#!/usr/bin/env python3
"""Post-layout netlist of a tiled npn13G2 array: klayout-pex (KPEX/2.5D, CC mode) on the GDS,
then the extracted netlist rewritten into the form every array bench reads:

  .subckt <cell> C B E SUB [BB]            (BB: the RC-ballast arrays' DC bias pin)
  XQ<i> <c> <b> <e> SUB npn13G2 Nx=..   (i = placement unit whose emitter centre is nearest
                                         to the extracted device, from the LVS database)
  XP<k> ... rppd w=.. l=.. b=0 m=1      (ballasts as extracted from the layout)
  Cext_<k> a b <C>                      (parasitic capacitances, KPEX/2.5D)

What is extracted: devices and their parameters from the layout (kit LVS derivations, as
klayout-pex carries them), the net connectivity (a shorted ballast shows up as a missing or
self-connected resistor) and wire capacitances, overlap/fringe/side-wall, to substrate and
between nets. Wire resistance is NOT extracted: KPEX/2.5D RC/R modes stop on the npn13G2
emitter-window layer (EmWind 33/0), which its ihp-sg13g2 tech info cannot model ("The tech info
can't model these layers ... for the resistance extraction", klayout-pex 0.6.12).

Run with the klayout-pex venv (build/venv-pex, Python 3.12): it needs the `klayout` module.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import ovtech
from ovtech import OvError


def run_kpex(kpex: Path, gds: Path, cell: str, run_dir: Path, schematic: Path | None) -> Path:
    if run_dir.exists():
        shutil.rmtree(run_dir)
    cmd = [str(kpex), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", cell,
           "--2.5D", "--mode", "CC", "--out-dir", str(run_dir), "--cache-lvs", "False"]
    if schematic:
        cmd += ["--schematic", str(schematic)]
    # A private TMPDIR: the kit's SG13_dev PCell library preprocesses into $TMPDIR under fixed
    # names, so KLayout processes running side by side must not share it.
    tmpdir = run_dir / "tmp"
    tmpdir.mkdir(parents=True)
    env = dict(os.environ, PDK="ihp-sg13g2", TMPDIR=str(tmpdir))
    env.setdefault("PDK_ROOT", "/opt/pdk")
    r = subprocess.run(cmd, capture_output=True, text=True, env=env)
    shutil.rmtree(tmpdir, ignore_errors=True)
    (run_dir / "kpex_stdout.log").parent.mkdir(parents=True, exist_ok=True)
    (run_dir / "kpex_stdout.log").write_text(r.stdout + r.stderr)
    nets = sorted(run_dir.glob(f"*/{cell}_k25d_pex_netlist.spice"))
    if r.returncode != 0 or not nets:
        raise OvError(f"kpex failed on {gds} cell {cell} (exit {r.returncode}, see {run_dir}/kpex_stdout.log)")
    return nets[0]


def device_centres(lvsdb: Path) -> dict:
    """{expanded device name ('$9'): (class, x_nm, y_nm, Nx or None)} from the LVS database:
    centre of the device abstract, placed."""
    import klayout.db as kdb
    l2n = kdb.LayoutVsSchematic()
    l2n.read(str(lvsdb))
    ly = l2n.internal_layout()
    out = {}
    for c in l2n.netlist().each_circuit():
        for d in c.each_device():
            bb = ly.cell(d.device_abstract.cell_index()).bbox().to_dtype(ly.dbu).transformed(d.trans)
            ctr = bb.center()
            params = {p.name: d.parameter(p.id()) for p in d.device_class().parameter_definitions()}
            nx = params.get("Nx")
            out[d.expanded_name()] = (d.device_class().name, ctr.x * 1000, ctr.y * 1000,
                                      None if nx is None else int(round(nx)))
    return out


def node(n: str, sub_pin: str) -> str:
    if n == sub_pin:
        return "SUB"
    return re.sub(r"[^A-Za-z0-9_]", "_", n.replace("\\$", "n").replace("$", "n"))


def rewrite(netlist: str, cell: str, centres: dict, units: list, npn: str) -> tuple[str, dict]:
    lines = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    head = next((l for l in lines if l.lower().startswith(".subckt")), None)
    if head is None:
        raise OvError("extracted netlist has no .subckt")
    pins = head.split()[2:]
    named = [p.upper() for p in pins if p.upper() in ("C", "B", "E", "BB")]
    others = [p for p in pins if p.upper() not in ("C", "B", "E", "BB")]
    if len(others) != 1 or sorted(named) not in (["B", "C", "E"], ["B", "BB", "C", "E"]):
        raise OvError(f"extracted top pins {pins}: expected C, B, E, [BB] and the substrate")
    sub_pin = others[0]  # kpex names it sub!; pins are reordered to C B E SUB [BB] below
    top_pins = "C B E SUB" + (" BB" if "BB" in named else "")
    pitch = min((math.hypot(a["x_nm"] - b["x_nm"], a["y_nm"] - b["y_nm"])
                 for i, a in enumerate(units) for b in units[i + 1:]), default=1e6)
    tol = max(pitch / 2, 500.0)
    out = [f".subckt {cell} {top_pins}"]
    taken, mapping = {}, {}
    for l in lines:
        t = l.split()
        if not t or t[0].startswith("*") or t[0].startswith("."):
            continue
        name = t[0]
        if name.upper().startswith("X") and any(x.lower() == npn.lower() for x in t):
            k = t.index(next(x for x in t if x.lower() == npn.lower()))
            dev = name[1:].replace("\\", "")
            if dev not in centres:
                raise OvError(f"extracted device {name} not in the LVS database")
            _, x, y, nx = centres[dev]
            u = min(units, key=lambda u: math.hypot(u["x_nm"] - x, u["y_nm"] - y))
            d = math.hypot(u["x_nm"] - x, u["y_nm"] - y)
            if d > tol:
                raise OvError(f"extracted {npn} {dev} at ({x:.0f}, {y:.0f}) nm matches no placed unit")
            if u["index"] in taken:
                raise OvError(f"extracted devices {taken[u['index']]} and {dev} both sit on unit {u['index']}")
            if nx is not None and nx != u["nx"]:
                raise OvError(f"extracted {dev} has Nx={nx}, unit {u['index']} nx={u['nx']}")
            taken[u["index"]] = dev
            mapping[u["index"]] = dict(device=dev, x_nm=x, y_nm=y, offset_nm=d)
            nodes = [node(n, sub_pin) for n in t[1:k]]
            params = " ".join(p for p in t[k + 1:] if not p.lower().startswith(("le=", "we=")))
            out.append(f"XQ{u['index']} {' '.join(nodes)} {npn} {params}")
        elif name.upper().startswith("X"):
            k = next(i for i, x in enumerate(t) if "=" in x) - 1 if any("=" in x for x in t) else len(t) - 1
            nodes = [node(n, sub_pin) for n in t[1:k]]
            out.append(f"XP{re.sub(r'[^0-9]', '', name)} {' '.join(nodes)} {' '.join(t[k:])}")
        elif name[0].upper() in "CR":
            out.append(f"{name} {node(t[1], sub_pin)} {node(t[2], sub_pin)} {' '.join(t[3:])}")
        else:
            raise OvError(f"extracted netlist line not understood: {l}")
    missing = [u["index"] for u in units if u["index"] not in taken]
    if missing:
        raise OvError(f"placed units without an extracted {npn}: {missing}")
    return "\n".join([out[0], *pre_layout_order(out[1:]), f".ends {cell}"]) + "\n", mapping


def pre_layout_order(body: list[str]) -> list[str]:
    """Unit i's device, then the ballast on its base, in unit order; other devices, then the
    parasitics. The Monte Carlo draws mismatch in netlist order, so the same order as the
    pre-layout netlist gives every unit the same draws: pre/post differences are then the
    layout's, not resampling noise."""
    xq = sorted((l for l in body if l.startswith("XQ")), key=lambda l: int(l.split()[0][2:]))
    xp = [l for l in body if l.startswith("XP")]
    rest = [l for l in body if not l.startswith(("XQ", "XP"))]
    ordered = []
    for q in xq:
        ordered.append(q)
        base = q.split()[2]
        mine = [r for r in xp if base in r.split()[1:3]]
        if len(mine) == 1:
            ordered.append(mine[0])
            xp.remove(mine[0])
    return ordered + xp + rest


def read_place(path: Path) -> list:
    import csv
    with open(path) as f:
        return [dict(index=int(r["index"]), x_nm=float(r["x_nm"]), y_nm=float(r["y_nm"]),
                     nx=int(r["nx"])) for r in csv.DictReader(f)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--gds", type=Path, required=True)
    ap.add_argument("--cell", required=True, help="top cell (and .subckt name of the result)")
    ap.add_argument("--place", type=Path, required=True, help="<cell>.place.csv")
    ap.add_argument("--out", type=Path, required=True, help="post-layout netlist to write")
    ap.add_argument("--schematic", type=Path, help="LVS-style netlist (<cell>.cdl) for kpex's LVS")
    ap.add_argument("--kpex", type=Path, default=Path(sys.executable).parent / "kpex")
    a = ap.parse_args(argv)
    tech = ovtech.load_tech()
    ovtech.pdk_dir(tech)
    for p in (a.gds, a.place):
        if not p.is_file():
            raise OvError(f"{p} not found")
    run_dir = a.out.parent / f"{a.out.stem}_kpex"
    net = run_kpex(a.kpex, a.gds, a.cell, run_dir, a.schematic)
    lvsdb = net.parent / f"{a.cell}.lvsdb.gz"
    if not lvsdb.is_file():
        raise OvError(f"kpex left no LVS database {lvsdb}")
    units = read_place(a.place)
    text, mapping = rewrite(net.read_text(), a.cell, device_centres(lvsdb), units, tech["models"]["npn"])
    n_c = sum(1 for l in text.splitlines() if l.startswith("Cext"))
    c_tot = sum(float(l.split()[3].rstrip("f")) for l in text.splitlines() if l.startswith("Cext"))
    header = (f"* {a.cell}: post-layout netlist from {a.gds.name} (klayout-pex KPEX/2.5D CC, "
              f"{n_c} capacitors, {c_tot:.2f} fF total; wire R not extracted)\n"
              f"* units matched to placement by emitter centre, worst offset "
              f"{max(m['offset_nm'] for m in mapping.values()):.0f} nm\n")
    tmp = a.out.with_suffix(".tmp")
    tmp.write_text(header + text)
    tmp.replace(a.out)
    print(f"wrote {a.out}: {len(mapping)} units, {n_c} parasitic capacitors ({c_tot:.2f} fF)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except OvError as e:
        ovtech.die(str(e))
