#!/usr/bin/env python3
"""Checks on the device bench output, and that the checks and the bench can fail.

  python -m ovflow.device.check --out build/device [--corners typ slow fast] [--self-test]

Checks per corner: CSV header exactly as the sizing reads it; every row numeric, Nx in
range, density within the PCell Icmax and matching ic/nx; CE fT in 0..fMAX; |h21| roll-off
near -20 dB/dec at the peak (the fT extrapolation holds); summary keys present. Across
corners: peak fT at typ within 250..450 GHz and slow < typ < fast.
--self-test additionally (a) plants faults in a copy of the typ CSV (doubled fT, a bad
header, a density above Icmax) and requires each to be caught, and (b) runs the bench with
bad inputs (unknown corner, Nx 11, missing kit) and requires a one-line error, exit 2 and
no output written.
"""
from __future__ import annotations

import argparse
import csv
import io
import math
import os
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from ovflow import common
from ovflow.device.bench import CSV_HEADER

SUMMARY_KEYS = ["vknee_v", "icmax_per_emitter_ma", "bvceo_v", "bvcbo_v", "peak_ft_ghz",
                "jc_peak_ft_ma", "peak_fmax_ghz", "jc_peak_fmax_ma", "msg30_db_at_peak_fmax"]
FT_TYP_BAND = (250.0, 450.0)   # GHz: kit spec 300..350 at VCE 1.2 V; model card ~356 at 1.5 V


def check_csv(text: str, topology: str, corner: str, tech: dict) -> list[str]:
    errs = []
    lines = text.splitlines()
    if not lines or lines[0] != CSV_HEADER:
        return [f"{topology}/{corner}: header differs from the agreed format"]
    n = tech["npn13G2"]
    rows = list(csv.DictReader(io.StringIO(text)))
    if not rows:
        return [f"{topology}/{corner}: no rows"]
    for i, r in enumerate(rows, 2):
        where = f"{topology}/{corner} line {i}"
        if r["topology"] != topology or r["corner"] != corner:
            errs.append(f"{where}: topology/corner column wrong")
        try:
            nx = int(r["nx"])
            v = {k: float(x) for k, x in r.items() if k not in ("topology", "corner", "nx")}
        except (TypeError, ValueError):
            errs.append(f"{where}: non-numeric field")
            continue
        if not n["nx_min"] <= nx <= n["nx_max"]:
            errs.append(f"{where}: nx {nx} out of range")
        if not 0 < v["jc_ma_per_emitter"] <= n["icmax_per_emitter_ma"] * 1.01:
            errs.append(f"{where}: density {v['jc_ma_per_emitter']} outside 0..Icmax")
        if abs(v["ic_ma"] / nx - v["jc_ma_per_emitter"]) > 1e-3 * v["jc_ma_per_emitter"]:
            errs.append(f"{where}: jc != ic/nx")
        if not 0 < v["ft_ghz"] < 1000:
            errs.append(f"{where}: fT {v['ft_ghz']} not plausible")
        if topology == "ce" and not (v["ft_ghz"] < v["fmax_ghz"] < 1000):
            errs.append(f"{where}: CE fMAX {v['fmax_ghz']} not above fT")
        if not 0.6 < v["vbe_v"] < 1.15:
            errs.append(f"{where}: vbe {v['vbe_v']} outside the Gummel sweep")
        # The CE unit is passive at each port. The cascode's output may show |S22| > 1 (the
        # CB device with ideal base ground, fast corner): reported in docs, not an error.
        for p in ("s11", "s22") if topology == "ce" else ("s11",):
            if math.hypot(v[f"{p}_re"], v[f"{p}_im"]) > 1.0:
                errs.append(f"{where}: |{p}| > 1 at 30 GHz")
        if any(not math.isfinite(v[k]) for k in v if k != "fmax_ghz"):
            errs.append(f"{where}: nan/inf outside fmax")
    return errs


def check_summary(s: dict, corner: str) -> list[str]:
    errs = [f"summary/{corner}: missing {k}" for k in SUMMARY_KEYS if k not in s]
    if errs:
        return errs
    if not 0.1 < s["vknee_v"] < 1.0:
        errs.append(f"summary/{corner}: vknee {s['vknee_v']} V implausible")
    if abs(s["h21_slope_db_per_dec_at_peak_ft"] + 20) > 2:
        errs.append(f"summary/{corner}: |h21| slope {s['h21_slope_db_per_dec_at_peak_ft']} "
                    "dB/dec: -20 dB/dec extrapolation does not hold")
    if not {r["nx"] for r in s.get("peak_ft", []) if r["topology"] == "ce"}:
        errs.append(f"summary/{corner}: no per-Nx peak rows")
    return errs


