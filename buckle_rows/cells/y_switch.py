from .bitcell import SIZES as BITCELL
from .switch import SwitchSizes, draw_switch

PORTS = "DL DLB CD CDB Y_B VDD"
SIZES = SwitchSizes(width=2.3)


def draw(layout, sizes=SIZES, name="y_switch", bitcell=BITCELL):
    """pMOS pair from DL and DLB to the CD and CDB tracks, on while Y_B is low."""
    return draw_switch(layout, name, sizes, "p", "Y_B", "VDD", ("CD", "CDB"), bitcell)
