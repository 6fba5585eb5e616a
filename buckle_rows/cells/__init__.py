from . import bitcell

CELLS = {"bitcell": bitcell}
