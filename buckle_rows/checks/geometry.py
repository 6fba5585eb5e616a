"""Layout geometry that the extracted netlist cannot show: guard rings, common centroids and pitch matching."""

import argparse
import pathlib
import re
import sys
from dataclasses import dataclass

import klayout.db as db

from ..primitives.layers import LAYERS, PIN_LAYERS
from ..primitives.marks import MARK_KEY, PITCH_KEY, PITCH_ROLES, ROLES

NPN_CELL = "npn13G2"
CENTROID_TOLERANCE = 0.005     # um, one grid step
PITCH_TOLERANCE = 0.0005       # um, half a database unit
PITCH_COLUMNS = (1, 4)         # bitcells across a column cell
TRACKS = {"BL": ("DL", "BL"), "BLB": ("DLB", "BLB")}     # pin names that sit on each bit-line track
PITCH_ROWS = (1, 2)            # bitcell rows that a row cell spans
WORD_LINE = re.compile(r"WL\d*$")
NUMBERED_LINE = re.compile(r"WL(\d+)$")


class GeometryError(ValueError):
    pass


@dataclass
class Pitched:
    path: str
    cell: db.Cell
    boundary: db.DBox


@dataclass
class Pin:
    name: str
    metal: str
    box: db.DBox               # None for a label over no pin shape


@dataclass
class Member:
    group: str
    role: str                  # "A", "B" or "dummy"
    box: db.DBox
    npn: bool


