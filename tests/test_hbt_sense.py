import pytest

from buckle_rows.cells import bitcell, hbt_sense
from buckle_rows.checks import geometry
from buckle_rows.primitives import marks
from buckle_rows.primitives.draw import new_layout
from buckle_rows.primitives.layers import LAYERS

LAYOUT = new_layout()          # a cell lives only as long as its layout


@pytest.fixture(scope="module")
def cell():
    return hbt_sense.draw(LAYOUT).cell


def test_pitch_is_exactly_four_bitcells(cell):
    assert cell.dbbox().width() == pytest.approx(4 * bitcell.SIZES.cell_width, abs=1e-9)
    assert cell.dbbox().left == pytest.approx(0)


def test_units_are_separate_instances_in_a_common_centroid(cell):
    units = [instance for instance in cell.each_inst() if geometry.is_npn(instance.cell)]
    assert len(units) == 2 * hbt_sense.SIZES.rows
    roles = [instance.property(marks.MARK_KEY) for instance in units]
    assert roles.count("centroid pair A") == roles.count("centroid pair B") == hbt_sense.SIZES.rows
    assert geometry.check_cell(cell) == []


def test_ports_and_probe_labels(cell):
    found = set()
    for name in ("metal1_label", "metal2_label", "metal3_label"):
        index = LAYOUT.layer(*LAYERS[name])
        found |= {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}
    assert found == set(hbt_sense.PORTS.split()) | {"E", "T"}


def test_tail_that_does_not_fit_is_refused():
    with pytest.raises(ValueError, match="runs into"):
        hbt_sense.draw(new_layout(), hbt_sense.SenseSizes(tail_length=1.5), name="long_tail")
