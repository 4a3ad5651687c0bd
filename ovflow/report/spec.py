#!/usr/bin/env python3
"""Spec checker: reads the figures ngspice measured in this run (build/**/figures/*.json,
written by the benches through ovflow.common.write_figures) and prints, per design, every row of
spec/spec.toml: the specification's figure, limit in force, measured value per corner, worst corner, margin,
pass/fail. Exit 1 when any measured figure misses its limit.

--report prints the same table but exits 0 on misses: the main job and CI report a missed row
(it stays FAIL in the table and the reports) rather than stop; `make check` is the strict form.
--expect-fail ROW turns it around for planted faults: exit 0 only if ROW fails, and only
against --nominal, the unfaulted design's figures of this run, passing ROW at every corner the
fault is judged at (a failing or undecided nominal: inconclusive; --record writes the verdict to
build/faults/ for the fault section and exits 0 once written: the run's report judges it).

--open-list FILE (with --blocks spec/blocks.toml) prints the run's report in three sections,
never mixed: the blocks to be signed off (rivals, their stage arrays, dac5), the test vehicles
(any other design with figures), the planted faults (build/faults/*.json); then ONE list of open
figures: every row of every block that misses its limit, is a bench failure, or was not
measured in this run at a corner it must be, with block, row, corner, value, limit and why.
The list is written to FILE (the release gate reads it); exit 1 when it holds a row unless
--report.

--met spec/met.toml (with --open-list): the rows once met. Exit 1, --report or not, when one of
them, or any block's DRC or LVS, misses, failed as a bench or was not measured at a corner the
record names; --met-complete also exits 1 when this run meets a row the record does not hold.
--asserted-faults (with --open-list): exit 1, --report or not, when an asserted planted fault of
this run's records (build/faults/) was not shown caught; the open list holds each such fault
in every run, so the long form ends with its report and lists them instead of stopping.
The record is of the short form: a Monte Carlo figure is held there over the short form's
fixed-seed draws (its open-list entry stays until the specification's draws are run).

--form short|long (default short): the bench form of the figures; spec/blocks.toml's named
corner sets (the trim bench's model sets, the DAC master lengths) are resolved for it, so every
corner a bench of that form runs must be shown. A row that names the benches that measure it
(spec/spec.toml measured_by: the core area, a layout) takes its figure from no other bench.
"""
from __future__ import annotations

import argparse
import functools
import json
import math
import sys
import tomllib
from pathlib import Path

from ovflow import common


def load_rows(spec_path: Path) -> list[dict]:
    with open(spec_path, "rb") as f:
        rows = tomllib.load(f)["row"]
    for r in rows:
        if r["kind"] not in ("min", "max", "absmax"):
            raise SystemExit(f"error: spec row {r['id']}: unknown kind {r['kind']}")
        if not isinstance(r.get("strict", False), bool):
            raise SystemExit(f"error: spec row {r['id']}: strict must be true or false")
        if not (isinstance(r.get("terms", []), list) and all(isinstance(t, str) for t in r.get("terms", []))):
            raise SystemExit(f"error: spec row {r['id']}: terms must be a list of figure names")
    return rows


def row_figures(row: dict) -> list[str]:
    """The figures one row judges: its own and the terms the row adds (e.g. the common-mode K
    of a differential block beside its differential K); the row's value is the worst of them."""
    return [row["figure"]] + list(row.get("terms", []))


def measures(row: dict, corner: dict, figure: str) -> bool:
    """Whether the figure at this corner (of load_figures' result) measures the row: a row that
    names the benches that measure it (spec/spec.toml measured_by, e.g. the core area: the
    layout's bounding box) takes the figure from no other bench (the sizing's area estimate is
    not a measurement: ce2's layout came out 2.47 x it)."""
    allowed = row.get("measured_by")
    return figure in corner and (not allowed or corner.get(BENCHES, {}).get(figure) in allowed)


def unmeasured_note(row: dict, corner: dict) -> str:
    """Why a row has no figure at a corner that does hold one of its figures: from a bench
    that does not measure it (measures). '' when there is none."""
    f = next((f for f in row_figures(row) if f in corner and not measures(row, corner, f)), None)
    if f is None:
        return ""
    return (f" (only an estimate: {fmt(corner[f][0])} {row.get('unit', '')} from bench "
            f"'{corner.get(BENCHES, {}).get(f, '?')}'; the row is measured by "
            f"{', '.join(row['measured_by'])})")


