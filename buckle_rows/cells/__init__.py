from . import bitcell, hbt_sense

CELLS = {"bitcell": bitcell, "hbt_sense": hbt_sense}
