from ..primitives.layers import LAYERS, PIN_LAYERS
from . import (bitcell, cd_load, dl_load, flop, hbt_sense, logic, sense_bias, sense_latch, word_driver, write_driver,
               write_switch, y_switch)

CELLS = {module.__name__.rsplit(".", 1)[-1]: module
         for module in (bitcell, cd_load, dl_load, hbt_sense, sense_bias, sense_latch, word_driver, write_driver,
                        write_switch, y_switch, flop)}
CELLS.update(logic.CELLS)
PITCHED = ("dl_load", "y_switch", "write_switch", "cd_load", "hbt_sense", "write_driver", "sense_latch",
           "word_driver", "flop", *logic.CELLS)  # drawn to its bitcell, or at the row height it gives
DEFAULT_SIZES = {name: module.SIZES for name, module in CELLS.items()}


def draw_leaf(name, layout, sizes=DEFAULT_SIZES):
    """Draw a leaf cell with its sizes from sizes (cell name to sizes), the bitcell's too where it is pitched."""
    options = {"bitcell": sizes["bitcell"]} if name in PITCHED else {}
    return CELLS[name].draw(layout, sizes[name], **options)


def pin_box(canvas, name):
    """Pin shape of a child cell by its label, in the child's coordinates."""
    for metal, (pin_name, label_name) in PIN_LAYERS.items():
        pin_layer = canvas.layout.find_layer(*LAYERS[pin_name])
        label_layer = canvas.layout.find_layer(*LAYERS[label_name])
        if pin_layer is None or label_layer is None:
            continue
        for label in canvas.cell.shapes(label_layer).each():
            if not label.is_text() or label.dtext.string != name:
                continue
            for shape in canvas.cell.shapes(pin_layer).each():
                if shape.dbox.contains(label.dtext.position()):
                    return metal, shape.dbox
    raise ValueError(f"{canvas.cell.name} has no pin {name}")
