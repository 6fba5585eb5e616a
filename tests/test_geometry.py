import klayout.db as db
import pytest

from buckle_rows.checks import geometry
from buckle_rows.primitives import marks
from buckle_rows.primitives.draw import Canvas, new_layout, write_gds

UNIT = (6.7, 7.1)
RING = 0.5


def npn_unit(layout):
    unit = Canvas(layout, "npn13G2")
    unit.rect("metal1", 0, 0, *UNIT)
    return unit


def draw_ring(canvas, box, gap=0.0, contacts=True):
    """A substrate ring around box; gap cuts its right side open by that many um."""
    left, bottom, right, top = box
    outer = (left - RING, bottom - RING, right + RING, top + RING)
    ring = db.Region(db.DBox(*outer).to_itype(0.001)) - db.Region(db.DBox(*box).to_itype(0.001))
    if gap:
        middle = (bottom + top) / 2
        ring -= db.Region(db.DBox(right - 0.1, middle, right + RING + 0.1, middle + gap).to_itype(0.001))
    for layer in ("activ", "psd"):
        canvas.cell.shapes(canvas.layer(layer)).insert(ring)
    if contacts:
        half = 0.08
        for x, y in ((left - RING / 2, bottom + 1), (right + RING / 2, bottom + 1),
                     (left + 1, bottom - RING / 2), (left + 1, top + RING / 2)):
            canvas.rect("cont", x - half, y - half, x + half, y + half)


def sense_quad(gap=0.0, contacts=True, order=("A", "B"), shift=0.0):
    """Four units, crossed: the first role at lower left and upper right; shift moves one unit
    of the second role to the right."""
    layout = new_layout()
    unit = npn_unit(layout)
    top = Canvas(layout, "pair")
    first, second = order
    pitch_x, pitch_y = UNIT[0] + 1, UNIT[1] + 1
    for column, row, role in ((0, 0, first), (1, 0, second), (0, 1, second), (1, 1, first)):
        x = column * pitch_x + (shift if (column, row) == (1, 0) else 0.0)
        marks.mark(top.place(unit, x, row * pitch_y), "sense", role)
    draw_ring(top, (-1, -1, 2 * pitch_x + shift, 2 * pitch_y), gap=gap, contacts=contacts)
    return layout


def mos_row(roles, shift=0.0):
    """Gates of a MOS group as marked shapes at 1 um pitch; shift moves the first B gate."""
    layout = new_layout()
    row = Canvas(layout, "loads")
    first_b = roles.index("B")
    for index, role in enumerate(roles):
        x = index + (shift if index == first_b else 0.0)
        shape = row.cell.shapes(row.layer("gatpoly")).insert(db.DBox(x, 0, x + 0.13, 1))
        marks.mark(shape, "load", role)
    return layout


# GUARD RING

@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_closed_ring_passes(order):
    assert geometry.check_layout(sense_quad(order=order)) == []


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_ring_with_smallest_gap_fails(order):
    problems = geometry.check_layout(sense_quad(gap=0.005, order=order))
    assert problems == ["pair: npn13G2 group of 4 is not inside a closed substrate guard ring"]


def test_missing_ring_fails():
    layout = new_layout()
    unit = npn_unit(layout)
    top = Canvas(layout, "bare")
    top.place(unit, 0, 0)
    assert "not inside a closed substrate guard ring" in geometry.check_layout(layout)[0]


def test_ring_around_one_unit_only_fails():
    layout = new_layout()
    unit = npn_unit(layout)
    top = Canvas(layout, "half")
    top.place(unit, 0, 0)
    top.place(unit, UNIT[0] + 2, 0)
    draw_ring(top, (-1, -1, UNIT[0] + 1, UNIT[1] + 1))
    assert "not inside a closed substrate guard ring" in geometry.check_layout(layout)[0]


def test_ring_without_contacts_fails():
    problems = geometry.check_layout(sense_quad(contacts=False))
    assert problems == ["pair: substrate guard ring has no contact on its left and right and bottom and top side"]


# CENTROIDS

@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_centroid_offset_limit(order):
    assert geometry.check_layout(sense_quad(order=order, shift=0.0)) == []
    # two units a side: moving one unit moves its side's centroid by half as much
    assert geometry.check_layout(sense_quad(order=order, shift=2 * geometry.CENTROID_TOLERANCE)) == []
    near = geometry.check_layout(sense_quad(order=order, shift=2 * geometry.CENTROID_TOLERANCE + 0.005))
    assert len(near) == 1 and "centroids of A" in near[0] and "apart (at most 5)" in near[0]


@pytest.mark.parametrize("roles", [
    ["dummy", "A", "B", "B", "A", "dummy"],
    ["dummy", "B", "A", "A", "B", "dummy"],
])
def test_mos_group_with_dummies_passes(roles):
    assert geometry.check_layout(mos_row(roles)) == []


@pytest.mark.parametrize("roles", [["dummy", "A", "B", "B", "A", "dummy"], ["dummy", "B", "A", "A", "B", "dummy"]])
def test_mos_centroid_just_past_tolerance(roles):
    # the first B gate of two moves; its side's centroid moves by half of that
    assert geometry.check_layout(mos_row(roles, shift=2 * geometry.CENTROID_TOLERANCE)) == []
    problems = geometry.check_layout(mos_row(roles, shift=2 * geometry.CENTROID_TOLERANCE + 0.005))
    assert len(problems) == 1 and "apart (at most 5)" in problems[0]


@pytest.mark.parametrize("roles, end", [
    (["A", "B", "B", "A", "dummy"], "low"),
    (["dummy", "A", "B", "B", "A"], "high"),
])
def test_mos_group_without_a_dummy_fails(roles, end):
    assert geometry.check_layout(mos_row(roles)) == [f"loads: group load has no dummy at its {end} end"]


def test_group_with_one_side_fails():
    layout = mos_row(["dummy", "A", "B", "dummy"])
    cell = layout.cell("loads")
    for shape in cell.shapes(layout.layer(5, 0)).each():
        if shape.property(marks.MARK_KEY) == "centroid load B":
            shape.set_property(marks.MARK_KEY, "centroid load A")
    assert geometry.check_layout(layout) == ["loads: group load has no device on side B"]


def test_mark_role_must_be_known():
    layout = new_layout()
    canvas = Canvas(layout, "x")
    shape = canvas.cell.shapes(canvas.layer("gatpoly")).insert(db.DBox(0, 0, 1, 1))
    with pytest.raises(ValueError, match="role"):
        marks.mark(shape, "load", "C")


# FILES

def test_main_reads_gds(tmp_path, capsys):
    layout = sense_quad()
    path = tmp_path / "pair.gds"
    write_gds(layout, layout.cell("pair"), path)
    assert geometry.main([str(path)]) == 0
    assert "clean" in capsys.readouterr().out
    broken = sense_quad(gap=0.005)
    write_gds(broken, broken.cell("pair"), tmp_path / "open.gds")
    assert geometry.main([str(path), str(tmp_path / "open.gds")]) == 1
    assert "not inside a closed substrate guard ring" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert geometry.main([str(tmp_path / "none.gds")]) == 1
    assert "no layout" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 10)
    assert geometry.main([str(path)]) == 1
    assert "geometry:" in capsys.readouterr().out


def test_garbled_mark_fails(tmp_path):
    layout = mos_row(["dummy", "A", "B", "dummy"])
    cell = layout.cell("loads")
    next(iter(cell.shapes(layout.layer(5, 0)).each())).set_property(marks.MARK_KEY, "centroid load")
    with pytest.raises(geometry.GeometryError, match="garbled group mark"):
        geometry.check_layout(layout)
