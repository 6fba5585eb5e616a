import klayout.db as db
import pytest

from buckle_rows.cells import sense_bias
from buckle_rows.primitives.draw import new_layout
from buckle_rows.primitives.layers import LAYERS

LAYOUT = new_layout()


@pytest.fixture(scope="module")
def cell():
    return sense_bias.draw(LAYOUT).cell


def shapes(cell, name):
    return db.Region(cell.begin_shapes_rec(LAYOUT.layer(*LAYERS[name])))


def box(x0, y0, x1, y1):
    return db.Region(db.DBox(x0, y0, x1, y1).to_itype(LAYOUT.dbu))


def test_ports_are_labelled(cell):
    found = set()
    for name in ("metal1_label", "metal2_label"):
        found |= {shape.text.string for shape in cell.shapes(LAYOUT.layer(*LAYERS[name])).each() if shape.is_text()}
    assert found == set(sense_bias.PORTS.split()) | {"RT"}


def test_quiet_return_runs_across_on_metal2_with_its_pin(cell):
    line = box(0, sense_bias.QUIET_BOTTOM, sense_bias.WIDTH, sense_bias.QUIET_TOP)
    assert (line - shapes(cell, "metal2")).is_empty()
    assert (line - shapes(cell, "metal2_pin")).is_empty()


def test_reference_sources_reach_the_quiet_return_and_not_the_vss_rail(cell):
    cuts = shapes(cell, "via1") & box(0, sense_bias.QUIET_BOTTOM, sense_bias.WIDTH, sense_bias.QUIET_TOP)
    assert cuts.count() >= 4
    metal = shapes(cell, "metal1").merged()
    vss = metal.interacting(box(0, 0, 0.01, sense_bias.RAIL))
    assert cuts.interacting(vss).is_empty()
    assert metal.interacting(cuts).count() == 1
