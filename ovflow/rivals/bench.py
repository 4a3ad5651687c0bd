"""Shared plumbing for the rival benches (sp, ls, dc, mc): the rival's pins, its netlist for a
run, the bench deck from a template in benches/<bench>/, and the ngspice run.

Decks are templates with @TOKEN@ fields (ngspice uses $ and {} itself). Every run lives in
build/<rival>/<bench>/<corner>[_<tag>]/ with the kit's .spiceinit beside it.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from ovflow import common
from ovflow.rivals import netlist as rival_netlist

BUILD = common.ROOT / "build"
# the specification's conditions (spec/spec.toml [conditions])
_C = common.conditions()
VCC = _C["vcc"]
Z0 = _C["z0"]
F0 = _C["f0"]

# Pins of each rival's subckt (the header of designs/<rival>/<rival>.sp.in documents them).
PINS = {
    "ce2": ["IN", "OUT", "VCC", "IREF1", "IREF2", "GND"],
    "cascode2": ["IN", "OUT", "VCC", "IREF1", "IREF2", "GND"],
    "diff": ["INP", "INN", "OUTP", "OUTN", "VCC", "IREF1", "IREF2", "GND"],
}


def is_diff(rival: str) -> bool:
    return "INP" in PINS[rival]


def dut_line(rival: str) -> str:
    """The DUT instance: pins on bench nets of the same names in lower case, GND on 0."""
    nets = ["0" if p == "GND" else p.lower() for p in PINS[rival]]
    return f"XDUT {' '.join(nets)} {rival}"


DAC = common.ROOT / "designs" / "dac5" / "dac5.spice"
# dac5 at one static code with its conducting fingers merged (nominal corners only)
DAC_FOLD = common.ROOT / "designs" / "dac5" / "dac5_fold.spice"
DAC_BITS = 5
DAC_FIXED_UNITS = 16   # dac5's always-on part: I(iout) = Iu (16 + code)
DAC_RESET = rival_netlist.DAC_RESET


def dac_rl(rival: str) -> dict[int, float]:
    """Master rppd length (um) of each stage's dac5, by stage number, from the rival's trim
    config (benches/trim/<rival>.toml: pin IREF<k>)."""
    import tomllib
    p = common.ROOT / "benches" / "trim" / f"{rival}.toml"
    if not p.is_file():
        raise common.OvError(f"trim config {p} not found")
    with open(p, "rb") as f:
        cfg = tomllib.load(f)
    return {int(s["pin"][-1]): float(s["dac_rl_um"]) for s in cfg["stage"]}


def dac_code(siz: dict, k: int) -> int:
    return int(siz["par"].get(f"code{k}", DAC_RESET))


def supply_lines(rival: str, siz: dict, vcc: float, fold_dac: bool = False) -> str:
    """The collector supply VCC and each stage's reference: the trim DAC (dac5) at the code in
    par.code<k> (the register's static code: the reset code until a bench trims it), its
    output through a 0 V sense source into the bias pin IREF<k>. The DACs sit on their own
    supply VDAC at the nominal 1.5 V (the bias supply, a pin of its own): a bench that moves
    VCC (the stress row's DC avalanche item) moves the collectors only. Its current counts in
    the quiescent current and in the PAE's DC power. fold_dac: each DAC as dac5_fold at its
    code (nominal corners only: equal to dac5 to its off legs' leakage)."""
    lines = [f"VCC vcc 0 dc {vcc:g}", f"VDAC vdac 0 dc {VCC:g}"]
    for k, rl in sorted(dac_rl(rival).items()):
        code = dac_code(siz, k)
        if not 0 <= code < 1 << DAC_BITS:
            raise common.OvError(f"{rival}: DAC code {code} of stage {k} outside 0..{(1 << DAC_BITS) - 1}")
        bits = " ".join(f"dac{k}_b{i}" for i in range(DAC_BITS))
        lines.append(f"XDAC{k} vdac 0 dac{k}_o dac5_fold n={DAC_FIXED_UNITS + code} rl={rl:g}"
                     if fold_dac else f"XDAC{k} vdac 0 dac{k}_o {bits} dac5 rl={rl:g}")
        lines.append(f"VDAC{k} dac{k}_o iref{k} dc 0")
        if not fold_dac:
            lines += [f"VDAC{k}B{i} dac{k}_b{i} 0 dc {VCC if code >> i & 1 else 0:g}"
                      for i in range(DAC_BITS)]
    return "\n".join(lines)


def run_dir(rival: str, bench: str, corner: str, tag: str = "") -> Path:
    """build/<rival>/<bench>/<corner>[_<tag>]; a tag is a plain name (letters, digits, '_',
    '-', '.'), never a path."""
    if tag and not re.fullmatch(r"[A-Za-z0-9_.-]+", tag) or tag in (".", ".."):
        raise common.OvError(f"--tag {tag!r} is not a plain name (letters, digits, _ - .)")
    return BUILD / rival / bench / (corner + (f"_{tag}" if tag else ""))


def prepare(rival: str, bench: str, corner: str, tag: str = "", sets=(), scales=(), lump: bool = False):
    """Fresh run folder with .spiceinit and the rival's netlist; returns (dir, sizing, tech).
    lump: the arrays' identical units folded into one (netlist.lump_array; nominal corners)."""
    tech = common.load_tech()
    common.corner(tech, corner) if corner != "mc" else None
    # everything that can refuse the inputs before the run folder is made
    siz, _ = rival_netlist.load_sizing(rival)
    rival_netlist.apply_overrides(siz, list(sets), list(scales))
    d = common.fresh_run_dir(run_dir(rival, bench, corner, tag))
    common.prepare_rundir(tech, d)
    rival_netlist.write_netlist(rival, d, sets, scales, lump=lump)
    return d, siz, tech


def check_vcc(vcc: float) -> float:
    """A supply a bench can mean: above 0 and at most twice the specification's."""
    if not (math.isfinite(vcc) and 0 < vcc <= 2 * VCC):
        raise common.OvError(f"--vcc {vcc} V is out of range (0 < VCC <= {2 * VCC:g} V)")
    return vcc


def fill(template: Path, fields: dict) -> str:
    text = template.read_text()
    for k, v in fields.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise common.OvError(f"{template}: unfilled fields {sorted(set(left))}")
    return text


def common_fields(rival: str, corner: str, siz: dict, tech: dict, vcc: float = VCC,
                  fold_dac: bool = False) -> dict:
    """fold_dac: the DACs as dac5_fold (a nominal corner's short-form view; never at 'mc')."""
    if fold_dac and corner == "mc":
        raise common.OvError("the folded DAC is a nominal view: a mismatch draw keeps dac5")
    return dict(
        RIVAL=rival,
        CORNER=corner,
        LIBS=common.corner_libs(tech, "typ" if corner == "mc" else corner, mc=(corner == "mc")),
        NETLIST=f".include parts.sp\n.include {rival}.sp\n.include {DAC_FOLD if fold_dac else DAC}",
        DUT=dut_line(rival),
        SUPPLY=supply_lines(rival, siz, vcc, fold_dac),
    )


def write_deck(d: Path, name: str, text: str) -> Path:
    p = d / name
    p.write_text(text)
    return p


def run(deck: Path) -> str:
    return common.run_ngspice(deck)


def read_wrdata(path: Path):
    """ngspice wrdata columns (x, y pairs per vector) -> numpy array (rows x cols)."""
    import numpy as np
    return np.loadtxt(path, ndmin=2, skiprows=1)  # wr_vecnames header


def soa_warnings(log_text: str) -> int:
    """Count ngspice's SOA (safe operating area) warnings in a run log."""
    return sum(1 for l in log_text.splitlines() if "has exceeded" in l)


def _subckts(text: str) -> dict:
    """{name: (pins, instance lines)} of the .subckt blocks in a netlist (no continuations)."""
    out, cur = {}, None
    for raw in text.splitlines():
        l = raw.split(";")[0].strip()
        if not l or l.startswith("*"):
            continue
        t = l.split()
        if t[0].lower() == ".subckt":
            cur = t[1].lower()
            out[cur] = ([p.lower() for p in t[2:] if "=" not in p], [])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur and t[0][0] in "xX":
            out[cur][1].append([x.lower() for x in t])
    return out


def _instances(rival: str, d: Path) -> list[tuple[str, str, list[str]]]:
    """Every X instance of the rival, subckts expanded: (hierarchical name, model, bench-level
    nets). ngspice names a subckt's internal node <instance path>.<net>, all lower case."""
    subs = _subckts((d / "parts.sp").read_text() + "\n" + (d / f"{rival}.sp").read_text())
    top_map = {p: ("0" if p == "gnd" else p) for p in subs[rival][0]}
    found = []

    def walk(sub: str, path: str, netmap: dict):
        def net(n):
            if n in netmap:
                return netmap[n]
            return "0" if n == "0" else f"{path}.{n}"
        for t in subs[sub][1]:
            args = [x for x in t[1:] if "=" not in x]
            model, nets = args[-1], [net(n) for n in args[:-1]]
            name = f"{path}.{t[0]}"
            found.append((name, model, nets))
            if model in subs and not model.startswith("tl_"):
                walk(model, name, dict(zip(subs[model][0], nets)))

    walk(rival, "xdut", top_map)
    return found


def hbts(rival: str, d: Path, tech: dict) -> list[dict]:
    """Every HBT in the rival (arrays expanded): hierarchical name and the bench-level node
    names of its c, b, e terminals ('0' for ground)."""
    npn = tech["models"]["npn"].lower()
    return [dict(name=name, c=nets[0], b=nets[1], e=nets[2])
            for name, model, nets in _instances(rival, d) if model == npn]
