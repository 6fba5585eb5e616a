from dataclasses import dataclass

import klayout.db as db

from ..checks.geometry import mark
from ..primitives import rules
from ..primitives.draw import Canvas, snap
from ..primitives.guard_ring import guard_ring
from ..primitives.mos import poly_contact, strip
from ..primitives.npn import extent, npn13g2
from ..primitives.rppd import rppd
from ..primitives.wires import cut, stack
from .bitcell import SIZES as BITCELL

PORTS = "CD CDB SO SOB RE NBIAS VDD VSS"


@dataclass(frozen=True)
class SenseSizes:
    rows: int = 4                   # npn13G2 units per side, two abreast
    load_width: float = 1.0
    load_length: float = 7.3
    switch_width: float = 5.0       # per finger, two fingers
    switch_length: float = 0.13
    tail_width: float = 5.0         # per finger, two fingers and two dummies
    tail_length: float = 0.5


SIZES = SenseSizes()
WIDTH = 4 * BITCELL.cell_width

# BUSES: Metal3 lines over each column of units, at these offsets from the emitter
BUS = {"SOB": -2.6, "CD": -1.9, "E": 0.0, "CDB": 1.9, "SO": 2.6}
SIDES = {"A": ("SOB", "CD"), "B": ("SO", "CDB")}      # collector and base of each side
LINE = 0.24                     # width of Metal2 tracks and Metal3 buses
STUB = 0.20                     # Metal2 from a pin to its bus, 0.24 clear of the emitter's Metal2 (M2.e)
VIA_REACH = rules.VIA1 / 2 + rules.VIA_ENDCAP
RING_WIDTH = 0.30
RING_CLEARANCE = 0.40
RAIL = 0.40
COLLECTOR_PIN_Y, BASE_PIN_Y = 1.14, -1.15      # vias on the npn13G2 pins, from the emitter centre

# VERTICAL STACK OF THE TAIL (um from the bottom edge)
STRIP_BOTTOM = 1.0
T_TRACK, E_TRACK = 2.5, 4.5
GATE_ROW_ABOVE = 0.35           # poly contacts above the tail strips
NBIAS_ABOVE_RE = 0.60
DUMMY_CONTACT = 0.65
STRAP = 0.22                    # Metal1 over a contact column
SWITCH_X, TAIL_X = 1.2, 10.0


def hline(canvas, metal, x0, x1, y, width=LINE):
    return canvas.rect(metal, min(x0, x1) - VIA_REACH, y - width / 2, max(x0, x1) + VIA_REACH, y + width / 2)


def vline(canvas, metal, x, y0, y1):
    return canvas.rect(metal, x - LINE / 2, min(y0, y1) - VIA_REACH, x + LINE / 2, max(y0, y1) + VIA_REACH)


def straps(canvas, result, columns, bottom=None):
    """Metal1 over the given contact columns of a strip, down to bottom where given."""
    low, high = result.contact_rows[0][0], result.contact_rows[-1][1]
    for index in columns:
        middle = centre(result.contacts[index])
        y0 = low - rules.METAL1_ENDCAP if bottom is None else bottom
        canvas.rect("metal1", middle - STRAP / 2, y0, middle + STRAP / 2, high + rules.METAL1_ENDCAP)


def centre(span):
    return (span[0] + span[1]) / 2


