#!/usr/bin/env python3
"""Render a rival's SPICE template (designs/<rival>/<rival>.sp.in) into a run folder:
<rival>.sp (the block subckt) and parts.sp (power arrays and lossy lines).

Values come from two files:
- sizing/sizing.toml (`ovarray size`, committed with its inputs): array cells and Nx with
  the RC base ballast (DC rppd from BB, RF MIM from B), the match elements by role (shunt
  stubs, series MIM caps), the series base stabilising resistors, the differential rival's
  common-mode stubs, the bypass cap value and the line width;
- the bias network of each stage (sizing): per unit a small DC rppd Rb beside the RF
  cap (pin BB tied to B in the template) and an emitter rppd Re bypassed by Ce (`ovarray array
  --emitter-ohm --emitter-cap-ff`); a diode-connected reference of ref_nx emitters at the
  unit's density (standing current ref_ma, the trim DAC's nominal output) with Rb and Re
  scaled by the emitter ratio, on the stage's bias node, which feeds the base through the
  base-side match stub;
- designs/<rival>/bias.toml (this rival's own choices the sizing does not make): straps, the
  cascode's common-base arrays and base network;
- designs/<rival>/resize.toml, if present: the re-sizing after the benches (values that replace
  the sizing table's, with the reason; `OV_RIVAL_BASELINE=1` ignores it to simulate the sizing
  table as is).

Template lines starting with '?' are optional elements (a match element the sizing may drop).
Template tokens: $S{key} lossy-line subckt name (stub.key, length um), $C{key} cap_cmim
geometry (cap.key, fF), $R{key} rppd geometry (res.key, ohm), $Q{key} array subckt name
(arrays.key), $P{key} raw value (par.key), $N{es<k>} the net on stage k's array sense pin ES:
the reference's emitter node z<k> while par.sense_tie<k> is 1, a net of its own when it is 0
(planted fault: the sense bus cut from the reference), nothing when the array has no tap.
Parts: lines from `ovarray tline --spice` (own lossy RLGC ladder); arrays from
`ovarray array` when it is built, else a PROVISIONAL stand-in with the same interface.
--set sec.key=value / --scale sec.key=factor override one value (tuning, planted faults);
sec is cap, res, stub, par, ballast (a stage array's base ohm per unit), emitter (its emitter
ohm per unit, reference scaled with it; 0 draws the array without degeneration), sense (its
emitter sense tap per unit) or units (its cell count).
"""
from __future__ import annotations

import argparse
import functools
import hashlib
import os
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from ovflow import common
from ovflow.array.sizing import shape
from ovflow.rivals import parts

RIVALS = ("ce2", "cascode2", "diff")
DAC_RESET = 16  # the trim register's reset code (rtl/trim_reg.v): mid-code of the 5-bit DAC
TOKEN = re.compile(r"\$([SCRQPN])\{([A-Za-z0-9_]+)\}")
SIZING = common.ROOT / "sizing" / "sizing.toml"
PARTS_CACHE = common.ROOT / "build" / "rivals" / "parts"


def ovarray_bin() -> Path:
    return Path(os.environ.get("OVARRAY", common.ROOT / "build" / "cargo" / "release" / "ovarray"))


def _non_finite(t, path: str = "") -> str:
    """The dotted key of the first number in a TOML table that is nan or infinite, else ''."""
    if isinstance(t, dict):
        for k, x in t.items():
            bad = _non_finite(x, f"{path}.{k}" if path else k)
            if bad:
                return bad
    elif isinstance(t, list):
        for i, x in enumerate(t):
            bad = _non_finite(x, f"{path}[{i}]")
            if bad:
                return bad
    elif isinstance(t, float) and not math.isfinite(t):
        return path
    return ""


