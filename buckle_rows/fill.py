import dataclasses
import math

import klayout.db as db

from .primitives.layers import LAYERS
from .primitives.rules import GRID


@dataclasses.dataclass(frozen=True)
class Rule:
    fill: str
    counted: tuple          # layers that the density rule adds up
    minimum: float          # global density
    maximum: float
    width: tuple            # narrowest and widest fill box
    space: float            # between fill boxes
    edge: float             # from the cell's edge, where a neighbour's shapes may lie
    keep: tuple             # (layers, distance) the fill stays clear of
    bands: tuple = ()       # (layers, distance) the fill stays clear of on both sides of their edges
    removed: tuple = ()     # layers that the density rule takes away
    over: tuple = ()        # (layer, enclosure): fill boxes that may cover that layer's boxes whole


def metal(name, minimum=0.35, maximum=0.60):
    return Rule(f"{name}_fill", (name, f"{name}_fill"), minimum, maximum,
                width=(1.0, 5.0),                                   # MFil.a1, MFil.a2
                space=0.42,                                         # MFil.b
                edge=0.42,
                keep=(((name, f"{name}_pin"), 0.42),                # MFil.c
                      (("trans",), 1.0),                            # MFil.d
                      ((f"{name}_nofill", f"{name}_slit", "no_metal_fill"), 0.0)),
                removed=(f"{name}_slit",))


def top_metal(name):
    return Rule(f"{name}_fill", (name, f"{name}_fill"), 0.25, 0.70,    # TMnFil.c, TMn.d
                width=(5.0, 10.0),                                  # TMnFil.a, TMnFil.a1
                space=3.0,                                          # TMnFil.b
                edge=3.0,
                keep=(((name, f"{name}_pin"), 3.0),                 # TMnFil.c
                      (("trans",), 4.9),                            # TMnFil.d
                      ((f"{name}_nofill", f"{name}_slit", "no_metal_fill"), 0.0)),
                removed=(f"{name}_slit",))


# KIT FILL RULES, in the order filled
# AFil.b is 0.42 um in the deck and 1.0 um in the kit's rule table. The Activ fill is spaced
# wider still, so that GatPoly fill can cover any of its boxes whole, 0.18 um beyond each edge
# (GFil.j), and the covers stay GFil.c apart. Other GatPoly fill keeps 0.42 um off Activ fill
# rather than cross it. Activ fill may lie deep inside an NWell, since AFil.d checks both
# sides of the well's edge.
RULES = {
    "activ": Rule("activ_fill", ("activ", "activ_mask", "activ_fill"), 0.35, 0.55,    # AFil.g, AFil.g1
                  width=(1.0, 4.64),                                # AFil.a1; GFil.a less a cover's ends
                  space=1.16,                                       # GFil.c and a cover's ends
                  edge=1.1,
                  keep=((("activ", "activ_mask"), 0.42),            # AFil.c1
                        (("cont", "gatpoly"), 1.1),                 # AFil.c
                        (("trans",), 1.0),                          # AFil.e
                        (("pwell_block",), 1.5),                    # AFil.i, AFil.j
                        # Magic reads a resistor's body from its marks alone (POLYRES or
                        # GatPoly in EXTBLOCK, SalBlock and pSD), on the plane of the Activ fill,
                        # so Activ fill inside them cuts the resistor in the extraction
                        (("salblock", "extblock", "polyres"), 0.42),
                        (("activ_nofill",), 0.0)),
                  bands=((("nwell", "nbulay"), 1.0),)),             # AFil.d
    "gatpoly": Rule("gatpoly_fill", ("gatpoly", "gatpoly_fill"), 0.15, 1.0,          # GFil.g
                    width=(0.7, 5.0),                               # GFil.b, GFil.a
                    space=0.8,                                      # GFil.c
                    edge=1.1,
                    keep=((("activ", "activ_mask", "gatpoly", "cont", "psd", "nsd_block", "salblock"), 1.1),  # GFil.d
                          (("trans",), 1.1),                        # GFil.f
                          (("activ_fill",), 0.42),
                          (("gatpoly_nofill",), 0.0)),
                    bands=((("nwell", "nbulay"), 1.1),),            # GFil.e
                    over=("activ_fill", 0.18)),                     # GFil.j
    "metal1": metal("metal1"),
    "metal2": metal("metal2"),
    "metal3": metal("metal3"),
    "metal4": metal("metal4"),
    "metal5": metal("metal5"),
    "topmetal1": top_metal("topmetal1"),
    "topmetal2": top_metal("topmetal2"),
}

