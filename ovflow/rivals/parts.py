"""Parts for the rival netlists: kit-device geometry from element values, and the PROVISIONAL
stand-ins for the power arrays and the lossy inductors.

Stand-ins (switched over when the compiler and sizing branches land on main):
- array_subckt(): same interface as `ovarray array` writes (`.subckt <cell> C B E SUB`,
  `XQ<i> C b<i> E SUB npn13G2 Nx=<n>`, `XR<i> B b<i> SUB rppd ...`), no layout parasitics.
- inductor_subckt(): own lossy inductor `.subckt <name> A B SUB`: series L whose resistance
  follows a skin-effect law (R_dc at DC, sqrt(f) between 10 and 30 GHz, Q = 15 at 30 GHz;
  it levels off above ~40 GHz, so loss at 100 GHz is underestimated), plus the distributed
  line capacitance lumped half at each end to SUB.
  Line inductors (TopMetal2 over Metal1, Z0 about 90 ohm) carry about 120 fF per nH.
"""
from __future__ import annotations

import math



def cmim_geom(c_ff: float, tech: dict) -> tuple[float, float, int]:
    """Square cap_cmim plates (w = l, um, 5 nm grid) and parallel count m for c_ff."""
    if c_ff <= 0:
        raise ValueError(f"capacitance must be positive, got {c_ff} fF")
    ca = tech["cmim"]["area_ff_um2"]
    cp = tech["cmim"]["perim_af_um"] * 1e-3
    # largest plate: the MIM.g area limit of the layout rules (tech [sizing]) when known
    smax = math.sqrt(tech.get("sizing", {}).get("mim_max_area_um2", 1600.0))
    m = 1
    while True:
        c1 = c_ff / m
        # ca*s^2 + 4*cp*s - c1 = 0
        s = (-4 * cp + math.sqrt(16 * cp * cp + 4 * ca * c1)) / (2 * ca)
        if s <= smax:
            break
        m += 1
    s = max(round(s / 0.005) * 0.005, 1.14)  # kit minimum MIM side about 1.14 um
    return s, s, m


def rppd_geom(r_ohm: float, tech: dict, w_um: float | None = None) -> tuple[float, float]:
    """rppd w, l (um) for r_ohm with the kit PCell's formula, as the compiler draws it:
    R = sheet*l/(w + width_delta) + 2*end/w (tech [rppd])."""
    rp = tech["rppd"]
    sheet, end, dw = rp["sheet_ohm_sq"], rp["end_res_ohm_um"], rp["width_delta_um"]
    if r_ohm <= 0:
        raise ValueError(f"resistance must be positive, got {r_ohm} ohm")
    w = w_um or 1.0
    while True:
        l = (r_ohm - 2 * end / w) * (w + dw) / sheet
        if l >= rp["l_min_um"]:
            break
        w *= 1.25  # lower the end resistance until the body is long enough
        if w > 200:
            raise ValueError(f"rppd of {r_ohm} ohm is too small to draw")
    return round(w / 0.005) * 0.005, round(l / 0.005) * 0.005


def fmt_cap(c_ff: float, tech: dict) -> str:
    w, l, m = cmim_geom(c_ff, tech)
    return f"w={w:.3f}e-6 l={l:.3f}e-6 m={m}"


def fmt_res(r_ohm: float, tech: dict) -> str:
    w, l = rppd_geom(r_ohm, tech)
    return f"w={w:.3f}e-6 l={l:.3f}e-6 m=1 b=0"


def array_name(rows: int, cols: int, nx: int) -> str:
    return f"npa_{rows}x{cols}_nx{nx}"


def array_subckt(rows: int, cols: int, nx: int, ballast_ohm: float, tech: dict) -> str:
    """PROVISIONAL stand-in for `ovarray array`: same name, pins and per-unit rppd ballast."""
    if not (tech["npn13G2"]["nx_min"] <= nx <= tech["npn13G2"]["nx_max"]):
        raise ValueError(f"Nx {nx} outside the kit's range")
    if rows < 1 or cols < 1:
        raise ValueError("array needs at least one unit")
    name = array_name(rows, cols, nx)
    npn, rppd = tech["models"]["npn"], tech["models"]["rppd"]
    lines = [f"* PROVISIONAL stand-in for `ovarray array --nx {nx} --rows {rows} --cols {cols} "
             f"--ballast-ohm {ballast_ohm:g}` (no layout parasitics)",
             f".subckt {name} C B E SUB"]
    for i in range(rows * cols):
        lines.append(f"XQ{i} C b{i} E SUB {npn} Nx={nx}")
        lines.append(f"XR{i} B b{i} SUB {rppd} {fmt_res(ballast_ohm, tech)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