def row_value(row: dict, corner: dict) -> tuple[str, tuple] | None:
    """(figure, (value, source[, reason])) of a row at one corner of load_figures' result: of
    the row's figures measured there (measures), the one with the least margin (the row's own
    on a tie); a term its bench flagged invalid makes the row's figure there invalid. None:
    not measured."""
    have = [(f, corner[f]) for f in row_figures(row) if measures(row, corner, f)]
    if not have:
        return None
    f, v = min(have, key=lambda x: margin(row, x[1][0]))
    bad = [(g, w[2]) for g, w in have if len(w) > 2]
    if bad and len(v) < 3:
        v = v + (f"{bad[0][0]}: {bad[0][1]}",)
    return f, v


def passes(row: dict, value: float) -> bool:
    """Inside the row's limit: min value >= limit, max value <= limit, absmax |value| <= limit;
    a strict row (the specification's K > 1) must lie beyond its limit, not on it. A figure
    that is not finite passes nothing."""
    m = margin(row, value)
    return m > 0 if row.get("strict") else m >= 0


DRAWS = "__draws__"  # key of a corner's Monte Carlo draw count in load_figures' result
BENCHES = "__benches__"  # key of a corner's {figure: the bench that wrote it}
WHY = "__why__"      # key of a corner's {figure: what it measured} (a figures file's "why")


@functools.cache
def mc_draws_required(form: str = "long") -> int:
    """Draws a Monte Carlo row asks in a bench form (tech [mc] runs_<form>): the long form's are
    the specification's (the pin test holds them to its 30), the short form's are what make
    test's record holds a figure over; read once per form."""
    return int(common.load_tech()["mc"][f"runs_{form}"])


def fault_row_open(fr: dict, faults: list[dict]) -> str | None:
    """Why a planted fault of the specification is still open, or None when it is closed: every
    fault record it names (build/faults/<block>-<tag>-<check>.json) exists from this run with
    the verdict 'caught', and no part of it stays open (open_because: a named row the fault
    cannot fail, with the analysis in the text)."""
    have = {record_name(f): f for f in faults}
    why = []
    missing = [r for r in fr.get("records", []) if r not in have]
    if missing:
        why.append(f"not run: {', '.join(missing)}")
    bad = [f"{r} ({have[r]['verdict']})" for r in fr.get("records", [])
           if r in have and have[r]["verdict"] != "caught"]
    if bad:
        why.append(f"not caught: {', '.join(bad)}")
    if fr.get("open_because"):
        why.append(fr["open_because"])
    if not fr.get("records") and not fr.get("open_because"):
        why.append("no fault record named")
    return "; ".join(why) or None


def load_unbuilt(path: Path, faults: list[dict] | None = None) -> list[dict]:
    """What spec/blocks.toml says is not built yet and the specification's planted faults
    still open (fault_row_open, against this run's fault records), as open-list entries:
    dict(block, row, corner, value, limit, unit, why)."""
    with open(path, "rb") as f:
        b = tomllib.load(f)
    out = []
    for nb in b.get("not_built", []):
        for blk in nb["blocks"]:
            for item in nb["items"]:
                out.append(dict(block=blk, row="-", corner=item, value=None, limit="-", unit="",
                                why="not built"))
    named = set()
    for fr in b.get("fault_row", []):
        named |= set(fr.get("records", []))
        why = fault_row_open(fr, faults or [])
        if why:
            out.append(dict(block="faults", row=",".join(fr["rows"]), corner=f"{fr['id']}: {fr['what']}",
                            value=None, limit="-", unit="", why=f"fault not caught: {why}"))
    for f in asserted_not_caught(faults or []):   # the project's own asserted faults
        if record_name(f) not in named:
            out.append(dict(block="faults", row=f["check"] or "-", corner=f"{record_name(f)}: {f['what']}",
                            value=None, limit="-", unit="", why=f"fault not caught: {f['verdict']}"))
    return out


def record_name(f: dict) -> str:
    """A fault record's name, <block>-<tag>[-<check>] (its file under build/faults/)."""
    return f"{f['block']}-{f['tag']}" + (f"-{f['check']}" if f["check"] else "")


def asserted_not_caught(faults: list[dict]) -> list[dict]:
    """The asserted planted faults of this run's records whose verdict is not 'caught' (not
    caught, inconclusive, bench failure)."""
    return [f for f in faults if f.get("asserted") and f["verdict"] != "caught"]