def load_sizing(rival: str) -> tuple[dict, str]:
    """Flat value tables of one rival: {cap, res, stub, arrays, par, meta}, and the sources."""
    if rival not in RIVALS:
        raise common.OvError(f"unknown rival '{rival}' (known: {', '.join(RIVALS)})")
    bias_p = common.ROOT / "designs" / rival / "bias.toml"
    for p in (SIZING, bias_p):
        if not p.is_file():
            raise common.OvError(f"sizing file {p} not found")
    sz, bias = common.load_toml(SIZING), common.load_toml(bias_p)
    for p, t in ((SIZING, sz), (bias_p, bias)):
        bad = _non_finite(t)
        if bad:
            raise common.OvError(f"{p}: {bad} is not a finite number")
    if rival not in sz.get("rival", {}):
        raise common.OvError(f"{SIZING} has no [rival.{rival}]")
    rv = sz["rival"][rival]
    width = sz["line"]["width_um"]
    v = dict(cap=dict(bias.get("cap", {})), res=dict(bias.get("res", {})),
             stub={}, arrays={}, par=dict(bias.get("par", {})),
             meta=dict(width_um=width, metal=sz["line"]["metal"], ground=sz["line"]["ground"]))
    # the sizing's bypass value for the VCC bypass beside each collector feed (cvcc) and the
    # BB bias-node decoupling of each stage (cbb1, cbb2: the stage's bias RF short)
    for k in ("cvcc", "cbb1", "cbb2"):
        v["cap"][k] = sz["assumptions"]["bypass_pf"] * 1e3
    for e in rv["element"]:
        if e["kind"] == "series_c":
            v["cap"][e["role"]] = e["value_ff"]
        elif e["kind"] == "shunt_l":
            v["stub"][e["role"]] = e["stub_len_um"]
        else:
            raise common.OvError(f"sizing element kind {e['kind']} unknown to the rivals")
    for e in rv.get("cm_inductor", []):
        v["stub"][f"cm_{e['stage']}"] = e["stub_len_um"]
    cb = bias.get("cb", {})
    for k, st in enumerate(rv["stage"], start=1):
        name = st["name"]
        missing = [key for key in ("rb_ohm", "re_ohm", "ce_ff", "ref_nx", "ref_ma") if key not in st]
        if missing:
            raise common.OvError(f"{SIZING}: stage {rival}.{name} has no {', '.join(missing)} "
                                 "(bias network of the sizing; run `make sizing`)")
        # per unit: DC rppd Rb from BB (tied to B) beside the RF cap_cmim from B; emitter Re
        # bypassed by Ce
        v["arrays"][name] = dict(units=st["cells"], nx=st["nx"], ballast_ohm=st["rb_ohm"],
                                 rf_cap_ff=st.get("rf_cap_ff"), emitter_ohm=st["re_ohm"],
                                 emitter_cap_ff=st["ce_ff"], sense_ohm=st.get("rs_ohm"))
        # the emitter sense bus rides on the reference's emitter node (sizing: sense tap)
        v["par"][f"sense_tie{k}"] = 1
        if cb:  # the cascode's common-base arrays: plain, small ballast (bias.toml [cb])
            v["arrays"][f"{name}_cb"] = dict(units=st["cells"], nx=st["nx"],
                                             ballast_ohm=cb["ballast_ohm"], rf_cap_ff=None)
        v["res"][f"stab_{name}"] = st["r_base_stab_ohm"]
        # reference: ref_nx emitters at the unit's density, the unit's Rb and Re scaled by the
        # emitter ratio (set in ref_scale() after the overrides)
        v["par"][f"nxr{k}"] = st["ref_nx"]
        v["par"][f"iref{k}_ma"] = st["ref_ma"]   # the DAC's nominal output (report, rl)
        v["par"][f"code{k}"] = DAC_RESET          # until a bench trims it (ovflow.rivals.dc)
        v["par"][f"iq_{name}_ma"] = st["iq_ma"]
        ref_scale(v, k, name)
    for k, length in bias.get("line", {}).items():
        v["stub"][k] = length
    # Re-sizing after the benches (designs/<rival>/resize.toml): values that replace the
    # sizing table's, each with its reason; OV_RIVAL_BASELINE=1 ignores them (the sizing as is).
    v["meta"]["resized"] = []
    rs_p = common.ROOT / "designs" / rival / "resize.toml"
    if rs_p.is_file() and os.environ.get("OV_RIVAL_BASELINE") != "1":
        with open(rs_p, "rb") as f:
            rs = tomllib.load(f)
        for sec in ("stub", "cap", "res"):
            for k, val in rs.get(sec, {}).items():
                if k not in v[sec]:
                    raise common.OvError(f"{rs_p}: {sec}.{k} is not a value of {rival}")
                v["meta"]["resized"].append((f"{sec}.{k}", v[sec][k], val))
                v[sec][k] = val
        for k, val in rs.get("ballast", {}).items():
            if k not in v["arrays"]:
                raise common.OvError(f"{rs_p}: ballast.{k} is not a stage of {rival}")
            v["meta"]["resized"].append((f"ballast.{k}", v["arrays"][k]["ballast_ohm"], val))
            v["arrays"][k]["ballast_ohm"] = val
        _rescale_refs(v)
        return v, f"sizing/sizing.toml + designs/{rival}/bias.toml + resize.toml"
    return v, f"sizing/sizing.toml + designs/{rival}/bias.toml"


