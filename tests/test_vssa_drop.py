import pytest

from buckle_rows import tile
from buckle_rows.analysis import extract, vssa_drop
from buckle_rows.cells import column_slice
from buckle_rows.cells.leaves import pin_box
from buckle_rows.description import DEFAULT, load
from buckle_rows.primitives.draw import new_layout

DESCRIPTION = load(DEFAULT)
TOLERANCE = 0.15


@pytest.fixture(scope="module")
def extracted():
    return vssa_drop.drops(DESCRIPTION)


def hand(tail_ua=vssa_drop.TAIL_UA):
    """mV at the first and the last slice's tap: the feed's Metal3 and Metal4 in parallel up from
    the joint, its Metal2 and Metal3 in parallel along to the first slice, then the slices' own
    Metal2 line, each stretch carrying the tails beyond it. The cuts are left out."""
    sheet = extract.read_tech().sheet("metal2")
    drawn, terminals = vssa_drop.terminals(DESCRIPTION)
    floor = drawn.floor
    width, tap = vssa_drop.quiet_taps(DESCRIPTION.sizes)
    _, line = pin_box(column_slice.draw(new_layout(), DESCRIPTION.sizes), "VSSA")
    joint = terminals["joint"][1]
    riser = (floor.slice_y + line.center().y - joint.center().y) / tile.FEED / 2
    run = (floor.slices[0] - floor.places["VSSA"]) / line.height() / 2
    tail = tail_ua * 1e-6
    count = len(floor.slices)
    feed = sheet * (riser + run) * count * tail
    stretches = [tap] + [floor.slices[1] - floor.slices[0]] * (count - 1)
    along = [sheet / width * tail * length * (count - index) for index, length in enumerate(stretches)]
    return (feed + along[0]) * 1e3, (feed + sum(along)) * 1e3


def test_extracted_drop_against_hand(extracted):
    first, last = hand()
    assert extracted["slice0"] == pytest.approx(first, rel=TOLERANCE)
    assert extracted["slice3"] == pytest.approx(last, rel=TOLERANCE)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_is_caught(extracted, factor):
    _, last = hand()
    assert extracted["slice3"] * factor != pytest.approx(last, rel=TOLERANCE)


def test_drop_grows_to_the_far_slice(extracted):
    values = [extracted[f"slice{index}"] for index in range(4)]
    assert values == sorted(values) and values[0] > 0
    assert vssa_drop.worst(extracted) == ("slice3", values[-1])


def test_drop_follows_the_tail_current():
    half = vssa_drop.drops(DESCRIPTION, vssa_drop.TAIL_UA / 2)
    whole = vssa_drop.drops(DESCRIPTION)
    assert half["slice3"] == pytest.approx(whole["slice3"] / 2, rel=1e-6)


@pytest.mark.parametrize("found, expected", [({"a": 1.0, "b": 2.0}, ("b", 2.0)), ({"a": 2.0, "b": 1.0}, ("a", 2.0))])
def test_worst_takes_the_greatest_in_either_order(found, expected):
    assert vssa_drop.worst(found) == expected


def test_no_slice_fails():
    with pytest.raises(vssa_drop.DropError):
        vssa_drop.worst({})


@pytest.mark.parametrize("tail", [0.0, -1.0, float("nan")])
def test_a_tail_current_that_is_no_current_fails(tail):
    with pytest.raises(vssa_drop.DropError):
        vssa_drop.drops(DESCRIPTION, tail)


def test_a_missing_description_fails(tmp_path, capsys):
    assert vssa_drop.main(["--tile", str(tmp_path / "none.py")]) == 1
    assert "vssa_drop:" in capsys.readouterr().err
