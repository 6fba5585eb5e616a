from dataclasses import dataclass

import klayout.db as db

from ..primitives import rules
from ..primitives.draw import Canvas, new_layout, snap
from ..primitives.guard_ring import guard_ring
from ..primitives.marks import mark, pitch
from ..primitives.mirror import BAR, BAR_GAP, mirror
from ..primitives.mos import column, poly_contact, strip
from ..primitives.npn import extent, npn13g2
from ..primitives.rppd import rppd
from ..primitives.wires import cut, cut_row, stack
from .bitcell import SIZES as BITCELL

PORTS = "CD CDB SO SOB RE NBIAS VSSA VDD VSS"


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

# BUSES: Metal3 lines over each column of units, at these offsets from the emitter. A VSS
# shield runs between each base bus and its own collector bus, which swings against it at the
# pair's gain (design review C7).
BUS = {"SOB": -2.6, "CD": -1.2, "E": 0.0, "CDB": 1.2, "SO": 2.6}
SHIELDS = (-1.9, 1.9)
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
TAIL_BOTTOM = snap(RAIL + rules.METAL1_WIDE_SPACE + BAR + BAR_GAP)     # source bar clear of the VSS rail
QUIET_BOTTOM, QUIET_TOP = 0.20, 2.20        # VSSA on Metal2 under the strips
E_TRACK = 4.5
GATE_ROW_ABOVE = 0.35           # poly contacts above the tail strips
NBIAS_ABOVE_RE = 0.60
STRAP = 0.22                    # Metal1 over a contact column of the switch
SWITCH_X, TAIL_X = 1.2, 10.0


def hline(canvas, metal, x0, x1, y, width=LINE):
    """A wire between two via centres, reaching past each by a via endcap."""
    return canvas.hwire(metal, min(x0, x1) - VIA_REACH, max(x0, x1) + VIA_REACH, y, width)


def vline(canvas, metal, x, y0, y1):
    return canvas.vwire(metal, min(y0, y1) - VIA_REACH, max(y0, y1) + VIA_REACH, x, LINE)


def centre(span):
    return (span[0] + span[1]) / 2


def slice_width(bitcell=BITCELL):
    return snap(4 * bitcell.cell_width)


def unit_columns(bitcell=BITCELL):
    """Emitter x of the two columns of units; the buses of the first column run to the top edge."""
    frame = extent(new_layout())
    group_left = snap((slice_width(bitcell) - 2 * frame.width()) / 2)
    return [snap(group_left - frame.left + place * frame.width()) for place in range(2)]


