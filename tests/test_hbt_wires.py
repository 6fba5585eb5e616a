import klayout.db as db
import pytest

from buckle_rows.analysis import hbt_wires
from buckle_rows.analysis.extract import ExtractError
from buckle_rows.cells import hbt_sense
from buckle_rows.description import DEFAULT, DescriptionError, load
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


def longer_loads(folder, length):
    """A tile description that is the default with the sense amplifier's loads at `length`."""
    path = folder / "tile.py"
    path.write_text(f"import runpy\n\nTILE = runpy.run_path({str(DEFAULT)!r})['TILE']\n"
                    f"TILE['sizes']['hbt_sense'] = dict(TILE['sizes']['hbt_sense'], load_length={length})\n")
    return path


def test_a_second_description_changes_the_load(tmp_path, result):
    tile = longer_loads(tmp_path, 14.6)
    layout = new_layout()
    canvas = hbt_sense.draw(layout, load(tile).sizes["hbt_sense"])
    path = tmp_path / "hbt_sense.gds"
    write_gds(layout, canvas.cell, path)
    other = hbt_wires.analyse(path, tile=tile)
    assert other["load"] == pytest.approx(2 * result["load"], rel=0.05)
    assert other["collector_mismatch"] != pytest.approx(result["collector_mismatch"], rel=0.2)


def test_missing_description_fails(gds, tmp_path):
    with pytest.raises(DescriptionError, match="no such file"):
        hbt_wires.analyse(gds, tile=tmp_path / "none.py")
