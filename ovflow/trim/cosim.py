#!/usr/bin/env python3
"""Co-simulation of the trim path: rtl/trim_reg.v (Verilator .so in d_cosim) drives the dac5
bits through dac_bridges; ngspice simulates DACs and stages in transient. The bench resets the
register, shifts in the codes the calibration chose at typ, loads them, and checks that the
stage currents are (a) the DC mid-code currents after reset, (b) unchanged while shifting
(double buffer), (c) the DC post-trim currents after load. Tolerance 0.5 % (transient end
point against DC operating point of the same circuit).

  python -m ovflow.trim.cosim --config benches/trim/ce2.toml --so build/.../trim_reg.so
                [--codes build/<design>/trim/codes_short.json] [--combo typ]
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from ovflow import common
from ovflow.common import OvError
from ovflow.trim import cal as trim_cal

TOL_PCT = 0.5
T_CLK = 20e-9                 # 50 MHz serial clock
T_SHIFT0 = 190e-9             # shift window opens; first sampling edge at 200 ns
VIN_LOW, VIN_HIGH = 0.5, 1.0  # adc_bridge thresholds for 1.5 V logic
# Bridge and d_cosim delays: 10 ps, so no extra clock cycle of latency (defaults are 1 ns).
DLY = 1e-11


def pwl(points: list[tuple[float, float]], tr: float = 0.1e-9) -> str:
    """PWL text from (time, level) steps with finite edges."""
    out = [(0.0, points[0][1])]
    for t, v in points[1:]:
        out += [(t, out[-1][1]), (t + tr, v)]
    return "PWL(" + " ".join(f"{t:.4g} {v:g}" for t, v in out) + ")"


def deck_text(cfg: dict, libs: str, so: Path, codes: dict, t_end: float, probes: dict) -> str:
    stages = cfg["stage"]
    nst = len(stages)
    vcc = cfg["vcc"]
    nb = trim_cal.NBITS
    # Serial word: stage nst-1 MSB first ... stage 0 LSB last (q[NBITS*k +: NBITS] = stage k).
    word = []
    for k in reversed(range(nst)):
        word += list(reversed(trim_cal.bits(codes[stages[k]["name"]])))
    nbits = len(word)
    t_load = T_SHIFT0 + nbits * T_CLK
    sdi = [(0.0, 0.0)] + [(T_SHIFT0 + i * T_CLK, b * vcc) for i, b in enumerate(word)] \
        + [(t_load, 0.0)]
    lines = [f"* trim register co-simulation for {cfg['design']} (ovflow/trim/cosim.py)", libs]
    lines += [f".include {inc}" for inc in cfg["includes"]]
    lines += [f"VCC_DAC vcc_dac 0 {vcc}", cfg["dut"].strip()]
    lines += [
        f"VCLK clk_a 0 PULSE(0 {vcc} 0 0.1n 0.1n {T_CLK / 2 - 0.1e-9:.4g} {T_CLK:.4g})",
        f"VRST rst_a 0 {pwl([(0, vcc), (10e-9, 0)])}",
        f"VSDI sdi_a 0 {pwl(sdi)}",
        f"VSHIFT shift_a 0 {pwl([(0, 0), (T_SHIFT0, vcc), (t_load, 0)])}",
        f"VLOAD load_a 0 {pwl([(0, 0), (t_load, vcc), (t_load + T_CLK, 0)])}",
        "AIN [clk_a rst_a sdi_a shift_a load_a] [clk rst sdi shift load] adc_in",
        f".model adc_in adc_bridge(in_low={VIN_LOW} in_high={VIN_HIGH} "
        f"rise_delay={DLY} fall_delay={DLY})",
    ]
    qnodes = []
    for k in reversed(range(nst)):
        n = stages[k]["name"]
        qnodes += [f"q_{n}_{i}" for i in reversed(range(nb))]
    lines.append(f"AREG [clk rst sdi shift load] [sdo {' '.join(qnodes)}] trimreg")
    lines.append(f'.model trimreg d_cosim(simulation="{so.resolve()}" delay={DLY})')
    for s in stages:
        n = s["name"]
        ins = " ".join(f"q_{n}_{i}" for i in range(nb))
        outs = " ".join(f"b_{n}_{i}" for i in range(nb))
        lines.append(f"AQ_{n} [{ins}] [{outs}] dac_out")
        pins = " ".join(f"b_{n}_{i}" for i in range(nb))
        lines.append(f"XDAC_{n} vcc_dac 0 iref_{n} {pins} dac5 rl={s['dac_rl_um']}")
    lines.append(f".model dac_out dac_bridge(out_low=0 out_high={vcc} out_undef={vcc / 2} "
                 f"t_rise=0.2n t_fall=0.2n)")
    ctl = [".control", "set num_threads=1",
           "save " + " ".join(v for s in stages for v in s["meter_vecs"]), f"tran 0.1n {t_end:.4g}"]
    for s in stages:   # stage current: the collector currents of its lower arrays (trim_cal)
        ctl.append(f"let i_{s['name']} = {s['meter_expr']}")
    for label, t in probes.items():
        for s in stages:
            n = s["name"]
            ctl.append(f"meas tran i_{n}_{label} find i_{n} at={t:.4g}")
            ctl.append(f'echo "ROW {label} {n} $&i_{n}_{label}"')
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", t_load


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", type=Path, required=True)
    ap.add_argument("--so", type=Path, required=True, help="trim_reg.so built by vlnggen")
    ap.add_argument("--codes", type=Path, help="calibration result (default build/<design>/trim/codes_short.json)")
    ap.add_argument("--combo", default="typ", help="calibration combination whose models and codes to use")
    a = ap.parse_args(argv)
    try:
        tech = common.load_tech()
        cfg = trim_cal.load_config(a.config)
        out = common.ROOT / "build" / cfg["design"] / "trim"
        trim_cal.prepare_bench(cfg, out / "cosim")
        if not a.so.is_file():
            raise OvError(f"register library {a.so} not found (build it with vlnggen)")
        codes_path = a.codes or out / "codes_short.json"
        if not codes_path.is_file():
            raise OvError(f"calibration result {codes_path} not found (run ovflow.trim.cal first)")
        cal = {r["combo"]: r for r in json.loads(codes_path.read_text())}
        if a.combo not in cal:
            raise OvError(f"combination '{a.combo}' not in {codes_path}")
        res = cal[a.combo]["stages"]
        codes = {n: d["code"] for n, d in res.items()}
        nbits_word = trim_cal.NBITS * len(cfg["stage"])
        t_load = T_SHIFT0 + nbits_word * T_CLK
        probes = {"reset": T_SHIFT0 - 20e-9, "shifting": T_SHIFT0 + nbits_word * T_CLK / 2,
                  "loaded": t_load + 200e-9}
        text, _ = deck_text(cfg, cal[a.combo]["libs"], a.so, codes,
                            t_load + 220e-9, probes)
        rows = trim_cal.run_deck(tech, out / "sim" / "cosim", f"cosim_{a.combo}", text)
        expect = {"reset": {n: d["curve_ma"][trim_cal.RESET_CODE] for n, d in res.items()},
                  "shifting": {n: d["curve_ma"][trim_cal.RESET_CODE] for n, d in res.items()},
                  "loaded": {n: d["post_ma"] for n, d in res.items()}}
        lines = [f"co-simulation at {a.combo}: codes "
                 + ", ".join(f"{n}={c}" for n, c in codes.items())
                 + f"; register reset code {trim_cal.RESET_CODE}"]
        ok = True
        for label in probes:
            for n in codes:
                got = rows[label][n] * 1e3
                want = expect[label][n]
                dev = 100 * (got - want) / want
                good = abs(dev) <= TOL_PCT
                ok &= good
                lines.append(f"  {label:<9} {n:<5} tran {got:8.3f} mA  DC {want:8.3f} mA  "
                             f"{dev:+6.2f} %  {'ok' if good else 'MISMATCH'}")
        lines.append("co-simulation " + ("PASS" if ok else "FAIL") + f" (tolerance {TOL_PCT} %)")
        text = "\n".join(lines)
        print(text)
        rep = out / f"cosim_{a.combo}.txt"
        rep.with_suffix(".tmp").write_text(text + "\n")
        rep.with_suffix(".tmp").replace(rep)
        return 0 if ok else 1
    except OvError as e:
        common.die(str(e))


if __name__ == "__main__":
    sys.exit(main())
