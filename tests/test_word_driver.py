import dataclasses
import pathlib
import sys

import pytest

from buckle_rows.cells import bitcell, word_driver
from buckle_rows.primitives.draw import new_layout

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "schematics"))
import word_driver as typed_driver  # noqa: E402


def pin(canvas, name):
    layout = canvas.layout
    label_layer = layout.find_layer(8, 25)
    pin_layer = layout.find_layer(8, 2)
    for label in canvas.cell.shapes(label_layer).each():
        if label.text_string == name:
            for shape in canvas.cell.shapes(pin_layer).each():
                if shape.dbox.contains(label.dtext.position()):
                    return shape.dbox
    raise AssertionError(f"no pin {name}")


def test_one_row_tall_with_the_word_line_at_the_bitcell_height():
    layout = new_layout()
    canvas = word_driver.draw(layout)
    row = bitcell.draw(new_layout())
    assert canvas.cell.dbbox().height() == pytest.approx(row.cell.dbbox().height())
    wl = pin(canvas, "WL")
    assert (wl.bottom, wl.top) == pytest.approx((bitcell.WL_BOTTOM, bitcell.WL_TOP))
    assert wl.right == pytest.approx(canvas.cell.dbbox().right)


def test_an_even_last_stage_is_refused():
    with pytest.raises(ValueError, match="odd finger count"):
        word_driver.draw(new_layout(), dataclasses.replace(word_driver.SIZES, last=6))


def test_fingers_too_wide_for_the_row_are_refused():
    with pytest.raises(ValueError, match="exceed"):
        word_driver.draw(new_layout(), dataclasses.replace(word_driver.SIZES, pmos_width=0.80))


def test_schematic_has_every_finger_on_its_stage():
    devices = typed_driver.devices(word_driver.SIZES)
    sizes = word_driver.SIZES
    assert len(devices) == 2 * (sizes.first + sizes.second + sizes.last)
    outputs = [drain for _, _, drain, _, _, _, _, _ in devices]
    assert outputs.count("WL") == 2 * sizes.last and outputs.count("N1") == 2 * sizes.first