# Where the first pass leaves a layer short, a second pass adds boxes at the kit's rule-table
# space (AFil.b, 1.0 um) in what is left. The GatPoly fill covers only those of them that its
# own space allows.
TOP_UP = {
    "activ": dataclasses.replace(RULES["activ"], space=1.0,
                                 keep=RULES["activ"].keep + ((("activ_fill",), 1.0),)),
}

# The fill stops a little above each minimum, to add no more coupling to the wires than the
# rules need. Boxes clear of every keep-out widened by the first of these are taken first,
# then those clear of the next.
MARGIN = 0.02
# Five sides rather than three take Activ from 33.8% to 36.2% on the 16x16 tile (run of 2026-12-25).
SIDES = 5
CLEARANCE = (2.0, 1.0, 0.0)


def layer(cell, name):
    if name not in LAYERS:
        raise ValueError(f"fill: no layer {name} in LAYERS")
    return cell.layout().layer(*LAYERS[name])


def shapes(cell, names):
    region = db.Region()
    for name in names:
        region.insert(cell.begin_shapes_rec(layer(cell, name)))
    region.merge()
    return region


def units(cell, value):
    """um to database units, on the drawing grid (up, so that no space shrinks)."""
    dbu = cell.layout().dbu
    step = round(GRID / dbu)
    return int(math.ceil(round(value / dbu, 6) / step)) * step


def density(cell, rule, area):
    counted = shapes(cell, rule.counted) - shapes(cell, rule.removed)
    return counted.area() / area


def keep_out(cell, rule, extra, skip=()):
    blocked = db.Region()
    for names, distance in rule.keep:
        if set(names) & set(skip):
            continue
        grow = units(cell, distance + extra) if distance > 0 else 0
        blocked += shapes(cell, names).sized(grow)
    for names, distance in rule.bands:
        drawn = shapes(cell, names)
        grow = units(cell, distance + extra)
        blocked += drawn.sized(grow) - drawn.sized(-grow)
    return blocked.merged()


def sides(cell, rule):
    """SIDES box sides from the narrowest to the widest, on the grid, widest first."""
    narrow, wide = (units(cell, value) for value in rule.width)
    step = units(cell, GRID)
    found = {narrow, wide}
    for i in range(1, SIDES - 1):
        found.add(int(round((narrow + (wide - narrow) * i / (SIDES - 1)) / step)) * step)
    return sorted(found, reverse=True)


def boxes_in(free, width, height, space):
    """Boxes of one size at their spacing, wholly inside the free region, and what is left of
    it clear of them. The pattern is placed afresh in each polygon of the region."""
    scratch = db.Layout()
    top, unit = scratch.create_cell("fill"), scratch.create_cell("unit")
    box = db.Box(0, 0, width, height)
    unit.shapes(scratch.layer(1, 0)).insert(box)
    parts, untouched = db.Region(), db.Region()
    top.fill_region(free, unit.cell_index(), box, db.Vector(width + space, 0), db.Vector(0, height + space),
                    None, parts, db.Vector(space, space), untouched)
    found = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(scratch.layer(1, 0))).each()]
    return found, parts + untouched


