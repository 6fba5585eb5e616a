import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

from buckle_rows.analysis.extract import Extraction
from buckle_rows.cells import ASSEMBLIES, bitcell, column_slice, leaves, row_frame
from buckle_rows.checks import geometry
from buckle_rows.primitives.draw import new_layout
from buckle_rows.primitives.layers import LAYERS
from buckle_rows.trim import KEPT
import netlists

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
                                             ("benches/slice_benches.py", ["benches/offset.sp", "benches/offset_check.sp",
                                                                          "benches/current.sp", "benches/swing.sp"])])
def test_committed_files_are_what_the_generator_types(tmp_path, script, outputs):
    subprocess.run([sys.executable, str(ROOT / script), str(tmp_path)], check=True, timeout=60)
    for output in outputs:
        assert (tmp_path / pathlib.Path(output).name).read_text() == (ROOT / output).read_text()


def test_schematic_ports_match_the_layout():
    text = (ROOT / "schematics" / "column_slice.spice").read_text()
    assert f".subckt column_slice {column_slice.ports()}\n" in text


# PERIPHERY

def test_periphery_rows_are_exactly_four_bitcells_wide_under_the_latch(drawn):
    layout, canvas = drawn
    width = 4 * bitcell.SIZES.cell_width
    height = row_frame.row_height()
    foot = db.DBox(-width, 0, 2 * width, 2 * height).to_itype(layout.dbu)
    for name in LAYERS:
        shapes = db.Region(canvas.cell.begin_shapes_rec(layout.layer(*LAYERS[name]))) & db.Region(foot)
        if not shapes.is_empty():
            box = shapes.bbox().to_dtype(layout.dbu)
            assert box.left >= 0 and box.right <= width + 1e-6, name
    metal1 = db.Region(canvas.cell.begin_shapes_rec(layout.layer(*LAYERS["metal1"]))).merged()
    nwell = db.Region(canvas.cell.begin_shapes_rec(layout.layer(*LAYERS["nwell"]))).merged()
    for rail in (0.0, height - row_frame.RAIL, 2 * height - row_frame.RAIL):      # VDD, shared VSS, VDD
        line = db.Region(db.DBox(0, rail, width, rail + row_frame.RAIL).to_itype(layout.dbu))
        assert (line - metal1).is_empty(), rail
    for edge in (0.0, 2 * height - 0.3):                                           # the VDD edges
        band = db.Region(db.DBox(0, edge, width, edge + 0.3).to_itype(layout.dbu))
        assert (band - nwell).is_empty(), edge
    [latch] = [instance for instance in canvas.cell.each_inst() if instance.cell.name == "sense_latch"]
    assert latch.dcplx_trans.disp.y == pytest.approx(2 * height)


@pytest.mark.parametrize("port, metal", [("D", "metal4"), ("CK", "metal2"), ("Q", "metal4")])
def test_periphery_ports_reach_the_bottom_edge(drawn, port, metal):
    _, canvas = drawn
    found, box = column_slice.pin_box(canvas, port)
    assert found == metal
    assert box.bottom == pytest.approx(0)
    assert 0 < box.left < box.right < 4 * bitcell.SIZES.cell_width


def test_ck_follows_se_in_the_port_list():
    assert column_slice.ports().split()[-8:] == ["VSSA", "D", "WE", "SE", "CK", "Q", "VDD", "VSS"]


# NETLIST

def instances(text):
    return netlists.instances(text, {cell: leaves.CELLS[cell].PORTS.split() for cell in column_slice.LEAVES},
                              "slice")


def only(found, cell):
    """The pins of the one instance of cell."""
    pins = [pins for name, pins in found.values() if name == cell]
    if len(pins) != 1:
        raise ValueError(f"{len(pins)} instances of {cell}, not one")
    return pins[0]


@pytest.fixture(scope="module")
def typed():
    return (ROOT / "schematics" / "column_slice.spice").read_text()


