from . import column_slice
from .leaves import CELLS, DEFAULT_SIZES, PITCHED, draw_leaf

ASSEMBLIES = {"column_slice": column_slice}
