import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

from buckle_rows.cells import ASSEMBLIES, row_decoder, row_frame
from buckle_rows.cells.bitcell import WL_BOTTOM, WL_TOP
from buckle_rows.primitives.draw import new_layout
from buckle_rows.primitives.layers import LAYERS
from buckle_rows.trim import KEPT
import netlists

ROOT = pathlib.Path(__file__).resolve().parents[1]
PINS = {"flop": "D CK Q VDD VSS", "inv_1": "A Y VDD VSS", "nor2": "A B Y VDD VSS", "nand3": "A B C Y VDD VSS",
        "word_driver": "A WL VDD VSS"}
OUTPUTS = ("Q", "Y", "WL")
LOGIC = {"flop": lambda nets: {"Q": nets["D"]},
         "inv_1": lambda nets: {"Y": not nets["A"]},
         "nor2": lambda nets: {"Y": not (nets["A"] or nets["B"])},
         "nand3": lambda nets: {"Y": not (nets["A"] and nets["B"] and nets["C"])},
         "word_driver": lambda nets: {"WL": not nets["A"]}}


@pytest.fixture(scope="module")
def drawn():
    layout = new_layout()
    return row_decoder.draw(layout)


@pytest.fixture(scope="module")
def trimmed():
    return ASSEMBLIES["row_decoder_trim"](new_layout())


def generate(folder, *options):
    return subprocess.run([sys.executable, str(ROOT / "schematics" / "row_decoder.py"), str(folder), *options],
                          capture_output=True, text=True, timeout=60)


def trim_options():
    return "--kept", ",".join(str(address) for address in KEPT), "--name", "row_decoder_trim"


@pytest.fixture(scope="module")
def typed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typed")
    assert generate(folder).returncode == 0
    return (folder / "row_decoder.spice").read_text()


