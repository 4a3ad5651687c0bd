#!/usr/bin/env python3
"""Damaged copies of an LVS netlist (CDL) for planted faults: LVS alone must report each.

  python -m ovflow.signoff.plant_cdl size --cdl X.cdl --out Y.cdl (--element NAME | --kind MODEL)
         --param l|w|Nx [--steps 1] [--cell CELL]
    moves one device's w or l by --steps manufacturing-grid steps (grid_nm of the technology
    file), or its HBT finger count Nx by --steps; the value keeps its own notation (0.625e-6
    -> 0.630e-6, 15.5u -> 15.505u). The device: the element NAME of CELL, or the first element
    of model MODEL in CELL (rppd, cap_cmim, npn13G2 ...); CELL defaults to the top cell (the
    subcircuit no other one instantiates).
  python -m ovflow.signoff.plant_cdl swap --cdl X.cdl --out Y.cdl --ports P1 P2 [--subckt NAME]
    swaps two ports in the .SUBCKT line of a subcircuit the top cell instantiates by position
    (NAME, or else the one with the most elements among those holding both ports). The top
    cell's own line is refused: the kit's LVS matches top-level pins by name, so a swap there
    changes nothing it compares.

Each edit is checked on the written text before it is kept (exactly one netlist line changed,
and in it exactly the value or the two ports named); the copy is written atomically and is never
the input itself. Prints one line saying what was planted; a bad input is a one-line error
(exit 2) and writes nothing.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from ovflow import common
from ovflow.common import OvError

# SPICE scale suffixes (case-insensitive; "meg" before "m")
SCALE = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+))(?:[eE]([+-]?\d+)|(meg|[tgkmunpf]))?$", re.I)
GEOMETRY = ("w", "l")   # moved by grid steps
COUNT = ("nx",)         # moved by whole fingers


@dataclass
class Tok:
    line: int    # physical line index
    start: int   # column span in that line
    end: int
    text: str


@dataclass
class Card:
    """One logical line (a card and its '+' continuations) as positioned tokens."""
    first: int
    toks: list[Tok]

    def words(self) -> list[str]:
        return [t.text for t in self.toks]


@dataclass
class Subckt:
    name: str
    header: Card
    ports: list[Tok]
    elements: list[Card] = field(default_factory=list)


def cards(lines: list[str]) -> list[Card]:
    """Logical lines of a netlist; comment lines and '$' comments dropped ('$[model]' and
    '$PINS' are CDL syntax, kept)."""
    out: list[Card] = []
    for i, line in enumerate(lines):
        s = line.lstrip()
        if not s or s.startswith("*"):
            continue
        toks = []
        for m in re.finditer(r"\S+", line):
            t = m.group(0)
            if t.startswith("$") and not (t.startswith("$[") or t.upper() == "$PINS"):
                break
            toks.append(Tok(i, m.start(), m.end(), t))
        if s.startswith("+"):
            if not out:
                raise OvError(f"line {i + 1}: a continuation line before any card")
            if toks and toks[0].text == "+":
                toks = toks[1:]
            elif toks:   # "+a b": the '+' glued to the first word
                t = toks[0]
                toks[0] = Tok(i, t.start + 1, t.end, t.text[1:])
            out[-1].toks.extend(toks)
        elif toks:
            out.append(Card(i, toks))
    return out


def is_param(t: str) -> bool:
    return "=" in t


def model_of(card: Card) -> str | None:
    """The model (or, for an X line, the subcircuit) of an element card: its last word that is
    not a parameter, a '/' or the '$PINS' tail; '$[model]' unwrapped. None for a bare value."""
    words = [w for w in card.words()[1:] if not is_param(w)]
    if "$PINS" in (w.upper() for w in words):
        words = words[:[w.upper() for w in words].index("$PINS")]
    words = [w.lstrip("/") for w in words if w != "/"]
    if not words:
        return None
    m = words[-1]
    if m.startswith("$[") and m.endswith("]"):
        m = m[2:-1]
    return None if NUMBER.match(m) else m


def by_position(card: Card) -> bool:
    """An X card that binds its nets by position (not CDL's '$PINS name=net' form)."""
    return card.words()[0][:1].upper() == "X" and "$PINS" not in (w.upper() for w in card.words())


def parse(text: str) -> dict[str, Subckt]:
    """{name: subcircuit} of a netlist, in file order."""
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for c in cards(text.splitlines()):
        head = c.words()[0].upper()
        if head == ".SUBCKT":
            if cur is not None:
                raise OvError(f"line {c.first + 1}: .SUBCKT inside .SUBCKT {cur.name}")
            if len(c.toks) < 2:
                raise OvError(f"line {c.first + 1}: .SUBCKT without a name")
            name = c.toks[1].text
            if name in subs:
                raise OvError(f"line {c.first + 1}: subcircuit {name} defined twice")
            cur = subs[name] = Subckt(name, c, [t for t in c.toks[2:] if not is_param(t.text)])
        elif head == ".ENDS":
            if cur is None:
                raise OvError(f"line {c.first + 1}: .ENDS without .SUBCKT")
            cur = None
        elif cur is not None and not head.startswith("."):
            cur.elements.append(c)
    if cur is not None:
        raise OvError(f"subcircuit {cur.name} has no .ENDS")
    if not subs:
        raise OvError("no .SUBCKT in the netlist")
    return subs


def instances(sub: Subckt, subs: dict[str, Subckt]) -> list[tuple[Card, str]]:
    """(card, subcircuit) of every X card of sub that calls a subcircuit of this netlist."""
    out = []
    for c in sub.elements:
        if c.words()[0][:1].upper() == "X":
            m = model_of(c)
            if m in subs:
                out.append((c, m))
    return out


def top_cell(subs: dict[str, Subckt]) -> str:
    called = {m for s in subs.values() for _, m in instances(s, subs)}
    tops = [n for n in subs if n not in called]
    if len(tops) != 1:
        raise OvError(f"no single top cell (uncalled subcircuits: {', '.join(tops) or 'none'})")
    return tops[0]


def to_decimal(v: str) -> tuple[Decimal, int, str]:
    """(mantissa, power of ten, suffix as written) of a SPICE number."""
    m = NUMBER.match(v)
    if not m:
        raise OvError(f"value '{v}' is not a SPICE number")
    try:
        mant = Decimal(m.group(1))
    except InvalidOperation:
        raise OvError(f"value '{v}' is not a SPICE number")
    if m.group(2) is not None:
        return mant, int(m.group(2)), v[m.end(1):]
    return mant, SCALE[m.group(3).lower()] if m.group(3) else 0, m.group(3) or ""


def metres(v: str) -> Decimal:
    mant, p, _ = to_decimal(v)
    return mant.scaleb(p)


def shifted(v: str, step_m: Decimal) -> str:
    """v moved by step_m metres, written in v's own notation (exponent or suffix kept, as many
    decimals as v has or the step needs)."""
    mant, p, suffix = to_decimal(v)
    d_mant = step_m.scaleb(-p)
    places = max(-mant.as_tuple().exponent, -d_mant.normalize().as_tuple().exponent, 0)
    new = mant + d_mant
    if new <= 0:
        raise OvError(f"value {v} moved by {step_m} m is not positive")
    return f"{new:.{places}f}{suffix}"


def find_param(card: Card, name: str) -> Tok:
    hits = [t for t in card.toks[1:] if is_param(t.text) and t.text.split("=", 1)[0].lower() == name.lower()]
    if len(hits) != 1:
        raise OvError(f"element {card.toks[0].text} has {len(hits)} '{name}=' parameters (one expected)")
    return hits[0]


def replace(lines: list[str], tok: Tok, text: str) -> None:
    l = lines[tok.line]
    lines[tok.line] = l[:tok.start] + text + l[tok.end:]


def joined(lines: list[str], like: str) -> str:
    """lines as text, ending in a newline where the original did."""
    return "\n".join(lines) + ("\n" if like.endswith("\n") else "")


def changed_lines(a: list[str], b: list[str]) -> list[int]:
    if len(a) != len(b):
        raise OvError(f"the edit changed the line count ({len(a)} -> {len(b)})")
    return [i for i, (x, y) in enumerate(zip(a, b)) if x != y]


def plant_size(text: str, param: str, steps: int, grid_nm: int, element: str | None = None,
               kind: str | None = None, cell: str | None = None) -> tuple[str, str]:
    """(damaged text, one line on the edit): one device's w/l moved by `steps` grid steps, or
    its Nx by `steps` fingers."""
    if (element is None) == (kind is None):
        raise OvError("name the device by --element or by --kind (one of them)")
    if steps == 0:
        raise OvError("--steps 0 plants nothing")
    p = param.lower()
    if p not in GEOMETRY + COUNT:
        raise OvError(f"--param {param}: w or l (moved by grid steps) or Nx (by fingers)")
    subs = parse(text)
    cell = cell or top_cell(subs)
    if cell not in subs:
        raise OvError(f"no subcircuit {cell} in the netlist")
    els = subs[cell].elements
    if element is not None:
        hit = [c for c in els if c.toks[0].text == element]
        if not hit:
            raise OvError(f"no element {element} in subcircuit {cell}")
    else:
        hit = [c for c in els if (model_of(c) or "").lower() == kind.lower()]
        if not hit:
            raise OvError(f"no element of model {kind} in subcircuit {cell}")
    card = hit[0]
    name, model = card.toks[0].text, model_of(card)
    tok = find_param(card, param)
    key, old = tok.text.split("=", 1)
    if p in COUNT:
        if not re.fullmatch(r"\d+", old):
            raise OvError(f"{name}: {key}={old} is not a whole number of fingers")
        if int(old) + steps < 1:
            raise OvError(f"{name}: {key}={old} moved by {steps} leaves no finger")
        new, step_m, unit = str(int(old) + steps), None, f"{steps:+d} finger(s)"
    else:
        step_m = Decimal(grid_nm).scaleb(-9) * steps
        if not 0 < metres(old) < Decimal("1e-3"):
            raise OvError(f"{name}: {key}={old} is not a device size in metres")
        new = shifted(old, step_m)
        unit = f"{steps:+d} grid step(s) of {grid_nm} nm"
    lines = text.splitlines()
    out = list(lines)
    replace(out, tok, f"{key}={new}")
    # the edit, read back from the written lines: one line, one value, moved by exactly the step
    diff = changed_lines(lines, out)
    after = next((c for c in parse("\n".join(out))[cell].elements if c.toks[0].text == name), None)
    before_w, after_w = card.words(), after.words() if after else []
    moved = [i for i, (x, y) in enumerate(zip(before_w, after_w)) if x != y]
    ok = (diff == [tok.line] and len(before_w) == len(after_w) and len(moved) == 1
          and after_w[moved[0]].split("=", 1)[0] == key)
    if ok:
        got = after_w[moved[0]].split("=", 1)[1]
        ok = (int(got) - int(old) == steps) if step_m is None else (metres(got) - metres(old) == step_m)
    if not ok:
        raise OvError(f"{name}: the edit did not move exactly {key} by {unit} (refused)")
    return (joined(out, text),
            f"{name} ({model} in {cell}): {key}={old} -> {key}={new} ({unit})")


def plant_swap(text: str, port_a: str, port_b: str, subckt: str | None = None) -> tuple[str, str]:
    """(damaged text, one line on the edit): two ports swapped in the .SUBCKT line of a
    subcircuit that the top cell instantiates by position."""
    if port_a == port_b:
        raise OvError(f"--ports {port_a} {port_b}: two different ports are needed")
    subs = parse(text)
    top = top_cell(subs)
    calls = [(c, m) for c, m in instances(subs[top], subs) if by_position(c)]
    if subckt is not None:
        if subckt not in subs:
            raise OvError(f"no subcircuit {subckt} in the netlist")
        if subckt == top:
            raise OvError(f"{subckt} is the top cell: the kit's LVS matches top-level pins by name, "
                          "so a swap in its line is no fault; swap in a subcircuit it instantiates")
        if not any(m == subckt for _, m in calls):
            raise OvError(f"the top cell {top} does not instantiate {subckt} by position")
        sub = subs[subckt]
    else:
        fit = [subs[m] for m in dict.fromkeys(m for _, m in calls)
               if {port_a, port_b} <= {t.text for t in subs[m].ports}]
        if not fit:
            raise OvError(f"no subcircuit instantiated by position in the top cell {top} has ports "
                          f"{port_a} and {port_b}")
        sub = max(fit, key=lambda s: len(s.elements))   # first of the largest on a tie
    names = [t.text for t in sub.ports]
    for p in (port_a, port_b):
        if names.count(p) != 1:
            raise OvError(f"port {p} appears {names.count(p)} times in the .SUBCKT {sub.name} line (once expected)")
    ta, tb = (sub.ports[names.index(p)] for p in (port_a, port_b))
    lines = text.splitlines()
    out = list(lines)
    # right to left, so a replacement does not shift the other's columns on a shared line
    for tok, new in sorted(((ta, port_b), (tb, port_a)), key=lambda x: (x[0].line, x[0].start), reverse=True):
        replace(out, tok, new)
    diff = changed_lines(lines, out)
    after = [t.text for t in parse("\n".join(out))[sub.name].ports]
    ia, ib = names.index(port_a), names.index(port_b)
    want = list(names)
    want[ia], want[ib] = port_b, port_a
    if after != want or set(diff) != {ta.line, tb.line}:
        raise OvError(f".SUBCKT {sub.name}: the edit did not swap exactly {port_a} and {port_b} (refused)")
    inst = ", ".join(c.toks[0].text for c, m in calls if m == sub.name)
    return (joined(out, text),
            f".SUBCKT {sub.name}: ports {port_a} and {port_b} swapped (positions {ia + 1} and {ib + 1}; "
            f"instantiated by position in {top} as {inst})")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    ps = sub.add_parser("size", help="move one device's w/l by grid steps or its Nx by fingers")
    ps.add_argument("--element", help="the element's name (in --cell)")
    ps.add_argument("--kind", help="the first element of this model (in --cell)")
    ps.add_argument("--param", required=True, help="w or l (grid steps), Nx (fingers)")
    ps.add_argument("--steps", type=int, default=1)
    ps.add_argument("--cell", help="the subcircuit holding the device (default: the top cell)")
    pw = sub.add_parser("swap", help="swap two ports in an instantiated subcircuit's line")
    pw.add_argument("--ports", nargs=2, required=True, metavar=("P1", "P2"))
    pw.add_argument("--subckt", help="default: the largest one instantiated by position holding both ports")
    for p in (ps, pw):
        p.add_argument("--cdl", required=True, type=Path)
        p.add_argument("--out", required=True, type=Path)
    a = ap.parse_args(argv)
    try:
        if not a.cdl.is_file():
            raise OvError(f"netlist {a.cdl} not found")
        if a.out.resolve() == a.cdl.resolve():
            raise OvError(f"--out {a.out} is the netlist itself: a damaged copy is written elsewhere")
        try:
            text = a.cdl.read_text()
        except (OSError, UnicodeDecodeError) as e:
            raise OvError(f"{a.cdl}: not readable: {e}")
        try:
            if a.cmd == "size":
                grid = int(common.load_tech()["kit"]["grid_nm"])
                damaged, what = plant_size(text, a.param, a.steps, grid, a.element, a.kind, a.cell)
            else:
                damaged, what = plant_swap(text, *a.ports, a.subckt)
        except OvError as e:
            raise OvError(f"{a.cdl}: {e}")
        try:
            common.write_atomic(a.out, damaged)
        except OSError as e:
            raise OvError(f"{a.out}: not written: {e}")
        print(what)
        return 0
    except OvError as e:
        common.die(str(e))


if __name__ == "__main__":
    sys.exit(main())
