import itertools
from dataclasses import dataclass
from typing import NamedTuple

import klayout.db as db

from ..primitives import rules
from ..primitives.draw import Canvas, snap
from ..primitives.layers import LAYERS
from ..primitives.wires import cut, pad_half
from .flop_row import FLOP_ROUTE, JOG, LANDING, LINE, QB_X, REACH, STUB, drawn_metals, flop_row
from .leaves import CELLS as LEAVES
from .leaves import DEFAULT_SIZES, draw_leaf, pin_box
from .row_decoder import Row

COLUMNS = 4
INPUTS = ("CLK", "CE", "WE", "A0", "A1", "PD")
OUTPUTS = ("CK", "WLEN", "Y_B0", "Y_B1", "Y_B2", "Y_B3", "WS0", "WS1", "WS2", "WS3", "LOAD_B", "WEN", "RE", "SE",
           "NBIAS", "VSSA")
PORTS = " ".join(INPUTS + OUTPUTS + ("VDD", "VSS"))


@dataclass(frozen=True)
class ControlSizes:
    wlen_stages: int = 2        # delay stages from CK to the rise of WLEN
    wlen_pairs: int = 2         # and pairs of inv_1 and inv_2 after them
    sense_stages: int = 2       # delay stages from WLEN to the rise of SE
    sense_pairs: int = 1        # and pairs of inv_1 and inv_2 after them
    filter_stages: int = 2      # delay stages of the PD pulse filter


SIZES = ControlSizes()


class Instance(NamedTuple):
    name: str
    cell: str
    nets: tuple             # in the cell's port order, without VDD and VSS


def column_code(column, true="A{bit}Q", false="A{bit}QB"):
    """Nets of A[1:0] that are high when this column is addressed, A1's first: the flop outputs,
    or with other patterns the inputs and their complements."""
    return tuple((true if column >> bit & 1 else false).format(bit=bit) for bit in (1, 0))


def chain(prefix, source, stages, last, pairs=0):
    """Delay stages in series from source to last, followed by pairs of inv_1 and inv_2."""
    cells = ["delay"] * stages + ["inv_1", "inv_2"] * pairs
    nets = [source] + [f"{prefix}{index}" for index in range(1, len(cells))] + [last]
    return [Instance(f"X{prefix}{index}", cell, (nets[index - 1], nets[index]))
            for index, cell in enumerate(cells, 1)]