@pytest.fixture(scope="module")
def typed_trim(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typed_trim")
    assert generate(folder, *trim_options()).returncode == 0
    return (folder / "row_decoder_trim.spice").read_text()


def instances(text):
    return netlists.instances(text, {cell: pins.split() for cell, pins in PINS.items()}, "decoder")


def evaluate(found, address, wlen):
    """Settled logic levels of every net once the flops have taken the address."""
    nets = {f"A{bit}": bool(address >> (bit - 2) & 1) for bit in row_decoder.BITS}
    nets.update(WLEN=wlen, CK=True, VDD=True, VSS=False)
    waiting = dict(found)
    while waiting:
        ready = [name for name, (_, pins) in waiting.items()
                 if all(net in nets for pin, net in pins.items() if pin not in OUTPUTS)]
        if not ready:
            raise ValueError(f"nets that nothing drives: {sorted(waiting)}")
        for name in ready:
            cell, pins = waiting.pop(name)
            inputs = {pin: nets[net] for pin, net in pins.items() if pin not in OUTPUTS}
            for pin, level in LOGIC[cell](inputs).items():
                nets[pins[pin]] = level
    return nets


def word_lines(found, address, wlen):
    """The numbers of the word lines that are high: addresses, or places in the trimmed decoder."""
    nets = evaluate(found, address, wlen)
    return sorted(int(net[2:]) for net, level in nets.items() if re.fullmatch(r"WL\d+", net) and level)


def word_line_span(place):
    """Bottom and top of the word line of the row at a place, upside down at even places."""
    height = row_frame.row_height()
    if place % 2 == 0:
        return (place + 1) * height - WL_TOP, (place + 1) * height - WL_BOTTOM
    return place * height + WL_BOTTOM, place * height + WL_TOP


# DRAWING

def test_rows_stand_at_the_row_pitch_over_twelve_rows_of_flops_and_predecoders(drawn):
    height = row_frame.row_height()
    box = drawn.cell.dbbox()
    assert box.left == pytest.approx(0)
    assert box.top == pytest.approx(16 * height)
    assert box.bottom == pytest.approx(-12 * height)


def test_every_word_line_leaves_at_the_right_edge_at_its_rows_height(drawn):
    height = row_frame.row_height()
    right = drawn.cell.dbbox().right
    for row in range(row_decoder.ROWS):
        metal, box = row_decoder.pin_box(drawn, f"WL{row}")
        low, high = word_line_span(row)
        assert metal == "metal1"
        assert box.right == pytest.approx(right)
        assert (box.bottom, box.top) == (pytest.approx(low), pytest.approx(high))


def test_every_port_has_a_pin_in_the_top_cell(drawn):
    for port in row_decoder.ports().split():
        row_decoder.pin_box(drawn, port)


def test_only_sixteen_rows_will_do():
    with pytest.raises(ValueError, match="16 rows"):
        row_decoder.draw(new_layout(), rows=8)


# NETLIST

def test_committed_netlist_is_what_the_generator_types(typed):
    assert typed == (ROOT / "schematics" / "row_decoder.spice").read_text()
    assert f".subckt row_decoder {row_decoder.ports()}\n" in typed


def test_netlist_holds_the_flops_gates_and_drivers(typed):
    cells = [cell for cell, _ in instances(typed).values()]
    assert (cells.count("flop"), cells.count("inv_1"), cells.count("nor2"), cells.count("nand3"),
            cells.count("word_driver")) == (4, 4, 8, 16, 16)


def test_each_row_gate_takes_wlen_and_its_own_pair_of_predecoded_lines(typed):
    found = instances(typed)
    for row in range(row_decoder.ROWS):
        gates = [pins for cell, pins in found.values() if cell == "word_driver" and pins["WL"] == f"WL{row}"]
        assert len(gates) == 1
        nand = [pins for cell, pins in found.values() if cell == "nand3" and pins["Y"] == gates[0]["A"]]
        assert len(nand) == 1
        assert sorted(nand[0][pin] for pin in "ABC") == sorted(["WLEN", f"PA{row % 4}", f"PB{row // 4}"])


@pytest.mark.parametrize("address", range(16))
def test_exactly_the_addressed_word_line_rises_with_wlen(typed, address):
    found = instances(typed)
    assert word_lines(found, address, True) == [address]
    assert word_lines(found, address, False) == []


def test_a_missing_row_gate_fails(typed):
    text = "\n".join(line for line in typed.splitlines() if not line.startswith("XG5 "))
    with pytest.raises(ValueError, match="nothing drives"):
        word_lines(instances(text), 5, True)


@pytest.mark.parametrize("garble", [lambda line: line.rsplit(" ", 2)[0] + " nand3",
                                    lambda line: line.replace("nand3", "nand2"),
                                    lambda line: line + " m=2"])
def test_a_garbled_line_fails(typed, garble):
    text = "\n".join(garble(line) if line.startswith("XG3 ") else line for line in typed.splitlines())
    with pytest.raises(ValueError):
        instances(text)


# TRIMMED DECODER

def test_trimmed_decoder_keeps_the_flop_and_predecoder_rows_under_a_row_for_each_kept_address(drawn, trimmed):
    height = row_frame.row_height()
    box, whole = trimmed.cell.dbbox(), drawn.cell.dbbox()
    assert trimmed.cell.name == "row_decoder_trim"
    assert (box.left, box.right) == (pytest.approx(whole.left), pytest.approx(whole.right))
    assert (box.bottom, box.top) == (pytest.approx(-12 * height), pytest.approx(len(KEPT) * height))
    below = db.DBox(whole.left, whole.bottom, whole.right, 0).to_itype(drawn.layout.dbu)
    for name in LAYERS:
        shapes = [db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*LAYERS[name]))) & db.Region(below)
                  for canvas in (drawn, trimmed)]
        # channel lines that no kept row uses end at their predecoder
        assert ((shapes[1] - shapes[0]) if name == "metal2" else (shapes[0] ^ shapes[1])).is_empty(), name


