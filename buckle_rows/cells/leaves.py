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