def instances(sizes=SIZES):
    """The control block's cells in the order they are drawn, the sense bias last.

    WLEN is CK and CK delayed, gated by CE. Y_B comes from a flop a column and RE from a flop of
    the read, each decoded ahead of its flop. The write pulses (WS,
    LOAD_B and the write driver's WE) are CK and CK delayed in a write, from a gate of their own
    beside WLEN's, so that they end ahead of the word line, which is three stages further
    on. SE is set by WLEN delayed in a read and reset at the next rising CK,
    by a pulse from CK and the CK chain's output, and holds between through a NAND latch. PD
    reaches the bias through a filter that passes only pulses longer than its chain.
    """
    found = []

    # CLOCK BUFFER
    found.append(Instance("XCK0", "inv_4", ("CLK", "CKB")))
    found.append(Instance("XCK1", "inv_16", ("CKB", "CK")))

    # INPUT FLOPS
    for port in ("CE", "WE", "A0", "A1"):
        found.append(Instance(f"XF{port}", "flop", (port, "CK", f"{port}Q")))
    for port in ("A0", "A1"):
        found.append(Instance(f"XI{port}", "inv_1", (f"{port}Q", f"{port}QB")))

    # READ AND WRITE: the read is decoded ahead of a flop of its own, like the column selects
    found += [Instance("XFRE", "flop", ("RD", "CK", "READ")),
              Instance("XIRE", "inv_1", ("READ", "READB")),
              Instance("XRE", "inv_4", ("READB", "RE")),
              Instance("XWRITE", "nand2", ("CEQ", "WEQ", "WRITEB"))]

    # WLEN
    found += chain("DW", "CK", sizes.wlen_stages, "CKD", sizes.wlen_pairs)
    found += [Instance("XWLEN", "nand3", ("CK", "CKD", "CEQ", "WLENB")),
              Instance("XWLENI", "inv_4", ("WLENB", "WLEN"))]

    # COLUMN SELECT OF A READ, decoded ahead of a flop a column, so that each Y_B changes once
    # at clock to Q and no unaddressed column dips while READ and the address change together
    found += [Instance("XIWEIN", "inv_1", ("WE", "WEB")),
              Instance("XIA0IN", "inv_1", ("A0", "A0B")),
              Instance("XIA1IN", "inv_1", ("A1", "A1B")),
              Instance("XRDIN", "nand2", ("CE", "WEB", "RDB")),
              Instance("XRDINI", "inv_1", ("RDB", "RD"))]
    for column in range(COLUMNS):
        high, low = column_code(column, "A{bit}", "A{bit}B")
        found += [Instance(f"XYD{column}", "nand3", ("RD", high, low, f"YD{column}")),
                  Instance(f"XFY{column}", "flop", (f"YD{column}", "CK", f"YQ{column}")),
                  Instance(f"XYI{column}", "inv_1", (f"YQ{column}", f"YS{column}")),
                  Instance(f"XYB{column}", "inv_4", (f"YS{column}", f"Y_B{column}"))]

    # WRITE PULSES
    found += [Instance("XWRITEI", "inv_1", ("WRITEB", "WRITE")),
              Instance("XWP", "nand3", ("CK", "CKD", "WRITE", "WPB")),
              Instance("XWPI", "inv_4", ("WPB", "WP")),
              Instance("XWPB", "inv_4", ("WP", "WPD")),
              Instance("XWEN", "inv_4", ("WPD", "WEN"))]
    found.append(Instance("XLB", "inv_16", ("WPD", "LOAD_B")))
    for column in range(COLUMNS):
        high, low = column_code(column)
        found += [Instance(f"XWS{column}", "nand3", ("WP", high, low, f"WSB{column}")),
                  Instance(f"XWSI{column}", "inv_2", (f"WSB{column}", f"WS{column}"))]

    # SENSE ENABLE
    found += chain("DS", "WLEN", sizes.sense_stages, "WLD", sizes.sense_pairs)
    found += [Instance("XSET", "nand3", ("WLEN", "WLD", "READ", "SETB")),
              Instance("XCKDI", "inv_1", ("CKD", "CKDB")),
              Instance("XRESET", "nand2", ("CK", "CKDB", "RESETB")),
              Instance("XSR1", "nand2", ("SETB", "SRB", "SR")),
              Instance("XSR2", "nand2", ("RESETB", "SR", "SRB"))]
    found.append(Instance("XSE", "inv_8", ("SRB", "SE")))

    # PD FILTER AND SENSE BIAS
    found += chain("DP", "PD", sizes.filter_stages, "PDD")
    found += [Instance("XPDF", "nand2", ("PD", "PDD", "PDFB")),
              Instance("XPDFI", "inv_2", ("PDFB", "PDF")),
              Instance("XBIAS", "sense_bias", ("PDF", "NBIAS", "VSSA"))]
    return found


def netlist(sizes=SIZES):
    """The block's instance lines as a SPICE subcircuit."""
    lines = [f".subckt control {PORTS}"]
    lines += [f"{item.name} {' '.join(item.nets)} VDD VSS {item.cell}" for item in instances(sizes)]
    return "\n".join(lines + [".ends"]) + "\n"


