# ==============================================================================
# core_size.py: bounding boxes of the drawn core cells
# ==============================================================================
# Run: klayout -zz -r layout/core_size.py after make layout. Writes
# build/layout/core_size.txt, one "cell width height" line in um a cell: the
# bounding box of the top cell over every layer.

import os
import pya

GDS = "build/layout"
CELLS = ["pixel2", "shdrv_out"]

lines = []
for name in CELLS:
    layout = pya.Layout()
    layout.read(os.path.join(GDS, name + ".gds"))
    box = layout.cell(name).dbbox()
    lines.append("%s %.3f %.3f\n" % (name, box.width(), box.height()))

with open(os.path.join(GDS, "core_size.txt"), "w") as handle:
    handle.writelines(lines)
print("wrote", os.path.join(GDS, "core_size.txt"))
