#!/usr/bin/env python3
"""dac5 layout views: draw the cell (klayout/dac5_layout.py through klayout -zz), write the
LVS netlist from the simulated netlist designs/dac5/dac5.spice (so the two cannot drift), run
the kit DRC (every deck but density, antenna rules included: a block, not a finished tile) and
LVS (deep), and parse both outcomes (the LVS runner exits 0 even on a mismatch).

  python -m ovflow.trim.layout --rl-um 24.8 --out build/dac5/rl24.8
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from ovflow import common
from ovflow.common import OvError

SPICE = common.ROOT / "designs" / "dac5" / "dac5.spice"
LAYOUT = common.ROOT / "klayout" / "dac5_layout.py"


TAP_UM = 0.78      # ntap1/ptap1 PCell default: 0.78 x 0.78 um active
# The well and substrate ties the layout places, each written as an element between its rail
# and the well node it ties (the simulated netlist has the bulks on the rails directly; the
# comparison of the two netlists, ovflow/signoff/netcmp.py, joins the nodes of each tie).
TIES = {"ntap1": ("vcc", "nwell"), "ptap1": ("gnd", "sub")}


def corner(rl_um: float) -> str:
    """The dac5 block's corner at one master length (its sign-off figures' corner)."""
    return f"rl{rl_um:g}"


def spice_to_cdl(spice: str, rl_um: float, tech: dict, taps: dict) -> str:
    """X-subcircuit calls of kit devices -> LVS-style M/R elements, subckt parameter rl
    substituted. Only the devices dac5 uses are accepted. The kit LVS extracts well and
    substrate ties as devices, so the bulk nodes become 'nwell' (pmos) and 'sub' (nmos, rppd)
    tied to vcc/gnd through the ntap1/ptap1 devices the layout placed (counts in taps)."""
    m = tech["models"]
    mos = {m["nmos_lv"], m["pmos_lv"]}
    bulk = {m["pmos_lv"]: TIES["ntap1"], m["nmos_lv"]: TIES["ptap1"], m["rppd"]: TIES["ptap1"]}
    out = []
    for line in spice.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        if tok[0].lower() == ".subckt":
            out.append(" ".join(t for t in tok if "=" not in t))   # drop default params
        elif tok[0].lower() == ".ends":
            a, p = TAP_UM * TAP_UM, 4 * TAP_UM
            for name, (tie, well) in TIES.items():
                n = taps[name]
                out.append(f"R{name} {tie} {well} {name} A={n * a:.6g}p P={n * p:.6g}u")
            out.append(s)
        elif tok[0][0] in "xX":
            params = dict(t.split("=", 1) for t in tok if "=" in t)
            nodes = [t for t in tok[1:] if "=" not in t]
            model = nodes.pop()
            if model in bulk:
                rail, well = bulk[model]
                if nodes[-1] != rail:
                    raise OvError(f"{SPICE}: {tok[0]} bulk is {nodes[-1]}, expected {rail}")
                nodes[-1] = well
            if model in mos:
                out.append(f"M{tok[0][1:]} {' '.join(nodes)} {model} W={params['w']} "
                           f"L={params['l']} ng={params['ng']} m={params['m']}")
            elif model == m["rppd"]:
                l = params["l"]
                if "rl" in l:
                    l = f"{rl_um}u"
                w = params["w"]
                out.append(f"R{tok[0][1:]} {' '.join(nodes)} {model} w={w} l={l} "
                           f"b={params.get('b', 0)} m={params.get('m', 1)}")
            else:
                raise OvError(f"{SPICE}: device {model} has no LVS mapping here")
        else:
            raise OvError(f"{SPICE}: unexpected line for LVS: {s}")
    return "\n".join(out) + "\n"


def run(cmd: list[str], log: Path, env: dict) -> str:
    r = subprocess.run(cmd, capture_output=True, text=True, env=env)
    text = r.stdout + r.stderr
    log.write_text(text)
    if r.returncode != 0 and "Violat" not in text:
        tail = "\n".join(text.splitlines()[-8:])
        raise OvError(f"{cmd[0]} failed (see {log}):\n{tail}")
    return text


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rl-um", type=float, required=True, help="master rppd length (um)")
    ap.add_argument("--out", type=Path, required=True)
    a = ap.parse_args(argv)
    try:
        tech = common.load_tech()
        kit = common.pdk_dir(tech)
        if not (tech["rppd"]["l_min_um"] <= a.rl_um <= 200):
            raise OvError(f"master resistor length {a.rl_um} um out of range")
        a.out.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, KLAYOUT_PATH=str(kit / tech["kit"]["klayout_path"]))
        py = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
        gds, cdl = a.out / "dac5.gds", a.out / "dac5.cdl"
        t0 = time.time()
        tmp = a.out / "dac5.gds.tmp.gds"
        text = run(["klayout", "-zz", "-r", str(LAYOUT), "-rd", f"out={tmp}",
                    "-rd", f"rl_um={a.rl_um}"], a.out / "layout.log", env)
        m = re.search(r"taps: ntap1 (\d+) ptap1 (\d+)", text)
        if not m or not tmp.is_file():
            raise OvError(f"layout script did not finish (see {a.out / 'layout.log'})")
        tmp.replace(gds)
        taps = {"ntap1": int(m.group(1)), "ptap1": int(m.group(2))}
        cdl.with_suffix(".tmp").write_text(spice_to_cdl(SPICE.read_text(), a.rl_um, tech, taps))
        cdl.with_suffix(".tmp").replace(cdl)
        t1 = time.time()
        # DRC and LVS through the project's sign-off driver, which judges the runs' real output
        # (a crashed or incomplete run is NO RESULT, never clean)
        from ovflow.signoff import drclvs
        # the driver runs the kit's runner in one process (drclvs.DRC_OPTIONS); make -j gives the
        # parallelism
        code_d, n_viol = drclvs.drc(tech, gds, "dac5", a.out / "drc")
        t2 = time.time()
        code_l = drclvs.lvs(tech, gds, cdl, "dac5", a.out / "lvs")
        t3 = time.time()
        # The LVS verdict must be able to fail: a netlist with bit 0's switch gate moved to
        # bit 1's inverter has to be reported as a mismatch.
        bad = a.out / "dac5_planted.cdl"
        good_text = cdl.read_text()
        bad_text = re.sub(r"^(MS0 d0) bn0 ", r"\1 bn1 ", good_text, flags=re.M)
        if bad_text == good_text:
            raise OvError("planted LVS fault could not be written (MS0 line not found)")
        bad.write_text(bad_text)
        code_p = drclvs.lvs(tech, gds, bad, "dac5", a.out / "lvs_planted")
        # counted only against this cell's clean DRC and matching LVS just above
        nom_ok, nom_why = drclvs.nominal_verdict([a.out / "drc", a.out / "lvs"], "dac5")
        fverdict = common.fault_verdict(nom_ok, None if code_p == 2 else code_p == 1, nom_why)
        verdict = {0: "CLEAN", 1: f"{n_viol} violations", 2: "NO RESULT"}
        lines = [f"dac5 layout (rl = {a.rl_um} um): {gds}",
                 f"DRC (kit run_drc.py --no_density --antenna): {verdict[code_d]}  ({t2 - t1:.0f} s)",
                 f"LVS (kit run_lvs.py deep) against {cdl}: {['MATCH', 'MISMATCH', 'NO RESULT'][code_l]}  "
                 f"({t3 - t2:.0f} s)",
                 f"planted LVS fault (MS0 gate on bn1): {fverdict}"]
        rep = "\n".join(lines)
        print(rep)
        (a.out / "dac5_signoff.txt").write_text(rep + "\n")
        # the block's sign-off figures (spec/blocks.toml) and the planted fault's verdict
        build = common.ROOT / "build"
        drclvs.write_signoff_figures(build / "dac5" / "figures", corner(a.rl_um), "dac5", corner(a.rl_um),
                                     code_d, n_viol, code_l, a.out, "ovflow/trim/layout.py")
        common.write_fault_record("dac5", f"lvs_gate_{corner(a.rl_um)}", "bit 0's switch gate moved to "
                                  "bit 1's inverter in the CDL", "lvs", fverdict, True, build=build)
        # DRC/LVS verdicts are figures (an unclean cell is an open row); the planted fault's
        # verdict is recorded: the report lists it open unless caught, make test's gate fails on it
        return 0
    except OvError as e:
        common.die(str(e))


if __name__ == "__main__":
    sys.exit(main())
