from dataclasses import dataclass

from ..primitives import rules
from ..primitives.draw import Canvas, snap
from ..primitives.mos import column, strip
from ..primitives.wires import cut
from . import bitcell, row_frame
from .row_frame import DEVICE_START, N_BOTTOM, PAD, gate_pad


@dataclass(frozen=True)
class GateSizes:
    nmos_width: float = 0.40        # per finger
    pmos_width: float = 0.60
    length: float = 0.13
    fingers: int = 1                # in parallel, for the drive


INV_1 = GateSizes()
INV_2 = GateSizes(fingers=2)
INV_4 = GateSizes(fingers=4)
NAND2 = GateSizes(nmos_width=0.50, pmos_width=0.50)
NOR2 = GateSizes(nmos_width=0.30, pmos_width=0.80)
NAND3 = GateSizes(nmos_width=0.50, pmos_width=0.45)
DELAY = GateSizes(nmos_width=0.30, pmos_width=0.40, length=1.0)

PORTS = {"inv": "A Y VDD VSS", "nand2": "A B Y VDD VSS", "nor2": "A B Y VDD VSS", "nand3": "A B C Y VDD VSS"}
STRIP_GAP = rules.ACTIV_SPACE
VIA_PAD = rules.VIA1 + 2 * rules.VIA_ENDCAP


def centre(span):
    return (span[0] + span[1]) / 2


def strips(canvas, shape, x, sizes, gates):
    """An nMOS and a pMOS strip of `gates` fingers from x, their gates on shared poly columns."""
    nmos = strip(canvas, x, N_BOTTOM, [sizes.nmos_width] * gates, "n", length=sizes.length,
                 poly_above=shape.p_bottom)
    pmos = strip(canvas, x, shape.p_bottom, [sizes.pmos_width] * gates, "p", length=sizes.length)
    return nmos, pmos


def rail_column(canvas, line, shape, net):
    """Metal1 from a contact column to its rail."""
    if net == "VSS":
        return canvas.rect("metal1", line.left, row_frame.RAIL - rules.GRID, line.right, line.top)
    return canvas.rect("metal1", line.left, line.bottom, line.right, shape.height - row_frame.RAIL + rules.GRID)


def inverter(canvas, shape, x, sizes):
    """Inverter of sizes.fingers fingers from x; returns the input pad, the output line and the
    right end of its diffusion. The gates are joined by a poly bar between the strips, contacted
    over the first source column, and the drains by a Metal1 bar at the same height."""
    nmos, pmos = strips(canvas, shape, x, sizes, sizes.fingers)
    row = shape.gate_row
    outputs = []
    for index, (x0, _) in enumerate(nmos.contacts):
        low = column(canvas, x0, N_BOTTOM, shape.n_top, first=nmos.contact_y[0])
        high = column(canvas, x0, shape.p_bottom, shape.p_top, first=pmos.contact_y[0])
        if index % 2 == 0:
            rail_column(canvas, low, shape, "VSS")
            rail_column(canvas, high, shape, "VDD")
        else:
            outputs.append(canvas.rect("metal1", low.left, low.bottom, low.right, high.top))
    pad_x = centre(nmos.contacts[0])
    pad = gate_pad(canvas, pad_x, row)
    half = rules.CONT / 2 + rules.CONT_IN_POLY
    canvas.rect("gatpoly", pad_x, row - half, nmos.gates[0][1], row + half)
    canvas.rect("gatpoly", pad_x, row - rules.GATE_LENGTH / 2, nmos.gates[-1][1], row + rules.GATE_LENGTH / 2)
    output = canvas.rect("metal1", outputs[0].left, row - rules.CONT / 2, outputs[-1].right, row + rules.CONT / 2)
    right = max(box.right for box in nmos.activ + pmos.activ)
    return pad, output, right


def draw_inverter(layout, sizes=INV_1, name="inv_1", bitcell_sizes=bitcell.SIZES):
    canvas = Canvas(layout, name)
    shape = row_frame.frame(sizes.nmos_width, sizes.pmos_width, bitcell_sizes)
    pad, output, right = inverter(canvas, shape, DEVICE_START, sizes)
    row_frame.close(canvas, shape, right, [("metal1", "A", pad), ("metal1", "Y", output)])
    return canvas
