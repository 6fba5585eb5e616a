import klayout.db as db

from ..primitives import rules
from ..primitives.draw import Canvas, snap
from ..primitives.wires import LEVELS, cut, pad, pad_half
from . import bitcell, hbt_sense
from .column import close
from .leaves import DEFAULT_SIZES, draw_leaf, pin_box
from .flop_row import REACH, STUB, drawn_metals, flop_input, stack
from .row_decoder import Row

COLUMNS = 4
ROWS = 16
PERIPHERY = ("flop", "output_driver")     # rows at the foot, from the bottom edge
LEAVES = ("bitcell", "dl_load", "y_switch", "write_switch", "cd_load", "hbt_sense", "write_driver", "sense_latch",
          *PERIPHERY)

# ROUTING (um; x is measured inside a column unless it names a slice place)
CHANNEL_MARGIN = rules.METAL1_SPACE    # a bitcell's VDD rail touches its edge
LINE = 0.26                            # select lines in the channels
JUMPER = 0.24                          # Metal2 from a gate bar down to its select line
JUMPER_X = {"Y_B": 2.6, "WS": 2.35}    # clear of the switches' track risers and the array's VSS line
STRAP = 0.50                           # Metal5 supply straps, one pair a column
VDD_X = 1.0
VSS_X = 1.9
JOIN = 0.30                            # Metal3 across a column edge, joining the cells' tracks
SOB_VIA, SO_VIA = 13.2, 20.3           # up the sense amplifier, on its SOB and SO buses
D_X = 7.4                              # slice place of the write data on Metal4, clear of SO and the CDB jumper
CK_X = 0.40                            # slice places of CK (Metal2) and Q (Metal4) down to the bottom edge,
Q_X = 14.40                            # beside the flop's ends
TAP_OFFSETS = {"VDD": (0.0,), "VSS": (0.0, 0.6, 1.0, 1.4)}    # along a rail, short of the next VDD strap
RAIL_GAP = 0.12                        # under the array, so the DL loads' VDD rail clears the first row's (M1.e)
ROW_GAP = 0.03                         # under the DL loads, so LOAD_B clears the Y switches' VDD rail (M1.e)


def ports(rows=ROWS):
    words = " ".join(f"WL{row}" for row in range(rows))
    lines = " ".join(f"DL{column} DLB{column}" for column in range(COLUMNS))
    selects = " ".join(f"Y_B{column}" for column in range(COLUMNS)) + " " + " ".join(
        f"WS{column}" for column in range(COLUMNS))
    return f"{words} {lines} LOAD_B {selects} CD CDB SO SOB RE NBIAS VSSA D WE SE CK Q VDD VSS"


def tap(canvas, x, y, bottom="metal1", via1_y=None):
    """Via cuts from a rail or line on bottom up to a Metal5 strap at (x, y); pad_span draws the pads.
    Via1 sits at via1_y where the pads stand off the rail's centre."""
    for name, (lower, _) in (("via1", ("metal1", "metal2")), ("via2", ("metal2", "metal3")),
                             ("via3", ("metal3", "metal4")), ("via4", ("metal4", "metal5"))):
        if LEVELS.index(lower) >= LEVELS.index(bottom):
            cut(canvas, x, via1_y if name == "via1" and via1_y is not None else y, name)


def groups(places):
    """Taps (y, bottom metal), in order of y, gathered where their pads would lie too close."""
    found = []
    for place in places:
        if found and place[0] - found[-1][-1][0] < 2 * pad_half() + rules.METALN_SPACE:
            found[-1].append(place)
        else:
            found.append([place])
    return found


def pad_metals(group):
    lowest = min(LEVELS.index(bottom) for _, bottom in group)
    return [metal for metal in ("metal2", "metal3", "metal4") if LEVELS.index(metal) > lowest]


def pad_box(x, group):
    half = pad_half()
    return db.DBox(x - half, group[0][0] - half, x + half, group[-1][0] + half)