# Named corner sets of spec/blocks.toml: corners a bench derives from its own configuration,
# so that the list a row must show is as definite as a typed one ("at least one corner" let any
# subset pass).
def corner_set(name: str, form: str, rivals) -> list[str]:
    """The corners of a named set: "trim-sets", every model set and the Monte Carlo of the trim
    bench of this form (ovflow/trim/cal.py figure_corners); "dac-lengths", rl<length> of every
    DAC master length the rivals' trim configs use (ovflow/trim/cal.py dac_corners)."""
    from ovflow.trim import cal as trim_cal
    if name == "trim-sets":
        return trim_cal.figure_corners(common.load_tech(), form)
    if name == "dac-lengths":
        return trim_cal.dac_corners(rivals)
    raise SystemExit(f"error: unknown corner set {name!r} (trim-sets, dac-lengths)")


FORMS = ("short", "long")


def load_blocks(path: Path, spec_rows: list[dict], sizing: Path,
                form: str = "short") -> tuple[list[dict], list[dict]]:
    """Blocks to sign off from spec/blocks.toml: [(name, rows, {row id: corners})], and the
    sign-off checks it defines (rows beside the specification's table). A row's corners are a
    list, or the name of a set (corner_set) resolved for the bench form `form`; never empty."""
    if form not in FORMS:
        raise SystemExit(f"error: form {form!r}: short or long")
    with open(path, "rb") as f:
        b = tomllib.load(f)
    checks = b.get("check", [])
    every = {r["id"]: r for r in spec_rows + checks}
    cdef = b.get("corners", {})
    with open(sizing, "rb") as f:
        table = tomllib.load(f)
    rivals = list(table.get("rival", {}))
    out = []
    for blk in b.get("block", []):
        ids = [r["id"] for r in spec_rows] if blk["rows"] == "spec" else list(blk["rows"])
        ids += blk.get("checks", [])   # sign-off checks beside the specification's rows
        unknown = [i for i in ids if i not in every]
        if unknown:
            raise SystemExit(f"error: {path}: block {blk['name']}: unknown row(s) {unknown}")
        names = [blk["name"]]
        if blk.get("expand") == "sizing":  # pa_<rival>_<stage> for every stage of the table
            names = [f"pa_{r}_{st['name']}" for r, rv in table["rival"].items() for st in rv["stage"]]
        corners = {}
        for i in ids:
            c = blk.get("corners", {}).get(i, cdef.get(i, cdef.get("default", [])))
            c = corner_set(c, form, rivals) if isinstance(c, str) else list(c)
            if not c:
                raise SystemExit(f"error: {path}: block {blk['name']}: row {i} has no corners")
            corners[i] = c
        for n in names:
            out.append(dict(name=n, rows=[every[i] for i in ids], corners=dict(corners)))
    return out, checks


def open_figures(blocks: list[dict], figs: dict, named_only: bool = False,
                 draws: int | None = None) -> list[dict]:
    """Every row of every block that misses, failed as a bench, or was not measured where it
    must be: dict(block, row, corner, value, limit, why). A row is judged at every corner it
    was measured at; with named_only, only at the corners its block names. A Monte Carlo
    figure counts over `draws` draws or more (None: the specification's, mc_draws_required)."""
    res = []
    for blk in blocks:
        corners = figs.get(blk["name"], {})
        for row in blk["rows"]:
            need = blk["corners"][row["id"]]
            at = {c: row_value(row, corners[c]) for c in corners if not named_only or c in need}
            got = {c: fv[1] for c, fv in at.items() if fv}
            lim = limit_text(row)

            def add(c, v, why):
                res.append(dict(block=blk["name"], row=row["id"], corner=c, value=v, limit=lim,
                                unit=row.get("unit", ""), why=why))
            for c in need:
                if c not in got:
                    add(c, None, "not measured in this run" + unmeasured_note(row, corners.get(c, {})))
            for c, (v, *rest) in sorted(got.items()):
                n = corners[c].get(DRAWS)
                need_n = (mc_draws_required() if draws is None else draws) if n is not None else 0
                if n is not None and n < need_n:
                    add(c, v, f"measured over {n} of the {need_n} Monte Carlo draws")
                elif len(rest) > 1:
                    add(c, v, f"bench failure: {rest[1]}")
                elif not math.isfinite(v):
                    add(c, v, "not a finite figure")
                elif not passes(row, v):
                    why = corners[c].get(WHY, {}).get(at[c][0])
                    add(c, v, (f"misses by {fmt(-margin(row, v))}" if margin(row, v) < 0
                               else f"on its limit, which it must pass strictly ({limit_text(row)})")
                        + (f": {why}" if why else ""))
    return res


