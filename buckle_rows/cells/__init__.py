from . import bitcell, hbt_sense, sense_bias

CELLS = {"bitcell": bitcell, "hbt_sense": hbt_sense, "sense_bias": sense_bias}
