#!/usr/bin/env python3
"""Every worst, least or greatest value the flow judges, reports or writes is taken the right
way round: each selection gets unequal inputs in both orders, and the value it takes and its
label (which array, variant, corner, device, code or combination) must be the greatest where
the flow says worst or greatest and the least where it says least, so that min taken for max
(or argmin for argmax, or a key's sign flipped) fails here. Then case c-4
(tests/fixtures/cases/c-4): ce2's spread row derived from each folder and filed as the flow
files it, judged against the specification's spread row, must give the value, the array and
the verdict of the case's table. Pure Python on small hand-made inputs: no simulator, no
layout tool. Prints one line per failure and 'extremes: N passed, N failed'."""
import contextlib
import io
import json
import math
import re
import sys
import tempfile
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from ovflow import common

common.no_args(__doc__)

from ovflow.array import common as array_common  # noqa: E402
from ovflow.array import pex, spread  # noqa: E402
from ovflow.device import bench as device_bench  # noqa: E402
from ovflow.report import bias as report_bias  # noqa: E402
from ovflow.report import rivals as report_rivals  # noqa: E402
from ovflow.report import spec as check_spec  # noqa: E402
from ovflow.rivals import dacfold, dc, ksens, loop, mc, mcls, rows, soa, sp, twins  # noqa: E402
from ovflow.rivals import bench as rb  # noqa: E402
from ovflow.rivals import ls as rival_ls  # noqa: E402
from ovflow.sizing import ballast, tline  # noqa: E402
from ovflow.trim import cal  # noqa: E402

ROOT = common.ROOT
TECH = common.load_tech()
SOA = TECH["soa"]
passed, failed = 0, []


def check(name: str, ok: bool, detail: str = "") -> None:
    global passed
    if ok:
        passed += 1
    else:
        failed.append(f"{name}: {detail}" if detail else name)


def same(name: str, got, want, rel: float = 1e-9) -> None:
    """got == want (floats within rel; tuples, lists and dicts item by item)."""
    def eq(a, b):
        num = (int, float, np.integer, np.floating)
        if isinstance(a, (float, np.floating)) or isinstance(b, (float, np.floating)):
            return (isinstance(a, num) and isinstance(b, num) and
                    (math.isclose(float(a), float(b), rel_tol=rel, abs_tol=1e-12)
                     or (math.isnan(float(a)) and math.isnan(float(b)))))
        if isinstance(a, (tuple, list)) and isinstance(b, (tuple, list)):
            return len(a) == len(b) and all(eq(x, y) for x, y in zip(a, b))
        if isinstance(a, dict) and isinstance(b, dict):
            return a.keys() == b.keys() and all(eq(a[k], b[k]) for k in a)
        return a == b
    check(name, eq(got, want), f"got {got!r}, expected {want!r}")


def has(name: str, text: str, *parts: str) -> None:
    """Each part occurs in text."""
    miss = [p for p in parts if p not in text]
    check(name, not miss, f"missing {miss} in {text!r}")


def quiet(fn, *args, **kw):
    """fn's result, its printing held back."""
    with contextlib.redirect_stdout(io.StringIO()):
        return fn(*args, **kw)


# ------------------------------------------------------------------ spread row (rows.py)
def put_spread(build: Path, cell: str, value: float, draws: int) -> None:
    common.write_figures(build / "spread" / cell / "figures" / "spread_mc.json", cell, "mc",
                         "array_spread", {"spread_3sigma_pct": value}, "hand-made", draws=draws)


def spread_row_cases(tmp: Path) -> None:
    for k, (drv, out) in enumerate(((8.26, 9.25), (9.25, 8.26))):
        for stages in (["driver", "output"], ["output", "driver"]):
            b = tmp / f"rows{k}{stages[0]}"
            put_spread(b, "pa_ce2_driver", drv, (30, 12)[k])
            put_spread(b, "pa_ce2_output", out, (12, 30)[k])
            s = rows.spread_row("ce2", stages, b)
            worst = "pa_ce2_driver" if drv > out else "pa_ce2_output"
            tag = f"rows.spread_row ce2 driver {drv} output {out}, stages {stages}"
            same(f"{tag}: value", s[0], max(drv, out))
            check(f"{tag}: array", s[1].startswith(f"worst array {worst}:"), s[1])
            same(f"{tag}: fewest draws", s[2], 12)
    # the cascode's common-base arrays come from the rival's in-situ Monte Carlo
    for cb, want in ((31.02, "cascode2 xdut.xq2c (in situ)"), (5.0, "pa_cascode2_output")):
        b = tmp / f"rows_cb{cb}"
        put_spread(b, "pa_cascode2_driver", 8.0, 30)
        put_spread(b, "pa_cascode2_output", 10.41, 30)
        m = b / "cascode2" / "mc" / "mc" / "mc.json"
        m.parent.mkdir(parents=True)
        # a stage array in situ (xdut.xq2) is not the row's: the array bench has it
        m.write_text(json.dumps(dict(runs=10, unit_spread_pct={"xdut.xq2": 50.0, "xdut.xq2c": cb})))
        s = rows.spread_row("cascode2", ["driver", "output"], b)
        tag = f"rows.spread_row cascode2 with in-situ xq2c {cb}"
        same(f"{tag}: value", s[0], max(cb, 10.41))
        check(f"{tag}: array", s[1].startswith(f"worst array {want}:"), s[1])
        same(f"{tag}: fewest draws", s[2], 10)


def case_c4(tmp: Path) -> None:
    """ce2's spread row from each folder of case c-4, filed and judged as the flow does."""
    case = ROOT / "tests" / "fixtures" / "cases" / "c-4"
    table = []
    for line in (case / "README.md").read_text().splitlines():
        m = re.match(r"\|\s*(\w+)\s*\|[^|]*\|[^|]*\|\s*([\d.]+) % \((\w+)\)\s*\|\s*(PASS|FAIL)\b", line)
        if m:
            table.append((m.group(1), float(m.group(2)), m.group(3), m.group(4)))
    folders = sorted(p.name for p in case.iterdir() if p.is_dir())
    check("c-4: the table names every folder of the case", sorted(t[0] for t in table) == folders
          and len(folders) == 3, f"table {[t[0] for t in table]}, folders {folders}")
    spec_rows = {r["id"]: r for r in check_spec.load_rows(ROOT / "spec" / "spec.toml")}
    row = spec_rows["spread"]
    check("c-4: the specification's spread row is 'max', limit 10 %",
          row["kind"] == "max" and row["limit"] == 10.0, f"{row['kind']} {row['limit']}")
    sizing = tomllib.loads((ROOT / "sizing" / "sizing.toml").read_text())
    stages = [st["name"] for st in sizing["rival"]["ce2"]["stage"]]
    for folder, value, array, verdict in table:
        figs = tmp / "c-4" / folder / "ce2" / "figures"
        s = quiet(rows.file_spread, "ce2", stages, figs, case / folder)
        if s is None:
            check(f"c-4 {folder}: a spread row", False, "none derived")
            continue
        res = check_spec.evaluate([row], check_spec.load_figures([figs / "spread_mc.json"]))[0]
        got = res["vals"].get("mc")
        same(f"c-4 {folder}: the row's value", got, value)
        check(f"c-4 {folder}: the row names {array}", s[1].startswith(f"worst array {array}:"), s[1])
        same(f"c-4 {folder}: verdict", "PASS" if res["ok"] else "FAIL", verdict)
        same(f"c-4 {folder}: margin against the row", check_spec.margin(row, got) >= 0, verdict == "PASS")


