import math

import klayout.db as db

from ..primitives import rules
from ..primitives.draw import Canvas, snap
from ..primitives.marks import pitch
from ..primitives.wires import cut, pad_half
from .flop_row import LANDING, QB_X, REACH, STUB, drawn_metals, flop_row, hstub
from .leaves import DEFAULT_SIZES, draw_leaf, pin_box

ROWS = 16
BELOW = 12                          # rows of predecoders and flops under row 0
BITS = (2, 3, 4, 5)                 # A[5:2]; A[3:2] make PA, A[5:4] make PB

# CHANNEL (um): Metal2 lines left of the gates, left to right; two nets share a place where the
# first ends below the row that the second starts in
LINES = ("PB0", "PB1", "PB2", "PB3", "Q2", "QB2", "Q3", "QB3", "Q4 PA0", "QB4 PA1", "Q5 PA2", "QB5 PA3", "CK", "WLEN")
LINE = 0.26
LINE_PITCH = LINE + rules.METALN_SPACE
SHORTEST_LINE = snap(math.ceil(rules.METAL2_AREA / LINE / rules.GRID) * rules.GRID)
FIRST_LINE = 1.90
CELL_GAP = 0.30                     # from the last line to the cells under the rows
STRAPS = {"VDD": 0.40, "VSS": 1.15}    # Metal4, each rail tapped at its left end
STRAP = 0.50

# VIAS AND STUBS
RAIL = 0.26

# PLACES IN A ROW (um, up from the row's own bottom edge in its own orientation)
C_DROP = 0.625              # nand3: C falls to a Metal3 stub under B's
NOR_OUT_Y = 1.55            # nor2: Y leaves its spine above A's stub
NOR_B_Y = 0.45              # and B below it, from a via beyond the cell
NOR_B_X = 0.40

def kept_rows(rows=ROWS, kept=None):
    """The addresses of the drawn word rows, bottom up; every address when kept is None."""
    if kept is None:
        return tuple(range(rows))
    kept = tuple(kept)
    outside = [address for address in kept if not isinstance(address, int) or not 0 <= address < rows]
    if outside:
        raise ValueError(f"row address {outside[0]!r} is outside 0 to {rows - 1}")
    repeated = sorted({address for address in kept if kept.count(address) > 1})
    if repeated:
        raise ValueError(f"row address {repeated[0]} is kept twice")
    if not kept or len(kept) % 2:
        raise ValueError(f"{len(kept)} kept rows will not do, because rows are mirrored in pairs")
    return kept

def ports(rows=ROWS, kept=None):
    words = " ".join(f"WL{place}" for place in range(len(kept_rows(rows, kept))))
    return f"A2 A3 A4 A5 CK WLEN {words} VDD VSS"

def predecoded(row):
    """The predecoded lines of a row: PA from A[3:2] and PB from A[5:4]."""
    return f"PA{row & 3}", f"PB{row >> 2}"

def nor_inputs(line):
    """Flop outputs on the NOR of a predecoded line, low bit first: the true output where the
    line's bit is 0 and the complement where it is 1, so the NOR is high on its own code only."""
    group, code = line[:2], int(line[2:])
    low = 2 if group == "PA" else 4
    return tuple(f"{'QB' if code >> index & 1 else 'Q'}{low + index}" for index in range(2))

def line_x(net):
    for index, names in enumerate(LINES):
        if net in names.split():
            return snap(FIRST_LINE + index * LINE_PITCH)
    raise KeyError(net)

class Row:
    """One row of cells; even rows (counting from row 0 of the array) are drawn upside down."""

    def __init__(self, index, height):
        self.index, self.height = index, height
        self.bottom = snap(index * height)
        self.mirrored = index % 2 == 0

    def y(self, local):
        return snap(self.bottom + (self.height - local if self.mirrored else local))

    def place(self, canvas, child, x):
        if self.mirrored:
            return canvas.place(child, x, self.bottom + self.height, mirror_y=True)
        return canvas.place(child, x, self.bottom)

    def box(self, x, box):
        """A box of a child placed at x, in this cell's coordinates."""
        low, high = self.y(box.bottom), self.y(box.top)
        return db.DBox(x + box.left, min(low, high), x + box.right, max(low, high))

def landing(canvas, metal, x, row, y0, y1, grow=1):
    """A vertical landing from a via at y0 to one at y1 (in the row's own y), at least the metal's
    area; a short one grows up (grow 1) or down (grow -1) in the row's own orientation."""
    low, high = min(y0, y1) - REACH, max(y0, y1) + REACH
    if high - low < LANDING:
        if grow > 0:
            high = low + LANDING
        else:
            low = high - LANDING
    return canvas.rect(metal, x - STUB / 2, row.y(low), x + STUB / 2, row.y(high))