def read_layout(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise GeometryError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise GeometryError(f"{path}: not a readable layout ({str(problem).splitlines()[0]})") from None
    if not layout.top_cells():
        raise GeometryError(f"{path}: holds no cell")
    return layout


def is_npn(cell):
    return cell.name == NPN_CELL or cell.name.startswith(NPN_CELL + "$") or cell.basic_name() == NPN_CELL


def _parse_mark(value, where):
    words = str(value).split()
    if len(words) != 3 or words[0] != "centroid" or words[2] not in ROLES:
        raise GeometryError(f"{where}: garbled group mark {value!r}")
    return words[1], words[2]


def members(cell):
    """Marked instances and shapes placed directly in the cell."""
    layout = cell.layout()
    found = []
    for instance in cell.each_inst():
        value = instance.property(MARK_KEY)
        if value is None:
            continue
        group, role = _parse_mark(value, f"{cell.name}: instance of {instance.cell.name}")
        found.append(Member(group, role, instance.dbbox(), is_npn(instance.cell)))
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            value = shape.property(MARK_KEY)
            if value is None:
                continue
            group, role = _parse_mark(value, f"{cell.name}: shape on {layout.get_info(index)}")
            found.append(Member(group, role, shape.dbbox(), False))
    return found


def centroid(boxes):
    count = len(boxes)
    return (sum(box.center().x for box in boxes) / count, sum(box.center().y for box in boxes) / count)


def check_group(name, group):
    """Problems of one marked group: centroids apart, or no dummy at an end of a MOS group."""
    sides = {role: [member.box for member in group if member.role == role] for role in ("A", "B")}
    for role, boxes in sides.items():
        if not boxes:
            return [f"group {name} has no device on side {role}"]
    (ax, ay), (bx, by) = centroid(sides["A"]), centroid(sides["B"])
    problems = []
    offset = max(abs(ax - bx), abs(ay - by))
    if offset > CENTROID_TOLERANCE + 1e-9:
        problems.append(f"group {name}: centroids of A ({ax:.3f}, {ay:.3f}) and B ({bx:.3f}, {by:.3f}) "
                        f"are {offset * 1000:.0f} nm apart (at most {CENTROID_TOLERANCE * 1000:.0f})")

    # An npn13G2 unit has its own isolation frame and the group its guard ring, so only
    # MOS groups need dummies against the edge effects of poly and diffusion.
    if all(member.npn for member in group):
        return problems
    everything = db.DBox()
    for member in group:
        everything += member.box
    horizontal = everything.width() >= everything.height()
    position = (lambda box: box.center().x) if horizontal else (lambda box: box.center().y)
    ordered = sorted(group, key=lambda member: position(member.box))
    for end, member in (("low", ordered[0]), ("high", ordered[-1])):
        if member.role != "dummy":
            problems.append(f"group {name} has no dummy at its {end} end")
    return problems


def rings(cell):
    """Substrate-tie polygons of the cell and its children but the npn13G2 units, with contacts."""
    layout = cell.layout()

    def region(name):
        shapes = cell.begin_shapes_rec(layout.layer(*LAYERS[name]))
        shapes.unselect_cells(NPN_CELL + "*")
        return db.Region(shapes)

    ptap = (region("activ") & region("psd")) - region("nwell")
    ptap.merge()
    return ptap, region("cont")


def check_ring(cell, npn_boxes):
    """The npn13G2 units of a cell must share one closed, contacted substrate ring."""
    group_box = db.Box()
    for box in npn_boxes:
        group_box += box
    ptap, contacts = rings(cell)
    for polygon in ptap.each():
        for hole in range(polygon.holes()):
            inner = db.Polygon(list(polygon.each_point_hole(hole)))
            if (db.Region(group_box) - db.Region(inner)).is_empty():
                return _ring_contacts(polygon, inner.bbox(), contacts)
    return [f"npn13G2 group of {len(npn_boxes)} is not inside a closed substrate guard ring"]


def _ring_contacts(polygon, inner, contacts):
    outer = polygon.bbox()
    sides = {
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
    }
    bare = [side for side, box in sides.items() if (contacts & db.Region(box)).is_empty()]
    if bare:
        return [f"substrate guard ring has no contact on its {' and '.join(bare)} side"]
    return []


def check_cell(cell):
    problems = []
    npn_boxes = [instance.bbox() for instance in cell.each_inst() if is_npn(instance.cell)]
    if npn_boxes:
        problems += check_ring(cell, npn_boxes)
    groups = {}
    for member in members(cell):
        groups.setdefault(member.group, []).append(member)
    for name in sorted(groups):
        problems += check_group(name, groups[name])
    return problems


def check_layout(layout):
    """Problems of every cell of a layout, as 'cell: problem' lines."""
    lines = []
    for cell in layout.each_cell():
        if is_npn(cell):
            continue
        lines += [f"{cell.name}: {problem}" for problem in check_cell(cell)]
    return lines


# PITCH

def _parse_pitch(value, where):
    words = str(value).split()
    if len(words) != 2 or words[0] != "pitch" or words[1] not in PITCH_ROLES:
        raise GeometryError(f"{where}: garbled pitch mark {value!r}")
    return words[1]


def _shapes(cell, name):
    index = cell.layout().find_layer(*LAYERS[name])
    return [] if index is None else list(cell.shapes(index).each())


def pitch_marks(layout):
    """Pitch roles of the marked cells of a layout, and 'cell: problem' lines for marks that
    sit anywhere but on a single rectangular boundary."""
    boundary_layer = layout.find_layer(*LAYERS["boundary"])
    marked, problems = [], []
    for cell in layout.each_cell():
        roles = set()
        for instance in cell.each_inst():
            value = instance.property(PITCH_KEY)
            if value is not None:
                _parse_pitch(value, f"{cell.name}: instance of {instance.cell.name}")
                problems.append(f"{cell.name}: pitch mark on an instance of {instance.cell.name}, not on a boundary")
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                value = shape.property(PITCH_KEY)
                if value is None:
                    continue
                layer = layout.get_info(index)
                roles.add(_parse_pitch(value, f"{cell.name}: shape on {layer}"))
                if index != boundary_layer:
                    problems.append(f"{cell.name}: pitch mark on {layer}, not on the boundary layer")
        if not roles:
            continue

        boundaries = _shapes(cell, "boundary")
        polygon = boundaries[0].dpolygon if len(boundaries) == 1 else None
        if len(roles) > 1:
            problems.append(f"{cell.name}: marked with more than one pitch ({', '.join(sorted(roles))})")
        elif len(boundaries) != 1:
            problems.append(f"{cell.name}: {len(boundaries)} boundary shapes, a pitch cell needs exactly one")
        elif polygon is None or not polygon.is_box():
            problems.append(f"{cell.name}: pitch boundary is not a rectangle")
        else:
            marked.append((cell, roles.pop(), polygon.bbox()))
    return marked, problems


def pins(cell):
    """Pins placed directly in the cell: each label on a pin label layer with the pin shapes under it."""
    found = []
    for metal, (pin_layer, label_layer) in PIN_LAYERS.items():
        polygons = [shape.dpolygon for shape in _shapes(cell, pin_layer)]
        for label in _shapes(cell, label_layer):
            if not label.is_text():
                continue
            text = label.dtext
            under = [polygon.bbox() for polygon in polygons if polygon is not None and polygon.inside(text.position())]
            found += [Pin(text.string, metal, box) for box in under] or [Pin(text.string, metal, None)]
    return found


def _span(left, right):
    return f"x {left:.3f}..{right:.3f}"


def _same(span, other):
    return all(abs(end - other_end) < PITCH_TOLERANCE for end, other_end in zip(span, other))


def _on(box, left, right):
    return _same((box.left, box.right), (left, right))


def bitcell_tracks(bitcell):
    """Width and bit-line tracks of a bitcell, tracks measured from its boundary's left edge,
    and its problems."""
    origin = bitcell.boundary.left
    tracks, problems = {}, []
    for track in TRACKS:
        boxes = [pin.box for pin in pins(bitcell.cell) if pin.name == track and pin.metal == "metal2" and pin.box]
        if not boxes:
            problems.append(f"pitch bitcell has no {track} pin on metal2")
        elif any(not _on(box, boxes[0].left, boxes[0].right) for box in boxes):
            problems.append(f"pitch bitcell has {track} pins on more than one track")
        else:
            tracks[track] = (boxes[0].left - origin, boxes[0].right - origin)
    return bitcell.boundary.width(), tracks, problems


def _describe(width, tracks):
    return f"{width:.3f} um wide with BL at {_span(*tracks['BL'])} and BLB at {_span(*tracks['BLB'])}"


def check_column(column, width, tracks):
    """Problems of one column cell against the bitcell's width and tracks."""
    boundary = column.boundary
    problems = []
    across = [count for count in PITCH_COLUMNS if abs(boundary.width() - count * width) < PITCH_TOLERANCE]
    if not across:
        allowed = " or ".join(f"{count * width:.3f}" for count in PITCH_COLUMNS)
        problems.append(f"{boundary.width():.3f} um wide, a pitch column must be {allowed} um "
                        f"({' or '.join(str(count) for count in PITCH_COLUMNS)} bitcells)")

    drawing = column.cell.dbbox()
    if drawing.left < boundary.left - PITCH_TOLERANCE or drawing.right > boundary.right + PITCH_TOLERANCE:
        problems.append(f"drawing spans {_span(drawing.left, drawing.right)}, "
                        f"outside its boundary at {_span(boundary.left, boundary.right)}")

    # A cell of the wrong width is still held to the tracks of four columns, so its
    # pins are reported together with its width.
    count = across[0] if across else max(PITCH_COLUMNS)
    found = set()
    for pin in pins(column.cell):
        track = next((track for track, names in TRACKS.items() if pin.name in names), None)
        if track is None:
            continue
        if pin.box is None:
            problems.append(f"{pin.name} label on {pin.metal} is over no pin shape")
            continue
        found.add(track)
        places = [(boundary.left + index * width + tracks[track][0], boundary.left + index * width + tracks[track][1])
                  for index in range(count)]
        if not any(_on(pin.box, *place) for place in places):
            where = ", ".join(_span(*place) for place in places)
            plural = "s" if count > 1 else ""
            problems.append(f"{pin.name} pin on {pin.metal} at {_span(pin.box.left, pin.box.right)} "
                            f"is off the {track} track{plural} at {where}")
    if across == [1]:
        for track, names in TRACKS.items():
            if track not in found:
                problems.append(f"one bitcell wide but has no {' or '.join(names)} pin")
    return problems


def bitcell_word_line(bitcell):
    """Height of the bitcell and the span of its Metal1 word line above its bottom edge, or a problem."""
    boxes = [pin.box for pin in pins(bitcell.cell) if pin.name == "WL" and pin.metal == "metal1" and pin.box]
    if not boxes:
        return None, "pitch bitcell has no WL pin on metal1"
    if any(abs(box.bottom - boxes[0].bottom) >= PITCH_TOLERANCE or abs(box.top - boxes[0].top) >= PITCH_TOLERANCE
           for box in boxes):
        return None, "pitch bitcell has WL pins at more than one height"
    bottom = bitcell.boundary.bottom
    return (bitcell.boundary.height(), (boxes[0].bottom - bottom, boxes[0].top - bottom)), None


def _rise(low, high):
    return f"y {low:.3f}..{high:.3f}"


def _word_line_at(base, height, word_line, upside_down):
    """Span of the word line of a row whose bottom edge is at base, upright or upside down."""
    low, high = word_line
    return (base + height - high, base + height - low) if upside_down else (base + low, base + high)


def check_row(row, height, word_line):
    """Problems of one row cell: its height against the bitcell's, and its word-line pins
    against the bitcell's word line. A two-row cell is a mirrored pair, as the array's rows
    are: the lower row upside down, so that the two word lines meet in the middle."""
    boundary = row.boundary
    problems = []
    spans = [count for count in PITCH_ROWS if abs(boundary.height() - count * height) < PITCH_TOLERANCE]
    if not spans:
        allowed = " or ".join(f"{count * height:.3f}" for count in PITCH_ROWS)
        problems.append(f"{boundary.height():.3f} um high, a pitch row cell must be {allowed} um "
                        f"({' or '.join(str(count) for count in PITCH_ROWS)} bitcell rows)")
    drawing = row.cell.dbbox()
    if drawing.bottom < boundary.bottom - PITCH_TOLERANCE or drawing.top > boundary.top + PITCH_TOLERANCE:
        problems.append(f"drawing spans {_rise(drawing.bottom, drawing.top)}, "
                        f"outside its boundary at {_rise(boundary.bottom, boundary.top)}")

    bottom = boundary.bottom
    count = spans[0] if spans else 1
    places = [_word_line_at(bottom, height, word_line, False)] if count == 1 else [
        _word_line_at(bottom + row * height, height, word_line, row == 0) for row in range(2)]
    lines = [pin for pin in pins(row.cell) if WORD_LINE.match(pin.name)]
    if not lines:
        problems.append("has no word-line pin")
    met, off = set(), False
    for pin in lines:
        if pin.box is None:
            problems.append(f"{pin.name} label on {pin.metal} is over no pin shape")
            off = True
            continue
        hits = [index for index, place in enumerate(places) if _same((pin.box.bottom, pin.box.top), place)]
        if pin.metal != "metal1" or not hits:
            where = " or ".join(_rise(*place) for place in places)
            problems.append(f"{pin.name} pin on {pin.metal} at {_rise(pin.box.bottom, pin.box.top)} is off the "
                            f"word line at {where} on metal1")
            off = True
        met.update(hits)
    if lines and not off and len(met) < len(places):
        missing = [_rise(*place) for index, place in enumerate(places) if index not in met]
        problems.append(f"has no word-line pin at {', '.join(missing)}")
    return problems


def check_block(block, height, word_line):
    """Problems of a block of rows: word line WLr on Metal1 at row r's word-line height, row 0
    starting at the cell's origin and upside down, as the array's first row is."""
    problems, found = [], {}
    for pin in pins(block.cell):
        match = NUMBERED_LINE.match(pin.name)
        if not match:
            continue
        if pin.box is None:
            problems.append(f"{pin.name} label on {pin.metal} is over no pin shape")
            continue
        row = int(match.group(1))
        found[row] = True
        place = _word_line_at(row * height, height, word_line, row % 2 == 0)
        if pin.metal != "metal1" or not _same((pin.box.bottom, pin.box.top), place):
            problems.append(f"{pin.name} pin on {pin.metal} at {_rise(pin.box.bottom, pin.box.top)} is off row "
                            f"{row}'s word line at {_rise(*place)} on metal1")
    if not found:
        problems.append("has no numbered word-line pin")
    elif missing := [f"WL{row}" for row in range(max(found) + 1) if row not in found]:
        problems.append(f"has no {', '.join(missing)}")
    return problems


def check_pitch(layouts, required_rows=()):
    """Pitch problems of a set of (path, layout) pairs, as (path, 'cell: problem') pairs and
    (None, 'problem') for those of no single file. Column and row cells are measured against the
    cell marked as the bitcell, wherever it was given. Each name in required_rows must be among
    the row cells."""
    problems = []
    bitcells, columns, rows, blocks = [], [], [], []
    for path, layout in layouts:
        marked, misplaced = pitch_marks(layout)
        problems += [(path, line) for line in misplaced]
        for cell, role, boundary in marked:
            {"bitcell": bitcells, "column": columns, "row": rows, "rows": blocks}[role].append(
                Pitched(path, cell, boundary))
    names = {row.cell.name for row in rows + blocks}
    problems += [(None, f"no row cell {name} among the layouts") for name in required_rows if name not in names]

    # REFERENCE BITCELL
    bitcells.sort(key=lambda bitcell: (str(bitcell.path), bitcell.cell.name))
    references = []
    for bitcell in bitcells:
        width, tracks, faults = bitcell_tracks(bitcell)
        problems += [(bitcell.path, f"{bitcell.cell.name}: {line}") for line in faults]
        if not faults:
            references.append((bitcell, width, tracks))
    usable = bool(bitcells) and len(references) == len(bitcells)
    if usable:
        _, width, tracks = references[0]
        agree = all(abs(other - width) < PITCH_TOLERANCE
                    and all(_same(other_tracks[track], tracks[track]) for track in TRACKS)
                    for _, other, other_tracks in references[1:])
        if not agree:
            every = ", ".join(f"{bitcell.path}: {bitcell.cell.name} is {_describe(other, other_tracks)}"
                              for bitcell, other, other_tracks in references)
            problems.append((None, f"pitch bitcells disagree: {every}"))
            usable = False
    for kind, cells in (("column", columns), ("row", rows + blocks)):
        if cells and not bitcells:
            problems.append((None, f"no cell marked pitch bitcell among the layouts, so the {kind} pitch cannot be "
                                   "checked"))
        elif cells and not usable:
            problems.append((None, f"{kind} pitch not checked, because no pitch bitcell is usable"))

    # COLUMN CELLS
    if usable:
        for column in columns:
            problems += [(column.path, f"{column.cell.name}: {line}") for line in check_column(column, width, tracks)]

    # ROW CELLS
    if usable and (rows or blocks):
        found, fault = bitcell_word_line(references[0][0])
        if fault:
            problems.append((references[0][0].path, f"{references[0][0].cell.name}: {fault}"))
            problems.append((None, "row pitch not checked, because the pitch bitcell has no usable word line"))
        else:
            height, word_line = found
            for row in rows:
                problems += [(row.path, f"{row.cell.name}: {line}") for line in check_row(row, height, word_line)]
            for block in blocks:
                problems += [(block.path, f"{block.cell.name}: {line}")
                             for line in check_block(block, height, word_line)]
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m buckle_rows.checks.geometry",
                                     description="Check guard rings, common centroids and the column and "
                                                 "row pitch in GDS files.")
    parser.add_argument("layouts", nargs="+", help="GDS files")
    parser.add_argument("--rows", default="", help="row cells that must be among the layouts, comma-separated")
    args = parser.parse_args(argv)
    required = [name for name in args.rows.split(",") if name]
    failed = False

    # EACH FILE
    readable, found, columns = [], {}, {}
    for path in args.layouts:
        try:
            layout = read_layout(path)
            problems = check_layout(layout)
        except GeometryError as problem:
            print(f"geometry: {problem}")
            failed = True
            continue
        # Parse the pitch marks file by file, so a garbled one is charged to its own file.
        try:
            marked, _ = pitch_marks(layout)
        except GeometryError as problem:
            print(f"geometry: {path}: {problem}")
            failed = True
            continue
        readable.append((path, layout))
        found[path] = problems
        columns[path] = any(role in ("column", "row", "rows") for _, role, _ in marked)

    # PITCH ACROSS FILES
    apart = []
    for path, line in check_pitch(readable, required):
        if path is None:
            apart.append(line)
        else:
            found[path].append(line)

    # A problem of no single file leaves the column and row cells unchecked, so their files are not clean.
    for path, _ in readable:
        for line in found[path]:
            print(f"geometry: {path}: {line}")
        failed |= bool(found[path])
        if not found[path] and not (apart and columns[path]):
            print(f"geometry: {path}: clean")
    for line in apart:
        print(f"geometry: {line}")
    return 1 if failed or apart else 0


if __name__ == "__main__":
    sys.exit(main())