# ------------------------------------------------------------------ the spec checker (spec.py)
def spec_cases(tmp: Path) -> None:
    # a corner's Monte Carlo draws: the fewest of its files
    ps = []
    for n, draws in ((0, 30), (1, 12)):
        p = tmp / "spec" / f"f{n}" / "figures" / "spread_mc.json"
        common.write_figures(p, "arr", "mc", "array_spread", {"spread_3sigma_pct": 5.0 + n}, "hand-made",
                             draws=draws)
        ps.append(p)
    for order in (ps, ps[::-1]):
        same("spec.load_figures: a corner's draws are its fewest",
             check_spec.load_figures(order)["arr"]["mc"][check_spec.DRAWS], 12)
    # the worst corner of a row: the least margin, for each kind
    cases = [(dict(id="g", kind="min", limit=15.0), {"typ": 18.0, "slow": 15.5, "fast": 20.0}, "slow"),
             (dict(id="n", kind="max", limit=10.0), {"typ": 8.0, "slow": 9.5, "fast": 7.0}, "slow"),
             (dict(id="t", kind="absmax", limit=1.0), {"typ": 0.2, "slow": -0.9, "fast": 0.5}, "slow")]
    for row, vals, want in cases:
        row = dict(row, figure="x")
        for order in (list(vals), list(vals)[::-1]):
            figs = {"d": {c: {"x": (vals[c], "hand-made")} for c in order}}
            r = check_spec.evaluate([row], figs)[0]
            same(f"spec.evaluate {row['kind']} row: worst corner ({order})", r["worst"], want)
            same(f"spec.evaluate {row['kind']} row: margin ({order})", r["margin"],
                 check_spec.margin(row, vals[want]))


# ------------------------------------------------------------------ array benches
def array_cases() -> None:
    res = {"pre_nc": 8.0, "pre_cpl": 9.5, "post_nc": 7.0}
    for order in (list(res), list(res)[::-1]):
        same("spread.worst_variant", spread.worst_variant({k: {"spread_3sigma_pct": res[k]} for k in order}),
             "pre_cpl")
    for dt in (np.array([[1.0, 5.0, 2.0], [0.5, 4.0, 3.0]]), np.array([[3.0, 4.0, 0.5], [2.0, 5.0, 1.0]])):
        same("spread.peak_k: the hottest unit", spread.peak_k(dt), 5.0)
    # coupling check: relative errors 0.1, 2 and 0.5 %; Rth 100..300 K/W
    rth = np.array([100.0, 300.0, 200.0])
    p = np.array([1e-3, 2e-3, 1.5e-3])
    rm = np.array([[0.0, 40.0, 10.0], [40.0, 0.0, 20.0], [10.0, 20.0, 0.0]])
    e = np.array([0.001, 0.02, 0.005])
    for k in (np.arange(3), np.arange(3)[::-1]):
        pred = rth[k] * p[k] + rm[np.ix_(k, k)] @ p[k]
        share = (rm[np.ix_(k, k)] @ p[k]) / pred
        err, line = spread.coupling_error(pred * (1 + e[k]), rth[k], rm[np.ix_(k, k)], p[k])
        same("spread.coupling_error: the largest error", err, 2.0, rel=1e-6)
        has("spread.coupling_error: its line", line, "within 2.000 %", "Rth 100-300 K/W",
            f"peak dT {float(share.max()) * 100:.1f} %")
        check("spread.coupling_error: largest and least mutual share differ",
              f"{share.max() * 100:.1f}" != f"{share.min() * 100:.1f}")
    # the base-bus voltage for a target current
    vb = np.array([0.8, 0.9, 1.0])
    for ic in (np.array([1e-3, 5e-3, 2e-3]), np.array([2e-3, 5e-3, 1e-3])):
        f = (math.log(4e-3) - math.log(ic[0])) / (math.log(ic[1]) - math.log(ic[0]))
        try:
            got = array_common.vb_at_target([(vb, ic)], 4e-3, "t", 1.0)
        except common.OvError as x:
            got = str(x)
        same(f"array.common.vb_at_target: target inside the sweep's peak {ic}", got, 0.8 + 0.1 * f)
    sweeps = [(np.array([0.8, 0.9, 1.0]), np.array([1e-3, 3e-3, 2e-3])), (np.array([1.1, 1.2]), np.array([0.5e-3, 2.5e-3]))]
    for order in (sweeps, sweeps[::-1]):
        try:
            array_common.vb_at_target(order, 4e-3, "t", 2.5)
            msg = "no error"
        except common.OvError as x:
            msg = str(x)
        has("array.common.vb_at_target: never reached names the largest current", msg, "(max 3.00 mA")
    for ic in (np.array([1e-3, 3e-3, 6e-3, 4e-3]), np.array([4e-3, 6e-3, 3e-3, 1e-3])):
        try:
            got = float(ballast.vbb_at(np.array([0.8, 0.9, 1.0, 1.1]), ic, 5e-3, "c"))
        except common.OvError as x:
            got = str(x)
        k = int(np.flatnonzero(ic >= 5e-3)[0])
        f = (math.log(5e-3) - math.log(ic[k - 1])) / (math.log(ic[k]) - math.log(ic[k - 1]))
        same(f"ballast.vbb_at: reached at the sweep's peak {ic}", got, 0.8 + 0.1 * (k - 1) + 0.1 * f)
    for ic in (np.array([1e-3, 3e-3, 2e-3]), np.array([2e-3, 3e-3, 1e-3])):
        try:
            ballast.vbb_at(np.array([0.8, 0.9, 1.0]), ic, 5e-3, "c")
            msg = "no error"
        except common.OvError as x:
            msg = str(x)
        has("ballast.vbb_at: never reached names the largest current", msg, "(max 3.00 mA)")
    # layout extraction: the range of port resistance, the worst placement offset, the
    # couplings left out
    r = [0.002, 0.010, 0.005]
    for rr in (r, r[::-1]):
        has("pex.wire_info: least-greatest port resistance",
            pex.wire_info({"C": (["a", "b", "c"], None, {"r_port_ohm": rr})}), "R port-pin 2.0-10.0 mohm")
    off = {1: 12.0, 2: 40.0, 3: 5.0}
    for order in (list(off), list(off)[::-1]):
        same("pex.worst_offset_nm", pex.worst_offset_nm({i: {"offset_nm": off[i]} for i in order}), 40.0)
    g = np.array([[2.0, -1.0, -1e-8], [-1.0, 1.5, -0.5], [-1e-8, -0.5, 0.6]])
    for k in (np.array([0, 1, 2]), np.array([2, 1, 0])):
        gk = g[np.ix_(k, k)]
        ports = [f"p{i}" for i in k[:2]]
        full = np.zeros((3, 3))
        full[:, :] = gk
        lines = pex.wire_r_lines("N", ports, full, {d: f"n_{d}" for d in ports})
        # the 1e-8 S coupling is below 1e-7 x the largest (2 S): left out
        check(f"pex.wire_r_lines: couplings below rel_min x the largest left out ({k})",
              len(lines) == 2 and not any("1e+08" in l for l in lines), f"{lines}")


