import klayout.db as db
import pytest

from buckle_rows.analysis import hbt_wires
from buckle_rows.analysis.extract import ExtractError
from buckle_rows.cells import hbt_sense
from buckle_rows.primitives.draw import new_layout, write_gds


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    layout = new_layout()
    canvas = hbt_sense.draw(layout)
    path = tmp_path_factory.mktemp("hbt") / "hbt_sense.gds"
    write_gds(layout, canvas.cell, path)
    return path


@pytest.fixture(scope="module")
def result(gds):
    return hbt_wires.analyse(gds)


def test_four_units_a_side_each_with_three_wires(result):
    assert [row["side"] for row in result["rows"]] == ["A"] * 4 + ["B"] * 4
    for row in result["rows"]:
        for pin in ("RE", "RB", "RC"):
            assert 5 < row[pin] < 200


def test_emitter_wires_add_under_the_limit(result):
    assert abs(result["emitter_offset"]) < 0.3e-3
    assert result["emitter_drop"]["A"] > 0


def test_drops_follow_the_tail_and_beta(gds, result):
    doubled = hbt_wires.analyse(gds, tail=2 * hbt_wires.TAIL, beta=2 * hbt_wires.BETA)
    for side in "AB":
        assert doubled["emitter_drop"][side] == pytest.approx(2 * result["emitter_drop"][side], rel=1e-6)
        assert doubled["base_drop"][side] == pytest.approx(result["base_drop"][side], rel=1e-6)


def test_cell_without_units_fails(tmp_path):
    layout = new_layout()
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "empty.gds"
    write_gds(layout, cell, path)
    with pytest.raises(ExtractError, match="no npn13G2"):
        hbt_wires.analyse(path)