def clear(drawn, x, group):
    """Whether the group's pads keep the metal spacing to everything drawn on their metals."""
    unit = 1000
    box = pad_box(x, group).enlarged(rules.METALN_SPACE - 0.001, rules.METALN_SPACE - 0.001)
    probe = db.Region(db.Box(round(box.left * unit), round(box.bottom * unit), round(box.right * unit),
                             round(box.top * unit)))
    return all(drawn[metal].interacting(probe).is_empty() for metal in pad_metals(group))


def draw(layout, sizes=DEFAULT_SIZES, rows=ROWS, name="column_slice"):
    """Four columns of bitcells over their read and write path, four bitcells wide.

    From the bottom: the flop's row, the output driver's row, sense_latch, hbt_sense, cd_load, the
    Y_B channel, the Y switches, the DL loads, the array with its rows mirrored in pairs, the WS
    channel and the write switches. Each channel holds one select line a column, which the
    column's gate bar reaches through a Metal2 jumper. Metal5 straps join the supply rails of
    every row.
    """
    if rows < 2 or rows % 2:
        raise ValueError(f"rows are mirrored in pairs, so {rows} rows will not do")
    canvas = Canvas(layout, name)
    pitch = sizes["bitcell"].cell_width
    width = snap(COLUMNS * pitch)
    cells = {cell: draw_leaf(cell, layout, sizes) for cell in LEAVES}
    heights = {cell: canvas_.cell.dbbox().height() for cell, canvas_ in cells.items()}
    bit = cells["bitcell"]
    bit_height = heights["bitcell"]
    lines = {}

    def row(cell, y):
        for column in range(COLUMNS):
            canvas.place(cells[cell], column * pitch, y)

    # PERIPHERY: the flop's row upside down on the bottom edge and the output driver's row upright
    # over it, so that they share their VSS rail and the driver's VDD rail meets the latch's. The
    # driver's input sits under the latch's Q.
    row_height = heights["flop"]
    if abs(heights["output_driver"] - row_height) > 1e-6:
        raise ValueError(f"{name}: the flop and the output driver are not one row high")
    flop_row, driver_row = Row(0, row_height), Row(1, row_height)
    _, latch_q = pin_box(cells["sense_latch"], "Q")
    _, driver_a = pin_box(cells["output_driver"], "A")
    driver_x = snap(latch_q.center().x - driver_a.center().x)
    for foot, cell, x in ((flop_row, "flop", 0.0), (driver_row, "output_driver", driver_x)):
        foot.place(canvas, cells[cell], x)
        widen(canvas, foot, cells[cell], x, width)

    # LATCH, SENSE AMPLIFIER AND CD LOADS
    # The sense amplifier's VSS rail is tapped through the latch's, which it meets, because
    # its VSSA line lies just above it on Metal2.
    latch_y = snap(2 * row_height)
    periphery_pins, d_start = periphery(canvas, cells, flop_row, driver_row, driver_x, latch_y)
    canvas.place(cells["sense_latch"], 0, latch_y)
    y = latch_y + heights["sense_latch"]
    canvas.place(cells["hbt_sense"], 0, y)
    hbt_y = y
    y += heights["hbt_sense"]
    canvas.place(cells["cd_load"], 0, y)
    cd_y = y
    y += heights["cd_load"]

    # Y_B CHANNEL, Y SWITCHES AND DL LOADS
    y_channel = y
    y += channel_height()
    ys_y = y
    row("y_switch", y)
    y += heights["y_switch"]
    gap(canvas, y, ROW_GAP, sizes["bitcell"])
    y += ROW_GAP
    dl_y = y
    row("dl_load", y)
    y += heights["dl_load"]
    gap(canvas, y, RAIL_GAP, sizes["bitcell"])
    y += RAIL_GAP

    # ARRAY, rows mirrored in pairs so that neighbours share a VDD rail or meet at their word lines
    array_y = y
    for index in range(rows):
        bottom = array_y + index * bit_height
        for column in range(COLUMNS):
            if index % 2 == 0:
                canvas.place(bit, column * pitch, bottom + bit_height, mirror_y=True)
            else:
                canvas.place(bit, column * pitch, bottom)
    y = array_y + rows * bit_height

    # WS CHANNEL AND WRITE SWITCHES
    ws_channel = y
    y += channel_height()
    ws_y = y
    row("write_switch", y)
    y += heights["write_switch"] + ROW_GAP

    # WRITE DRIVER
    drv_y = y
    canvas.place(cells["write_driver"], 0, y)
    y += heights["write_driver"]
    height = snap(y)

    # SELECT CHANNELS
    selects = {}
    for prefix, bottom, cell, above in (("Y_B", y_channel, "y_switch", ys_y), ("WS", ws_channel, "write_switch", ws_y)):
        _, bar = pin_box(cells[cell], prefix)
        selects.update(channel(canvas, bottom, prefix, above + bar.center().y, width, pitch))

    # BIT LINES ACROSS THE WS CHANNEL
    for column in range(COLUMNS):
        for net, track in zip(("DL", "DLB"), bitcell.bitline_x(sizes["bitcell"])):
            x = column * pitch + track
            lines[f"{net}{column}"] = canvas.rect("metal2", x - bitcell.BITLINE_WIDTH / 2, ws_channel,
                                                  x + bitcell.BITLINE_WIDTH / 2, ws_y)

    # TRACKS ACROSS COLUMN EDGES
    for cell, base in (("y_switch", ys_y), ("write_switch", ws_y)):
        for net in (("CD", "CDB") if cell == "y_switch" else ("WD", "WDB")):
            _, track = pin_box(cells[cell], net)
            for column in range(1, COLUMNS):
                edge = column * pitch
                canvas.rect("metal3", edge - JOIN, base + track.bottom, edge + JOIN, base + track.top)

    # CD AND CDB UP TO THEIR TRACKS
    first = hbt_sense.unit_columns()[0]
    buses = {net: snap(first + hbt_sense.BUS[net]) for net in ("CD", "CDB")}
    _, cd_track = pin_box(cells["y_switch"], "CD")
    _, cdb_track = pin_box(cells["y_switch"], "CDB")
    half = hbt_sense.LINE / 2
    x = buses["CD"]
    canvas.rect("metal3", x - half, cd_y + heights["cd_load"] - 0.5, x + half, ys_y + cd_track.top)
    x = buses["CDB"]
    turn = snap(y_channel + channel_height() / 2)
    canvas.rect("metal3", x - half, cd_y + heights["cd_load"] - 0.5, x + half, turn + pad_half())
    cut(canvas, x, turn, "via3")
    pad(canvas, "metal3", x, turn)
    top = snap(ys_y + cdb_track.center().y)
    canvas.rect("metal4", x - half, turn - pad_half(), x + half, top + rules.VIA_ENDCAP + rules.VIA2 / 2)
    cut(canvas, x, top, "via3")

    # SO AND SOB DOWN TO THE LATCH, on Metal4 from where their buses begin
    for net, start in (("SOB", SOB_VIA), ("SO", SO_VIA)):
        _, bus = pin_box(cells["hbt_sense"], net)
        _, pin = pin_box(cells["sense_latch"], net)
        x = bus.center().x
        if abs(pin.center().x - x) > 1e-6:
            raise RuntimeError(f"{name}: the latch's {net} input is not under its bus")
        high = snap(hbt_y + start)
        low = snap(latch_y + pin.top - pad_half())
        cut(canvas, x, high, "via3")
        cut(canvas, x, low, "via3")
        canvas.rect("metal4", x - half, low - pad_half(), x + half, high + pad_half())

    # WRITE LINES AND D
    # WDB falls on Metal3 to the upper track; WD crosses it on Metal4 to the lower one.
    _, wd_track = pin_box(cells["write_switch"], "WD")
    _, wdb_track = pin_box(cells["write_switch"], "WDB")
    _, wdb_pin = pin_box(cells["write_driver"], "WDB")
    _, wd_pin = pin_box(cells["write_driver"], "WD")
    _, d_pin = pin_box(cells["write_driver"], "D")
    x = wdb_pin.center().x
    canvas.rect("metal3", x - half, ws_y + wdb_track.bottom, x + half, drv_y + wdb_pin.top)
    x = wd_pin.center().x
    stub = snap(drv_y + wd_pin.bottom + pad_half())
    track = snap(ws_y + wd_track.center().y)
    cut(canvas, x, stub, "via3")
    cut(canvas, x, track, "via3")
    canvas.rect("metal4", x - half, track - pad_half(), x + half, stub + pad_half())
    x = d_pin.center().x
    stub = snap(drv_y + d_pin.bottom + pad_half())
    cut(canvas, x, stub, "via3")
    canvas.rect("metal4", x - pad_half(), stub - half, D_X + half, stub + pad_half())
    canvas.rect("metal4", D_X - half, d_start, D_X + half, stub + pad_half())

    # SUPPLY STRAPS
    # A Metal5 strap pair runs up every column. Each rail is tapped wherever the pads on
    # Metal2 to Metal4 keep their spacing to what is drawn there; taps closer than a pad
    # apart share one pad.
    _, ys_vdd = pin_box(cells["y_switch"], "VDD")
    _, ws_vss = pin_box(cells["write_switch"], "VSS")
    _, cd_vss = pin_box(cells["cd_load"], "VSS")
    _, dl_vdd = pin_box(cells["dl_load"], "VDD")
    _, drv_vdd = pin_box(cells["write_driver"], "VDD")
    _, drv_vss = pin_box(cells["write_driver"], "VSS")
    _, latch_vdd = pin_box(cells["sense_latch"], "VDD")
    _, latch_vss = pin_box(cells["sense_latch"], "VSS")
    _, flop_vdd = pin_box(cells["flop"], "VDD")
    _, flop_vss = pin_box(cells["flop"], "VSS")
    # The flop's VDD rail lies on the bottom edge, so its pads stand half a pad above the edge,
    # over Via1 at the rail's centre.
    edge = snap(pad_half())
    rails = {"VDD": [edge, latch_y + latch_vdd.center().y, hbt_y + heights["hbt_sense"], ys_y + ys_vdd.center().y,
                     dl_y + dl_vdd.center().y,
                     array_y + 0.13, array_y + rows * bit_height - 0.13, drv_y + drv_vdd.center().y]
                    + [array_y + index * bit_height for index in range(2, rows, 2)],
             "VSS": [flop_row.y(flop_vss.bottom), hbt_y - latch_vss.height() / 2, ws_y + ws_vss.center().y,
                     cd_y + cd_vss.center().y, drv_y + drv_vss.center().y]}
    lines_m2 = {"VSS": [array_y + (index + 0.5) * bit_height for index in (0, rows - 1)]}
    drawn = {metal: db.Region(canvas.cell.begin_shapes_rec(canvas.layer(metal))).merged()
             for metal in ("metal2", "metal3", "metal4")}
    straps = {}
    tapped = {net: set() for net in rails}
    for column in range(COLUMNS):
        left = column * pitch
        for net, x in (("VDD", left + VDD_X), ("VSS", left + VSS_X)):
            straps[f"{net}{column}"] = canvas.vwire("metal5", 0, height, x, STRAP)
            places = [(y, "metal1") for y in rails[net]] + [(y, "metal2") for y in lines_m2.get(net, [])]
            on_rail = False
            for group in groups(sorted(places)):
                # A rail may be tapped beside the strap, reached by a Metal5 stub; a line on
                # Metal2 only under it.
                offsets = TAP_OFFSETS[net] if all(bottom == "metal1" for _, bottom in group) else (0.0,)
                place = next((x + offset for offset in offsets if clear(drawn, x + offset, group)), None)
                if place is None:
                    continue
                for y, bottom in group:
                    via1_y = flop_row.y(flop_vdd.center().y) if (net, y) == ("VDD", edge) else None
                    tap(canvas, place, y, bottom, via1_y)
                    tapped[net].add(y)
                    on_rail |= bottom == "metal1"
                pad_span(canvas, place, group)
                if place != x:
                    box = pad_box(place, group)
                    canvas.rect("metal5", x, box.bottom, place + STRAP / 2, box.top)
            if not on_rail:
                raise RuntimeError(f"{name}: the {net} strap at x = {x:.3f} um meets no rail")
    for net, ys in rails.items():
        for y in ys:
            if y not in tapped[net]:
                raise RuntimeError(f"{name}: the {net} rail at y = {y:.3f} um has no tap clear of the routes")

    # PORTS, on paint of this cell over the children's lines
    pins = []
    for index in range(rows):
        bottom = array_y + index * bit_height
        _, wl = pin_box(bit, "WL")
        low, high = (bottom + bit_height - wl.top, bottom + bit_height - wl.bottom) if index % 2 == 0 else (
            bottom + wl.bottom, bottom + wl.top)
        pins.append(("metal1", f"WL{index}", canvas.rect("metal1", 0, low, 1.0, high)))
    for net, box in lines.items():
        pins.append(("metal2", net, box))
    pins += [("metal1", net, box) for net, box in selects.items()]
    _, load_b = pin_box(cells["dl_load"], "LOAD_B")
    pins.append(("metal1", "LOAD_B", canvas.rect("metal1", 0, dl_y + load_b.bottom, 1.0, dl_y + load_b.top)))
    for net in ("CD", "CDB"):
        _, bus = pin_box(cells["cd_load"], net)
        pins.append(("metal3", net, canvas.rect("metal3", bus.left, cd_y + bus.bottom, bus.right, cd_y + bus.top)))
    for net in ("SO", "SOB"):
        _, bus = pin_box(cells["hbt_sense"], net)
        pins.append(("metal3", net, canvas.rect("metal3", bus.left, hbt_y + bus.bottom, bus.right, hbt_y + bus.top)))
    for net in ("RE", "NBIAS"):
        _, line = pin_box(cells["hbt_sense"], net)
        pins.append(("metal2", net, canvas.rect("metal2", 0, hbt_y + line.bottom, 1.0, hbt_y + line.top)))
    _, vssa = pin_box(cells["hbt_sense"], "VSSA")
    pins.append(("metal2", "VSSA", canvas.rect("metal2", 0, hbt_y + vssa.bottom, 1.0, hbt_y + vssa.top)))
    _, we = pin_box(cells["write_driver"], "WE")
    pins.append(("metal2", "WE", canvas.rect("metal2", 0, drv_y + we.bottom, 1.0, drv_y + we.top)))
    _, se = pin_box(cells["sense_latch"], "SE")
    pins.append(("metal2", "SE", canvas.rect("metal2", 0, latch_y + se.bottom, 1.0, latch_y + se.top)))
    pins += periphery_pins
    pins.append(("metal5", "VDD", straps["VDD0"]))
    pins.append(("metal5", "VSS", straps["VSS0"]))
    return close(canvas, width, height, pins)


