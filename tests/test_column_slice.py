import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from buckle_rows.analysis.extract import Extraction
from buckle_rows.cells import bitcell, column_slice
from buckle_rows.checks import geometry
from buckle_rows.primitives.draw import new_layout

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def drawn():
    layout = new_layout()
    return layout, column_slice.draw(layout)


def test_slice_is_four_bitcells_wide_and_clean_in_the_geometry_check(drawn):
    layout, canvas = drawn
    assert canvas.cell.dbbox().width() == pytest.approx(4 * bitcell.SIZES.cell_width)
    assert geometry.check_layout(layout) == []
    assert geometry.check_pitch([("column_slice.gds", layout)]) == []


def test_every_port_has_a_pin_in_the_top_cell(drawn):
    _, canvas = drawn
    for port in column_slice.ports().split():
        column_slice.pin_box(canvas, port)


@pytest.mark.parametrize("rows", [0, 3])
def test_rows_must_come_in_pairs(rows):
    with pytest.raises(ValueError, match="mirrored in pairs"):
        column_slice.draw(new_layout(), rows=rows)


@pytest.mark.parametrize("script, outputs", [("schematics/column_slice.py", ["schematics/column_slice.spice"]),
                                             ("benches/slice_benches.py", ["benches/offset.sp", "benches/current.sp", "benches/swing.sp"])])
def test_committed_files_are_what_the_generator_types(tmp_path, script, outputs):
    subprocess.run([sys.executable, str(ROOT / script), str(tmp_path)], check=True, timeout=60)
    for output in outputs:
        assert (tmp_path / pathlib.Path(output).name).read_text() == (ROOT / output).read_text()


def test_schematic_ports_match_the_layout():
    text = (ROOT / "schematics" / "column_slice.spice").read_text()
    assert f".subckt column_slice {column_slice.ports()}\n" in text


# TAPS

def test_taps_closer_than_a_pad_share_one():
    step = 2 * column_slice.pad_half() + 0.21
    places = [(0.0, "metal1"), (step - 0.005, "metal1"), (2 * step + 0.5, "metal1")]
    assert [len(group) for group in column_slice.groups(places)] == [2, 1]
    assert [len(group) for group in column_slice.groups([(0.0, "metal1"), (step, "metal1")])] == [1, 1]


def region(*boxes):
    return db.Region([db.Box(*(round(value * 1000) for value in box)) for box in boxes])


@pytest.mark.parametrize("gap, passes", [(0.21, True), (0.205, False)])
def test_tap_keeps_the_metal_spacing(gap, passes):
    half = column_slice.pad_half()
    line = (1.0 + half + gap, -2.0, 1.0 + half + gap + 0.3, 2.0)
    empty = db.Region()
    for metal in ("metal2", "metal3", "metal4"):
        drawn = {name: (region(line) if name == metal else empty) for name in ("metal2", "metal3", "metal4")}
        assert column_slice.clear(drawn, 1.0, [(0.0, "metal1")]) is passes


def test_tap_from_metal2_ignores_metal2():
    half = column_slice.pad_half()
    drawn = {"metal2": region((1.0 - 0.15, -2.0, 1.0 + 0.15, 2.0)), "metal3": db.Region(), "metal4": db.Region()}
    assert column_slice.clear(drawn, 1.0, [(0.0, "metal2")])
    assert not column_slice.clear(drawn, 1.0, [(0.0, "metal1")])
    assert half > 0.15          # the pad would overlap the line


def test_a_strap_that_meets_no_rail_fails(monkeypatch):
    monkeypatch.setattr(column_slice, "clear", lambda drawn, x, group: False)
    with pytest.raises(RuntimeError, match="meets no rail"):
        column_slice.draw(new_layout())


def test_a_rail_left_without_a_tap_fails(monkeypatch):
    # Taps above 130 um, the write driver's rails, are refused; the straps still meet lower rails.
    real = column_slice.clear
    monkeypatch.setattr(column_slice, "clear", lambda drawn, x, group: real(drawn, x, group)
                        and max(y for y, _ in group) < 130.0)
    with pytest.raises(RuntimeError, match="has no tap"):
        column_slice.draw(new_layout())


# BENCH DECKS

LINES = ("DL", "DLB", "CD", "CDB", "SO", "SOB", "Q", "QB")    # ports the slice itself drives


def driven_nodes(deck):
    """Nodes that a source, a subcircuit other than the slice, or ground holds."""
    nodes = {"0"}
    for line in deck.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+" or words[0].upper() == "XDUT":
            continue
        if words[0][0] in "VvBb":
            nodes.update(words[1:3])
        elif words[0][0] in "Xx" and words[-1] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            nodes.update(words[1:-1])
    return nodes


@pytest.mark.parametrize("deck", ["offset.sp", "current.sp"])
def test_every_input_of_the_slice_meets_a_source(deck):
    text = (ROOT / "benches" / deck).read_text()
    [line] = [line for line in text.splitlines() if line.startswith("XDUT ")]
    nodes = line.split()[1:-1]
    ports = column_slice.ports().split()
    assert len(nodes) == len(ports)
    driven = driven_nodes(text)
    floating = [port for port, node in zip(ports, nodes)
                if node not in driven and not port.rstrip("0123456789") in LINES]
    assert floating == []


def test_a_floating_input_is_found():
    deck = "VA a 0 1\nXDUT a b column_slice\n"
    assert "b" not in driven_nodes(deck) and "a" in driven_nodes(deck)


def test_extraction_of_the_slice_names_the_read_path(drawn):
    _, canvas = drawn
    found = Extraction(canvas.cell).capacitance()
    for net in ("DL0", "DLB0", "CD", "CDB"):
        assert 5 < found.total(net) < 50
