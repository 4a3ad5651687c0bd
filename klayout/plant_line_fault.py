# Plant one fault in a copy of a drawn line set (ovflow/layout/lines.py), at the line whose
# pin label is <key>_A. Run: klayout -zz -rd gds=IN -rd out=OUT -rd cell=TOP -rd key=KEY
#                                 -rd kind=KIND -r plant_line_fault.py
# kinds:
#   short_gnd  a via stack from the strip at pin A down to the ground (every metal and cut
#              level, 3 um squares): the line shorted to its ground            -> LVS must fail
#   open       the strip cut across 10 um past pin A (2 um gap): end A left open -> LVS must fail
#   spacing    a TopMetal2 piece 1 um beside the strip (rule TM2.b is 2 um)     -> DRC must fail
import sys
import pya


def fail(msg):
    sys.stderr.write(f"plant_line_fault.py: {msg}\n")
    sys.exit(1)


ly = pya.Layout()
ly.read(gds)  # noqa: F821
top = ly.cell(cell)  # noqa: F821
if top is None:
    fail(f"no cell {cell}")  # noqa: F821
TM2 = ly.layer(134, 0)
lbl = [s.text for s in top.shapes(ly.layer(134, 25)).each() if s.is_text() and s.text.string == f"{key}_A"]  # noqa: F821
if not lbl:
    fail(f"no label {key}_A")  # noqa: F821
x, y = lbl[0].x, lbl[0].y
strip = pya.Region(top.shapes(TM2)).merged()
here = [p for p in strip.each() if p.bbox().contains(pya.Point(x, y))]
if not here:
    fail("no TopMetal2 under the label")
sb = [b for b in pya.Region(here[0]).decompose_trapezoids_to_region().each() if b.bbox().contains(pya.Point(x, y))][0].bbox()
if kind == "short_gnd":  # noqa: F821
    for ld in ((8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
               (125, 0), (126, 0), (133, 0), (134, 0)):
        top.shapes(ly.layer(*ld)).insert(pya.Box(x - 1500, y + 3000, x + 1500, y + 6000))
elif kind == "open":  # noqa: F821
    cut = pya.Region(pya.Box(sb.left - 10, y + 10000, sb.right + 10, y + 12000))
    rest = pya.Region(top.shapes(TM2)) - cut
    top.shapes(TM2).clear()
    top.shapes(TM2).insert(rest)
elif kind == "spacing":  # noqa: F821
    top.shapes(TM2).insert(pya.Box(sb.right + 1000, y + 5000, sb.right + 6000, y + 10000))
else:
    fail(f"unknown kind {kind}")  # noqa: F821
opt = pya.SaveLayoutOptions()
opt.write_context_info = False
ly.write(out, opt)  # noqa: F821
print(f"plant_line_fault.py: {kind} at {key} -> {out}")  # noqa: F821