def load_met(path: Path, blocks: list[dict]) -> list[dict]:
    """The rows once met (spec/met.toml: [<block>] <row> = [corners]) as blocks of the open
    list's shape (name, rows, corners). Every block, row and corner must be one that
    spec/blocks.toml asks of that block, and a row names at least one corner."""
    led = common.load_toml(path)
    have = {b["name"]: b for b in blocks}
    out = []
    for name, rows in led.items():
        b = have.get(name)
        if b is None or not isinstance(rows, dict):
            raise common.OvError(f"{path}: [{name}] is not a block of spec/blocks.toml")
        byid = {r["id"]: r for r in b["rows"]}
        sel, corners = [], {}
        for rid, cs in rows.items():
            if rid not in byid:
                raise common.OvError(f"{path}: [{name}] {rid} is not a row of that block")
            need = b["corners"][rid]
            if not isinstance(cs, list) or not cs or not set(cs) <= set(need):
                raise common.OvError(f"{path}: [{name}] {rid} = {cs!r}: name one or more of the block's "
                                     f"corners for it, {need!r}")
            sel.append(byid[rid])
            corners[rid] = list(cs)
        out.append(dict(name=name, rows=sel, corners=corners))
    return out


SIGNOFF_CHECKS = ("drc", "lvs")


def met_gate(blocks: list[dict], met: list[dict], figs: dict,
             draws: int | None = None) -> tuple[list[dict], list[dict]]:
    """(misses, unrecorded). misses: every row once met (met, from load_met) and every block's
    DRC and LVS, at each corner named, that this run misses, failed as a bench or did not
    measure (the open list's entries of those rows alone). unrecorded: rows this run meets that
    the record does not hold yet (block, row, corner), so that a later miss of them would pass.
    draws: the Monte Carlo draws a figure counts over here (the record's form, e.g. the short
    form's fixed-seed Monte Carlo: its figures are held against the limit like any other)."""
    gate = {b["name"]: dict(name=b["name"], rows=[], corners={}) for b in blocks}
    for b in blocks:   # a block's DRC and LVS: always, at the block's own corners
        for r in b["rows"]:
            if r["id"] in SIGNOFF_CHECKS:
                gate[b["name"]]["rows"].append(r)
                gate[b["name"]]["corners"][r["id"]] = b["corners"][r["id"]]
    for m in met:
        g = gate[m["name"]]
        for r in m["rows"]:
            if r["id"] not in g["corners"]:
                g["rows"].append(r)
            g["corners"][r["id"]] = m["corners"][r["id"]]
    gated = [g for g in gate.values() if g["rows"]]
    misses = open_figures(gated, figs, named_only=True, draws=draws)
    # met in this run: measured, and no open entry for that row and corner
    open_all = {(o["block"], o["row"], o["corner"]) for o in open_figures(blocks, figs, draws=draws)}
    unrecorded = []
    for b in blocks:
        corners = figs.get(b["name"], {})
        for r in b["rows"]:
            rec = gate[b["name"]]["corners"].get(r["id"]) or []
            got = [c for c in corners if row_value(r, corners[c])]
            for c in sorted(set(got) & set(b["corners"][r["id"]])):
                if (b["name"], r["id"], c) not in open_all and c not in rec:
                    unrecorded.append(dict(block=b["name"], row=r["id"], corner=c))
    return misses, unrecorded


def print_met(misses: list[dict], unrecorded: list[dict], met_path: Path, out=sys.stdout) -> None:
    print(f"\n######## Rows once met ({met_path}) and every block's DRC and LVS ########", file=out)
    if misses:
        print(f"MET ROWS MISSED: {len(misses)} row(s) once met, or a block's DRC or LVS, "
              "missed, failed or not measured in this run", file=out)
        for o in misses:
            v = "-" if o["value"] is None else f"{fmt(o['value'])} {o['unit']}".strip()
            print(f"  {o['block']:<20} {o['row']:<8} {o['corner']:<10} {v:>10} {o['limit']:>9}  {o['why']}",
                  file=out)
    else:
        print("every row once met, and every block's DRC and LVS, passes in this run", file=out)
    if unrecorded:
        print(f"MET IN THIS RUN, NOT RECORDED in {met_path} ({len(unrecorded)}): record them so that "
              "a later miss fails", file=out)
        for u in unrecorded:
            print(f"  {u['block']:<20} {u['row']:<8} {u['corner']}", file=out)