def draw(layout, sizes=DEFAULT_SIZES, rows=ROWS, name="row_decoder", kept=None):
    """Flops of A[5:2], two 2-to-4 predecoders and a NAND3 row gate with a word driver for each row.

    Row r of the array spans y = r Hb to (r + 1) Hb, mirrored as the array's rows are; the
    predecoders and flops are rows -1 to -12 beneath them. The predecoded lines, WLEN, CK and the
    flop outputs run on Metal2 in a channel at the left, and every gate reaches them through a
    stub on Metal1 or Metal3. The supply rails reach Metal4 straps at the left edge.

    kept names the addresses whose word rows are drawn, at places 0, 1, ... from the bottom; each
    row gate decodes its own address, and its word line is named after its place, as the trimmed
    slice names its rows, so that the geometry check holds both as blocks of rows.
    """
    if rows != ROWS:
        raise ValueError(f"A[5:2] select 16 rows, not {rows}")
    addresses = kept_rows(rows, kept)
    canvas = Canvas(layout, name)
    cells = {cell: draw_leaf(cell, layout, sizes) for cell in ("nand3", "word_driver", "nor2", "flop", "inv_1")}
    widths = {cell: snap(child.cell.dbbox().width()) for cell, child in cells.items()}
    height = snap(cells["nand3"].cell.dbbox().height())
    for cell, child in cells.items():
        if abs(child.cell.dbbox().height() - height) > 1e-6:
            raise ValueError(f"{cell} is not one row high")
    pins = {cell: {net: pin_box(cells[cell], net)[1] for net in nets.split()}
            for cell, nets in (("nand3", "A B C Y"), ("word_driver", "A WL"), ("nor2", "A B Y"),
                               ("flop", "D CK Q"), ("inv_1", "A Y"))}
    taps = {}          # net: y of every stub on its line

    def tap(net, y):
        taps.setdefault(net, []).append(snap(y))

    def from_channel(net, cell_x, pad, row):
        """A Metal1 stub from the net's channel line to a cell's input pad, at the pad's height."""
        y = row.y(pad.center().y)
        canvas.rect("metal1", line_x(net) - REACH, y - STUB / 2, cell_x + pad.left + rules.GRID, y + STUB / 2)
        cut(canvas, line_x(net), y, "via1")
        tap(net, y)

    # WIDTH: the flop rows set it, and the word rows sit at the right edge
    low_x = snap(line_x("WLEN") + LINE / 2 + CELL_GAP)
    inverter_x = snap(low_x + widths["flop"])
    qb_x = snap(inverter_x + widths["inv_1"] + QB_X)
    width = snap(max(qb_x + pad_half(), low_x + widths["nand3"] + widths["word_driver"]) + rules.GRID)
    row_x = snap(width - widths["nand3"] - widths["word_driver"])
    driver_x = snap(row_x + widths["nand3"])

    # WORD ROWS
    word_lines = {}
    for index, address in enumerate(addresses):
        row = Row(index, height)
        row.place(canvas, cells["nand3"], row_x)
        row.place(canvas, cells["word_driver"], driver_x)
        gate = pins["nand3"]
        plain, high = predecoded(address)

        from_channel("WLEN", row_x, gate["A"], row)

        b = gate["B"].center()
        c = gate["C"].center()
        for point, via2_y, net in ((b, b.y, plain), (c, c.y - C_DROP, high)):
            x = row_x + point.x
            cut(canvas, x, row.y(point.y), "via1")
            landing(canvas, "metal2", x, row, point.y, via2_y, grow=-1)
            cut(canvas, x, row.y(via2_y), "via2")
            hstub(canvas, "metal3", line_x(net), x, row.y(via2_y))
            cut(canvas, line_x(net), row.y(via2_y), "via2")
            tap(net, row.y(via2_y))

        # row gate output to the driver: along the top of the spine, down onto the driver's input
        spine = gate["Y"]
        a = pins["word_driver"]["A"].center()
        x = driver_x + a.x
        canvas.rect("metal2", row_x + spine.left, row.y(spine.top - STUB), x + STUB / 2, row.y(spine.top))
        canvas.rect("metal2", x - STUB / 2, row.y(a.y - REACH), x + STUB / 2, row.y(spine.top))
        cut(canvas, x, row.y(a.y), "via1")
        box = row.box(driver_x, pins["word_driver"]["WL"])
        word_lines[address] = canvas.rect("metal1", box.right - 0.3, box.bottom, box.right, box.top)

    # PREDECODERS, rows -1 to -8: PA3 at the top, PB0 at the bottom
    order = [f"PA{code}" for code in range(4)] + [f"PB{code}" for code in range(4)]
    for place, line in enumerate(order):
        row = Row(-1 - place, height)
        row.place(canvas, cells["nor2"], low_x)
        gate = pins["nor2"]
        first, second = nor_inputs(line)

        a = gate["A"].center()
        x, y = low_x + a.x, row.y(a.y)
        cut(canvas, x, y, "via1")
        landing(canvas, "metal2", x, row, a.y, a.y)
        cut(canvas, x, y, "via2")
        hstub(canvas, "metal3", line_x(first), x, y)
        cut(canvas, line_x(first), y, "via2")
        tap(first, y)

        b = gate["B"].center()
        x, y, low = snap(low_x + widths["nor2"] + NOR_B_X), row.y(b.y), row.y(NOR_B_Y)
        canvas.rect("metal1", low_x + gate["B"].left, y - STUB / 2, x + REACH, y + STUB / 2)
        cut(canvas, x, y, "via1")
        landing(canvas, "metal2", x, row, b.y, NOR_B_Y)
        cut(canvas, x, low, "via2")
        hstub(canvas, "metal3", line_x(second), x, low)
        cut(canvas, line_x(second), low, "via2")
        tap(second, low)

        x, y = low_x + gate["Y"].center().x, row.y(NOR_OUT_Y)
        cut(canvas, x, y, "via2")
        hstub(canvas, "metal3", line_x(line), x, y)
        cut(canvas, line_x(line), y, "via2")
        tap(line, y)

    # FLOPS, rows -9 to -12: A2 at the top
    drawn = drawn_metals(cells["flop"])
    flop_pins = {"flop": pins["flop"], "width": widths["flop"]}
    inverter_pins = {**pins["inv_1"], "width": widths["inv_1"]}
    port_lines = {}
    for place, bit in enumerate(BITS):
        row = Row(-9 - place, height)
        row.place(canvas, cells["flop"], low_x)
        row.place(canvas, cells["inv_1"], inverter_x)
        nets = {"D": f"A{bit}", "CK": "CK", "Q": f"Q{bit}", "QB": f"QB{bit}"}
        lines = {net: line_x(net) for net in nets.values() if net != f"A{bit}"}
        port_lines[f"A{bit}"], found = flop_row(canvas, row, low_x, flop_pins, drawn, lines, nets,
                                                line_x(f"PB{place}"), -BELOW * height,
                                                inverter=(inverter_x, inverter_pins))
        for net, places in found.items():
            for y in places:
                tap(net, y)

    bottom, top = snap(-BELOW * height), snap(len(addresses) * height)

    # CHANNEL LINES, from their lowest to their highest stub; CK and WLEN run on down to the bottom edge.
    # A predecoded line that no drawn row takes has its predecoder's stub alone, so it is lengthened
    # upwards to the Metal2 area; the net sharing its place ends below it.
    lines = {}
    for net, places in taps.items():
        low = bottom if net in ("CK", "WLEN") else min(places) - REACH
        high = max(max(places) + REACH, low + SHORTEST_LINE)
        lines[net] = canvas.rect("metal2", line_x(net) - LINE / 2, low, line_x(net) + LINE / 2, high)

    # RAILS across the channel and their taps on the straps; VDD where the boundary index is even
    straps = {net: canvas.rect("metal4", x - STRAP / 2, bottom, x + STRAP / 2, top) for net, x in STRAPS.items()}
    for boundary in range(-BELOW, len(addresses) + 1):
        y = snap(boundary * height)
        net = "VDD" if boundary % 2 == 0 else "VSS"
        starts = [(index, row_x if index >= 0 else low_x) for index in (boundary - 1, boundary)
                  if -BELOW <= index < len(addresses)]
        for index, start in starts:
            low, high = (y - RAIL, y) if index < boundary else (y, y + RAIL)
            canvas.rect("metal1", 0, low, start + rules.GRID, high)
        centre = y if len(starts) == 2 else (y - RAIL / 2 if boundary == len(addresses) else y + RAIL / 2)
        x = STRAPS[net]
        for via, metal in (("via1", "metal2"), ("via2", "metal3"), ("via3", None)):
            cut(canvas, x, centre, via)
            if metal:
                canvas.rect(metal, x - LANDING / 2, centre - STUB / 2, x + LANDING / 2, centre + STUB / 2)

    # PORTS
    canvas.rect("boundary", 0, bottom, width, top)
    canvas.merge()
    pitch(canvas, "rows")
    for net in ("A2", "A3", "A4", "A5"):
        box = port_lines[net]
        canvas.pin("metal4", net, db.DBox(box.left, bottom, box.right, bottom + 1.0))
    for net in ("CK", "WLEN"):
        box = lines[net]
        canvas.pin("metal2", net, db.DBox(box.left, bottom, box.right, bottom + 1.0))
    for address, box in word_lines.items():
        canvas.pin("metal1", f"WL{addresses.index(address)}", box)
    for net, box in straps.items():
        canvas.pin("metal4", net, box)
    return canvas