def test_trimmed_word_lines_are_named_by_their_places(trimmed):
    right = trimmed.cell.dbbox().right
    for place, address in enumerate(KEPT):
        metal, box = row_decoder.pin_box(trimmed, f"WL{place}")
        low, high = word_line_span(place)
        assert metal == "metal1"
        assert box.right == pytest.approx(right)
        assert (box.bottom, box.top) == (pytest.approx(low), pytest.approx(high))
    for place in range(len(KEPT), row_decoder.ROWS):
        with pytest.raises(ValueError):
            row_decoder.pin_box(trimmed, f"WL{place}")


def test_every_port_of_the_trimmed_decoder_has_a_pin(trimmed):
    assert row_decoder.ports(kept=KEPT) == "A2 A3 A4 A5 CK WLEN " + " ".join(f"WL{place}" for place in range(len(KEPT))) + " VDD VSS"
    for port in row_decoder.ports(kept=KEPT).split():
        row_decoder.pin_box(trimmed, port)


def test_trimmed_channel_lines_end_at_their_last_row(trimmed):
    height = row_frame.row_height()
    unit = trimmed.layout.dbu
    metal2 = db.Region(trimmed.cell.shapes(trimmed.layout.layer(*LAYERS["metal2"])))
    for net in [f"PA{code}" for code in range(4)] + [f"PB{code}" for code in range(4)] + ["WLEN"]:
        places = [place for place, address in enumerate(KEPT)
                  if net == "WLEN" or net in row_decoder.predecoded(address)]
        top = (max(places) + 1) * height if places else 0
        x = row_decoder.line_x(net)
        above = db.DBox(x - row_decoder.LINE / 2, top, x + row_decoder.LINE / 2, len(KEPT) * height + 1)
        assert (metal2 & db.Region(above.to_itype(unit))).is_empty(), net


@pytest.mark.parametrize("kept, problem", [((0,), "mirrored in pairs"), ((0, 15, 3), "mirrored in pairs"),
                                           ((), "mirrored in pairs"), ((0, 0), "twice"), ((5, 7, 5, 9), "twice"),
                                           ((0, 16), "outside"), ((-1, 15), "outside")])
def test_an_odd_repeated_or_outside_kept_list_fails(tmp_path, kept, problem):
    with pytest.raises(ValueError, match=problem):
        row_decoder.draw(new_layout(), kept=kept)
    with pytest.raises(ValueError, match=problem):
        row_decoder.ports(kept=kept)
    result = generate(tmp_path, "--kept", ",".join(str(address) for address in kept) or ",", "--name", "trim")
    assert result.returncode != 0
    assert not (tmp_path / "trim.spice").exists()


def test_a_trimmed_netlist_needs_a_name_of_its_own(tmp_path):
    result = generate(tmp_path, "--kept", "0,15")
    assert result.returncode != 0 and "--name" in result.stderr


def test_committed_trimmed_netlist_is_what_the_generator_types(typed_trim):
    assert typed_trim == (ROOT / "schematics" / "row_decoder_trim.spice").read_text()
    assert f".subckt row_decoder_trim {row_decoder.ports(kept=KEPT)}\n" in typed_trim
    assert "typed out by schematics/row_decoder.py --kept" in typed_trim


def test_trimmed_netlist_keeps_the_flops_and_predecoders_and_the_kept_rows(typed, typed_trim):
    whole, trim = instances(typed), instances(typed_trim)
    kept = {f"X{kind}{address}" for kind in "GD" for address in KEPT}
    assert set(trim) == {name for name in whole if not re.fullmatch(r"X[GD]\d+", name)} | kept
    for place, address in enumerate(KEPT):
        cell, pins = whole[f"XD{address}"]
        whole[f"XD{address}"] = (cell, {**pins, "WL": f"WL{place}"})      # word lines by place
    assert all(trim[name] == whole[name] for name in trim)


@pytest.mark.parametrize("address", range(16))
def test_trimmed_decoder_raises_exactly_a_kept_word_line(typed_trim, address):
    found = instances(typed_trim)
    nets = evaluate(found, address, True)
    assert sorted(int(net[2:]) for net in nets if re.fullmatch(r"WL\d+", net)) == list(range(len(KEPT)))
    assert word_lines(found, address, True) == ([KEPT.index(address)] if address in KEPT else [])
    assert word_lines(found, address, False) == []
