#!/usr/bin/env python3
"""Co-simulation of the trim path: rtl/trim_reg.v (Verilator .so in d_cosim) drives the dac5
bits through dac_bridges; ngspice simulates DACs and stages in one transient. The bench resets
the register, then shifts in and loads a sequence of code sets: the codes the calibration chose
at the combination simulated, the rows of a case table (--case: codes, serial word and
expected q per stage; tests/fixtures/cases/c-10 in make) and every other code set the
calibration chose with the stages at unequal codes. Codes that are equal on both stages cannot
tell a register that puts a code on the wrong stage's DAC from a sound one: the unequal sets
can. At every probe it reads each stage's code back from the DAC's input bits (the dac_bridge
outputs the circuit sees; a bit between the logic levels is no code) and measures each stage's
current, and checks:
  reset     after reset: the reset codes, and the DC operating point's currents at them;
  shifting  a whole word shifted in, not loaded: still the codes and currents loaded before
            (double buffer);
  loaded    after load: the codes meant for each stage, and the DC operating point's currents
            of the same circuit at exactly those codes (both stages at once, one op per set).
Tolerance 0.5 % (transient against DC). The serial word built for each case row must be the
table's word. Prints a line per probe and stage, a line per case row, 'N passed, N failed'.

  python -m ovflow.trim.cosim --config benches/trim/ce2.toml --so build/.../trim_reg.so
                [--codes build/<design>/trim/codes_short.json] [--combo typ] [--case rows.toml]
                [--tag T --expect-fail --nominal cosim_typ.json --block B --what TEXT]

--expect-fail (a planted register fault, --so built from a faulted copy): caught only if the
check fails, counted only against the sound register's result of the same checks in this run
(--nominal, the JSON the sound run wrote); the verdict goes to build/faults/<block>-<tag>-cosim.json
and the run exits 0 once it is written (the run's report and make test's gate judge it).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from ovflow import common
from ovflow.common import OvError
from ovflow.trim import cal as trim_cal

TOL_PCT = 0.5
T_CLK = 20e-9                 # 50 MHz serial clock; rising edges at k * T_CLK
VIN_LOW, VIN_HIGH = 0.5, 1.0  # adc_bridge thresholds for 1.5 V logic
# Bridge and d_cosim delays: 10 ps, so no extra clock cycle of latency (defaults are 1 ns).
DLY = 1e-11
# Clock cycles from reset to the first shift, and from a load to the next shift window: the
# stage currents settle well within them (a load's step has settled to 0.00 % in 8 cycles).
SETTLE_CYCLES = 8
# A read-back bit must sit within this fraction of the supply from a logic level; a bit the
# bridge drives to its undefined level (half the supply) is no code.
BIT_MARGIN = 0.1
# Largest transient time step: the circuit is quiet between loads (the register holds its
# outputs while shifting) and a load's step settles over many ns, so the clock's edges
# (breakpoints) and the settling set the steps, not a fixed 0.1 ns grid.
TMAX = 1e-9


def load_case(path: Path) -> list[dict]:
    """A case table (tests/fixtures/cases/c-10/rows.toml): rows with a name, codes to load by
    stage name (none for the reset row), the serial word first bit first, and the expected q
    of stage k (q[k] = q[NBITS*k +: NBITS])."""
    rows = common.load_toml(path).get("row", [])
    if not rows:
        raise OvError(f"{path}: no [[row]]")
    for r in rows:
        for key in ("name", "word", "q"):
            if key not in r:
                raise OvError(f"{path}: a row without '{key}'")
        if not re.fullmatch(r"[01]*", r["word"]):
            raise OvError(f"{path}: row '{r['name']}': word must be 0s and 1s")
        if any(not 0 <= c < trim_cal.NCODES for c in r["q"]):
            raise OvError(f"{path}: row '{r['name']}': a code of q outside 0..{trim_cal.NCODES - 1}")
    if sum(1 for r in rows if "codes" not in r) != 1 or "codes" in rows[0]:
        raise OvError(f"{path}: the first row, and only it, is the reset row (no codes)")
    return rows


def serial_word(stages: list[dict], codes: dict) -> str:
    """The bits on sdi, first first: stage nst-1 MSB first ... stage 0 LSB last, so that the
    register's q[NBITS*k +: NBITS] is stage k's code (rtl/trim_reg.v)."""
    word = []
    for k in reversed(range(len(stages))):
        word += reversed(trim_cal.bits(codes[stages[k]["name"]]))
    return "".join(str(b) for b in word)


def phases_of(stages: list[dict], cal: dict, combo: str, case: list[dict] | None) -> list[dict]:
    """The load sequence: reset, the calibration's codes at combo, the case's rows, then every
    other code set of the calibration with unequal codes (a set already loaded is not loaded
    again: its labels are joined). Each phase: label(s), codes by stage name (what each
    stage's DAC must see), and the serial word (none for reset)."""
    names = [s["name"] for s in stages]
    out: list[dict] = []

    def add(label, codes, word=None, expect_word=None):
        key = tuple(codes[n] for n in names)
        for p in out[1:]:
            if word is not None and tuple(p["codes"][n] for n in names) == key:
                p["labels"].append(label)
                if expect_word is not None:
                    p["expect_word"] = expect_word
                return
        out.append(dict(labels=[label], codes=dict(codes), word=word, expect_word=expect_word))

    reset = (case or [None])[0]
    if reset is not None:
        if len(reset["q"]) != len(stages):
            raise OvError(f"case row '{reset['name']}': {len(reset['q'])} codes for {len(stages)} stages")
        add(f"case: {reset['name']}", {n: reset["q"][k] for k, n in enumerate(names)})
    else:
        add("reset", {n: trim_cal.RESET_CODE for n in names})
    own = {n: d["code"] for n, d in cal[combo]["stages"].items()}
    add(f"calibration {combo}", own, serial_word(stages, own))
    for r in (case or [])[1:]:
        if set(r["codes"]) != set(names) or len(r["q"]) != len(stages):
            raise OvError(f"case row '{r['name']}': stages {sorted(r['codes'])}, {len(r['q'])} codes "
                          f"of q; the config has {names}")
        if any(r["codes"][n] != r["q"][k] for k, n in enumerate(names)):
            raise OvError(f"case row '{r['name']}': q is not the codes loaded")
        # what each stage's DAC must see: the table's q
        add(f"case: {r['name']}", {n: r["q"][k] for k, n in enumerate(names)},
            serial_word(stages, r["codes"]), r["word"])
    for c, r in cal.items():
        codes = {n: d["code"] for n, d in r["stages"].items()}
        if len(set(codes.values())) > 1:
            add(f"calibration {c}", codes, serial_word(stages, codes))
    return out


def timeline(nphase: int, nbits: int) -> dict:
    """Times of the sequence. Phase j >= 1 shifts its word with rising edges e_j .. e_j+nbits-1
    and loads at edge e_j+nbits; sdi, shift and load change half a cycle before an edge. Probes:
    'shifting' a quarter cycle after the last shift edge (before load rises), 'loaded' (and
    'reset' for phase 0) a quarter cycle before the next window opens."""
    e = [None, SETTLE_CYCLES]
    for _ in range(2, nphase):
        e.append(e[-1] + nbits + SETTLE_CYCLES)
    probes = {(0, "reset"): (SETTLE_CYCLES - 0.75) * T_CLK}
    for j in range(1, nphase):
        probes[(j, "shifting")] = (e[j] + nbits - 0.75) * T_CLK
        probes[(j, "loaded")] = (e[j] + nbits + SETTLE_CYCLES - 0.75) * T_CLK
    t_end = (e[-1] + nbits + SETTLE_CYCLES - 0.5) * T_CLK
    return dict(edges=e, probes=probes, t_end=t_end)


def pwl(points: list[tuple[float, float]], tr: float = 0.1e-9) -> str:
    """PWL text from (time, level) steps with finite edges."""
    out = [(0.0, points[0][1])]
    for t, v in points[1:]:
        out += [(t, out[-1][1]), (t + tr, v)]
    return "PWL(" + " ".join(f"{t:.6g} {v:g}" for t, v in out) + ")"


def deck_text(cfg: dict, libs: str, so: Path, phases: list[dict], tl: dict) -> str:
    stages = cfg["stage"]
    nst = len(stages)
    vcc = cfg["vcc"]
    nb = trim_cal.NBITS
    nbits = nb * nst
    sdi, shift, load = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for j in range(1, len(phases)):
        e = tl["edges"][j]
        for i, b in enumerate(phases[j]["word"]):
            sdi.append(((e + i - 0.5) * T_CLK, int(b) * vcc))
        sdi.append(((e + nbits - 0.5) * T_CLK, 0.0))
        shift += [((e - 0.5) * T_CLK, vcc), ((e + nbits - 0.5) * T_CLK, 0.0)]
        load += [((e + nbits - 0.5) * T_CLK, vcc), ((e + nbits + 0.5) * T_CLK, 0.0)]
    lines = [f"* trim register co-simulation for {cfg['design']} (ovflow/trim/cosim.py)", libs]
    lines += [f".include {inc}" for inc in cfg["includes"]]
    lines += [f"VCC_DAC vcc_dac 0 {vcc}", cfg["dut"].strip()]
    lines += [
        f"VCLK clk_a 0 PULSE(0 {vcc} 0 0.1n 0.1n {T_CLK / 2 - 0.1e-9:.4g} {T_CLK:.4g})",
        f"VRST rst_a 0 {pwl([(0, vcc), (T_CLK / 2, 0)])}",
        f"VSDI sdi_a 0 {pwl(sdi)}",
        f"VSHIFT shift_a 0 {pwl(shift)}",
        f"VLOAD load_a 0 {pwl(load)}",
        "AIN [clk_a rst_a sdi_a shift_a load_a] [clk rst sdi shift load] adc_in",
        f".model adc_in adc_bridge(in_low={VIN_LOW} in_high={VIN_HIGH} "
        f"rise_delay={DLY} fall_delay={DLY})",
    ]
    # d_cosim's outputs in port order, each vector MSB first: sdo, q[W-1] .. q[0]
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
        lines.append(f"XDAC_{n} vcc_dac 0 iref_{n} {outs} dac5 rl={s['dac_rl_um']}")
    lines.append(f".model dac_out dac_bridge(out_low=0 out_high={vcc} out_undef={vcc / 2} "
                 f"t_rise=0.2n t_fall=0.2n)")
    bitv = [f"v(b_{s['name']}_{i})" for s in stages for i in range(nb)]
    ctl = [".control", "set num_threads=1",
           "save " + " ".join(v for s in stages for v in s["meter_vecs"]) + " " + " ".join(bitv),
           f"tran {TMAX:.4g} {tl['t_end']:.6g} 0 {TMAX:.4g}"]
    for s in stages:   # stage current: the collector currents of its lower arrays (trim_cal)
        ctl.append(f"let i_{s['name']} = {s['meter_expr']}")
    for (j, label), t in tl["probes"].items():
        tag = f"{j}:{label}"
        for s in stages:
            n = s["name"]
            ctl += [f"meas tran m_i_{n} find i_{n} at={t:.6g}",
                    f'echo "ROW {tag} {n} $&m_i_{n}"']
            for i in range(nb):
                ctl += [f"meas tran m_b_{n}_{i} find v(b_{n}_{i}) at={t:.6g}",
                        f'echo "ROW {tag} b_{n}_{i} $&m_b_{n}_{i}"']
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def code_of(row: dict, n: str, vcc: float) -> int | None:
    """Stage n's code as its DAC's input bits carry it; None if a bit is not at a logic level."""
    code = 0
    for i in range(trim_cal.NBITS):
        v = row.get(f"b_{n}_{i}")
        if v is None or v != v:
            return None
        if v >= (1 - BIT_MARGIN) * vcc:
            code |= 1 << i
        elif v > BIT_MARGIN * vcc:
            return None
    return code


def check(phases: list[dict], tl: dict, tran: dict, dc: dict, names: list[str], vcc: float):
    """Every probe of every stage against what it must show; returns (lines, checks) with
    checks a list of dict(phase, probe, stage, want_code, got_code, want_ma, got_ma, ok)."""
    checks, lines = [], []
    for (j, label) in tl["probes"]:
        ref = j - 1 if label == "shifting" else j   # while shifting: what was loaded before
        row = tran.get(f"{j}:{label}", {})
        for n in names:
            want_c = phases[ref]["codes"][n]
            want = dc[ref][n]
            got_c = code_of(row, n, vcc)
            got = row.get(n)
            got = None if got is None or got != got else got * 1e3
            dev = None if got is None else 100 * (got - want) / want
            ok = got_c == want_c and dev is not None and abs(dev) <= TOL_PCT
            checks.append(dict(phase=j, probe=label, stage=n, want_code=want_c, got_code=got_c,
                               want_ma=want, got_ma=got, ok=ok))
            gc = "?" if got_c is None else f"{got_c:d}"
            gi = "      -" if got is None else f"{got:8.3f}"
            dv = "   -   " if dev is None else f"{dev:+6.2f} %"
            lines.append(f"  {j}:{label:<9} {n:<5} code {gc:>2} (meant {want_c:>2})  tran {gi} mA  "
                         f"DC {want:8.3f} mA  {dv}  {'ok' if ok else 'MISMATCH'}")
    return lines, checks


def run_bench(tech, cfg, libs: str, so: Path, phases: list[dict], sim_dir: Path, name: str):
    """The transient and the DC operating points at every phase's codes, side by side (two
    ngspice runs, one thread each). Returns (tran rows, DC mA per phase and stage)."""
    tl = timeline(len(phases), trim_cal.NBITS * len(cfg["stage"]))
    text = deck_text(cfg, libs, so, phases, tl)
    dc_text = trim_cal.deck_text(cfg, libs, [p["codes"] for p in phases], None)
    res: dict = {}

    def one(which):
        if which == "tran":
            res["tran"] = trim_cal.run_deck(tech, sim_dir, name, text)
        else:
            res["dc"] = trim_cal.run_deck(tech, sim_dir, f"{name}_dc", dc_text)
    common.thread_map(one, ["tran", "dc"], 2)
    dc = []
    for j in range(len(phases)):
        row = res["dc"].get(str(j), {})
        if any(row.get(s["name"]) is None for s in cfg["stage"]):
            raise OvError(f"no DC operating point at the codes of phase {j} ({sim_dir / name}_dc.log)")
        dc.append({s["name"]: row[s["name"]] * 1e3 for s in cfg["stage"]})
    return tl, res["tran"], dc


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", type=Path, required=True)
    ap.add_argument("--so", type=Path, required=True, help="trim_reg.so built by vlnggen")
    ap.add_argument("--codes", type=Path, help="calibration result (default build/<design>/trim/codes_short.json)")
    ap.add_argument("--combo", default="typ", help="calibration combination whose models and codes to use")
    ap.add_argument("--case", type=Path, help="case table of codes, serial words and expected q to load as well")
    ap.add_argument("--tag", default="", help="a name for this run's files (a planted fault's run)")
    ap.add_argument("--expect-fail", action="store_true", help="a planted fault: caught only if the check fails (the verdict is recorded)")
    ap.add_argument("--nominal", type=Path, help="with --expect-fail: the sound register's result of this run")
    ap.add_argument("--block", help="with --expect-fail: the block the fault record names")
    ap.add_argument("--what", default="", help="with --expect-fail: what the fault is")
    a = ap.parse_args(argv)
    try:
        if a.tag and not re.fullmatch(r"[a-z0-9_]+", a.tag):
            raise OvError(f"--tag must be lower-case letters, digits and _, got '{a.tag}'")
        if a.expect_fail and not (a.nominal and a.block and a.tag):
            raise OvError("--expect-fail needs --nominal, --block and --tag")
        tech = common.load_tech()
        cfg = trim_cal.load_config(a.config)
        out = common.ROOT / "build" / cfg["design"] / "trim"
        base = f"cosim_{a.combo}" + (f"_{a.tag}" if a.tag else "")
        result = out / f"{base}.json"
        result.unlink(missing_ok=True)    # a failed run leaves no result a fault could count on
        if not a.so.is_file():
            raise OvError(f"register library {a.so} not found (build it with vlnggen)")
        codes_path = a.codes or out / "codes_short.json"
        if not codes_path.is_file():
            raise OvError(f"calibration result {codes_path} not found (run ovflow.trim.cal first)")
        cal = {r["combo"]: r for r in json.loads(codes_path.read_text())}
        if a.combo not in cal:
            raise OvError(f"combination '{a.combo}' not in {codes_path}")
        case = load_case(a.case) if a.case else None
        trim_cal.prepare_bench(cfg, out / "cosim")
        stages = cfg["stage"]
        names = [s["name"] for s in stages]
        phases = phases_of(stages, cal, a.combo, case)
        lines = [f"co-simulation at {a.combo}" + (f" ({a.tag})" if a.tag else "")
                 + f", register {a.so}: {len(phases) - 1} loads after reset"]
        for j, p in enumerate(phases):
            lines.append(f"  phase {j}: " + ", ".join(f"{n} {p['codes'][n]}" for n in names)
                         + (f", word {p['word']}" if p["word"] else " (reset)") + "  <- "
                         + "; ".join(p["labels"]))
        word_bad = [p for p in phases if p["expect_word"] is not None and p["expect_word"] != p["word"]]
        for p in word_bad:
            lines.append(f"  serial word {p['word']} built for {'; '.join(p['labels'])} is not the "
                         f"table's {p['expect_word']}")
        bench_ok = True
        try:
            tl, tran, dc = run_bench(tech, cfg, cal[a.combo]["libs"], a.so, phases,
                                     out / "sim" / "cosim", base)
            more, checks = check(phases, tl, tran, dc, names, cfg["vcc"])
        except OvError as e:
            if not a.expect_fail:
                raise
            bench_ok, checks, more = False, [], [f"  no verdict: {e}"]
        lines += more
        ok = bench_ok and not word_bad and all(c["ok"] for c in checks)
        # the case's rows: loaded and held through the next shift, codes and currents
        rows_ok = []
        for j, p in enumerate(phases):
            for lab in p["labels"]:
                if lab.startswith("case: "):
                    mine = [c for c in checks if (c["phase"] == j and c["probe"] != "shifting")
                            or (c["phase"] == j + 1 and c["probe"] == "shifting")]
                    good = bench_ok and bool(mine) and all(c["ok"] for c in mine) and p not in word_bad
                    got = {n: next((c["got_code"] for c in mine if c["stage"] == n and c["probe"] != "shifting"), None)
                           for n in names}
                    lines.append(f"  {lab[6:]:<16} q " + " ".join(f"{n} {got[n]}" for n in names)
                                 + " (table " + " ".join(f"{n} {p['codes'][n]}" for n in names)
                                 + f"), currents at DC: {'ok' if good else 'WRONG'}")
                    rows_ok.append(good)
        if case:
            lines.append(f"case rows: {sum(rows_ok)} passed, {len(rows_ok) - sum(rows_ok)} failed")
        npass = sum(c["ok"] for c in checks)
        lines.append(f"co-simulation: {npass} passed, {len(checks) - npass + len(word_bad)} failed")
        lines.append("co-simulation " + ("PASS" if ok else "FAIL") + f" (tolerance {TOL_PCT} %)")
        rc = 0 if ok else 1
        if a.expect_fail:
            nom_ok, nom_why = nominal_standing(a.nominal, phases)
            verdict = common.fault_verdict(nom_ok, None if not bench_ok else not ok, nom_why)
            lines.append(f"planted fault {a.tag} ({a.what}): {verdict}")
            common.write_fault_record(a.block, a.tag, a.what, "cosim", verdict, True,
                                      corner=a.combo)
            rc = 0   # recorded: the run's report and make test's gate judge the verdict
        text = "\n".join(lines)
        print(text)
        common.write_atomic(out / f"{base}.txt", text + "\n")
        if bench_ok:
            common.write_atomic(result, json.dumps(dict(
                combo=a.combo, so=str(a.so), ok=ok, phases=[dict(labels=p["labels"], codes=p["codes"])
                                                           for p in phases],
                checks=checks), indent=1))
        return rc
    except OvError as e:
        common.die(str(e))


def nominal_standing(path: Path, phases: list[dict]):
    """The sound register's standing for the fault's verdict: its result of this run, over the
    same loads."""
    if not path.is_file():
        return None, f"no result of the sound register ({path})"
    nom = json.loads(path.read_text())
    if [p["codes"] for p in nom["phases"]] != [p["codes"] for p in phases]:
        return None, "the sound register was checked over other loads"
    return common.nominal_standing([], [] if nom["ok"] else ["the sound register fails the co-simulation"])


if __name__ == "__main__":
    sys.exit(main())