def load_faults(build: Path) -> list[dict]:
    return [json.loads(p.read_text()) for p in sorted((build / "faults").glob("*.json"))]


def print_open(blocks, rows_all, figs, faults, out_path: Path, out=sys.stdout,
               unbuilt: list[dict] | None = None) -> list[dict]:
    """The three sections and the one open list (also written to out_path); rows_all: the
    spec rows and the sign-off checks, for the test vehicles' tables; unbuilt: what is not
    built yet and the open planted faults (load_unbuilt), listed after the measured rows."""
    names = [b["name"] for b in blocks]
    print("\n######## Blocks to be signed off ########", file=out)
    for b in blocks:
        if b["name"] in figs:
            print_table(evaluate(b["rows"], {b["name"]: figs[b["name"]]}), out)
        else:
            print(f"\n== {b['name']} ==\n(no figures in this run)", file=out)
    vehicles = {d: figs[d] for d in figs if d not in names}
    print("\n######## Test vehicles and tool figures (not signed off) ########", file=out)
    if vehicles:
        print_table(evaluate(rows_all, vehicles), out)
    else:
        print("(none in this run)", file=out)
    print("\n######## Planted faults ########", file=out)
    if not faults:
        print("(none in this run)", file=out)
    for f in faults:
        nv = "" if f["nominal"] is None else f" nominal {fmt(f['nominal'])},"
        fv = "" if f["value"] is None else f" with fault {fmt(f['value'])},"
        print(f"{f['block']:<22} {f['tag']:<14} {f['check'] or '-':<8} {f['corner'] or '-':<6}"
              f"{nv}{fv} {f['verdict']}{'' if f['asserted'] else ' (reported, not asserted)'}"
              f"  -- {f['what']}", file=out)
    lst = open_figures(blocks, figs) + list(unbuilt or [])
    lines = [f"{'block':<20} {'row':<8} {'corner':<30} {'value':>10} {'limit':>9}  why"]
    for o in lst:
        v = "-" if o["value"] is None else f"{fmt(o['value'])} {o['unit']}".strip()
        lines.append(f"{o['block']:<20} {o['row']:<8} {o['corner']:<30} {v:>10} {o['limit']:>9}  {o['why']}")
    kinds = {}
    for o in lst:
        k = ("not built" if o["why"] == "not built" else "fault not caught" if o["why"].startswith("fault")
             else "bench failure" if o["why"].startswith("bench failure") else
             "not measured" if o["why"].startswith("not measured") else "miss")
        kinds[k] = kinds.get(k, 0) + 1
    head = (f"OPEN FIGURES: {len(lst)} row(s) of the blocks to be signed off miss, failed, were not "
            f"measured or are not built" + (" (" + ", ".join(f"{k} {n}" for k, n in kinds.items()) + ")"
                                            if kinds else ""))
    text = "\n".join([head] + (lines if lst else ["(none: every row of every block passes)"])) + "\n"
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    print("\n######## " + head + " ########", file=out)
    print("\n".join(lines if lst else ["(none: every row of every block passes)"]), file=out)
    return lst


def load_figures(paths: list[Path]) -> dict:
    """{design: {corner: {figure: (value, source)}}}. A figure the bench flagged invalid
    (its "invalid" map: figure -> reason, e.g. a large-signal point that failed its time-step
    check) is kept as (value, source, reason): it is shown but never passes a row. A file's
    "why" (figure -> what it measured) is kept under the corner's WHY key for the open list."""
    out: dict = {}
    files = []
    for p in paths:
        files += [p] if p.is_file() else sorted(p.glob("**/figures/*.json"))
    for fp in files:
        d = json.loads(fp.read_text())
        slot = out.setdefault(d["design"], {}).setdefault(d["corner"], {})
        if "draws" in d:  # Monte Carlo draws behind this corner's figures (not a figure)
            slot[DRAWS] = min(d["draws"], slot.get(DRAWS, d["draws"]))
        bad = d.get("invalid", {})
        for k, v in d["figures"].items():
            slot[k] = (float(v), str(fp)) + ((bad[k],) if k in bad else ())
            slot.setdefault(BENCHES, {})[k] = str(d.get("bench", ""))
        for k, v in d.get("why", {}).items():
            slot.setdefault(WHY, {})[k] = str(v)
    return out


