import pathlib
import subprocess
import sys

import pytest

from buckle_rows.cells import control
from buckle_rows.cells.leaves import pin_box
from buckle_rows.description import DEFAULT, DescriptionError, load
from buckle_rows.primitives import rules
from buckle_rows.primitives.draw import new_layout
from test_description import variant
import netlists

ROOT = pathlib.Path(__file__).resolve().parents[1]
PINS = {"flop": "D CK Q", "inv_1": "A Y", "inv_2": "A Y", "inv_4": "A Y", "inv_8": "A Y", "inv_16": "A Y",
        "delay": "A Y", "nand2": "A B Y", "nand3": "A B C Y", "sense_bias": "PD NBIAS VSSA"}
LOGIC = {"inv": lambda nets: not nets["A"],
         "delay": lambda nets: nets["A"],
         "nand2": lambda nets: not (nets["A"] and nets["B"]),
         "nand3": lambda nets: not (nets["A"] and nets["B"] and nets["C"])}
SPACE = rules.METALN_SPACE


@pytest.fixture(scope="module")
def drawn():
    return control.draw(new_layout(), load(DEFAULT).sizes)


@pytest.fixture(scope="module")
def typed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typed")
    subprocess.run([sys.executable, str(ROOT / "schematics" / "control.py"), str(folder)], check=True, timeout=60)
    return (folder / "control.spice").read_text()


def instances(text):
    return netlists.instances(text, {cell: pins.split() + ["VDD", "VSS"] for cell, pins in PINS.items()}, "control")


def evaluate(found, inputs, clock, delayed):
    """Settled levels once the flops hold the inputs of this cycle, with CK and CK delayed (CKD, WLD)
    as given. The SE latch and the PD filter are left out: they hold state or follow PD."""
    nets = dict(inputs, CK=clock, VDD=True, VSS=False)
    # the flops took their D at the edge: Q is D of the inputs
    waiting = {name: item for name, item in found.items() if item[0] not in ("sense_bias",)}
    for name, (cell, pins) in list(waiting.items()):
        if cell == "flop":
            del waiting[name]
    for _ in range(len(found) * 2):
        for name, (cell, pins) in list(waiting.items()):
            if name.startswith(("XDW", "XDS", "XDP", "XSR", "XSE", "XPDF", "XRESET", "XCKDI", "XSET")):
                del waiting[name]
                continue
            given = {pin: nets.get(net) for pin, net in pins.items() if pin not in ("Y", "VDD", "VSS")}
            if None in given.values():
                continue
            kind = "inv" if cell.startswith("inv_") else cell
            nets[pins["Y"]] = LOGIC[kind](given)
            del waiting[name]
        for name, (cell, pins) in found.items():
            if cell == "flop" and pins["D"] in nets and pins["Q"] not in nets:
                nets[pins["Q"]] = nets[pins["D"]]
        nets.setdefault("CKD", delayed)
    return nets


def cycle(kind, column):
    return {"CE": kind != "idle", "WE": kind == "write", "A0": bool(column & 1), "A1": bool(column & 2)}


# NETLIST

def test_committed_netlist_is_what_the_generator_types(typed):
    assert (ROOT / "schematics" / "control.spice").read_text() == typed


def test_every_cell_is_its_own_instance(typed):
    assert "m=" not in typed and len(instances(typed)) == len(control.instances(load(DEFAULT).sizes["control"]))


@pytest.mark.parametrize("kind", ["read", "write", "idle"])
@pytest.mark.parametrize("column", range(control.COLUMNS))
def test_the_signal_table_while_wlen_is_high(typed, kind, column):
    nets = evaluate(instances(typed), cycle(kind, column), True, True)
    active = kind != "idle"
    assert nets["WLEN"] == active
    assert [nets[f"Y_B{k}"] for k in range(control.COLUMNS)] == [not (kind == "read" and k == column)
                                                                  for k in range(control.COLUMNS)]
    assert nets["RE"] == (kind == "read")
    assert [nets[f"WS{k}"] for k in range(control.COLUMNS)] == [kind == "write" and k == column
                                                                for k in range(control.COLUMNS)]
    assert nets["LOAD_B"] == nets["WEN"] == (kind == "write")


@pytest.mark.parametrize("clock, delayed", [(False, True), (True, False)])
def test_wlen_and_the_write_pulses_need_ck_and_ck_delayed(typed, clock, delayed):
    nets = evaluate(instances(typed), cycle("write", 2), clock, delayed)
    assert not nets["WLEN"] and not nets["LOAD_B"] and not nets["WEN"]
    assert not any(nets[f"WS{k}"] for k in range(control.COLUMNS))
    assert nets["RE"] is False and all(nets[f"Y_B{k}"] for k in range(control.COLUMNS))


def test_y_b_comes_straight_from_a_flop(typed):
    # one flop a column and two inverters, so a Y_B changes once a cycle (design review K1)
    found = instances(typed)
    for column in range(control.COLUMNS):
        _, buffer = found[f"XYB{column}"]
        _, first = next(item for item in found.values() if item[1].get("Y") == buffer["A"])
        assert any(cell == "flop" and pins["Q"] == first["A"] for cell, pins in found.values())