def draw(layout, sizes=SIZES, name="hbt_sense"):
    """npn13G2 pair with rppd loads and a switched mirror tail, four bitcells wide.

    The units sit two abreast in a common-centroid pattern, A B over B A, inside one
    substrate ring. Each column of units carries its own five Metal3 buses, joined
    between the columns by Metal2 tracks above the ring (collectors and bases) and in the
    tail (emitters).
    """
    canvas = Canvas(layout, name)
    cell_width = snap(WIDTH)

    # TAIL: switch E-T with gate RE, mirror T-VSS with gate NBIAS and a dummy at each end
    top = STRIP_BOTTOM + max(sizes.switch_width, sizes.tail_width)
    gate_row = snap(top + GATE_ROW_ABOVE)
    pad_reach = rules.CONT / 2 + rules.CONT_IN_POLY
    switch = strip(canvas, SWITCH_X, STRIP_BOTTOM, [sizes.switch_width] * 2, "n", length=sizes.switch_length,
                   poly_above=gate_row + pad_reach, fill=True)
    tail = strip(canvas, TAIL_X, STRIP_BOTTOM, [sizes.tail_width] * 4, "n", length=sizes.tail_length,
                 poly_above=gate_row + pad_reach, fill=True)
    if tail.contacts[-1][1] + rules.CONT_IN_ACTIV > cell_width - 1.0:
        raise ValueError("the tail strip runs into the ring's VSS strap")

    straps(canvas, switch, range(3))
    straps(canvas, tail, (0, 1, 3, 4), bottom=0)
    straps(canvas, tail, (2,))

    re_y, nbias_y = gate_row, snap(gate_row + NBIAS_ABOVE_RE)
    for result, gates in ((switch, switch.gates), (tail, tail.gates[1:3])):
        for gate in gates:
            poly_contact(canvas, centre(gate), gate_row)
        canvas.rect("metal1", centre(gates[0]) - pad_reach, gate_row - 0.13, centre(gates[-1]) + pad_reach,
                    gate_row + 0.13)
    switch_gate = (centre(switch.gates[0]) + centre(switch.gates[1])) / 2
    cut(canvas, switch_gate, re_y, "via1")
    tail_gate = (centre(tail.gates[1]) + centre(tail.gates[2])) / 2
    canvas.rect("metal1", tail_gate - 0.13, gate_row, tail_gate + 0.13, nbias_y + 0.145)
    cut(canvas, tail_gate, nbias_y, "via1")
    re_line = canvas.rect("metal2", 0, re_y - LINE / 2, cell_width, re_y + LINE / 2)
    nbias_line = canvas.rect("metal2", 0, nbias_y - LINE / 2, cell_width, nbias_y + LINE / 2)

    for gate in (tail.gates[0], tail.gates[3]):
        canvas.rect("gatpoly", gate[0], DUMMY_CONTACT - pad_reach, gate[1], STRIP_BOTTOM)
        poly_contact(canvas, centre(gate), DUMMY_CONTACT)
    for first, last in ((0, 1), (3, 4)):
        canvas.rect("metal1", tail.contacts[first][0] - 0.03, 0, tail.contacts[last][1] + 0.03,
                    DUMMY_CONTACT + pad_reach)

    t_line = hline(canvas, "metal2", centre(switch.contacts[1]), centre(tail.contacts[2]), T_TRACK)
    for x in (centre(switch.contacts[1]), centre(tail.contacts[2])):
        cut(canvas, x, T_TRACK, "via1")
    for x in (centre(switch.contacts[0]), centre(switch.contacts[2])):
        cut(canvas, x, E_TRACK, "via1")

    # GROUP OF UNITS
    frame = extent(layout)
    unit_width, unit_height = frame.width(), frame.height()
    group_left = snap((cell_width - 2 * unit_width) / 2)
    group_bottom = snap(nbias_y + 0.3 + RING_CLEARANCE + RING_WIDTH + 0.45)
    columns = [snap(group_left - frame.left + column * unit_width) for column in range(2)]
    rows = [snap(group_bottom - frame.bottom + row * unit_height) for row in range(sizes.rows)]
    group = db.DBox(group_left, group_bottom, group_left + 2 * unit_width, group_bottom + sizes.rows * unit_height)

    lowest, highest = {}, {}
    for row, y in enumerate(rows):
        for column, x in enumerate(columns):
            side = "A" if (row + column) % 2 == 0 else "B"
            instance, _ = npn13g2(canvas, x, y)
            mark(instance, "pair", side)
            collector, base = SIDES[side]
            for net, pin_y in ((collector, COLLECTOR_PIN_Y), (base, BASE_PIN_Y)):
                bus_x = x + BUS[net]
                hline(canvas, "metal2", x, bus_x, y + pin_y, STUB)
                cut(canvas, x, y + pin_y, "via1")
                cut(canvas, bus_x, y + pin_y, "via2")
                lowest[(column, net)] = min(lowest.get((column, net), y + pin_y), y + pin_y)
            for offset in (-0.25, 0.25):
                cut(canvas, x, y + offset, "via2")
    outer, _ = guard_ring(canvas, group, width=RING_WIDTH, clearance=RING_CLEARANCE)
    for x0, x1 in ((outer.left, outer.left + RING_WIDTH), (outer.right - RING_WIDTH, outer.right)):
        canvas.rect("metal1", x0, 0, x1, outer.bottom + RING_WIDTH)

    # EMITTERS: the buses come down to the tail's E track
    e_line = hline(canvas, "metal2", centre(switch.contacts[0]), columns[1], E_TRACK)
    for x in columns:
        vline(canvas, "metal3", x, E_TRACK, rows[-1] + 0.25)
        cut(canvas, x, E_TRACK, "via2")

    # JOIN TRACKS above the ring, one per net
    track_y = {}
    y = outer.top + 0.45
    for net in ("CD", "CDB", "SOB", "SO"):
        track_y[net] = snap(y)
        hline(canvas, "metal2", columns[0] + BUS[net], columns[1] + BUS[net], y)
        for x in columns:
            cut(canvas, x + BUS[net], y, "via2")
        y += 0.55

    # LOADS: each over its own output bus, with the lower terminal stacked onto the bus
    load_bottom = snap(track_y["SO"] + 0.6 + 0.45)
    tops = []
    for net in ("SOB", "SO"):
        x = columns[0] + BUS[net]
        lower, upper = rppd(canvas, x - sizes.load_width / 2, load_bottom, sizes.load_width, sizes.load_length)
        stack(canvas, x, lower.center().y, "metal1", "metal3")
        tops.append(upper)
    rail_bottom = snap(max(box.top for box in tops) + 0.3)
    for box in tops:
        canvas.rect("metal1", box.left, box.bottom, box.right, rail_bottom)
    height = snap(rail_bottom + RAIL)
    vdd = canvas.rect("metal1", 0, rail_bottom, cell_width, height)
    vss = canvas.rect("metal1", 0, 0, cell_width, RAIL)

    # PORT BUSES of the first column run to the top edge; the second column's stop at the tracks
    ports = {}
    for net in ("SOB", "CD", "CDB", "SO"):
        for column, x in enumerate(columns):
            reach = height if column == 0 else track_y[net] + VIA_REACH
            bus = canvas.rect("metal3", x + BUS[net] - LINE / 2, lowest[(column, net)] - VIA_REACH,
                              x + BUS[net] + LINE / 2, reach)
            if column == 0:
                ports[net] = db.DBox(bus.left, height - 1.0, bus.right, height)

    canvas.rect("boundary", 0, 0, cell_width, height)
    canvas.merge()
    for net, box in ports.items():
        canvas.pin("metal3", net, box)
    canvas.pin("metal2", "RE", re_line)
    canvas.pin("metal2", "NBIAS", nbias_line)
    canvas.pin("metal1", "VDD", vdd)
    canvas.pin("metal1", "VSS", vss)
    canvas.label("metal2", "E", e_line.center().x, E_TRACK)
    canvas.label("metal2", "T", t_line.center().x, T_TRACK)
    return canvas
