from . import column_slice, control, row_decoder
from .leaves import CELLS, DEFAULT_SIZES, PITCHED, draw_leaf

ASSEMBLIES = {"column_slice": column_slice, "row_decoder": row_decoder, "control": control}
