# dac5 cell layout: kit PCells (SG13_dev pmos/nmos/rppd/ntap1/ptap1) placed and wired here.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r klayout/dac5_layout.py \
#        -rd out=build/dac5/dac5.gds -rd rl_um=25
# Floorplan (y up), one vertical slice per weight, left to right b0 b1 b2 b3 b4 fixed master:
#   VCC rail (M1, ntaps)          <- sources of the current-source row
#   row A: unit current sources (pmos l=1u, 8u fingers), drain strap M2, gate bar -> pg trunk M2
#   iout trunk (M2)
#   row B: switches (pmos l=0.13u, 4u fingers), strap d_i (M2), strap iout (M2), gate bar bn_i
#   VCC rail C (M1)
#   row C: bit inverters (pmos over nmos, shared poly, input pad b_i on M1)
#   GND rail (M1, ptaps)
# and the master rppd at the right end, outside the NWell. Wiring: M1 local, M2 horizontal,
# M3 vertical. The source row sits in one NWell with the switches so every unit sees the same
# well; the binary weights are contiguous finger blocks (gradient-minded ordering: the fixed
# block and the MSB sit next to the master; see docs/trim.md for what a full common-centroid
# split would add).
import pya

out = globals().get("out", "dac5.gds")
rl_um = float(globals().get("rl_um", "25"))
topname = globals().get("top", "dac5")

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell(topname)

L = {n: ly.layer(*ld) for n, ld in dict(
    Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), Metal1=(8, 0), Metal1_pin=(8, 2),
    Metal1_lbl=(8, 25), Via1=(19, 0), Metal2=(10, 0), Metal2_pin=(10, 2), Metal2_lbl=(10, 25),
    Via2=(29, 0), Metal3=(30, 0), NWell=(31, 0)).items()}

VIA = 190          # Via1/Via2 size
PAD = 290          # metal pad around a via: 50 nm enclosure on every side
WIRE = 300         # M2/M3 wire width: 55 nm enclosure of a via across it


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(kind, cx, cy):
    """Via1 (M1-M2) or Via2 (M2-M3) centred at (cx, cy) with metal pads on both sides."""
    h = VIA // 2
    p = PAD // 2
    lo, vl, hi = {"v1": ("Metal1", "Via1", "Metal2"), "v2": ("Metal2", "Via2", "Metal3")}[kind]
    box(vl, cx - h, cy - h, cx + h, cy + h)
    box(lo, cx - p, cy - p, cx + p, cy + p)
    box(hi, cx - p, cy - p, cx + p, cy + p)


def stack(cx, cy):
    """Via1 + Via2 at one spot; the M2 landing is 0.4 x 0.4 um for the M2 minimum area."""
    via("v1", cx, cy)
    via("v2", cx, cy)
    box("Metal2", cx - 200, cy - 200, cx + 200, cy + 200)