def spaced(boxes, space):
    """Boxes in turn, each kept only if it is space clear of those kept before it."""
    bucket = 8000
    kept, near = [], {}
    for box in boxes:
        grown = box.enlarged(space, space)
        keys = [(i, j) for i in range(grown.left // bucket, grown.right // bucket + 1)
                for j in range(grown.bottom // bucket, grown.top // bucket + 1)]
        if any(grown.overlaps(other) for key in keys for other in near.get(key, ())):
            continue
        kept.append(box)
        for key in keys:
            near.setdefault(key, []).append(box)
    return kept


def covers(cell, rule, inner):
    """Fill boxes over whole boxes of another fill layer, enclosing each by the given margin."""
    if not rule.over:
        return []
    name, enclosure = rule.over
    grow = units(cell, enclosure)
    narrow, wide = (units(cell, value) for value in rule.width)
    free = inner - keep_out(cell, rule, 0.0, skip=(name,))
    boxes = [polygon.bbox().enlarged(grow, grow) for polygon in shapes(cell, (name,)).each()]
    boxes = [box for box in boxes if narrow <= min(box.width(), box.height()) and max(box.width(), box.height()) <= wide]
    boxes = [polygon.bbox() for polygon in db.Region(boxes).inside(free).each()]
    return spaced(sorted(boxes, key=lambda box: (box.bottom, box.left)), units(cell, rule.space))


def packed(cell, rule, frame):
    """Every fill box that fits, the largest first, at the kit's least spaces."""
    space = units(cell, rule.space)
    edge = units(cell, rule.edge)
    step = units(cell, GRID)
    inner = db.Region(frame.enlarged(-edge, -edge))
    placed = covers(cell, rule, inner)
    free = inner - keep_out(cell, rule, 0.0) - db.Region(placed).sized(space)
    for width in sides(cell, rule):
        for height in sides(cell, rule):
            if free.is_empty():
                return placed
            boxes, free = boxes_in(free, width, height, space)
            # a pattern placed from an off-grid corner of the region would fail the grid check
            placed += [box for box in boxes if box.left % step == 0 and box.bottom % step == 0]
    # patterns placed afresh in two polygons of the free region that a sliver parts can come
    # closer than the space; the later of two such boxes is dropped
    return spaced(placed, space)


def spread(boxes, wanted):
    """Boxes of about the wanted area, evenly spread over the rows of the list."""
    total = sum(box.area() for box in boxes)
    if total <= wanted:
        return boxes
    share = wanted / total
    taken, credit = [], 0.0
    for box in sorted(boxes, key=lambda box: (box.bottom, box.left)):
        credit += share * box.area()
        if credit > 0:
            taken.append(box)
            credit -= box.area()
    return taken


def fill_layer(cell, rule, frame):
    """Fill boxes for one layer up to its target density, those farthest from drawn shapes first."""
    area = frame.area()
    needed = (rule.minimum + MARGIN - density(cell, rule, area)) * area
    left = packed(cell, rule, frame) if needed > 0 else []
    chosen = []
    for extra in CLEARANCE:
        if needed <= 0:
            break
        if extra > 0:
            near = db.Region(left).interacting(keep_out(cell, rule, extra, skip=rule.over[:1]))
            close = {polygon.bbox().to_s() for polygon in near.each()}
            far = [box for box in left if box.to_s() not in close]
            left = [box for box in left if box.to_s() in close]
        else:
            far, left = left, []
        taken = spread(far, needed)
        chosen += taken
        needed -= sum(box.area() for box in taken)
    return chosen


def fill(cell, layers=None):
    """Add fill shapes on the kit's filler layers to cell, clear of every drawn shape below it.

    Returns the global density of each filled layer before and after, as {layer: (before, after)}.
    """
    if not isinstance(cell, db.Cell):
        raise TypeError(f"fill: expected a klayout.db.Cell, got {type(cell).__name__}")
    frame = cell.bbox()
    if frame.empty() or frame.area() == 0:
        raise ValueError(f"fill: cell {cell.name} is empty")
    names = list(RULES) if layers is None else list(layers)
    unknown = [name for name in names if name not in RULES]
    if unknown:
        raise ValueError(f"fill: no fill rules for {', '.join(unknown)}; layers are {', '.join(RULES)}")
    for name in names:
        rule = RULES[name]
        for names_, _ in rule.keep + rule.bands:
            for one in names_:
                layer(cell, one)

    area = frame.area()
    found = {}
    for name in RULES:
        if name not in names:
            continue
        rule = RULES[name]
        before = density(cell, rule, area)
        target = cell.shapes(layer(cell, rule.fill))
        for one in (rule,) + ((TOP_UP[name],) if name in TOP_UP else ()):
            for box in fill_layer(cell, one, frame):
                target.insert(box)
        after = density(cell, rule, area)
        if after > rule.maximum:
            raise ValueError(f"fill: {name} reaches {after:.1%}, over its maximum of {rule.maximum:.0%}")
        found[name] = (before, after)
    return found
