from . import bitcell, cd_load, column_slice, dl_load, hbt_sense, sense_bias, write_switch, y_switch

CELLS = {module.__name__.rsplit(".", 1)[-1]: module
         for module in (bitcell, cd_load, column_slice, dl_load, hbt_sense, sense_bias, write_switch, y_switch)}
