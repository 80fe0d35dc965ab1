import sys

CAPM = (89, 44)
TAP = (65, 44)
PSDM = (94, 20)
NWELL = (64, 20)


class CheckError(Exception):
    pass


# TCL TEXT

# One word of a Tcl list from position i, without substitution: returns the
# word and the position after it, or None at the end of the text.
def tcl_word(text, i):
    n = len(text)
    while i < n and text[i].isspace():
        i += 1
    if i >= n:
        return None
    if text[i] == "{":
        depth = 1
        j = i + 1
        while j < n and depth:
            if text[j] == "\\":
                j += 2
                continue
            if text[j] == "{":
                depth += 1
            elif text[j] == "}":
                depth -= 1
            j += 1
        if depth:
            raise CheckError("unbalanced braces")
        if j < n and not text[j].isspace():
            raise CheckError(f"text follows a closing brace: {text[j:j + 20]!r}")
        return text[i + 1:j - 1], j
    if text[i] == '"':
        j = i + 1
        while j < n and text[j] != '"':
            j += 2 if text[j] == "\\" else 1
        if j >= n:
            raise CheckError("unbalanced quotes")
        return text[i + 1:j], j + 1
    j = i
    while j < n and not text[j].isspace():
        if text[j] in "{}\"":
            raise CheckError(f"a bare word holds {text[j]!r}: {text[i:j + 1]!r}")
        j += 1
    return text[i:j], j


def tcl_list(text):
    words = []
    i = 0
    while True:
        found = tcl_word(text, i)
        if found is None:
            return words
        word, i = found
        words.append(word)


def tcl_dict(text, what):
    words = tcl_list(text)
    if len(words) % 2:
        raise CheckError(f"{what} is not a dictionary: odd number of elements")
    return dict(zip(words[0::2], words[1::2]))


