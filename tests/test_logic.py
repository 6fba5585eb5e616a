import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

from buckle_rows.cells import logic, row_frame
from buckle_rows.checks import geometry
from buckle_rows.primitives import rules
from buckle_rows.primitives.draw import Canvas, new_layout
from buckle_rows.primitives.layers import LAYERS

ROOT = pathlib.Path(__file__).resolve().parents[1]
LAYOUT = new_layout()          # a cell lives only as long as its layout
HEIGHT = row_frame.row_height()
DRAWN = {name: cell.draw(LAYOUT).cell for name, cell in logic.CELLS.items()}


def shapes(cell, name):
    return db.Region(cell.begin_shapes_rec(LAYOUT.layer(*LAYERS[name])))


def boxes(region):
    return [polygon.bbox().to_dtype(LAYOUT.dbu) for polygon in region.each()]


@pytest.mark.parametrize("name", logic.CELLS)
def test_cell_is_one_row_high_with_its_boundary(name):
    cell = DRAWN[name]
    [boundary] = boxes(shapes(cell, "boundary"))
    assert boundary.height() == pytest.approx(HEIGHT) == pytest.approx(2.60)
    assert cell.dbbox() == boundary
    assert boundary.width() == pytest.approx(round(boundary.width() / rules.GRID) * rules.GRID)


@pytest.mark.parametrize("name", logic.CELLS)
def test_rails_and_ports(name):
    cell = DRAWN[name]
    width = cell.dbbox().width()
    found = {pin.name: pin for pin in geometry.pins(cell)}
    assert set(found) == set(logic.CELLS[name].PORTS.split())
    assert found["VSS"].box == db.DBox(0, 0, width, row_frame.RAIL)
    assert found["VDD"].box == db.DBox(0, HEIGHT - row_frame.RAIL, width, HEIGHT)
    shape = row_frame.frame(logic.CELLS[name].SIZES.nmos_width, logic.CELLS[name].SIZES.pmos_width)
    for net in ("A", "B", "C"):
        if net in found:
            assert found[net].metal == "metal1"
            assert found[net].box.center().y == pytest.approx(shape.gate_row)
            assert found[net].box.width() == pytest.approx(row_frame.PAD)
            assert found[net].box.height() == pytest.approx(row_frame.PAD)
    assert found["Y"].metal == ("metal2" if name in logic.NETWORKS else "metal1")


@pytest.mark.parametrize("name", logic.CELLS)
def test_metal2_stays_inside_and_only_joins_outputs(name):
    cell = DRAWN[name]
    metal2 = shapes(cell, "metal2")
    if name not in logic.NETWORKS:
        assert metal2.is_empty()
        return
    [box] = boxes(metal2.merged())
    inside = cell.dbbox().enlarged(-rules.METAL2_SPACE / 2, -rules.METAL2_SPACE / 2)
    assert inside.contains(box.p1) and inside.contains(box.p2)
    outputs = logic.NETWORKS[name].nmos.count("Y") + logic.NETWORKS[name].pmos.count("Y")
    assert shapes(cell, "via1").count() == outputs


@pytest.mark.parametrize("name", logic.CELLS)
def test_layout_devices_are_the_schematic_devices(name):
    gates = shapes(DRAWN[name], "activ") & shapes(DRAWN[name], "gatpoly")
    drawn = sorted((round(box.height(), 3), round(box.width(), 3)) for box in boxes(gates))
    text = (ROOT / "schematics" / f"{name}.sch").read_text()
    typed = sorted((float(width), float(length)) for length, width in re.findall(r"l=([\d.]+)u\nw=([\d.]+)u", text))
    assert drawn == typed


def test_committed_schematics_are_what_the_generator_types(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "schematics" / "logic.py"), str(tmp_path)], check=True, timeout=60)
    for name in logic.CELLS:
        assert (tmp_path / f"{name}.sch").read_text() == (ROOT / "schematics" / f"{name}.sch").read_text(), name


def test_widths_grow_with_the_fingers():
    widths = [DRAWN[name].dbbox().width() for name in ("inv_1", "inv_2", "inv_4")]
    pitch = 2 * (rules.CONT + 2 * rules.CONT_TO_GATE + rules.GATE_LENGTH)
    assert widths[1] - widths[0] == pytest.approx(pitch / 2) and widths[2] - widths[1] == pytest.approx(pitch)


def test_too_wide_finger_pair_raises():
    sizes = logic.GateSizes(nmos_width=0.50, pmos_width=0.70)
    for name in ("inv_1", "nand2", "delay"):
        with pytest.raises(ValueError, match="exceed the 1.14 um that a 2.6 um row holds"):
            logic.CELLS[name].draw(new_layout(), sizes)


def test_gate_of_more_fingers_raises():
    with pytest.raises(ValueError, match="one finger a device, not 2"):
        logic.CELLS["nand2"].draw(new_layout(), logic.GateSizes(fingers=2))


def test_crowded_islands_raise():
    with pytest.raises(ValueError, match="nMOS columns is 0.160 um apart"):
        logic.CELLS["nand2"].draw(new_layout(), logic.GateSizes(nmos_width=0.30, pmos_width=0.50))


def test_island_meets_the_area_rule_and_lands_a_via():
    canvas = Canvas(new_layout(), "trial")
    line = db.DBox(1.21, 0.44, 1.37, 0.70)
    box = logic.island(canvas, line, 0.44, 0.70, via=True)
    assert box.width() * box.height() >= rules.METAL1_AREA
    assert box.center().x == pytest.approx(1.29) and (box.bottom, box.top) == (0.44, 0.70)
    [via] = boxes(db.Region(canvas.cell.shapes(canvas.layer("via1"))))
    assert box.contains(via.p1) and box.contains(via.p2)
    assert logic.island(canvas, line, 0.44, 0.90).width() == pytest.approx(rules.CONT + 0.04)


def test_top_implant_band_spans_the_width():
    cell = DRAWN["inv_1"]
    width = cell.dbbox().width()
    band = db.Region(db.DBox(0, HEIGHT - row_frame.TOP_BAND, width, HEIGHT).to_itype(LAYOUT.dbu))
    assert (band - shapes(cell, "psd")).is_empty()
