#!/usr/bin/env python3
"""Block layout of a rival (ce2 first): from the same inputs as its netlist (the
sizing table, designs/<rival>/, the rendered netlist), compile the stage arrays, hand the
elements and values to klayout/block_layout.py (which places, draws the lines at the model's
length and routes), write the LVS netlist from the rendered netlist, and sign off with the
kit's DRC and LVS through the project's driver. The LVS netlist is then compared, device by
device, with the netlist the S-parameter bench simulates (ovflow/signoff/netcmp.py): a
difference counts as an LVS mismatch.

  python -m ovflow.layout.block ce2 [--out build/ce2/layout]
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from ovflow import common
from ovflow.common import OvError
from ovflow.rivals import netlist as rival_netlist

ELEM = re.compile(r"^(X\S+)\s+(.*)$")
# planted layout faults: (the check that must fail, what was planted)
FAULTS = {
    "stub_open": ("lvs", "out_shunt_b's grounded end left open"),
    "mim_missing": ("lvs", "the interstage match MIM not placed"),
    "small_output": ("lvs", "the output array swapped for the driver's smaller one"),
    "line_short": ("lvs", "mid_shunt_a shorted to its ground plane"),
    "spacing": ("drc", "TopMetal2 1 um beside in_shunt_b (TM2.b)"),
}


def elements(block: str) -> dict:
    """{instance: (nodes, model, params)} of the rendered block subckt."""
    out = {}
    for line in block.splitlines():
        m = ELEM.match(line.strip())
        if not m:
            continue
        tok = m.group(2).split()
        params = dict(t.split("=", 1) for t in tok if "=" in t)
        nodes = [t for t in tok if "=" not in t]
        out[m.group(1)] = (nodes[:-1], nodes[-1], params)
    return out


def si_um(v: str) -> float:
    return float(v) * 1e6 if "e-6" in v or float(v) < 1e-3 else float(v.rstrip("u"))


DAC_PINS = ["VDAC", "GND", "IREF{k}"] + [f"D{{k}}_{i}" for i in range(5)]
# How block_cdl writes the rendered netlist's lines (ovflow/signoff/netcmp.py reads the same
# rules to compare the two netlists): an emitter strap as its first node joined to its second,
# every other line of the own model as its resistor-marked piece between its first two nodes.
STRAP = "tl_strap"
LINE = "tl_"


def block_cdl(rival: str, el: dict, arrays: dict, facts: dict, work: Path) -> str:
    """LVS netlist of the block from the rendered netlist: kit devices as CDL elements, each
    line as its resistor-marked piece (res_topmetal2 between its two nodes), the arrays and
    the DACs as subcircuits; an emitter strap joins its emitter node to GND (drawn as the
    emitter bus's stack into the ground band)."""
    merged = {}
    for inst, (nodes, model, p) in el.items():
        if model == STRAP:
            merged[nodes[0]] = nodes[1]
    def n(x):
        return merged.get(x, x)
    body = []
    for inst, (nodes, model, p) in el.items():
        nd = [n(x) for x in nodes]
        name = inst[1:]
        if model == STRAP:
            continue
        if model == "cap_cmim":
            body.append(f"C{name} {nd[0]} {nd[1]} cap_cmim w={p['w']} l={p['l']} m={p.get('m', 1)}")
        elif model == "rppd":
            body.append(f"R{name} {nd[0]} {nd[1]} {nd[2]} rppd w={p['w']} l={p['l']} b={p.get('b', 0)} m={p.get('m', 1)}")
        elif model == "npn13G2":
            body.append(f"Q{name} {' '.join(nd)} npn13G2 le=0.9e-6 we=0.07e-6 Nx={p['Nx']} m=1")
        elif model.startswith(LINE):
            line = Path(facts["work"]) / f"{model}.cdl"
            dev = next(l for l in line.read_text().splitlines() if l.startswith("R"))
            body.append(f"R{name} {nd[0]} {nd[1]} {' '.join(dev.split()[3:])}")
        elif model in {a["cell"] for a in arrays.values()}:
            body.append(f"{inst} {' '.join(nd)} {model}")
        else:
            raise OvError(f"{rival}: element {inst} ({model}) has no LVS mapping")
    for k in (1, 2):
        body.append(f"XDAC{k} VDAC GND IREF{k} " + " ".join(f"D{k}_{i}" for i in range(5)) + " GND dac5")
    pins = ["IN", "OUT", "VCC", "VDAC", "GND"] + [f"D{k}_{i}" for k in (1, 2) for i in range(5)]
    # In the block the DAC's substrate is the die's, which every substrate tie joins to GND:
    # its internal net 'sub' (tied to gnd through its ptap1 ring) becomes a pin on GND.
    dac_text = Path(facts["dac"]["cdl"]).read_text()
    head = re.search(r"^\.subckt dac5 (.*)$", dac_text, re.M | re.I)
    if not head or " sub" in head.group(1):
        raise OvError(f"{facts['dac']['cdl']}: no dac5 subckt line without a sub pin")
    dac_text = dac_text.replace(head.group(0), head.group(0) + " sub", 1)
    parts = [Path(a["cdl"]).read_text() for a in arrays.values()] + [dac_text]
    return (f"* {rival}: LVS netlist of the block layout (ovflow/layout/block.py), from the rendered netlist\n"
            + "\n".join(parts) + f"\n.SUBCKT {rival} {' '.join(pins)}\n" + "\n".join(body) + f"\n.ENDS {rival}\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rival", choices=["ce2"])
    ap.add_argument("--out", type=Path)
    ap.add_argument("--max-run", type=float, default=400.0)
    ap.add_argument("--fault", choices=sorted(FAULTS), help="plant a layout fault (its check must fail)")
    a = ap.parse_args(argv)
    try:
        tech = common.load_tech()
        v, _ = rival_netlist.load_sizing(a.rival)
        block, _ = rival_netlist.render(a.rival, v, tech)
        el = elements(block)
        base = (a.out or common.ROOT / "build" / a.rival / "layout").resolve()
        out = base / f"fault_{a.fault}" if a.fault else base
        work = out / "cells"
        work.mkdir(parents=True, exist_ok=True)
        ov = str(rival_netlist.ovarray_bin())
        arrays = {}
        for stage in ("driver", "output"):
            name, args = rival_netlist.array_args(v["arrays"][stage])
            d = work / name
            if not (d / f"{name}.gds").is_file():
                r = subprocess.run([ov, *args, "--out", str(d), "--name", name], capture_output=True, text=True)
                if r.returncode != 0:
                    raise OvError(f"ovarray array ({stage}): {r.stderr.strip()}")
            arrays[stage] = dict(gds=str(d / f"{name}.gds"), cdl=str(d / f"{name}.cdl"), cell=name)
        def geom(inst):
            _, model, p = el[inst]
            return dict(w_um=si_um(p["w"]), l_um=si_um(p["l"]))
        caps = dict(in_series=geom("XCin"), mid_series=geom("XCis"), out_series=geom("XCo"),
                    cbb1=geom("XCb1"), cbb2=geom("XCb2"), cvcc_a=geom("XCma"), cvcc_b=geom("XCoa"))
        res = dict(stab_driver=geom("XRs1"), stab_output=geom("XRs2"), rref_driver=geom("XRr1"),
                   rref_output=geom("XRr2"), reref_driver=geom("XRe1"), reref_output=geom("XRe2"))
        refs = dict(driver=dict(nx=int(el["XQr1"][2]["Nx"])), output=dict(nx=int(el["XQr2"][2]["Nx"])))
        lines = {k: dict(length_um=v["stub"][k]) for k in v["stub"] if k != "strap"}
        # the trim DACs: the layout of the master length this rival's trim bench uses
        trim_text = (common.ROOT / "benches" / "trim" / f"{a.rival}.toml").read_text()
        rls = set(re.findall(r"^dac_rl_um\s*=\s*(\S+)", trim_text, re.M))
        if len(rls) != 1:
            raise OvError(f"{a.rival}: the two DACs differ in master length ({sorted(rls)}); one dac5 cell is drawn")
        rl = rls.pop()   # as written there: the trim bench's layout folder is named after it
        dac_dir = common.ROOT / "build" / "dac5" / f"rl{rl}"
        if not (dac_dir / "dac5.gds").is_file():
            r = subprocess.run([sys.executable, "-m", "ovflow.trim.layout", "--rl-um", rl, "--out", str(dac_dir)],
                               capture_output=True, text=True, cwd=common.ROOT)
            if r.returncode != 0 or not (dac_dir / "dac5.gds").is_file():
                raise OvError(f"dac5 layout (rl {rl} um) failed: {r.stderr.strip()[-300:]}")
        facts = dict(name=a.rival, out_gds=str(out / f"{a.rival}.gds"), report=str(out / "layout.json"),
                     work=str(work), ovarray=ov, arrays=arrays, caps=caps, res=res, refs=refs, lines=lines,
                     line_width_um=v["meta"]["width_um"], line_metal=v["meta"]["metal"],
                     line_ground=v["meta"]["ground"], max_run_um=a.max_run,
                     dac=dict(gds=str(dac_dir / "dac5.gds"), cdl=str(dac_dir / "dac5.cdl"), cell="dac5"),
                     fault=a.fault)
        fp = out / "facts.json"
        fp.write_text(json.dumps(facts, indent=1))
        # the kit's autorun macro writes a fixed file under TMPDIR: one folder per run
        tmpd = out / "tmp"
        tmpd.mkdir(exist_ok=True)
        env = dict(os.environ, KLAYOUT_PATH=str(common.pdk_dir(tech) / "libs.tech" / "klayout"),
                   TMPDIR=str(tmpd))
        t0 = time.time()
        r = subprocess.run(["klayout", "-zz", "-rd", f"facts={fp}", "-r",
                            str(common.ROOT / "klayout" / "block_layout.py")], capture_output=True, text=True, env=env)
        (out / "layout.log").write_text(r.stdout + r.stderr)
        if r.returncode != 0 or not Path(facts["out_gds"]).is_file():
            raise OvError(f"block_layout.py failed: {(r.stdout + r.stderr).strip()[-400:]}")
        t_gen = time.time() - t0
        print(r.stdout.strip().splitlines()[-1], f"({t_gen:.1f} s)")
        cdl = out / f"{a.rival}.cdl"
        text = block_cdl(a.rival, el, arrays, facts, work)
        cdl.with_suffix(".tmp").write_text(text)
        cdl.with_suffix(".tmp").replace(cdl)
        gds = Path(facts["out_gds"])
        from ovflow.signoff import drclvs
        build = common.ROOT / "build"
        if a.fault:
            check, what = FAULTS[a.fault]
            if check == "lvs":
                code = drclvs.lvs(tech, gds, cdl, a.rival, out / "lvs")
            else:
                code, _ = drclvs.drc(tech, gds, a.rival, out / "drc")
            # judged against the unfaulted layout's own DRC and LVS of this run (make runs
            # layout-<rival> first): a fault on a layout that is not clean proves nothing
            nom_ok, nom_why = drclvs.nominal_verdict([base / "drc", base / "lvs"], a.rival)
            verdict = common.fault_verdict(nom_ok, None if code == 2 else code == 1, nom_why)
            print(f"planted fault {a.fault} ({what}), {check.upper()}: {verdict}")
            common.write_fault_record(a.rival, f"layout_{a.fault}", what, check, verdict, True,
                                      build=build)
            return 0   # recorded: judged by the run's report and make test's gate
        t1 = time.time()
        code_d, n_viol = drclvs.drc(tech, gds, a.rival, out / "drc")
        t2 = time.time()
        code_l = drclvs.lvs(tech, gds, cdl, a.rival, out / "lvs")
        t3 = time.time()
        # The schematic LVS matched must be the one whose figures are reported: the LVS
        # netlist against the S-parameter bench's netlist rendered afresh (not the objects it
        # was written from), device by device. A difference is an LVS mismatch.
        from ovflow.signoff import netcmp
        code_n, why_n, cmp_n = netcmp.verdict(cdl, a.rival, out / "netcmp")
        print(f"LVS netlist {a.rival}: {['AGREE', 'DIFFER', 'NOT COMPARED'][code_n]}: {why_n}")
        code_lvs = 1 if 1 in (code_l, code_n) else max(code_l, code_n)
        t4 = time.time()
        rep = json.loads(Path(facts["report"]).read_text())
        bb = rep["bbox_um"]
        area = (bb[2] - bb[0]) * (bb[3] - bb[1]) * 1e-6
        rep.update(drc=code_d, drc_violations=n_viol, lvs=code_l, area_mm2=area,
                   estimate_mm2=tomllib.loads(rival_netlist.SIZING.read_text())["rival"][a.rival]["estimate"]["area_core_mm2"],
                   devices_layout=drclvs.device_count((out / "lvs" / f"{a.rival}_extracted.cir").read_text())
                   if (out / "lvs" / f"{a.rival}_extracted.cir").is_file() else None,
                   devices_schematic=drclvs.device_count(text),
                   netcmp=dict(code=code_n, why=why_n, pairs=len(cmp_n.pairs) if cmp_n else 0,
                               differences=cmp_n.diffs if cmp_n else []),
                   seconds=dict(generate=t_gen, drc=t2 - t1, lvs=t3 - t2, netcmp=t4 - t3))
        Path(facts["report"]).write_text(json.dumps(rep, indent=1))
        figs = out / "figures"
        drclvs.write_signoff_figures(figs, "layout", a.rival, "layout", code_d, n_viol, code_lvs, out,
                                     "ovflow/layout/block.py", lvs_why=why_n if code_n else "")
        # the core area from the layout's bounding box (no pads in this block yet)
        common.write_figures(figs / "area_typ.json", a.rival, "typ", "layout", {"area_mm2": area},
                             f"bounding box of {gds.name} ({bb[2] - bb[0]:.1f} x {bb[3] - bb[1]:.1f} um, "
                             "pads excluded: the block has none yet)")
        print(f"{a.rival}: area {area:.4f} mm^2 (estimate {rep['estimate_mm2']:.4f}), "
              f"DRC {['CLEAN', f'{n_viol} violations', 'NO RESULT'][code_d]}, "
              f"LVS {['MATCH', 'MISMATCH', 'NO RESULT'][code_l]}, LVS netlist "
              f"{['= simulated netlist', 'DIFFERS from the simulated netlist', 'NOT COMPARED'][code_n]}")
        print(f"{'line':<14} {'model um':>9} {'riser um':>9} {'drawn um':>9} {'tail um':>8} {'sum um':>9}")
        for k, x in rep["lines"].items():
            tot = x["riser_um"] + x["drawn_um"] + x["tail_um"]
            print(f"{k:<14} {x['model_um']:>9.3f} {x['riser_um']:>9.3f} {x['drawn_um']:>9.3f} "
                  f"{x['tail_um']:>8.3f} {tot:>9.3f}")
        return 0
    except OvError as e:
        common.die(str(e))


if __name__ == "__main__":
    sys.exit(main())
