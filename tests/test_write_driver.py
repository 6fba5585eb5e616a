import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from buckle_rows.cells import bitcell, write_driver
from buckle_rows.cells.column import EDGE
from buckle_rows.checks import geometry
from buckle_rows.primitives.draw import new_layout
from buckle_rows.primitives.layers import LAYERS

ROOT = pathlib.Path(__file__).resolve().parents[1]
LAYOUT = new_layout()          # a cell lives only as long as its layout
WIDTH = 4 * bitcell.SIZES.cell_width


@pytest.fixture(scope="module")
def cell():
    return write_driver.draw(LAYOUT).cell


def shapes(cell, name):
    return db.Region(cell.begin_shapes_rec(LAYOUT.layer(*LAYERS[name])))


def pins_of(cell):
    return {pin.name: pin for pin in geometry.pins(cell)}


def test_width_is_four_bitcells_and_nothing_lies_outside(cell):
    [boundary] = list(cell.shapes(LAYOUT.layer(*LAYERS["boundary"])).each())
    box = boundary.dbbox()
    assert box.width() == pytest.approx(WIDTH, abs=1e-9)
    assert cell.dbbox() == box


def test_metal1_keeps_inside_the_top_and_bottom_edges(cell):
    box = shapes(cell, "metal1").bbox().to_dtype(LAYOUT.dbu)
    top = cell.dbbox().top
    assert box.bottom == pytest.approx(EDGE) and box.top == pytest.approx(top - EDGE)


def test_ports_are_pinned_where_the_slice_needs_them(cell):
    found = pins_of(cell)
    assert set(found) == set(write_driver.PORTS.split())
    for net in ("VDD", "VSS"):
        assert found[net].metal == "metal1" and found[net].box.width() == pytest.approx(WIDTH)
    assert found["WE"].metal == "metal2" and found["WE"].box.width() == pytest.approx(WIDTH)
    edges = [index * bitcell.SIZES.cell_width for index in range(5)]
    for net in ("D", "WD", "WDB"):
        box = found[net].box
        assert found[net].metal == "metal3"
        assert box.width() == pytest.approx(0.24) and box.bottom == pytest.approx(0) and box.height() >= 0.6
        assert min(max(box.left - edge, edge - box.right) for edge in edges) >= 0.5 - 1e-9


def test_metal3_is_only_the_pins(cell):
    pins = db.Region()
    for pin in pins_of(cell).values():
        if pin.metal == "metal3":
            pins.insert(pin.box.to_itype(LAYOUT.dbu))
    assert (shapes(cell, "metal3") ^ pins).is_empty()


def test_cell_is_marked_for_the_column_pitch(cell):
    marked, problems = geometry.pitch_marks(LAYOUT)
    assert problems == []
    assert [role for found, role, _ in marked if found.name == cell.name] == ["column"]


def test_odd_stacks_are_refused():
    with pytest.raises(ValueError, match="even number of stacks"):
        write_driver.draw(new_layout(), write_driver.DriverSizes(stacks=3), name="odd")


def test_pin_near_a_column_edge_is_refused():
    with pytest.raises(ValueError, match="from a column edge"):
        write_driver.check_pin("WD", db.DBox(3.2, 0, 3.44, 1.0), WIDTH, bitcell.SIZES.cell_width)
    write_driver.check_pin("WD", db.DBox(3.06, 0, 3.30, 1.0), WIDTH, bitcell.SIZES.cell_width)


def test_committed_schematic_is_what_the_generator_types(tmp_path):
    generator = ROOT / "schematics" / "write_driver.py"
    subprocess.run([sys.executable, str(generator), str(tmp_path)], check=True, timeout=60)
    typed = (tmp_path / "write_driver.sch").read_text()
    assert typed == (ROOT / "schematics" / "write_driver.sch").read_text()
    assert typed.count("sg13g2_pr/sg13_lv_") == 8 * write_driver.SIZES.stacks + 2