# ------------------------------------------------------------------ sizing, device bench
def sizing_device_cases() -> None:
    f = np.array([1e9, 2e9, 3e9])
    s_cf = np.zeros((3, 2, 2), complex)
    for a, b in (([0.01, 0.05, 0.02], [0.03, 0.01, 0.02]), ([0.03, 0.01, 0.02], [0.01, 0.05, 0.02])):
        for k in (slice(None), slice(None, None, -1)):
            e11, e21, worst = tline.ladder_error(f, f, np.array(a)[k] + 0j, np.array(b)[k] * 1j, s_cf)
            same(f"tline.ladder_error: largest |dS11|, |dS21| and the larger ({a}, {b})",
                 (float(e11), float(e21), float(worst)), (max(a), max(b), 0.05))
    for shift in ([0.0, 0.0, 2.0], [2.0, 0.0, 0.0]):
        try:
            tline.ladder_error(f, f + np.array(shift), s_cf[:, 0, 0], s_cf[:, 1, 0], s_cf)
            got = "accepted"
        except common.OvError:
            got = "refused"
        same(f"tline.ladder_error: a grid 2 Hz off at one point {shift}", got, "refused")
    # device characterisation: peaks and extremes of the summary
    rows_ = []
    for topo, nx, ft, fmax, k, s22, vce in (("ce", 1, 300.0, 450.0, 1.2, 0.4, 1.5),
                                            ("ce", 2, 350.0, float("nan"), 1.1, 0.3, 1.5),
                                            ("ce", 4, 320.0, 480.0, 1.3, 0.5, 1.5),
                                            ("cascode", 1, 250.0, float("nan"), 0.8, 0.6, 0.55),
                                            ("cascode", 2, 270.0, float("nan"), 0.6, 0.9, 0.62),
                                            ("cascode", 4, 260.0, float("nan"), 0.9, 0.7, 0.58)):
        s = np.array([[0.1, 0.01], [5.0, s22]], complex)
        rows_.append(dict(topology=topo, nx=nx, ft_ghz=ft, fmax_ghz=fmax, k=k, s=s, vce_ce=vce,
                          jc_ma_per_emitter=1.0 + nx / 10, mag_db=10.0 + nx + (topo == "cascode"),
                          h21_slope=-20.0, vbe_v=0.9, ic_ma=nx))
    knees = [dict(nx=1, jc_ma=1.0, vknee_v=0.31, ic_vcc_ma=1.0, dtemp_k=1.0, vce_ib_reversal_v=1.2),
             dict(nx=2, jc_ma=1.0, vknee_v=0.45, ic_vcc_ma=1.0, dtemp_k=1.0, vce_ib_reversal_v=1.2),
             dict(nx=4, jc_ma=1.0, vknee_v=0.38, ic_vcc_ma=1.0, dtemp_k=1.0, vce_ib_reversal_v=1.2)]
    for order in (1, -1):
        rs, ks = rows_[::order], knees[::order]
        ce = [r for r in rs if r["topology"] == "ce"]
        p = device_bench.peak(ce, "ft_ghz")
        same("device.bench.peak fT: value and Nx", (p["ft_ghz"], p["nx"]), (350.0, 2))
        p = device_bench.peak(ce, "fmax_ghz")
        same("device.bench.peak fMAX (NaN left out): value and Nx", (p["fmax_ghz"], p["nx"]), (480.0, 4))
        t = device_bench.summary_text(TECH, "typ", "short", rs, ks, 0.01, None)
        has("device.bench.summary_text: knee, cascode VCE range, K min, S22 max, MSG peak", t,
            "vknee_v = 0.45 ", "vce_ce_min_v = 0.55\n", "vce_ce_max_v = 0.62\n", "k30_min = 0.6\n",
            "s22_mag30_max = 0.9\n", "peak_msg30_db = 15\n", "peak_ft_ghz = 350\n", "peak_fmax_ghz = 480\n")
    s0 = np.zeros((2, 3, 2, 2), complex)
    for d in ([0.01, 0.05j, 0.02], [0.02, 0.05j, 0.01]):
        s1 = s0.copy()
        s1[0, :, 1, 0] = d
        same("device.bench.largest_change", device_bench.largest_change(s0, s1), 0.05)
    for ft, fm, want in (([200.0, 300.0, 250.0], [np.nan, 400.0, 450.0], (1, 2)),
                         ([250.0, 300.0, 200.0], [450.0, 400.0, np.nan], (1, 0))):
        same("device.bench.peak_points: peak fT and fMAX points",
             device_bench.peak_points({"ft": np.array(ft), "fmax": np.array(fm)}), want)


