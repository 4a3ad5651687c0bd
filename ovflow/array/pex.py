#!/usr/bin/env python3
"""Post-layout netlist of a tiled npn13G2 array: klayout-pex (KPEX/2.5D, CC mode) on the GDS,
then the extracted netlist rewritten into the form every array bench reads:

  .subckt <cell> C B E SUB [BB] [ES]       (BB: the RC-ballast arrays' DC bias pin; ES: the
                                         emitter sense bus)
  XQ<i> <c> <b> <e> SUB npn13G2 Nx=..   (i = placement unit whose emitter centre is nearest
                                         to the extracted device, from the LVS database)
  XP<k> ... rppd w=.. l=.. b=0 m=1      (ballasts as extracted from the layout)
  Cext_<k> a b <C>                      (parasitic capacitances, KPEX/2.5D)

What is extracted: devices and their parameters from the layout (kit LVS derivations, as
klayout-pex carries them), the net connectivity (a shorted ballast shows up as a missing or
self-connected resistor) and wire capacitances, overlap/fringe/side-wall, to substrate and
between nets. Wire resistance is NOT extracted: KPEX/2.5D RC/R modes stop on the npn13G2
emitter-window layer (EmWind 33/0), which its ihp-sg13g2 tech info cannot model ("The tech info
can't model these layers ... for the resistance extraction", klayout-pex 0.6.12).

Run with the klayout-pex venv (build/venv-pex, Python 3.12): it needs the `klayout` module.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from ovflow import common
from ovflow.common import OvError


def run_kpex(kpex: Path, gds: Path, cell: str, run_dir: Path, schematic: Path | None) -> Path:
    common.fresh_run_dir(run_dir)   # kpex writes into the existing folder (its mark stays)
    # --blackbox: MIM caps stay cap_cmim devices (their model, and their mismatch draw, as in
    # the pre-layout netlist) instead of becoming plain parasitic capacitors.
    cmd = [str(kpex), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", cell,
           "--2.5D", "--mode", "CC", "--out-dir", str(run_dir), "--cache-lvs", "False",
           "--blackbox", "True"]
    if schematic:
        cmd += ["--schematic", str(schematic)]
    # A private TMPDIR: the kit's SG13_dev PCell library preprocesses into $TMPDIR under fixed
    # names, so KLayout processes running side by side must not share it.
    tmpdir = run_dir / "tmp"
    tmpdir.mkdir(parents=True)
    env = dict(os.environ, PDK="ihp-sg13g2", TMPDIR=str(tmpdir))
    env.setdefault("PDK_ROOT", "/opt/pdk")
    r = subprocess.run(cmd, capture_output=True, text=True, env=env)
    shutil.rmtree(tmpdir, ignore_errors=True)
    (run_dir / "kpex_stdout.log").parent.mkdir(parents=True, exist_ok=True)
    (run_dir / "kpex_stdout.log").write_text(r.stdout + r.stderr)
    nets = sorted(run_dir.glob(f"*/{cell}_k25d_pex_netlist.spice"))
    if r.returncode != 0 or not nets:
        raise OvError(f"kpex failed on {gds} cell {cell} (exit {r.returncode}, see {run_dir}/kpex_stdout.log)")
    return nets[0]


def device_centres(lvsdb: Path) -> dict:
    """{expanded device name ('$9'): (class, x_nm, y_nm, Nx or None)} from the LVS database:
    centre of the device abstract, placed."""
    import klayout.db as kdb
    l2n = kdb.LayoutVsSchematic()
    l2n.read(str(lvsdb))
    ly = l2n.internal_layout()
    out = {}
    for c in l2n.netlist().each_circuit():
        for d in c.each_device():
            bb = ly.cell(d.device_abstract.cell_index()).bbox().to_dtype(ly.dbu).transformed(d.trans)
            ctr = bb.center()
            params = {p.name: d.parameter(p.id()) for p in d.device_class().parameter_definitions()}
            nx = params.get("Nx")
            out[d.expanded_name()] = (d.device_class().name, ctr.x * 1000, ctr.y * 1000,
                                      None if nx is None else int(round(nx)))
    return out


def node(n: str, sub_pin: str) -> str:
    if n == sub_pin:
        return "SUB"
    return re.sub(r"[^A-Za-z0-9_]", "_", n.replace("\\$", "n").replace("$", "n"))


def rewrite(netlist: str, cell: str, centres: dict, units: list, npn: str,
            wire: dict | None = None) -> tuple[str, dict]:
    """wire: {net: (ports, G, info)} from wire_resistance(); each listed device terminal on
    that net then gets its own node, joined to the pin by the wire network."""
    wire = wire or {}
    port_node = {net: {d: f"{net}_w{re.sub(r'[^0-9]', '', d)}" for d in ports}
                 for net, (ports, _, _) in wire.items()}

    def ported(dev: str, nodes: list[str]) -> list[str]:
        return [port_node[n][dev] if n in port_node and dev in port_node[n] else n for n in nodes]

    lines = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    head = next((l for l in lines if l.lower().startswith(".subckt")), None)
    if head is None:
        raise OvError("extracted netlist has no .subckt")
    pins = head.split()[2:]
    named = [p.upper() for p in pins if p.upper() in ("C", "B", "E", "BB", "ES")]
    others = [p for p in pins if p.upper() not in ("C", "B", "E", "BB", "ES")]
    core = sorted(x for x in named if x != "ES")
    if len(others) != 1 or core not in (["B", "C", "E"], ["B", "BB", "C", "E"]):
        raise OvError(f"extracted top pins {pins}: expected C, B, E, [BB], [ES] and the substrate")
    sub_pin = others[0]  # kpex names it sub!; pins are reordered to C B E SUB [BB] [ES] below
    top_pins = "C B E SUB" + (" BB" if "BB" in named else "") + (" ES" if "ES" in named else "")
    pitch = min((math.hypot(a["x_nm"] - b["x_nm"], a["y_nm"] - b["y_nm"])
                 for i, a in enumerate(units) for b in units[i + 1:]), default=1e6)
    tol = max(pitch / 2, 500.0)
    out = [f".subckt {cell} {top_pins}"]
    taken, mapping, near = {}, {}, {}
    for l in lines:
        t = l.split()
        if not t or t[0].startswith("*") or t[0].startswith("."):
            continue
        name = t[0]
        if name.upper().startswith("X") and any(x.lower() == npn.lower() for x in t):
            k = t.index(next(x for x in t if x.lower() == npn.lower()))
            dev = name[1:].replace("\\", "")
            if dev not in centres:
                raise OvError(f"extracted device {name} not in the LVS database")
            _, x, y, nx = centres[dev]
            u = min(units, key=lambda u: math.hypot(u["x_nm"] - x, u["y_nm"] - y))
            d = math.hypot(u["x_nm"] - x, u["y_nm"] - y)
            if d > tol:
                raise OvError(f"extracted {npn} {dev} at ({x:.0f}, {y:.0f}) nm matches no placed unit")
            if u["index"] in taken:
                raise OvError(f"extracted devices {taken[u['index']]} and {dev} both sit on unit {u['index']}")
            if nx is not None and nx != u["nx"]:
                raise OvError(f"extracted {dev} has Nx={nx}, unit {u['index']} nx={u['nx']}")
            taken[u["index"]] = dev
            mapping[u["index"]] = dict(device=dev, x_nm=x, y_nm=y, offset_nm=d)
            nodes = ported(dev, [node(n, sub_pin) for n in t[1:k]])
            params = " ".join(p for p in t[k + 1:] if not p.lower().startswith(("le=", "we=")))
            out.append(f"XQ{u['index']} {' '.join(nodes)} {npn} {params}")
        elif name.upper().startswith("X"):
            k = next(i for i, x in enumerate(t) if "=" in x) - 1 if any("=" in x for x in t) else len(t) - 1
            nodes = ported(name[1:].replace("\\", ""), [node(n, sub_pin) for n in t[1:k]])
            kind = "XC" if any(x.lower() == "cap_cmim" for x in t) else "XP"
            out.append(f"{kind}{re.sub(r'[^0-9]', '', name)} {' '.join(nodes)} {' '.join(t[k:])}")
            dev = name[1:].replace("\\", "")
            if dev in centres:  # nearest placed unit, for ordering a ballast its base no longer names
                _, x, y, _ = centres[dev]
                near[out[-1].split()[0]] = sorted(units, key=lambda u: math.hypot(u["x_nm"] - x, u["y_nm"] - y))
        elif name[0].upper() in "CR":
            out.append(f"{name} {node(t[1], sub_pin)} {node(t[2], sub_pin)} {' '.join(t[3:])}")
        else:
            raise OvError(f"extracted netlist line not understood: {l}")
    missing = [u["index"] for u in units if u["index"] not in taken]
    if missing:
        raise OvError(f"placed units without an extracted {npn}: {missing}")
    wires = []
    for net, (ports, g, _) in wire.items():
        wires += [f"* wire resistance of net {net}: {len(ports)} device terminals to the pin"]
        wires += wire_r_lines(net, ports, g, port_node[net])
    return "\n".join([out[0], *pre_layout_order(out[1:], near), *wires, f".ends {cell}"]) + "\n", mapping


_PIN_NODE = re.compile(r"^(C|B|E|BB|ES|SUB)(_w\d+)?$")


def pre_layout_order(body: list[str], near: dict | None = None) -> list[str]:
    """Unit i's device, then what hangs on its base, in unit order; then the rest and the
    parasitics. The Monte Carlo draws mismatch in netlist order, so the pre-layout netlist's
    order gives every unit the same draws: pre/post differences are then the layout's, not
    resampling noise. What hangs on a base: the devices reached from it through internal nodes
    (stopping at pins and their port nodes), breadth first, the cmim before the rppd at each
    node, as `ovarray array` writes them (RF cap, then the ballast segments from the base
    outward). A device no base reaches (a shorted ballast, `XP B B`) goes after the unit
    nearest to it (`near`: name -> units by distance), so a planted fault keeps the draws."""
    near = near or {}
    xq = sorted((l for l in body if l.startswith("XQ")), key=lambda l: int(l.split()[0][2:]))
    others = [l for l in body if l.startswith(("XP", "XC"))]
    rest = [l for l in body if not l.startswith(("XQ", "XP", "XC"))]
    ends = lambda l: l.split()[1:3]
    own = {q: [] for q in xq}
    for q in xq:
        base = q.split()[2]
        if _PIN_NODE.match(base):
            continue
        frontier, seen = [base], {base}
        while frontier:
            node = frontier.pop(0)
            here = sorted((l for l in others if node in ends(l)), key=lambda l: "cap_cmim" not in l)
            for l in here:
                others.remove(l)
                own[q].append(l)
                for m in ends(l):
                    if m not in seen and not _PIN_NODE.match(m):
                        seen.add(m)
                        frontier.append(m)
    for l in list(others):
        for u in near.get(l.split()[0], [])[:1]:
            q = next((q for q in xq if q.split()[0] == f"XQ{u['index']}"), None)
            if q is not None:
                own[q].append(l)
                others.remove(l)
    ordered = []
    for q in xq:
        ordered += [q] + own[q]
    return ordered + others + rest


# ---- wire resistance (--wire-r) ------------------------------------------------------------
# kpex's own R/RC modes stop on the HBT emitter window (EmWind 33/0 is in its LVS connectivity
# but not in its ihp-sg13g2 tech info). Instead: the net shapes of kpex's LVS database (the
# same connectivity), rasterised on a PIXEL_UM grid per conductor layer (a pixel is metal if
# its centre is), each pixel a node; 1/Rsh between neighbours on a layer; per via cut 1/R_cut
# shared by the pixels it covers on both sides. Ports: every device terminal on the net (the
# Metal1 pixels over that device's own contact cuts on the net, Cont or EmWind, tied together:
# collector, emitter, ballast head) and the top-level pin (the net's pin shapes outside every
# device, held at 0 V). Injecting 1 A into each port gives the port resistance matrix, whose
# inverse is realised exactly at DC as a resistor between every pair of ports and one from
# each port to the pin node.
# Left out: the cut resistance of the device contacts themselves (equal for every unit; the
# emitter's is in the kit model), anything below Metal1 (inside the PCells, in the models).
R_LAYERS = ["metal1_con", "metal2_con", "metal3_con", "metal4_con", "metal5_con",
            "topmetal1_con", "topmetal2_con"]
R_BEOL = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
R_VIAS = [("via1_drw", "via1_ohm"), ("via2_drw", "via2_ohm"), ("via3_drw", "via3_ohm"),
          ("via4_drw", "via4_ohm"), ("topvia1_n_cap", "topvia1_ohm"), ("topvia2_drw", "topvia2_ohm")]
R_CONTACTS = ["cont_drw", "emwind_drw"]
R_PINS = ["metal1_pin_con", "metal2_pin_con", "metal3_pin_con", "metal4_pin_con",
          "metal5_pin_con", "topmetal1_pin_con", "topmetal2_pin_con"]
PIXEL_UM = 0.1
G_TIE = 1e6  # S: ties the pixels of one port together (ideal within the device)
PORT_REACH_UM = 2.0  # a device's contact cut may lie this far outside the kit's device box


def _box_distance(box, pt) -> float:
    dx = max(box.left - pt.x, 0, pt.x - box.right)
    dy = max(box.bottom - pt.y, 0, pt.y - box.top)
    return math.hypot(dx, dy)


def _span(lo: int, hi: int, origin: int, h: int) -> tuple[int, int]:
    """Pixel index range whose centres lie in [lo, hi] (dbu)."""
    return math.ceil((lo - origin - h / 2) / h), math.floor((hi - origin - h / 2) / h)


def _boxes(region):
    for poly in region.each_merged():
        for t in poly.decompose_trapezoids():
            yield t.bbox()


def labelled_pins(gds: Path, cell: str, tech: dict) -> dict:
    """{label: [(layer index in R_BEOL, Box)]}: pin shapes drawn in the top cell itself,
    each holding a label text on the same metal."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise OvError(f"{gds} has no cell {cell}")
    pins = {}
    for L, m in enumerate(R_BEOL):
        bl = tech["beol"][m]
        pl, ll = ly.find_layer(*bl["pin"]), ly.find_layer(*bl["label"])
        if pl is None or ll is None:
            continue
        texts = [(s.text.string.upper(), s.text.trans.disp) for s in c.shapes(ll).each() if s.is_text()]
        for sh in c.shapes(pl).each():
            b = sh.bbox()
            for t, pt in texts:
                if b.contains(pt):
                    pins.setdefault(t, []).append((L, b))
    return pins