STAGES = ("driver", "output")


def ref_scale(v: dict, k: int, name: str) -> None:
    """The stage's reference resistors: the unit's Rb and Re scaled by the emitter ratio
    (same density, same drops), from the array values in force."""
    a, nxr = v["arrays"][name], v["par"][f"nxr{k}"]
    v["res"][f"rref_{name}"] = a["ballast_ohm"] * a["nx"] / nxr
    if a.get("emitter_ohm"):  # 0: the array's degeneration shorted (fault), the reference kept
        v["res"][f"reref_{name}"] = a["emitter_ohm"] * a["nx"] / nxr


def _rescale_refs(v: dict) -> None:
    for k, name in enumerate(STAGES, start=1):
        if name in v["arrays"] and f"nxr{k}" in v["par"]:
            ref_scale(v, k, name)


def apply_overrides(v: dict, sets: list[str], scales: list[str]) -> None:
    for item, scale in [(s, False) for s in sets] + [(s, True) for s in scales]:
        try:
            key, val = item.split("=", 1)
            sec, name = key.split(".", 1)
            x = float(val)
        except ValueError:
            raise common.OvError(f"bad override '{item}' (want sec.key=number)")
        if not math.isfinite(x):
            raise common.OvError(f"override '{item}': not a finite number")
        if sec == "ballast" and name in v["arrays"]:
            a = v["arrays"][name]
            a["ballast_ohm"] = a["ballast_ohm"] * x if scale else x
            _rescale_refs(v)
            continue
        if sec == "emitter" and name in v["arrays"] and "emitter_ohm" in v["arrays"][name]:
            # emitter degeneration per unit (trade-off sweeps; 0: planted fault, shorted)
            a = v["arrays"][name]
            a["emitter_ohm"] = a["emitter_ohm"] * x if scale else x
            if a["emitter_ohm"] < 0:
                raise common.OvError(f"override '{item}': a negative resistance")
            if a["emitter_ohm"] == 0:
                a["emitter_cap_ff"] = None
            _rescale_refs(v)
            continue
        if sec == "sense" and name in v["arrays"] and v["arrays"][name].get("sense_ohm"):
            # the sense tap per unit (trade-off sweeps: Rs over the sizing's)
            a = v["arrays"][name]
            a["sense_ohm"] = a["sense_ohm"] * x if scale else x
            if a["sense_ohm"] <= 0:
                raise common.OvError(f"override '{item}': the sense tap needs a positive resistance")
            continue
        if sec == "units" and name in v["arrays"]:
            # cells of a stage array (planted fault: a unit dropped from the array)
            a = v["arrays"][name]
            n = round(a["units"] * x if scale else x)
            if n < 1:
                raise common.OvError(f"override '{item}': an array needs at least one unit")
            a["units"] = n
            continue
        if sec not in ("cap", "res", "stub", "par") or name not in v[sec]:
            raise common.OvError(f"override '{item}': no value {key} in the sizing")
        v[sec][name] = v[sec][name] * x if scale else x
        if sec == "par" and name.startswith("nxr"):
            _rescale_refs(v)


def _cached(kind: str, key: str, make) -> str:
    """Text of a generated part, cached under build/rivals/parts by its parameters."""
    PARTS_CACHE.mkdir(parents=True, exist_ok=True)
    p = PARTS_CACHE / f"{kind}_{hashlib.sha1(key.encode()).hexdigest()[:16]}.sp"
    if not p.is_file():
        text = make()
        tmp = p.with_suffix(f".tmp{os.getpid()}")
        tmp.write_text(text)
        tmp.replace(p)
    return p.read_text()


def line_name(key: str) -> str:
    return f"tl_{key}"


def line_subckt(key: str, length_um: float, meta: dict) -> str:
    """Own lossy line (ovarray tline --spice), renamed to tl_<key>; pins a b gnd."""
    if length_um <= 0:
        raise common.OvError(f"line {key}: length must be positive, got {length_um} um")
    args = ["tline", "--metal", meta["metal"], "--ground", meta["ground"], "--width",
            f"{meta['width_um']:.4f}", "--length", f"{length_um:.4f}"]

    def make():
        tmpd = PARTS_CACHE / f"tline_{os.getpid()}"
        tmpd.mkdir(parents=True, exist_ok=True)
        out = tmpd / "l.sp"
        r = subprocess.run([str(ovarray_bin()), *args, "--spice", str(out), "--name", "TLNAME"],
                           capture_output=True, text=True)
        if r.returncode != 0:
            raise common.OvError(f"ovarray tline failed: {r.stderr.strip()}")
        text = out.read_text()
        out.unlink()
        tmpd.rmdir()
        return text
    text = _cached("tline", " ".join(args), make)
    return text.replace("TLNAME", line_name(key))