# ------------------------------------------------------------------ trim calibration
def trim_cases() -> None:
    n = cal.NCODES
    up = [1.0 + 0.1 * c for c in range(n)]
    for curve, target, want in ((up, 2.12, 11), (up[::-1], 2.12, n - 12), (up[:20] + [None] * (n - 20), 1.04, 0)):
        same(f"trim.pick: the code closest to {target}", cal.pick(curve, target), want)
    same("trim.top_code: the highest code simulated", cal.top_code(up[:20] + [None] * (n - 20)), 19)
    same("trim.top_code: every code simulated", cal.top_code(up), n - 1)
    for errs, want in (({"a": 0.5, "b": -2.0}, -2.0), ({"a": 2.0, "b": -0.5}, 2.0), ({"a": -0.3, "b": 1.1, "c": 0.2}, 1.1)):
        for order in (list(errs), list(errs)[::-1]):
            same(f"trim.worst_post_err {errs}", cal.worst_post_err(
                {"stages": {k: {"post_err_pct": errs[k]} for k in order}}), want)

    def combo(name, pre, post, dac, tops):
        st = {}
        for k, s in enumerate(("s1", "s2")):
            st[s] = dict(code=10, pre_err_pct=pre[k], post_err_pct=post[k], post_ma=1.0, bb_v=0.8,
                         top_ratio=tops[k][0], top_code=tops[k][1], bb_top_v=tops[k][2])
        return dict(combo=name, dac_supply_ma=dac, stages=st)
    res = [combo("A", (1.0, -6.0), (0.3, -0.1), 1.2, ((1.30, 31, 1.01), (1.9, 25, 1.02))),
           combo("B", (4.0, 4.5), (-0.9, 0.05), 0.9, ((1.7, 25, 1.03), (1.10, 31, 1.04))),
           combo("C", (0.5, 0.2), (0.6, 0.5), 1.5, ((1.45, 31, 1.05), (1.6, 27, 1.06)))]
    for order in (res, res[::-1]):
        out = io.StringIO()
        cal.print_table(order, [{"name": "s1"}, {"name": "s2"}], 0.7, out=out)
        has("trim.print_table: worst pre-trim, DAC supply range, least headroom, worst post-trim",
            out.getvalue(), f"worst pre-trim error  {6.0:6.2f} % (A)\n",
            "DAC supply current (all stages, post-trim): 0.900 mA (B) .. 1.500 mA (C)\n",
            "least headroom: code 31 gives 1.100 x target (s2 at B, IREF node 1.040 V)\n",
            f"worst post-trim error {0.9:6.2f} % (B), limit +-0.7 %: FAIL\n")
    curve = [1.0 + 0.1 * c for c in range(n)]
    cres = [{"stages": {"s1": {"curve_ma": curve, "target_ma": t}}} for t in (1.5, 2.5, 2.0)]
    for order in (cres, cres[::-1]):
        out = io.StringIO()
        cal.centring(order, [{"name": "s1", "dac_rl_um": 10.0}], out=out)
        has("trim.centring: least and greatest fractional code", out.getvalue(), "fractional codes 5.0 .. 15.0")

    def draw(off1, off2, bump=False):
        c1 = [(1.0 + 0.1 * c + off1 + (0.02 if bump and c == 20 else 0.0)) * 1e-3 for c in range(n)]
        c2 = [(1.0 + 0.2 * c + off2) * 1e-3 for c in range(n)]
        return {"s1": c1, "s2": c2}
    samples = [draw(0.0, 0.05, bump=True), draw(0.03, 0.0), draw(-0.04, 0.05), draw(0.07, 0.05)]
    stages = [{"name": "s1", "target_ma": 2.0}, {"name": "s2", "target_ma": 2.5}]
    steps = np.concatenate([np.diff(sm["s1"]) for sm in samples])
    dnl = float(np.abs(steps / steps.mean() - 1.0).max())
    for sm, st in ((samples, stages), (samples[::-1], stages[::-1])):
        r, lines, worst = cal.mc_summary(sm, st, len(sm), 7)
        text = "\n".join(lines)
        same("trim.mc_summary: worst post-trim error over stages and draws", worst, 4.0, rel=1e-6)
        same("trim.mc_summary: s1 post-trim worst", r["stages"]["s1"]["post_worst"], 2.0, rel=1e-6)
        same("trim.mc_summary: s1 worst DNL", r["stages"]["s1"]["dnl_worst_lsb"], dnl, rel=1e-6)
        line = {ln.split(":")[0]: ln for ln in lines}
        has("trim.mc_summary: s1's report line", line.get("s1", ""), "codes 9..10;", "post-trim worst 2.00 %",
            f"worst DNL {dnl:.2f} LSB")
        has("trim.mc_summary: s2's report line", line.get("s2", ""), "post-trim worst 4.00 %")
        has("trim.mc_summary: the last line", text, "worst post-trim error over 4 samples: 4.00 %")


