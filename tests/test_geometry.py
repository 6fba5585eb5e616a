import itertools

import klayout.db as db
import pytest

from buckle_rows.cells import bitcell, cd_load, dl_load, hbt_sense, write_driver, write_switch, y_switch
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


# PITCH

WIDTH, HEIGHT = 3.8, 2.6
BL, BLB = (0.17, 0.47), (3.33, 3.63)


def stand_in(layout, name="bitcell", width=WIDTH, pins=(("BL", BL), ("BLB", BLB))):
    """The bitcell's outline and bit-line pins."""
    canvas = Canvas(layout, name)
    canvas.rect("boundary", 0, 0, width, HEIGHT)
    marks.pitch(canvas, "bitcell")
    for pin, (left, right) in pins:
        canvas.pin("metal2", pin, db.DBox(left, 0, right, HEIGHT))
    return canvas


def column(layout, name="column", width=WIDTH, pins=(("DL", BL), ("DLB", BLB)), stray=None):
    """A column cell with a Metal1 bar across it; stray adds a Metal1 bar from x0 to x1."""
    canvas = Canvas(layout, name)
    canvas.rect("boundary", 0, 0, width, HEIGHT)
    marks.pitch(canvas, "column")
    canvas.rect("metal1", 0, 1.0, width, 1.3)
    if stray:
        canvas.rect("metal1", stray[0], 1.6, stray[1], 1.9)
    for pin, (left, right) in pins:
        canvas.pin("metal2", pin, db.DBox(left, 0, right, HEIGHT))
    return canvas


def single(draw, **options):
    """A (path, layout) pair holding one drawn cell."""
    layout = new_layout()
    cell = draw(layout, **options).cell
    return f"{cell.name}.gds", layout


def pitch(*files):
    return sorted(f"{path}: {line}" if path else line for path, line in geometry.check_pitch(files))


def shifted(span, offset):
    return (span[0] + offset, span[1] + offset)


def save(tmp_path, file):
    name, layout = file
    write_gds(layout, layout.top_cell(), tmp_path / name)
    return str(tmp_path / name)


def test_columns_on_the_tracks_pass():
    four = {"name": "four", "width": 4 * WIDTH, "pins": ()}
    last = {"name": "last", "width": 4 * WIDTH, "pins": (("DL", shifted(BL, 3 * WIDTH)), ("DLB", BLB))}
    named = {"name": "named", "pins": (("BL", BL), ("BLB", BLB))}
    files = [single(stand_in), single(column)] + [single(column, **options) for options in (four, last, named)]
    assert pitch(*files) == []


@pytest.mark.parametrize("count, extra, passes", [(1, 0.0, True), (4, 0.0, True), (1, 0.005, False),
                                                   (1, -0.005, False), (2, 0.0, False), (4, 0.005, False)])
def test_column_width_limit(count, extra, passes):
    width = round(count * WIDTH + extra, 3)
    problems = pitch(single(stand_in), single(column, width=width))
    expected = [f"column.gds: column: {width:.3f} um wide, a pitch column must be 3.800 or 15.200 um (1 or 4 bitcells)"]
    assert problems == ([] if passes else expected)


@pytest.mark.parametrize("stray, passes", [((0.0, WIDTH), True), ((2.0, WIDTH + 0.005), False),
                                           ((-0.005, 1.0), False)])
def test_drawing_outside_the_boundary_fails(stray, passes):
    problems = pitch(single(stand_in), single(column, stray=stray))
    if passes:
        assert problems == []
    else:
        left, right = min(stray[0], 0.0), max(stray[1], WIDTH)
        assert problems == [f"column.gds: column: drawing spans x {left:.3f}..{right:.3f}, "
                            "outside its boundary at x 0.000..3.800"]


@pytest.mark.parametrize("offset", [-0.005, 0.0, 0.005])
def test_pin_off_its_track_fails(offset):
    dl = shifted(BL, offset)
    problems = pitch(single(stand_in), single(column, pins=(("DL", dl), ("DLB", BLB))))
    if offset:
        assert problems == [f"column.gds: column: DL pin on metal2 at x {dl[0]:.3f}..{dl[1]:.3f} "
                            "is off the BL track at x 0.170..0.470"]
    else:
        assert problems == []


