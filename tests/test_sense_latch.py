import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from buckle_rows.cells import bitcell, sense_latch
from buckle_rows.checks import geometry
from buckle_rows.primitives.draw import new_layout
from buckle_rows.primitives.layers import LAYERS

ROOT = pathlib.Path(__file__).resolve().parents[1]
LAYOUT = new_layout()          # a cell lives only as long as its layout


@pytest.fixture(scope="module")
def cell():
    return sense_latch.draw(LAYOUT).cell


def pin_boxes(cell, metal):
    return {shape.text.string: box for shape in cell.shapes(LAYOUT.layer(*LAYERS[f"{metal}_label"])).each()
            if shape.is_text()
            for box in [next(polygon.bbox() for polygon in (item.dpolygon for item in
                                                             cell.shapes(LAYOUT.layer(*LAYERS[f"{metal}_pin"])).each())
                             if polygon.bbox().contains(shape.dtext.position()))]}


def test_width_is_four_bitcells_and_nothing_leaves_the_boundary(cell):
    assert cell.dbbox().width() == pytest.approx(4 * bitcell.SIZES.cell_width, abs=1e-9)
    assert cell.dbbox().left == pytest.approx(0) and cell.dbbox().bottom == pytest.approx(0)


def test_rails_are_0_40_um_tall_at_the_edges(cell):
    height = cell.dbbox().height()
    rails = pin_boxes(cell, "metal1")
    assert rails["VSS"].top == pytest.approx(height) and rails["VSS"].height() == pytest.approx(0.40)
    assert rails["VDD"].bottom == pytest.approx(0) and rails["VDD"].height() == pytest.approx(0.40)


def test_inputs_reach_the_top_edge_at_the_sense_amplifier_buses(cell):
    height = cell.dbbox().height()
    pins = pin_boxes(cell, "metal3")
    for net, (left, right) in (("SOB", (1.53, 1.77)), ("SO", (6.73, 6.97))):
        assert (pins[net].left, pins[net].right) == pytest.approx((left, right))
        assert pins[net].top == pytest.approx(height) and pins[net].height() >= 0.6


def test_outputs_reach_the_bottom_edge(cell):
    pins = pin_boxes(cell, "metal3")
    for net in ("Q", "QB"):
        assert pins[net].bottom == pytest.approx(0) and pins[net].width() == pytest.approx(0.24)
        assert 9.0 <= pins[net].left and pins[net].right <= 14.0


def test_se_runs_across_the_whole_width(cell):
    se = pin_boxes(cell, "metal2")["SE"]
    assert (se.left, se.right) == pytest.approx((0, cell.dbbox().width()))


def test_input_pins_have_metal3_to_themselves(cell):
    height = cell.dbbox().height()
    metal3 = db.Region(cell.begin_shapes_rec(LAYOUT.layer(*LAYERS["metal3"])))
    for net, x in sense_latch.INPUT_X.items():
        landing = db.DBox(x - 0.12 - 0.21, height - 1.0, x + 0.12 + 0.21, height).to_itype(LAYOUT.dbu)
        inside = (metal3 & db.Region(landing))
        assert inside.count() == 1, net


def test_every_port_is_labelled(cell):
    found = set()
    for metal in ("metal1", "metal2", "metal3"):
        found |= set(pin_boxes(cell, metal))
    assert found == set(sense_latch.PORTS.split())


def test_geometry_check_is_clean(cell):
    assert geometry.check_layout(LAYOUT) == []


def test_risers_too_close_are_refused(monkeypatch):
    risers = dict(sense_latch.RISERS)
    risers["RB"] = risers["SB"] + sense_latch.RISER_PITCH - 0.005
    monkeypatch.setattr(sense_latch, "RISERS", risers)
    with pytest.raises(ValueError, match="too close"):
        sense_latch.draw(new_layout())


def test_risers_at_the_pitch_are_taken(monkeypatch):
    risers = dict(sense_latch.RISERS)
    risers["RB"] = risers["SB"] + sense_latch.RISER_PITCH
    monkeypatch.setattr(sense_latch, "RISERS", risers)
    sense_latch.draw(new_layout())


def test_committed_schematic_is_what_the_generator_types(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "schematics" / "sense_latch.py"), str(tmp_path)], check=True, timeout=60)
    assert (tmp_path / "sense_latch.sch").read_text() == (ROOT / "schematics" / "sense_latch.sch").read_text()


def channel(gap):
    """Two nets whose stubs come from below at gap apart, A to the upper track and B to the lower."""
    found = sense_latch.Channel("test")
    found.below = [sense_latch.Stub("A", 1.0, 0.0), sense_latch.Stub("B", 1.0 + gap, 0.0)]
    found.assign(["A", "B"])
    found.top = 2.0
    return found


def test_stubs_at_the_metal1_pitch_pass():
    channel(sense_latch.STUB_PITCH).check()


def test_stubs_closer_than_the_metal1_pitch_are_refused():
    with pytest.raises(ValueError, match="meet"):
        channel(sense_latch.STUB_PITCH - 0.005).check()


def test_nets_that_overlap_cannot_share_a_track():
    found = sense_latch.Channel("test")
    found.below = [sense_latch.Stub("A", 1.0), sense_latch.Stub("B", 1.5)]
    with pytest.raises(ValueError, match="overlap on one track"):
        found.assign([("A", "B")])