# ------------------------------------------------------------------ rival benches
def rival_cases() -> None:
    sp_ = {"xdut.xq1": 5.0, "xdut.xq2c": 9.0, "xdut.xq2": 7.0}
    for order in (list(sp_), list(sp_)[::-1]):
        same("mc.worst_unit_spread", mc.worst_unit_spread({k: sp_[k] for k in order}), 9.0)
    draws = [dict(psat_dbm=12.5, op1db_dbm=9.1, iq_ma=30.0, sat_reached=True),
             dict(psat_dbm=11.8, op1db_dbm=float("nan"), iq_ma=31.0, sat_reached=True),
             dict(psat_dbm=12.9, op1db_dbm=8.4, iq_ma=29.0, sat_reached=True)]
    for order in (draws, draws[::-1]):
        f = mcls.draw_figures(order)
        same("mcls.draw_figures: least Psat and OP1dB", (f["mcls_psat_min_dbm"], f["mcls_op1db_min_dbm"]),
             (11.8, 8.4))
    for vals, want in (([0.03, -0.001, 0.04], False), ([0.04, 0.03, -0.001], False), ([0.03, 0.035, 0.04], True)):
        same(f"dc.sweep_ok {vals}", dc.sweep_ok(vals), want)
    for cands in ([(0.05, 12), (0.02, 13)], [(0.02, 13), (0.05, 12)]):
        same("dc.closest_code", dc.closest_code(cands), 13)
    f = np.array([1e3, 1e6, 1e8, 1e10])
    for g, want in ((np.array([0.3, 0.5j, -0.8, 0.1]), (0.8, 1e8, 180.0)),
                    (np.array([0.1, -0.8j, 0.5, 0.3]), (0.8, 1e6, -90.0))):
        r = loop.loop_figures(f, g)
        same("loop.loop_figures: largest |G|, where, its phase", (r["g_max"], r["f_max_hz"], r["g_phase_at_max_deg"]), want)
    for order in ([0.3, 0.7], [0.7, 0.3]):
        same("loop.worst_loop_gain", loop.worst_loop_gain([{"g_max": x} for x in order]), 0.7)
    rel = np.array([[0.001, 0.004], [0.003, 0.002]])
    for r_, want in ((rel, (0.004, 1)), (rel[::-1, ::-1], (0.004, 0))):
        full = np.ones_like(r_)
        got = dacfold.worst_code(full, full * (1 + r_))
        same("dacfold.worst_code: largest difference and its code", got, want, rel=1e-6)
    res = [("cap.a", dict(k_min=1.3, f_kmin_ghz=90.0, gain_db=20.0)),
           ("cap.b", dict(k_min=0.8, f_kmin_ghz=60.0, gain_db=21.0)),
           ("cap.c", dict(k_min=1.1, f_kmin_ghz=70.0, gain_db=19.0))]
    for order in (res, res[::-1]):
        r = ksens.lowest_first(order)
        same("ksens.lowest_first: lowest K first", [x["element"] for x in r], ["cap.b", "cap.c", "cap.a"])
        same("report.rivals.lowest_k", report_rivals.lowest_k(r[::-1])["element"], "cap.b")
    # S-parameter figures: the gain's maximum, K and mu minima
    fg = np.arange(1.0, 100.01, 0.25)
    for g_pk, x_pk in ((28.0, 50.0), (35.0, 10.0)):
        g = 20.0 - ((fg - g_pk) / 6.0) ** 2
        x = 0.1 + 0.5 * np.exp(-((fg - x_pk) / 5.0) ** 2)
        s21 = 10 ** (g / 20)
        s = np.full((len(fg), 2, 2), 1e-3, complex)   # S11 = S22 = 1e-3
        s[:, 1, 0], s[:, 0, 1] = s21, x / s21
        d = 1e-6 - x
        k = (1 - 2e-6 + np.abs(d) ** 2) / (2 * x)
        mu = (1 - 1e-6) / (np.abs(1e-3 - d * 1e-3) + x)
        ik = sorted(range(len(fg)), key=lambda j: k[j])[0]
        figs = sp.figures_from(SimpleNamespace(s=s), fg * 1e9)
        same(f"sp.figures_from: K min, where, mu min, gain peak, where ({g_pk}, {x_pk} GHz)",
             (figs["k_min"], figs["f_kmin_ghz"], figs["mu_min"], figs["gain_peak_db"], figs["f_peak_ghz"]),
             (k[ik], x_pk, sorted(mu)[0], 20.0, g_pk), rel=1e-6)
        check(f"sp case ({x_pk} GHz): K's minimum at the coupling's peak", fg[ik] == x_pk, f"{fg[ik]}")
        tw = twins.figures(fg * 1e9, s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1])
        half = 6.0 * math.sqrt(3.0)   # where the parabola is 3 dB below its top
        same(f"twins.figures: K min ({g_pk} GHz)", tw["k_min"], k[ik], rel=1e-6)
        check(f"twins.figures: the band around the gain's maximum ({g_pk} GHz)",
              abs(tw["bw3db_ghz"] - (2 * half if abs(g_pk - 30.0) <= half else 0.0)) < 0.01,
              f"{tw['bw3db_ghz']}")
    # The 3-dB band starts from the greatest gain of the sweep: two peaks, 25 dB and 22 dB, the
    # higher one below and then above the lower one in frequency; the band lies around the
    # higher one: at 27.5 GHz (3-dB points 24.5 and 30.5 GHz) it holds 30 GHz, at 45 GHz it
    # leaves 30 GHz (where the lower peak is) out: band 0
    for hi_at, lo_at, want in ((27.5, 60.0, 6.0), (45.0, 30.0, 0.0)):
        g = np.maximum(25.0 - 3.0 * ((fg - hi_at) / 3.0) ** 2, 22.0 - 3.0 * ((fg - lo_at) / 3.0) ** 2)
        band = sp.band_3db(fg * 1e9, g)
        same(f"sp.band_3db: peak {hi_at} GHz beside a lower one at {lo_at} GHz",
             (band["f_peak_ghz"], band["bw3db_ghz"]), (hi_at, want), rel=1e-9)
        check(f"twins.band_width: peak {hi_at} GHz beside a lower one at {lo_at} GHz",
              abs(twins.band_width(fg * 1e9, g) - want) < 0.01, f"{twins.band_width(fg * 1e9, g)}")
    gain = dict(id="gain", kind="min", limit=15.0)
    vals = {"typ": 22.0, "slow": 18.0, "fast": 27.0}
    for order in (list(vals), list(vals)[::-1]):
        v = {c: vals[c] for c in order}
        same("twins.worst_corner_ok: claims checked against the least margin",
             [twins.worst_corner_ok(gain, v, c) for c in ("typ", "slow", "fast")], [False, True, False])


def soa_cases() -> None:
    t = np.linspace(0.0, 1.0, 41)
    w = np.sin(2 * np.pi * t)
    temp_c = 27.0
    variants = {  # (vc, vb, ve, rb): each term of the ratio in turn the largest
        "Vce over BVCER": (1.2 + 0.6 * w, 0.9 + 0 * t, 0 * t, 500.0),
        "Vcb over BVCBO": (3.0 + 3.0 * w, 0.9 + 0 * t, 0 * t, 1.0),
        "reverse Veb over BVEBO": (1.0 + 0 * t, 0.0 + 0 * t, 0.4 + 0.4 * w, 500.0),
        "peak Vce over the static BVCER": (1.2 + 0.6 * w, 0.9 - 0.15 * np.maximum(w, 0), 0 * t, 2000.0),
    }
    icq, vbeq = 2e-3, 0.9
    for name, (vc, vb, ve, rbx) in variants.items():
        v_t = soa.vt(temp_c)
        vce, vcb, veb, vbe = vc - ve, vc - vb, ve - vb, vb - ve
        ic = icq * np.exp(np.clip((vbe - vbeq) / (soa.NF * v_t), -60, 60))
        lim = soa.bvcer(ic / v_t, rbx, np.maximum(vbe, 0.0), SOA)
        r_ce = vce / lim
        i = sorted(range(len(t)), key=lambda j: r_ce[j])[-1]
        static = float(soa.bvcer(icq / v_t, rbx, vbeq, SOA))
        terms = [float(r_ce[i]), float(sorted(vcb)[-1]) / SOA["bvcbo_v"], float(sorted(veb)[-1]) / SOA["bvebo_v"]]
        ratio = sorted(terms)[-1]
        want = dict(vce_pk=float(sorted(vce)[-1]), vcb_pk=float(sorted(vcb)[-1]), veb_pk=float(sorted(veb)[-1]),
                    bvcer_at_worst=float(lim[i]), vce_at_worst=float(vce[i]), ratio=ratio,
                    ratio_static=sorted([float(sorted(vce)[-1]) / static, ratio])[-1])
        for k in (slice(None), slice(None, None, -1)):
            got = soa.stress(vc[k], vb[k], ve[k], icq, vbeq, rbx, temp_c, SOA)
            same(f"soa.stress ({name})", {x: got[x] for x in want}, want, rel=1e-9)
        dominant = ("Vce over BVCER", "Vcb over BVCBO", "reverse Veb over BVEBO")
        if name in dominant:
            check(f"soa.stress case '{name}' has that term the largest",
                  terms.index(ratio) == dominant.index(name), f"terms {terms}")
        else:
            check(f"soa.stress case '{name}' has the static ratio the largest",
                  want["ratio_static"] > ratio, f"{want['ratio_static']} vs {ratio}")