def test_pins_of_a_four_wide_cell_must_sit_on_a_column_track():
    pins = (("DLB", shifted(BLB, 2 * WIDTH + 0.005)),)
    problems = pitch(single(stand_in), single(column, width=4 * WIDTH, pins=pins))
    assert len(problems) == 1 and "DLB pin on metal2 at x 10.935..11.235 is off the BLB tracks" in problems[0]


@pytest.mark.parametrize("pins, missing", [
    ((("DL", BL),), ["DLB or BLB"]),
    ((("DLB", BL), ("DL", BLB)), []),
    ((), ["DL or BL", "DLB or BLB"]),
])
def test_one_wide_cell_needs_both_bit_lines(pins, missing):
    problems = pitch(single(stand_in), single(column, pins=pins))
    assert problems
    for names in missing:
        assert f"column.gds: column: one bitcell wide but has no {names} pin" in problems


def test_column_inside_another_cell_is_checked():
    layout = new_layout()
    child = column(layout, width=WIDTH + 0.005)
    top = Canvas(layout, "row")
    top.place(child, 0, 0)
    problems = pitch(single(stand_in), ("row.gds", layout))
    assert problems == ["row.gds: column: 3.805 um wide, a pitch column must be 3.800 or 15.200 um (1 or 4 bitcells)"]


@pytest.mark.parametrize("columns, count", [
    ([{"name": "one"}, {"name": "four", "width": 4 * WIDTH, "pins": ()}], 0),
    ([{"name": "wide", "width": WIDTH + 0.005}, {"name": "off", "pins": (("DL", BL), ("DLB", shifted(BLB, 0.005)))}], 2),
])
def test_order_of_the_files_does_not_matter(columns, count):
    files = [single(stand_in)] + [single(column, **options) for options in columns]
    results = {tuple(pitch(*order)) for order in itertools.permutations(files)}
    assert len(results) == 1 and len(results.pop()) == count


def test_no_bitcell_fails(tmp_path, capsys):
    expected = "no cell marked pitch bitcell among the layouts, so the column pitch cannot be checked"
    assert pitch(single(column)) == [expected]
    assert geometry.main([save(tmp_path, single(column))]) == 1
    out = capsys.readouterr().out
    assert f"geometry: {expected}" in out and "clean" not in out


def test_bitcell_without_a_bit_line_fails():
    problems = pitch(single(stand_in, pins=(("BL", BL),)), single(column))
    assert problems == ["bitcell.gds: bitcell: pitch bitcell has no BLB pin on metal2",
                        "column pitch not checked, because no pitch bitcell is usable"]


def test_bitcells_that_disagree_fail():
    problems = pitch(single(stand_in), single(stand_in, name="other", width=WIDTH + 0.005), single(column))
    assert problems == [
        "column pitch not checked, because no pitch bitcell is usable",
        "pitch bitcells disagree: bitcell.gds: bitcell is 3.800 um wide with BL at x 0.170..0.470 and BLB at "
        "x 3.330..3.630, other.gds: other is 3.805 um wide with BL at x 0.170..0.470 and BLB at x 3.330..3.630",
    ]


def test_boundary_must_be_one_rectangle():
    layout = new_layout()
    canvas = column(layout, name="two")
    canvas.rect("boundary", 0, HEIGHT, WIDTH, HEIGHT + 1)
    corner = column(layout, name="corner")
    shape = next(iter(corner.cell.shapes(corner.layer("boundary")).each()))
    shape.polygon = db.Polygon([db.Point(0, 0), db.Point(3800, 0), db.Point(3800, 1000), db.Point(1000, 1000),
                                db.Point(1000, 2600), db.Point(0, 2600)])
    assert pitch(single(stand_in), ("cells.gds", layout)) == [
        "cells.gds: corner: pitch boundary is not a rectangle",
        "cells.gds: two: 2 boundary shapes, a pitch cell needs exactly one",
    ]


