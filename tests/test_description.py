import dataclasses
import runpy
import subprocess
import sys
import typing

import pytest

from buckle_rows import description
from buckle_rows.build import main as build
from buckle_rows.cells import CELLS
from buckle_rows.cells.switch import SwitchSizes
from buckle_rows.checks import geometry
from buckle_rows.description import DEFAULT, DescriptionError, load

ROOT = DEFAULT.parents[1]
DELETE = object()


def variant(tmp_path, key, value):
    """The default description with the value at a dotted key replaced, or deleted."""
    tile = runpy.run_path(str(DEFAULT))["TILE"]
    *parents, last = key.split(".")
    place = tile
    for parent in parents:
        place = place[parent]
    if value is DELETE:
        del place[last]
    else:
        place[last] = value
    path = tmp_path / "tile.py"
    path.write_text(f"from math import nan\n\nTILE = {tile!r}\n")
    return path


def fails(path, key, words):
    with pytest.raises(DescriptionError) as error:
        load(path)
    message = str(error.value)
    assert message.startswith(f"{path}: {key}: " if key else f"{path}: "), message
    assert "\n" not in message and words in message, message


# DEFAULT DESCRIPTION
def test_default_description_holds_the_sizes_the_cells_use():
    tile = load(DEFAULT)
    assert (tile.name, tile.kit, tile.vdd, tile.rows, tile.columns, tile.mux) == \
        ("tile_16x16_m4", "ihp-sg13g2", 1.2, 16, 16, 4)
    assert tile.sizes == {name: module.SIZES for name, module in description.SIZED.items()}


def test_every_field_of_every_cell_is_classified():
    for module in description.SIZED.values():
        sizes_class = type(module.SIZES)
        hints = typing.get_type_hints(sizes_class)
        kinds = description.FIELDS[sizes_class]
        assert set(kinds) == {field.name for field in dataclasses.fields(sizes_class)}, sizes_class
        for name, kind in kinds.items():
            assert (hints[name] is int) == (kind.unit == ""), f"{sizes_class.__name__}.{name}"


def test_unclassified_field_stops_the_load(monkeypatch):
    monkeypatch.setitem(description.FIELDS, SwitchSizes, {"width": description.MOS_WIDTH})
    with pytest.raises(RuntimeError, match="SwitchSizes.length has no class"):
        load(DEFAULT)


