# Plant one fault in a copy of an ovarray array GDS (the compiler is never changed).
# Run: klayout -zz -rd gds=IN.gds -rd out=OUT.gds -rd cell=TOP -rd kind=KIND
#              -rd place=CELL.place.csv [-rd unit=N] -r plant_fault.py
# kinds:
#   drop_unit      delete unit N's npn13G2 instance                       -> LVS must fail
#   short_ballast  Metal1 across unit N's rppd terminals (ballast shorted) -> LVS must fail
#   bus_spacing    widen the emitter TopMetal1 next to unit N's collector strip so the
#                  emitter-to-collector bus gap is below TM1.b (1.64 um)  -> DRC must fail
#   short_cap      (RC arrays) a TopVia1 from unit N's cap top-plate tongue to its bottom
#                  plate, beside the MIM (RF cap shorted: B on the base)  -> LVS must fail
#   short_re       (degenerated arrays) Metal1 across unit N's emitter rppd Re: the lowest
#                  rppd centred under the unit, above the next row (e<i> on E)  -> LVS must fail
# unit defaults to the middle unit (count // 2) of the placement file.
import sys
import pya


def fail(msg):
    sys.stderr.write(f"plant_fault.py: {msg}\n")
    sys.exit(1)


def rd(name, default=None):
    v = globals().get(name, default)
    if v is None:
        fail(f"missing -rd {name}=...")
    return v


gds, out, top_name, kind, place = rd("gds"), rd("out"), rd("cell"), rd("kind"), rd("place")
units = []
with open(place) as f:
    head = f.readline().strip().split(",")
    for line in f:
        if line.strip():
            units.append(dict(zip(head, line.strip().split(","))))
if not units:
    fail(f"no units in {place}")
unit = int(rd("unit", str(len(units) // 2)))
if not 0 <= unit < len(units):
    fail(f"unit {unit} not in 0..{len(units) - 1}")
ux, uy = int(units[unit]["x_nm"]), int(units[unit]["y_nm"])

ly = pya.Layout()
ly.read(gds)
top = ly.cell(top_name)
if top is None:
    fail(f"no cell {top_name} in {gds}")
dbu = ly.dbu
if abs(dbu - 0.001) > 1e-9:
    fail(f"database unit {dbu} um, expected 0.001")


def layer(ln, dt):
    return ly.layer(ln, dt)


M1, TM1 = layer(8, 0), layer(126, 0)


def instances(prefix):
    return [i for i in top.each_inst() if i.cell.name.startswith(prefix)]


def nearest(insts):
    # The instance whose bounding box holds (or is nearest to) the unit's emitter centre.
    def dist(i):
        b = i.bbox()
        dx = max(b.left - ux, 0, ux - b.right)
        dy = max(b.bottom - uy, 0, uy - b.top)
        return dx * dx + dy * dy + abs(b.center().x - ux)
    return min(insts, key=dist)


if kind == "drop_unit":
    q = nearest(instances("npn13G2"))
    q.delete()
elif kind == "short_ballast":
    # The unit's ballast sits straight below its HBT: nearest rppd under the emitter centre.
    below = [i for i in instances("rppd") if i.bbox().top < uy]
    r = min(below, key=lambda i: abs(i.bbox().center().x - ux) + (uy - i.bbox().top))
    rc = r.cell
    terms = sorted((s.bbox() for s in rc.shapes(M1).each()), key=lambda b: b.bottom)
    if len(terms) != 2:
        fail("rppd cell has no two Metal1 terminals")
    short = pya.Box(terms[0].left, terms[0].bottom, terms[0].right, terms[1].top).transformed(r.trans)
    top.shapes(M1).insert(short)
elif kind == "bus_spacing":
    # Collector strips are the TopMetal1 pieces not connected to the emitter net; take the one
    # over this unit and grow the emitter metal below it to 1.0 um from it.
    reg = pya.Region(top.begin_shapes_rec(TM1)).merged()
    strips = [p for p in reg.each() if p.bbox().height() < 3000 and p.bbox().left <= ux <= p.bbox().right
              and p.bbox().bottom > uy]
    if not strips:
        fail("no collector strip above the unit")
    s = min(strips, key=lambda p: p.bbox().bottom - uy).bbox()
    gap = 1000  # nm, below TM1.b = 1640 nm
    top.shapes(TM1).insert(pya.Box(s.left, s.bottom - 1640, s.right, s.bottom - gap))
elif kind == "short_cap":
    caps = instances("cmim")
    if not caps:
        fail("no cap_cmim in this array (short_cap needs an RC array)")
    c = nearest(caps)
    MIM, M5, TV1 = layer(36, 0), layer(67, 0), layer(125, 0)
    mim = next(c.cell.shapes(MIM).each()).bbox()
    plate = next(c.cell.shapes(M5).each()).bbox()
    # Between the MIM's lower edge and the plate's: under the TopMetal1 tongue, over Metal5.
    y = (mim.bottom + plate.bottom) // 2
    x = mim.center().x
    top.shapes(TV1).insert(pya.Box(x - 210, y - 210, x + 210, y + 210).transformed(c.trans))
elif kind == "short_re":
    # Re is centred under the emitters (like a plain ballast) and lowest in the unit's tile.
    lower = [int(u["y_nm"]) for u in units if int(u["x_nm"]) == ux and int(u["y_nm"]) < uy]
    floor_y = max(lower) if lower else -(10 ** 12)
    cands = [i for i in instances("rppd")
             if abs(i.bbox().center().x - ux) <= 5 and floor_y < i.bbox().bottom and i.bbox().top < uy]
    if len(cands) < 2 and not any(i.cell.name.startswith("cmim") for i in top.each_inst()):
        # A plain array has a centred ballast too: Re is only there when a second one is.
        fail("no emitter rppd under the unit (short_re needs an array built with --emitter-ohm)")
    if not cands:
        fail("no emitter rppd under the unit (short_re needs an array built with --emitter-ohm)")
    r = min(cands, key=lambda i: i.bbox().bottom)
    terms = sorted((s.bbox() for s in r.cell.shapes(M1).each()), key=lambda b: b.bottom)
    if len(terms) != 2:
        fail("rppd cell has no two Metal1 terminals")
    short = pya.Box(terms[0].left, terms[0].bottom, terms[0].right, terms[1].top).transformed(r.trans)
    top.shapes(M1).insert(short)
else:
    fail(f"unknown kind '{kind}' (drop_unit, short_ballast, bus_spacing, short_cap, short_re)")

opt = pya.SaveLayoutOptions()
opt.write_context_info = False
ly.write(out, opt)
print(f"plant_fault.py: {kind} at unit {unit} -> {out}")
