#!/usr/bin/env python3
"""Is a block's LVS netlist the netlist its benches simulate? Compared device by device.

The layout is signed off against its LVS netlist (CDL, ovflow/layout/block.py writes it from
the rendered netlist); the gain, S11 and K reported for the block come from the benches' decks.
This compares the two as written, without either side's derivation: the CDL against the
S-parameter bench's deck at typ (ovflow/rivals/sp.py deck_text), with the rival's netlist
rendered afresh beside it. Compared, in the top cell and in every subcircuit both sides define
(stage arrays, dac5; once per set of call parameters): each device's model, each parameter
either side writes (w, l, Nx, m, b, ng, le, we ...; one a side leaves out takes the kit's
default) as a number, lengths equal within a tenth of a manufacturing-grid step, and its
connections. What the LVS writers change on purpose is undone first, each for the reason its
writer gives:
- an emitter strap (ovflow/layout/block.py STRAP) is its first two nodes joined;
- every other line of the own model (block.py LINE) is its resistor-marked piece between its
  first two nodes: the piece is res_<metal> of the line's strip at the strip's width (the
  header `ovarray tline` writes over the line's subcircuit); its l is the marker's (the line's
  length is not for LVS to see), and the line's ground is the block's ground metal, no
  terminal of the piece;
- a well or substrate tie (ovflow/trim/layout.py TIES) joins the well node to its rail; a pin
  the LVS netlist adds to a subcircuit (dac5's sub) must be joined so to a pin both sides have;
- in the bench, a 0 V source between two nets neither of which is ground is an ammeter (a
  short); every other source drives the block from outside, so its nets are the pins of the
  LVS top cell; every subcircuit call beside the block (the trim DACs) is on the chip, inside
  the LVS top cell.
Devices pair by name (the writers keep the simulated instance name, with the element letter in
front of it or in place of its X); nets pair by name where both sides have the name, else
through the devices that connect them. Each difference is one line naming both instances.

  python -m ovflow.signoff.netcmp --cdl build/ce2/layout/ce2.cdl --rival ce2 [--work DIR]
  python -m ovflow.signoff.netcmp --cdl X.cdl --rival ce2 --block SIM.sp --parts PARTS.sp
    (the simulated block and its parts given as files, inside the bench's deck as rendered today)
Prints each difference and a verdict line; exit 0 agree, 1 differ, 2 bad input.
"""
from __future__ import annotations

import argparse
import ast
import operator
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ovflow import common
from ovflow.common import OvError
from ovflow.layout import block as block_layout
from ovflow.signoff import plant_cdl
from ovflow.trim import layout as dac_layout

GEOMETRY = ("w", "l", "le", "we")   # lengths (m), compared within a tenth of a grid step
# the header of a line's subcircuit (src/tline.rs to_spice): its strip's metal and width
LINE_HEAD = re.compile(r"^\*\s*(\S+): lossy microstrip (\S+) over \S+ ground, w=([0-9.]+)um", re.M)
# a SPICE number with a scale suffix inside an expression (e.g. {2*1u})
SUFFIXED = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(meg|[tgkmunpf])(?![a-z_])", re.I)
_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
        ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


@dataclass
class El:
    name: str
    nodes: list[str]      # lower case
    model: str            # lower case; '' for an element given by its value (R1 a b 1k)
    params: dict          # lower-case name -> value as written
    src: str = ""         # file:line, for errors


@dataclass
class Cell:
    name: str
    pins: list[str]
    params: dict          # defaults of the .subckt line
    els: list[El] = field(default_factory=list)


@dataclass
class Netlist:
    cells: dict = field(default_factory=dict)   # lower name -> Cell
    top: list = field(default_factory=list)     # elements outside every subcircuit
    lines: dict = field(default_factory=dict)   # line subcircuit (lower) -> (metal, width m)


