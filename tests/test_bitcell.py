import subprocess
import sys

import klayout.db as db
import pytest

from buckle_rows.cells import bitcell
from buckle_rows.primitives.draw import new_layout
from buckle_rows.primitives.layers import LAYERS


LAYOUT = new_layout()          # a cell lives only as long as its layout


@pytest.fixture(scope="module")
def cell():
    return bitcell.draw(LAYOUT).cell


def texts(cell, layer_name):
    index = cell.layout().layer(*LAYERS[layer_name])
    return {shape.text.string: shape.text for shape in cell.shapes(index).each() if shape.is_text()}


def test_size_keeps_two_npn_abreast_in_four_columns(cell):
    box = cell.dbbox()
    assert box.width() == pytest.approx(3.80)
    assert box.height() == pytest.approx(2.60)
    assert 4 * box.width() >= 15.0          # two npn13G2 units of 6.7 um with the group's ring


def test_ports_and_storage_labels(cell):
    labels = {**texts(cell, "metal1_label"), **texts(cell, "metal2_label")}
    assert set(bitcell.PORTS.split()) | {"Q", "QB"} == set(labels)
    assert set(texts(cell, "metal2_label")) == {"BL", "BLB", "VSS"}


def test_cell_is_mirror_symmetric(cell):
    # The devices of the two halves must match for the lobes to be equal. The poly tabs of
    # the cross-coupling and their contacts sit on two tracks, so poly and contacts are left out.
    width = cell.dbbox().width()
    for name in ("activ", "psd", "metal2", "nwell"):
        region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[name])))
        mirrored = region.transformed(db.Trans(db.Trans.M90, db.Vector(round(width * 1000), 0)))
        assert (region ^ mirrored).is_empty(), name


def test_wider_pulldown_raises_the_cell():
    layout = new_layout()
    wide = bitcell.draw(layout, bitcell.BitcellSizes(pulldown_width=0.80), name="wide").cell
    assert wide.dbbox().height() > 2.60


def test_build_writes_gds(tmp_path):
    run = subprocess.run([sys.executable, "-m", "buckle_rows.build", "--out", str(tmp_path), "bitcell"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "bitcell.gds"))
    assert layout.top_cell().name == "bitcell"


def test_build_refuses_unknown_cell(tmp_path):
    run = subprocess.run([sys.executable, "-m", "buckle_rows.build", "--out", str(tmp_path), "nocell"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "unknown cell nocell" in run.stderr