# PLACEMENT: rows of cells from the bottom, left to right. Rows -6 to -1 stand beside the sense
# bias, which fills the lower right corner, and row 0 stands over it. Each flop sits next to the
# gates that its outputs drive, so that the long lines are those of strong drivers.
def placement(sizes=SIZES):
    chain_names = {prefix: [item.name for item in instances(sizes) if item.name.startswith(f"X{prefix}")]
                   for prefix in ("DW", "DS", "DP")}
    return {
        -6: ("XYB0", "XYB1"),
        -5: ("XYB2", "XYB3"),
        -4: ("XRE",),
        -3: ("XPDF", "XPDFI"),
        -2: tuple(chain_names["DP"]),
        -1: ("XYD0",),
        0: ("XYD1",),
        1: ("XFY0", "XYI0"),
        2: ("XFY1", "XYI1"),
        3: ("XFY2", "XYI2"),
        4: ("XFY3", "XYI3"),
        5: ("XYD2",),
        6: ("XYD3",),
        7: ("XIA0IN", "XIA1IN"),
        8: ("XRDIN", "XRDINI", "XIWEIN"),
        9: ("XFRE", "XIRE"),
        10: ("XFCE",),
        11: ("XFWE",),
        12: ("XFA0", "XIA0"),
        13: ("XFA1", "XIA1"),
        14: ("XWRITE", "XWRITEI"),
        15: ("XWS0", "XWSI0"),
        16: ("XWS1", "XWSI1"),
        17: ("XWS2", "XWSI2"),
        18: ("XWS3", "XWSI3"),
        19: ("XWP", "XWPI"),
        20: ("XWPB", "XWEN", "XLB"),
        21: ("XWLEN", "XWLENI"),
        22: ("XCK0", "XCK1"),
        23: tuple(chain_names["DW"]),
        24: ("XCKDI", "XRESET"),
        25: tuple(chain_names["DS"]),
        26: ("XSET", "XSR1", "XSR2", "XSE"),
    }


# CHANNEL (um): Metal2 lines left of the rows, at places FIRST_LINE + k LINE_PITCH
FIRST_LINE = 1.90
LINE_PITCH = LINE + rules.METALN_SPACE
FIXED = {"CK": 12, "WLEN": 13}          # under the row decoder's own CK and WLEN lines
FLOP_LINES = 4                          # nets that drop from Metal4 over a flop; the places left of
                                        # them keep Metal4 free for the row decoder's A[5:2] lines
CELL_GAP = 0.30
STRAPS = {"VDD": 0.40, "VSS": 1.15}     # Metal4, as in the row decoder
STRAP = 0.50
RAIL = 0.26
EDGE_PIN = 1.0

# ROWS (um, in a row's own orientation)
TRACKS = (0.38, 0.80, 1.22, 1.64, 2.06)     # Metal3 stubs
JOG_X = 0.60                # a NAND's A pad is reached from here, left of its output spine
BIAS_GAP = 0.70             # rows to the sense bias, more than the n-well spacing
BIAS_PD_X = 6.30            # via on the bias's PD bar, from its left edge
BIAS_STRAP = (7.05, 7.35)   # Metal1 from the bias's VSS rail up to the rail over row 0


SUPPLIES = ("VDD", "VSS")
QB_REACH = max(JOG, QB_X) + pad_half()      # a flop row's via stacks beyond its last cell


class Access(NamedTuple):
    kind: str               # pad, jog, column or spine
    x: float
    y: float                # the pin's centre, for pad and jog
    tracks: tuple
    grow: int = 0           # a short riser grows up (1), down (-1) or towards the row's middle (0)
    box: db.DBox = None


class Pin(NamedTuple):
    net: str
    x: float                # in the block
    access: Access


def port_list(cell):
    return LEAVES[cell].PORTS.split()


def local_y(row, y):
    """The row's own y of a place in the block."""
    return row.height - (y - row.bottom) if row.mirrored else y - row.bottom


def metal_span(child, metal, box):
    """Bottom and top of the child's metal under box's x range, on the polygon that holds box's centre."""
    layer = child.layout.find_layer(*LAYERS[metal])
    unit = 1000
    region = db.Region(child.cell.begin_shapes_rec(layer)).merged()
    probe = db.Region(db.Box(round(box.left * unit), 0, round(box.right * unit), round(10 * unit)))
    centre = db.Point(round(box.center().x * unit), round(box.center().y * unit))
    for polygon in (region & probe).each():
        if polygon.inside(centre) or polygon.bbox().contains(centre):
            bbox = polygon.bbox()
            return bbox.bottom / unit, bbox.top / unit
    raise ValueError(f"{child.cell.name} has no {metal} under {box}")


