import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

from buckle_rows.cells import logic, row_frame
from buckle_rows.checks import geometry
from buckle_rows.description import DEFAULT, load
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


# OUTPUT DRIVER

PIN = re.compile(r"C \{devices/lab_pin\.sym\} \S+ \S+ \S+ \S+ \{name=\S+ lab=(\S+)\}")
DEVICE = re.compile(r"C \{sg13g2_pr/(sg13_lv_[np]mos)\.sym\} .*?\{name=(\S+)\nl=([\d.]+)u\nw=([\d.]+)u\n", re.S)


def typed_devices(text):
    """(model, w, l, drain, gate, source) of every device of a typed schematic, from its four pin
    labels (top, bottom, gate, bulk); a device short of a size or a label is an error."""
    found = []
    blocks = text.split("C {sg13g2_pr/")[1:]
    for block in blocks:
        match = DEVICE.match("C {sg13g2_pr/" + block)
        labels = PIN.findall(block)
        if not match or len(labels) != 4:
            raise ValueError(f"garbled device: {block[:60]!r}")
        model, _, length, width = match.groups()
        top, bottom, gate, _ = labels
        drain, source = (bottom, top) if model.endswith("pmos") else (top, bottom)
        found.append((model, float(width), float(length), drain, gate, source))
    return found


def stages(found):
    """{(gate, drain): (nMOS count, pMOS count, widths)} of a chain of inverters."""
    table = {}
    for model, width, length, drain, gate, source in found:
        n, p, sizes = table.get((gate, drain), (0, 0, set()))
        kind = model[-4]
        table[(gate, drain)] = (n + (kind == "n"), p + (kind == "p"), sizes | {(kind, width, length)})
    return table


def test_output_driver_schematic_follows_its_sizes():
    sizes = load(DEFAULT).sizes["output_driver"]
    found = typed_devices((ROOT / "schematics" / "output_driver.sch").read_text())
    devices = {("n", sizes.nmos_width, sizes.length), ("p", sizes.pmos_width, sizes.length)}
    assert stages(found) == {("A", "X"): (sizes.first, sizes.first, devices),
                             ("X", "Y"): (sizes.second, sizes.second, devices)}
    assert {source for *_, source in found} == {"VSS", "VDD"}


@pytest.mark.parametrize("garble", [lambda text: text.replace("w=0.4u\n", "", 1),
                                    lambda text: text.replace("lab=X}", "}", 1)])
def test_a_garbled_typed_device_fails(garble):
    with pytest.raises(ValueError, match="garbled device"):
        typed_devices(garble((ROOT / "schematics" / "output_driver.sch").read_text()))