def check_all(out: Path, corners: list[str], tech: dict) -> list[str]:
    errs, peaks = [], {}
    for c in corners:
        d = out / c
        for topo in ("ce", "cascode"):
            p = d / f"sweep_{topo}.csv"
            if not p.is_file():
                errs.append(f"{p} missing")
                continue
            errs += check_csv(p.read_text(), topo, c, tech)
        p = d / "summary.toml"
        if not p.is_file():
            errs.append(f"{p} missing")
            continue
        s = tomllib.loads(p.read_text())
        errs += check_summary(s, c)
        peaks[c] = s.get("peak_ft_ghz", float("nan"))
    if "typ" in peaks and not FT_TYP_BAND[0] <= peaks["typ"] <= FT_TYP_BAND[1]:
        errs.append(f"peak fT at typ {peaks['typ']:.1f} GHz outside {FT_TYP_BAND}")
    if all(c in peaks for c in ("slow", "typ", "fast")) and not (
            peaks["slow"] < peaks["typ"] < peaks["fast"]):
        errs.append(f"peak fT not ordered slow < typ < fast: {peaks}")
    return errs


def self_test(out: Path, tech: dict) -> list[str]:
    errs = []
    good = (out / "typ" / "sweep_ce.csv").read_text()
    lines = good.splitlines()
    hdr = lines[0].split(",")
    i_ft, i_jc = hdr.index("ft_ghz"), hdr.index("jc_ma_per_emitter")

    def mutate(col, fn):
        f = lines[1].split(",")
        f[col] = fn(f[col])
        return "\n".join([lines[0], ",".join(f)] + lines[2:]) + "\n"

    faults = {
        "fT tenfold (past fMAX)": mutate(i_ft, lambda x: str(float(x) * 10)),
        "header renamed": good.replace("ft_ghz", "ft", 1),
        "density above Icmax": mutate(i_jc, lambda x: "3.5"),
    }
    for name, text in faults.items():
        if not check_csv(text, "ce", "typ", tech):
            errs.append(f"self-test: planted fault '{name}' not caught")
    # the summary checks must catch an out-of-band peak fT
    with tempfile.TemporaryDirectory() as t:
        for topo in ("ce", "cascode"):
            (Path(t) / "typ").mkdir(exist_ok=True)
            (Path(t) / "typ" / f"sweep_{topo}.csv").write_text(
                (out / "typ" / f"sweep_{topo}.csv").read_text())
        s = (out / "typ" / "summary.toml").read_text()
        s = "\n".join("peak_ft_ghz = 600.0" if l.startswith("peak_ft_ghz =") else l
                      for l in s.splitlines())
        (Path(t) / "typ" / "summary.toml").write_text(s)
        if not any("outside" in e for e in check_all(Path(t), ["typ"], tech)):
            errs.append("self-test: peak fT of 600 GHz at typ not caught")
        # bad inputs: one-line error, exit 2, nothing written
        bench = [sys.executable, "-m", "ovflow.device.bench"]
        cases = {
            "unknown corner": (["--corner", "nominal", "--form", "short"], {}),
            "Nx outside 1..10": (["--corner", "typ", "--form", "short", "--nx", "11"], {}),
            "missing kit": (["--corner", "typ", "--form", "short"],
                            {"PDK_ROOT": str(Path(t) / "no_kit")}),
        }
        for name, (args, env) in cases.items():
            o = Path(t) / "bad"
            r = subprocess.run(bench + args + ["--out", str(o)], capture_output=True, text=True,
                               env=dict(os.environ, **env))
            lines_err = [l for l in r.stderr.splitlines() if l.strip()]
            if r.returncode != 2 or len(lines_err) != 1 or not lines_err[0].startswith("error:"):
                errs.append(f"self-test: {name}: rc {r.returncode}, stderr {r.stderr!r}")
            elif o.exists():
                errs.append(f"self-test: {name}: output written despite the error")
            else:
                print(f"ok   bad input ({name}): {lines_err[0]}")
    return errs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/device")
    ap.add_argument("--corners", nargs="+", default=["typ", "slow", "fast"])
    ap.add_argument("--self-test", action="store_true")
    a = ap.parse_args(argv)
    tech = common.load_tech()
    out = Path(a.out)
    errs = check_all(out, a.corners, tech)
    if not errs and a.self_test:
        errs += self_test(out, tech)
    for e in errs:
        print(f"FAIL {e}")
    if errs:
        return 1
    for c in a.corners:
        s = tomllib.loads((out / c / "summary.toml").read_text())
        print(f"ok   {c}: peak fT {s['peak_ft_ghz']:.0f} GHz at {s['jc_peak_ft_ma']:.2f} mA/em, "
              f"peak fMAX {s['peak_fmax_ghz']:.0f} GHz, MSG30 {s['msg30_db_at_peak_fmax']:.1f} dB, "
              f"vknee {s['vknee_v']:.2f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