def number(raw: str, env: dict | None = None, where: str = "") -> float:
    """A parameter value: a SPICE number (1e-6, 15.5u), or a {...} / '...' expression of numbers
    and the parameters in env (names lower case)."""
    s = raw.strip()
    try:
        mant, p, _ = plant_cdl.to_decimal(s)
        return float(mant.scaleb(p))
    except OvError:
        pass
    if len(s) > 1 and (s[0], s[-1]) in (("{", "}"), ("'", "'")):
        s = s[1:-1]
    expr = SUFFIXED.sub(lambda m: repr(float(plant_cdl.metres(m.group(0)))), s)
    try:
        tree = ast.parse(expr.strip(), mode="eval")
    except SyntaxError:
        raise OvError(f"{where}value '{raw}' is neither a number nor an expression")

    def ev(n):
        if isinstance(n, ast.Expression):
            return ev(n.body)
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)):
            return float(n.value)
        if isinstance(n, ast.Name):
            if env is None or n.id.lower() not in env:
                raise OvError(f"{where}value '{raw}': no parameter '{n.id}' here")
            return env[n.id.lower()]
        if isinstance(n, ast.BinOp) and type(n.op) in _OPS:
            return _OPS[type(n.op)](ev(n.left), ev(n.right))
        if isinstance(n, ast.UnaryOp) and type(n.op) in _OPS:
            return _OPS[type(n.op)](ev(n.operand))
        raise OvError(f"{where}value '{raw}': only numbers, parameters and + - * / ** are read")
    try:
        return ev(tree)
    except ZeroDivisionError:
        raise OvError(f"{where}value '{raw}' divides by zero")


def _words(card) -> list[str]:
    """A card's words, an expression in braces kept whole even with blanks inside."""
    out, depth = [], 0
    for w in card.words():
        if depth > 0:
            out[-1] += " " + w
        else:
            out.append(w)
        depth += w.count("{") - w.count("}")
    return out


def _element(words: list[str], src: str) -> El:
    name = words[0]
    params = {}
    rest = []
    for w in words[1:]:
        if "=" in w:
            k, v = w.split("=", 1)
            if not k or not v:
                raise OvError(f"{src}: '{w}' is not a parameter")
            params[k.lower()] = v
        else:
            rest.append(w)
    if name[0] in "vViI":   # a source: two nodes, then its value
        if len(rest) < 2:
            raise OvError(f"{src}: source {name} without two nodes")
        return El(name, [n.lower() for n in rest[:2]], "", {"value": " ".join(rest[2:])}, src)
    if len(rest) < 2:
        raise OvError(f"{src}: element {name} has no nodes")
    model = rest[-1]
    try:
        plant_cdl.to_decimal(model)
        params["value"], model = model, ""     # R1 a b 1k
    except OvError:
        pass
    return El(name, [n.lower() for n in rest[:-1]], model.lower(), params, src)


def read(path: Path, net: Netlist | None = None, title: bool = True, seen=None) -> Netlist:
    """A netlist file and what it includes (.include, relative to the including file). The
    kit's model libraries (.lib), control blocks and the other dot cards are not netlist;
    the first line of a deck (title=True) is its title."""
    seen = seen if seen is not None else set()
    path = Path(path).resolve()
    if path in seen:
        raise OvError(f"{path}: included twice")
    seen.add(path)
    if not path.is_file():
        raise OvError(f"netlist {path} not found")
    return parse(path.read_text(errors="replace"), path.name, path.parent, net, title, seen)


def read_text(text: str, name: str = "netlist") -> Netlist:
    """A netlist given as text (no title line, no includes)."""
    return parse(text, name, None, None, False, set())