def ls_cases() -> None:
    # the drive sweep's window: each HBT's peak Vce, Vcb and reverse Veb
    devs = [dict(name="xdut.xq1.xq1", c="c1", b="b1", e="0"), dict(name="xdut.xq2.xq1", c="c2", b="b2", e="e2")]
    nodes = ["b1", "b2", "c1", "c2", "e2", "out"]
    vecs = [f"v({x})" for x in nodes] + ["i(vcc)", "i(vdac)"] + \
        [rival_ls._q(h["name"], k) for h in devs for k in ("ib", "ic")]
    col = {v: j + 1 for j, v in enumerate(vecs)}
    t = np.linspace(0.0, 10 / rb.F0, 641)
    wv = np.sin(2 * np.pi * rb.F0 * t)
    sw = SimpleNamespace(col=col, devs=devs, outs=["out"], ibq=np.array([1e-5, 1e-5]), icq=np.array([1e-3, 1e-3]))
    for k in (slice(None), slice(None, None, -1)):  # the peaks early or late in the window
        a = np.zeros((len(t), 1 + len(vecs)))
        a[:, 0] = t
        sig = {"b1": 0.9 + 0.05 * wv, "b2": 0.9 - 0.1 * wv, "c1": 1.5 + 0.7 * wv, "c2": 1.4 - 0.5 * wv,
               "e2": 0.05 + 0.02 * wv, "out": 0.3 * wv}
        for x, y in sig.items():
            a[:, col[f"v({x})"]] = y[k]
        a[:, col["i(vcc)"]] = -0.02
        st = rival_ls.Sweep.window_stats(sw, a)
        for d, (c, b, e) in enumerate((("c1", "b1", None), ("c2", "b2", "e2"))):
            vc, vb = sig[c][k], sig[b][k]
            ve = sig[e][k] if e else 0 * t
            same(f"ls.Sweep.window_stats: {devs[d]['name']} peak Vce, Vcb, reverse Veb",
                 (st["peaks"][d]["vce_pk"], st["peaks"][d]["vcb_pk"], st["peaks"][d]["veb_pk"]),
                 (float(sorted(vc - ve)[-1]), float(sorted(vc - vb)[-1]), float(sorted(ve - vb)[-1])))
    for items in ((0.2, 0.5, 0.3), (0.5, 0.2, 0.3), (0.2, 0.3, 0.5)):
        same(f"ls.stress_ratio {items}", rival_ls.stress_ratio(dict(
            stress_ib_ratio=items[0], stress_junction_ratio=items[1], stress_avalanche_ratio=items[2])), 0.5)
    for order in ([30, 80, 50], [50, 80, 30]):
        same("ls.max_cycles", rival_ls.max_cycles([{"cycles_to_settle": c} for c in order]), 80)

    def dev(name, ib, vcb, veb, vce=1.0, vbe=0.9):
        return dict(name=name, ib_ua=ib, vcb_pk=vcb, veb_pk=veb, vce_pk=vce, vbe_avg=vbe)
    ref = [dev("q1", 10.0, 2.0, 0.30, 1.5), dev("q2", 8.0, 1.0, 0.50, 1.2), dev("q3", 5.0, 1.5, 0.20, 1.4)]
    fine = [dev("q1", 11.0, 2.02, 0.36, 1.5), dev("q2", 5.0, 1.0, 0.50, 1.26), dev("q3", 5.2, 1.5, 0.20, 1.4)]
    ibq = [10e-6, 10e-6, 10e-6]
    for k in (slice(None), slice(None, None, -1)):
        wib, wv_ = rival_ls.raw_moves({"devices": ref[k]}, {"devices": fine[k]}, ibq[k])
        same("ls.raw_moves: largest Ib move and its HBT", wib, (0.3, "q2"), rel=1e-9)
        same("ls.raw_moves: largest peak-voltage move and what moved", wv_, (0.2, "q1 veb_pk"), rel=1e-9)
    lv = [dev("q1", 5.0, 2.0, 0.3), dev("q2", -2.0, 1.0, 0.9), dev("q3", 9.0, 3.5, 0.1)]
    qs = [10e-6, -8e-6, 10e-6]
    for k in (slice(None), slice(None, None, -1)):
        same("ls.level_items: worst item 2 and item 3 of a level",
             rival_ls.level_items({"devices": lv[k]}, qs[k], SOA),
             (1.25, max(3.5 / SOA["bvcbo_v"], 0.9 / SOA["bvebo_v"])))
        level = {"devices": lv[k]}
        same("report.rivals.lowest_ib_ua", report_rivals.lowest_ib_ua(level), -2.0)
        same("report.rivals.worst_junction", report_rivals.worst_junction(level, SOA),
             max(3.5 / SOA["bvcbo_v"], 0.9 / SOA["bvebo_v"]))
    check("level case: Vcb and reverse-Veb maxima on different HBTs",
          3.5 / SOA["bvcbo_v"] != 0.9 / SOA["bvebo_v"])
    base = dict(step_ratio=2.0, pout_db=0.01, ib_item_move=0.001, jn_item_move=0.001)
    for idc, pae, want in ((0.001, 0.05, False), (0.05, 0.001, False), (0.001, 0.002, True)):
        same(f"ls.check_verdict: PAE term by the larger of Idc {idc} and PAE {pae} moves",
             rival_ls.check_verdict(dict(base, idc_rel=idc, pae_rel=pae))["pae"], want)


