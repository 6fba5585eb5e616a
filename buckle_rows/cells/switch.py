from dataclasses import dataclass

from ..primitives import rules
from ..primitives.draw import Canvas, snap
from ..primitives.mirror import BAR, BAR_GAP, VIA_PAD, VIA_REACH, gate_bar
from ..primitives.mos import column, strip
from ..primitives.ties import tie
from ..primitives.wires import cut
from .bitcell import SIZES as BITCELL
from .column import EDGE, RAIL, TIE_HEIGHT, bit_lines, close


@dataclass(frozen=True)
class SwitchSizes:
    width: float
    length: float = 0.13


TRACK = 0.24                            # Metal3 tracks across the slice
TRACK_PITCH = TRACK + rules.METAL3_SPACE
TRACK_INSET = rules.METAL3_SPACE / 2    # tracks stop short of the side edges; the slice joins its four cells
RISER = (VIA_REACH, 0.50)               # Metal2 under a Via1 and Via2 stack, wide enough for the area rule
TIE_GAP = rules.PSD_OVER_PGATE + rules.PSD_TO_NACTIV
TIE_INSET = 0.60
# The n-well of a pMOS switch ends at the side edge (NW.c, which also covers the pSD
# extension); an nMOS switch starts at the same place, so both kinds stand alike.
STRIP_START = max(rules.NWELL_OVER_PACTIV, rules.PSD_OVER_PACTIV_NWELL)


def draw_switch(layout, name, sizes, kind, gate_net, rail_net, track_nets, bitcell=BITCELL):
    """Pass devices from DL and DLB to two tracks that run across the slice, one bitcell wide.

    Each device is one finger, DL on the left and DLB on the right, with its outer diffusion
    near the bit line, which it meets through a Metal1 jog and one Via1, and its inner diffusion
    rising to its track. A poly bar under both
    gates carries the gate net, which stays inside the cell because every column has its own.
    The tie of the devices' well or substrate and its rail sit above.
    """
    canvas = Canvas(layout, name)
    width = bitcell.cell_width

    # DEVICES
    strip_bottom = snap(EDGE + BAR + BAR_GAP)
    left = strip(canvas, STRIP_START, strip_bottom, [sizes.width], kind, length=sizes.length)
    left_end = max(box.right for box in left.activ)
    right = strip(canvas, snap(width - left_end), strip_bottom, [sizes.width], kind, length=sizes.length)
    if kind == "p":
        # pSD runs out to the side edges, where it merges with the next column's (pSD.b)
        canvas.rect("psd", 0, left.psd.bottom, left.psd.left, left.psd.top)
        canvas.rect("psd", right.psd.right, right.psd.bottom, width, right.psd.top)
    top = strip_bottom + sizes.width
    gates = (left.gates[0], right.gates[0])
    gate = gate_bar(canvas, gates[0][0], gates[1][1], EDGE)
    for x0, x1 in gates:
        canvas.rect("gatpoly", x0, EDGE, x1, strip_bottom)

    # COLUMNS
    places = {"DL": left.contacts[0], "DLB": right.contacts[1],
              track_nets[0]: left.contacts[1], track_nets[1]: right.contacts[0]}
    centres = {}
    for net, (x0, _) in places.items():
        line = column(canvas, x0, strip_bottom, top, first=left.contact_y[0])
        canvas.rect("metal1", line.left, line.bottom, line.right, line.top)
        centres[net] = line.center().x

    # BIT LINES AND TRACKS
    tie_bottom = snap(top + TIE_GAP)
    rail_bottom = snap(tie_bottom + TIE_HEIGHT + rules.METAL1_SPACE)
    height = snap(rail_bottom + RAIL + EDGE)
    lines = bit_lines(canvas, height, bitcell)
    middle = strip_bottom + sizes.width / 2
    for net in ("DL", "DLB"):
        x = lines[net].center().x
        column_x = centres[net]
        canvas.rect("metal1", min(x - VIA_PAD / 2, column_x), middle - VIA_REACH / 2,
                    max(x + VIA_PAD / 2, column_x), middle + VIA_REACH / 2)
        cut(canvas, x, middle, "via1")
    if sizes.width < TRACK_PITCH + VIA_REACH + 2 * (rules.CONT_IN_ACTIV - rules.METAL1_ENDCAP) - 1e-9:
        raise ValueError(f"two track risers do not fit on a {sizes.width} um finger")
    tracks = {}
    for index, net in enumerate(track_nets):
        level = snap(middle + (index - 0.5) * TRACK_PITCH)
        x = centres[net]
        canvas.rect("metal1", x - VIA_PAD / 2, level - VIA_REACH / 2, x + VIA_PAD / 2, level + VIA_REACH / 2)
        canvas.rect("metal2", x - RISER[0] / 2, level - RISER[1] / 2, x + RISER[0] / 2, level + RISER[1] / 2)
        cut(canvas, x, level, "via1")
        cut(canvas, x, level, "via2")
        tracks[net] = canvas.hwire("metal3", TRACK_INSET, width - TRACK_INSET, level, TRACK)

    # TIE AND RAIL
    contacts = tie(canvas, TIE_INSET, tie_bottom, width - TIE_INSET, tie_bottom + TIE_HEIGHT, "n" if kind == "p" else "p")
    rail = canvas.rect("metal1", 0, rail_bottom, width, rail_bottom + RAIL)
    canvas.rect("metal1", contacts[0].left - rules.METAL1_ENDCAP, contacts[0].bottom - rules.METAL1_ENDCAP,
                contacts[-1].right + rules.METAL1_ENDCAP, rail_bottom)

    if kind == "p":
        canvas.rect("nwell", 0, 0, width, height)
    pins = [("metal2", net, box) for net, box in lines.items()] + [("metal3", net, box) for net, box in tracks.items()]
    return close(canvas, width, height, pins + [("metal1", gate_net, gate), ("metal1", rail_net, rail)])
