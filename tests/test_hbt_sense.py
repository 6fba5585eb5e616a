import klayout.db as db
import pytest

from buckle_rows.cells import bitcell, cd_load, hbt_sense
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


def shapes(cell, name):
    return db.Region(cell.begin_shapes_rec(LAYOUT.layer(*LAYERS[name])))


def box(x0, y0, x1, y1):
    return db.Region(db.DBox(x0, y0, x1, y1).to_itype(LAYOUT.dbu))


def test_quiet_return_runs_across_on_metal2_with_its_pin(cell):
    width = hbt_sense.slice_width()
    line = box(0, hbt_sense.QUIET_BOTTOM, width, hbt_sense.QUIET_TOP)
    assert (line - shapes(cell, "metal2")).is_empty()
    assert (line - shapes(cell, "metal2_pin")).is_empty()


def test_tail_sources_reach_the_quiet_return_and_not_the_vss_rail(cell):
    cuts = shapes(cell, "via1") & box(0, hbt_sense.QUIET_BOTTOM, hbt_sense.slice_width(), hbt_sense.QUIET_TOP)
    assert cuts.count() >= 4
    vss = shapes(cell, "metal1").merged().interacting(box(0, 0, 0.01, hbt_sense.RAIL))
    assert cuts.interacting(vss).is_empty()
    under = shapes(cell, "metal1").merged().interacting(cuts)
    assert under.count() == 1 and (under & shapes(cell, "activ")).count() > 0


def test_width_follows_the_bitcell():
    wide = bitcell.BitcellSizes(cell_width=4.0)
    layout = new_layout()
    sense = hbt_sense.draw(layout, bitcell=wide, name="wide_sense").cell
    loads = cd_load.draw(layout, bitcell=wide, name="wide_loads").cell
    assert sense.dbbox().width() == pytest.approx(16.0, abs=1e-9)
    assert loads.dbbox().width() == pytest.approx(16.0, abs=1e-9)
    assert hbt_sense.unit_columns(wide)[0] == pytest.approx(hbt_sense.unit_columns()[0] + 0.4, abs=1e-9)
    assert geometry.check_cell(sense) == [] and geometry.check_cell(loads) == []

    def pins(cell):
        index = layout.layer(*LAYERS["metal3_label"])
        return {shape.text.string: shape.text.trans.disp.x for shape in cell.shapes(index).each() if shape.is_text()}

    assert {net: pins(sense)[net] for net in ("CD", "CDB")} == pins(loads)


def test_tail_that_does_not_fit_is_refused():
    with pytest.raises(ValueError, match="runs into"):
        hbt_sense.draw(new_layout(), hbt_sense.SenseSizes(tail_length=1.5), name="long_tail")