def hwire(layer, x1, x2, yc, w=WIRE):
    box(layer, min(x1, x2) - PAD // 2, yc - w // 2, max(x1, x2) + PAD // 2, yc + w // 2)


def vwire(layer, xc, y1, y2, w=WIRE):
    box(layer, xc - w // 2, min(y1, y2) - PAD // 2, xc + w // 2, max(y1, y2) + PAD // 2)


def label(layer, text, x, y, pin_box):
    top.shapes(L[layer + "_pin"]).insert(pya.Box(*pin_box))
    top.shapes(L[layer + "_lbl"]).insert(pya.Text(text, pya.Trans(pya.Point(x, y))))


def um(x):
    return f"{x:.3f}u"


class Mos:
    """A kit mos PCell at (x, y) (active lower-left corner), ng fingers of wf nm, length l nm.
    Column k (0..ng) is a source/drain M1 strip at x + k*pitch .. +300 nm."""

    def __init__(self, kind, wf, l, ng, x, y):
        self.wf, self.l, self.ng, self.x, self.y = wf, l, ng, x, y
        self.pitch = l + 380
        c = ly.create_cell(kind, "SG13_dev", {"w": um(wf * ng / 1000), "l": um(l / 1000), "ng": ng})
        if c is None:
            raise RuntimeError(f"PCell {kind} not found (KLAYOUT_PATH?)")
        top.insert(pya.CellInstArray(c.cell_index(), pya.Trans(pya.Point(x, y))))
        self.width = ng * self.pitch + 300

    def col_x(self, k):
        """Centre x of column k."""
        return self.x + k * self.pitch + 150

    def cols(self, parity):
        return [k for k in range(self.ng + 1) if k % 2 == parity]

    def gate_x(self, k):
        return self.x + 340 + k * self.pitch

    def gate_bar(self, side):
        """Poly bar joining all gates below ('bot') or above ('top') the active, contacts and
        an M1 bar over it; returns the M1 bar centre y and x span."""
        x1 = self.gate_x(0) - 100
        x2 = self.gate_x(self.ng - 1) + self.l + 100
        if x2 - x1 < 400:
            x2 = x1 + 400
        if side == "bot":
            py1, py2 = self.y - 500, self.y - 180
            my1, my2 = self.y - 500, self.y - 200
        else:
            py1, py2 = self.y + self.wf + 180, self.y + self.wf + 500
            my1, my2 = self.y + self.wf + 200, self.y + self.wf + 500
        box("GatPoly", x1, py1, x2, py2)
        cy = (py1 + py2) // 2
        n = max(1, (x2 - x1 - 140) // 340)
        for i in range(n):
            cx = x1 + 70 + i * 340
            box("Cont", cx, cy - 80, cx + 160, cy + 80)
        box("Metal1", x1, my1, x2, my2)
        return (my1 + my2) // 2, x1, x2

    def strap(self, parity, yc):
        """M2 strap at height yc over the columns of one parity, Via1 on each."""
        ks = self.cols(parity)
        for k in ks:
            via("v1", self.col_x(k), yc)
        hwire("Metal2", self.col_x(ks[0]), self.col_x(ks[-1]), yc)
        if len(ks) == 1:   # a lone pad: stretch it to the M2 minimum area
            box("Metal2", self.col_x(ks[0]) - 250, yc - WIRE // 2, self.col_x(ks[0]) + 250, yc + WIRE // 2)
        return ks

    def extend_cols(self, parity, y_to):
        """Extend the M1 columns of one parity from the active edge to y_to (a rail)."""
        for k in self.cols(parity):
            x = self.x + k * self.pitch + 70
            if y_to > self.y:
                box("Metal1", x, self.y + self.wf, x + 160, y_to)
            else:
                box("Metal1", x, y_to, x + 160, self.y)


# ---- vertical plan (nm) --------------------------------------------------------------------
WF_A, L_A = 8000, 1000           # unit current source finger (designs/dac5/dac5.spice)
WF_B, L_B = 4000, 130            # switch finger (one per unit)
WF_P, WF_N, L_INV = 1000, 500, 130
Y_A = 0
RAIL_A = (Y_A + WF_A + 600, Y_A + WF_A + 1200)
Y_PG = Y_A - 350                 # pg trunk (M2) over the row-A gate bars
Y_IOUT = Y_A - 1150              # iout trunk (M2)
Y_B = Y_A - 1900 - WF_B
Y_B_D = Y_B + WF_B // 4          # switch strap to the source drain
Y_B_O = Y_B + 3 * WF_B // 4      # switch strap to iout
RAIL_C = (Y_B - 1400, Y_B - 800)
Y_P = RAIL_C[0] - 600 - WF_P
Y_N = Y_P - 1400 - WF_N
Y_POLYIN = Y_P - 700             # input poly branch of the inverter
Y_OUTPAD = Y_P - 300             # Via1 pad on the inverter output
RAIL_G = (Y_N - 1100, Y_N - 500)
NW_BOT = Y_P - 700

# slices: (name, fingers, has switch, has inverter)
SLICES = [("b0", 1), ("b1", 2), ("b2", 4), ("b3", 8), ("b4", 16), ("fix", 16), ("mst", 4)]
GAP = 2500
x = 0
rows = {}
for name, ng in SLICES:
    a = Mos("pmos", WF_A, L_A, ng, x, Y_A)
    rows[name] = dict(a=a)
    x += a.width + GAP
X_END = x - GAP
X_LEFT = -2500

# ---- row A: current sources and master -----------------------------------------------------
for name, ng in SLICES:
    a = rows[name]["a"]
    a.extend_cols(0, RAIL_A[0])                      # sources to the VCC rail
    gy, gx1, gx2 = a.gate_bar("bot")
    via("v1", (gx1 + gx2) // 2, Y_PG)                # gate bar to pg trunk
    yd = Y_A + WF_A // 2
    a.strap(1, yd)                                   # drain strap
    rows[name]["yd"] = yd
box("Metal1", X_LEFT, RAIL_A[0], X_END + 500, RAIL_A[1])
hwire("Metal2", 0, X_END + 3000, Y_PG)               # pg trunk, reaches the rppd

# master: drain = gate = pg
m = rows["mst"]["a"]
xm = m.col_x(1)
stack(xm, rows["mst"]["yd"])
vwire("Metal3", xm, rows["mst"]["yd"], Y_PG)
via("v2", xm, Y_PG)

# ---- row B: switches, row C: inverters ---------------------------------------------------
hwire("Metal2", 0, X_END - rows["mst"]["a"].width - GAP, Y_IOUT)   # iout trunk
for name, ng in SLICES[:-1]:
    a = rows[name]["a"]
    xs = a.x + a.pitch                               # switch col 0 under source col 1
    s = Mos("pmos", WF_B, L_B, ng, xs, Y_B)
    s.strap(0, Y_B_D)
    s.strap(1, Y_B_O)
    # source drain -> switch (M3 down from the row-A drain strap)
    xd = s.col_x(0)
    stack(xd, rows[name]["yd"])
    vwire("Metal3", xd, rows[name]["yd"], Y_B_D)
    via("v2", xd, Y_B_D)
    # switch -> iout trunk
    xo = s.col_x(s.cols(1)[-1])
    via("v2", xo, Y_B_O)
    vwire("Metal3", xo, Y_B_O, Y_IOUT)
    via("v2", xo, Y_IOUT)
    gy, gx1, gx2 = s.gate_bar("bot")
    xg = s.gate_x(0) + L_B // 2
    stack(xg, gy)
    if name == "fix":
        # always-on switch: gate to GND
        vwire("Metal3", xg, gy, (RAIL_G[0] + RAIL_G[1]) // 2)
        stack(xg, (RAIL_G[0] + RAIL_G[1]) // 2)
        continue
    # inverter: output column (col 1) centred under the switch gate contact
    xi = xg - 660
    p = Mos("pmos", WF_P, L_INV, 1, xi, Y_P)
    n = Mos("nmos", WF_N, L_INV, 1, xi, Y_N)
    p.extend_cols(0, RAIL_C[0])                      # P source to VCC rail C
    n.extend_cols(0, RAIL_G[1])                      # N source to GND rail
    # shared gate: poly from the N top end cap to the P bottom end cap, branch to the left
    box("GatPoly", xi + 340, Y_N + WF_N + 180, xi + 340 + L_INV, Y_P - 180)
    box("GatPoly", xi - 700, Y_POLYIN - 150, xi + 340 + L_INV, Y_POLYIN + 150)
    box("Cont", xi - 600, Y_POLYIN - 80, xi - 440, Y_POLYIN + 80)
    pin = (xi - 660, Y_POLYIN - 170, xi - 380, Y_POLYIN + 170)   # >= M1 min area
    box("Metal1", *pin)
    label("Metal1", name, xi - 520, Y_POLYIN, pin)
    # output: P drain to N drain in M1, then up to the switch gate
    box("Metal1", xi + 580, Y_N + WF_N, xi + 740, Y_P)
    stack(xg, Y_OUTPAD)
    vwire("Metal3", xg, Y_OUTPAD, gy)

box("Metal1", X_LEFT, RAIL_C[0], X_END - rows["mst"]["a"].width, RAIL_C[1])
box("Metal1", X_LEFT, RAIL_G[0], X_END + 3500, RAIL_G[1])

# VCC rails A and C joined at the left edge
xv = X_LEFT + 600
for yc in ((RAIL_A[0] + RAIL_A[1]) // 2, (RAIL_C[0] + RAIL_C[1]) // 2):
    stack(xv, yc)
vwire("Metal3", xv, (RAIL_A[0] + RAIL_A[1]) // 2, (RAIL_C[0] + RAIL_C[1]) // 2)

# ---- wells and ties -------------------------------------------------------------------------
box("NWell", X_LEFT, NW_BOT, X_END + 500, RAIL_A[1] + 700)
ntap = ly.create_cell("ntap1", "SG13_dev", {})
ptap = ly.create_cell("ptap1", "SG13_dev", {})
ya = (RAIL_A[0] + RAIL_A[1]) // 2 - 390
for xt in range(X_LEFT + 1200, X_END - 800, 6000):
    top.insert(pya.CellInstArray(ntap.cell_index(), pya.Trans(pya.Point(xt, ya))))
yg = (RAIL_G[0] + RAIL_G[1]) // 2 - 390
for name, ng in SLICES[:-1]:
    a = rows[name]["a"]
    xt = a.x + a.pitch + 800          # right of the inverter's nmos
    top.insert(pya.CellInstArray(ptap.cell_index(), pya.Trans(pya.Point(xt, yg))))

# ---- master resistor: pg -> GND, right of the NWell ----------------------------------------
xr = X_END + 2500
r = ly.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": um(rl_um)})
yr = RAIL_G[1] + 430 + 300
top.insert(pya.CellInstArray(r.cell_index(), pya.Trans(pya.Point(xr, yr))))
box("Metal1", xr + 20, RAIL_G[1] - 10, xr + 480, yr - 130)     # bottom terminal to GND rail
lr = int(round(rl_um * 1000))
yt = yr + lr + 280                                           # top terminal centre
stack(xr + 250, yt)
vwire("Metal3", xr + 250, yt, Y_PG)
via("v2", xr + 250, Y_PG)

# ---- pins -----------------------------------------------------------------------------------
label("Metal1", "vcc", X_LEFT + 300, (RAIL_A[0] + RAIL_A[1]) // 2,
      (X_LEFT, RAIL_A[0], X_LEFT + 600, RAIL_A[1]))
label("Metal1", "gnd", X_LEFT + 300, (RAIL_G[0] + RAIL_G[1]) // 2,
      (X_LEFT, RAIL_G[0], X_LEFT + 600, RAIL_G[1]))
label("Metal2", "iout", 300, Y_IOUT, (0, Y_IOUT - 150, 600, Y_IOUT + 150))

ly.write(out)
# The kit LVS extracts every tap as a device (ntap1: vcc -> well, ptap1: gnd -> substrate);
# the LVS netlist lists them, so report how many were placed.
n_ntap = sum(1 for i in top.each_inst() if i.cell.name.startswith("ntap1"))
n_ptap = sum(1 for i in top.each_inst() if i.cell.name.startswith("ptap1"))
print(f"taps: ntap1 {n_ntap} ptap1 {n_ptap}")
bb = top.bbox()
print(f"dac5 layout: {out}, bbox {bb.width() / 1000:.2f} x {bb.height() / 1000:.2f} um")
