# The macro's release GDS: the signed-off GDS with each placed leaf's fill blockage drawn on the kit's
# fill blockage layers of metals 1 to 5, where Magic's fillblock writes them.
#   $PYTHON_EXE layout/fill.py build/layout/gg_analog.gds build/release/gg_analog.gds
import os
import sys

import klayout.db as db

FILL_LAYERS = [(62, 24), (105, 52), (107, 24), (112, 4), (117, 4)]


def fail(message):
    print(f"fill: {message}", file=sys.stderr)
    sys.exit(1)


def read_boxes(path):
    boxes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if line.startswith("#") or not line.strip():
                continue
            try:
                x1, y1, x2, y2 = (float(value) for value in line.split())
            except ValueError:
                fail(f"{path}:{number} is not a box of four numbers: {line.strip()}")
            if not (x1 < x2 and y1 < y2):
                fail(f"{path}:{number} is an empty box: {line.strip()}")
            boxes.append(db.DBox(x1, y1, x2, y2))
    if not boxes:
        fail(f"{path} lists no box")
    return boxes


def carries_fill(layout):
    indexes = (layout.find_layer(*pair) for pair in FILL_LAYERS)
    return any(not layout.top_cell().begin_shapes_rec(index).at_end() for index in indexes if index is not None)


if len(sys.argv) != 3:
    fail("usage: fill.py MACRO_GDS RELEASE_GDS")
macro_path, release_path = sys.argv[1:]
if not os.path.isfile(macro_path):
    fail(f"no {macro_path}")
layout = db.Layout()
layout.read(macro_path)
top = layout.top_cell()
if carries_fill(layout):
    fail(f"{macro_path} already carries fill blockage")

# LEAVES
# Every leaf whose script listed fill blockage is placed exactly once in the macro's top cell.
folder = os.path.dirname(macro_path)
lists = sorted(name[:-len("_fill.txt")] for name in os.listdir(folder) if name.endswith("_fill.txt"))
if not lists:
    fail(f"no leaf in {folder} lists fill blockage")
blockage = db.Region()
for leaf in lists:
    if leaf == top.name:
        fail("the macro's own script lists fill blockage; only leaves may")
    placed = [instance for instance in top.each_inst() if instance.cell.name == leaf]
    if len(placed) != 1:
        fail(f"{leaf} is placed {len(placed)} times in {top.name}, once expected")
    transform = placed[0].dcplx_trans
    region = db.Region([(transform * box).to_itype(layout.dbu) for box in read_boxes(os.path.join(folder, leaf + "_fill.txt"))])
    region.merge()
    print(f"fill blockage of {leaf}: {region.area() * layout.dbu ** 2:.0f} um^2")
    blockage += region
blockage.merge()
for pair in FILL_LAYERS:
    top.shapes(layout.layer(*pair)).insert(blockage)
os.makedirs(os.path.dirname(release_path) or ".", exist_ok=True)
layout.write(release_path)

# CHECK
# The release differs from the signed-off GDS only by the fill blockage layers.
signed = db.Layout()
signed.read(macro_path)
release = db.Layout()
release.read(release_path)
for pair in FILL_LAYERS:
    release.delete_layer(release.find_layer(*pair))
if not db.LayoutDiff().compare(signed, release, db.LayoutDiff.Silent):
    fail(f"{release_path} differs from {macro_path} beyond the fill blockage")
print(f"fill blockage of {top.name}: {blockage.area() * layout.dbu ** 2:.0f} um^2 on each of metals 1 to 5, "
      f"the rest equal to {macro_path}")
