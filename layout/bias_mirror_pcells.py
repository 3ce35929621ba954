# ==============================================================================
# bias_mirror_pcells.py   one IHP PCell to GDS for the mirror layout
# ==============================================================================
# klayout -zz -n sg13g2 -r layout/bias_mirror_pcells.py
#     -rd pcell=NAME -rd params="w=2u l=0.5u" -rd cell=CELL -rd out=FILE

import os

import pya

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise SystemExit("library SG13_dev not found, set KLAYOUT_PATH to the kit's klayout folder")

values = dict(item.split("=", 1) for item in params.split())

layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell(pcell, "SG13_dev", values)
if variant is None:
    raise SystemExit("no PCell " + pcell)

# Flatten into a cell of the requested name, so each variant reads into Magic
# under its own name.
top = layout.create_cell(cell)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)

# An output of an earlier run is removed first, and the written file is read
# back, because a PCell run can exit 0 and leave no file.
if os.path.exists(out):
    os.remove(out)
layout.write(out)
if not os.path.isfile(out) or os.path.getsize(out) == 0:
    raise RuntimeError("bias_mirror_pcells.py wrote no " + out)
written = pya.Layout()
written.read(out)
if written.cell(cell) is None or written.cell(cell).bbox().empty():
    raise RuntimeError(out + " lacks the cell " + cell)