def test_flop_feeds_the_write_driver_and_the_latch_feeds_the_output_driver(typed):
    found = instances(typed)
    flop, writer = only(found, "flop"), only(found, "write_driver")
    latch, driver = only(found, "sense_latch"), only(found, "output_driver")
    assert (flop["D"], flop["CK"], flop["Q"]) == ("D", "CK", "DQ") and writer["D"] == "DQ"
    assert (latch["Q"], latch["QB"]) == ("QL", "QB") and (driver["A"], driver["Y"]) == ("QL", "Q")
    assert [pins["VDD"] for pins in (flop, driver)] == ["VDD", "VDD"]
    assert [pins["VSS"] for pins in (flop, driver)] == ["VSS", "VSS"]


def test_a_missing_flop_fails(typed):
    text = "\n".join(line for line in typed.splitlines() if not line.startswith("XFLOP "))
    with pytest.raises(ValueError, match="0 instances of flop"):
        only(instances(text), "flop")


@pytest.mark.parametrize("garble", [lambda line: line.rsplit(" ", 2)[0] + " output_driver",
                                    lambda line: line.replace("output_driver", "inv_4"),
                                    lambda line: line + " m=2"])
def test_a_garbled_instance_fails(typed, garble):
    text = "\n".join(garble(line) if line.startswith("XOUT ") else line for line in typed.splitlines())
    with pytest.raises(ValueError):
        instances(text)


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
    # Taps above 140 um, the write driver's rails, are refused; the straps still meet lower rails.
    real = column_slice.clear
    monkeypatch.setattr(column_slice, "clear", lambda drawn, x, group: real(drawn, x, group)
                        and max(y for y, _ in group) < 140.0)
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


SLICE_DECKS = ("offset.sp", "offset_check.sp", "current.sp", "swing.sp")
FLOP = ("m", "mb", "s", "sb")


def starts(deck):
    """{node: value} of a deck's .ic and .nodeset lines; an entry that is not v(node)=value is an error."""
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if not words or words[0].lower() not in (".ic", ".nodeset"):
            continue
        for word in words[1:]:
            match = re.fullmatch(r"v\(([\w.]+)\)=(\S+)", word)
            if not match:
                raise ValueError(f"not a start: {word!r} in {line!r}")
            found[match.group(1).lower()] = match.group(2)
    return found


def sources(deck):
    """{node: value} of the deck's DC sources from a node to ground."""
    return {words[1]: words[3] for words in map(str.split, deck.splitlines())
            if len(words) == 4 and words[0][0] in "Vv" and words[2] == "0"}


def flop_holds(deck):
    """The level that the slice's flop starts holding on Q, with CK low; an error where CK is not
    held low, a storage node has no start or the nodes disagree."""
    [line] = [line for line in deck.splitlines() if line.startswith("XDUT ")]
    nodes = dict(zip(column_slice.ports().split(), line.split()[1:-1]))
    held, start = sources(deck), starts(deck)
    if held.get(nodes["CK"]) != "0":
        raise ValueError("CK is not held low")
    if missing := [node for node in FLOP if f"xdut.xflop.{node}" not in start]:
        raise ValueError(f"no start for the flop's {', '.join(missing)}")
    levels = {node: start[f"xdut.xflop.{node}"] for node in FLOP}
    if levels["mb"] != levels["s"] or levels["m"] == levels["s"] or levels["sb"] == levels["s"]:
        raise ValueError(f"the flop's nodes disagree: {levels}")
    return levels["s"]


@pytest.mark.parametrize("deck", SLICE_DECKS)
def test_every_slice_deck_starts_the_flop_holding_d(deck):
    text = (ROOT / "benches" / deck).read_text()
    [line] = [line for line in text.splitlines() if line.startswith("XDUT ")]
    d = dict(zip(column_slice.ports().split(), line.split()[1:-1]))["D"]
    assert flop_holds(text) == sources(text)[d] == "0"


def test_a_deck_without_the_flops_start_fails():
    text = (ROOT / "benches" / "current.sp").read_text()
    text = "\n".join(line for line in text.splitlines() if "xflop" not in line)
    with pytest.raises(ValueError, match="no start for the flop's m, mb, s, sb"):
        flop_holds(text)