# LIMITS
LIMITS = [  # key, just past the limit, at the limit, words of the message
    ("sizes.bitcell.access_width", 0.149, 0.15, "under the minimum MOS width of 0.15 um (Act.a)"),
    ("sizes.sense_bias.pulldown_width", 0.149, 0.15, "MOS width"),
    ("sizes.y_switch.length", 0.129, 0.13, "under the minimum MOS length of 0.13 um (Gat.a)"),
    ("sizes.hbt_sense.tail_length", 0.129, 0.13, "MOS length"),
    ("sizes.hbt_sense.load_width", 0.499, 0.5, "under the minimum rppd width of 0.5 um (Rppd.a)"),
    ("sizes.sense_bias.resistor_length", 0.499, 0.5, "rppd length of 0.5 um (Rppd.e)"),
    ("sizes.bitcell.cell_width", 0.004, 0.005, "pitch"),
    ("sizes.sense_bias.switch_fingers", 0, 1, "under the minimum finger count of 1"),
    ("sizes.dl_load.fingers", 0, 2, "finger count of 2 (a common-centroid pair)"),
    ("sizes.cd_load.fingers", 3, 4, "3 is not even"),
    ("sizes.hbt_sense.rows", 0, 1, "count of 1"),
    ("sizes.word_driver.nmos_width", 0.149, 0.15, "MOS width"),
    ("sizes.word_driver.pmos_width", 0.149, 0.15, "MOS width"),
    ("sizes.word_driver.length", 0.129, 0.13, "MOS length"),
    ("sizes.word_driver.first", 0, 1, "finger count of 1"),
    ("sizes.word_driver.second", 0, 1, "finger count of 1"),
    ("sizes.word_driver.last", 0, 1, "finger count of 1"),
    ("sizes.word_driver.last", 6, 5, "6 is not odd"),
    ("sizes.inv_1.nmos_width", 0.149, 0.15, "under the minimum MOS width of 0.15 um (Act.a)"),
    ("sizes.nor2.pmos_width", 0.149, 0.15, "MOS width"),
    ("sizes.nand3.length", 0.129, 0.13, "under the minimum MOS length of 0.13 um (Gat.a)"),
    ("sizes.delay.length", 0.129, 0.13, "MOS length"),
    ("sizes.inv_4.fingers", 0, 1, "under the minimum finger count of 1"),
    ("sizes.flop.latch_nmos", 0.149, 0.15, "under the minimum MOS width of 0.15 um (Act.a)"),
    ("sizes.flop.latch_pmos", 0.149, 0.15, "MOS width"),
    ("sizes.flop.gate_nmos", 0.149, 0.15, "MOS width"),
    ("sizes.flop.gate_pmos", 0.149, 0.15, "MOS width"),
    ("sizes.flop.clock_nmos", 0.149, 0.15, "MOS width"),
    ("sizes.flop.clock_pmos", 0.149, 0.15, "MOS width"),
    ("sizes.flop.storage_nmos", 0.149, 0.15, "MOS width"),
    ("sizes.flop.storage_pmos", 0.149, 0.15, "MOS width"),
    ("sizes.flop.output_nmos", 0.149, 0.15, "MOS width"),
    ("sizes.flop.output_pmos", 0.149, 0.15, "MOS width"),
    ("sizes.flop.output_fingers", 0, 1, "under the minimum finger count of 1"),
    ("sizes.flop.length", 0.129, 0.13, "under the minimum MOS length of 0.13 um (Gat.a)"),
    ("rows", 15, 14, "15 is not a positive even number"),
    ("rows", 0, 2, "0 is not a positive even number"),
    ("columns", 18, 20, "18 is not a positive multiple of the mux ratio 4"),
    ("columns", 0, 4, "0 is not a positive multiple"),
    ("mux", 0, 4, "0 is not a positive mux ratio"),
    ("vdd", 0.0, 0.1, "is not positive"),
]


@pytest.mark.parametrize("mux", [2, 8])
def test_mux_other_than_the_slice_fails(tmp_path, mux):
    fails(variant(tmp_path, "mux", mux), "mux", "a column slice serves 4 columns")


@pytest.mark.parametrize("key, past, at, words", LIMITS)
def test_value_past_a_limit_fails(tmp_path, key, past, at, words):
    fails(variant(tmp_path, key, past), key, words)


@pytest.mark.parametrize("key, past, at, words", LIMITS)
def test_value_at_a_limit_passes(tmp_path, key, past, at, words):
    load(variant(tmp_path, key, at))


# KEYS AND TYPES
@pytest.mark.parametrize("key, value, words", [
    ("colums", 16, "unknown key; the keys are name, kit, vdd"),
    ("sizes.nocell", {}, "unknown cell"),
    ("sizes.bitcell.acess_width", 0.3, "unknown field"),
    ("mux", DELETE, "missing key"),
    ("sizes.cd_load", DELETE, "missing cell"),
    ("sizes.hbt_sense.tail_length", DELETE, "missing field"),
    ("sizes.word_driver.last", DELETE, "missing field"),
    ("sizes.word_driver", DELETE, "missing cell"),
    ("sizes.word_driver.second", "3", "is a str, not an int"),
    ("sizes.word_driver.pmos_width", "0.69", "is a str, not a float"),
    ("rows", "16", "'16' is a str, not an int"),
    ("vdd", "1.2", "is a str, not a float"),
    ("name", 3, "is an int, not a str"),
    ("name", "", "is empty"),
    ("sizes", [], "is a list, not a dict"),
    ("sizes.y_switch", 2.3, "is a float, not a dict"),
    ("sizes.dl_load.fingers", 2.0, "is a float, not an int"),
    ("sizes.bitcell.length", True, "is a bool, not a float"),
    ("sizes.bitcell.length", float("nan"), "not a finite number"),
    ("sizes.nand2", DELETE, "missing cell"),
    ("sizes.delay.fingers", DELETE, "missing field"),
    ("sizes.inv_2.finger", 2, "unknown field"),
    ("sizes.inv_2.fingers", 2.0, "is a float, not an int"),
    ("sizes.nor2.nmos_width", "0.3", "is a str, not a float"),
    ("sizes.flop", DELETE, "missing cell"),
    ("sizes.flop.storage_nmos", DELETE, "missing field"),
    ("sizes.flop.output_fingers", DELETE, "missing field"),
    ("sizes.flop.clok_nmos", 0.5, "unknown field"),
    ("sizes.flop.clock_pmos", "0.60", "is a str, not a float"),
    ("sizes.flop.output_fingers", 2.0, "is a float, not an int"),
    ("sizes.flop.gate_nmos", None, "is a NoneType, not a float"),
    ("sizes.flop", [0.3, 0.4], "is a list, not a dict"),
])
def test_wrong_key_or_type_fails(tmp_path, key, value, words):
    fails(variant(tmp_path, key, value), key, words)


