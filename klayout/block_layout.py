# Block layout of a two-stage CE rival (ce2): the stage arrays (ovarray array GDS), every line
# of the own line model (ovarray tline --gds, drawn here at the model's length less its riser),
# the match and bypass cap_cmim, the stabilising, reference and degeneration rppd, the reference
# npn13G2 (kit PCells, instantiated), two dac5 cells, the ground, VCC and the pins.
# Run by ovflow/layout/block.py:  klayout -zz -rd facts=FACTS.json -r block_layout.py
# facts: the rendered netlist's elements and values, the cells to place, where to write.
#
# Floorplan (x right, y up; um), the signal left to right along the "spine" at the arrays'
# base-pin height:  IN - Cin - n1 - Rs1 - [driver] - c1 (its top edge) - Cis - n2 - Rs2 -
# [output] - c2 - Co - OUT. Every shunt stub rises from its node: a riser of the line's width
# straight up to the stub field at Y_STUB, then the drawn line (straight or folded), its far
# end on its bypass cap_cmim (VCC or the stage's bias node) or on the ground (out_shunt_b).
# The arrays' emitter buses and substrate rings meet a Metal1 ground band below them; two
# Metal1 columns carry it up to the lines' own slotted grounds. The bias references sit right
# of each array's sense pin ES; the DACs below the ground band; each bias node is a Metal3
# wire from the DAC's output through the reference up to its bypass cap.
import json
import subprocess
import sys
import pya

F = json.load(open(facts))  # noqa: F821
OUT = F["out_gds"]
# A planted layout fault (ovflow/layout/block.py --fault): stub_open (out_shunt_b's grounded
# end left open), mim_missing (the interstage MIM not placed), small_output (the driver's
# array in the output's place), line_short (a stack from a line down to its ground), spacing
# (TopMetal2 1 um beside a line). None: the block as designed.
FAULT = F.get("fault")
NM = 1000  # nm per um

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell(F["name"])

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
GDS = dict(Metal1=(8, 0), Metal2=(10, 0), Metal3=(30, 0), Metal4=(50, 0), Metal5=(67, 0),
           TopMetal1=(126, 0), TopMetal2=(134, 0))
PIN = {k: (v[0], 2) for k, v in GDS.items()}
LBL = {k: (v[0], 25) for k, v in GDS.items()}
# cut level between METALS[i] and METALS[i+1]: layer, size, space, enclosure below/above (nm)
CUTS = [((19, 0), 190, 290, 50, 50), ((29, 0), 190, 290, 50, 50), ((49, 0), 190, 290, 50, 50),
        ((66, 0), 190, 290, 50, 50), ((125, 0), 420, 540, 100, 420), ((133, 0), 900, 1060, 500, 500)]
MIN_W = dict(Metal1=160, Metal2=200, Metal3=200, Metal4=200, Metal5=200, TopMetal1=1640, TopMetal2=2000)
W = int(round(F["line_width_um"] * NM))  # line width


def fail(msg):
    sys.stderr.write(f"block_layout.py: {msg}\n")
    sys.exit(1)


def L(name):
    return ly.layer(*GDS[name])


def g5(v):
    """Onto the 5 nm manufacturing grid."""
    return int(round(v / 5.0)) * 5