def test_garbled_pitch_mark_fails(tmp_path, capsys):
    path, layout = single(column)
    next(iter(layout.top_cell().shapes(layout.layer(189, 4)).each())).set_property(marks.PITCH_KEY, "pitch lane")
    with pytest.raises(geometry.GeometryError, match="garbled pitch mark 'pitch lane'"):
        geometry.check_pitch([single(stand_in), (path, layout)])
    files = [save(tmp_path, single(stand_in)), save(tmp_path, (path, layout))]
    assert geometry.main(files) == 1
    assert "column.gds: column: shape on 189/4: garbled pitch mark 'pitch lane'" in capsys.readouterr().out


def test_pitch_through_gds_files(tmp_path, capsys):
    files = [save(tmp_path, single(stand_in)), save(tmp_path, single(column))]
    assert geometry.main(files) == 0
    assert capsys.readouterr().out.count("clean") == 2
    wide = save(tmp_path, single(column, name="wide", width=WIDTH + 0.005))
    assert geometry.main([wide] + files) == 1
    assert "wide.gds: wide: 3.805 um wide" in capsys.readouterr().out


@pytest.mark.parametrize("unreadable", ["missing", "garbled"])
def test_unreadable_file_among_pitch_files_fails(tmp_path, capsys, unreadable):
    broken = tmp_path / f"{unreadable}.gds"
    if unreadable == "garbled":
        broken.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 10)
    files = [save(tmp_path, single(stand_in)), save(tmp_path, single(column))]
    assert geometry.main(files + [str(broken)]) == 1
    assert str(broken) in capsys.readouterr().out


def test_drawn_cells_match_the_pitch(tmp_path):
    modules = (bitcell, dl_load, write_switch, y_switch, cd_load, hbt_sense, write_driver)
    files = [single(module.draw) for module in modules]
    assert pitch(*files) == []
    assert geometry.main([save(tmp_path, file) for file in reversed(files)]) == 0


@pytest.mark.parametrize("module, count", [(dl_load, 1), (write_switch, 1), (y_switch, 1), (cd_load, 4),
                                           (write_driver, 4)])
def test_column_cells_are_marked_and_as_wide_as_their_bitcells(module, count):
    _, layout = single(module.draw)
    marked, problems = geometry.pitch_marks(layout)
    assert problems == []
    [(_, role, boundary)] = marked
    assert role == "column"
    assert boundary.width() == pytest.approx(count * bitcell.SIZES.cell_width, abs=1e-6)


# ROW PITCH

WORD_LINE = (0.10, 0.38)


def word_bitcell(layout, name="bitcell", word_line=WORD_LINE):
    """The stand-in bitcell with its Metal1 word line."""
    canvas = stand_in(layout, name)
    canvas.pin("metal1", "WL", db.DBox(0, word_line[0], WIDTH, word_line[1]))
    return canvas


def row_cell(layout, name="driver", height=HEIGHT, lines=(("WL", WORD_LINE),), metal="metal1"):
    """A row cell of the given height with word-line pins at the given spans."""
    canvas = Canvas(layout, name)
    canvas.rect("boundary", 0, 0, 5.0, height)
    marks.pitch(canvas, "row")
    for pin, (low, high) in lines:
        canvas.pin(metal, pin, db.DBox(4.0, low, 5.0, high))
    return canvas


PAIR = (("WL0", (HEIGHT - 0.38, HEIGHT - 0.10)), ("WL1", (HEIGHT + 0.10, HEIGHT + 0.38)))


@pytest.mark.parametrize("options", [{}, {"height": 2 * HEIGHT, "lines": PAIR}])
def test_row_cells_at_the_pitch_pass(options):
    assert pitch(single(word_bitcell), single(row_cell, **options)) == []


@pytest.mark.parametrize("height, passes", [(HEIGHT, True), (HEIGHT + 0.005, False), (HEIGHT - 0.005, False),
                                            (2 * HEIGHT + 0.005, False), (3 * HEIGHT, False)])
def test_row_height_limit(height, passes):
    problems = pitch(single(word_bitcell), single(row_cell, height=round(height, 3)))
    expected = (f"driver.gds: driver: {height:.3f} um high, a pitch row cell must be 2.600 or 5.200 um "
                "(1 or 2 bitcell rows)")
    assert (problems == []) if passes else (expected in problems)


