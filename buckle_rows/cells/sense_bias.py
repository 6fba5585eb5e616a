from dataclasses import dataclass

from ..primitives import rules
from ..primitives.draw import Canvas, snap
from ..primitives.mirror import BAR, BAR_GAP, gate_bar, mirror, via
from ..primitives.mos import column, poly_contact, strip
from ..primitives.rppd import extent as rppd_extent
from ..primitives.rppd import rppd
from ..primitives.ties import tie
from ..primitives.wires import cut_row

PORTS = "PD NBIAS VSSA VDD VSS"


@dataclass(frozen=True)
class BiasSizes:
    switch_width: float = 8.0       # XMPS, per finger
    switch_fingers: int = 4
    switch_length: float = 0.13
    resistor_width: float = 1.0     # XRREF
    resistor_length: float = 12.5
    reference_width: float = 5.0    # XMREF1 and XMREF2
    reference_length: float = 0.5
    pulldown_width: float = 0.5     # XMPDN
    pulldown_length: float = 0.13


SIZES = BiasSizes()

# OUTLINE (um)
HEIGHT = 15.60              # six bitcell rows
WIDTH = 7.60                # two bitcell columns
RAIL = 0.40
EDGE = 0.40                 # resistor body from the left edge
RESISTOR_BOTTOM = 1.40      # clears the tie implant (EXTB.c) and sets the far head level with the switch drains
RESISTOR_CLEARANCE = 0.40   # resistor extent to the devices beside it
PULLDOWN_GAP = 0.30         # Activ of the mirror to the pull-down
BAR_SPACE = 0.22            # NBIAS bar to PD bar, at M1.e in case either grows past 0.3 um
QUIET_BOTTOM, QUIET_TOP = 0.20, 2.20        # VSSA on Metal2, as in hbt_sense


