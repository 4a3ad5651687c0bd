#!/usr/bin/env python3
"""DC bench: quiescent current per stage and in total (figure iq_ma).

iq_ma = the collector supply's current plus the bias supply's (the trim DACs, VDAC).
Per stage: the sum of the collector currents of the stage's lower (input) arrays (what the
trim sets). trim_sets() finds the DAC codes that bring each stage to the sizing's Iq. Also records each HBT's Ic and gm (used by the SOA check).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from ovflow import common
from ovflow.rivals import bench as rb


def loads(rival: str) -> str:
    """50-ohm terminations on the RF pins (DC path of the output shunt inductors)."""
    nets = ["inp", "inn", "outp", "outn"] if rb.is_diff(rival) else ["in", "out"]
    return "\n".join(f"RT{n} {n} 0 {rb.Z0:g}" for n in nets)


def device_id(name: str) -> str:
    """'xdut.xq1.xq3' -> '1.xq3'; the array instance says which stage and role."""
    return name


def stage_of(name: str):
    """Stage number of a lower (input) array device, else None (references, common-base)."""
    m = re.match(r"xdut\.xq(\d)([pn]?)\.xq\d+$", name)
    return int(m.group(1)) if m else None


def run_dc(rival: str, corner: str, tag: str = "", vcc: float = rb.VCC, sets=(), scales=()):
    d, siz, tech = rb.prepare(rival, "dc", corner, tag, sets, scales)
    devs = rb.hbts(rival, d, tech)
    prints = []
    for h in devs:
        q = "q." + h["name"] + ".qnpn13g2"
        prints.append(f"print @{q}[ic] @{q}[gm] @{q}[ib]")
    fields = rb.common_fields(rival, corner, siz, tech, vcc)
    fields.update(VCC=f"{vcc:g}", LOADS=loads(rival), PRINTS="\n".join(prints))
    deck = rb.write_deck(d, "dc.cir", rb.fill(common.ROOT / "benches" / "dc" / "dc.cir.in", fields))
    out = rb.run(deck)
    vals = {}
    for l in out.splitlines():
        m = re.match(r"\s*(\S+)\s*=\s*(\S+)", l)
        if m:
            try:
                vals[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    isup, idac = -vals["i(vcc)"], -vals["i(vdac)"]
    stages: dict[int, float] = {}
    devinfo = []
    for h in devs:
        q = "@q." + h["name"] + ".qnpn13g2"
        ic, gm, ib = vals[q + "[ic]"], vals[q + "[gm]"], vals[q + "[ib]"]
        devinfo.append(dict(name=h["name"], ic_ma=ic * 1e3, gm_s=gm, ib_ua=ib * 1e6))
        s = stage_of(h["name"])
        if s is not None:
            stages[s] = stages.get(s, 0.0) + ic * 1e3
    res = dict(rival=rival, corner=corner, vcc=vcc, iq_ma=(isup + idac) * 1e3, supply_ma=isup * 1e3,
               dac_supply_ma=idac * 1e3,
               iref1_ma=vals["i(vdac1)"] * 1e3, iref2_ma=vals["i(vdac2)"] * 1e3,
               code1=rb.dac_code(siz, 1), code2=rb.dac_code(siz, 2),
               stage_ma={str(k): v for k, v in sorted(stages.items())},
               v_iref1=vals["v(iref1)"], v_iref2=vals["v(iref2)"], devices=devinfo,
               soa_warnings=rb.soa_warnings(out))
    tmp = d / "dc.json.tmp"
    tmp.write_text(json.dumps(res, indent=1))
    tmp.replace(d / "dc.json")
    return res


def supply_sweep(rival: str, corner: str, tag: str, v0: float, v1: float, sets=(), scales=()) -> tuple[float, float]:
    """Iq (VCC plus VDAC supply current, mA) at VCC = v0 and v1 from one DC sweep of VCC from v0
    (3 points: each operating point starts from the one before). Two separate `op` runs are not
    used for this: at slow, ce2's `op` at 1.65 V reports a VCC current of 12.5 mA while its
    HBTs carry 37 mA (and a transient from that point draws 37.1 mA), where the sweep gives 37.1."""
    d, siz, tech = rb.prepare(rival, "dc", corner, tag, sets, scales)
    fields = rb.common_fields(rival, corner, siz, tech, v0)
    text = "\n".join([f"* Supply sweep: {rival} {corner}, VCC {v0:g} -> {v1:g} V", ".option warn=1",
                      ".option gmin=1e-15", fields["LIBS"], fields["NETLIST"], fields["SUPPLY"],
                      loads(rival), fields["DUT"], ".control", "set num_threads=1",
                      f"dc VCC {v0:.6g} {v1:.6g} {(v1 - v0) / 2:.6g}",
                      "let iq = -(i(vcc) + i(vdac))", "print iq", ".endc", ".end"])
    out = rb.run(rb.write_deck(d, "sweep.cir", text))
    vals = [float(m.group(1)) for m in re.finditer(r"^\s*\d+\s+\S+\s+(\S+)\s*$", out, re.M)]
    if not sweep_ok(vals):
        raise common.OvError(f"{rival} {corner}: the supply sweep gave {vals} (see {d})")
    return vals[0] * 1e3, vals[-1] * 1e3


def sweep_ok(vals: list[float]) -> bool:
    """The supply sweep gave its three points, each drawing current (the least above 0)."""
    return len(vals) == 3 and min(vals) > 0


def closest_code(cands: list[tuple[float, int]]) -> int:
    """The code of the (|I / target - 1|, code) candidate nearest its target (the lower code
    of equals)."""
    return min(cands)[1]


def trim_sets(rival: str, corner: str, sets=(), scales=(), tag: str = "trim") -> list[str]:
    """The trim at this corner, as the calibration does it with the DAC in the loop: per
    stage the 5-bit code whose stage current is closest to the sizing's Iq (the stage current
    rises with the code; both stages are searched at once, by bisection, then the two codes
    around the target compared). Returns --set items for par.code1 / par.code2."""
    siz, _ = rb.rival_netlist.load_sizing(rival)
    rb.rival_netlist.apply_overrides(siz, list(sets), list(scales))
    stages = {1: "driver", 2: "output"}
    halves = 2 if rb.is_diff(rival) else 1
    target = {k: siz["par"][f"iq_{name}_ma"] * halves for k, name in stages.items()}
    top = (1 << rb.DAC_BITS) - 1
    lo, hi = {k: 0 for k in stages}, {k: top for k in stages}
    seen: dict[tuple, dict] = {}

    def stage_ma(codes: dict) -> dict:
        key = tuple(codes[k] for k in stages)
        if key not in seen:
            # each caller its own run folder (tag): benches of one rival run side by side
            r = run_dc(rival, corner, tag, sets=list(sets) + [f"par.code{k}={c}" for k, c in codes.items()],
                       scales=scales)
            seen[key] = {k: r["stage_ma"][str(k)] for k in stages}
        return seen[key]
    while any(hi[k] - lo[k] > 1 for k in stages):
        mid = {k: (lo[k] + hi[k]) // 2 for k in stages}
        got = stage_ma(mid)
        for k in stages:
            if hi[k] - lo[k] > 1:
                (lo if got[k] < target[k] else hi)[k] = mid[k]
    best = {}
    for k in stages:
        cands = []
        for c in (lo[k], hi[k]):
            codes = {j: (c if j == k else lo[j]) for j in stages}
            cands.append((abs(stage_ma(codes)[k] / target[k] - 1), c))
        best[k] = closest_code(cands)
    return [f"par.code{k}={best[k]}" for k in stages]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rival", choices=rb.rival_netlist.RIVALS)
    ap.add_argument("--corner", default="typ")
    a = ap.parse_args(argv)
    try:
        raw = run_dc(a.rival, a.corner, "untrimmed")
        r = run_dc(a.rival, a.corner, sets=trim_sets(a.rival, a.corner, tag="trim_dc"))
    except common.OvError as e:
        common.die(str(e))
    # iq_ma after the trim (the DAC codes of this corner): the figure of the quiescent row; the
    # untrimmed value (the register's reset code) is recorded beside it
    figs = dict(iq_ma=r["iq_ma"], supply_ma=r["supply_ma"], iq_untrimmed_ma=raw["iq_ma"],
                iref1_trim_ma=float(r["iref1_ma"]),
                iref2_trim_ma=float(r["iref2_ma"]),
                code1=float(r["code1"]), code2=float(r["code2"]),
                # bias nodes (= IREF pins) after the trim: a current DAC on the 1.5 V supply
                # can only drive them up to about VCC - 0.3 V
                bb1_v=r["v_iref1"], bb2_v=r["v_iref2"], bb1_untrimmed_v=raw["v_iref1"],
                bb2_untrimmed_v=raw["v_iref2"],
                **{f"iq_stage{k}_ma": v for k, v in r["stage_ma"].items()},
                **{f"iq_untrimmed_stage{k}_ma": v for k, v in raw["stage_ma"].items()})
    common.write_figures(rb.BUILD / a.rival / "figures" / f"dc_{a.corner}.json", a.rival,
                         a.corner, "dc", figs, f"ngspice op, build/{a.rival}/dc/{a.corner}")
    print(f"{a.rival} {a.corner}: " + ", ".join(f"{k}={v:.3g}" for k, v in figs.items()))
    return 0


if __name__ == "__main__":
    import signal
    signal.signal(signal.SIGPIPE, signal.SIG_DFL)  # quiet when piped into head
    sys.exit(main())
