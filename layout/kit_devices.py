# ==============================================================================
# kit_devices.py   IHP PCells as flat GDS cells with terminal boxes
# ==============================================================================
# klayout -zz -rd devices="NAME:PCELL:KEY=VALUE,...;..." -rd out=FILE.gds -r kit_devices.py
# FILE.tcl beside the GDS gets one line per terminal box, in um:
#   set terminal(NAME,TERMINAL) {x1 y1 x2 y2}

import os

import pya

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise RuntimeError("SG13_dev not found, set KLAYOUT_PATH to the kit's klayout folder")

target = pya.Layout()
target.dbu = 0.001


def boxes(cell, layer, datatype):
    index = target.find_layer(layer, datatype)
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.bottom, box.left))


# ------------------------------------------------------------------------------
# Terminals of each kind of device
# ------------------------------------------------------------------------------
# npn13G2: collector and base are the Metal1 pins above and below the emitters,
# which are joined on Metal2. Resistors: a is the lower Metal1 pin. cmim: top is
# the TopMetal1 plate, bottom the Metal5 plate.

def terminals(pcell, cell):
    found = {"bbox": cell.bbox()}
    if pcell.startswith("npn13G2"):
        metal1 = boxes(cell, 8, 2)
        found["B"], found["C"] = metal1[0], metal1[-1]
        found["E"] = boxes(cell, 10, 2)[0]
    elif pcell in ("rsil", "rppd"):
        metal1 = boxes(cell, 8, 2)
        found["a"], found["b"] = metal1[0], metal1[-1]
    elif pcell == "cmim":
        found["top"] = boxes(cell, 126, 0)[0]
        found["bottom"] = boxes(cell, 67, 0)[0]
        found["mim"] = boxes(cell, 36, 0)[0]
    elif pcell == "ptap1":
        found["tap"] = boxes(cell, 8, 0)[0]
    return found


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Outputs of an earlier run are removed first, so that a run which writes
# nothing cannot pass on stale files.
terminal_file = out[:-4] + ".tcl"
for path in (out, terminal_file):
    if os.path.exists(path):
        os.remove(path)

lines = []
names = []
for entry in devices.split(";"):
    name, pcell, settings = entry.split(":")
    params = {}
    for pair in settings.split(","):
        key, value = pair.split("=")
        params[key] = int(value) if value.isdigit() else value

    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        raise RuntimeError("no PCell " + pcell + " in SG13_dev")
    variant = target.add_pcell_variant(library, declaration.id(), params)
    cell = target.create_cell(name)
    names.append(name)
    cell.copy_tree(target.cell(variant))
    target.delete_cell(variant)

    # The texts stay: the kit's DRC deck tells an npn13G2 by them.
    cell.flatten(True)

    for terminal, box in terminals(pcell, cell).items():
        coordinates = " ".join("%.3f" % (value * target.dbu) for value in (box.left, box.bottom, box.right, box.top))
        lines.append("set terminal(%s,%s) {%s}" % (name, terminal, coordinates))

target.write(out)
with open(terminal_file, "w") as handle:
    handle.write("\n".join(lines) + "\n")

# ------------------------------------------------------------------------------
# Written files
# ------------------------------------------------------------------------------
# KLayout can finish a PCell run with exit code 0 and no file, so both files
# are read back and every device must be in them.

for path in (out, terminal_file):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise RuntimeError("kit_devices.py wrote no " + path)

written = pya.Layout()
written.read(out)
with open(terminal_file) as handle:
    terminal_text = handle.read()
for name in names:
    cell = written.cell(name)
    if cell is None or cell.bbox().empty():
        raise RuntimeError(out + " lacks the device cell " + name)
    if "set terminal(%s,bbox)" % name not in terminal_text:
        raise RuntimeError(terminal_file + " lacks the terminals of " + name)
