import math

import klayout.db as db

from ..primitives import rules
from ..primitives.wires import cut, pad

# VIAS AND STUBS (um)
STUB = rules.VIA1 + 2 * rules.VIA1_IN_METAL         # a stub or landing that holds a via across its width
REACH = rules.VIA1 / 2 + rules.VIA_ENDCAP           # via centre to the end of its metal
LANDING = math.ceil(rules.METAL_AREA / STUB / rules.GRID) * rules.GRID

# PLACES IN A FLOP ROW (um, up from the row's own bottom edge in its own orientation)
FLOP_ROUTE = 0.60           # Metal4: Q above the flop's gate row, QB below it
JOG = 0.45                  # Q's via stack, beyond the flop in the inverter's tie
D_DROP = 0.205              # D's Via2, under the pad
D_LANDING = (0.31, 0.62)    # D's Metal3 landing, wide enough for the Via3 endcaps at its top
QB_X = 0.35                 # QB's via stack, beyond the inverter


def hstub(canvas, metal, x0, x1, y):
    return canvas.rect(metal, min(x0, x1) - REACH, y - STUB / 2, max(x0, x1) + REACH, y + STUB / 2)


def stack(canvas, x, y, top="metal4"):
    """Vias from Metal1 up to top at (x, y), with a pad on each metal between."""
    for name, metal in (("via1", "metal2"), ("via2", "metal3"), ("via3", "metal4")):
        cut(canvas, x, y, name)
        if metal == top:
            return
        pad(canvas, metal, x, y)


def drawn_metals(flop):
    """The flop's own Metal2 and Metal3, which the landings on D must keep clear of."""
    return {metal: db.Region(flop.cell.begin_shapes_rec(flop.layer(metal))).merged() for metal in ("metal2", "metal3")}


def keep_clear(canvas, drawn, metal, box, what):
    """Raise where a new box comes closer than the metal spacing to a child's shapes."""
    unit = 1000
    grown = box.enlarged(rules.METALN_SPACE - 0.001, rules.METALN_SPACE - 0.001)
    probe = db.Region(db.Box(round(grown.left * unit), round(grown.bottom * unit), round(grown.right * unit),
                             round(grown.top * unit)))
    if not drawn[metal].interacting(probe).is_empty():
        raise RuntimeError(f"{canvas.cell.name}: {what} on {metal} crowds the flop's own {metal}")


def flop_input(canvas, row, flop_x, pad, flop_drawn, what):
    """Via1 on a flop's input pad, Via2 D_DROP under it and Via3 over the pad, on one Metal3
    landing between two of the flop's Metal3 tracks; returns the Via3's place. The landings must
    keep clear of the flop's routing."""
    d = pad.center()
    x, drop = flop_x + d.x, d.y - D_DROP
    cut(canvas, x, row.y(d.y), "via1")
    landings = (("metal2", db.DBox(d.x - STUB / 2, d.y + REACH - LANDING, d.x + STUB / 2, d.y + REACH)),
                ("metal3", db.DBox(d.x - D_LANDING[0] / 2, drop - D_LANDING[1] / 2, d.x + D_LANDING[0] / 2,
                                   drop + D_LANDING[1] / 2)))
    if d.y + rules.VIA2 / 2 > drop + D_LANDING[1] / 2 - rules.GRID:
        raise RuntimeError(f"{canvas.cell.name}: D's Via3 is off its Metal3 landing")
    for metal, local in landings:
        keep_clear(canvas, flop_drawn, metal, local, what)
        low, high = sorted((row.y(local.bottom), row.y(local.top)))
        canvas.rect(metal, flop_x + local.left, low, flop_x + local.right, high)
    cut(canvas, x, row.y(drop), "via2")
    y = row.y(d.y)
    cut(canvas, x, y, "via3")
    return x, y


