#!/usr/bin/env python3
"""The trim register alone against a case table (tests/fixtures/cases/c-10/rows.toml: codes,
serial word first bit first, expected q of each stage), in an event-driven simulator of its own
(Icarus Verilog), not the Verilator model the co-simulation loads: a testbench under
build/dac5/rtlcheck/ resets the register, then shifts each row's word in and loads it, one row
after the other, and prints q's fields after reset, after each word is shifted in (still the
codes loaded before: double buffer) and after each load (the table's q). Prints a line per row
and 'N passed, N failed'; exit 1 on any disagreement.

  python -m ovflow.trim.rtlcheck --rtl rtl/trim_reg.v --case tests/fixtures/cases/c-10/rows.toml
                [--fault-rtl build/.../trim_reg.v --tag swap --what TEXT]

--fault-rtl: a planted fault, a faulted copy of the register checked the same way after the
sound one; it must disagree with the table, and counts as caught only when the sound register
agrees in the same run. The verdict goes to build/faults/trim_reg-<tag>-rtl.json (judged by the
run's report and make test's gate); exit 0 when the sound register passes.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
from pathlib import Path

from ovflow import common
from ovflow.common import OvError
from ovflow.trim import cal as trim_cal
from ovflow.trim import cosim

T_HALF = 5   # ns, half a clock cycle


def testbench(rows: list[dict], nbits: int) -> str:
    """The testbench: data change while clk is low, one rising edge per bit, then one with load
    high. Prints 'ROW <row> <probe> <q of stage 0> <q of stage 1> ...'."""
    nst = len(rows[0]["q"])
    w = nst * nbits
    fields = ", ".join(f"q[{nbits * k + nbits - 1}:{nbits * k}]" for k in range(nst))
    fmt = " ".join(["%0d"] * nst)

    def show(j, probe):
        return f'        $display("ROW {j} {probe} {fmt}", {fields});'

    def edge():
        return f"        #{T_HALF} clk = 1; #{T_HALF} clk = 0;"

    body = ["        clk = 0; rst = 1; sdi = 0; shift = 0; load = 0;",
            f"        #{2 * T_HALF} rst = 0;", f"        #{2 * T_HALF};", show(0, "reset")]
    for j, r in enumerate(rows[1:], start=1):
        body.append("        shift = 1;")
        for b in r["word"]:
            body += [f"        sdi = 1'b{b};", edge()]
        body += ["        shift = 0; sdi = 0;", show(j, "shifting"), "        load = 1;", edge(),
                 "        load = 0;", "        #1;", show(j, "loaded")]
    return "\n".join([
        "`timescale 1ns/1ps",
        "module tb;",
        "    reg clk, rst, sdi, shift, load;",
        "    wire sdo;",
        f"    wire [{w - 1}:0] q;",
        f"    trim_reg #(.NSTAGE({nst}), .NBITS({nbits})) dut (.clk(clk), .rst(rst), .sdi(sdi),",
        "        .shift(shift), .load(load), .sdo(sdo), .q(q));",
        "    initial begin",
        *body,
        "        $finish;",
        "    end",
        "endmodule", ""])


ROW = re.compile(r"^ROW (\d+) (\w+)((?: \d+)+)\s*$")


def simulate(rtl: Path, rows: list[dict], work: Path) -> dict:
    """Compile and run the testbench with the register; {(row, probe): [q of each stage]}."""
    work = common.fresh_run_dir(work)
    tb = work / "tb.v"
    tb.write_text(testbench(rows, trim_cal.NBITS))
    sim = work / "tb.vvp"
    for cmd in (["iverilog", "-g2005", "-Wall", "-Wno-timescale", "-o", str(sim), str(tb), str(rtl.resolve())],
                ["vvp", "-n", str(sim)]):
        try:
            r = subprocess.run(cmd, capture_output=True, text=True, cwd=work)
        except FileNotFoundError:
            raise OvError(f"{cmd[0]} not found on PATH (Icarus Verilog: the chip machine's image provides it)")
        (work / f"{cmd[0]}.log").write_text(r.stdout + r.stderr)
        if r.returncode != 0:
            raise OvError(f"{cmd[0]} failed on {rtl} (see {work / (cmd[0] + '.log')}):\n"
                          + "\n".join((r.stdout + r.stderr).splitlines()[-10:]))
    out = {}
    for line in r.stdout.splitlines():
        m = ROW.match(line.strip())
        if m:
            out[(int(m.group(1)), m.group(2))] = [int(x) for x in m.group(3).split()]
    if not out:
        raise OvError(f"no ROW lines from the testbench ({work / 'vvp.log'})")
    return out


def judge(rows: list[dict], got: dict, who: str) -> tuple[bool, list[str]]:
    """Each row against the table: the reset row's q after reset; every other row's q after its
    load, and the q before it still there while its word is shifted in."""
    lines, npass = [], 0
    for j, r in enumerate(rows):
        want = [(("reset" if j == 0 else "loaded"), r["q"])]
        if j:
            want.append(("shifting", rows[j - 1]["q"]))
        bad = [f"{p} q {got.get((j, p))} (want {q})" for p, q in want if got.get((j, p)) != q]
        ok = not bad
        npass += ok
        shown = got.get((j, "reset" if j == 0 else "loaded"))
        lines.append(f"  {who}: {r['name']:<16} word {r['word'] or '-':<10} q {shown} "
                     f"(table {r['q']}) {'ok' if ok else 'WRONG: ' + '; '.join(bad)}")
    lines.append(f"  {who}: {npass} passed, {len(rows) - npass} failed")
    return npass == len(rows), lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rtl", type=Path, required=True, help="the register's Verilog (rtl/trim_reg.v)")
    ap.add_argument("--case", type=Path, required=True, help="case table (codes, serial words, expected q)")
    ap.add_argument("--fault-rtl", type=Path, help="a faulted copy of the register: must disagree")
    ap.add_argument("--tag", default="", help="with --fault-rtl: the fault's name")
    ap.add_argument("--what", default="", help="with --fault-rtl: what the fault is")
    a = ap.parse_args(argv)
    try:
        if a.fault_rtl and not re.fullmatch(r"[a-z0-9_]+", a.tag):
            raise OvError("--fault-rtl needs --tag of lower-case letters, digits and _")
        for p in (a.rtl, a.fault_rtl):
            if p is not None and not p.is_file():
                raise OvError(f"{p} not found")
        rows = cosim.load_case(a.case)
        work = common.ROOT / "build" / "dac5" / "rtlcheck"
        print(f"register alone (Icarus Verilog) against {a.case}:")
        ok, lines = judge(rows, simulate(a.rtl, rows, work / "sound"), str(a.rtl))
        print("\n".join(lines))
        rc = 0 if ok else 1
        if a.fault_rtl:
            try:
                f_ok, lines = judge(rows, simulate(a.fault_rtl, rows, work / a.tag), str(a.fault_rtl))
                fails = not f_ok
            except OvError as e:
                fails, lines = None, [f"  no verdict: {e}"]
            print("\n".join(lines))
            verdict = common.fault_verdict(ok, fails, "" if ok else "the sound register disagrees with the table")
            print(f"planted fault {a.tag} ({a.what}): {verdict}")
            common.write_fault_record("trim_reg", a.tag, a.what, "rtl", verdict, True)
            # the sound register must agree with the table; the fault's verdict is recorded and
            # judged by the run's report and make test's gate
            rc = 0 if ok else 1
        return rc
    except OvError as e:
        common.die(str(e))


if __name__ == "__main__":
    sys.exit(main())