def test_a_garbled_line_fails(typed):
    with pytest.raises(ValueError, match="wants"):
        instances(typed.replace("XCK0 CLK CKB VDD VSS inv_4", "XCK0 CLK CKB VDD inv_4"))
    with pytest.raises(ValueError, match="not an instance"):
        instances(typed + "R1 CK 0 1k\n")


# LAYOUT

def test_every_port_has_a_pin_in_the_top_cell(drawn):
    for port in control.PORTS.split():
        pin_box(drawn, port)


def test_clock_and_wlen_leave_at_the_top_under_the_row_decoders_lines(drawn):
    top = drawn.cell.dbbox().top
    for net, place in control.FIXED.items():
        _, box = pin_box(drawn, net)
        assert box.top == pytest.approx(top)
        assert box.center().x == pytest.approx(control.FIRST_LINE + place * control.LINE_PITCH)


def test_inputs_enter_at_the_bottom(drawn):
    bottom = drawn.cell.dbbox().bottom
    for net in control.INPUTS:
        _, box = pin_box(drawn, net)
        assert box.bottom == pytest.approx(bottom)


def test_a_row_with_too_many_nets_for_its_tracks_fails(monkeypatch):
    # two column write gates and the write's own gate in one row need more tracks than a row has
    rows = dict(control.placement())
    merged = [next(index for index, names in rows.items() if cell in names) for cell in ("XWS0", "XWS1", "XWRITE")]
    rows[merged[0]] = sum((rows[index] for index in merged), ())
    for index in merged[1:]:
        rows[index] = ()
    monkeypatch.setattr(control, "placement", lambda sizes: {index: names for index, names in rows.items() if names})
    with pytest.raises(RuntimeError, match="has no choice of tracks"):
        control.draw(new_layout(), load(DEFAULT).sizes)


def test_a_pin_without_a_way_to_its_track_fails(drawn):
    layout = new_layout()
    flop = control.draw_leaf("flop", layout)
    with pytest.raises(ValueError, match="no track access"):
        control.access("flop", flop, "D")


# TRACKS AND CHANNEL PLACES

@pytest.mark.parametrize("gap, shared", [(SPACE, True), (SPACE - 0.001, False)])
def test_intervals_a_spacing_apart_share_a_track(gap, shared):
    for order in (1, -1):
        intervals = [("a", 0.0, 1.0, [0.38, 0.80]), ("b", 1.0 + gap, 2.0, [0.38, 0.80])][::order]
        chosen = control.colour(intervals)
        assert (chosen["a"] == chosen["b"]) == shared or not shared and chosen["a"] != chosen["b"]
        if shared:
            assert control.colour([(name, left, right, [0.38]) for name, left, right, _ in intervals]) is not None


def test_overlapping_intervals_with_one_track_have_no_choice():
    for order in (1, -1):
        intervals = [("a", 0.0, 1.0, [0.38]), ("b", 0.5, 2.0, [0.38])][::order]
        assert control.colour(intervals) is None


def test_the_narrower_choice_is_served_first():
    for order in (1, -1):
        intervals = [("wide", 0.0, 1.0, [0.38, 0.80]), ("narrow", 0.5, 2.0, [0.38])][::order]
        assert control.colour(intervals) == {"narrow": 0.38, "wide": 0.80}


@pytest.mark.parametrize("gap, same", [(SPACE, True), (SPACE - 0.001, False)])
def test_lines_a_spacing_apart_share_a_place(gap, same):
    for order in (1, -1):
        spans = dict([("a", (0.0, 1.0)), ("b", (1.0 + gap, 2.0))][::order])
        places = control.line_places(spans, {}, {})
        assert (places["a"] == places["b"]) == same


def test_fixed_places_and_floors_hold():
    spans = {"CK": (0.0, 5.0), "Q": (0.0, 5.0), "other": (0.0, 5.0)}
    places = control.line_places(spans, {"CK": 2}, {"Q": 4})
    assert places == {"CK": 2, "Q": 4, "other": 0}


def test_tracks_within_a_metal_span():
    assert control.within(0.44, 1.86) == (0.80, 1.22, 1.64)
    assert control.within(0.80 - control.REACH, 0.80 + control.REACH) == (0.80,)
    assert control.within(0.80 - control.REACH + 0.001, 0.80 + control.REACH) == ()


# SIZES

@pytest.mark.parametrize("key, value, words", [
    ("sizes.control.wlen_stages", 0, "under the minimum count of 1"),
    ("sizes.control.sense_pairs", -1, "under the minimum pair count of 0"),
    ("sizes.control.filter_stages", 1.5, "not an int"),
])
def test_control_sizes_are_checked(tmp_path, key, value, words):
    with pytest.raises(DescriptionError, match=words):
        load(variant(tmp_path, key, value))
