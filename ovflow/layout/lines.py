#!/usr/bin/env python3
"""Every line of a rival's own line model drawn (the block's first views): each
shunt stub of the sizing as `ovarray tline --gds` draws it (a meander of the model's
centreline length over a slotted ground, the resistor-marked piece at end B), all of them
side by side in one flat cell <rival>_lines with its LVS netlist, signed off with the kit's
DRC (every deck but density, antenna rules included) and LVS (deep) through the project's
driver. Prints per line the drawn and the modelled centreline, runs, pitch, coupling of
neighbouring runs and the bends' estimated excess, and writes
build/<rival>/layout/lines/lines.json; the verdicts are sign-off figures of the test vehicle
<rival>_lines.

  python -m ovflow.layout.lines ce2 [--max-run 300]
"""
from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
import time
from pathlib import Path

from ovflow import common
from ovflow.common import OvError
from ovflow.rivals import netlist as rival_netlist

DRAWN = re.compile(r"drawn (\S+): centreline ([\d.]+) um \(model ([\d.]+) um\) in (\d+) run\(s\) of "
                   r"([\d.]+) um at a ([\d.]+) um pitch \(coupling ([\d.]+)")
BENDS = re.compile(r"its (\d+) square bend\(s\) add about ([\d.]+) fF each: worth ([\d.]+) um more line "
                   r"\(([\d.]+) % of it\)")


def draw_line(key: str, length_um: float, meta: dict, out: Path, max_run: float) -> dict:
    gds = out / f"tl_{key}.gds"
    cmd = [str(rival_netlist.ovarray_bin()), "tline", "--metal", meta["metal"], "--ground", meta["ground"],
           "--width", f"{meta['width_um']:.4f}", "--length", f"{length_um:.4f}", "--gds", str(gds),
           "--name", f"tl_{key}", "--max-run", f"{max_run:g}"]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise OvError(f"line {key}: {r.stderr.strip()}")
    m, b = DRAWN.search(r.stdout), BENDS.search(r.stdout)
    if not (m and b):
        raise OvError(f"line {key}: ovarray tline printed no drawing summary")
    return dict(key=key, gds=str(gds), cdl=str(gds.with_suffix(".cdl")), drawn_um=float(m.group(2)),
                model_um=float(m.group(3)), runs=int(m.group(4)), run_um=float(m.group(5)),
                pitch_um=float(m.group(6)), coupling=float(m.group(7)), bends=int(b.group(1)),
                bend_ff=float(b.group(2)), bend_len_um=float(b.group(3)), bend_pct=float(b.group(4)))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rival", choices=rival_netlist.RIVALS)
    ap.add_argument("--max-run", type=float, default=300.0, help="longest straight run, um")
    ap.add_argument("--out", type=Path, help="default build/<rival>/layout/lines")
    a = ap.parse_args(argv)
    try:
        tech = common.load_tech()
        v, _ = rival_netlist.load_sizing(a.rival)
        out = a.out or common.ROOT / "build" / a.rival / "layout" / "lines"
        out.mkdir(parents=True, exist_ok=True)
        # the sizing's stubs; the emitter straps (designs/<rival>/bias.toml [line]) are the
        # arrays' connection to the ground plane, drawn with the block
        keys = [k for k in v["stub"] if k != "strap"]
        t0 = time.time()
        lines = [draw_line(k, v["stub"][k], v["meta"], out, a.max_run) for k in keys]
        name = f"{a.rival}_lines"
        gds, cdl = out / f"{name}.gds", out / f"{name}.cdl"
        tmp = out / f"{name}.tmp.gds"
        r = subprocess.run(["klayout", "-zz", "-rd", "lines=" + ",".join(f"{x['key']}={x['gds']}" for x in lines),
                            "-rd", f"name={name}", "-rd", f"out={tmp}", "-rd", "gap_um=20",
                            "-r", str(common.ROOT / "klayout" / "merge_lines.py")],
                           capture_output=True, text=True)
        if r.returncode != 0 or not tmp.is_file():
            raise OvError(f"merge_lines.py failed: {(r.stdout + r.stderr).strip()[-300:]}")
        tmp.replace(gds)
        # LVS netlist: each line's own CDL element, its nets named as the merged labels
        pins, body = [], []
        for x in lines:
            k = x["key"]
            text = Path(x["cdl"]).read_text()
            dev = next(l for l in text.splitlines() if l.startswith("R"))
            tok = dev.split()
            body.append(f"R{k} {k}_A {k}_B {' '.join(tok[3:])}")
            pins += [f"{k}_A", f"{k}_B", f"{k}_GND"]
        cdl.write_text(f"* {name}: the lines of {a.rival} as drawn (ovflow/layout/lines.py)\n"
                       f".SUBCKT {name} {' '.join(pins)}\n" + "\n".join(body) + f"\n.ENDS {name}\n")
        t1 = time.time()
        from ovflow.signoff import drclvs
        code_d, n_viol = drclvs.drc(tech, gds, name, out / "drc")
        t2 = time.time()
        code_l = drclvs.lvs(tech, gds, cdl, name, out / "lvs")
        t3 = time.time()
        print(f"{'line':<16} {'model um':>9} {'drawn um':>9} {'runs':>4} {'run um':>7} {'pitch um':>8} "
              f"{'k':>6} {'bends':>5} {'bend fF':>7} {'~um':>6} {'~%':>5}")
        for x in lines:
            print(f"{x['key']:<16} {x['model_um']:>9.3f} {x['drawn_um']:>9.3f} {x['runs']:>4d} "
                  f"{x['run_um']:>7.2f} {x['pitch_um']:>8.0f} {x['coupling']:>6.3f} {x['bends']:>5d} "
                  f"{x['bend_ff']:>7.2f} {x['bend_len_um']:>6.1f} {x['bend_pct']:>5.1f}")
        verdict = {0: "CLEAN", 1: f"{n_viol} violations", 2: "NO RESULT"}
        print(f"{name}: drawn in {t1 - t0:.1f} s, DRC {verdict[code_d]} ({t2 - t1:.0f} s), "
              f"LVS {['MATCH', 'MISMATCH', 'NO RESULT'][code_l]} ({t3 - t2:.0f} s)")
        rec = dict(rival=a.rival, cell=name, gds=str(gds), lines=lines, drc=code_d, drc_violations=n_viol,
                   lvs=code_l, seconds=dict(draw=t1 - t0, drc=t2 - t1, lvs=t3 - t2))
        (out / "lines.json").write_text(json.dumps(rec, indent=1))
        build = common.ROOT / "build"
        drclvs.write_signoff_figures(build / a.rival / "layout" / "figures", "lines", name, "layout",
                                     code_d, n_viol, code_l, out, "ovflow/layout/lines.py")
        # every drawn centreline equals the model's length (10 nm grid)
        bad = [x["key"] for x in lines if abs(x["drawn_um"] - x["model_um"]) > 0.011]
        if bad:
            raise OvError(f"drawn centreline differs from the model for {', '.join(bad)}")
        return 0
    except OvError as e:
        common.die(str(e))


if __name__ == "__main__":
    sys.exit(main())