def parse(text: str, name: str, base: Path | None, net: Netlist | None, title: bool, seen) -> Netlist:
    net = net if net is not None else Netlist()
    lines = text.splitlines()
    if title and lines:
        lines[0] = ""
    for m in LINE_HEAD.finditer("\n".join(lines)):
        net.lines[m.group(1).lower()] = (m.group(2), float(m.group(3)) * 1e-6)
    keep, control = [], False
    for l in lines:   # control blocks hold commands, not elements; nothing after .end counts
        head = (l.split() or [""])[0].lower()
        if head == ".end":
            break
        if head == ".control":
            control = True
        keep.append("" if control else l)
        if head == ".endc":
            control = False
    cur = None
    for card in plant_cdl.cards(keep):
        w = _words(card)
        src = f"{name}:{card.first + 1}"
        head = w[0].lower()
        if head == ".subckt":
            if cur is not None:
                raise OvError(f"{src}: .subckt inside .subckt {cur.name}")
            if len(w) < 2:
                raise OvError(f"{src}: .subckt without a name")
            pins = [x.lower() for x in w[2:] if "=" not in x and x.lower() != "params:"]
            params = dict(x.split("=", 1) for x in w[2:] if "=" in x)
            cur = Cell(w[1], pins, {k.lower(): v for k, v in params.items()})
            if w[1].lower() in net.cells:
                raise OvError(f"{src}: subcircuit {w[1]} defined twice")
            net.cells[w[1].lower()] = cur
        elif head == ".ends":
            if cur is None:
                raise OvError(f"{src}: .ends without .subckt")
            cur = None
        elif head == ".include" or head == ".inc":
            if len(w) < 2:
                raise OvError(f"{src}: .include without a file")
            inc = Path(w[1].strip("'\""))
            if not inc.is_absolute() and base is None:
                raise OvError(f"{src}: .include of a relative path in a netlist given as text")
            read(inc if inc.is_absolute() else base / inc, net, False, seen)
        elif head.startswith("."):
            continue   # .lib (the kit's models), .temp, .option ...
        else:
            (cur.els if cur is not None else net.top).append(_element(w, src))
    if cur is not None:
        raise OvError(f"{name}: subcircuit {cur.name} has no .ends")
    return net


class Nets:
    """Nets joined on purpose (straps, ties, ammeters): each set named by its best member (a
    pin of the cell first, in pin order; a bench net, '@'-prefixed, last)."""

    def __init__(self, pins=()):
        self.up: dict[str, str] = {}
        self.rank = {p: i for i, p in reversed(list(enumerate(pins)))}

    def _key(self, x):
        return (self.rank.get(x, len(self.rank)), x.startswith("@"), x)

    def find(self, x: str) -> str:
        while self.up.get(x, x) != x:
            x = self.up[x]
        return x

    def join(self, a: str, b: str) -> None:
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            lo, hi = sorted((ra, rb), key=self._key)
            self.up[hi] = lo


class Binding:
    """Which simulated net each LVS net is: one to one."""

    def __init__(self):
        self.l2s: dict[str, str] = {}
        self.s2l: dict[str, str] = {}

    def connect(self, ln: str, sn: str) -> bool:
        a, b = self.l2s.get(ln), self.s2l.get(sn)
        if a is None and b is None:
            self.l2s[ln], self.s2l[sn] = sn, ln
            return True
        return a == sn and b == ln


def show(n: str) -> str:
    return n[1:] if n.startswith("@") else n


def clash(bind: Binding, label: str, a: str, b: str) -> str:
    """LVS net a where the simulated netlist has b, which the binding refused."""
    txt = f"{label} on {show(a)} vs {show(b)}"
    if show(a) == show(b):   # same name, bound apart (e.g. two pins swapped)
        txt += f" (elsewhere the LVS {show(a)} is the simulated {show(bind.l2s.get(a, '?'))})"
    return txt


def pair_text(a: float, b: float) -> str:
    """'a vs b' with as many digits as it takes to tell them apart."""
    for d in range(4, 13):
        x, y = f"{a:.{d}g}", f"{b:.{d}g}"
        if x != y:
            break
    return f"{x} vs {y}"


@dataclass
class Bench:
    """The simulated top cell as the bench wires it: the block's devices and the on-chip calls
    beside it, nets named (Nets) and joined; the nets the bench's sources drive; the netlist."""
    els: list
    driven: dict       # net -> the source that drives it
    net: Netlist
    env: dict


