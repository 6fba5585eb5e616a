from dataclasses import dataclass

from ..primitives import rules
from ..primitives.draw import new_layout, snap
from ..primitives.mos import poly_contact
from ..primitives.ties import tie
from . import bitcell

# VERTICAL FRAME (um). Rows of logic cells alternate in mirror image, as the array's rows do,
# so neighbours share a rail; the rails are drawn whole inside each cell.
RAIL = 0.26
INSET = rules.CONT_IN_ACTIV - rules.METAL1_ENDCAP      # Metal1 of a contact column inside its diffusion
N_BOTTOM = snap(RAIL + rules.METAL1_SPACE - INSET)     # nMOS strips sit here, pMOS strips hang as far below the top
GAP = 0.62                  # nMOS to pMOS diffusion: the n-well edge (NW.c, NW.d) and one row of gate contacts
PAD = 0.30                  # Metal1 pad of a gate contact, square for the area rule (M1.d)

# TIES at the left end of every cell
TIE_LEFT = 0.30
TIE_WIDTH = 0.48            # wide enough for the pSD area rule (pSD.k) without growing towards the edges
TIE_HEIGHT = 0.41           # Activ area (Act.d)
P_TIE_BOTTOM = 0.185        # its pSD stays 0.155 inside the edge, half of pSD.b to a mirrored neighbour's
N_TIE_HEIGHT = rules.CONT + 2 * rules.CONT_IN_ACTIV
TOP_BAND = rules.PSD_WIDTH  # pMOS implant over the whole width at the top edge
N_TIE_TOP = snap(TOP_BAND + rules.PSD_TO_NACTIV)     # from the top edge
BAND_LEFT = snap(TIE_LEFT + TIE_WIDTH + rules.PSD_TO_NACTIV)
DEVICE_START = snap(BAND_LEFT + rules.PSD_OVER_PACTIV_NWELL)
RIGHT_MARGIN = rules.NWELL_OVER_PACTIV


@dataclass(frozen=True)
class Frame:
    height: float
    n_top: float
    p_bottom: float
    p_top: float

    @property
    def n_bottom(self):
        return N_BOTTOM

    @property
    def gate_row(self):
        """Centre of the gate contacts between the strips."""
        return snap((self.n_top + self.p_bottom) / 2)


def row_height(sizes=bitcell.SIZES):
    """Height of one row of the array: that of the bitcell drawn at these sizes."""
    layout = new_layout()
    return snap(bitcell.draw(layout, sizes).cell.dbbox().height())


def frame(nmos_width, pmos_width, sizes=bitcell.SIZES):
    """Strip places for a cell whose widest nMOS and pMOS fingers have these widths."""
    height = row_height(sizes)
    n_top = snap(N_BOTTOM + nmos_width)
    p_top = snap(height - N_BOTTOM)
    p_bottom = snap(p_top - pmos_width)
    if p_bottom - n_top < GAP - 1e-9:
        room = p_top - N_BOTTOM - GAP
        raise ValueError(f"nMOS {nmos_width} and pMOS {pmos_width} um fingers exceed the {room:.2f} um that a "
                         f"{height} um row holds")
    return Frame(height, n_top, p_bottom, p_top)


def cell_width(right, margin=RIGHT_MARGIN):
    """Width of a cell whose rightmost diffusion ends at `right`."""
    return snap(right + margin + rules.GRID / 2)


def gate_pad(canvas, x, y):
    """A gate contact with its poly pad and a square Metal1 pad; returns the Metal1 pad."""
    poly_contact(canvas, x, y)
    return canvas.rect("metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def close(canvas, shape, right, pins, vss_end=None, margin=RIGHT_MARGIN, p_bottom=None):
    """Rails, ties, n-well, the pMOS implant band and the boundary of a cell whose rightmost
    diffusion ends at `right`; adds the (metal, net, box) pins and returns the cell's width.
    The VSS rail stops at vss_end where a pin must leave the cell beside it. The implant covers
    pMOS strips from p_bottom, where some reach below shape.p_bottom."""
    width = cell_width(right, margin)
    height = shape.height
    vss = canvas.rect("metal1", 0, 0, width if vss_end is None else vss_end, RAIL)
    vdd = canvas.rect("metal1", 0, height - RAIL, width, height)

    # TIES, each with a Metal1 strap to its rail
    x0, x1 = TIE_LEFT, TIE_LEFT + TIE_WIDTH
    contact = tie(canvas, x0, P_TIE_BOTTOM, x1, P_TIE_BOTTOM + TIE_HEIGHT, "p")[0]
    canvas.rect("metal1", contact.left, vss.top - rules.GRID, contact.right, contact.top + rules.METAL1_ENDCAP)
    contact = tie(canvas, x0, height - N_TIE_TOP - N_TIE_HEIGHT, x1, height - N_TIE_TOP, "n")[0]
    canvas.rect("metal1", contact.left, contact.bottom - rules.METAL1_ENDCAP, contact.right, vdd.bottom + rules.GRID)

    # WELL AND IMPLANT
    # The pMOS implant runs to the top edge, so that it merges with a mirrored neighbour's
    # (pSD.b). It spans the whole width there and leaves out the n-well tie below that band, so
    # mirrored rows at any x offset meet on a straight implant edge (pSD.a, pSD.b).
    canvas.rect("nwell", 0, shape.gate_row, width, height)
    p_bottom = shape.p_bottom if p_bottom is None else p_bottom
    canvas.rect("psd", BAND_LEFT, p_bottom - rules.PSD_OVER_PGATE, width, height)
    canvas.rect("psd", 0, height - TOP_BAND, width, height)
    canvas.rect("boundary", 0, 0, width, height)
    canvas.merge()
    for metal, net, box in pins + [("metal1", "VDD", vdd), ("metal1", "VSS", vss)]:
        canvas.pin(metal, net, box)
    return width
