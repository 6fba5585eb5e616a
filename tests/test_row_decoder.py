import pathlib
import subprocess
import sys

import pytest

from buckle_rows.cells import row_decoder, row_frame
from buckle_rows.cells.bitcell import WL_BOTTOM, WL_TOP
from buckle_rows.primitives.draw import new_layout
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
def typed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typed")
    subprocess.run([sys.executable, str(ROOT / "schematics" / "row_decoder.py"), str(folder)], check=True, timeout=60)
    return (folder / "row_decoder.spice").read_text()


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
    nets = evaluate(found, address, wlen)
    return [row for row in range(row_decoder.ROWS) if nets[f"WL{row}"]]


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
        if row % 2 == 0:
            low, high = (row + 1) * height - WL_TOP, (row + 1) * height - WL_BOTTOM
        else:
            low, high = row * height + WL_BOTTOM, row * height + WL_TOP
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
