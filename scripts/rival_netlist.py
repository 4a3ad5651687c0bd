#!/usr/bin/env python3
"""Render a rival's SPICE template (designs/<rival>/<rival>.sp.in) with its sizing into
build/<rival>/netlist/: <rival>.sp (the block subckt) and parts.sp (arrays, inductors).

Template tokens: $C{key} cap_cmim geometry for cap.key (fF), $R{key} rppd geometry for res.key
(ohm), $L{key} lossy-inductor subckt name for ind.key (nH), $Q{key} array subckt name for
arrays.key, $P{key} a raw value from par.key.
--set sec.key=value overrides one value (--scale sec.key=factor scales it): used for tuning
and for planted faults, never to edit the committed sizing.
"""
from __future__ import annotations

import argparse
import re
import sys
import tomllib
from pathlib import Path

import ovtech
import rival_parts as parts

ROOT = Path(__file__).resolve().parent.parent
RIVALS = ("ce2", "cascode2", "diff")
TOKEN = re.compile(r"\$([CRLQP])\{([A-Za-z0-9_]+)\}")


def load_sizing(rival: str) -> tuple[dict, str]:
    """The sizing of one rival and where it came from."""
    if rival not in RIVALS:
        raise ovtech.OvError(f"unknown rival '{rival}' (known: {', '.join(RIVALS)})")
    p = ROOT / "designs" / rival / "provisional.toml"
    if not p.is_file():
        raise ovtech.OvError(f"sizing file {p} not found")
    with open(p, "rb") as f:
        return tomllib.load(f), str(p.relative_to(ROOT))


def apply_overrides(siz: dict, sets: list[str], scales: list[str]) -> None:
    for item, scale in [(s, False) for s in sets] + [(s, True) for s in scales]:
        try:
            key, val = item.split("=", 1)
            sec, name = key.split(".", 1)
            v = float(val)
        except ValueError:
            raise ovtech.OvError(f"bad override '{item}' (want sec.key=number)")
        if sec not in siz or name not in siz[sec]:
            raise ovtech.OvError(f"override '{item}': no value {key} in the sizing")
        siz[sec][name] = siz[sec][name] * v if scale else v


def render(rival: str, siz: dict, tech: dict) -> tuple[str, str]:
    """(block netlist, parts netlist)."""
    tmpl = (ROOT / "designs" / rival / f"{rival}.sp.in").read_text()
    used: dict[str, set] = {"L": set(), "Q": set()}

    def sub(m: re.Match) -> str:
        kind, key = m.group(1), m.group(2)
        sec = dict(C="cap", R="res", L="ind", Q="arrays", P="par")[kind]
        if key not in siz.get(sec, {}):
            raise ovtech.OvError(f"{rival}: template needs {sec}.{key}, not in the sizing")
        v = siz[sec][key]
        if kind == "C":
            return parts.fmt_cap(v, tech)
        if kind == "R":
            return parts.fmt_res(v, tech)
        if kind == "L":
            used["L"].add(key)
            return parts.inductor_name(key)
        if kind == "Q":
            used["Q"].add(key)
            return parts.array_name(v["rows"], v["cols"], v["nx"])
        return str(v)

    try:
        block = TOKEN.sub(sub, tmpl)
        out = [f"* parts for {rival}: PROVISIONAL stand-ins until sizing/compiler land\n"]
        done = set()
        for key in sorted(used["Q"]):
            a = siz["arrays"][key]
            name = parts.array_name(a["rows"], a["cols"], a["nx"])
            if name not in done:
                out.append(parts.array_subckt(a["rows"], a["cols"], a["nx"], a["ballast_ohm"], tech))
                done.add(name)
        for key in sorted(used["L"]):
            out.append(parts.inductor_subckt(key, siz["ind"][key], tech))
    except ValueError as e:
        raise ovtech.OvError(f"{rival}: {e}")
    return block, "\n".join(out)


def write_netlist(rival: str, out_dir: Path, sets=(), scales=()) -> Path:
    """Write <rival>.sp (includes parts.sp) into out_dir; return its path."""
    tech = ovtech.load_tech()
    siz, _ = load_sizing(rival)
    apply_overrides(siz, list(sets), list(scales))
    block, prt = render(rival, siz, tech)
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
        p = write_netlist(a.rival, a.out or ROOT / "build" / a.rival / "netlist", a.set, a.scale)
    except ovtech.OvError as e:
        ovtech.die(str(e))
    print(p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