@pytest.mark.parametrize("shift", [0.005, -0.005])
def test_word_line_one_step_off_fails(shift):
    line = (round(WORD_LINE[0] + shift, 3), round(WORD_LINE[1] + shift, 3))
    problems = pitch(single(word_bitcell), single(row_cell, lines=(("WL", line),)))
    assert problems == [f"driver.gds: driver: WL pin on metal1 at y {line[0]:.3f}..{line[1]:.3f} is off the word "
                        "line at y 0.100..0.380 on metal1"]


def test_word_line_on_another_metal_fails():
    problems = pitch(single(word_bitcell), single(row_cell, metal="metal2"))
    assert problems == ["driver.gds: driver: WL pin on metal2 at y 0.100..0.380 is off the word line at "
                        "y 0.100..0.380 on metal1"]


@pytest.mark.parametrize("kept", [0, 1])
def test_pair_missing_a_word_line_fails(kept):
    problems = pitch(single(word_bitcell), single(row_cell, height=2 * HEIGHT, lines=(PAIR[kept],)))
    other = PAIR[1 - kept][1]
    assert problems == [f"driver.gds: driver: has no word-line pin at y {other[0]:.3f}..{other[1]:.3f}"]


def test_row_cell_without_word_line_fails():
    assert pitch(single(word_bitcell), single(row_cell, lines=())) == ["driver.gds: driver: has no word-line pin"]


def test_missing_row_cell_fails():
    problems = geometry.check_pitch([single(word_bitcell), single(row_cell)], ["driver", "row_gate"])
    assert problems == [(None, "no row cell row_gate among the layouts")]


def test_row_pitch_needs_the_bitcell_word_line():
    problems = pitch(single(stand_in), single(row_cell))
    assert problems == ["bitcell.gds: bitcell: pitch bitcell has no WL pin on metal1",
                        "row pitch not checked, because the pitch bitcell has no usable word line"]


def test_missing_row_cell_fails_through_gds_files(tmp_path, capsys):
    files = [save(tmp_path, single(word_bitcell)), save(tmp_path, single(row_cell))]
    assert geometry.main(files + ["--rows", "driver"]) == 0
    assert geometry.main(files + ["--rows", "driver,word_driver"]) == 1
    assert "no row cell word_driver among the layouts" in capsys.readouterr().out


def test_drawn_word_driver_meets_the_drawn_bitcell():
    from buckle_rows.cells import word_driver

    assert pitch(single(bitcell.draw), single(word_driver.draw)) == []


def block(layout, name="decoder", rows=4, shift=None, skip=None):
    """A block of rows from its origin, with WLr at row r's word-line height, row 0 upside down;
    shift moves one row's pin by (row, um), skip leaves one row's pin out."""
    canvas = Canvas(layout, name)
    canvas.rect("boundary", 0, -2 * HEIGHT, 5.0, rows * HEIGHT)
    marks.pitch(canvas, "rows")
    for row in range(rows):
        if row == skip:
            continue
        base = row * HEIGHT
        low, high = (base + HEIGHT - 0.38, base + HEIGHT - 0.10) if row % 2 == 0 else (base + 0.10, base + 0.38)
        offset = shift[1] if shift and shift[0] == row else 0.0
        canvas.pin("metal1", f"WL{row}", db.DBox(4.0, round(low + offset, 3), 5.0, round(high + offset, 3)))
    return canvas


def test_block_of_rows_passes():
    assert pitch(single(word_bitcell), single(block)) == []


@pytest.mark.parametrize("row, offset", [(0, 0.005), (3, -0.005)])
def test_block_word_line_one_step_off_fails(row, offset):
    problems = pitch(single(word_bitcell), single(block, shift=(row, offset)))
    assert len(problems) == 1 and f"WL{row} pin on metal1" in problems[0] and f"off row {row}'s word line" in problems[0]


def test_block_missing_a_word_line_fails():
    assert pitch(single(word_bitcell), single(block, skip=2)) == ["decoder.gds: decoder: has no WL2"]


def test_block_without_word_lines_fails():
    assert pitch(single(word_bitcell), single(block, rows=0)) == ["decoder.gds: decoder: has no numbered word-line pin"]


def test_drawn_row_decoder_meets_the_drawn_bitcell():
    from buckle_rows.cells import row_decoder

    assert pitch(single(bitcell.draw), single(row_decoder.draw)) == []