def flop_row(canvas, row, x, pins, drawn, lines, nets, port_x, port_bottom, inverter=None):
    """A flop at x in row, with an inverter of its Q beside it when inverter is its (x, pins).

    CK comes from its channel line on a Metal1 stub at the pad's height. D rises to Metal4 and
    runs to a port line at port_x, which falls to port_bottom, or with port_x None to its channel
    line. Q jogs into the inverter's tie (or just past the flop) and, with QB, climbs to Metal4
    and runs back over the flop to its channel line, where it has one. nets names D, CK, Q and
    QB; lines gives the x of each channel line. Returns the port line and {net: [y of its stub]}.
    """
    flop = pins["flop"]
    taps = {}

    # CK from the channel
    pad_box = flop["CK"]
    y = row.y(pad_box.center().y)
    canvas.rect("metal1", lines[nets["CK"]] - REACH, y - STUB / 2, x + pad_box.left + rules.GRID, y + STUB / 2)
    cut(canvas, lines[nets["CK"]], y, "via1")
    taps.setdefault(nets["CK"], []).append(y)

    # D up to Metal4 and out to its port line, or back over the flop to its channel line
    d = flop["D"].center()
    d_x, y = flop_input(canvas, row, x, flop["D"], drawn, f"the landing on {nets['D']}")
    if port_x is None:
        port_line = None
        drop(canvas, lines[nets["D"]], d_x, y)
        taps.setdefault(nets["D"], []).append(y)
    else:
        canvas.rect("metal4", port_x, y - STUB / 2, d_x + REACH, y + STUB / 2)
        port_line = canvas.rect("metal4", port_x - LINE / 2, port_bottom, port_x + LINE / 2, y + STUB / 2)

    # Q on to the inverter, through a jog in the inverter's tie
    q = flop["Q"]
    q_y = q.center().y
    half = rules.METAL1_WIDTH / 2
    flop_width = pins["width"]
    jog = (inverter[0] if inverter else x + flop_width) + JOG
    canvas.rect("metal1", x + q.left, row.y(q_y - half), jog + half, row.y(q_y + half))
    y = row.y(q_y)
    canvas.rect("metal1", jog - REACH, y - STUB / 2, jog + REACH, y + STUB / 2)
    routes = [(nets["Q"], jog, y, d.y + FLOP_ROUTE)]
    if inverter:
        inverter_x, inverter_pins = inverter
        a = inverter_pins["A"]
        a_y = a.center().y
        canvas.rect("metal1", jog - half, row.y(min(q_y, a_y) - half), jog + half, row.y(max(q_y, a_y) + half))
        canvas.rect("metal1", jog - half, row.y(a_y - half), inverter_x + a.left + rules.GRID, row.y(a_y + half))
        out = inverter_pins["Y"]
        out_y = row.y(out.center().y)
        qb_x = inverter_x + inverter_pins["width"] + QB_X
        canvas.rect("metal1", inverter_x + out.left, out_y - STUB / 2, qb_x + REACH, out_y + STUB / 2)
        routes.append((nets["QB"], qb_x, out_y, d.y - FLOP_ROUTE))

    # Q and QB up to Metal4 and back over the flop to their lines; a Q that only feeds the
    # inverter stays on Metal1
    for net, stack_x, via_y, route in routes:
        if net not in lines:
            continue
        route_y = row.y(route)
        stack(canvas, stack_x, via_y)
        canvas.rect("metal4", stack_x - STUB / 2, min(via_y, route_y) - REACH, stack_x + STUB / 2,
                    max(via_y, route_y) + REACH)
        drop(canvas, lines[net], stack_x, route_y)
        taps.setdefault(net, []).append(route_y)
    return port_line, taps


def drop(canvas, line_x, x, y):
    """Metal4 from x back to a channel line at line_x, and down onto it."""
    hstub(canvas, "metal4", line_x, x, y)
    cut(canvas, line_x, y, "via3")
    pad(canvas, "metal3", line_x, y)
    cut(canvas, line_x, y, "via2")


LINE = 0.26                 # Metal2 channel lines and Metal4 port lines
