# Instantiate one kit PCell and write it as a flat-named GDS cell for the ovarray cache.
# Run: klayout -zz -rd lib=SG13_dev -rd tech=sg13g2 -rd cell=npn13G2 -rd params="Nx=2"
#              -rd name=npn13G2_nx2 -rd out=FILE.gds -r pcell.py
# Parameters are passed as strings ("w=1u;l=2u"); Nx is an integer parameter of the PCell.
import sys
import pya

INT_PARAMS = {"Nx", "Ny", "NumberOfSegments"}


def fail(msg):
    sys.stderr.write(f"pcell.py: {msg}\n")
    sys.exit(1)


params = {}
for item in filter(None, params_str.split(";")):  # noqa: F821  (-rd params)
    k, v = item.split("=", 1)
    params[k] = int(v) if k in INT_PARAMS else v

ly = pya.Layout()
ly.technology_name = tech  # noqa: F821  (-rd tech)
if pya.Library.library_by_name(lib, tech) is None:  # noqa: F821
    fail(f"PCell library {lib} not found (KLAYOUT_PATH?)")
pc = ly.create_cell(cell, lib, params)  # noqa: F821
if pc is None:
    fail(f"PCell {cell} not found in {lib}")
# Refuse silently-ignored parameters: every requested value must be what the PCell took.
got = pc.pcell_parameters_by_name()
for k, v in params.items():
    if k not in got:
        fail(f"PCell {cell} has no parameter {k}")
    if str(got[k]) != str(v):
        fail(f"PCell {cell} changed {k}={v} to {got[k]}")
top = ly.create_cell(name)  # noqa: F821
top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
top.flatten(True)
opt = pya.SaveLayoutOptions()
opt.write_context_info = False
opt.select_all_layers()
opt.clear_cells()
opt.add_cell(top.cell_index())
ly.write(out, opt)  # noqa: F821
print(f"pcell.py: wrote {name} bbox {top.bbox()}")