def box(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = g5(x0), g5(y0), g5(x1), g5(y1)
    top.shapes(L(layer) if isinstance(layer, str) else ly.layer(*layer)).insert(
        pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def stack(x0, y0, x1, y1, lo, hi):
    """Metal on every level from lo to hi over the box, and a full cut field at each level
    between (cuts kept inside every metal by its enclosure)."""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    for i in range(i0, i1 + 1):
        box(METALS[i], x0, y0, x1, y1)
    for i in range(i0, i1):
        layer, s, sp, e_lo, e_hi = CUTS[i]
        e = max(e_lo, e_hi)
        ax0, ay0, ax1, ay1 = x0 + e, y0 + e, x1 - e, y1 - e
        nx = max(0, (ax1 - ax0 + sp) // (s + sp))
        ny = max(0, (ay1 - ay0 + sp) // (s + sp))
        if nx == 0 or ny == 0:
            fail(f"stack {METALS[i]}-{METALS[i + 1]} at ({x0}, {y0}) too small for one cut")
        ox = g5(ax0 + ((ax1 - ax0) - (nx * s + (nx - 1) * sp)) // 2 + 2)
        oy = g5(ay0 + ((ay1 - ay0) - (ny * s + (ny - 1) * sp)) // 2 + 2)
        for a in range(nx):
            for b in range(ny):
                cx, cy = ox + a * (s + sp), oy + b * (s + sp)
                box(layer, cx, cy, cx + s, cy + s)


def label(metal, text, x0, y0, x1, y1):
    box(PIN[metal], x0, y0, x1, y1)
    top.shapes(ly.layer(*LBL[metal])).insert(pya.Text(text, pya.Trans(pya.Point((x0 + x1) // 2, (y0 + y1) // 2))))


_copied = {}


def cell_from(path, cell):
    """A cell (with its hierarchy) copied from a GDS file into the block, once per file."""
    if (path, cell) not in _copied:
        src = pya.Layout()
        src.read(path)
        c = src.cell(cell)
        if c is None:
            fail(f"no cell {cell} in {path}")
        new = ly.create_cell(cell)
        new.copy_tree(c)
        _copied[(path, cell)] = new
    return _copied[(path, cell)]


def place_gds(path, cell, x, y, rot=0):
    """Place a cell from a GDS file (cell_from); returns (cell, transformation)."""
    new = cell_from(path, cell)
    t = pya.Trans(rot, False, g5(x), g5(y))
    top.insert(pya.CellInstArray(new.cell_index(), t))
    return new, t


def pcell(name, params, x, y, rot=0):
    c = ly.create_cell(name, "SG13_dev", params)
    if c is None:
        fail(f"PCell {name} not found (KLAYOUT_PATH?)")
    t = pya.Trans(rot, False, g5(x), g5(y))
    top.insert(pya.CellInstArray(c.cell_index(), t))
    return c, t


def pins_of(cell):
    """{label: box} of a placed cell's pin shapes (labels on the layers' text purpose)."""
    out = {}
    for mname in METALS:
        lt = ly.layer(*LBL[mname])
        lp = ly.layer(*PIN[mname])
        texts = [s.text for s in cell.shapes(lt).each() if s.is_text()]
        shapes = [s.bbox() for s in cell.shapes(lp).each()]
        for t in texts:
            for b in shapes:
                if b.contains(pya.Point(t.x, t.y)):
                    out[t.string] = (mname, b)
    return out


def um(v):
    return int(round(v * NM))


# ---- arrays ----------------------------------------------------------------------------
ARR = F["arrays"]
GAP = um(110)        # between the two arrays: interstage MIM, n2's riser, the reference
X_D = um(150)        # driver's left edge
drv, tdrv = place_gds(ARR["driver"]["gds"], ARR["driver"]["cell"], X_D, 0)
X_O = X_D + drv.bbox().width() + GAP
o_arr = ARR["driver"] if FAULT == "small_output" else ARR["output"]
out_c, tout = place_gds(o_arr["gds"], o_arr["cell"], X_O, 0)
pd = {k: (m, b.transformed(tdrv)) for k, (m, b) in pins_of(drv).items()}
po = {k: (m, b.transformed(tout)) for k, (m, b) in pins_of(out_c).items()}
for need in ("C", "B", "E", "SUB", "BB", "ES"):
    if need not in pd or need not in po:
        fail(f"array pin {need} not found")
Y_STUB = max(pd["C"][1].top, po["C"][1].top) + um(55)   # the stub field's bottom (ports A)

report = {"lines": {}, "elements": {}}


def tm2(x0, y0, x1, y1):
    box("TopMetal2", x0, y0, x1, y1)


# ---- series MIM in a TopMetal2 line -------------------------------------------------------
def series_mim(role, x, yc):
    """cap_cmim whose top plate (TopMetal1) takes the line from the left through TopVia2 and
    whose bottom plate (Metal5) leaves to the right through TopVia1, a TopMetal1 island and
    TopVia2. Returns (x of the left TopMetal2 landing, x where the right TopMetal2 starts)."""
    w, l = um(F["caps"][role]["w_um"]), um(F["caps"][role]["l_um"])
    y0 = yc - l // 2
    if not (FAULT == "mim_missing" and role == "mid_series"):
        pcell("cmim", {"w": f"{F['caps'][role]['w_um']:.3f}u", "l": f"{F['caps'][role]['l_um']:.3f}u"}, x, y0)
    # input: TopVia2 field on the plate's left part
    stack(x + 200, y0 + 200, x + min(w, um(6)) - 200, y0 + l - 200, "TopMetal1", "TopMetal2")
    # bottom plate out to the right: Metal5 tongue, TopVia1 to an island, TopVia2 up
    gap_tm1 = um(2.0)
    x_is = x + w + gap_tm1
    box("Metal5", x + w, y0, x_is + um(8), y0 + l)
    stack(x_is, y0, x_is + um(8), y0 + l, "Metal5", "TopMetal1")
    stack(x_is, y0, x_is + um(8), y0 + l, "TopMetal1", "TopMetal2")
    report["elements"][role] = dict(kind="cap_cmim", w_um=w / NM, l_um=l / NM)
    return x, x_is


# ---- stub: riser + drawn line + far end --------------------------------------------------
# A tail of the line's width beyond end B (past the resistor-marked piece) carries the
# landing on the far node (cap plate or ground); riser and tail count to the model's length.
TAIL = um(10)

def draw_stub(key, x, riser_from_y):
    """The stub `key` rising at x from its node at riser_from_y: a TopMetal2 riser (its
    centreline counts to the model's length) up to Y_STUB, where the drawn line starts (port
    A). Returns the tail's end (x, y, direction +1 up / -1 down) and the line cell's bbox."""
    model = F["lines"][key]["length_um"]
    riser = (Y_STUB - riser_from_y) / NM
    length = model - riser - TAIL / NM
    if length < 20:
        fail(f"line {key}: riser {riser:.1f} um leaves {length:.1f} um of its {model} um")
    gds = F["work"] + f"/tl_{key}.gds"
    cmd = [F["ovarray"], "tline", "--metal", F["line_metal"], "--ground", F["line_ground"],
           "--width", f"{F['line_width_um']:.4f}", "--length", f"{length:.4f}", "--gds", gds,
           "--name", f"tl_{key}", "--max-run", f"{F['max_run_um']:g}"]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        fail(f"line {key}: {r.stderr.strip()}")
    src = pya.Layout()
    src.read(gds)
    c = src.top_cell()
    # end B from its pin label; port A is the lower end of the strip at x = 0
    lt = src.layer(*LBL[F["line_metal"]])
    pb = next((s.text.x, s.text.y) for s in c.shapes(lt).each() if s.is_text() and s.text.string == "B")
    ya_port = min(b.bbox().bottom for b in pya.Region(c.begin_shapes_rec(src.layer(*GDS["TopMetal2"]))).each()
                  if b.bbox().left <= 0 <= b.bbox().right)
    new = ly.create_cell(f"tl_{key}")
    new.copy_tree(c)
    # labels of the line cell would leak its pin names into the block: drop them
    for mname in METALS:
        for lay in (LBL[mname], PIN[mname]):
            li = ly.find_layer(*lay)
            if li is not None:
                new.shapes(li).clear()
    dx, dy = g5(x), g5(Y_STUB - ya_port)
    top.insert(pya.CellInstArray(new.cell_index(), pya.Trans(dx, dy)))
    tm2(x - W // 2, riser_from_y, x + W // 2, Y_STUB)
    # the end B (pin label 0.5 um inside it) and a tail of TAIL beyond, away from the line
    xb, yb_lbl = pb[0] + dx, pb[1] + dy
    strip = pya.Region(new.begin_shapes_rec(ly.layer(*GDS["TopMetal2"]))).transformed(pya.Trans(dx, dy))
    at_b = [p.bbox() for p in strip.each() if p.bbox().contains(pya.Point(xb, yb_lbl))][0]
    up = yb_lbl > at_b.center().y
    yend = at_b.top if up else at_b.bottom
    sgn = 1 if up else -1
    tm2(xb - HW, yend, xb + HW, yend + sgn * TAIL)
    far = (xb, yend + sgn * TAIL, sgn)     # the tail's end and its direction (+1 up)
    text = r.stdout
    report["lines"][key] = dict(model_um=model, riser_um=riser, tail_um=TAIL / NM, drawn_um=length,
                                stdout=text.strip().splitlines()[-2:])
    bb = new.bbox().transformed(pya.Trans(dx, dy))
    g = pya.Region(new.begin_shapes_rec(ly.layer(*GDS[F["line_ground"]]))).transformed(pya.Trans(dx, dy))
    low = min((p.bbox() for p in g.each()), key=lambda b: b.bottom)
    report.setdefault("_gband", []).append((low.bottom, low.top))
    return far, bb


# ---- device helpers ------------------------------------------------------------------------
EXT = um(4.0)   # Metal1 tongue from a device terminal to its stack


def rppd_at(role, x, yc):
    """rppd of F['res'][role] with its body centred at height yc, left edge x (current along
    y). Returns (lower tongue box, upper tongue box) on Metal1, each EXT long."""
    r = F["res"][role]
    w, l = um(r["w_um"]), um(r["l_um"])
    y0 = yc - l // 2
    pcell("rppd", {"w": f"{r['w_um']:.3f}u", "l": f"{r['l_um']:.3f}u", "b": "0"}, x, y0)
    lo = (x + 20, y0 - 430 - EXT, x + w - 20, y0 - 130)
    hi = (x + 20, y0 + l + 130, x + w - 20, y0 + l + 430 + EXT)
    box("Metal1", *lo)
    box("Metal1", *hi)
    report["elements"][role] = dict(kind="rppd", w_um=r["w_um"], l_um=r["l_um"])
    return lo, hi


def npn_at(role, x, y):
    """npn13G2 (Nx from facts) centred at (x, y): tongues for C (Metal1, up), B (Metal1,
    down), E (Metal2, right)."""
    nx = F["refs"][role]["nx"]
    pcell("npn13G2", {"Nx": nx}, x, y)
    if nx != 1:
        fail("reference HBTs other than Nx=1 are not drawn yet")
    c = (x - 925, y + 1010, x + 925, y + 1250 + um(5))
    b = (x - 975, y - 1260 - um(5), x + 975, y - 1020)
    e = (x - 925, y - 785, x + 925 + um(5), y + 770)
    box("Metal1", *c)
    box("Metal1", *b)
    box("Metal2", *e)
    report["elements"][f"ref_{role}"] = dict(kind="npn13G2", nx=nx)
    return c, b, e


def bypass_cap(role, x0, y0):
    """The 5 pF bypass cap_cmim with its lower-left MIM corner at (x0, y0); its bottom plate
    (Metal5) leaves to the left on a tongue with a stack down to Metal1 (the ground). Returns
    the plate box (TopMetal1)."""
    c = F["caps"][role]
    w, l = um(c["w_um"]), um(c["l_um"])
    pcell("cmim", {"w": f"{c['w_um']:.3f}u", "l": f"{c['l_um']:.3f}u"}, x0, y0)
    box("Metal5", x0 - um(12), y0, x0, y0 + um(10))
    stack(x0 - um(12), y0, x0 - um(3), y0 + um(10), "Metal1", "Metal5")
    report["elements"][role] = dict(kind="cap_cmim", w_um=c["w_um"], l_um=c["l_um"])
    return (x0, y0, x0 + w, y0 + l)


# ---- the spine ------------------------------------------------------------------------------
yb_d = pd["B"][1].center().y
yb_o = po["B"][1].center().y
yc_d = pd["C"][1].center().y
yc_o = po["C"][1].center().y
HW = W // 2
X_S = [um(60), X_D + drv.bbox().width() // 2, 0, X_O + out_c.bbox().width() // 2, 0]
# neighbouring lines' grounds (+-44 um for a straight line) must not overlap
X_S[2] = max((X_D + drv.bbox().width() + X_O) // 2, X_S[1] + um(92))
X_S[3] = max(X_S[3], X_S[2] + um(92))
if X_S[3] + HW > X_O + out_c.bbox().width():
    fail("stub 4's riser would miss the output array's collector edge")
X_S[4] = X_S[3] + um(92)

# IN -> Cin -> n1 (stub 1) -> Rs1 -> driver B (BB tied)
xl, xr = series_mim("in_series", um(14), yb_d)
tm2(0, yb_d - HW, xl + um(6), yb_d + HW)
label("TopMetal2", "IN", 0, yb_d - HW, um(2), yb_d + HW)
lo, hi = rppd_at("stab_driver", X_S[0] + HW + um(20), yb_d)
tm2(xr, yb_d - HW, lo[2], yb_d + HW)                          # n1 over Rs1's lower tongue
stack(lo[0], lo[1], lo[2], lo[3], "Metal1", "TopMetal2")
stack(hi[0], hi[1], hi[2], hi[3], "Metal1", "Metal4")
far1, bb1 = draw_stub("in_shunt_b", X_S[0], yb_d)


def base_feed(hi, pins, x_arr):
    """Metal4 from a stabilising rppd's upper tongue into the array's B pin, and the BB pin
    tied to it (Metal2 -> Metal4 stack left of the array)."""
    bm = pins["B"][1]
    bbm = pins["BB"][1]
    xs = x_arr - um(6)
    box("Metal4", hi[2], hi[1], xs + um(4), hi[3])             # tongue level
    box("Metal4", xs, bm.bottom, xs + um(4), max(hi[3], bbm.top))  # riser at xs
    box("Metal4", xs, bm.bottom, bm.right, bm.top)              # into B
    stack(xs, bbm.bottom, xs + um(4), bbm.top, "Metal2", "Metal4")
    box("Metal2", xs, bbm.bottom, bbm.right, bbm.top)           # into BB


base_feed(hi, pd, X_D)
# driver C (c1): riser for stub 2 from its top edge; TopMetal2 right to Cis
far2, bb2 = draw_stub("mid_shunt_a", X_S[1], pd["C"][1].top)
x_cis = X_D + drv.bbox().width() + um(10)
xl, xr = series_mim("mid_series", x_cis, yc_d)
tm2(pd["C"][1].right - um(10), yc_d - HW, xl + um(6), yc_d + HW)
# n2: from Cis's island to stub 3's riser and down onto Rs2's upper tongue
lo, hi = rppd_at("stab_output", X_S[2] + HW + um(6), yb_o)
tm2(xr, yc_d - HW, max(hi[2], X_S[2] + HW), yc_d + HW)
tm2(hi[0], hi[1], hi[2], yc_d)
stack(hi[0], hi[1], hi[2], hi[3], "Metal1", "TopMetal2")
stack(lo[0], lo[1], lo[2], lo[3], "Metal1", "Metal4")
far3, bb3 = draw_stub("mid_shunt_b", X_S[2], yc_d + HW)
base_feed((lo[0], lo[1], lo[2], lo[3]), po, X_O)
# output C (c2): stub 4, Co, OUT with stub 5
far4, bb4 = draw_stub("out_shunt_a", X_S[3], po["C"][1].top)
x_co = X_O + out_c.bbox().width() + um(10)
xl, xr = series_mim("out_series", x_co, yc_o)
tm2(po["C"][1].right - um(10), yc_o - HW, xl + um(6), yc_o + HW)
far5, bb5 = draw_stub("out_shunt_b", X_S[4], yc_o + HW)
X_END = max(bb5.right, X_S[4] + um(60))
tm2(xr, yc_o - HW, X_END, yc_o + HW)
label("TopMetal2", "OUT", X_END - um(2), yc_o - HW, X_END, yc_o + HW)
# stub 5's far end on the ground: a stack on its tail down to the line's own ground
t0 = far5[1] - far5[2] * (TAIL - um(2))
if FAULT != "stub_open":
    stack(far5[0] - HW, min(t0, far5[1]), far5[0] + HW, max(t0, far5[1]), "Metal1", "TopMetal2")
if FAULT == "line_short":
    stack(X_S[1] - um(3), Y_STUB + um(20), X_S[1] + um(3), Y_STUB + um(26), "Metal1", "TopMetal2")
if FAULT == "spacing":
    tm2(X_S[0] + HW + um(1), Y_STUB + um(50), X_S[0] + HW + um(6), Y_STUB + um(60))

# ---- bypass caps at the far ends ----------------------------------------------------------
plates = {}
for key, far, role in (("in_shunt_b", far1, "cbb1"), ("mid_shunt_a", far2, "cvcc_a"),
                       ("mid_shunt_b", far3, "cbb2"), ("out_shunt_a", far4, "cvcc_b")):
    c = F["caps"][role]
    w = um(c["w_um"])
    if far[2] != 1:
        fail(f"line {key} ends downward; its cap is drawn above it")
    x0 = far[0] - w // 2
    y0 = far[1] - TAIL + um(2)
    plates[key] = bypass_cap(role, x0, y0)
    # the tail onto the plate through TopVia2 (beyond end B only)
    stack(far[0] - HW, y0 + um(0.5), far[0] + HW, far[1], "TopMetal1", "TopMetal2")

# ---- VCC: TopMetal2 over both collector-feed caps ------------------------------------------
pa, pb = plates["mid_shunt_a"], plates["out_shunt_a"]
y_rail = max(pa[3], pb[3], plates["in_shunt_b"][3]) + um(20)
for p in (pa, pb):
    xm = (p[0] + p[2]) // 2
    stack(xm - um(6), p[3] - um(14), xm + um(6), p[3] - um(2), "TopMetal1", "TopMetal2")
    tm2(xm - um(6), p[3] - um(14), xm + um(6), y_rail + um(12))
tm2((pa[0] + pa[2]) // 2 - um(6), y_rail, (pb[0] + pb[2]) // 2 + um(6), y_rail + um(12))
label("TopMetal2", "VCC", (pa[0] + pa[2]) // 2 - um(6), y_rail, (pa[0] + pa[2]) // 2 + um(6), y_rail + um(12))

# ---- ground: band under the arrays, columns up to the lines' grounds ----------------------
Y_G0, Y_G1 = -um(27), -um(2)   # 25 um: with the substrate-ring strap the band stays under 30 um (Slt.c)
X_G0, X_G1 = -um(30), X_END + um(30)
BAR = um(28)


def m1_bars_h(x0, x1, y0, y1):
    """Metal1 from x0 to x1 and y0 to y1 as horizontal bars of at most BAR, 2 um slits."""
    y = y0
    while y < y1:
        box("Metal1", x0, y, x1, min(y + BAR, y1))
        y += BAR + um(2)


def m1_bars_v(x0, x1, y0, y1):
    x = x0
    while x < x1:
        box("Metal1", x, y0, min(x + BAR, x1), y1)
        x += BAR + um(2)


m1_bars_h(X_G0, X_G1, Y_G0, Y_G1)
for pins, t_arr in ((pd, tdrv), (po, tout)):
    e = pins["E"][1]
    # emitter bus (TopMetal1) down to the band: TopMetal1 tongue below the array, stack
    box("TopMetal1", e.left, Y_G1 - um(8), e.right, e.top)
    stack(e.left, Y_G1 - um(8), e.right, Y_G1, "Metal1", "TopMetal1")
    # substrate ring: Metal1 up onto its lower side
    s = pins["SUB"][1]
    box("Metal1", s.left, Y_G1, s.right, s.bottom + 300)
y_lines = min(b.bottom for b in (bb1, bb2, bb3, bb4, bb5))
m1_bars_v(X_G0, X_G0 + BAR, Y_G0, y_lines + um(30))
m1_bars_v(X_G1 - BAR, X_G1, Y_G0, y_lines + um(30))
# each line's lowest ground band continues across the stub field (all at the same height)
bands = set(report.pop("_gband"))
if len(bands) != 1:
    fail(f"the lines' lowest ground bands differ: {sorted(bands)}")
gb0, gb1 = bands.pop()
box("Metal1", X_G0, gb0, X_G1, gb1)
label("Metal1", "GND", X_G0, Y_G0, X_G0 + um(4), Y_G0 + um(4))

# ---- bias references and DACs ------------------------------------------------------------
# Per stage: the reference npn13G2 right of the array's sense pin ES, Rr (bias node -> its
# base) left of it, Re (its emitter -> ground) right of it; its emitter is the sense bus.
# The bias node is a Metal3 wire from the DAC's output (below the ground band) up past the
# reference to the tongue of the stage's bypass cap.
Y_M3 = Y_STUB - um(15)          # Metal3 run under the stub field's ground band


def reference(stage, pins, x_q, y_q, x_up, cap_plate):
    c, b, e = npn_at(stage, x_q, y_q)
    rr = F["res"][f"rref_{stage}"]
    lo_r, hi_r = rppd_at(f"rref_{stage}", x_q - um(8) - um(rr["w_um"]), y_q)
    # Rr: upper tongue to the collector (bias node), lower tongue to the base
    box("Metal1", hi_r[0], hi_r[1], c[2], hi_r[3])
    box("Metal1", hi_r[2] - 300, c[1], c[2], hi_r[3])
    box("Metal1", lo_r[0], b[1], b[2], lo_r[3])
    box("Metal1", lo_r[0], b[1], lo_r[2], lo_r[3])
    # Re right of the HBT: upper tongue to the emitter (Metal2 -> Metal1), lower to ground
    lo_e, hi_e = rppd_at(f"reref_{stage}", e[2] + um(4), y_q)
    stack(e[2] - um(2), e[1], e[2], e[3], "Metal1", "Metal2")
    box("Metal1", e[2] - um(2), hi_e[1], hi_e[2], hi_e[3])
    box("Metal1", e[2] - um(2), e[1], e[2], hi_e[3])
    box("Metal1", lo_e[0], Y_G1 - um(1), lo_e[2], lo_e[3])    # down into the ground band
    # sense bus: Metal2 from the emitter tongue to the array's ES pin
    es = pins["ES"][1]
    box("Metal2", es.left, es.bottom, e[0] + um(2), es.top)
    box("Metal2", e[0], es.bottom, e[0] + um(2), e[3])
    # bias node: a stack on the collector tongue's top up to Metal3, Metal3 up to Y_M3, over to
    # x_up, up to the cap's TopMetal1 tongue and down to Metal3 there
    ct = (c[0], c[3] - um(2), c[2], c[3])
    box("Metal1", c[0], c[3] - um(2), c[2], c[3])
    stack(ct[0] - um(1), ct[1], ct[2] + um(1), ct[3] + um(1), "Metal1", "Metal3")
    xm = (ct[0] + ct[2]) // 2
    box("Metal3", xm - um(1), ct[1], xm + um(1), Y_M3 + um(1))
    box("Metal3", min(xm, x_up) - um(1), Y_M3 - um(1), max(xm, x_up) + um(1), Y_M3 + um(1))
    tx0, ty0 = cap_plate[2], cap_plate[1] + um(20)
    box("TopMetal1", tx0 - um(2), ty0, tx0 + um(12), ty0 + um(12))
    stack(tx0 + um(3), ty0, tx0 + um(12), ty0 + um(12), "Metal3", "TopMetal1")
    box("Metal3", x_up - um(1), Y_M3 - um(1), x_up + um(1), ty0 + um(6))
    box("Metal3", x_up - um(1), ty0 + um(5), tx0 + um(8), ty0 + um(7))
    return ct


def dac(k, x, y_top, node_x, node_y, y_vdac):
    """dac5 below the ground band, its top edge at y_top; output (Metal2) to a Metal3 wire up
    to the reference's collector stack column node_x; bits as block pins; ground (Metal1) up
    into the ground band; supply (Metal1 -> Metal4) down to the VDAC rail at y_vdac."""
    bb = cell_from(F["dac"]["gds"], F["dac"]["cell"]).bbox()
    dy = g5(y_top - bb.top)
    d, t = place_gds(F["dac"]["gds"], F["dac"]["cell"], x, dy)
    pins = {k2: (m, b2.transformed(t)) for k2, (m, b2) in pins_of(d).items()}
    bbt = bb.transformed(t)
    for i in range(5):
        m, b2 = pins[f"b{i}"]
        label(m, f"D{k}_{i}", b2.left, b2.bottom, b2.right, b2.top)
    m, b2 = pins["gnd"]
    box("Metal1", b2.left - um(6), b2.bottom, b2.left, b2.top)
    box("Metal1", b2.left - um(6), b2.bottom, b2.left - um(3), Y_G0 + um(2))
    m, b2 = pins["vcc"]
    box("Metal1", b2.left - um(1.6), b2.bottom, b2.right, b2.top)
    stack(b2.left - um(1.6), b2.bottom, b2.left - um(0.6), b2.top, "Metal1", "Metal4")
    box("Metal4", b2.left - um(1.6), y_vdac - um(2), b2.left - um(0.6), b2.top)
    m, b2 = pins["iout"]
    # out of the cell on Metal2 (its own vias sit at the pin), then up to Metal3
    xl = bbt.left - um(6)
    box("Metal2", xl, b2.bottom, b2.right, b2.top)
    stack(xl, b2.bottom - um(1), xl + um(2), b2.top + um(1), "Metal2", "Metal3")
    # Metal3 around the cell (it has Metal3 of its own): down its left side, under it,
    # right to the node's column and up
    yb = bbt.bottom - um(4)
    box("Metal3", xl, yb - um(1), xl + um(2), b2.top + um(1))
    box("Metal3", xl, yb - um(1), node_x + um(1), yb + um(1))
    if node_x < bbt.right + um(3):
        fail("the DAC's output column runs under the DAC")
    box("Metal3", node_x - um(1), yb - um(1), node_x + um(1), node_y)
    report["elements"][f"dac{k}"] = dict(kind="dac5", cell=F["dac"]["cell"])
    return bbt


Y_DAC = Y_G0 - um(20)
Y_VDAC = Y_DAC - um(40)
vdac_x = []
for k, (stage, pins, x_arr_r, cap_key) in enumerate((("driver", pd, X_D + drv.bbox().width(), "in_shunt_b"),
                                                     ("output", po, X_O + out_c.bbox().width(), "mid_shunt_b")), 1):
    x_q = x_arr_r + um(30)
    ct = reference(stage, pins, x_q, um(40), x_q + um(12) if k == 1 else x_q + um(14), plates[cap_key])
    bbd = dac(k, x_arr_r - um(110), Y_DAC, (ct[0] + ct[2]) // 2, ct[3], Y_VDAC)
    vdac_x.append(bbd.left - um(3))
box("Metal4", min(vdac_x) - um(2), Y_VDAC - um(2), max(vdac_x) + um(2), Y_VDAC + um(2))
label("Metal4", "VDAC", min(vdac_x) - um(2), Y_VDAC - um(2), min(vdac_x) + um(2), Y_VDAC + um(2))

report["bbox_um"] = [top.bbox().left / NM, top.bbox().bottom / NM, top.bbox().right / NM, top.bbox().top / NM]
opt = pya.SaveLayoutOptions()
opt.write_context_info = False
ly.write(OUT, opt)
json.dump(report, open(F["report"], "w"), indent=1)
print(f"block_layout.py: {F['name']} bbox {report['bbox_um']} -> {OUT}")
