import sys

import klayout.db as db

# GDS layers from first metal up, with the MiM cap
LAYERS = {
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20), "capm": (89, 44),
}
LABELS = {(68, 5): "m1", (70, 5): "m3", (71, 5): "m4", (72, 5): "m5"}


# Prints each MiM plate's centre and size in um with the pins its plates reach: the
# top plate through the contacts on capm, the bottom plate through the third
# metal under it. Via3 over capm is the top-plate contact, so it joins capm
# to the fourth metal and not to the bottom plate.
def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: trace_units.py LAYOUT.gds")
    layout = db.Layout()
    layout.read(arguments[0])
    top = layout.top_cell()

    # pins of the top cell
    pins = []
    for layer, metal in LABELS.items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                pins.append((shape.text.string, metal, shape.text.trans.disp))
    if not pins:
        sys.exit("trace_units: the top cell has no pin labels")

    top.flatten(-1, True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name, layer in LAYERS.items():
        index = layout.find_layer(*layer)
        if index is None:
            sys.exit(f"trace_units: no {name} layer")
        regions[name] = extractor.make_layer(index, name)
    contact = regions["via3"] & regions["capm"]
    via3 = regions["via3"] - regions["capm"]
    extractor.register(contact, "contact")
    extractor.register(via3, "via3_plain")

    # connectivity
    for name in ("m1", "m2", "m3", "m4", "m5", "capm"):
        extractor.connect(regions[name])
    for lower, via, upper in (("m1", "via1", "m2"), ("m2", "via2", "m3"), ("m4", "via4", "m5")):
        extractor.connect(regions[lower], regions[via])
        extractor.connect(regions[via], regions[upper])
    extractor.connect(regions["m3"], via3)
    extractor.connect(via3, regions["m4"])
    extractor.connect(regions["capm"], contact)
    extractor.connect(contact, regions["m4"])
    extractor.extract_netlist()

    names = {}
    for text, metal, point in pins:
        net = extractor.probe_net(regions[metal], point)
        if net is None:
            sys.exit(f"trace_units: pin {text} lies on no {metal}")
        names.setdefault(net.cluster_id, []).append(text)

    def name_of(net):
        if net is None:
            return "none"
        return ",".join(sorted(names.get(net.cluster_id, ["unlabelled"])))

    capm = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["capm"])))
    capm.merge()
    for polygon in capm.each():
        box = polygon.bbox()
        centre = box.center()
        top_net = extractor.probe_net(regions["capm"], centre)
        bottom_net = extractor.probe_net(regions["m3"], centre)
        print(f"unit {centre.x * layout.dbu:.3f} {centre.y * layout.dbu:.3f}"
              f" {box.width() * layout.dbu:.3f} {box.height() * layout.dbu:.3f}"
              f" {name_of(top_net)} {name_of(bottom_net)}")


if __name__ == "__main__":
    main(sys.argv[1:])
