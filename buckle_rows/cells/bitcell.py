from dataclasses import dataclass

from ..primitives import rules
from ..primitives.draw import Canvas, snap
from ..primitives.marks import pitch
from ..primitives.mos import poly_contact, strip
from ..primitives.ties import tie

PORTS = "BL BLB WL VDD VSS"


@dataclass(frozen=True)
class BitcellSizes:
    access_width: float = 0.30
    pulldown_width: float = 0.54
    pullup_width: float = 0.30
    length: float = 0.13
    cell_width: float = 3.80


SIZES = BitcellSizes()

# VERTICAL STACK (um from the bottom edge)
WL_BOTTOM, WL_TOP = 0.10, 0.38
RAIL_WIDTH = 0.26
STRIP_START = 0.17          # left end of the left diffusion strips
TIE_WIDTH = 0.30
BITLINE_WIDTH = 0.30


def bitline_x(sizes=SIZES):
    """Centres of the BL and BLB tracks, which every column cell above or below the array shares."""
    centre = STRIP_START + rules.CONT_IN_ACTIV + rules.CONT / 2
    return snap(centre), snap(sizes.cell_width - centre)


def draw(layout, sizes=SIZES, name="bitcell"):
    """6T cell: access devices on WL, bit lines on Metal2 at both edges, VSS on Metal2 in the middle.

    The left half holds BL, the access device, node Q and the inverter that drives Q;
    the right half is its mirror image with BLB and QB. The substrate and n-well ties sit
    on the vertical centre line between the halves. Rows are meant to alternate in mirror
    image so that neighbours share the VDD rail and the n-well.
    """
    canvas = Canvas(layout, name)
    width = sizes.cell_width
    middle = width / 2
    m1_half = rules.CONT / 2

    # N STRIPS: BL | access | Q | pull-down | VSS
    n_bottom = snap(WL_TOP + rules.METAL1_SPACE)
    n_top = n_bottom + max(sizes.access_width, sizes.pulldown_width)
    route_q = snap(n_top + rules.POLY_CONT_TO_ACTIV + m1_half)
    route_qb = snap(route_q + rules.CONT + rules.METAL1_SPACE)
    p_bottom = snap(route_qb + m1_half + rules.POLY_CONT_TO_ACTIV)
    p_top = p_bottom + sizes.pullup_width
    gate_top = p_top + rules.GATE_ENDCAP

    left = strip(canvas, STRIP_START, n_bottom, [sizes.access_width, sizes.pulldown_width], "n",
                 length=sizes.length)
    left_end = left.contacts[-1][1] + rules.CONT_IN_ACTIV
    right = strip(canvas, width - left_end, n_bottom, [sizes.pulldown_width, sizes.access_width], "n",
                  length=sizes.length)
    bl_contact, q_contact, vss_left = left.contacts
    vss_right, qb_contact, blb_contact = right.contacts
    access_left, pulldown_left = left.gates
    pulldown_right, access_right = right.gates

    # P STRIPS: Q | pull-up | VDD, aligned under the same gate lines
    p_left = strip(canvas, q_contact[0] - rules.CONT_IN_ACTIV, p_bottom, [sizes.pullup_width], "p",
                   length=sizes.length)
    p_right = strip(canvas, vss_right[0] - rules.CONT_IN_ACTIV, p_bottom, [sizes.pullup_width], "p",
                    length=sizes.length)
    if abs(p_left.gates[0][0] - pulldown_left[0]) > 1e-6 or abs(p_right.gates[0][0] - pulldown_right[0]) > 1e-6:
        raise AssertionError("pull-up and pull-down gates are not on one line")
    for gate in (pulldown_left, pulldown_right):
        canvas.rect("gatpoly", gate[0], n_bottom + sizes.pulldown_width, gate[1], gate_top)

    # TIES ON THE CENTRE LINE
    contact_row = left.contact_y[0] + m1_half
    tie_height = max(n_top - n_bottom, rules.ACTIV_AREA / TIE_WIDTH)
    tie_height = snap(tie_height + rules.GRID / 2)
    ptap = tie(canvas, middle - TIE_WIDTH / 2, n_bottom, middle + TIE_WIDTH / 2, n_bottom + tie_height, "p",
               grow="down", contact_y=contact_row)
    ntap_height = snap(rules.ACTIV_AREA / TIE_WIDTH + rules.GRID / 2)
    tie(canvas, middle - TIE_WIDTH / 2, p_bottom, middle + TIE_WIDTH / 2, p_bottom + ntap_height, "n")

    # WORD LINE: poly contacts under the Metal1 rail
    wl_centre = (WL_BOTTOM + WL_TOP) / 2
    for gate in (access_left, access_right):
        centre = (gate[0] + gate[1]) / 2
        poly_contact(canvas, centre, wl_centre)
        canvas.rect("gatpoly", gate[0], wl_centre, gate[1], n_bottom)
    wl = canvas.rect("metal1", 0, WL_BOTTOM, width, WL_TOP)

    # BIT LINES AND VSS ON METAL2
    via_half = rules.VIA1 / 2
    lines = {}
    for name, contact in (("BL", bl_contact), ("BLB", blb_contact)):
        centre = (contact[0] + contact[1]) / 2
        canvas.rect("metal1", centre - 0.155, n_bottom, centre + 0.155, n_bottom + 0.31)
        canvas.rect("via1", centre - via_half, contact_row - via_half, centre + via_half, contact_row + via_half)
    vss_bar = canvas.rect("metal1", vss_left[0] - rules.METAL1_ENDCAP, contact_row - 0.13,
                          vss_right[1] + rules.METAL1_ENDCAP, contact_row + 0.13)
    if not ptap[0].left >= vss_bar.left:
        raise AssertionError("substrate tie contact is off the VSS bar")
    canvas.rect("via1", middle - via_half, contact_row - via_half, middle + via_half, contact_row + via_half)

    # STORAGE NODES: straps from N to P strip, cross-coupled through poly tabs
    p_contact_top = p_left.contact_y[1]
    strap_bottom = left.contact_y[0] - rules.METAL1_ENDCAP
    strap_top = p_contact_top + rules.METAL1_ENDCAP
    q_strap = canvas.rect("metal1", q_contact[0], strap_bottom, q_contact[1], strap_top)
    qb_strap = canvas.rect("metal1", qb_contact[0], strap_bottom, qb_contact[1], strap_top)

    tab_q = qb_strap.left - rules.METAL1_SPACE - rules.METAL1_ENDCAP - m1_half
    poly_contact(canvas, tab_q, route_q)
    canvas.rect("metal1", q_strap.left, route_q - m1_half, tab_q + m1_half + rules.METAL1_ENDCAP, route_q + m1_half)
    tab_qb = q_strap.right + rules.METAL1_SPACE + rules.METAL1_ENDCAP + m1_half
    poly_contact(canvas, tab_qb, route_qb)
    canvas.rect("metal1", tab_qb - m1_half - rules.METAL1_ENDCAP, route_qb - m1_half, qb_strap.right,
                route_qb + m1_half)

    # VDD: bar over the pull-up sources and the n-well tie, up to the rail
    rail_bottom = snap(strap_top + rules.METAL1_SPACE)
    height = snap(rail_bottom + RAIL_WIDTH)
    vdd_left, vdd_right = p_left.contacts[1], p_right.contacts[0]
    canvas.rect("metal1", vdd_left[0] - rules.METAL1_ENDCAP, p_left.contact_y[0], vdd_right[1] + rules.METAL1_ENDCAP,
                p_contact_top)
    canvas.rect("metal1", middle - TIE_WIDTH / 2, p_left.contact_y[0], middle + TIE_WIDTH / 2, rail_bottom)
    vdd = canvas.rect("metal1", 0, rail_bottom, width, height)

    # WELL AND OUTLINE
    nwell_low = n_top + rules.NWELL_TO_NACTIV
    nwell_high = p_bottom - rules.NWELL_OVER_PACTIV
    if nwell_low > nwell_high + 1e-9:
        raise AssertionError("no room for the n-well edge between the strips")
    nwell_bottom = snap((nwell_low + nwell_high) / 2)
    if height < max(p_top + rules.NWELL_OVER_PACTIV, p_bottom + ntap_height + rules.NWELL_OVER_NTIE) - 1e-9:
        raise AssertionError("n-well does not enclose the pull-ups and the n-well tie")
    canvas.rect("nwell", 0, nwell_bottom, width, height)
    # The pull-ups' pSD runs to the top edge, so that it merges with the mirrored row's (pSD.b)
    for pullup in (p_left, p_right):
        canvas.rect("psd", pullup.psd.left, pullup.psd.bottom, pullup.psd.right, height)
    canvas.rect("boundary", 0, 0, width, height)

    for (name, contact), track in zip((("BL", bl_contact), ("BLB", blb_contact)), bitline_x(sizes)):
        centre = (contact[0] + contact[1]) / 2
        if abs(centre - track) > 1e-6:
            raise RuntimeError(f"{name} contact is off its track")
        lines[name] = canvas.rect("metal2", centre - BITLINE_WIDTH / 2, 0, centre + BITLINE_WIDTH / 2, height)
    lines["VSS"] = canvas.rect("metal2", middle - TIE_WIDTH / 2, 0, middle + TIE_WIDTH / 2, height)

    canvas.merge()
    pitch(canvas, "bitcell")
    for name, box in lines.items():
        canvas.pin("metal2", name, box)
    canvas.pin("metal1", "WL", wl)
    canvas.pin("metal1", "VDD", vdd)
    canvas.label("metal1", "Q", q_strap.center().x, (route_q + route_qb) / 2)
    canvas.label("metal1", "QB", qb_strap.center().x, (route_q + route_qb) / 2)
    return canvas