def stress_item_cases() -> None:
    """ls.stress_items: items 2 and 3 over the levels up to the Psat drive + 3 dB (with the
    HBT, level and values that set them) and the former BVCER ratio up to the Psat drive."""
    names = ["xdut.xqr1", "xdut.xqr2"]
    pins = [-10.0, -5.0, 0.0, 3.0, 6.0]
    # (level, device): Ib, Vcb peak, Veb peak, the window's Vc for the BVCER ratio
    for worst_ib, worst_jn, worst_bv in (((1, 1), (2, 0), (0, 1)), ((3, 0), (0, 1), (2, 0))):
        levels = []
        for li, pin in enumerate(pins):
            ds = []
            for di, nm in enumerate(names):
                ib = 2.0 if (li, di) == worst_ib else 8.0 - li - di
                vcb = 3.0 if (li, di) == worst_jn else 1.0 + 0.1 * li
                ds.append(dict(name=nm, ib_ua=ib, vcb_pk=vcb, veb_pk=0.1, vbe_avg=0.9))
            if pin > 3.0:  # past the row's range: larger, and not the row's
                ds[0].update(ib_ua=-50.0, vcb_pk=4.0)
            levels.append(dict(pin_dbm=pin, devices=ds))
        col = {"v(c1)": 1, "v(b1)": 2, "v(c2)": 3, "v(b2)": 4}
        devs = [dict(name=names[0], c="c1", b="b1", e="0"), dict(name=names[1], c="c2", b="b2", e="0")]
        windows = []
        for li in range(len(pins)):
            a = np.zeros((5, 5))
            for di, (c, b) in enumerate((("v(c1)", "v(b1)"), ("v(c2)", "v(b2)"))):
                a[:, col[c]] = 1.9 if (li, di) == worst_bv else 1.2 + 0.05 * li
                if li > 2:  # past the Psat drive: not the former ratio's
                    a[:, col[c]] = 2.5
                a[:, col[b]] = 0.9
            windows.append(a)
        sw = SimpleNamespace(ibq=np.array([10e-6, 10e-6]), icq=np.array([1e-3, 1e-3]), col=col, devs=devs)
        siz = {"res": {"rref_driver": 300.0, "rref_output": 300.0}}
        r = rival_ls.stress_items(levels, sw, {"pin_sat_dbm": 0.0}, siz, TECH, SOA, 27.0, windows, "ce2")
        tag = f"ls.stress_items (item 2 at {worst_ib}, item 3 at {worst_jn}, BVCER at {worst_bv})"
        same(f"{tag}: item 2 and where", (r["stress_ib_ratio"], r["stress_ib_worst"]["name"],
                                          r["stress_ib_worst"]["pin_dbm"]),
             (0.8, names[worst_ib[1]], pins[worst_ib[0]]))
        same(f"{tag}: item 3 and where", (r["stress_junction_ratio"], r["stress_junction_worst"]["name"],
                                          r["stress_junction_worst"]["pin_dbm"]),
             (3.0 / SOA["bvcbo_v"], names[worst_jn[1]], pins[worst_jn[0]]))
        same(f"{tag}: the last level of the row's range", r["stress_pin_max_dbm"], 3.0)
        bv = soa.stress(np.full(5, 1.9), np.full(5, 0.9), np.zeros(5), 1e-3, 0.9, 300.0, 27.0, SOA)["ratio"]
        same(f"{tag}: former BVCER ratio and where", (r["stress_bvcer_ratio"], r["stress_bvcer_worst"]["name"],
                                                      r["stress_bvcer_worst"]["pin_dbm"]),
             (bv, names[worst_bv[1]], pins[worst_bv[0]]))


def bias_summary_cases() -> None:
    def lvl(pin, v1, v2, ref1, ref2):
        return dict(pin_dbm=pin, bias_v={"iref1": v1, "iref2": v2},
                    devices=[dict(name="xdut.xqr1", ic_ma=ref1, ib_ua=0.0),
                             dict(name="xdut.xqr2", ic_ma=ref2, ib_ua=0.0)])
    for levels, shift, use in (
            ([lvl(-10, 0.90, 0.80, 1.0, 2.0), lvl(-5, 0.912, 0.805, 0.9, 1.9), lvl(0, 0.87, 0.81, 0.6, 1.8),
              lvl(3, 0.905, 0.82, 0.75, 1.7)], -30.0, 40.0),
            ([lvl(-10, 0.90, 0.80, 1.0, 2.0), lvl(-5, 0.89, 0.835, 0.95, 1.0), lvl(0, 0.91, 0.79, 0.9, 1.6),
              lvl(3, 0.88, 0.78, 0.85, 1.9)], 35.0, 50.0)):
        r = rival_ls.bias_items(levels, {"pin_sat_dbm": 0.0})
        same("ls.bias_items: largest bias move (signed) and reference use", (r["bias_shift_mv"], r["bias_ref_use_pct"]),
             (shift, use), rel=1e-6)

    def sweep(pout, pae, idc):
        pin = [-20.0, -10.0, -5.0, -2.0]
        return [dict(pin_dbm=p, pout_dbm=o, gain_db=o - p, pae_pct=e, idc_ma=i)
                for p, o, e, i in zip(pin, pout, pae, idc)]
    for pout, pae, idc, isat, ipae in (([0.0, 9.8, 13.5, 13.0], [5, 12, 20, 18], [30, 35, 50, 55], 2, 2),
                                       ([0.0, 13.5, 13.0, 12.9], [20, 18, 12, 5], [55, 50, 35, 30], 1, 0)):
        lv = sweep(pout, pae, idc)
        s = rival_ls.summarise(lv)
        check("ls.summarise case: the sweep does not reach Psat compression", not s["sat_reached"])
        same(f"ls.summarise: Psat as the largest Pout, peak PAE, its Idc, largest Pout and Idc ({pout})",
             (s["psat_dbm"], s["pin_sat_dbm"], s["pae_peak_pct"], s["idc_at_pae_peak_ma"], s["pout_max_dbm"],
              s["idc_max_ma"]),
             (pout[isat], lv[isat]["pin_dbm"], pae[ipae], idc[ipae], 13.5, 55.0))