@functools.lru_cache(maxsize=None)
def _array_help(binary: str) -> str:
    """`ovarray array --help` of this binary (asked once per process: every bench run
    renders the netlists again)."""
    r = subprocess.run([binary, "array", "--help"], capture_output=True, text=True)
    return r.stdout if r.returncode == 0 else ""


def compiler_ready() -> bool:
    """True once `ovarray array` is the real compiler (its --help names --nx)."""
    return "--nx" in _array_help(str(ovarray_bin()))


def array_name(a: dict) -> str:
    rows, cols = shape(a["units"])
    return (f"npa_{rows}x{cols}_nx{a['nx']}" + ("_rc" if a.get("rf_cap_ff") else "") +
            ("_re" if a.get("emitter_ohm") else "") + ("_es" if has_sense(a) else ""))


def has_sense(a: dict) -> bool:
    """The array is drawn with the emitter sense tap (pin ES): only with degeneration."""
    return bool(a.get("emitter_ohm") and a.get("sense_ohm"))


def array_args(a: dict) -> tuple[str, list[str]]:
    """(cell name, `ovarray` arguments) of a stage array, as the netlist and the block
    layout both compile it."""
    name = array_name(a)
    rows, cols = shape(a["units"])
    args = ["array", "--nx", str(a["nx"]), "--rows", str(rows), "--cols", str(cols),
            "--ballast-ohm", f"{a['ballast_ohm']:g}"]
    if a.get("rf_cap_ff"):
        args += ["--rf-cap-ff", f"{a['rf_cap_ff']:g}"]
    if a.get("emitter_ohm"):
        args += ["--emitter-ohm", f"{a['emitter_ohm']:g}"]
        if a.get("emitter_cap_ff"):
            args += ["--emitter-cap-ff", f"{a['emitter_cap_ff']:g}"]
        if has_sense(a):
            args += ["--emitter-sense-ohm", f"{a['sense_ohm']:g}"]
    return name, args


def array_views(a: dict, tech: dict) -> tuple[str, str]:
    """(subckt name, SPICE text) of an array from `ovarray array` in the fewest rows of <= 16
    units (as the stage arrays of `make arrays-sizing`; pins C B E SUB, and BB with the RC
    ballast), else the stand-in (plain arrays without degeneration only)."""
    name, args = array_args(a)
    rows, cols = shape(a["units"])
    real = compiler_ready()
    if not real and (a.get("rf_cap_ff") or a.get("emitter_ohm")):
        raise common.OvError("the RC-ballast and degenerated arrays need the compiler, `ovarray array`")

    def make():
        if not real:
            return parts.array_subckt(rows, cols, a["nx"], a["ballast_ohm"], tech).replace(
                parts.array_name(rows, cols, a["nx"]), name)
        out = PARTS_CACHE / f"array_{name}_{os.getpid()}"
        r = subprocess.run([str(ovarray_bin()), *args, "--out", str(out), "--name", name],
                           capture_output=True, text=True)
        if r.returncode != 0 or not (out / f"{name}.sp").is_file():
            raise common.OvError(f"ovarray array failed: {r.stderr.strip()}")
        text = f"* from `ovarray {' '.join(args)}`\n" + (out / f"{name}.sp").read_text()
        import shutil
        shutil.rmtree(out)
        return text
    return name, _cached("array" if real else "array_standin", " ".join(args), make)


UNIT_LINE = re.compile(r"^X(Q|C|R|RE|CE|RS)(\d+)(_\d+)?\s", re.I)


def lump_array(text: str) -> str:
    """The array's SPICE view with its N identical units folded into unit 0 at m = N (every
    element of unit 0 multiplied by N; the other units' lines dropped). Exact at a nominal
    corner, where all units are alike; never for a mismatch draw. A transient of the block
    costs about a third less (one set of unit nodes instead of N)."""
    lines = text.splitlines()
    n = sum(1 for l in lines if re.match(r"^XQ\d+\s", l, re.I))
    if n < 2:
        return text
    out = []
    for l in lines:
        m = UNIT_LINE.match(l)
        if not m:
            out.append(l)
            continue
        if m.group(2) != "0":
            continue
        if re.search(r"\bm=\d+", l):
            l = re.sub(r"\bm=(\d+)", lambda x: f"m={int(x.group(1)) * n}", l)
        else:
            l = f"{l} m={n}"
        out.append(l)
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


