from dataclasses import dataclass, field

import klayout.db as db

from . import rules
from .marks import mark
from .draw import snap
from .mos import column, contact_columns, poly_contact, strip
from .wires import cut

BAR = rules.CONT + 2 * rules.CONT_IN_POLY                   # poly and Metal1 bar with one contact row
COLUMN_END = rules.CONT_IN_ACTIV - rules.METAL1_ENDCAP      # Metal1 of a full column inside the Activ edge
BAR_GAP = snap(max(rules.METAL1_SPACE - COLUMN_END, rules.POLY_CONT_TO_ACTIV - rules.CONT_IN_POLY,
                   rules.GATE_TO_ACTIV))                    # Activ edge to the near edge of a bar
VIA_PAD = rules.VIA1 + 2 * rules.VIA1_IN_METAL
VIA_REACH = rules.VIA1 + 2 * rules.METAL1_ENDCAP
TRACK_PITCH = VIA_PAD + rules.METAL2_SPACE


@dataclass
class Mirror:
    """Places of a drawn mirror strip, in um; connections are (metal, box) like the npn terminals."""

    strip: object                                   # the mos.Strip, dummies included
    nets: list                                      # net of each diffusion column, outer ones included
    drains: dict = field(default_factory=dict)      # drain net: (metal, box)
    source: tuple = None                            # Metal1 bar under the strip
    gate: tuple = None                              # Metal1 bar over the strip
    dummies: list = field(default_factory=list)     # (x0, x1) of the two dummy gates
    dummy_nets: list = field(default_factory=list)  # inner diffusion net of each dummy
    columns: list = field(default_factory=list)     # Metal1 box of each diffusion column


def gate_bar(canvas, x0, x1, bottom):
    """Poly bar from x0 to x1 (at least one contact wide) with a row of contacts under a Metal1 bar."""
    if x1 - x0 < BAR:
        middle = (x0 + x1) / 2
        x0, x1 = middle - BAR / 2, middle + BAR / 2
    canvas.rect("gatpoly", x0, bottom, x1, bottom + BAR)
    half = rules.CONT / 2
    row = bottom + BAR / 2
    for x in contact_columns(x0, x1):
        canvas.rect("cont", x - half, row - half, x + half, row + half)
    return canvas.rect("metal1", x0, bottom, x1, bottom + BAR)


def via(canvas, x, y):
    """Via1 centred at (x, y) with Metal1 and Metal2 pads, for a vertical Metal1 and a horizontal Metal2 line."""
    cut(canvas, x, y, "via1")
    canvas.rect("metal1", x - VIA_PAD / 2, y - VIA_REACH / 2, x + VIA_PAD / 2, y + VIA_REACH / 2)
    return canvas.rect("metal2", x - VIA_REACH / 2, y - VIA_PAD / 2, x + VIA_REACH / 2, y + VIA_PAD / 2)


def column_nets(drains, source):
    """Net of each diffusion node between and beside the active fingers.

    Neighbouring fingers with different drains must meet on a source, so the sources fall on
    every other node; with no such boundary the strip starts with a source.
    """
    count = len(drains)
    parities = {index % 2 for index in range(1, count) if drains[index - 1] != drains[index]}
    if len(parities) > 1:
        raise ValueError(f"fingers {''.join(map(str, drains))} need a source and a drain on the same node")
    parity = parities.pop() if parities else 0
    return [source if node % 2 == parity else drains[max(node - 1, 0)] for node in range(count + 1)]


