"""Layout geometry that the extracted netlist cannot show: guard rings and common centroids."""

import argparse
import pathlib
import sys
from dataclasses import dataclass

import klayout.db as db

from ..primitives.layers import LAYERS
from ..primitives.marks import MARK_KEY, ROLES

NPN_CELL = "npn13G2"
CENTROID_TOLERANCE = 0.005     # um, one grid step


class GeometryError(ValueError):
    pass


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m buckle_rows.checks.geometry",
                                     description="Check guard rings and common centroids in GDS files.")
    parser.add_argument("layouts", nargs="+", help="GDS files")
    args = parser.parse_args(argv)
    failed = False
    for path in args.layouts:
        try:
            problems = check_layout(read_layout(path))
        except GeometryError as problem:
            print(f"geometry: {problem}")
            failed = True
            continue
        for line in problems:
            print(f"geometry: {path}: {line}")
        failed |= bool(problems)
        if not problems:
            print(f"geometry: {path}: clean")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
