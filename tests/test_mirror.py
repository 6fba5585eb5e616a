import pytest

from buckle_rows.checks import geometry
from buckle_rows.primitives import rules
from buckle_rows.primitives.draw import Canvas, new_layout
from buckle_rows.primitives.mirror import column_nets, mirror, pair


@pytest.fixture
def canvas():
    return Canvas(new_layout(), "trial")


def boxes(canvas, name):
    return [shape.dbox for shape in canvas.cell.shapes(canvas.layer(name)).each()]


def covers(box, left, right, below):
    return box.left <= left + 1e-6 and box.right >= right - 1e-6 and box.bottom <= below + 1e-6


def test_tail_has_two_fingers_and_a_dummy_at_each_end(canvas):
    result = mirror(canvas, 0, 0, ["T", "T"], 5.0, 0.5)
    assert len(result.strip.gates) == 4
    assert result.dummies == [result.strip.gates[0], result.strip.gates[-1]]
    assert all(right - left == pytest.approx(0.5) for left, right in result.strip.gates)
    assert result.nets == ["VSS", "VSS", "T", "VSS", "VSS"]
    assert result.dummy_nets == ["VSS", "VSS"]
    metal, track = result.drains["T"]
    assert metal == "metal2" and track.width() * track.height() >= rules.METAL2_AREA - 1e-9


def test_dummy_gates_reach_the_source_bar(canvas):
    result = mirror(canvas, 0, 0, ["T", "T"], 5.0, 0.5)
    bar = result.source[1]
    poly = boxes(canvas, "gatpoly")
    for left, right in result.dummies:
        assert any(covers(box, left, right, bar.bottom) for box in poly)
    contact_row = bar.center().y
    for left, right in result.strip.gates[1:-1]:
        assert not any(covers(box, left, right, contact_row) for box in poly)


def test_diode_pair_drains_join_the_gate_bar(canvas):
    result = mirror(canvas, 0, 0, ["NBIAS", "NBIAS"], 5.0, 0.5, diode=("NBIAS",))
    assert result.drains == {"NBIAS": result.gate}
    drain = result.columns[result.nets.index("NBIAS")]
    assert drain.top == pytest.approx(result.gate[1].bottom)
    assert not boxes(canvas, "metal2")


def test_common_centroid_pair_is_marked_and_passes_the_geometry_check(canvas):
    result = mirror(canvas, 0, 0, ["REF", "OUT", "OUT", "REF"], 2.0, 0.5, diode=("REF",), group="load")
    assert result.dummy_nets == ["REF", "REF"]
    canvas.merge()
    roles = sorted(member.role for member in geometry.members(canvas.cell))
    assert roles == ["A", "A", "B", "B", "dummy", "dummy"]
    assert geometry.check_layout(canvas.layout) == []


def roles_left_to_right(canvas):
    members = sorted(geometry.members(canvas.cell), key=lambda member: member.box.left)
    return [member.role for member in members]


@pytest.mark.parametrize("kind, implanted", [("n", False), ("p", True)])
def test_pair_of_either_kind_is_a_b_b_a_with_dummies(canvas, kind, implanted):
    result = pair(canvas, 0, 0, ("DL", "DLB"), 1.0, 0.3, "VDD", "load", kind=kind)
    canvas.merge()
    assert result.nets == ["VDD", "DL", "VDD", "DLB", "VDD", "DL", "VDD"]
    assert result.dummy_nets == ["DL", "DL"]
    assert roles_left_to_right(canvas) == ["dummy", "A", "B", "B", "A", "dummy"]
    assert all(right - left == pytest.approx(0.3) for left, right in result.strip.gates)
    assert bool(boxes(canvas, "psd")) is implanted
    assert geometry.check_layout(canvas.layout) == []


def test_pair_of_four_fingers_puts_a_source_beside_each_dummy(canvas):
    result = pair(canvas, 0, 0, ("CD", "CDB"), 1.0, 0.3, "VDD", "load", kind="p", fingers=4)
    canvas.merge()
    assert result.dummy_nets == ["VDD", "VDD"]
    assert roles_left_to_right(canvas) == ["dummy"] + list("AABBBBAA") + ["dummy"]
    assert geometry.check_layout(canvas.layout) == []


def test_pair_drawn_a_a_b_b_is_off_its_centroid(canvas):
    mirror(canvas, 0, 0, ["CD", "CD", "CDB", "CDB"], 1.0, 0.3, source="VDD", group="load", kind="p")
    canvas.merge()
    assert any("centroids of A" in line for line in geometry.check_layout(canvas.layout))


@pytest.mark.parametrize("arguments, message", [
    (dict(fingers=3), "even number of fingers"),
    (dict(fingers=0), "even number of fingers"),
    (dict(nets=("DL", "DL")), "both sides"),
])
def test_bad_pair_fails(canvas, arguments, message):
    values = dict(x=0, y=0, nets=("DL", "DLB"), width=1.0, length=0.3, source="VDD", group="load") | arguments
    with pytest.raises(ValueError, match=message):
        pair(canvas, **values)
    assert not boxes(canvas, "activ")


def test_single_finger_leaves_a_drain_beside_a_dummy():
    assert column_nets(["X"], "VSS") == ["VSS", "X"]
    assert column_nets(["A", "B", "B", "A"], "VSS") == ["A", "VSS", "B", "VSS", "A"]


@pytest.mark.parametrize("arguments, message", [
    (dict(drains=["A", "B", "A"]), "source and a drain on the same node"),
    (dict(drains=[]), "at least one active finger"),
    (dict(drains=["T"], length=0.10), "gate length"),
    (dict(drains=["T"], width=0.25), "under one contact"),
    (dict(drains=["T"], diode=("X",)), "drive no finger"),
    (dict(drains=["VSS"]), "also a drain"),
    (dict(drains=["T", "T"], group="tail"), "exactly two drain nets"),
    (dict(drains=["A", "VSS2", "VSS2", "A"], width=0.5), "tracks do not fit"),
])
def test_bad_input_fails(canvas, arguments, message):
    values = dict(x=0, y=0, width=1.0, length=0.13) | arguments
    with pytest.raises(ValueError, match=message):
        mirror(canvas, **values)
    assert not boxes(canvas, "activ")