def margin(row: dict, value: float) -> float:
    """Positive = inside the limit, in the row's unit. A figure that is not a finite number
    (NaN, an infinity, a missing value) is outside every limit: -inf."""
    if value is None or not math.isfinite(value):
        return -math.inf
    lim = row["limit"]
    if row["kind"] == "min":
        return value - lim
    if row["kind"] == "max":
        return lim - value
    return lim - abs(value)


def evaluate(rows: list[dict], figs: dict) -> list[dict]:
    results = []
    for design in sorted(figs):
        corners = figs[design]
        for row in rows:
            at = {c: fv for c in corners if (fv := row_value(row, corners[c]))}
            vals = {c: fv[1][0] for c, fv in at.items()}
            invalid = {c: fv[1][2] for c, fv in at.items() if len(fv[1]) > 2}
            if not vals:
                results.append(dict(design=design, row=row, vals={}, worst=None, margin=None,
                                    ok=None, invalid={}, term={}))
                continue
            worst_c = min(vals, key=lambda c: margin(row, vals[c]))
            m = margin(row, vals[worst_c])
            results.append(dict(design=design, row=row, vals=vals, worst=worst_c, margin=m,
                                ok=passes(row, vals[worst_c]) and not invalid, invalid=invalid,
                                term={c: fv[0] for c, fv in at.items()}))
    return results


def nominal_passes(row: dict, figs: dict, corners: list[str]) -> tuple[bool | None, str]:
    """Whether the unfaulted design's figures (load_figures, one design) pass `row` at every
    corner named: (True, ''), (False, why) on a miss, (None, why) where a figure is missing,
    flagged invalid or not finite, or the figures hold other than one design."""
    if len(figs) != 1:
        return None, f"the nominal figures hold {len(figs)} designs, not one"
    design, corners_have = next(iter(figs.items()))
    undecided, bad = [], []
    for c in corners:
        got = row_value(row, corners_have.get(c, {}))
        got = got and got[1]
        if got is None:
            undecided.append(f"{design} {row['id']} not measured at {c}")
        elif len(got) > 2 or not math.isfinite(got[0]):
            undecided.append(f"{design} {row['id']} at {c}: " + (got[2] if len(got) > 2 else "not finite"))
        elif not passes(row, got[0]):
            bad.append(f"{design} {row['id']} {fmt(got[0])} at {c}")
    return common.nominal_standing(undecided, bad)


def limit_text(row: dict) -> str:
    """'>=15', '<=0.5', '|x|<=5', '>1' (strict): the row's kind and limit, as the tables print
    them."""
    op = {"min": ">=", "max": "<=", "absmax": "|x|<="}[row["kind"]]
    return (op.replace("=", "") if row.get("strict") else op) + fmt(row["limit"])


def fmt(x) -> str:
    if x is None:
        return "-"
    if not math.isfinite(x):
        return str(x)
    return f"{x:.3g}" if abs(x) < 1e4 else f"{x:.4g}"