# ------------------------------------------------------------------ reports
def report_cases(tmp: Path) -> None:
    pairs = [dict(figure="pout_dbm@-6dBm", corner="typ", diff=0.05, tol=0.1),
             dict(figure="pout_dbm@0dBm", corner="typ", diff=0.08, tol=0.1),
             dict(figure="gain_db", corner="slow", diff=0.01, tol=0.05),
             dict(figure="gain_db", corner="typ", diff=0.03, tol=0.05)]
    for order in (pairs, pairs[::-1]):
        w = report_rivals.worst_pairs(order)
        same("report.rivals.worst_pairs: the largest difference over tolerance per figure",
             {k: (p["figure"], p["corner"]) for k, p in w.items()},
             {"pout_dbm": ("pout_dbm@0dBm", "typ"), "gain_db": ("gain_db", "typ")})
    rows_ = [dict(id="gain", limit=20.0, unit="dB"), dict(id="s11", limit=-10.0, unit="dB"),
             dict(id="iq", limit=40.0, unit="mA")]
    # (rival: {row: margin}); margins over |limit|: the thinnest passing row per rival
    for table, first, thin in (
            ({"ce2": {"gain": 2.0, "s11": 0.5, "iq": -1.0}, "cascode2": {"gain": -3.0, "s11": 3.0, "iq": 4.0},
              "diff": {"gain": 1.0, "s11": -0.2, "iq": 20.0}}, "diff", {"ce2": "s11", "cascode2": "iq", "diff": "gain"}),
            ({"ce2": {"gain": 5.0, "s11": -0.5, "iq": -1.0}, "cascode2": {"gain": -0.1, "s11": 3.0, "iq": 16.0},
              "diff": {"gain": 8.0, "s11": -0.2, "iq": 2.0}}, "cascode2", {"ce2": "gain", "cascode2": "s11", "diff": "iq"})):
        res = [dict(design=r, row=row, ok=m[row["id"]] >= 0, margin=m[row["id"]], vals={"typ": 1.0}, worst="typ")
               for r, m in table.items() for row in rows_]
        for order in (res, res[::-1]):
            text = report_rivals.reading(rows_, order)
            line = next((l for l in text.splitlines() if "Fewest misses first" in l), "")
            at = {r: line.find(f"**{r}**") for r in table}
            check("report.rivals.reading: the rival with the fewest misses first",
                  min(at, key=at.get) == first and min(at.values()) >= 0, line)
            for r, row in thin.items():
                has(f"report.rivals.reading: {r}'s thinnest passing row", text, f"- {r}: thinnest passing row {row} ")
    # ce2's recorded attempts: the best OP1dB, and the ranges the text quotes
    runs = [dict(label="R1", op1db=8.0, psat=12.0, psat_move_db=0.05),
            dict(label="R2", op1db=9.3, psat=13.0, psat_move_db=0.3),
            dict(label="R3", op1db=7.5, psat=12.5, psat_move_db=0.02),
            dict(label="R4", op1db=9.1, psat=12.2, psat_move_db=0.4),
            dict(label="R5", op1db=10.0, psat=14.0, psat_move_db=0.01, outside="spread above 10 %")]
    for order in (runs, runs[::-1]):
        rec = tmp / "attempts.toml"
        rec.write_text('[[attempt]]\nid = 1\nwhat = "w"\nsizing = "s"\nruns = [\n' + ",\n".join(
            "{ " + ", ".join(f'{k} = {json.dumps(v)}' for k, v in dict(r, pae=15.0, gain=16.0, item2_move=0.01).items())
            + " }" for r in order) + "\n]\n")
        text = "\n".join(report_bias.attempts_section({"op1db": 9.0}, rec))
        has("report.bias.attempts_section: converged best, moves of the good runs, best OP1dB", text,
            "reach at most OP1dB 8.00 dBm and Psat 12.50 dBm", "Psat moves of 0.30-0.40 dB",
            "The best OP1dB is 9.30 dBm (attempt 1: R2), 0.30 dB above")


def twin_cases() -> None:
    """The twins' own selections: each HBT's junction ratio (the larger of its two), the worst
    device, the worst corner of a row over every figure it judges, the common-mode K's least."""
    soa = {"bvcbo_v": 4.0, "bvebo_v": 1.0}
    for vcb, veb, want in ((2.0, 0.25, 0.5), (1.0, 0.75, 0.75)):   # Vcb's term, then Veb's larger
        same(f"twins.junction_ratio: Vcb {vcb}, Veb {veb}", twins.junction_ratio(vcb, veb, soa), want)
    ratios = {"xq1": 0.4, "xq2": 0.9, "xq3": 0.6}
    for order in (list(ratios), list(ratios)[::-1]):
        same("twins.worst_device: the greatest ratio", twins.worst_device({k: ratios[k] for k in order}), "xq2")
    rows = {r["id"]: r for r in check_spec.load_rows(common.ROOT / "spec" / "spec.toml")}
    for rid, fig, vals, want in (("gain", "gain_db", {"typ": 22.0, "slow": 18.0, "fast": 27.0}, "slow"),
                                 ("iq", "iq_ma", {"typ": 38.0, "slow": 36.0, "fast": 39.0}, "fast"),
                                 ("op1db", "op1db_dbm", {"typ": 10.0, "slow": 9.2, "fast": 11.0}, "slow")):
        for order in (list(vals), list(vals)[::-1]):
            same(f"twins.worst_corner: {rid}", twins.worst_corner(rows[rid], {c: {fig: vals[c]} for c in order}), want)
    # the K row: the common-mode K is the least at fast while the differential K is least at slow
    ks = {"typ": {"k_min": 2.6, "kcc_min": 2.7}, "slow": {"k_min": 1.5, "kcc_min": 2.9},
          "fast": {"k_min": 2.0, "kcc_min": 1.2}}
    for order in (list(ks), list(ks)[::-1]):
        same("twins.worst_corner: the K row over both its terms",
             twins.worst_corner(rows["kmin"], {c: ks[c] for c in order}), "fast")
    # sp.k_min: the least K of a two-port over the sweep, whichever end it sits at
    fg = np.arange(1.0, 100.01, 0.25)
    for x_pk in (10.0, 80.0):
        x = 0.1 + 0.5 * np.exp(-((fg - x_pk) / 5.0) ** 2)
        s = np.full((len(fg), 2, 2), 1e-3, complex)
        s[:, 1, 0], s[:, 0, 1] = 10.0, x / 10.0
        k, _ = sp.k_mu(s)
        same(f"sp.k_min: least K at {x_pk} GHz", sp.k_min(s), float(sorted(k)[0]), rel=1e-12)


def main() -> int:
    with tempfile.TemporaryDirectory() as t:
        tmp = Path(t)
        for fn, args in ((spread_row_cases, (tmp,)), (case_c4, (tmp,)), (spec_cases, (tmp,)), (array_cases, ()),
                         (sizing_device_cases, ()), (trim_cases, ()), (rival_cases, ()), (soa_cases, ()),
                         (ls_cases, ()), (stress_item_cases, ()), (bias_summary_cases, ()),
                         (report_cases, (tmp,)), (twin_cases, ())):
            try:
                fn(*args)
            except Exception as e:  # a selection that breaks on its input fails here, not the module
                failed.append(f"{fn.__name__}: stopped by {type(e).__name__}: {e}")
    for f in failed:
        print(f)
    print(f"extremes: {passed} passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