def within(low, high):
    return tuple(track for track in TRACKS if low + REACH - 1e-9 <= track <= high - REACH + 1e-9)


def access(cell, child, pin):
    """How a pin of a logic cell reaches a Metal3 track, in the cell's own coordinates."""
    metal, box = pin_box(child, pin)
    centre = box.center()
    if cell.startswith("inv_") or cell == "delay":
        if pin == "A":
            return Access("pad", centre.x, centre.y, TRACKS)
        # the first output column, which the output bar joins to the others
        column = db.DBox(box.left, box.bottom, box.left + rules.METAL1_WIDTH, box.top)
        return Access("column", column.center().x, centre.y, within(*metal_span(child, "metal1", column)))
    if cell in ("nand2", "nand3"):
        if pin == "Y":
            return Access("spine", centre.x, centre.y, within(box.bottom, box.top))
        if pin == "A":
            return Access("jog", JOG_X, centre.y, TRACKS, box=box)
        # B and C fall towards the nMOS strip, clear of the pMOS output bar
        return Access("pad", centre.x, centre.y, tuple(t for t in TRACKS if t <= centre.y + 0.05), grow=-1)
    raise ValueError(f"no track access for {cell}.{pin}")


def colour(intervals):
    """A track for each (name, left, right, allowed) interval, no two closer than the metal spacing
    on one track; None if there is no such choice."""
    order = sorted(range(len(intervals)), key=lambda index: len(intervals[index][3]))
    chosen = {}

    def clash(first, second):
        return not (intervals[first][2] + rules.METALN_SPACE <= intervals[second][1] or
                    intervals[second][2] + rules.METALN_SPACE <= intervals[first][1])

    def place(position):
        if position == len(order):
            return True
        index = order[position]
        for track in intervals[index][3]:
            if all(chosen[other] != track or not clash(index, other) for other in chosen):
                chosen[index] = track
                if place(position + 1):
                    return True
                del chosen[index]
        return False

    return {intervals[index][0]: chosen[index] for index in chosen} if place(0) else None


def riser(canvas, row, x, y0, y1, grow):
    """Metal2 from a via at y0 to one at y1 (row's own y), grown to the metal's area."""
    low, high = min(y0, y1) - REACH, max(y0, y1) + REACH
    if high - low < LANDING:
        direction = grow or (1 if low < row.height / 2 else -1)
        if direction > 0:
            high = low + LANDING
        else:
            low = high - LANDING
    box = db.DBox(x - STUB / 2, row.y(low), x + STUB / 2, row.y(high))
    return canvas.rect("metal2", box.left, min(box.bottom, box.top), box.right, max(box.bottom, box.top))


def reach(canvas, row, cell_x, item, track):
    """The pin's path up to a Via2 at the track; returns the via's x."""
    kind, x, y = item.kind, cell_x + item.x, item.y
    if kind == "spine":
        cut(canvas, x, row.y(track), "via2")
        return x
    if kind == "jog":
        box = item.box
        low, high = row.y(box.bottom), row.y(box.top)
        canvas.rect("metal1", x - REACH, min(low, high), cell_x + box.left + rules.GRID, max(low, high))
    if kind == "column":
        # The pad reaches the pin's own bar, so that no notch opens between them.
        low, high = min(track - REACH, y), max(track + REACH, y)
        canvas.rect("metal1", x - STUB / 2, row.y(low), x + STUB / 2, row.y(high))
        y = track
    cut(canvas, x, row.y(y), "via1")
    riser(canvas, row, x, y, track, item.grow)
    cut(canvas, x, row.y(track), "via2")
    return x