def mirror(canvas, x, y, drains, width, length, source="VSS", diode=(), group=None, kind="n"):
    """A strip of equal fingers with one dummy at each end, all sources on one net.

    drains names the drain net of each active finger, left to right, so "REF OUT OUT REF"
    gives a common-centroid pair and "T T" a lone two-finger device. The strip starts at x
    with the left dummy's outer diffusion and sits on y like mos.strip. Under it a Metal1 bar
    joins every source, both outer diffusions and both dummy gates; the caller ties that bar
    to the source net. Over it a poly bar and its Metal1 join the active gates. Drain nets
    in diode are joined to that gate bar in Metal1; every other drain net gets a Metal2
    track across its drain columns, stacked about the middle of the strip.

    A dummy whose inner diffusion is a drain is an off device from that drain to the source
    net, which the schematic must show; the inner nets are in dummy_nets. With group, the
    active gates are marked for the geometry check, the first drain net listed as side A
    and the second as side B. kind "p" draws sg13_lv_pmos with its pSD; the n-well and its
    tie are the caller's.
    """
    drains = list(drains)
    if not drains:
        raise ValueError("a mirror needs at least one active finger")
    if length < rules.GATE_LENGTH - 1e-9:
        raise ValueError(f"gate length {length} um is under {rules.GATE_LENGTH} um")
    if width < rules.CONT + 2 * rules.CONT_IN_ACTIV - 1e-9:
        raise ValueError(f"finger width {width} um is under one contact")
    missing = set(diode) - set(drains)
    if missing:
        raise ValueError(f"diode nets {', '.join(sorted(missing))} drive no finger")
    if source in drains:
        raise ValueError(f"source net {source} is also a drain")
    sides = list(dict.fromkeys(drains))
    if group is not None and len(sides) != 2:
        raise ValueError(f"group {group} needs exactly two drain nets, not {len(sides)}")
    inner = column_nets(drains, source)
    tracks = [net for net in sides if net not in diode]
    reach = width - 2 * COLUMN_END
    if tracks and ((len(tracks) - 1) * TRACK_PITCH + VIA_REACH > reach + 1e-9 or VIA_PAD * reach < rules.METAL1_AREA - 1e-9):
        raise ValueError(f"{len(tracks)} drain tracks do not fit on {width} um fingers")

    # STRIP AND COLUMNS
    result = strip(canvas, x, y, [width] * (len(drains) + 2), kind, length=length)
    top = result.top
    nets = [source] + inner + [source]
    source_bottom, source_top = snap(y - BAR_GAP - BAR), snap(y - BAR_GAP)
    gate_bottom = snap(top + BAR_GAP)
    lines = []
    for (x0, _), net in zip(result.contacts, nets):
        line = column(canvas, x0, y, top, first=result.contact_y[0])
        if net in tracks:
            # A drain that meets nothing but its via would break the Metal1 area rule on
            # short fingers, so it is as wide as the via pad and runs the whole finger.
            centre = (line.left + line.right) / 2
            lines.append(canvas.rect("metal1", centre - VIA_PAD / 2, y + COLUMN_END, centre + VIA_PAD / 2,
                                     top - COLUMN_END))
        else:
            low = source_top if net == source else line.bottom
            high = gate_bottom if net in diode else line.top
            lines.append(canvas.rect("metal1", line.left, low, line.right, high))

    # SOURCE BAR AND DUMMY GATES
    bar = canvas.rect("metal1", lines[0].left, source_bottom, lines[-1].right, source_top)
    dummies = [result.gates[0], result.gates[-1]]
    for x0, x1 in dummies:
        canvas.rect("gatpoly", x0, source_bottom, x1, y)
        poly_contact(canvas, (x0 + x1) / 2, (source_bottom + source_top) / 2)

    # GATE BAR
    # The poly bar keeps to the active gates, clear of the dummy gates; its Metal1 widens
    # over any diode drain column beyond them.
    active = result.gates[1:-1]
    gate = gate_bar(canvas, active[0][0], active[-1][1], gate_bottom)
    joined = [line for line, net in zip(lines, nets) if net in diode]
    left = min([gate.left] + [line.left for line in joined])
    right = max([gate.right] + [line.right for line in joined])
    if left < gate.left or right > gate.right:
        gate = canvas.rect("metal1", left, gate.bottom, right, gate.top)

    # DRAIN TRACKS
    places = {net: ("metal1", gate) for net in sides if net in diode}
    middle = y + width / 2
    for index, net in enumerate(tracks):
        track_y = snap(middle + (index - (len(tracks) - 1) / 2) * TRACK_PITCH)
        pads = [via(canvas, (line.left + line.right) / 2, track_y) for line, node in zip(lines, nets)
                if node == net]
        left, right = pads[0].left, pads[-1].right
        shortfall = rules.METAL2_AREA / VIA_PAD - (right - left)
        if shortfall > 0:
            left, right = left - shortfall / 2 - rules.GRID, right + shortfall / 2 + rules.GRID
        places[net] = ("metal2", canvas.rect("metal2", left, pads[0].bottom, right, pads[0].top))

    # MATCHING MARKS
    if group is not None:
        roles = {sides[0]: "A", sides[1]: "B"}
        fingers = [(finger, "dummy") for finger in dummies] + [(finger, roles[net]) for finger, net in zip(active, drains)]
        mark_gates(canvas, fingers, y, top, group)

    return Mirror(strip=result, nets=nets, drains=places, source=("metal1", bar), gate=("metal1", gate),
                  dummies=dummies, dummy_nets=[inner[0], inner[-1]], columns=lines)


def pair(canvas, x, y, nets, width, length, source, group, kind="n", fingers=2):
    """A common-centroid pair: fingers per side in the pattern A..A B..B A..A, a dummy at each end.

    nets gives the drains of sides A and B. Two fingers a side give A B B A, whose outer drains
    share their diffusion with the dummies; four give A A B B B B A A, which puts a source
    beside each dummy. Returns the Mirror.
    """
    if fingers < 2 or fingers % 2:
        raise ValueError(f"a common-centroid pair needs an even number of fingers a side, not {fingers}")
    side_a, side_b = nets
    if side_a == side_b:
        raise ValueError(f"both sides of group {group} drain to {side_a}")
    half = [side_a] * (fingers // 2)
    return mirror(canvas, x, y, half + [side_b] * fingers + half, width, length, source=source, group=group,
                  kind=kind)


def mark_gates(canvas, fingers, bottom, top, group):
    """Mark the poly shape of each (gate, role) finger that covers its whole channel."""
    shapes = canvas.cell.shapes(canvas.layer("gatpoly"))
    unit = canvas.layout.dbu
    for (x0, x1), role in fingers:
        # Compared in database units, because a snapped um value can sit a rounding step
        # outside the shape it was drawn from.
        channel = db.DBox(snap(x0), snap(bottom), snap(x1), snap(top)).to_itype(unit)
        found = [shape for shape in shapes.each() if shape.is_box() and channel.inside(shape.box)
                 and shape.box.left == channel.left and shape.box.right == channel.right]
        if not found:
            raise RuntimeError(f"no gate shape over the channel {channel}")
        mark(found[0], group, role)
