from dataclasses import dataclass

from ..primitives import rules
from ..primitives.draw import Canvas, snap
from ..primitives.mirror import VIA_PAD, pair
from ..primitives.ties import tie
from .bitcell import SIZES as BITCELL
from .column import EDGE, RAIL, TIE_HEIGHT, bit_lines, close

PORTS = "DL DLB LOAD_B VDD"


@dataclass(frozen=True)
class LoadSizes:
    width: float = 1.0          # per finger
    length: float = 0.30
    fingers: int = 2            # per side, A B B A


SIZES = LoadSizes()

STRIP_BOTTOM = 0.60         # clears LOAD_B and keeps the pMOS 0.31 inside the n-well edge


def draw(layout, sizes=SIZES, name="dl_load", bitcell=BITCELL):
    """Static pMOS loads of DL and DLB, one bitcell wide, off while LOAD_B is high.

    The pair A B B A is drawn lying down in its own cell and stood upright, so that its gate
    length runs up the column; its source bar lies on the left and its gate bar on the right.
    The drain tracks of the pair come out on Metal2 near the middle and turn out to DL and DLB.
    """
    canvas = Canvas(layout, name)
    width = bitcell.cell_width

    # PAIR
    core = Canvas(layout, f"{name}_pair")
    loads = pair(core, 0, 0, ("DL", "DLB"), sizes.width, sizes.length, "VDD", name, kind="p",
                 fingers=sizes.fingers)
    instance = canvas.place(core, snap((width - sizes.width) / 2), STRIP_BOTTOM, transpose=True)
    trans = instance.dcplx_trans
    source = trans * loads.source[1]
    gate = trans * loads.gate[1]
    strip_top = max((trans * box).top for box in loads.strip.activ)
    if gate.right > width - EDGE or source.left < EDGE:
        raise ValueError(f"fingers of {sizes.width} um leave no room for the bars in one bitcell width")

    # LOAD_B, TIE AND RAIL
    load_b = canvas.rect("metal1", 0, EDGE, width, EDGE + RAIL)
    canvas.rect("metal1", gate.left, load_b.bottom, gate.right, gate.top)
    tie_bottom = snap(strip_top + rules.PSD_OVER_PACTIV_NWELL + rules.PSD_TO_NACTIV)
    contacts = tie(canvas, source.left, tie_bottom, gate.right, tie_bottom + TIE_HEIGHT, "n")
    rail_bottom = snap(tie_bottom + TIE_HEIGHT + rules.METAL1_SPACE)
    height = snap(rail_bottom + RAIL + EDGE)
    vdd = canvas.rect("metal1", 0, rail_bottom, width, rail_bottom + RAIL)
    canvas.rect("metal1", source.left, source.bottom, source.right, rail_bottom)
    canvas.rect("metal1", contacts[0].left - rules.METAL1_ENDCAP, contacts[0].bottom - rules.METAL1_ENDCAP,
                contacts[-1].right + rules.METAL1_ENDCAP, rail_bottom)

    # DRAIN TRACKS TURN OUT TO THE BIT LINES
    lines = bit_lines(canvas, height, bitcell)
    for net in ("DL", "DLB"):
        track = trans * loads.drains[net][1]
        first = min((trans * box).center().y for box, node in zip(loads.columns, loads.nets) if node == net)
        line = lines[net]
        canvas.hwire("metal2", min(line.center().x, track.left), max(line.center().x, track.right), first, VIA_PAD)

    canvas.rect("nwell", 0, 0, width, height)
    pins = [("metal2", net, box) for net, box in lines.items()]
    return close(canvas, width, height, pins + [("metal1", "LOAD_B", load_b), ("metal1", "VDD", vdd)])
