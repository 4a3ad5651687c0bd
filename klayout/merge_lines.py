# Place drawn line cells (ovarray tline --gds) side by side in one flat top cell for one DRC
# and one LVS run; each line's pin labels A, B, GND become <key>_A, <key>_B, <key>_GND.
# Run: klayout -zz -rd lines="key1=a.gds,key2=b.gds" -rd name=NAME -rd out=OUT.gds \
#              -rd gap_um=20 -r merge_lines.py
import sys
import pya


def fail(msg):
    sys.stderr.write(f"merge_lines.py: {msg}\n")
    sys.exit(1)


out_ly = pya.Layout()
out_ly.dbu = 0.001
top = out_ly.create_cell(name)  # noqa: F821
gap = int(float(gap_um) * 1000)  # noqa: F821
x = 0
for item in lines.split(","):  # noqa: F821
    key, path = item.split("=", 1)
    ly = pya.Layout()
    ly.read(path)
    if abs(ly.dbu - 0.001) > 1e-9:
        fail(f"{path}: database unit {ly.dbu}, expected 0.001")
    src = ly.top_cell()
    bb = src.bbox()
    dx = x - bb.left
    for li in ly.layer_indices():
        info = ly.get_info(li)
        dst = out_ly.layer(info)
        for s in src.shapes(li).each():
            if s.is_text():
                t = s.text
                t.string = f"{key}_{t.string}"
                top.shapes(dst).insert(t.transformed(pya.Trans(dx, 0)))
            else:
                top.shapes(dst).insert(s.polygon.transformed(pya.Trans(dx, 0)))
    x += bb.width() + gap
opt = pya.SaveLayoutOptions()
opt.write_context_info = False
out_ly.write(out, opt)  # noqa: F821
print(f"merge_lines.py: {len(lines.split(','))} lines -> {out}")  # noqa: F821
