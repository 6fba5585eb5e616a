import math
from dataclasses import dataclass
from functools import partial
from typing import NamedTuple

from ..primitives import rules
from ..primitives.draw import Canvas, snap
from ..primitives.mirror import VIA_PAD, VIA_REACH
from ..primitives.mos import column, strip
from ..primitives.wires import cut
from . import bitcell, row_frame
from .row_frame import DEVICE_START, INSET, N_BOTTOM, gate_pad


@dataclass(frozen=True)
class GateSizes:
    nmos_width: float = 0.40        # per finger
    pmos_width: float = 0.60
    length: float = 0.13            # in the delay stage, of its first inverter only
    fingers: int = 1                # in parallel, for the drive; in the delay stage, of its second inverter


INV_1 = GateSizes()
INV_2 = GateSizes(fingers=2)
INV_4 = GateSizes(fingers=4)
INV_8 = GateSizes(fingers=8)
INV_16 = GateSizes(fingers=16)
NAND2 = GateSizes(nmos_width=0.50, pmos_width=0.50)
NOR2 = GateSizes(nmos_width=0.30, pmos_width=0.80)
NAND3 = GateSizes(nmos_width=0.50, pmos_width=0.45)
DELAY = GateSizes(nmos_width=0.30, pmos_width=0.40, length=1.0)


@dataclass(frozen=True)
class BufferSizes:
    nmos_width: float = 0.40        # per finger, both stages
    pmos_width: float = 0.60
    length: float = 0.13
    first: int = 1                  # fingers of each stage
    second: int = 4


OUTPUT_DRIVER = BufferSizes()

STRIP_GAP = rules.ACTIV_SPACE


class Network(NamedTuple):
    inputs: tuple           # on the gates, left to right
    nmos: tuple             # nets of the contact columns, left to right
    pmos: tuple


# Every input has its own gate with its pad in the gap, so no output crosses the gap on
# Metal1; the output columns meet on Metal2.
NETWORKS = {
    "nand2": Network(("A", "B"), ("Y", "N1", "VSS"), ("Y", "VDD", "Y")),
    "nor2": Network(("A", "B"), ("Y", "VSS", "Y"), ("VDD", "P1", "Y")),
    "nand3": Network(("A", "B", "C"), ("Y", "N1", "N2", "VSS"), ("Y", "VDD", "Y", "VDD")),
}


def centre(span):
    return (span[0] + span[1]) / 2


def half_up(width):
    """Half of width, rounded up to the grid."""
    return math.ceil(width / 2 / rules.GRID - 1e-6) * rules.GRID


def strips(canvas, shape, x, sizes, gates, length=None):
    """An nMOS and a pMOS strip of `gates` fingers from x, their gates on shared poly columns."""
    length = sizes.length if length is None else length
    nmos = strip(canvas, x, N_BOTTOM, [sizes.nmos_width] * gates, "n", length=length, poly_above=shape.p_bottom)
    pmos = strip(canvas, x, shape.p_bottom, [sizes.pmos_width] * gates, "p", length=length)
    return nmos, pmos


def rail_column(canvas, line, shape, net):
    """Metal1 from a contact column to its rail."""
    if net == "VSS":
        return canvas.rect("metal1", line.left, row_frame.RAIL - rules.GRID, line.right, line.top)
    return canvas.rect("metal1", line.left, line.bottom, line.right, shape.height - row_frame.RAIL + rules.GRID)


def island(canvas, line, bottom, top, via=False):
    """Metal1 of a contact column that meets no rail, grown to the area rule, and with via a via1
    landing at its centre; the island stays inside the strip so that it keeps clear of the gate pads."""
    height = top - bottom
    half = max(line.width() / 2, half_up(rules.METAL1_AREA / height))
    if via:
        half = max(half, half_up(VIA_PAD if height >= VIA_REACH else VIA_REACH))
    x = centre((line.left, line.right))
    box = canvas.rect("metal1", x - half, bottom, x + half, top)
    if via:
        cut(canvas, x, box.center().y, "via1")
    return box


def inverter(canvas, shape, x, sizes, length=None):
    """Inverter of sizes.fingers fingers from x; returns the input pad, the output line and the
    right end of its diffusion. The gates are joined by a poly bar between the strips, contacted
    over the first source column, and the drains by a Metal1 bar at the same height."""
    nmos, pmos = strips(canvas, shape, x, sizes, sizes.fingers, length)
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


def draw_inverter(layout, sizes=INV_1, name="inv_1", bitcell=bitcell.SIZES):
    canvas = Canvas(layout, name)
    shape = row_frame.frame(sizes.nmos_width, sizes.pmos_width, bitcell)
    pad, output, right = inverter(canvas, shape, DEVICE_START, sizes)
    row_frame.close(canvas, shape, right, [("metal1", "A", pad), ("metal1", "Y", output)])
    return canvas


def draw_delay(layout, sizes=DELAY, name="delay", bitcell=bitcell.SIZES):
    """Delay stage: a one-finger inverter at sizes.length driving an inverter at the minimum
    length with sizes.fingers fingers. The long gate sets the delay, and the short inverter
    squares up its slow edge, so stages chain with sharp edges and the stage keeps the polarity."""
    canvas = Canvas(layout, name)
    shape = row_frame.frame(sizes.nmos_width, sizes.pmos_width, bitcell)
    first = GateSizes(sizes.nmos_width, sizes.pmos_width, sizes.length, 1)
    pad, middle, right = inverter(canvas, shape, DEVICE_START, first)
    second, output, right = inverter(canvas, shape, right + STRIP_GAP, sizes, length=rules.GATE_LENGTH)
    canvas.rect("metal1", middle.left, middle.bottom, second.left, middle.top)
    row_frame.close(canvas, shape, right, [("metal1", "A", pad), ("metal1", "Y", output)])
    return canvas