def wire_resistance(lvsdb: Path, gds: Path, cell: str, tech: dict, nets: list[str]) -> dict:
    """{net: (ports, G)}: ports = device names with a terminal on the net (Metal1 contacts),
    G = their DC conductance matrix (S) with the pin as the last port, from the rasterised
    net. Nets without a pin or without device ports are left out."""
    import klayout.db as kdb
    import scipy.sparse as sp
    import scipy.sparse.csgraph as csg
    import scipy.sparse.linalg as spl
    l2n = kdb.LayoutVsSchematic()
    l2n.read(str(lvsdb))
    ly = l2n.internal_layout()
    h = int(round(PIXEL_UM / ly.dbu))
    top = next(c for c in l2n.netlist().each_circuit() if c.name.lower() == cell.lower())
    bbox_of = {d.expanded_name(): ly.cell(d.device_abstract.cell_index()).bbox().to_dtype(ly.dbu)
               .transformed(d.trans).to_itype(ly.dbu) for d in top.each_device()}
    rsh = [tech["beol"][m]["sheet_ohm_sq"] for m in R_BEOL]
    cut = tech["cut_resistance"]
    top_pins = labelled_pins(gds, cell, tech)
    result = {}
    for name in nets:
        net = top.net_by_name(name)
        if net is None:
            continue
        shp = lambda ln: l2n.shapes_of_net(net, l2n.layer_by_name(ln), True)
        metals = [shp(ln) for ln in R_LAYERS]
        bb = kdb.Box()
        for m in metals:
            bb += m.bbox()
        x0, y0 = bb.left, bb.bottom
        nx, ny = bb.width() // h + 2, bb.height() // h + 2
        ids, n = [], 0
        for m in metals:
            grid = np.full((ny, nx), -1, np.int64)
            for b in _boxes(m):
                i0, i1 = _span(b.left, b.right, x0, h)
                j0, j1 = _span(b.bottom, b.top, y0, h)
                if i1 >= i0 and j1 >= j0:
                    grid[j0:j1 + 1, i0:i1 + 1] = 0
            k = int((grid == 0).sum())
            grid[grid == 0] = np.arange(n, n + k)
            n += k
            ids.append(grid)
        ra, rb, rg = [], [], []
        for L, grid in enumerate(ids):
            for a, b in ((grid[:, :-1], grid[:, 1:]), (grid[:-1, :], grid[1:, :])):
                m = (a >= 0) & (b >= 0)
                ra.append(a[m]); rb.append(b[m]); rg.append(np.full(int(m.sum()), 1.0 / rsh[L]))

        def pixels(L, b):
            i0, i1 = _span(b.left, b.right, x0, h)
            j0, j1 = _span(b.bottom, b.top, y0, h)
            if i1 < i0 or j1 < j0:  # smaller than a pixel: the one under its centre
                c = b.center()
                i0 = i1 = int((c.x - x0) // h)
                j0 = j1 = int((c.y - y0) // h)
            return ids[L][j0:j1 + 1, i0:i1 + 1].ravel()

        for L, (vl, key) in enumerate(R_VIAS):
            for p in shp(vl).each():
                lo, hi = pixels(L, p.bbox()), pixels(L + 1, p.bbox())
                m = (lo >= 0) & (hi >= 0)
                k = int(m.sum())
                if k:
                    ra.append(lo[m]); rb.append(hi[m]); rg.append(np.full(k, 1.0 / cut[key] / k))
        # Ports: device terminals. A contact cut (Cont, EmWind) of the net belongs to the
        # nearest device with a terminal on the net (the kit's device boxes leave out e.g. the
        # rppd heads, and neighbouring HBT boxes overlap on their shared ring), if within
        # PORT_REACH_UM; its Metal1 pixels are that device's port.
        on_net = [d.expanded_name() for d in top.each_device()
                  if any(d.net_for_terminal(t.id()) is not None and d.net_for_terminal(t.id()).cluster_id == net.cluster_id
                         for t in d.device_class().terminal_definitions())]
        reach = PORT_REACH_UM / ly.dbu
        port_px = {}
        for ln in R_CONTACTS:
            for p in shp(ln).each():
                b = p.bbox()
                c = b.center()
                dist = {dev: _box_distance(bbox_of[dev], c) for dev in on_net}
                if not dist:
                    break
                dev = min(dist, key=dist.get)
                if dist[dev] <= reach:
                    px = pixels(0, b)
                    port_px.setdefault(dev, []).append(px[px >= 0])
        ports = [(dev, np.unique(np.concatenate(v))) for dev, v in sorted(port_px.items())]
        ports = [(d, px) for d, px in ports if px.size]
        # The pin: the top cell's own pin-layer shapes carrying the net's label (kpex's
        # database has the PCells flattened, their pin shapes included).
        pin_px = [pixels(L, b)[pixels(L, b) >= 0] for L, b in top_pins.get(name.upper(), [])]
        pin_px = np.unique(np.concatenate(pin_px)) if pin_px else np.zeros(0, np.int64)
        if not ports or not pin_px.size:
            continue
        # Port nodes n.. n+P-1 tied to their pixels, pin node n+P tied to the pin pixels.
        P = len(ports)
        for k, (_, px) in enumerate(ports + [(None, pin_px)]):
            ra.append(px); rb.append(np.full(px.size, n + k)); rg.append(np.full(px.size, G_TIE))
        a, b, g = np.concatenate(ra), np.concatenate(rb), np.concatenate(rg)
        N = n + P + 1
        adj = sp.coo_matrix((g, (a, b)), shape=(N, N)).tocsr()
        adj = adj + adj.T
        # Keep the part connected to the pin (other islands carry no current at DC).
        _, comp = csg.connected_components(adj, directed=False)
        keep = np.flatnonzero(comp == comp[n + P])
        for k, (dev, _) in enumerate(ports):
            if comp[n + k] != comp[n + P]:
                raise OvError(f"net {name}: terminal of device {dev} has no metal path to the pin")
        adj = adj[keep][:, keep]
        lap = sp.diags(np.asarray(adj.sum(axis=1)).ravel()) - adj
        pos = {int(v): i for i, v in enumerate(keep)}
        ground = pos[n + P]
        free = np.setdiff1d(np.arange(keep.size), [ground])
        lu = spl.splu(lap[free][:, free].tocsc())
        where = {int(v): i for i, v in enumerate(free)}
        port_rows = [where[pos[n + k]] for k in range(P)]
        rhs = np.zeros((free.size, P))
        for k, r in enumerate(port_rows):
            rhs[r, k] = 1.0
        v = lu.solve(rhs)
        rp = v[port_rows, :]                      # port resistance matrix to the pin (ohm)
        gp = np.linalg.inv((rp + rp.T) / 2)       # port conductance, pin = reference
        gfull = np.zeros((P + 1, P + 1))
        gfull[:P, :P] = gp
        gfull[:P, P] = gfull[P, :P] = -gp.sum(axis=1)
        gfull[P, P] = gp.sum()
        result[name] = ([d for d, _ in ports], gfull, dict(pixels=int(keep.size), r_port_ohm=np.diag(rp).tolist()))
    return result


def wire_r_lines(name: str, ports: list[str], g, port_node: dict, rel_min: float = 1e-7) -> list[str]:
    """SPICE resistors realising conductance matrix g between the ports' nodes and pin `name`:
    R = -1/G_ij between every pair. Couplings below rel_min x the largest are left out (the
    solver's round-off; a reduced resistive network has no negative ones beyond that)."""
    nodes = [port_node[d] for d in ports] + [name]
    g_min = rel_min * float(np.max(np.abs(g)))
    out = []
    for i in range(len(nodes)):
        for j in range(i + 1, len(nodes)):
            gij = -g[i, j]
            if gij > g_min:
                out.append(f"RW{name}_{i}_{j} {nodes[i]} {nodes[j]} {1.0 / gij:.6g}")
            elif gij < -g_min:
                raise OvError(f"net {name}: wire network is not passive between ports {i} and {j} "
                              f"({gij:.3g} S)")
    return out


def read_place(path: Path) -> list:
    import csv
    with open(path) as f:
        return [dict(index=int(r["index"]), x_nm=float(r["x_nm"]), y_nm=float(r["y_nm"]),
                     nx=int(r["nx"])) for r in csv.DictReader(f)]


def wire_info(wire: dict) -> str:
    """Per extracted net: its ports and the range (least-greatest) of port-to-pin resistance."""
    return "; ".join(f"{k}: {len(p)} ports, R port-pin {min(i['r_port_ohm'])*1e3:.1f}-"
                     f"{max(i['r_port_ohm'])*1e3:.1f} mohm" for k, (p, _, i) in wire.items())


def worst_offset_nm(mapping: dict) -> float:
    """The largest distance between an extracted device and the placed unit it was matched to."""
    return max(m["offset_nm"] for m in mapping.values())


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--gds", type=Path, required=True)
    ap.add_argument("--cell", required=True, help="top cell (and .subckt name of the result)")
    ap.add_argument("--place", type=Path, required=True, help="<cell>.place.csv")
    ap.add_argument("--out", type=Path, required=True, help="post-layout netlist to write")
    ap.add_argument("--schematic", type=Path, help="LVS-style netlist (<cell>.cdl) for kpex's LVS")
    ap.add_argument("--kpex", type=Path, default=Path(sys.executable).parent / "kpex")
    ap.add_argument("--no-wire-r", action="store_true",
                    help="capacitances only (no wire resistance of the C, E, B, BB nets)")
    a = ap.parse_args(argv)
    tech = common.load_tech()
    common.pdk_dir(tech)
    for p in (a.gds, a.place):
        if not p.is_file():
            raise OvError(f"{p} not found")
    run_dir = a.out.parent / f"{a.out.stem}_kpex"
    net = run_kpex(a.kpex, a.gds, a.cell, run_dir, a.schematic)
    lvsdb = net.parent / f"{a.cell}.lvsdb.gz"
    if not lvsdb.is_file():
        raise OvError(f"kpex left no LVS database {lvsdb}")
    units = read_place(a.place)
    t0 = time.time()
    wire = {} if a.no_wire_r else wire_resistance(lvsdb, a.gds, a.cell, tech, ["C", "E", "B", "BB"])
    t_wire = time.time() - t0
    text, mapping = rewrite(net.read_text(), a.cell, device_centres(lvsdb), units, tech["models"]["npn"], wire)
    n_c = sum(1 for l in text.splitlines() if l.startswith("Cext"))
    c_tot = sum(float(l.split()[3].rstrip("f")) for l in text.splitlines() if l.startswith("Cext"))
    n_r = sum(1 for l in text.splitlines() if l.startswith("RW"))
    if wire:
        rinfo = wire_info(wire)
        wdesc = f"wire R of {', '.join(wire)} ({n_r} resistors, {t_wire:.1f} s; {rinfo})"
    else:
        wdesc = "wire R not extracted"
    header = (f"* {a.cell}: post-layout netlist from {a.gds.name} (klayout-pex KPEX/2.5D CC, "
              f"{n_c} capacitors, {c_tot:.2f} fF total; {wdesc})\n"
              f"* units matched to placement by emitter centre, worst offset "
              f"{worst_offset_nm(mapping):.0f} nm\n")
    tmp = a.out.with_suffix(".tmp")
    tmp.write_text(header + text)
    tmp.replace(a.out)
    print(f"wrote {a.out}: {len(mapping)} units, {n_c} parasitic capacitors ({c_tot:.2f} fF); {wdesc}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except OvError as e:
        common.die(str(e))