def bench_view(deck: Path, top: str) -> Bench:
    """The simulated top cell from a bench deck: the block's call (the one X of subcircuit
    `top`) opened one level, the other X calls beside it, the ammeters shorted, the straps'
    nodes joined."""
    net = read(deck)
    cell = net.cells.get(top.lower())
    if cell is None:
        raise OvError(f"{deck}: no subcircuit {top}")
    duts = [e for e in net.top if e.name[0] in "xX" and e.model == top.lower()]
    if len(duts) != 1:
        raise OvError(f"{deck}: {len(duts)} calls of {top} (one expected)")
    dut = duts[0]
    if len(dut.nodes) != len(cell.pins):
        raise OvError(f"{dut.src}: {dut.name} connects {len(dut.nodes)} nets, {top} has {len(cell.pins)} pins")
    nets = Nets(cell.pins)
    for p, n in zip(cell.pins, dut.nodes):
        nets.join(p, "@" + n)
    els, driven = [], {}
    for e in net.top:
        if e is dut:
            continue
        if e.name[0] in "vViI":
            val = e.params["value"].lower().split()
            val = val[1:] if val[:1] == ["dc"] else val
            try:
                zero = e.name[0] in "vV" and len(val) == 1 and number(val[0]) == 0.0
            except OvError:
                zero = False
            if zero and "0" not in e.nodes:
                nets.join("@" + e.nodes[0], "@" + e.nodes[1])   # an ammeter
            else:
                for n in e.nodes:
                    driven.setdefault("@" + n, e.name)
        elif e.name[0] in "xX":
            els.append(El(e.name, ["@" + n for n in e.nodes], e.model, e.params, e.src))
        else:
            raise OvError(f"{e.src}: bench element {e.name} is neither a source nor a subcircuit call")
    for e in cell.els:
        if e.model == block_layout.STRAP:
            nets.join(e.nodes[0], e.nodes[1])
        else:
            els.append(El(e.name, list(e.nodes), e.model, e.params, e.src))
    names = [e.name.lower() for e in els]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise OvError(f"{deck}: instance name(s) {', '.join(dup)} both in {top} and beside it")
    roots = {nets.find(n) for e in els for n in e.nodes} | {nets.find(n) for n in driven}
    plain = [show(r) for r in roots]
    name = {r: (show(r) if plain.count(show(r)) == 1 else r) for r in roots}

    def canon(n):
        return name[nets.find(n)]
    for e in els:
        e.nodes = [canon(n) for n in e.nodes]
    drv = {}
    for n, src in driven.items():
        drv.setdefault(canon(n), src)
    env = call_env(cell, dut.params, {}, dut.src)
    return Bench(els, drv, net, env)


def call_env(cell: Cell, call: dict, outer: dict, src: str) -> dict:
    """A subcircuit's parameters for one call: its defaults, the call's values over them."""
    env = {k: number(v, {}, f"{cell.name}: ") for k, v in cell.params.items()}
    for k, v in call.items():
        if k == "m":
            continue
        if k not in env:
            raise OvError(f"{src}: {cell.name} has no parameter {k}")
        env[k] = number(v, outer, f"{src}: ")
    return env


