#!/usr/bin/env python3
"""The rows another bench measures, filed under each rival so that the spec checker and
docs/rivals.md show every row per rival:

- spread (unit-cell current spread, 3 sigma): the worst of the rival's stage arrays
  (`pa_<rival>_<stage>`, the spread bench's Monte Carlo: ovflow/array/spread.py,
  build/spread/<cell>/figures/spread_mc.json) and of every other array of unit cells in the
  block that bench does not cover (the cascode's common-base arrays), from the rival's own
  Monte Carlo (ovflow/rivals/mc.py, in situ: self-heating, no mutual heating). A stage array
  the run did not bench is named as missing in the source line; with none, no figure is
  written (the row stays "not measured").
- area (core area): the sizing's estimate of this rival (sizing/sizing.toml
  [rival.<r>.estimate] area_core_mm2: arrays, lines with keep-out, MIM, bias allowance, x 1.3
  packing; pads excluded) for a rival without its block layout, labelled bench "sizing
  estimate"; a rival marked `layout = true` in spec/blocks.toml takes its area from its layout
  (ovflow/layout/block.py, build/<rival>/layout/figures/area_typ.json).

Nothing is copied without its source: each figure file names the files it came from.
"""
from __future__ import annotations

import json
import re
import sys
import tomllib
from pathlib import Path

from ovflow import common
from ovflow.rivals import bench as rb
from ovflow.rivals import netlist as rival_netlist


def _shown(p: Path) -> Path:
    """A source file as the figures name it: relative to the work tree when inside it."""
    return p.relative_to(common.ROOT) if p.is_relative_to(common.ROOT) else p


def spread_row(rival: str, stages: list[str],
               build: Path = rb.BUILD) -> tuple[float, str, int | None] | None:
    """(worst spread, source text, fewest Monte Carlo draws behind it) or None. build: the
    folder holding the spread bench's spread/<cell>/figures and the rival's <rival>/mc."""
    got, missing, draws = {}, [], []
    for st in stages:
        cell = f"pa_{rival}_{st}"
        p = build / "spread" / cell / "figures" / "spread_mc.json"
        if p.is_file():
            d = json.loads(p.read_text())
            got[cell] = (d["figures"]["spread_3sigma_pct"], p)
            if "draws" in d:
                draws.append(d["draws"])
        else:
            missing.append(cell)
    # arrays of unit cells that are not stage arrays (their units share an emitter node with
    # nothing to hold each unit's current but its own VBE): the rival's in-situ MC
    mc = build / rival / "mc" / "mc" / "mc.json"
    if mc.is_file():
        m = json.loads(mc.read_text())
        for inst, v in m.get("unit_spread_pct", {}).items():
            if not re.fullmatch(r"xdut\.xq\d[pn]?", inst):
                got[f"{rival} {inst} (in situ)"] = (v, mc)
                if "runs" in m:
                    draws.append(int(m["runs"]))
    if not got:
        return None
    worst = max(got, key=lambda c: got[c][0])
    src = ", ".join(f"{c} {v:.2f} % ({_shown(p)})" for c, (v, p) in got.items())
    if missing:
        src += f"; not benched in this run: {', '.join(missing)}"
    return got[worst][0], f"worst array {worst}: {src}", min(draws) if draws else None


def file_spread(rival: str, stages: list[str], figs: Path, build: Path = rb.BUILD):
    """The rival's spread row into figs/spread_mc.json (removed when no array was benched);
    returns spread_row's result."""
    s = spread_row(rival, stages, build)
    if s:
        common.write_figures(figs / "spread_mc.json", rival, "mc", "array_spread",
                             {"spread_3sigma_pct": s[0]}, s[1], draws=s[2])
        print(f"{rival}: spread {s[0]:.2f} % ({s[1]})")
    else:
        (figs / "spread_mc.json").unlink(missing_ok=True)
        print(f"{rival}: spread not benched in this run")
    return s


def main(argv=None) -> int:
    import argparse
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    sizing = tomllib.loads(rival_netlist.SIZING.read_text())
    blocks = tomllib.loads((common.ROOT / "spec" / "blocks.toml").read_text())
    laid_out = {b["name"] for b in blocks.get("block", []) if b.get("layout")}
    for r in rival_netlist.RIVALS:
        rv = sizing["rival"][r]
        figs = rb.BUILD / r / "figures"
        stages = [st["name"] for st in rv["stage"]]
        file_spread(r, stages, figs)
        if r in laid_out:
            # its area row comes from its block layout (ovflow/layout/block.py)
            (figs / "area_typ.json").unlink(missing_ok=True)
            continue
        area = rv["estimate"]["area_core_mm2"]
        common.write_figures(figs / "area_typ.json", r, "typ", "sizing estimate",
                             {"area_mm2": area},
                             f"sizing/sizing.toml [rival.{r}.estimate] area_core_mm2 (no layout yet)")
        print(f"{r}: core area estimate {area:.3f} mm^2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
