from .bitcell import SIZES as BITCELL
from .switch import SwitchSizes, draw_switch

PORTS = "DL DLB WD WDB WS VSS"
SIZES = SwitchSizes(width=1.0)


def draw(layout, sizes=SIZES, name="write_switch", bitcell=BITCELL):
    """nMOS pair from DL and DLB to the slice's write lines WD and WDB, on while WS is high."""
    return draw_switch(layout, name, sizes, "n", "WS", "VSS", ("WD", "WDB"), bitcell)