class Compare:
    def __init__(self, lvs: Netlist, sim: Netlist, tech: dict):
        self.lvs, self.sim = lvs, sim
        self.diffs: list[str] = []
        self.pairs: list[tuple[str, str, str, str]] = []   # (cell, LVS name, sim name, model)
        self.done: dict = {}
        self.tol = tech["kit"]["grid_nm"] * 1e-9 / 10
        m = tech["models"]
        # a parameter one side leaves out: the kit model's default (its .subckt .param line);
        # an HBT's le/we are the PCell's drawn emitter (the model scales with Nx alone)
        npn = tech["npn13G2"]
        self.defaults = {m["npn"].lower(): dict(le=npn["le_um"] * 1e-6, we=npn["we_um"] * 1e-6),
                         m["rppd"].lower(): dict(b=0.0), m["nmos_lv"].lower(): dict(ng=1.0),
                         m["pmos_lv"].lower(): dict(ng=1.0)}

    # --- one pair of devices

    def same(self, k: str, a: float, b: float) -> bool:
        if k in GEOMETRY:
            return abs(a - b) <= self.tol
        return abs(a - b) <= 1e-9 * max(abs(a), abs(b))

    def param_diffs(self, l: El, s: El, env: dict, only=None, sim_fixed=None) -> list[str]:
        where_l, where_s = f"{l.src}: ", f"{s.src}: "
        lp = {k: number(v, {}, where_l) for k, v in l.params.items()}
        sp = dict(sim_fixed) if sim_fixed is not None else {k: number(v, env, where_s) for k, v in s.params.items()}
        dflt = dict(m=1.0, **self.defaults.get(s.model, {}))
        keys = sorted(set(lp) | set(sp), key=lambda k: (k not in ("w", "l"), k != "w", k))
        out = []
        for k in keys:
            if only is not None and k not in only:
                continue
            a, b = lp.get(k, dflt.get(k)), sp.get(k, dflt.get(k))
            if a is None:
                out.append(f"{k} only in the simulated netlist ({b:.4g})")
            elif b is None:
                out.append(f"{k} only in the LVS netlist ({a:.4g})")
            elif not self.same(k, a, b):
                out.append(f"{k} {pair_text(a, b)}")
        return out

    @staticmethod
    def nodes(bind: Binding, lnodes: list[str], snodes: list[str], label) -> list[str]:
        out = []
        if len(lnodes) != len(snodes):
            return [f"{len(lnodes)} nodes vs {len(snodes)}"]
        for j, (a, b) in enumerate(zip(lnodes, snodes)):
            if not bind.connect(a, b):
                out.append(clash(bind, label(j), a, b))
        return out

    def pair(self, where: str, l: El, s: El, env: dict, bind: Binding, lnets: Nets, snets: Nets) -> None:
        ln = [lnets.find(n) for n in l.nodes]
        sn = [snets.find(n) for n in s.nodes]
        scell = self.sim.cells.get(s.model)
        node = lambda j: f"node {j + 1}"
        self.pairs.append((where.rstrip(": "), l.name, s.name, s.model))
        if s.model.startswith(block_layout.LINE) and s.model != block_layout.STRAP and scell is not None:
            head = self.sim.lines.get(s.model)
            if head is None:
                raise OvError(f"{s.src}: line {s.model} has no header naming its strip's metal and width "
                              "(ovarray tline)")
            metal, width = head
            want = f"res_{metal.lower()}"
            parts = [] if l.model == want else [f"model {l.model} vs {want} (the piece of {s.model})"]
            # the line's ground (its third node) is the block's ground metal, no terminal of the piece
            parts += self.nodes(bind, ln, sn[:2], node)
            parts += self.param_diffs(l, s, env, only=("w", "m"), sim_fixed=dict(w=width, m=1.0))
        elif scell is not None:
            lcell = self.lvs.cells.get(l.model)
            if l.model != s.model:
                parts = [f"subcircuit {l.model or l.params.get('value')} vs {s.model}"]
            elif lcell is None:
                parts = [f"the LVS netlist does not define {l.model}"]
            else:
                eq = self.subckt(lcell, scell, call_env(scell, s.params, env, s.src))
                if len(ln) != len(lcell.pins) or len(sn) != len(scell.pins):
                    parts = [f"{len(ln)} nets on {len(lcell.pins)} pins vs {len(sn)} on {len(scell.pins)}"]
                else:
                    parts = []
                    for j, a in enumerate(ln):
                        if j in eq and not bind.connect(a, sn[eq[j]]):
                            parts.append(clash(bind, f"pin {lcell.pins[j]}", a, sn[eq[j]]))
                parts += self.param_diffs(l, s, env, only=("m",), sim_fixed={"m": number(s.params.get("m", "1"), env)})
        elif l.model != s.model:
            parts = [f"model {l.model or l.params.get('value')} vs {s.model or s.params.get('value')}"]
        else:
            parts = self.nodes(bind, ln, sn, node) + self.param_diffs(l, s, env)
        if parts:
            self.diffs.append(f"{where}{l.name} / {s.name}: {', '.join(parts)}")

    # --- one cell

    def level(self, where: str, lels: list[El], sels: list[El], env: dict, bind: Binding,
              lnets: Nets, snets: Nets) -> None:
        """Pair the devices of one cell by name and compare each pair; name the unpaired."""
        key = lambda n: n[1:].lower() if n[:1] in "xX" else n.lower()
        sim = {}
        for e in sels:
            sim.setdefault(key(e.name), e)
        taken = set()
        for l in lels:
            cands = [l.name[1:].lower()] if l.name[:1] in "xX" else [l.name.lower(), l.name[1:].lower()]
            k = next((c for c in cands if c in sim and c not in taken), None)
            if k is None:
                self.diffs.append(f"{where}{l.name} ({l.model or l.params.get('value')}): only in the LVS netlist")
                continue
            taken.add(k)
            self.pair(where, l, sim[k], env, bind, lnets, snets)
        for k, s in sim.items():
            if k not in taken:
                self.diffs.append(f"{where}{s.name} ({s.model or s.params.get('value')}): only in the simulated netlist")

    def lvs_side(self, cell: Cell) -> tuple[list[El], Nets]:
        nets = Nets(cell.pins)
        els = []
        for e in cell.els:
            if e.model in dac_layout.TIES:
                if len(e.nodes) != 2:
                    raise OvError(f"{e.src}: tie {e.name} joins {len(e.nodes)} nodes, not 2")
                nets.join(e.nodes[0], e.nodes[1])
            else:
                els.append(e)
        return els, nets

    def sim_side(self, cell: Cell) -> tuple[list[El], Nets]:
        nets = Nets(cell.pins)
        els = []
        for e in cell.els:
            if e.model == block_layout.STRAP:
                nets.join(e.nodes[0], e.nodes[1])
            else:
                els.append(e)
        return els, nets

    @staticmethod
    def by_name(bind: Binding, lnames, snames) -> None:
        """Nets of the same name on both sides are the same net (the writers keep the names)."""
        s = {show(n).lower(): n for n in snames}
        for n in lnames:
            if show(n).lower() in s:
                bind.connect(n, s[show(n).lower()])

    def subckt(self, lcell: Cell, scell: Cell, env: dict) -> dict[int, int]:
        """Compare one subcircuit both sides define, for one set of parameters; return which
        simulated pin each LVS pin is (a pin the LVS netlist adds: the pin it is joined to)."""
        key = (lcell.name.lower(), tuple(sorted(env.items())))
        if key in self.done:
            return self.done[key]
        where = lcell.name + (f" ({', '.join(f'{k}={v:g}' for k, v in sorted(env.items()))})" if env else "") + ": "
        lels, lnets = self.lvs_side(lcell)
        sels, snets = self.sim_side(scell)
        bind = Binding()
        n = min(len(lcell.pins), len(scell.pins))
        eq = {}
        for i in range(n):
            lp, sp = lcell.pins[i], scell.pins[i]
            if lp != sp:
                self.diffs.append(f"{where}pin {i + 1}: {lp} vs {sp}")
            if not bind.connect(lnets.find(lp), snets.find(sp)):
                self.diffs.append(f"{where}pin {i + 1} ({lp}): joined inside to another pin on one side only")
            eq[i] = i
        for j in range(n, len(lcell.pins)):
            r = lnets.find(lcell.pins[j])
            i = next((i for i in range(n) if lnets.find(lcell.pins[i]) == r), None)
            if i is None:
                self.diffs.append(f"{where}pin {lcell.pins[j]}: only in the LVS netlist, joined to no pin both have")
            else:
                eq[j] = i
        for i in range(n, len(scell.pins)):
            self.diffs.append(f"{where}pin {scell.pins[i]}: only in the simulated netlist")
        self.done[key] = eq
        self.by_name(bind, {lnets.find(x) for e in lels for x in e.nodes},
                     {snets.find(x) for e in sels for x in e.nodes})
        self.level(where, lels, sels, env, bind, lnets, snets)
        return eq

    def top(self, top: str, bench: Bench) -> None:
        lcell = self.lvs.cells.get(top.lower())
        if lcell is None:
            raise OvError(f"the LVS netlist has no subcircuit {top}")
        lels, lnets = self.lvs_side(lcell)
        if not lels or not bench.els:
            raise OvError(f"{top}: no devices in the {'LVS' if not lels else 'simulated'} top cell")
        snets = Nets()
        bind = Binding()
        self.by_name(bind, {lnets.find(x) for e in lels for x in e.nodes} | {lnets.find(p) for p in lcell.pins},
                     {n for e in bench.els for n in e.nodes} | set(bench.driven))
        self.level("", lels, bench.els, bench.env, bind, lnets, snets)
        # the top cell's pins are the nets the bench drives from outside, and only those
        pins = {lnets.find(p) for p in lcell.pins}
        for p in sorted(pins):
            s = bind.l2s.get(p)
            if s is None:
                self.diffs.append(f"pin {p}: on no device of the simulated netlist")
            elif s not in bench.driven:
                self.diffs.append(f"pin {p}: on {show(s)}, which no source of the bench drives")
        for s, src in sorted(bench.driven.items()):
            if bind.s2l.get(s) not in pins:
                self.diffs.append(f"bench net {show(s)} (driven by {src}): not a pin of the LVS top cell")