# Only the command that sets ag2 is read, and it must be that one word.
def read_sizes(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read the sizes file {path}: {error}")
    body = None
    offset = 0
    for line in text.splitlines(keepends=True):
        words = line.split(None, 2)
        if len(words) == 3 and words[0] == "set" and words[1] == "ag2":
            start = offset + line.index("ag2") + 3
            try:
                found = tcl_word(text, start)
                if found is None:
                    raise CheckError("set ag2 has no value")
                body, end = found
                rest = text[end:].split("\n", 1)[0]
                if rest.strip():
                    raise CheckError(f"set ag2 is followed by {rest.strip()[:20]!r}")
            except CheckError as error:
                raise CheckError(f"{path}: cannot parse the ag2 value: {error}")
            break
        offset += len(line)
    if body is None:
        raise CheckError(f"{path}: no 'set ag2' command found")
    try:
        ag2 = tcl_dict(body, "ag2")
        if "array" not in ag2:
            raise CheckError("ag2 has no array")
        array = tcl_dict(ag2["array"], "ag2 array")
    except CheckError as error:
        raise CheckError(f"{path}: {error}")
    values = {}
    for key in ("columns", "rows", "dummy_ring"):
        if key not in array:
            raise CheckError(f"{path}: ag2 array has no {key}")
        try:
            values[key] = int(array[key])
        except ValueError:
            raise CheckError(f"{path}: ag2 array {key} is {array[key]!r}, not a whole number")
        if values[key] < 1:
            raise CheckError(f"{path}: ag2 array {key} is {values[key]}, not at least 1")
    for key in ("spacing_um", "strip_um"):
        if key not in array:
            raise CheckError(f"{path}: ag2 array has no {key}")
        try:
            values[key] = float(array[key])
        except ValueError:
            raise CheckError(f"{path}: ag2 array {key} is {array[key]!r}, not a number")
        if not values[key] > 0:
            raise CheckError(f"{path}: ag2 array {key} is {values[key]}, not positive")
    if values["dummy_ring"] != 1:
        raise CheckError(f"{path}: ag2 array dummy_ring is {values['dummy_ring']}; the array has one ring of strips")
    return values


# LAYOUT

def read_layout(path):
    try:
        import klayout.db as db
    except ImportError as error:
        raise CheckError(f"the klayout module is missing: {error}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"cannot read the layout {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, not one")
    return db, layout, tops[0]


def region_of(db, layout, top, layer, name):
    index = layout.find_layer(*layer)
    if index is None:
        raise CheckError(f"the layout has no {name} layer ({layer[0]}/{layer[1]})")
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    if region.is_empty():
        raise CheckError(f"the {name} layer ({layer[0]}/{layer[1]}) holds no shapes")
    return region


# Centres closer than the tolerance fall in one group.
def groups(values, tolerance):
    centres = []
    for value in sorted(values):
        if centres and value - centres[-1][-1] <= tolerance:
            centres[-1].append(value)
        else:
            centres.append([value])
    return [sum(group) / len(group) for group in centres]


def nearest(centres, value, tolerance):
    for index, centre in enumerate(centres):
        if abs(value - centre) <= tolerance:
            return index
    return None


# Edges of grid column or row index: the strip before the map, the units of
# the map, then the strip after it.
def grid_edges(unit_edges, spacing, strip):
    first = unit_edges[0][0]
    last = unit_edges[-1][1]
    return ([(first - spacing - strip, first - spacing)] + unit_edges
            + [(last + spacing, last + spacing + strip)])


# A ring strip passes when its inner edges lie at the unit spacing from the
# units it faces, it runs the length of those units, and it is at least as
# wide as the strip of the sizes file.
def judge_strip(box, expected, sides, strip, tolerance, dbu):
    x0, y0, x1, y1 = expected
    found = (box.left, box.bottom, box.right, box.top)
    for side in sides:
        index = {"west": 2, "east": 0, "south": 3, "north": 1}[side]
        if abs(found[index] - expected[index]) > tolerance:
            return "does not lie at the unit spacing from the units it faces"
    if "west" not in sides and "east" not in sides:
        if abs(box.left - x0) > tolerance or abs(box.right - x1) > tolerance:
            return "does not run the length of the units it faces"
    if "south" not in sides and "north" not in sides:
        if abs(box.bottom - y0) > tolerance or abs(box.top - y1) > tolerance:
            return "does not run the length of the units it faces"
    widths = []
    if "west" in sides or "east" in sides:
        widths.append(box.width())
    if "south" in sides or "north" in sides:
        widths.append(box.height())
    if min(widths) < strip - tolerance:
        return f"is {min(widths) * dbu:.3f} um wide, under the {strip * dbu:.3f} um strip of the sizes file"
    return None


def check_units(db, layout, top, sizes):
    capm = region_of(db, layout, top, CAPM, "capm")
    boxes = [polygon.bbox() for polygon in capm.each()]
    shapes = {}
    for box in boxes:
        shapes[(box.width(), box.height())] = shapes.get((box.width(), box.height()), 0) + 1
    width, height = max(shapes, key=shapes.get)
    units = [box for box in boxes if (box.width(), box.height()) == (width, height)]
    others = [box for box in boxes if (box.width(), box.height()) != (width, height)]
    dbu = layout.dbu
    tolerance = round(0.01 / dbu)
    spacing = round(sizes["spacing_um"] / dbu)
    strip = round(sizes["strip_um"] / dbu)

    columns = sizes["columns"]
    rows = sizes["rows"]
    xs = groups([box.center().x for box in units], width / 2)
    ys = groups([box.center().y for box in units], height / 2)
    print(f"units: {len(units)} of {width * dbu:.2f} x {height * dbu:.2f} um on {len(xs)} columns"
          f" by {len(ys)} rows; the sizes give {columns} by {rows}")
    problems = []
    if len(xs) != columns or len(ys) != rows:
        problems.append(f"the units lie on {len(xs)} columns by {len(ys)} rows,"
                        f" not the {columns} by {rows} of the sizes file")
        return capm, problems

    placed = set()
    for box in units:
        placed.add((nearest(ys, box.center().y, height / 2), nearest(xs, box.center().x, width / 2)))
    if len(placed) != columns * rows:
        problems.append(f"{columns * rows - len(placed)} units missing inside the ring")

    x_edges = grid_edges([(round(x - width / 2), round(x + width / 2)) for x in xs], spacing, strip)
    y_edges = grid_edges([(round(y - height / 2), round(y + height / 2)) for y in ys], spacing, strip)
    last_row = rows + 1
    last_column = columns + 1
    expected_count = 0
    found = 0
    for row in range(rows + 2):
        for column in range(columns + 2):
            sides = []
            if column == 0:
                sides.append("west")
            if column == last_column:
                sides.append("east")
            if row == 0:
                sides.append("south")
            if row == last_row:
                sides.append("north")
            if not sides:
                continue
            expected_count += 1
            expected = (x_edges[column][0], y_edges[row][0], x_edges[column][1], y_edges[row][1])
            area = db.Box(*expected)
            place = f"({area.center().x * dbu:.2f}, {area.center().y * dbu:.2f}) um"
            hits = [box for box in others if box.overlaps(area)]
            if not hits:
                problems.append(f"ring dummy missing at grid row {row} column {column} {place}")
                continue
            hit = max(hits, key=lambda box: (box & area).area())
            fault = judge_strip(hit, expected, sides, strip, tolerance, dbu)
            if fault:
                problems.append(f"ring dummy at grid row {row} column {column} {place} {fault}")
                continue
            found += 1
    print(f"dummies: {found} found, {expected_count} expected in the ring")
    return capm, problems


# A substrate ring is a p-tap loop outside any n-well whose hole holds
# every capm shape.
def check_guard_ring(db, layout, top, capm):
    tap = region_of(db, layout, top, TAP, "tap")
    psdm = region_of(db, layout, top, PSDM, "psdm")
    ptap = tap & psdm
    ptap.merge()
    nwell_index = layout.find_layer(*NWELL)
    nwell = db.Region() if nwell_index is None else db.Region(top.begin_shapes_rec(nwell_index))
    for polygon in ptap.each():
        if not (db.Region(polygon) & nwell).is_empty():
            continue
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon([point for point in polygon.each_point_hole(hole)]))
            if (capm - inside).is_empty():
                return True
    return False


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: layout_check.py LAYOUT.gds [SIZES.tcl]", file=sys.stderr)
        return 2
    gds = arguments[0]
    sizes_path = arguments[1] if len(arguments) == 2 else "build/sizes/ag2.tcl"
    problems = []
    try:
        sizes = read_sizes(sizes_path)
        print(f"layout check of {gds} against {sizes_path}: {sizes['columns']} columns,"
              f" {sizes['rows']} rows, dummy ring {sizes['dummy_ring']}")
        db, layout, top = read_layout(gds)
        capm, problems = check_units(db, layout, top, sizes)
        if check_guard_ring(db, layout, top, capm):
            print("guard ring: closed")
        else:
            print("guard ring: open")
            problems.append("guard ring open: no closed substrate tap ring encloses the array")
    except CheckError as error:
        problems.append(str(error))
    for problem in problems:
        print(f"layout check: {problem}")
    if problems:
        print("layout check: FAIL")
        return 1
    print("layout check: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
