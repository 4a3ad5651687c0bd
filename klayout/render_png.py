# Picture of a layout for the docs: klayout -zz -rd gds=IN.gds -rd out=OUT.png [-rd w=1200 -rd h=900]
import pya

lv = pya.LayoutView()
lv.load_layout(gds, 0)  # noqa: F821
lv.max_hier()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.zoom_fit()
lv.save_image(out, int(globals().get("w", "1200")), int(globals().get("h", "900")))  # noqa: F821
print(f"render_png.py: {out}")  # noqa: F821