def compare(lvs: Netlist, deck: Path, top: str, tech: dict | None = None) -> Compare:
    """The LVS netlist against the simulated one of a bench deck; .diffs, .pairs."""
    bench = bench_view(deck, top)
    c = Compare(lvs, bench.net, tech or common.load_tech())
    c.top(top, bench)
    return c


def bench_deck(rival: str, work: Path, block: Path | None = None, parts: Path | None = None) -> Path:
    """The S-parameter bench's deck at typ (ovflow/rivals/sp.py deck_text), written into `work`
    beside the rival's netlist rendered afresh (or the given block and parts files in its
    place); not run. The trim that bench applies first sets only the DAC codes (the levels of
    its bit sources), no device."""
    from ovflow.rivals import netlist as rival_netlist
    from ovflow.rivals import sp
    if (block is None) != (parts is None):
        raise OvError("give both the simulated block and its parts, or neither")
    tech = common.load_tech()
    siz, _ = rival_netlist.load_sizing(rival)
    work.mkdir(parents=True, exist_ok=True)
    if block is None:
        rival_netlist.write_netlist(rival, work)
    else:
        for src, name in ((block, f"{rival}.sp"), (parts, "parts.sp")):
            if not Path(src).is_file():
                raise OvError(f"netlist {src} not found")
            shutil.copyfile(src, work / name)
    deck = work / "sp.cir"
    common.write_atomic(deck, sp.deck_text(rival, "typ", siz, tech))
    return deck