def draw_buffer(layout, sizes=OUTPUT_DRIVER, name="output_driver", bitcell=bitcell.SIZES):
    """Two inverters in series, a small one of sizes.first fingers driving one of sizes.second."""
    canvas = Canvas(layout, name)
    shape = row_frame.frame(sizes.nmos_width, sizes.pmos_width, bitcell)
    first = GateSizes(sizes.nmos_width, sizes.pmos_width, sizes.length, sizes.first)
    second = GateSizes(sizes.nmos_width, sizes.pmos_width, sizes.length, sizes.second)
    pad, middle, right = inverter(canvas, shape, DEVICE_START, first)
    second_pad, output, right = inverter(canvas, shape, right + STRIP_GAP, second)
    canvas.rect("metal1", middle.left, middle.bottom, second_pad.left, middle.top)
    row_frame.close(canvas, shape, right, [("metal1", "A", pad), ("metal1", "Y", output)])
    return canvas


def draw_gate(layout, sizes, name, bitcell=bitcell.SIZES, network=NETWORKS["nand2"]):
    """NAND or NOR of one finger a device."""
    if sizes.fingers != 1:
        raise ValueError(f"{name} is drawn with one finger a device, not {sizes.fingers}")
    canvas = Canvas(layout, name)
    shape = row_frame.frame(sizes.nmos_width, sizes.pmos_width, bitcell)
    nmos, pmos = strips(canvas, shape, DEVICE_START, sizes, len(network.inputs))

    # COLUMNS
    vias = {"n": [], "p": []}
    for kind, nets, places, bottom, top in (("n", network.nmos, nmos, N_BOTTOM, shape.n_top),
                                            ("p", network.pmos, pmos, shape.p_bottom, shape.p_top)):
        lines = []
        for net, (x0, _) in zip(nets, places.contacts):
            line = column(canvas, x0, bottom, top, first=places.contact_y[0])
            if net in ("VSS", "VDD"):
                lines.append(rail_column(canvas, line, shape, net))
                continue
            box = island(canvas, line, bottom + INSET, top - INSET, via=net == "Y")
            lines.append(box)
            if net == "Y":
                vias[kind].append((snap(box.center().x), snap(box.center().y)))
        for left, right in zip(lines, lines[1:]):
            if right.left - left.right < rules.METAL1_SPACE - 1e-9:
                raise ValueError(f"{name}: Metal1 of neighbouring {kind}MOS columns is {right.left - left.right:.3f} "
                                 f"um apart at {sizes.nmos_width} / {sizes.pmos_width} um fingers")

    # OUTPUT
    # A Metal2 bar joins the output columns of each strip and a spine joins the bars. The spine
    # carries the Y pin.
    bars = [canvas.rect("metal2", points[0][0] - VIA_REACH / 2, points[0][1] - VIA_PAD / 2,
                        points[-1][0] + VIA_REACH / 2, points[0][1] + VIA_PAD / 2) for points in vias.values()]
    spine_x = min({x for x, _ in vias["n"]} & {x for x, _ in vias["p"]})
    spine = canvas.rect("metal2", spine_x - VIA_PAD / 2, bars[0].bottom, spine_x + VIA_PAD / 2, bars[1].top)

    # INPUTS
    pins = [("metal1", net, gate_pad(canvas, centre(gate), shape.gate_row))
            for net, gate in zip(network.inputs, nmos.gates)]
    right = max(box.right for box in nmos.activ + pmos.activ)
    row_frame.close(canvas, shape, right, pins + [("metal2", "Y", spine)])
    return canvas


class LogicCell:
    """A listed logic cell: its default sizes, its ports and its drawing."""

    def __init__(self, name, sizes, drawing, ports):
        self.name = name
        self.SIZES = sizes
        self.PORTS = ports
        self.drawing = drawing

    def draw(self, layout, sizes=None, name=None, bitcell=bitcell.SIZES):
        return self.drawing(layout, self.SIZES if sizes is None else sizes, name or self.name, bitcell)


CELLS = {cell.name: cell for cell in (
    LogicCell("inv_1", INV_1, draw_inverter, "A Y VDD VSS"),
    LogicCell("inv_2", INV_2, draw_inverter, "A Y VDD VSS"),
    LogicCell("inv_4", INV_4, draw_inverter, "A Y VDD VSS"),
    LogicCell("inv_8", INV_8, draw_inverter, "A Y VDD VSS"),
    LogicCell("inv_16", INV_16, draw_inverter, "A Y VDD VSS"),
    LogicCell("nand2", NAND2, partial(draw_gate, network=NETWORKS["nand2"]), "A B Y VDD VSS"),
    LogicCell("nor2", NOR2, partial(draw_gate, network=NETWORKS["nor2"]), "A B Y VDD VSS"),
    LogicCell("nand3", NAND3, partial(draw_gate, network=NETWORKS["nand3"]), "A B C Y VDD VSS"),
    LogicCell("delay", DELAY, draw_delay, "A Y VDD VSS"),
    LogicCell("output_driver", OUTPUT_DRIVER, draw_buffer, "A Y VDD VSS"),
)}
