import klayout.db as db
import pytest

from buckle_rows.analysis import floorplan
from buckle_rows.primitives.draw import Canvas, new_layout


def block(layout, name, width, height):
    canvas = Canvas(layout, name)
    canvas.rect("metal1", 0.0, 0.0, width, height)
    canvas.rect("boundary", 0.0, 0.0, width, height)
    return canvas


@pytest.fixture
def small(tmp_path):
    """A top cell with one left block, two copies of a right block, a channel line between them,
    bottom-edge pins, a supply stripe and a probe label."""
    layout = new_layout()
    left = block(layout, "left_block", 10.0, 20.0)
    right = block(layout, "right_block", 5.0, 30.0)
    top = Canvas(layout, "top")
    top.place(left, 0.0, 2.0)
    top.place(right, 25.0, 2.0)
    top.place(right, 15.0, 2.0)
    top.rect("metal4", 12.0, 3.0, 12.5, 30.0)
    top.rect("metal4", 13.0, 3.0, 13.5, 25.0)
    top.rect("metal4", 17.0, 0.0, 17.5, 2.1)
    top.pin("metal2", "CLK", db.DBox(1.0, 0.0, 1.5, 1.0))
    top.pin("metal4", "D0", db.DBox(17.0, 0.0, 17.5, 1.0))
    top.pin("topmetal1", "VDD", db.DBox(0.0, 10.0, 30.0, 12.0))
    top.label("metal3", "SO1", 27.0, 20.0)
    top.rect("boundary", 0.0, 0.0, 30.0, 32.0)
    path = tmp_path / "small.gds"
    layout.write(str(path))
    return path


def test_blocks_are_named_and_numbered_from_the_left(small):
    plan = floorplan.read(small)
    assert plan.name == "top"
    assert [b.name for b in plan.blocks] == ["left_block", "right_block 0", "right_block 1"]
    assert plan.block("left_block").box == db.DBox(0.0, 2.0, 10.0, 22.0)
    assert plan.block("right_block 0").box == db.DBox(15.0, 2.0, 20.0, 32.0)
    assert plan.block("right_block 1").box.left == pytest.approx(25.0)
    assert plan.box == db.DBox(0.0, 0.0, 30.0, 32.0)


def test_pins_carry_their_layer_and_edge(small):
    plan = floorplan.read(small)
    pins = {pin.name: pin for pin in plan.pins}
    assert set(pins) == {"CLK", "D0", "VDD"}
    assert (pins["CLK"].metal, pins["CLK"].edges) == ("metal2", ("bottom",))
    assert pins["D0"].box == db.DBox(17.0, 0.0, 17.5, 1.0)
    assert (pins["VDD"].metal, pins["VDD"].edges) == ("topmetal1", ("left", "right"))
    assert [stripe.name for stripe in plan.stripes] == ["VDD"]


def test_a_label_without_a_pin_shape_is_a_probe(small):
    plan = floorplan.read(small)
    assert [(probe.name, probe.metal, probe.x, probe.y) for probe in plan.probes] == [("SO1", "metal3", 27.0, 20.0)]


def test_channel_holds_only_lines_clear_of_the_blocks(small):
    plan = floorplan.read(small)
    assert [(line.left, line.right) for line in plan.channel] == [(12.0, 12.5), (13.0, 13.5)]
    assert plan.channel_span() == (10.0, 15.0)


def test_summary_gives_the_outline_and_each_block(small):
    lines = floorplan.summary(floorplan.read(small))
    assert lines[0] == "top: 30.000 x 32.000 um, 960.000 um2"
    assert "block right_block 0: 5.000 x 30.000 um at (15.000, 2.000), 150.000 um2" in lines
    assert "pin CLK: metal2, bottom, x = 1.000 to 1.500, y = 0.000 to 1.000" in lines


def test_a_file_without_a_top_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    new_layout().write(str(path))
    with pytest.raises(floorplan.FloorplanError, match="no top cell"):
        floorplan.read(path)


def test_two_top_cells_fail(tmp_path):
    layout = new_layout()
    block(layout, "one", 1.0, 1.0)
    block(layout, "two", 1.0, 1.0)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(floorplan.FloorplanError, match="2 top cells"):
        floorplan.read(path)


def test_a_missing_file_fails(tmp_path, capsys):
    with pytest.raises(floorplan.FloorplanError, match="no GDS file"):
        floorplan.read(tmp_path / "absent.gds")
    assert floorplan.main([str(tmp_path / "absent.gds"), str(tmp_path / "plan.png")]) == 1
    assert "no GDS file" in capsys.readouterr().err
    assert not (tmp_path / "plan.png").exists()


def test_a_file_that_is_no_layout_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    with pytest.raises(floorplan.FloorplanError, match="does not read as a layout"):
        floorplan.read(path)