def check(cdl: Path, rival: str, work: Path, block: Path | None = None,
          parts: Path | None = None) -> Compare:
    if not Path(cdl).is_file():
        raise OvError(f"LVS netlist {cdl} not found")
    return compare(read(cdl, title=False), bench_deck(rival, work, block, parts), rival)


def verdict(cdl: Path, rival: str, work: Path) -> tuple[int, str, Compare | None]:
    """(0 agree / 1 differ / 2 not compared, one line, the comparison) of a block's LVS netlist
    against the S-parameter bench's netlist rendered afresh; every difference is also written
    to work/differences.txt."""
    try:
        c = check(cdl, rival, work)
    except OvError as e:
        return 2, f"the LVS netlist could not be compared with the simulated netlist: {e}", None
    common.write_atomic(work / "differences.txt", "".join(d + "\n" for d in c.diffs))
    if c.diffs:
        return 1, (f"the LVS netlist is not the netlist the benches simulate, {len(c.diffs)} "
                   f"difference(s) ({work / 'differences.txt'}): {summary(c)}"), c
    return 0, f"the LVS netlist is the netlist the benches simulate ({len(c.pairs)} device pairs)", c


def summary(c: Compare, most: int = 3) -> str:
    """One line: the first differences, and how many more."""
    more = len(c.diffs) - most
    return "; ".join(c.diffs[:most]) + (f" (and {more} more)" if more > 0 else "")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cdl", type=Path, required=True, help="the block's LVS netlist")
    ap.add_argument("--rival", required=True, help="the block (its top cell and bench netlist)")
    ap.add_argument("--work", type=Path, help="folder for the bench deck (default build/<rival>/netcmp)")
    ap.add_argument("--block", type=Path, help="the simulated block subcircuit, instead of rendering it")
    ap.add_argument("--parts", type=Path, help="with --block: its parts (arrays, lines)")
    a = ap.parse_args(argv)
    try:
        c = check(a.cdl, a.rival, a.work or common.ROOT / "build" / a.rival / "netcmp", a.block, a.parts)
    except OvError as e:
        common.die(str(e))
    for d in c.diffs:
        print(d)
    print(f"{a.rival}: the LVS netlist and the simulated netlist "
          + (f"DIFFER in {len(c.diffs)} place(s)" if c.diffs else "AGREE")
          + f" ({len(c.pairs)} device pairs compared)")
    return 1 if c.diffs else 0


if __name__ == "__main__":
    sys.exit(main())
