import klayout.db as db
import pytest

from buckle_rows import fill
from buckle_rows.primitives.draw import new_layout
from buckle_rows.primitives.layers import LAYERS


LAYOUTS = []     # a klayout Cell does not keep its Layout alive


def cell_with(shapes, size=60.0):
    """A cell of the given size in um with drawn boxes {layer: [(x0, y0, x1, y1), ...]}."""
    layout = new_layout()
    LAYOUTS.append(layout)
    cell = layout.create_cell("TOP")
    for name, boxes in shapes.items():
        index = layout.layer(*LAYERS[name])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    boundary = layout.layer(*LAYERS["boundary"])
    cell.shapes(boundary).insert(db.DBox(0, 0, size, size))
    return cell


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[name]))).merged()


def least_space(boxes):
    polygons = db.Region(boxes)
    found = polygons.space_check(10_000)
    return min((pair.distance() for pair in found.each()), default=None)


# FILL OF AN EMPTY CELL

@pytest.fixture(scope="module")
def empty():
    cell = cell_with({})
    return cell, fill.fill(cell)


def test_every_layer_reaches_its_minimum_and_stays_below_its_maximum(empty):
    cell, found = empty
    assert set(found) == set(fill.RULES)
    for name, (before, after) in found.items():
        rule = fill.RULES[name]
        assert before == 0.0
        assert rule.minimum <= after <= rule.maximum, name


def test_fill_boxes_keep_the_kit_space_and_widths(empty):
    cell, _ = empty
    dbu = cell.layout().dbu
    for name, rule in fill.RULES.items():
        boxes = region(cell, rule.fill)
        assert not boxes.is_empty(), name
        space = rule.space if name not in fill.TOP_UP else fill.TOP_UP[name].space
        assert boxes.space_check(round(space / dbu) - 1).is_empty(), name
        narrow, wide = rule.width
        for polygon in boxes.each():
            box = polygon.bbox()
            assert round(narrow / dbu) <= min(box.width(), box.height()), name
            assert max(box.width(), box.height()) <= round(wide / dbu), name


def test_gatpoly_covers_enclose_activ_fill_by_the_end_cap(empty):
    cell, _ = empty
    activ = region(cell, "activ_fill")
    gatpoly = region(cell, "gatpoly_fill")
    covered = activ & gatpoly
    assert not covered.is_empty()
    inside = activ.interacting(gatpoly)
    assert inside.enclosed_check(gatpoly, round(0.18 / cell.layout().dbu) - 1).is_empty()


# KEEP-OUTS

def test_metal_fill_keeps_its_space_from_drawn_metal_and_leaves_the_wire_alone():
    wire = (10.0, 10.0, 50.0, 11.0)
    cell = cell_with({"metal2": [wire]})
    fill.fill(cell, ["metal2"])
    drawn = region(cell, "metal2")
    filled = region(cell, "metal2_fill")
    dbu = cell.layout().dbu
    assert drawn.area() == round(40.0 / dbu) * round(1.0 / dbu)
    assert drawn.separation_check(filled, round(0.42 / dbu) - 1).is_empty()
    assert (drawn & filled).is_empty()


def test_activ_fill_stays_out_of_a_resistor_body():
    body = (20.0, 20.0, 30.0, 40.0)
    cell = cell_with({"salblock": [body], "extblock": [body], "polyres": [body], "psd": [body]})
    fill.fill(cell, ["activ"])
    activ = region(cell, "activ_fill")
    dbu = cell.layout().dbu
    assert not activ.is_empty()
    assert (activ & db.Region(db.Box(*(round(v / dbu) for v in body)).enlarged(round(0.42 / dbu) - 1))).is_empty()


def test_a_cell_with_no_room_keeps_the_shortfall_in_the_figures():
    cell = cell_with({"metal3_nofill": [(0.0, 0.0, 60.0, 60.0)]})
    found = fill.fill(cell, ["metal3"])
    before, after = found["metal3"]
    assert before == after


# BAD INPUT

def test_an_unknown_layer_fails():
    with pytest.raises(ValueError, match="no fill rules for metal9"):
        fill.fill(cell_with({}), ["metal9"])


def test_an_empty_cell_fails():
    layout = new_layout()
    LAYOUTS.append(layout)
    with pytest.raises(ValueError, match="is empty"):
        fill.fill(layout.create_cell("EMPTY"))


def test_a_layout_instead_of_a_cell_fails():
    with pytest.raises(TypeError):
        fill.fill(new_layout())


def test_over_the_maximum_fails():
    cell = cell_with({"metal4": [(0.0, 0.0, 60.0, 40.0)]})
    with pytest.raises(ValueError, match="over its maximum"):
        fill.fill(cell, ["metal4"])


# SPACING OF PLACED BOXES

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_of_two_boxes_too_close_the_later_is_dropped_in_either_order(order):
    boxes = [db.Box(0, 0, 1000, 1000), db.Box(1419, 0, 2419, 1000)]
    ordered = [boxes[i] for i in order]
    assert fill.spaced(ordered, 420) == [ordered[0]]


def test_two_boxes_just_at_the_space_are_both_kept():
    boxes = [db.Box(0, 0, 1000, 1000), db.Box(1420, 0, 2420, 1000)]
    assert fill.spaced(boxes, 420) == boxes