def line_places(spans, fixed, floor):
    """A channel place for each net from its (low, high) span: fixed nets first, then the others
    from the lowest place whose nets all end or start a spacing away; floor gives a net's
    lowest place."""
    taken = {}
    places = {}

    def free(place, span):
        return all(high + rules.METALN_SPACE <= span[0] or span[1] + rules.METALN_SPACE <= low
                   for low, high in taken.get(place, []))

    for net, place in fixed.items():
        if net in spans:
            places[net] = place
            taken.setdefault(place, []).append(spans[net])
    for net in sorted(spans, key=lambda net: (spans[net][0], net)):
        if net in places:
            continue
        place = next(place for place in itertools.count(floor.get(net, 0)) if free(place, spans[net]))
        places[net] = place
        taken.setdefault(place, []).append(spans[net])
    return places


def draw(layout, sizes=DEFAULT_SIZES, rows=None, name="control"):
    """Clock buffer, input flops, column decoder, WLEN, the write pulses, SE and the sense bias.

    Rows of logic cells, mirrored in pairs as the row decoder's are, stand right of a channel of
    Metal2 lines. Within a row a net runs on a Metal3 track, and a net of several rows drops to its
    channel line. The flops take D and send their outputs back over themselves on Metal4, as in
    the row decoder. CK and WLEN leave at the top under the row decoder's lines, the inputs enter
    at the bottom, and every other output is a Metal3 pin at the end of its driver's row. The
    sense bias fills the lower right corner.
    """
    control_sizes = sizes["control"] if "control" in sizes else SIZES
    items = {item.name: item for item in instances(control_sizes)}
    rows_of = placement(control_sizes)
    canvas = Canvas(layout, name)
    kinds = sorted({item.cell for item in items.values()})
    cells = {cell: draw_leaf(cell, layout, sizes) for cell in kinds}
    widths = {cell: snap(child.cell.dbbox().width()) for cell, child in cells.items()}
    height = snap(cells["flop"].cell.dbbox().height())
    pins = {cell: {pin: pin_box(cells[cell], pin)[1] for pin in port_list(cell) if pin not in SUPPLIES}
            for cell in kinds}
    bottom, top = snap(min(rows_of) * height), snap((max(rows_of) + 1) * height)
    row = {index: Row(index, height) for index in rows_of}
    flop_rows = [index for index, names in rows_of.items() if items[names[0]].cell == "flop"]

    # CELLS IN EACH ROW, x from the first cell
    offset, ends = {}, {}
    for index, names in rows_of.items():
        x = 0.0
        for instance in names:
            offset[instance] = x
            x = snap(x + widths[items[instance].cell])
        ends[index] = x

    # NETS AND THEIR ROWS
    net_rows = {}
    for index, names in rows_of.items():
        for instance in names:
            item = items[instance]
            for net in item.nets:
                net_rows.setdefault(net, set()).add(index)
    bias = items["XBIAS"]
    bias_pd = pins["sense_bias"]["PD"]
    pd_row = int((-bias_pd.center().y) // height)
    net_rows.setdefault(bias.nets[0], set()).add(pd_row)
    channel_nets = {net for net, found in net_rows.items() if len(found) > 1} | set(INPUTS) | {"CK", "WLEN"}
    pin_nets = set(OUTPUTS) - {"CK", "WLEN", "NBIAS", "VSSA"}

    # BIAS PLACE, relative to the first cell of a row
    beside = [index for index in rows_of if index <= 0]
    flop_end = max(ends[index] + QB_REACH for index in flop_rows)
    bias_offset = snap(max(max(ends[index] for index in beside) + BIAS_GAP,
                           max(max(ends[index] for index in rows_of if index > 0), flop_end)
                           - widths["sense_bias"]))

    # TRACKS IN EACH ROW OF GATES
    row_pins, tracks = {}, {}
    for index, names in rows_of.items():
        if index in flop_rows:
            continue
        found = []
        for instance in names:
            item = items[instance]
            for pin, net in zip(port_list(item.cell), item.nets):
                if pin in SUPPLIES:
                    continue
                way = access(item.cell, cells[item.cell], pin)
                found.append((instance, Pin(net, offset[instance] + way.x, way)))
        if index == pd_row:
            local = row[index]
            low, high = sorted(local_y(local, -edge) for edge in (bias_pd.bottom, bias_pd.top))
            way = Access("column", BIAS_PD_X, (low + high) / 2, within(low - REACH, high + REACH))
            found.append(("XBIAS", Pin(bias.nets[0], bias_offset + BIAS_PD_X, way)))
        row_pins[index] = found
        intervals = []
        for net in dict.fromkeys(pin.net for _, pin in found):
            members = [pin for _, pin in found if pin.net == net]
            left = min(pin.x for pin in members) - REACH
            right = max(pin.x for pin in members) + REACH
            if net in channel_nets:
                left = -1e3
            if net in pin_nets:
                right = max(right, ends[index])
            allowed = set(TRACKS)
            for pin in members:
                allowed &= set(pin.access.tracks)
            intervals.append((net, left, right, sorted(allowed)))
        chosen = colour(intervals)
        if chosen is None:
            raise RuntimeError(f"{name}: row {index} ({', '.join(names)}) has no choice of tracks")
        tracks[index] = chosen

    # CHANNEL PLACES from the spans of the lines
    flop_pins = pins["flop"]
    d_y = flop_pins["D"].center().y
    taps = {}
    for index, chosen in tracks.items():
        for net, track in chosen.items():
            if net in channel_nets:
                taps.setdefault(net, []).append(row[index].y(track))
    flop_nets = set()
    for index in flop_rows:
        flop_item = items[rows_of[index][0]]
        d, ck, q = flop_item.nets
        taps.setdefault(d, []).append(row[index].y(d_y))
        taps.setdefault(ck, []).append(row[index].y(flop_pins["CK"].center().y))
        flop_nets.add(d)
        if q in channel_nets:
            taps.setdefault(q, []).append(row[index].y(d_y + FLOP_ROUTE))
            flop_nets.add(q)
        if len(rows_of[index]) > 1:
            qb = items[rows_of[index][1]].nets[1]
            taps.setdefault(qb, []).append(row[index].y(d_y - FLOP_ROUTE))
            flop_nets.add(qb)
    spans = {net: [min(ys) - REACH, max(ys) + REACH] for net, ys in taps.items()}
    for net in INPUTS:
        spans[net][0] = bottom
    for net in ("CK", "WLEN"):
        spans[net][1] = top
    line_at = line_places(spans, FIXED, {net: FLOP_LINES for net in flop_nets})
    count = max(line_at.values()) + 1
    line_x = {net: snap(FIRST_LINE + place * LINE_PITCH) for net, place in line_at.items()}
    x0 = snap(FIRST_LINE + (count - 1) * LINE_PITCH + LINE / 2 + CELL_GAP)
    bias_x = snap(x0 + bias_offset)
    width = snap(bias_x + widths["sense_bias"])

    # CELLS
    for index, names in rows_of.items():
        for instance in names:
            row[index].place(canvas, cells[items[instance].cell], x0 + offset[instance])
    canvas.place(cells["sense_bias"], bias_x, 0, mirror_y=True)

    # ROWS OF GATES: each pin up to its track, the tracks, and the drops to the channel
    outputs = {}
    for index, found in row_pins.items():
        local = row[index]
        for instance, pin in found:
            cell_x = bias_x if instance == "XBIAS" else x0 + offset[instance]
            reach(canvas, local, cell_x, pin.access, tracks[index][pin.net])
        for net, track in tracks[index].items():
            xs = [x0 + pin.x for _, pin in found if pin.net == net]
            left, right = min(xs), max(xs)
            if net in channel_nets:
                left = line_x[net]
                cut(canvas, left, local.y(track), "via2")
            if net in pin_nets:
                right = max(right, x0 + ends[index] - REACH)
            y = local.y(track)
            stub = canvas.rect("metal3", left - REACH, y - STUB / 2, right + REACH, y + STUB / 2)
            if net in pin_nets:
                outputs[net] = db.DBox(stub.right - EDGE_PIN, stub.bottom, stub.right, stub.top)

    # FLOP ROWS
    drawn = drawn_metals(cells["flop"])
    for index in flop_rows:
        flop_item = items[rows_of[index][0]]
        d, ck, q = flop_item.nets
        nets = {"D": d, "CK": ck, "Q": q}
        inverter = None
        if len(rows_of[index]) > 1:
            inverter_item = items[rows_of[index][1]]
            nets["QB"] = inverter_item.nets[1]
            inverter = (x0 + offset[inverter_item.name],
                        {**pins[inverter_item.cell], "width": widths[inverter_item.cell]})
        lines = {net: line_x[net] for net in nets.values() if net in line_x}
        flop_row(canvas, row[index], x0, {"flop": flop_pins, "width": widths["flop"]}, drawn, lines, nets, None,
                 bottom, inverter=inverter)

    # CHANNEL LINES
    lines = {}
    for net, (low, high) in spans.items():
        lines[net] = canvas.rect("metal2", line_x[net] - LINE / 2, low, line_x[net] + LINE / 2, high)

    # RAILS across the channel and their taps on the straps; VDD where the boundary index is even
    straps = {net: canvas.rect("metal4", x - STRAP / 2, bottom, x + STRAP / 2, top) for net, x in STRAPS.items()}
    first, last = min(rows_of), max(rows_of)
    for boundary in range(first, last + 2):
        y = snap(boundary * height)
        net = "VDD" if boundary % 2 == 0 else "VSS"
        starts = [index for index in (boundary - 1, boundary) if first <= index <= last]
        for index in starts:
            low, high = (y - RAIL, y) if index < boundary else (y, y + RAIL)
            canvas.rect("metal1", 0, low, x0 + rules.GRID, high)
        centre = y if len(starts) == 2 else (y - RAIL / 2 if boundary == last + 1 else y + RAIL / 2)
        x = STRAPS[net]
        for via, metal in (("via1", "metal2"), ("via2", "metal3"), ("via3", None)):
            cut(canvas, x, centre, via)
            if metal:
                canvas.rect(metal, x - LANDING / 2, centre - STUB / 2, x + LANDING / 2, centre + STUB / 2)

    # SENSE BIAS SUPPLIES: its VDD rail meets the bottom rail of row -6, and its VSS rail climbs
    # to the rail over row 0 past the end of row 0
    canvas.rect("metal1", x0 + ends[first], bottom, bias_x + rules.GRID, bottom + RAIL)
    vss_top = snap(height + RAIL)
    canvas.rect("metal1", bias_x + BIAS_STRAP[0], -RAIL, bias_x + BIAS_STRAP[1], vss_top)
    canvas.rect("metal1", x0 + ends[1] - rules.GRID, height, bias_x + BIAS_STRAP[1], vss_top)

    # PORTS
    canvas.rect("boundary", 0, bottom, width, top)
    canvas.merge()
    for net in INPUTS:
        box = lines[net]
        canvas.pin("metal2", net, db.DBox(box.left, bottom, box.right, bottom + EDGE_PIN))
    for net in ("CK", "WLEN"):
        box = lines[net]
        canvas.pin("metal2", net, db.DBox(box.left, top - EDGE_PIN, box.right, top))
    for net, box in outputs.items():
        canvas.pin("metal3", net, box)
    for net, pin in (("NBIAS", "NBIAS"), ("VSSA", "VSSA")):
        metal, box = pin_box(cells["sense_bias"], pin)
        canvas.pin(metal, net, db.DBox(bias_x + box.left, -box.top, bias_x + box.right, -box.bottom))
    for net, box in straps.items():
        canvas.pin("metal4", net, box)
    return canvas
