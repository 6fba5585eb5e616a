import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from buckle_rows import tile
from buckle_rows.cells import column_slice, control, row_decoder
from buckle_rows.cells.leaves import pin_box
from buckle_rows.description import DEFAULT, load
from buckle_rows.checks.geometry import pins as top_pins
from buckle_rows.primitives.draw import new_layout
import netlists

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESCRIPTION = load(DEFAULT)
BLOCKS = {"control": control.PORTS.split(), "row_decoder": row_decoder.ports().split(),
          "column_slice": column_slice.ports().split()}


@pytest.fixture(scope="module")
def drawn():
    return tile.draw(new_layout(), DESCRIPTION)


@pytest.fixture(scope="module")
def typed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typed")
    subprocess.run([sys.executable, str(ROOT / "schematics" / "tile.py"), str(folder)], check=True, timeout=60)
    return (folder / "tile.spice").read_text()


def instances(text):
    return netlists.instances(text, BLOCKS, "tile")


# NETLIST

def test_committed_netlist_is_what_the_generator_types(typed):
    assert (ROOT / "schematics" / "tile.spice").read_text() == typed


def test_one_control_block_one_decoder_and_a_slice_a_bit(typed):
    found = instances(typed)
    cells = sorted(cell for cell, _ in found.values())
    assert cells == ["column_slice"] * 4 + ["control", "row_decoder"]


def test_every_slice_shares_the_control_lines_and_keeps_its_own(typed):
    found = instances(typed)
    slices = [pins for cell, pins in found.values() if cell == "column_slice"]
    controls = [pins for cell, pins in found.values() if cell == "control"][0]
    for index, pins in enumerate(slices):
        for port in ("LOAD_B", "Y_B0", "Y_B3", "WS0", "WS3", "RE", "SE", "NBIAS", "CK"):
            assert pins[port] == controls[port]
        assert pins["WE"] == controls["WEN"]
        assert (pins["D"], pins["Q"], pins["CD"], pins["SO"]) == (f"D{index}", f"Q{index}", f"CD{index}", f"SO{index}")
        assert pins["VSSA"] == "VSS"
    assert controls["VSSA"] == "VSS"


def test_word_lines_reach_every_slice_from_the_decoder(typed):
    found = instances(typed)
    decoder = [pins for cell, pins in found.values() if cell == "row_decoder"][0]
    for cell, pins in found.values():
        if cell == "column_slice":
            assert all(pins[f"WL{row}"] == decoder[f"WL{row}"] for row in range(DESCRIPTION.rows))


def test_a_garbled_line_fails(typed):
    text = typed.replace(" column_slice\n", " column_slice m=2\n", 1)
    with pytest.raises(ValueError):
        instances(text)


# LAYOUT

def test_every_port_has_a_pin(drawn):
    names = {pin.name for pin in top_pins(drawn.cell)}
    assert set(tile.PORTS.split()) <= names


def test_signal_pins_on_the_bottom_edge(drawn):
    for pin in top_pins(drawn.cell):
        if pin.name not in ("VDD", "VSS") and pin.name in tile.PORTS.split():
            assert pin.box.bottom == pytest.approx(0.0), pin.name


def test_channel_lines_keep_their_pitch(drawn):
    places = drawn.floor.places
    signals = sorted(x for port, x in places.items() if port != "VSSA")
    assert all(b - a >= tile.LINE_PITCH - 1e-9 for a, b in zip(signals, signals[1:]))
    assert signals[0] - places["VSSA"] >= tile.FEED / 2 + tile.FEED_GAP
    assert drawn.floor.slices[0] - signals[-1] >= tile.SLICE_GAP


def test_word_lines_meet_at_the_array():
    blocks = {"slice": column_slice.draw(new_layout(), DESCRIPTION.sizes), "decoder": row_decoder.draw(new_layout()),
              "control": control.draw(new_layout(), DESCRIPTION.sizes), "count": 4}
    floor = tile.plan(blocks)
    slice_wl = floor.slice_y + pin_box(blocks["slice"], "WL15")[1].center().y
    decoder_wl = floor.decoder[1] + pin_box(blocks["decoder"], "WL15")[1].center().y
    assert slice_wl == pytest.approx(decoder_wl)


def test_blocks_do_not_overlap(drawn):
    boxes = [instance.dbbox() for instance in drawn.cell.each_inst()]
    for index, box in enumerate(boxes):
        for other in boxes[index + 1:]:
            overlap = box & other
            assert overlap.empty() or overlap.area() < 1e-6, (box, other)


# TRIMMED TILE

def test_the_trimmed_tile_brings_out_its_probes():
    drawn = tile.draw(new_layout(), DESCRIPTION, name="tile_trim", kept=(0, 15))
    names = {pin.name for pin in top_pins(drawn.cell) if pin.box is not None}
    assert tile.probes(DESCRIPTION, (0, 15)) == ["WL15", "SE", "SO3", "SOB3", "CD3", "CDB3"]
    assert set(tile.probes(DESCRIPTION, (0, 15))) | set(tile.PORTS.split()) <= names
    text = tile.netlist(DESCRIPTION, name="tile_trim", kept=(0, 15))
    assert text.splitlines()[0] == f".subckt tile_trim {tile.PORTS} WL15 SE SO3 SOB3 CD3 CDB3"


def test_the_whole_tile_labels_its_probes_without_ports(drawn, typed):
    found = {pin.name: pin for pin in top_pins(drawn.cell)}
    for name in tile.probes(DESCRIPTION, list(range(16))):
        assert found[name].box is None
    assert typed.splitlines()[2] == f".subckt tile {tile.PORTS}"


def test_the_trimmed_decoder_feeds_the_far_row_by_address():
    text = tile.netlist(DESCRIPTION, name="tile_trim", kept=(0, 15))
    decoder = [line for line in text.splitlines() if line.startswith("XDECODER ")][0].split()
    assert decoder[7:9] == ["WL0", "WL15"] and decoder[-1] == "row_decoder_trim"
