import sys

import klayout.db as db

CAPM = (89, 44)
TAP = (65, 44)
PSDM = (94, 20)
RING_LAYERS = [(65, 44), (94, 20), (66, 44), (67, 20), (67, 44), (68, 20)]


def unit_instances(layout, top):
    capm = layout.find_layer(*CAPM)
    units = []
    for instance in top.each_inst():
        box = instance.bbox_per_layer(capm)
        if not box.empty():
            units.append((box.center().x, box.center().y, instance))
    if not units:
        sys.exit("plant_layout: no unit instances in the top cell")
    return units


# The south row of units, west to east.
def south_row(layout, top):
    units = unit_instances(layout, top)
    lowest = min(y for _, y, _ in units)
    row = [unit for unit in units if abs(unit[1] - lowest) < 1000]
    return sorted(row, key=lambda unit: unit[0])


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
        sys.exit("usage: plant_layout.py IN.gds OUT.gds copy|drop-corner|drop-edge|open-ring")
    source, target, action = arguments
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    if action == "drop-corner":
        south_row(layout, top)[0][2].delete()
    elif action == "drop-edge":
        row = south_row(layout, top)
        row[len(row) // 2][2].delete()
    elif action == "open-ring":
        open_ring(layout, top)
    elif action != "copy":
        sys.exit(f"plant_layout: unknown action {action}")
    layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1:])
