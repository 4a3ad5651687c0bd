# KLayout (klayout -zz -r) script: a stand-in rows x cols npn13G2 array GDS with rppd base
# ballasts, for developing the extraction flow before `ovarray array` writes real arrays.
# Not a design view: it only has to be LVS-extractable with the netlist form of the brief.
#   klayout -zz -rd cell=arr1x8 -rd rows=1 -rd cols=8 -rd out=X.gds -rd tech=tech/sg13g2.toml
#           [-rd short=K]   (metal short across unit K's ballast: the planted fault)
#           -r scripts/pex_standin_gds.py
# Per row: emitters on a Metal2 strip through the unit centres, collectors strapped up in
# Metal1 to a C bus, bases strapped down to the ballast top, ballast bottoms on a B bus.
# Rows are joined by Metal3 bars at the left end (C, B, E), which carry the pin labels.
import tomllib
import pya

cell_name = globals().get("cell", "arr1x8")
n_rows = int(globals().get("rows", "1"))
n_cols = int(globals().get("cols", "8"))
out = globals().get("out", f"{cell_name}.gds")
short = int(globals().get("short", "-1"))
with open(globals().get("tech", "tech/sg13g2.toml"), "rb") as f:
    tech = tomllib.load(f)

W_UM, L_UM = 1.0, 38.0          # ballast rppd (the stand-in netlists say the same)
PITCH_X = 7000                  # npn13G2 Nx=1 PCell is 6.7 um wide (substrate ring)
PITCH_Y = 56000                 # device + ballast + buses
BUS = 800                       # bus width, nm

ly = pya.Layout()
ly.dbu = tech["kit"]["dbu_nm"] * 1e-3
ly.technology_name = tech["kit"]["klayout_tech"]
top = ly.create_cell(cell_name)
lib = tech["kit"]["pcell_lib"]
q = ly.create_cell(tech["models"]["npn"], lib, {"Nx": 1})
r = ly.create_cell(tech["models"]["rppd"], lib, {"w": f"{W_UM}u", "l": f"{L_UM}u"})


def L(name, kind="gds"):
    if name in tech["beol"]:
        return ly.layer(*tech["beol"][name][kind])
    return ly.layer(*tech["layers"][name])


M1, M2, M3 = L("Metal1"), L("Metal2"), L("Metal3")
V1, V2 = L("Via1"), L("Via2")
box = lambda l, x1, y1, x2, y2: top.shapes(l).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

l_nm = int(L_UM * 1000)
x_end = (n_cols - 1) * PITCH_X + 3000
bars = {"C": -6000, "B": -9000, "E": -12000}


def via_stack(x, y, to_m3_from):
    """Via1 (+Via2) landing at (x, y) from Metal1 (or Metal2) up to Metal3."""
    h = 95
    if to_m3_from == "M1":
        box(V1, x - h, y - h, x + h, y + h)
    box(M2, x - 400, y - 400, x + 400, y + 400)
    box(V2, x - h, y - h, x + h, y + h)


for row in range(n_rows):
    y = row * PITCH_Y
    yc = y + 4400                          # C bus centre
    r_top = y - 3800                       # top edge of the ballast's top pin
    r_y0 = r_top - (l_nm + 430)            # ballast origin
    yb = r_y0 - 430 - 1200                 # B bus centre
    for col in range(n_cols):
        x = col * PITCH_X
        top.insert(pya.CellInstArray(q.cell_index(), pya.Trans(x, y)))
        top.insert(pya.CellInstArray(r.cell_index(), pya.Trans(x - 500, r_y0)))
        box(M1, x - 300, y + 1010, x + 300, yc)                 # collector strap
        box(M1, x - 300, y - 1260, x + 300, r_top - 100)        # base to ballast top
        box(M1, x - 300, r_y0 - 130, x + 300, yb)               # ballast bottom to B bus
        if col * 1 + row * n_cols == short:
            box(M1, x - 300, r_y0 - 430, x + 300, r_top)        # the planted short
    box(M1, bars["C"] - 400, yc - BUS // 2, x_end, yc + BUS // 2)
    box(M1, bars["B"] - 400, yb - BUS // 2, x_end, yb + BUS // 2)
    box(M2, bars["E"] - 400, y - 785, x_end, y + 770)
    via_stack(bars["C"], yc, "M1")
    via_stack(bars["B"], yb, "M1")
    box(V2, bars["E"] - 95, y - 95, bars["E"] + 95, y + 95)

ys = [row * PITCH_Y for row in range(n_rows)]
lo = min(ys) - l_nm - 9000
hi = max(ys) + 5000
for name, x in bars.items():
    box(M3, x - 400, lo, x + 400, hi)
    top.shapes(L("Metal3", "pin")).insert(pya.Box(x - 400, lo, x + 400, lo + 800))
    top.shapes(L("Metal3", "label")).insert(pya.Text(name, x, lo + 400))
ly.write(out)
print(f"wrote {out}")