def render(rival: str, v: dict, tech: dict, lump: bool = False) -> tuple[str, str]:
    """(block netlist, parts netlist). lump: the arrays' units folded into one (lump_array)."""
    tmpl = (common.ROOT / "designs" / rival / f"{rival}.sp.in").read_text()
    used: dict[str, set] = {"S": set(), "Q": set()}
    secs = dict(S="stub", C="cap", R="res", Q="arrays", P="par")  # N: sense_net below

    def sub(m: re.Match) -> str:
        kind, key = m.group(1), m.group(2)
        if kind == "N":
            return sense_net(v, key)
        if key not in v[secs[kind]]:
            raise common.OvError(f"{rival}: template needs {secs[kind]}.{key}, not in the sizing")
        x = v[secs[kind]][key]
        if kind == "C":
            return parts.fmt_cap(x, tech)
        if kind == "R":
            return parts.fmt_res(x, tech)
        if kind in "SQ":
            used[kind].add(key)
            return line_name(key) if kind == "S" else array_name(x)
        return str(x)

    def known(kind: str, key: str) -> bool:
        return kind == "N" or key in v[secs[kind]]

    # a template line starting with '?' is an optional element: dropped (left as a comment)
    # when the sizing has no value for it (a match the sizing reduced to fewer elements)
    lines = []
    for line in tmpl.splitlines():
        if line.startswith("?"):
            missing = [m.group(2) for m in TOKEN.finditer(line) if not known(m.group(1), m.group(2))]
            if missing:
                lines.append(f"* (not in this sizing: {', '.join(missing)}) "
                             + TOKEN.sub(lambda m: m.group(2), line[1:]))
                continue
            line = line[1:]
        lines.append(line)
    tmpl = "\n".join(lines) + "\n"
    try:
        block = TOKEN.sub(sub, tmpl)
        out = [f"* parts for {rival}: lossy lines from `ovarray tline --spice`, power arrays\n"]
        seen: dict[str, dict] = {}
        for key in sorted(used["Q"]):
            a = v["arrays"][key]
            name, text = array_views(a, tech)
            if lump:
                text = lump_array(text)
            if name in seen:
                if a != seen[name]:
                    raise common.OvError(f"{rival}: two different arrays named {name}")
                continue
            seen[name] = a
            out.append(text)
        for key in sorted(used["S"]):
            out.append(line_subckt(key, v["stub"][key], v["meta"]))
    except ValueError as e:
        raise common.OvError(f"{rival}: {e}")
    return block, "\n".join(out)


def sense_net(v: dict, key: str) -> str:
    """Net of token $N{es<k>}: the stage's reference emitter z<k> (tie intact), es<k>_cut (tie
    cut: the bus floats on the units alone), or '' (the stage's array has no sense pin)."""
    m = re.fullmatch(r"es(\d)", key)
    if not m:
        raise common.OvError(f"template token $N{{{key}}}: only es<stage> is known")
    k = int(m.group(1))
    name = STAGES[k - 1]
    if name not in v["arrays"] or not has_sense(v["arrays"][name]):
        return ""
    return f"z{k}" if v["par"].get(f"sense_tie{k}", 1) else f"es{k}_cut"


def write_netlist(rival: str, out_dir: Path, sets=(), scales=(), lump: bool = False) -> Path:
    """Write <rival>.sp and parts.sp into out_dir; return the block's path."""
    tech = common.load_tech()
    v, _ = load_sizing(rival)
    apply_overrides(v, list(sets), list(scales))
    block, prt = render(rival, v, tech, lump=lump)
    out_dir.mkdir(parents=True, exist_ok=True)
    for name, text in (("parts.sp", prt), (f"{rival}.sp", block)):
        tmp = out_dir / (name + ".tmp")
        tmp.write_text(text)
        tmp.replace(out_dir / name)
    return out_dir / f"{rival}.sp"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rival", choices=RIVALS)
    ap.add_argument("--out", type=Path, help="folder (default build/<rival>/netlist)")
    ap.add_argument("--set", action="append", default=[], metavar="SEC.KEY=V")
    ap.add_argument("--scale", action="append", default=[], metavar="SEC.KEY=F")
    a = ap.parse_args(argv)
    try:
        p = write_netlist(a.rival, a.out or common.ROOT / "build" / a.rival / "netlist", a.set, a.scale)
    except common.OvError as e:
        common.die(str(e))
    print(p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
