from ..trim import KEPT
from . import column_slice, control, row_decoder
from .leaves import CELLS, DEFAULT_SIZES, PITCHED, draw_leaf


def trimmed_slice(layout, sizes=DEFAULT_SIZES, rows=row_decoder.ROWS):
    """The slice of the trimmed tile, one bitcell row for each kept address; its word lines are
    named by their places (WL0, WL1), not by the addresses."""
    row_decoder.kept_rows(rows, KEPT)
    return column_slice.draw(layout, sizes, rows=len(KEPT), name="column_slice_trim")


def trimmed_decoder(layout, sizes=DEFAULT_SIZES, rows=row_decoder.ROWS):
    return row_decoder.draw(layout, sizes, rows=rows, name="row_decoder_trim", kept=KEPT)


# block name to its drawing, called as draw(layout, sizes, rows=the tile's rows)
ASSEMBLIES = {"column_slice": column_slice.draw, "row_decoder": row_decoder.draw, "control": control.draw,
              "column_slice_trim": trimmed_slice, "row_decoder_trim": trimmed_decoder}