@pytest.mark.parametrize("garble", [lambda text: text.replace("v(xdut.xflop.s)=0", "v(xdut.xflop.s)"),
                                    lambda text: text.replace("v(xdut.xflop.s)=0", "v(xdut.xflop.s)={vdd}"),
                                    lambda text: text.replace("VCK ck 0 0", "VCK ck 0 {vdd}")])
def test_a_garbled_flop_start_fails(garble):
    text = garble((ROOT / "benches" / "offset.sp").read_text())
    with pytest.raises(ValueError):
        flop_holds(text)


def test_a_floating_input_is_found():
    deck = "VA a 0 1\nXDUT a b column_slice\n"
    assert "b" not in driven_nodes(deck) and "a" in driven_nodes(deck)


def test_extraction_of_the_slice_names_the_read_path(drawn):
    _, canvas = drawn
    found = Extraction(canvas.cell).capacitance()
    for net in ("DL0", "DLB0", "CD", "CDB"):
        assert 5 < found.total(net) < 50


# TRIMMED SLICE

@pytest.fixture(scope="module")
def trimmed():
    layout = new_layout()
    return layout, ASSEMBLIES["column_slice_trim"](layout)


def test_trimmed_slice_is_the_slice_with_a_row_for_each_kept_address(drawn, trimmed):
    layout, canvas = trimmed
    box, whole = canvas.cell.dbbox(), drawn[1].cell.dbbox()
    removed = (column_slice.ROWS - len(KEPT)) * row_frame.row_height()
    assert canvas.cell.name == "column_slice_trim"
    assert box.width() == pytest.approx(whole.width())
    assert box.height() == pytest.approx(whole.height() - removed)
    bitcells = [instance for instance in canvas.cell.each_inst() if instance.cell.name == "bitcell"]
    assert len(bitcells) == len(KEPT) * column_slice.COLUMNS
    assert geometry.check_layout(layout) == []
    assert geometry.check_pitch([("column_slice_trim.gds", layout)]) == []


def test_trimmed_word_lines_are_the_first_rows_of_the_slice(drawn, trimmed):
    _, canvas = trimmed
    for place in range(len(KEPT)):
        assert column_slice.pin_box(canvas, f"WL{place}") == column_slice.pin_box(drawn[1], f"WL{place}")
    with pytest.raises(ValueError):
        column_slice.pin_box(canvas, f"WL{len(KEPT)}")
    for port in column_slice.ports(len(KEPT)).split():
        column_slice.pin_box(canvas, port)


def test_committed_trimmed_netlist_is_what_the_generator_types(tmp_path):
    options = ["--rows", str(len(KEPT)), "--name", "column_slice_trim"]
    subprocess.run([sys.executable, str(ROOT / "schematics" / "column_slice.py"), str(tmp_path), *options],
                   check=True, timeout=60)
    text = (tmp_path / "column_slice_trim.spice").read_text()
    assert text == (ROOT / "schematics" / "column_slice_trim.spice").read_text()
    assert f".subckt column_slice_trim {column_slice.ports(len(KEPT))}\n" in text
    assert "typed out by schematics/column_slice.py --rows" in text


def test_trimmed_netlist_is_the_whole_one_without_the_rows_past_the_kept_count():
    whole = instances((ROOT / "schematics" / "column_slice.spice").read_text())
    trim = instances((ROOT / "schematics" / "column_slice_trim.spice").read_text())
    kept = {name for name, (_, pins) in whole.items() if pins.get("WL") in {f"WL{place}" for place in range(len(KEPT))}}
    assert set(trim) == {name for name, (cell, _) in whole.items() if cell != "bitcell"} | kept
    assert all(trim[name] == whole[name] for name in trim)


@pytest.mark.parametrize("options", [["--rows", "3", "--name", "trim"], ["--rows", "2"]])
def test_a_slice_generator_call_that_cannot_be_typed_fails(tmp_path, options):
    result = subprocess.run([sys.executable, str(ROOT / "schematics" / "column_slice.py"), str(tmp_path), *options],
                            capture_output=True, timeout=60)
    assert result.returncode != 0
    assert list(tmp_path.iterdir()) == []