def draw(layout, sizes=SIZES, name="hbt_sense", bitcell=BITCELL):
    """npn13G2 pair with rppd loads and a switched mirror tail, four bitcells wide.

    The units sit two abreast in a common-centroid pattern, A B over B A, inside one
    substrate ring. Each column of units carries its own five Metal3 buses, joined
    between the columns by Metal2 tracks above the ring (collectors and bases) and in the
    tail (emitters).
    """
    canvas = Canvas(layout, name)
    cell_width = slice_width(bitcell)

    # TAIL: switch E-T with gate RE, mirror T-VSSA with gate NBIAS and a dummy at each end
    top = STRIP_BOTTOM + max(sizes.switch_width, sizes.tail_width)
    gate_row = snap(top + GATE_ROW_ABOVE)
    pad_reach = rules.CONT / 2 + rules.CONT_IN_POLY
    switch = strip(canvas, SWITCH_X, STRIP_BOTTOM, [sizes.switch_width] * 2, "n", length=sizes.switch_length,
                   poly_above=gate_row + pad_reach)
    switch_lines = []
    for x0, _ in switch.contacts:
        line = column(canvas, x0, STRIP_BOTTOM, switch.top, first=switch.contact_y[0])
        middle = line.center().x
        switch_lines.append(canvas.rect("metal1", middle - STRAP / 2, line.bottom, middle + STRAP / 2, line.top))
    tail = mirror(canvas, TAIL_X, TAIL_BOTTOM, ["T", "T"], sizes.tail_width, sizes.tail_length, source="VSSA")
    if max(box.right for box in tail.strip.activ) > cell_width - 1.0:
        raise ValueError("the tail strip runs into the ring's VSS strap")

    # QUIET RETURN
    # The tail returns on VSSA, which carries no array current, so that it does not follow
    # the VSS drop between this slice and sense_bias. The bulk stays on VSS.
    quiet_line = canvas.rect("metal2", 0, QUIET_BOTTOM, cell_width, QUIET_TOP)
    cut_row(canvas, tail.source[1])

    re_y, nbias_y = gate_row, snap(gate_row + NBIAS_ABOVE_RE)
    for gate in switch.gates:
        poly_contact(canvas, centre(gate), gate_row)
    switch_gate = (centre(switch.gates[0]) + centre(switch.gates[1])) / 2
    canvas.rect("metal1", centre(switch.gates[0]) - pad_reach, gate_row - 0.13, centre(switch.gates[1]) + pad_reach,
                gate_row + 0.13)
    cut(canvas, switch_gate, re_y, "via1")
    tail_gate = tail.gate[1]
    canvas.rect("metal1", tail_gate.center().x - 0.13, tail_gate.bottom, tail_gate.center().x + 0.13,
                nbias_y + VIA_REACH)
    cut(canvas, tail_gate.center().x, nbias_y, "via1")
    re_line = canvas.hwire("metal2", 0, cell_width, re_y, LINE)
    nbias_line = canvas.hwire("metal2", 0, cell_width, nbias_y, LINE)

    t_track = tail.drains["T"][1]
    t_y = t_track.center().y
    t_line = hline(canvas, "metal2", switch_lines[1].center().x, t_track.left, t_y)
    cut(canvas, switch_lines[1].center().x, t_y, "via1")
    for line in (switch_lines[0], switch_lines[2]):
        cut(canvas, line.center().x, E_TRACK, "via1")

    # GROUP OF UNITS
    frame = extent(layout)
    unit_width, unit_height = frame.width(), frame.height()
    group_left = snap((cell_width - 2 * unit_width) / 2)
    group_bottom = snap(nbias_y + 0.3 + RING_CLEARANCE + RING_WIDTH + 0.45)
    columns = unit_columns(bitcell)
    rows = [snap(group_bottom - frame.bottom + row * unit_height) for row in range(sizes.rows)]
    group = db.DBox(group_left, group_bottom, group_left + 2 * unit_width, group_bottom + sizes.rows * unit_height)

    lowest = {}
    for row, y in enumerate(rows):
        for place, x in enumerate(columns):
            side = "A" if (row + place) % 2 == 0 else "B"
            instance, _ = npn13g2(canvas, x, y)
            mark(instance, "pair", side)
            collector, base = SIDES[side]
            for net, pin_y in ((collector, COLLECTOR_PIN_Y), (base, BASE_PIN_Y)):
                bus_x = x + BUS[net]
                hline(canvas, "metal2", x, bus_x, y + pin_y, STUB)
                cut(canvas, x, y + pin_y, "via1")
                cut(canvas, bus_x, y + pin_y, "via2")
                lowest[(place, net)] = min(lowest.get((place, net), y + pin_y), y + pin_y)
            for offset in (-0.25, 0.25):
                cut(canvas, x, y + offset, "via2")
    outer, _ = guard_ring(canvas, group, width=RING_WIDTH, clearance=RING_CLEARANCE)
    for x0, x1 in ((outer.left, outer.left + RING_WIDTH), (outer.right - RING_WIDTH, outer.right)):
        canvas.rect("metal1", x0, 0, x1, outer.bottom + RING_WIDTH)

    # EMITTERS: the buses come down to the tail's E track
    e_line = hline(canvas, "metal2", switch_lines[0].center().x, columns[1], E_TRACK)
    for x in columns:
        vline(canvas, "metal3", x, E_TRACK, rows[-1] + 0.25)
        cut(canvas, x, E_TRACK, "via2")

    # JOIN TRACKS above the ring, one per net. VSS shield tracks lie below the bases, between
    # the bases and the collectors and above the collectors, so that each side's track has
    # the same neighbours as the other's and no base track runs beside a collector track.
    order = ("SHIELD0", "CD", "CDB", "SHIELD1", "SOB", "SO", "SHIELD2")
    track_y = {net: snap(outer.top + 0.45 + index * 0.55) for index, net in enumerate(order)}
    for net in ("CD", "CDB", "SOB", "SO"):
        hline(canvas, "metal2", columns[0] + BUS[net], columns[1] + BUS[net], track_y[net])
        for x in columns:
            cut(canvas, x + BUS[net], track_y[net], "via2")
    shield_tracks = [track_y[net] for net in order if net.startswith("SHIELD")]

    # LOADS: each over its own output bus, with the lower terminal stacked onto the bus
    load_bottom = snap(shield_tracks[-1] + 0.6 + 0.45)
    tops, stacks = [], {}
    for net in ("SOB", "SO"):
        x = columns[0] + BUS[net]
        lower, upper = rppd(canvas, x - sizes.load_width / 2, load_bottom, sizes.load_width, sizes.load_length)
        stacks[net] = lower.center().y
        stack(canvas, x, stacks[net], "metal1", "metal3")
        tops.append(upper)

    # SHIELDS on Metal3, from the ring's lower side to the top shield track in the second
    # column and to the loads' lower terminals in the first, each stacked onto the ring at
    # both of its sides and joined to every shield track
    shield_top = {0: min(stacks.values()), 1: shield_tracks[-1]}
    ring_rows = (outer.bottom + RING_WIDTH / 2, outer.top - RING_WIDTH / 2)
    xs = [x + offset for x in columns for offset in SHIELDS]
    for y in shield_tracks:
        hline(canvas, "metal2", xs[0], xs[-1], y)
    for place, x in enumerate(columns):
        for offset in SHIELDS:
            vline(canvas, "metal3", x + offset, ring_rows[0], shield_top[place])
            for y in shield_tracks:
                cut(canvas, x + offset, y, "via2")
            for ring_y in ring_rows:
                stack(canvas, x + offset, ring_y, "metal1", "metal3")
    rail_bottom = snap(max(box.top for box in tops) + 0.3)
    for box in tops:
        canvas.rect("metal1", box.left, box.bottom, box.right, rail_bottom)
    height = snap(rail_bottom + RAIL)
    vdd = canvas.rect("metal1", 0, rail_bottom, cell_width, height)
    vss = canvas.rect("metal1", 0, 0, cell_width, RAIL)

    # PORT BUSES: the first column's bases run to the top edge, where CD and CDB arrive, and its
    # collectors to their loads' lower terminals; the second column's stop at the tracks
    ports = {}
    for net in ("SOB", "CD", "CDB", "SO"):
        for place, x in enumerate(columns):
            if place == 1:
                reach = track_y[net] + VIA_REACH
            else:
                reach = height if net in ("CD", "CDB") else stacks[net]
            bus = canvas.rect("metal3", x + BUS[net] - LINE / 2, lowest[(place, net)] - VIA_REACH,
                              x + BUS[net] + LINE / 2, reach)
            if place == 0:
                ports[net] = db.DBox(bus.left, reach - 1.0, bus.right, reach)

    canvas.rect("boundary", 0, 0, cell_width, height)
    canvas.merge()
    pitch(canvas, "column")
    for net, box in ports.items():
        canvas.pin("metal3", net, box)
    canvas.pin("metal2", "RE", re_line)
    canvas.pin("metal2", "NBIAS", nbias_line)
    canvas.pin("metal2", "VSSA", quiet_line)
    canvas.pin("metal1", "VDD", vdd)
    canvas.pin("metal1", "VSS", vss)
    canvas.label("metal2", "E", e_line.center().x, E_TRACK)
    canvas.label("metal2", "T", t_line.center().x, t_y)
    return canvas
