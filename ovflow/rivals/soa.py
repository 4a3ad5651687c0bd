"""Junction-stress (SOA) limits of every HBT in a rival, for the stress row.

Limits (tech [soa], proc section 3.1 minimum values): Vcb <= BVCBO, Veb <= BVEBO, and
Vce <= BVCER, the collector-emitter breakdown that applies to the device's external base
resistance R_B. BVCER derivation (avalanche feedback, reference dissertation 2.5.3):
  multiplication M(Vcb) = 1 / (1 - (Vcb/BVCBO)^n)  (Miller);
  the avalanche hole current (M-1) Ic leaves through R_B or feeds the junction (r_pi = beta/gm);
  the fraction fed back is R_B / (R_B + r_pi), so the loop gain is 1 when
      M - 1 = X = 1/beta + 1/(gm R_B);
  open base (R_B -> inf) gives BVCEO, which calibrates n = ln(beta+1) / ln(BVCBO/(BVCEO-Vbe));
  hence  BVCER = BVCBO * (X/(1+X))^(1/n) + Vbe,  rising from BVCEO to BVCBO + Vbe as R_B -> 0.
gm is evaluated along the waveform, quasi-statically: gm(t) = Ic(t)/Vt with
Ic(t) = Icq exp((Vbe(t) - Vbeq)/(nf Vt)) from the terminal Vbe (this overstates Ic at high
current, i.e. errs toward a lower BVCER). At the peak of Vce the device current is near its
minimum, which is why a CE stage swinging past BVCEO can still be inside BVCER; with the
quiescent gm instead the limit would be the DC (static) BVCER, also recorded.
R_B per device is the DC resistance seen from its base terminal (structural, from the sizing):
RC-ballasted units: own DC ballast to BB + n x the BB node's resistance (the node carries the
avalanche current of all n units it biases: the replica reference's 1/gm + its base rppd /
beta; both halves in the differential rival); cascode common-base devices: own ballast +
n x (feed rppd from VCC + base-bus strap); references: their base rppd.
"""
from __future__ import annotations

import math
import re

import numpy as np


KB_Q = 8.617333e-5  # V/K
NF = 1.018          # forward emission coefficient of the npn13G2 VBIC card


def vt(temp_c: float) -> float:
    return KB_Q * (temp_c + 273.15)


def emission_n(soa: dict) -> float:
    return math.log(soa["beta"] + 1) / math.log(soa["bvcbo_v"] / (soa["bvceo_v"] - soa["vbe_bvceo_v"]))


def bvcer(gm, rb, vbe, soa: dict):
    """Vce at which avalanche feedback runs away, for transconductance gm (S) and R_B (ohm)."""
    n = emission_n(soa)
    gm = np.maximum(np.asarray(gm, float), 1e-12)
    x = 1 / soa["beta"] + 1 / (gm * rb)
    return soa["bvcbo_v"] * (x / (1 + x)) ** (1 / n) + vbe


STAGES = {"1": ("driver", "in_shunt_b"), "2": ("output", "mid_shunt_b")}


def _line_rdc(v: dict, key: str, tech: dict) -> float:
    """DC resistance of the unit-line stub v.stub[key] (sheet x length / width)."""
    sheet = tech["beol"][v["meta"]["metal"]]["sheet_ohm_sq"]
    return sheet * v["stub"][key] / v["meta"]["width_um"]


def rb_ext(name: str, v: dict, temp_c: float, diff: bool, tech: dict, soa: dict) -> float:
    """External DC base resistance of HBT `name` (hierarchical ngspice name), from the
    rival's values v (ovflow.rivals.netlist.load_sizing)."""
    m = re.match(r"xdut\.xq(\d)([pn]?)(c?)\.xq\d+$", name)
    if m:
        k, cb = m.group(1), m.group(3) == "c"
        stage = STAGES[k][0]
        arr = v["arrays"][f"{stage}_cb" if cb else stage]
        n_side = arr["units"]
        if cb:
            return arr["ballast_ohm"] + n_side * (v["res"][f"rt{k}"] + _line_rdc(v, "cb_strap", tech))
        # each unit's DC base path is its own Rb to pin B, shared with the other units through
        # the stabilising rppd and the base-side stub from the bias node, the diode-connected
        # reference's collector/base: 1/gm + its emitter rppd + its base rppd / beta
        n_all = n_side * (2 if diff else 1)
        iref = v["par"][f"iref{k}_ma"] * 1e-3
        r_bb = (vt(temp_c) / iref + v["res"].get(f"reref_{stage}", 0.0) +
                v["res"][f"rref_{stage}"] / soa["beta"])
        stub = "in_shunt_b" if k == "1" else "mid_shunt_b"
        r_feed = v["res"][f"stab_{stage}"] + _line_rdc(v, stub, tech)
        return arr["ballast_ohm"] + n_side * r_feed + n_all * r_bb
    m = re.match(r"xdut\.xqr(\d)$", name)
    if m:
        stage = STAGES[m.group(1)][0]
        return v["res"][f"rref_{stage}"]
    raise ValueError(f"no base-resistance rule for HBT {name}")


def stress(vc, vb, ve, icq: float, vbeq: float, rb: float, temp_c: float, soa: dict) -> dict:
    """Peak stresses of one HBT over a window and its worst ratio to the limits."""
    vce, vcb, veb, vbe = vc - ve, vc - vb, ve - vb, vb - ve
    v_t = vt(temp_c)
    ic = icq * np.exp(np.clip((vbe - vbeq) / (NF * v_t), -60, 60))
    lim = bvcer(ic / v_t, rb, np.maximum(vbe, 0.0), soa)
    r_ce = vce / lim
    i = int(np.argmax(r_ce))
    static = float(bvcer(icq / v_t, rb, vbeq, soa))
    ratio = max(float(r_ce[i]), float(np.max(vcb)) / soa["bvcbo_v"],
                float(np.max(veb)) / soa["bvebo_v"])
    return dict(vce_pk=float(np.max(vce)), vcb_pk=float(np.max(vcb)), veb_pk=float(np.max(veb)),
                bvcer_at_worst=float(lim[i]), vce_at_worst=float(vce[i]),
                bvcer_static=static, rb_ext=rb, ratio=ratio,
                ratio_static=max(float(np.max(vce)) / static, ratio))


if __name__ == "__main__":
    import argparse
    import sys
    argparse.ArgumentParser(description=__doc__.splitlines()[0],
                            epilog="A library module: ovflow/rivals/ls.py applies these limits to "
                                   "its drive sweeps; it has nothing to run on its own.").parse_args()
    print("ovflow.rivals.soa is a library module (see --help)", file=sys.stderr)
    sys.exit(2)