def draw(layout, sizes=SIZES, name="sense_bias"):
    """Bias reference: XMPS switches VDD onto RT, XRREF feeds the diode pair XMREF1 and XMREF2
    that sets NBIAS, and XMPDN holds NBIAS low while PD is high.

    The resistor runs up the left edge. The NMOS pair stands just above the VSS rail with its
    sources on the VSSA line and its gate bar (NBIAS) over it, and the PMOS switch hangs from
    the VDD rail in its own n-well with its gate bar (PD) under it. Both bars run right to the
    pull-down, which sits beside the pair.
    """
    canvas = Canvas(layout, name)

    # RESISTOR
    resistor_x = EDGE
    resistor_y = RESISTOR_BOTTOM
    bottom_terminal, top_terminal = rppd(canvas, resistor_x, resistor_y, sizes.resistor_width,
                                         sizes.resistor_length)
    resistor_box = rppd_extent(resistor_x, resistor_y, sizes.resistor_width, sizes.resistor_length)

    # DIODE PAIR ON THE QUIET RETURN
    # The reference returns on VSSA like the tails, so the mirror compares source with source
    # whatever the VSS drop. Its source bar keeps clear of the VSS rail, and the bulk stays on VSS.
    pair_x = snap(resistor_box.right + RESISTOR_CLEARANCE)
    pair_y = snap(RAIL + rules.METAL1_WIDE_SPACE + BAR + BAR_GAP)
    pair = mirror(canvas, pair_x, pair_y, ["NBIAS", "NBIAS"], sizes.reference_width, sizes.reference_length,
                  source="VSSA", diode=("NBIAS",))
    quiet_line = canvas.rect("metal2", 0, QUIET_BOTTOM, WIDTH, QUIET_TOP)
    cut_row(canvas, pair.source[1])
    pair_right = max(box.right for box in pair.strip.activ)
    nbias_bar = pair.gate[1]

    # SWITCH UNDER THE VDD RAIL
    switch_y = snap(nbias_bar.top + BAR_SPACE + BAR + BAR_GAP)
    switch_x = snap(resistor_box.right + RESISTOR_CLEARANCE + rules.PSD_OVER_PACTIV_NWELL)
    switch = strip(canvas, switch_x, switch_y, [sizes.switch_width] * sizes.switch_fingers, "p",
                   length=sizes.switch_length)
    rail_bottom = HEIGHT - RAIL
    switch_nets = ["VDD" if index % 2 == 0 else "RT" for index in range(len(switch.contacts))]
    switch_lines = []
    for (x0, _), net in zip(switch.contacts, switch_nets):
        line = column(canvas, x0, switch_y, switch.top, first=switch.contact_y[0])
        top = rail_bottom if net == "VDD" else line.top
        switch_lines.append(canvas.rect("metal1", line.left, line.bottom, line.right, top))
    pd_bar = gate_bar(canvas, switch.gates[0][0], switch.gates[-1][1], snap(switch_y - BAR_GAP - BAR))

    # N-WELL TIE BESIDE THE SWITCH
    switch_right = max(box.right for box in switch.activ)
    ntap_left = snap(switch_right + rules.PSD_OVER_PACTIV_NWELL + rules.PSD_TO_NACTIV)
    ntap_right = ntap_left + rules.CONT + 2 * rules.CONT_IN_ACTIV
    canvas.rect("activ", ntap_left, switch_y, ntap_right, switch.top)
    ntap = column(canvas, ntap_left + rules.CONT_IN_ACTIV, switch_y, switch.top)
    canvas.rect("metal1", ntap.left, ntap.bottom, ntap.right, rail_bottom)

    nwell_bottom = snap((pair.strip.top + rules.NWELL_TO_NACTIV + switch_y - rules.NWELL_OVER_PACTIV) / 2)
    if pair.strip.top + rules.NWELL_TO_NACTIV > nwell_bottom or nwell_bottom > switch_y - rules.NWELL_OVER_PACTIV:
        raise AssertionError("no room for the n-well edge between the pair and the switch")
    canvas.rect("nwell", switch_x - rules.NWELL_OVER_PACTIV, nwell_bottom, ntap_right + rules.NWELL_OVER_NTIE, HEIGHT)

    # PULL-DOWN BESIDE THE PAIR
    pulldown_x = snap(pair_right + PULLDOWN_GAP)
    pulldown_y = pair.strip.top - sizes.pulldown_width
    pulldown = strip(canvas, pulldown_x, pulldown_y, [sizes.pulldown_width], "n", length=sizes.pulldown_length)
    (source_x, _), (drain_x, _) = pulldown.contacts
    source_line = column(canvas, source_x, pulldown_y, pulldown.top, first=pulldown.contact_y[0])
    drain_line = column(canvas, drain_x, pulldown_y, pulldown.top, first=pulldown.contact_y[0])
    canvas.rect("metal1", source_line.left, RAIL, source_line.right, source_line.top)
    canvas.rect("metal1", drain_line.left, drain_line.bottom, drain_line.right, nbias_bar.bottom)
    gate = pulldown.gates[0]
    gate_x = (gate[0] + gate[1]) / 2
    canvas.rect("gatpoly", gate[0], pulldown.top, gate[1], pd_bar.top)
    contact = poly_contact(canvas, gate_x, (pd_bar.bottom + pd_bar.top) / 2)

    # NBIAS AND PD BARS
    nbias = canvas.rect("metal1", bottom_terminal.center().x - BAR / 2, nbias_bar.bottom, drain_line.right,
                        nbias_bar.top)
    canvas.rect("metal1", nbias.left, bottom_terminal.bottom, nbias.left + BAR, nbias.top)
    pd = canvas.rect("metal1", pd_bar.left, pd_bar.bottom, contact.right + rules.CONT_IN_POLY, pd_bar.top)

    # RT ON METAL2
    row = top_terminal.center().y
    pads = [via(canvas, top_terminal.center().x, row)]
    for line, net in zip(switch_lines, switch_nets):
        if net == "RT":
            if not line.bottom + rules.VIA1 / 2 + rules.METAL1_ENDCAP <= row <= line.top - rules.VIA1 / 2 - rules.METAL1_ENDCAP:
                raise AssertionError("resistor head is not level with the switch drains")
            pads.append(via(canvas, (line.left + line.right) / 2, row))
    rt = canvas.rect("metal2", pads[0].left, pads[0].bottom, pads[-1].right, pads[-1].top)

    # SUBSTRATE TIES IN THE VSS RAIL
    tie_bottom, tie_top = (RAIL - rules.CONT - 2 * rules.CONT_IN_ACTIV) / 2, (RAIL + rules.CONT + 2 * rules.CONT_IN_ACTIV) / 2
    tie(canvas, resistor_box.left, tie_bottom, resistor_box.right, tie_top, "p")
    tie(canvas, pulldown_x, tie_bottom, max(box.right for box in pulldown.activ), tie_top, "p")

    # RAILS AND OUTLINE
    vss = canvas.rect("metal1", 0, 0, WIDTH, RAIL)
    vdd = canvas.rect("metal1", 0, rail_bottom, WIDTH, HEIGHT)
    canvas.rect("boundary", 0, 0, WIDTH, HEIGHT)

    canvas.merge()
    canvas.pin("metal1", "VSS", vss)
    canvas.pin("metal1", "VDD", vdd)
    canvas.pin("metal1", "NBIAS", nbias)
    canvas.pin("metal2", "VSSA", quiet_line)
    canvas.pin("metal1", "PD", pd)
    canvas.label("metal2", "RT", (rt.left + rt.right) / 2, row)
    return canvas
