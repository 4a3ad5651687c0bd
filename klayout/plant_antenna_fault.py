# Plant an antenna fault in a copy of a cell with MOS gates (the dac5 layout): a long Metal4
# line on the net of the Metal1 pin <key> (a bit input, which reaches only the inverter's gates:
# no diffusion, so no protection diode), joined to the pin's pad by a Via1-Via2-Via3 stack. The
# line runs to the cell's right edge, 1 um wide: its area over the gate area is far above the
# kit's Ant.b ratio (200) -> DRC must fail on Ant.b_* (and on nothing else: Metal4 is free in
# the cell). Run: klayout -zz -rd gds=IN -rd out=OUT -rd cell=TOP -rd key=b0
#                 -r plant_antenna_fault.py
import sys
import pya


def fail(msg):
    sys.stderr.write(f"plant_antenna_fault.py: {msg}\n")
    sys.exit(1)


ly = pya.Layout()
ly.read(gds)  # noqa: F821
top = ly.cell(cell)  # noqa: F821
if top is None:
    fail(f"no cell {cell}")  # noqa: F821
if abs(ly.dbu - 0.001) > 1e-9:
    fail(f"database unit {ly.dbu} um, expected 0.001")
lay = {n: ly.layer(*ld) for n, ld in dict(Metal1=(8, 0), Via1=(19, 0), Metal2=(10, 0), Via2=(29, 0),
                                          Metal3=(30, 0), Via3=(49, 0), Metal4=(50, 0)).items()}
if not pya.Region(top.begin_shapes_rec(lay["Metal4"])).is_empty():
    fail("the cell already uses Metal4 (the line must not touch another net)")
lbl = [s.text for s in top.shapes(ly.layer(8, 25)).each() if s.is_text() and s.text.string == key]  # noqa: F821
if not lbl:
    fail(f"no Metal1 pin label {key}")  # noqa: F821
x, y = lbl[0].x, lbl[0].y
if not any(p.bbox().contains(pya.Point(x, y)) for p in pya.Region(top.shapes(lay["Metal1"])).merged().each()):
    fail(f"no Metal1 under the label {key}")  # noqa: F821
# the stack: 0.19 um cuts; 0.4 um squares on Metal1-Metal4 (the Metal2/3 minimum area, >= 0.05 um
# enclosure of every cut)
for name in ("Via1", "Via2", "Via3"):
    top.shapes(lay[name]).insert(pya.Box(x - 95, y - 95, x + 95, y + 95))
for name in ("Metal1", "Metal2", "Metal3"):
    top.shapes(lay[name]).insert(pya.Box(x - 200, y - 200, x + 200, y + 200))
x_end = top.bbox().right - 1000
top.shapes(lay["Metal4"]).insert(pya.Box(x - 200, y - 500, x_end, y + 500))
opt = pya.SaveLayoutOptions()
opt.write_context_info = False
ly.write(out, opt)  # noqa: F821
print(f"plant_antenna_fault.py: Metal4 line {(x_end - x + 200) / 1000:.1f} x 1.0 um on {key} -> {out}")  # noqa: F821