# GARBLED FILES
@pytest.mark.parametrize("text, words", [
    ("TILE = dict(name=", "does not run: SyntaxError at line 1"),
    ("TILE = dict(rows=16, rows=16)", "does not run: SyntaxError"),
    ("TILE = 1 / 0", "does not run: ZeroDivisionError"),
    ("import sys\nsys.exit(3)", "does not run: SystemExit"),
    ("", "defines no TILE"),
    ("tile = {}", "defines no TILE"),
    ("TILE = [1, 2]", "is a list, not a dict"),
])
def test_garbled_file_fails(tmp_path, text, words):
    path = tmp_path / "tile.py"
    path.write_text(text)
    fails(path, None, words)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "tile.py"
    path.write_bytes(b"\x00\xff\xfe garbage")
    fails(path, None, "does not run")


def test_missing_file_fails(tmp_path):
    fails(tmp_path / "none.py", None, "no such file")
    fails(tmp_path, None, "no such file")


# KIT
def test_kit_not_installed_fails(tmp_path):
    fails(variant(tmp_path, "kit", "nokit"), "kit", "nokit is not installed under")


def test_kit_missing_under_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fails(DEFAULT, "kit", f"ihp-sg13g2 is not installed under {tmp_path}")


def test_installed_kit_that_is_not_drawn_for_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fails(variant(tmp_path, "kit", "nokit"), "kit", "not a kit that buckle_rows draws for")


# BUILD
@pytest.mark.parametrize("key, value, words", [
    ("kit", "nokit", "kit: nokit is not installed"),
    ("rows", 15, "rows: 15 is not a positive even number"),
    ("sizes.y_switch.width", 0.5, "two track risers do not fit"),
    ("sizes.nand2.fingers", 2, "drawn with one finger a device"),
    ("sizes.inv_1.pmos_width", 0.8, "exceed the 1.14 um that a 2.6 um row holds"),
    ("sizes.flop.latch_pmos", 0.60, "the lanes need 1.06"),
    ("sizes.flop.clock_pmos", 0.80, "crosses the well line at 1.25 um"),
    ("sizes.flop.output_nmos", 0.30, "moves its gate row off the latches' row"),
])
def test_build_that_fails_leaves_nothing_behind(tmp_path, key, value, words):
    tile = variant(tmp_path, key, value)
    run = subprocess.run([sys.executable, "-m", "buckle_rows.build", "--tile", str(tile), "--out",
                          str(tmp_path / "out" / "gds")], capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert run.returncode != 0 and words in run.stderr, run.stderr
    assert list(tmp_path.iterdir()) == [tile]


def test_pitched_cells_follow_the_description_bitcell(tmp_path):
    tile = variant(tmp_path, "sizes.bitcell.cell_width", 4.2)
    cells = ["bitcell", "dl_load", "y_switch", "write_switch"]
    assert build(["--tile", str(tile), "--out", str(tmp_path), *cells]) == 0
    layouts = [(tmp_path / f"{cell}.gds", geometry.read_layout(tmp_path / f"{cell}.gds")) for cell in cells]
    assert [round(layout.top_cell().dbbox().width(), 3) for _, layout in layouts] == [4.2] * 4
    assert geometry.check_pitch(layouts) == []