def print_table(results: list[dict], out=sys.stdout) -> None:
    """Measured rows per design; each design ends with the rows it did not measure."""
    for design in dict.fromkeys(r["design"] for r in results):
        print(f"\n== {design} ==", file=out)
        print(f"{'row':<40} {'spec':>8} {'limit':>8} {'measured (worst corner)':>26} "
              f"{'margin':>8}  result", file=out)
        mine = [r for r in results if r["design"] == design]
        for r in mine:
            if r["ok"] is None:
                continue
            row = r["row"]
            # sign-off checks (spec/blocks.toml) are not rows of the specification: no specification figure
            specified = "(added)" if row.get("added") else fmt(row.get("specified"))
            lim = limit_text(row)
            term = r["term"].get(r["worst"], row["figure"])
            meas = (f"{fmt(r['vals'][r['worst']])} {row['unit']} ({r['worst']}"
                    + ("" if term == row["figure"] else f", {term}") + ")")
            label = row["text"] + (" [revised]" if "specified" in row and row["limit"] != row["specified"] else "")
            verdict = "PASS" if r["ok"] else "FAIL"
            if r["invalid"]:
                verdict += " (bench failure: " + "; ".join(
                    f"{c}: {why}" for c, why in sorted(r["invalid"].items())) + ")"
            print(f"{label[:40]:<40} {specified:>8} {lim:>8} {meas:>26} {fmt(r['margin']):>8}  "
                  f"{verdict}", file=out)
        missing = [r["row"]["id"] for r in mine if r["ok"] is None]
        if missing:
            print(f"(not measured for {design}: {', '.join(missing)})", file=out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec", type=Path, default=Path("spec/spec.toml"))
    ap.add_argument("--figures", type=Path, nargs="+", default=[Path("build")],
                    help="figures files or folders searched for **/figures/*.json")
    ap.add_argument("--design", action="append", help="only these designs")
    ap.add_argument("--expect-fail", metavar="ROW", help="exit 0 only if this row fails")
    ap.add_argument("--expect-fail-at", metavar="CORNERS", type=lambda s: [c for c in s.split(",") if c],
                    help="with --expect-fail: the row must fail at each of these corners (comma list); "
                         "an empty list means the fault cannot show at any corner: not caught")
    ap.add_argument("--report", action="store_true",
                    help="print the table and exit 0 even when rows miss (misses stay marked FAIL)")
    ap.add_argument("--record", type=Path, metavar="BUILD",
                    help="with --expect-fail: write the verdict to BUILD/faults/ (--block, --tag, --what)")
    ap.add_argument("--block", help="with --record: the block the fault was planted in")
    ap.add_argument("--tag", help="with --record: the fault's name")
    ap.add_argument("--what", default="", help="with --record: one line on the fault")
    ap.add_argument("--blocks", type=Path, default=Path("spec/blocks.toml"))
    ap.add_argument("--sizing", type=Path, default=Path("sizing/sizing.toml"))
    ap.add_argument("--open-list", type=Path, metavar="FILE",
                    help="sections (blocks, test vehicles, faults) and the one open list, written to FILE")
    ap.add_argument("--met", type=Path, metavar="FILE",
                    help="with --open-list: the rows once met (spec/met.toml); exit 1 when one of them, "
                         "or any block's DRC or LVS, misses, failed or was not measured, even with --report")
    ap.add_argument("--met-complete", action="store_true",
                    help="with --met: exit 1 too when this run meets a row the record does not hold")
    ap.add_argument("--asserted-faults", action="store_true",
                    help="with --open-list: exit 1, even with --report, when an asserted planted fault "
                         "of this run's records was not shown caught")
    ap.add_argument("--only-blocks", type=lambda s: [x for x in s.split(",") if x], metavar="NAMES",
                    help="with --met: judge only these blocks (a figure set of some blocks only)")
    ap.add_argument("--only-rows", type=lambda s: [x for x in s.split(",") if x], metavar="IDS",
                    help="with --met: judge only these rows (a figure set of some benches only)")
    ap.add_argument("--form", choices=FORMS, default="short",
                    help="the bench form the figures come from (make test: short, make: long): the "
                         "corners a named corner set stands for (spec/blocks.toml), and with --met the "
                         "Monte Carlo draws a figure counts over (tech [mc] runs_<form>)")
    ap.add_argument("--nominal", type=Path, nargs="+", metavar="FIGURES",
                    help="with --expect-fail: the unfaulted design's figures of this run; the fault counts "
                         "as caught only where the row passes there at every corner it is judged at")
    a = ap.parse_args(argv)
    if not a.spec.is_file():
        print(f"error: spec file {a.spec} not found", file=sys.stderr)
        return 2
    rows = load_rows(a.spec)
    figs = load_figures(a.figures)
    if a.design:
        missing = [d for d in a.design if d not in figs]
        if missing:
            print(f"error: no figures for design(s) {', '.join(missing)}", file=sys.stderr)
            return 2
        figs = {d: figs[d] for d in a.design}
    if not figs:
        print("error: no figures found (run the benches first)", file=sys.stderr)
        return 2
    if a.open_list:
        for p in (a.blocks, a.sizing):
            if not p.is_file():
                print(f"error: {p} not found", file=sys.stderr)
                return 2
        blocks, checks = load_blocks(a.blocks, rows, a.sizing, a.form)
        faults = load_faults(a.figures[0])
        lst = print_open(blocks, rows + checks, figs, faults, a.open_list,
                         unbuilt=load_unbuilt(a.blocks, faults))
        rc = 1 if lst and not a.report else 0
        if a.asserted_faults:
            bad = asserted_not_caught(faults)
            print(f"\n######## Asserted planted faults ########\n" + (
                f"NOT SHOWN CAUGHT: {len(bad)} asserted fault(s)\n" + "\n".join(
                    f"  {record_name(f)}: {f['verdict']}" for f in bad) if bad else
                f"every asserted planted fault of this run ({sum(1 for f in faults if f.get('asserted'))}) "
                "is caught"))
            if bad:
                rc = 1
        if a.met:
            try:
                met = load_met(a.met, blocks)
            except common.OvError as e:
                print(f"error: {e}", file=sys.stderr)
                return 2
            for opt, have in (("--only-blocks", {b["name"] for b in blocks}),
                              ("--only-rows", {r["id"] for b in blocks for r in b["rows"]})):
                want = getattr(a, opt[2:].replace("-", "_"))
                if want and set(want) - have:
                    print(f"error: {opt}: unknown {', '.join(sorted(set(want) - have))}", file=sys.stderr)
                    return 2
            if a.only_blocks:
                blocks = [b for b in blocks if b["name"] in a.only_blocks]
                met = [m for m in met if m["name"] in a.only_blocks]
            if a.only_rows:
                blocks = [dict(b, rows=[r for r in b["rows"] if r["id"] in a.only_rows]) for b in blocks]
                met = [dict(m, rows=[r for r in m["rows"] if r["id"] in a.only_rows]) for m in met]
            misses, unrecorded = met_gate(blocks, met, figs, draws=mc_draws_required(a.form))
            print_met(misses, unrecorded, a.met)
            if misses or (a.met_complete and unrecorded):
                rc = 1
        return rc
    results = evaluate(rows, figs)
    print_table(results)
    failed = [r for r in results if r["ok"] is False]
    if a.expect_fail:
        if a.expect_fail not in {r["id"] for r in rows}:
            print(f"error: unknown row '{a.expect_fail}'", file=sys.stderr)
            return 2
        if not a.nominal:
            print("error: --expect-fail needs --nominal: a planted fault counts only against the "
                  "unfaulted design's passing figures of this run", file=sys.stderr)
            return 2
        if a.record and not (a.block and a.tag):
            print("error: --record needs --block and --tag", file=sys.stderr)
            return 2
        row = next(r for r in rows if r["id"] == a.expect_fail)
        mine = [r for r in results if r["row"]["id"] == a.expect_fail and r["vals"]]
        # the corners the fault is judged at: those named, else every corner it was measured at
        at_corners = (a.expect_fail_at if a.expect_fail_at is not None
                      else sorted({c for r in mine for c in r["vals"]}))
        # caught only by a real miss: a finite figure outside the limit, not a figure the bench
        # flagged invalid, and not a non-finite one (a broken bench proves nothing)
        at = {c: any(c in r["vals"] and c not in r["invalid"] and math.isfinite(r["vals"][c])
                     and not passes(r["row"], r["vals"][c]) for r in mine)
              for c in at_corners}
        for c, hit in at.items():
            print(f"planted fault at {c}: row '{a.expect_fail}' {'fails' if hit else 'does NOT fail'}")
        nom_ok, nom_why = nominal_passes(row, load_figures(a.nominal), at_corners)
        # an empty corner list means the fault cannot show at any corner: not caught
        verdict = common.fault_verdict(nom_ok, bool(at) and all(at.values()), nom_why)
        print(f"\nplanted fault: row '{a.expect_fail}': {verdict}")
        if a.record:
            worst = next((r for r in results if r["row"]["id"] == a.expect_fail and r["vals"]), None)
            common.write_fault_record(a.block, a.tag, a.what, a.expect_fail, verdict, True,
                                      value=worst["vals"][worst["worst"]] if worst else None,
                                      corner=worst["worst"] if worst else "", build=a.record)
        # recorded: the run's report lists it open unless caught, and make test's gate
        # (--asserted-faults) fails on it after the report; unrecorded: the exit says it
        return 0 if verdict == "caught" or a.record else 1
    print(f"\n{len(failed)} row(s) fail" if failed else "\nall measured rows pass")
    return 1 if failed and not a.report else 0


if __name__ == "__main__":
    sys.exit(main())