def widen(canvas, row, child, x, width):
    """Carry the rails, n-well and implant that reach the sides of a row cell placed at x on to
    the slice's edges, as a neighbour of the same row would."""
    box = child.cell.dbbox()
    unit = canvas.layout.dbu
    for layer in ("metal1", "nwell", "psd"):
        drawn = db.Region(child.cell.begin_shapes_rec(child.layer(layer))).merged()
        for side, start, end in ((box.left, 0.0, x + box.left), (box.right, x + box.right, width)):
            if end - start < rules.GRID / 2:
                continue
            edge = db.DBox(side - unit, box.bottom, side + unit, box.top).to_itype(unit)
            for piece in (drawn & db.Region(edge)).merged().each():
                span = piece.bbox().to_dtype(unit)
                canvas.rect(layer, start, row.y(span.bottom), end, row.y(span.top))


def periphery(canvas, cells, flop_row, driver_row, driver_x, latch_y):
    """Routes of the flop and the output driver; returns their pins and the y where the write
    data line starts, at the flop's Q.

    D and CK reach the flop from the bottom edge, D on Metal4 from its landing and CK on Metal2
    from a Metal1 stub left of the flop. The latch's Q falls on Metal3 on to the driver's input,
    and the driver's output leaves right of both rows to fall on Metal4 to the bottom edge. The
    flop's Q rises to Metal4 and runs left to the write data line.
    """
    half = hbt_sense.LINE / 2
    flop = {net: pin_box(cells["flop"], net)[1] for net in ("D", "CK", "Q")}
    driver = {net: pin_box(cells["output_driver"], net)[1] for net in ("A", "Y")}
    _, latch_q = pin_box(cells["sense_latch"], "Q")
    right = driver_x + cells["output_driver"].cell.dbbox().right
    if Q_X - pad_half() < right:
        raise ValueError(f"{canvas.cell.name}: Q's vias at x = {Q_X} um reach into the output driver, which ends at "
                         f"{right:.3f} um")
    pins = []

    # D
    x, y = flop_input(canvas, flop_row, 0.0, flop["D"], drawn_metals(cells["flop"]), "the landing on D")
    canvas.rect("metal4", x - half, 0, x + half, y + REACH)
    pins.append(("metal4", "D", canvas.rect("metal4", x - half, 0, x + half, 1.0)))

    # CK
    y = flop_row.y(flop["CK"].center().y)
    canvas.rect("metal1", CK_X - REACH, y - STUB / 2, flop["CK"].left + rules.GRID, y + STUB / 2)
    cut(canvas, CK_X, y, "via1")
    canvas.rect("metal2", CK_X - half, 0, CK_X + half, y + REACH)
    pins.append(("metal2", "CK", canvas.rect("metal2", CK_X - half, 0, CK_X + half, 1.0)))

    # LATCH Q ON TO THE DRIVER
    x, y = driver_x + driver["A"].center().x, driver_row.y(driver["A"].center().y)
    stack(canvas, x, y, top="metal3")
    canvas.rect("metal3", latch_q.left, y - REACH, latch_q.right, latch_y + latch_q.top)

    # Q, through the gap of the driver's last rail column
    bar = driver["Y"]
    y = driver_row.y(bar.center().y)
    canvas.rect("metal1", driver_x + bar.right - rules.GRID, y - STUB / 2, Q_X + REACH, y + STUB / 2)
    stack(canvas, Q_X, y)
    canvas.rect("metal4", Q_X - half, 0, Q_X + half, y + REACH)
    pins.append(("metal4", "Q", canvas.rect("metal4", Q_X - half, 0, Q_X + half, 1.0)))

    # FLOP Q TO THE WRITE DATA LINE
    q = flop["Q"].center()
    x, y = q.x, flop_row.y(q.y)
    canvas.rect("metal1", x - REACH, y - STUB / 2, x + REACH, y + STUB / 2)
    stack(canvas, x, y)
    canvas.rect("metal4", D_X - half, y - half, x + REACH, y + half)
    return pins, snap(y - half)


