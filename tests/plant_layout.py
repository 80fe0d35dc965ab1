import sys

import klayout.db as db

CAPM = (89, 44)
TAP = (65, 44)
PSDM = (94, 20)
RING_LAYERS = [(65, 44), (94, 20), (66, 44), (67, 20), (67, 44), (68, 20)]


# The ring strips are the capm shapes of the top cell; the units are in
# instances. Returns the south row of strips, west to east.
def south_row(layout, top):
    shapes = top.shapes(layout.find_layer(*CAPM))
    strips = [shape for shape in shapes.each() if shape.is_box()]
    if not strips:
        sys.exit("plant_layout: no ring strips in the top cell")
    lowest = min(shape.box.center().y for shape in strips)
    row = [shape for shape in strips if abs(shape.box.center().y - lowest) < 1000]
    return shapes, sorted(row, key=lambda shape: shape.box.center().x)


def middle_strip(layout, top):
    shapes, row = south_row(layout, top)
    return shapes, row[len(row) // 2]


# Cuts 2 um out of every ring layer at the middle of the ring's east side.
def open_ring(layout, top):
    tap = layout.find_layer(*TAP)
    psdm = layout.find_layer(*PSDM)
    ring = db.Region(top.shapes(tap)) & db.Region(top.shapes(psdm))
    if ring.is_empty():
        sys.exit("plant_layout: no p-tap ring in the top cell")
    box = ring.bbox()
    middle = box.center().y
    cut = db.Region(db.Box(box.right - 3000, middle - 1000, box.right + 1000, middle + 1000))
    for layer in RING_LAYERS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        kept = db.Region(top.shapes(index)) - cut
        top.shapes(index).clear()
        top.shapes(index).insert(kept)


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: plant_layout.py IN.gds OUT.gds"
                 " copy|drop-corner|drop-edge|narrow-edge:UM|shift-edge:UM|open-ring")
    source, target, action = arguments
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    name, _, amount = action.partition(":")
    if name == "drop-corner":
        shapes, row = south_row(layout, top)
        shapes.erase(row[0])
    elif name == "drop-edge":
        shapes, strip = middle_strip(layout, top)
        shapes.erase(strip)
    elif name in ("narrow-edge", "shift-edge"):
        step = round(float(amount) / layout.dbu)
        shapes, strip = middle_strip(layout, top)
        box = strip.box
        if name == "narrow-edge":
            shapes.replace(strip, db.Box(box.left, box.bottom + step, box.right, box.top))
        else:
            shapes.replace(strip, box.moved(0, -step))
    elif name == "open-ring":
        open_ring(layout, top)
    elif name != "copy":
        sys.exit(f"plant_layout: unknown action {action}")
    layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1:])