def gap(canvas, y, height, cell_sizes):
    """A spacer between two rows of n-well cells: the n-well and the bit lines run across it."""
    pitch = cell_sizes.cell_width
    canvas.rect("nwell", 0, y, COLUMNS * pitch, y + height)
    for column in range(COLUMNS):
        for track in bitcell.bitline_x(cell_sizes):
            x = column * pitch + track
            canvas.rect("metal2", x - bitcell.BITLINE_WIDTH / 2, y, x + bitcell.BITLINE_WIDTH / 2, y + height)


def pad_span(canvas, x, group):
    """One pad on each metal between the group's bottom metal and Metal5, over all its taps."""
    box = pad_box(x, group)
    for metal in pad_metals(group):
        canvas.rect(metal, box.left, box.bottom, box.right, box.top)


def channel_height():
    return snap(2 * CHANNEL_MARGIN + COLUMNS * LINE + (COLUMNS - 1) * rules.METAL1_SPACE)


def channel(canvas, bottom, prefix, bar_y, width, pitch):
    """Select lines PREFIX0 to PREFIX3 across the slice, the first nearest the gate bars above,
    each joined to its column's bar by a Metal2 jumper."""
    top = bottom + channel_height()
    lines = {}
    for column in range(COLUMNS):
        line_top = top - CHANNEL_MARGIN - column * (LINE + rules.METAL1_SPACE)
        lines[f"{prefix}{column}"] = canvas.rect("metal1", 0, line_top - LINE, width, line_top)
        x = column * pitch + JUMPER_X[prefix]
        low = line_top - LINE / 2
        reach = rules.VIA1 / 2 + rules.VIA_ENDCAP
        canvas.rect("metal2", x - JUMPER / 2, low - reach, x + JUMPER / 2, bar_y + reach)
        cut(canvas, x, low, "via1")
        cut(canvas, x, bar_y, "via1")
    return lines
