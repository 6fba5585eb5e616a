"""The tile: the array in its column slices, the row decoder on their left and the control block
under the decoder, joined by a routing channel, a clock strip along the bottom and a TopMetal1 grid."""

import dataclasses

import klayout.db as db

from .cells import column_slice, control, row_decoder
from .cells.leaves import pin_box
from .primitives import rules
from .primitives.draw import Canvas, snap
from .primitives.wires import cut

PORTS = "CLK CE PD WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VSS"


def probes(tile, kept):
    """Nets that the trimmed tile brings out for its benches: the far row's word line, SE, and the
    last slice's SO, SOB, CD and CDB."""
    last = tile.columns // tile.mux - 1
    return [f"WL{kept[-1]}", "SE", f"SO{last}", f"SOB{last}", f"CD{last}", f"CDB{last}"]

# STRIP under the control block (um): the clock to the slices' flops, and the edge pins
STRIP = 2.0
CLOCK_Y = 1.0
EDGE_PIN = 1.0

# ROW GAP between the control block's top row and the decoder's bottom row, whose rails differ
ROW_GAP = 0.60

# CHANNEL between the control block and the first slice
CHANNEL_GAP = 0.40              # from the control block to the first line
LINE_PITCH = 0.60               # signal lines on Metal4, pads 0.29 wide
LINE = 0.26
FEED = 4.0                      # VSSA, on Metal3 and Metal4
FEED_TO_SLICE_METAL3 = 0.30     # the feed's Metal3 stops short of the slice's own
FEED_GAP = 0.40                 # between the feed and the first signal line
SLICE_GAP = 0.40                # from the last line to the first slice

# SUPPLY GRID
STRIPE = 2.0                    # TopMetal1, above TM1.a
STRIPES = (("VSS", 16.4), ("VDD", 36.0), ("VSS", 56.0), ("VDD", 76.0), ("VSS", 96.0), ("VDD", 116.0),
           ("VSS", 136.0), ("VDD", 156.0))
TOP_VIA = 0.42                  # TV1.a
TOP_VIA_IN_METAL5 = 0.10        # TV1.c
GRID_PAD = TOP_VIA + 2 * TOP_VIA_IN_METAL5

VIA_ARRAY_SPACE = 0.29         # V2.b1 to V4.b1, taken both ways

# VIA PADS, along the line they sit on
PAD_ACROSS = 0.29               # the via and its endcaps
PAD_ALONG = 0.50                # for the metal area rule

# CONTROL LINES: control port, slice port, and the metal the control port is reached on
TO_SLICES = ([(f"Y_B{k}", f"Y_B{k}") for k in range(4)] + [(f"WS{k}", f"WS{k}") for k in range(4)]
             + [("LOAD_B", "LOAD_B"), ("WEN", "WE"), ("RE", "RE"), ("SE", "SE"), ("NBIAS", "NBIAS")])
STAGGER = {"Y_B0": 0.19, "Y_B1": 0.81, "Y_B2": 0.19, "Y_B3": 0.81,     # via places along pins side by side
           "WEN": 0.19, "LOAD_B": 0.81}


@dataclasses.dataclass
class Floorplan:
    slices: list            # x of each slice
    slice_y: float
    decoder: tuple          # origin
    control: tuple
    width: float
    height: float
    places: dict            # channel line x by control port


def pad(canvas, metal, x, y, vertical=True):
    """A landing for one via on a line, longer along the line for the area rule."""
    across, along = PAD_ACROSS / 2, PAD_ALONG / 2
    if vertical:
        return canvas.rect(metal, x - across, y - along, x + across, y + along)
    return canvas.rect(metal, x - along, y - across, x + along, y + across)


def grid_cut(canvas, x, y):
    """A TopVia1 with its Metal5 landing."""
    half = GRID_PAD / 2
    canvas.rect("metal5", x - half, y - half, x + half, y + half)
    canvas.rect("topvia1", x - TOP_VIA / 2, y - TOP_VIA / 2, x + TOP_VIA / 2, y + TOP_VIA / 2)


def at(instance_origin, box):
    x, y = instance_origin
    return db.DBox(box.left + x, box.bottom + y, box.right + x, box.top + y)


def plan(blocks):
    """Places of the blocks and of the channel lines, from the drawn blocks' pins."""
    slice_box = blocks["slice"].cell.dbbox()
    control_box = blocks["control"].cell.dbbox()
    decoder_box = blocks["decoder"].cell.dbbox()
    control_origin = (0.0, snap(STRIP - control_box.bottom))
    decoder_origin = (0.0, snap(control_origin[1] + control_box.top + ROW_GAP - decoder_box.bottom))

    # the array's first row meets the decoder's: word line 0 at the same height in both
    slice_wl = pin_box(blocks["slice"], "WL0")[1].center().y
    decoder_wl = pin_box(blocks["decoder"], "WL0")[1].center().y
    slice_y = snap(decoder_origin[1] + decoder_wl - slice_wl)

    feed_x = snap(control_box.right + CHANNEL_GAP + FEED / 2)
    places = {"VSSA": feed_x}
    x = snap(feed_x + FEED / 2 + FEED_GAP + LINE / 2)
    for port, _ in TO_SLICES:
        places[port] = x
        x = snap(x + LINE_PITCH)
    first_slice = snap(x - LINE_PITCH + LINE / 2 + SLICE_GAP + PAD_ACROSS / 2)
    slices = [snap(first_slice + index * slice_box.width()) for index in range(blocks["count"])]
    width = snap(slices[-1] + slice_box.width())
    height = snap(slice_y + slice_box.top)
    return Floorplan(slices, slice_y, decoder_origin, control_origin, width, height, places)


def draw(layout, tile, name="tile", kept=None):
    """The whole tile, or with kept row addresses the trimmed tile that has only those rows."""
    rows = list(range(tile.rows)) if kept is None else list(kept)
    sizes = tile.sizes
    count = tile.columns // tile.mux
    canvas = Canvas(layout, name)
    slice_name = "column_slice" if kept is None else "column_slice_trim"
    decoder_name = "row_decoder" if kept is None else "row_decoder_trim"
    blocks = {"slice": column_slice.draw(layout, sizes, rows=len(rows), name=slice_name),
              "decoder": (row_decoder.draw(layout, sizes, rows=tile.rows, name=decoder_name) if kept is None
                          else row_decoder.draw(layout, sizes, rows=tile.rows, name=decoder_name,
                                                kept=tuple(kept))),
              "control": control.draw(layout, sizes),
              "count": count}
    floor = plan(blocks)
    canvas.floor = floor
    canvas.place(blocks["control"], *floor.control)
    canvas.place(blocks["decoder"], *floor.decoder)
    for x in floor.slices:
        canvas.place(blocks["slice"], x, floor.slice_y)

    def control_pin(port):
        return pin_box(blocks["control"], port)

    def slice_pin(port, index=0):
        return pin_box(blocks["slice"], port)[0], at((floor.slices[index], floor.slice_y),
                                                     pin_box(blocks["slice"], port)[1])

    first_slice = floor.slices[0]

    # ACROSS THE ROW GAP: the straps, CK and WLEN
    control_top = floor.control[1] + blocks["control"].cell.dbbox().top
    decoder_bottom = floor.decoder[1] + blocks["decoder"].cell.dbbox().bottom
    for port in ("VDD", "VSS", "CK", "WLEN"):
        metal, box = control_pin(port)
        box = at(floor.control, box)
        canvas.rect(metal, box.left, control_top - rules.GRID, box.right, decoder_bottom + rules.GRID)

    # WORD LINES across the channel, on Metal1 as in the array
    for position, row in enumerate(rows):
        _, box = pin_box(blocks["decoder"], f"WL{position}")
        box = at(floor.decoder, box)
        target = slice_pin(f"WL{position}")[1]
        canvas.rect("metal1", box.right - rules.GRID, target.bottom, first_slice + rules.GRID, target.top)

    # CONTROL LINES: up to Metal5 at the control's pin, along to the channel, down Metal4 to the
    # slice's line, and along it on its own metal to the first slice
    for port, slice_port in TO_SLICES:
        x = floor.places[port]
        metal, source = control_pin(port)
        source = at(floor.control, source)
        if port == "NBIAS":
            # the bias's Metal1 runs on to the channel, clear of the block's other shapes
            y = source.center().y
            canvas.rect("metal1", source.right - rules.GRID, source.bottom, x + PAD_ACROSS / 2, source.top)
            cut(canvas, x, y, "via1")
            pad(canvas, "metal2", x, y)
            cut(canvas, x, y, "via2")
            pad(canvas, "metal3", x, y)
            cut(canvas, x, y, "via3")
            low = y
        else:
            if metal != "metal3":
                raise ValueError(f"control pin {port} is on {metal}, not Metal3")
            y = source.center().y
            via_x = snap(source.left + STAGGER.get(port, 0.5))
            cut(canvas, via_x, y, "via3")
            pad(canvas, "metal4", via_x, y)
            cut(canvas, via_x, y, "via4")
            canvas.rect("metal5", via_x - PAD_ALONG / 2, y - LINE / 2 + 0.03, x + PAD_ACROSS / 2, y + LINE / 2 - 0.03)
            cut(canvas, x, y, "via4")
            low = y
        target_metal, target = slice_pin(slice_port)
        ty = target.center().y
        canvas.rect("metal4", x - LINE / 2, min(low, ty) - PAD_ALONG / 2, x + LINE / 2, max(low, ty) + PAD_ALONG / 2)
        cut(canvas, x, ty, "via3")
        pad(canvas, "metal3", x, ty)
        cut(canvas, x, ty, "via2")
        if target_metal == "metal2":
            canvas.rect("metal2", x - PAD_ACROSS / 2, target.bottom, first_slice + rules.GRID, target.top)
        elif target_metal == "metal1":
            pad(canvas, "metal2", x, ty)
            cut(canvas, x, ty, "via1")
            canvas.rect("metal1", x - PAD_ACROSS / 2, target.bottom, first_slice + rules.GRID, target.top)
        else:
            raise ValueError(f"slice line {slice_port} is on {target_metal}")

    # VSSA FEED: the bias's Metal2 pin on to a wide line of Metal3 and Metal4 in parallel, and along
    # the slices' own line on Metal2 and Metal3, joined to VSS at its foot beside the bias and
    # nowhere else. Via fields along the whole overlaps keep the cuts out of the drop.
    _, source = control_pin("VSSA")
    source = at(floor.control, source)
    x = floor.places["VSSA"]
    left, right = x - FEED / 2, x + FEED / 2
    _, target = slice_pin("VSSA")
    short_of_slice = snap(first_slice - FEED_TO_SLICE_METAL3)
    canvas.rect("metal2", source.right - rules.GRID, source.bottom, right, source.top)
    riser = db.DBox(left, source.bottom, right, target.top)
    for metal in ("metal3", "metal4"):
        canvas.rect(metal, riser.left, riser.bottom, riser.right, riser.top)
    array(canvas, "via2", db.DBox(left, source.bottom, right, source.top))
    array(canvas, "via3", riser)
    run = db.DBox(left, target.bottom, short_of_slice, target.top)
    canvas.rect("metal3", run.left, run.bottom, run.right, run.top)
    canvas.rect("metal2", left, target.bottom, first_slice + rules.GRID, target.top)
    array(canvas, "via2", run)
    join = db.DBox(left, source.bottom, right, source.top)
    array(canvas, "via4", join)
    canvas.rect("metal5", left, source.bottom, right, source.top)
    stripe_y = dict((y, net) for net, y in STRIPES)
    if stripe_y.get(snap(join.center().y)) != "VSS":
        raise ValueError(f"no VSS stripe at the VSSA join, y = {join.center().y:.3f}")
    top_array(canvas, join)

    # CLOCK STRIP: the control's CK line on down to a Metal3 line under the slices' flops. The
    # line's place in the control block is free below its lowest tap.
    ck_pin = pin_box(blocks["control"], "CK")[1]
    ck_x = floor.control[0] + ck_pin.center().x
    ck_low = floor.control[1] + lowest(blocks["control"], "metal2", ck_pin)
    canvas.rect("metal2", ck_x - LINE / 2, CLOCK_Y - PAD_ALONG / 2, ck_x + LINE / 2, ck_low + PAD_ALONG)
    cut(canvas, ck_x, CLOCK_Y, "via2")
    slice_ck = [slice_pin("CK", index)[1] for index in range(count)]
    canvas.rect("metal3", ck_x - PAD_ALONG / 2, CLOCK_Y - LINE / 2, slice_ck[-1].center().x + PAD_ALONG / 2,
                CLOCK_Y + LINE / 2)
    for box in slice_ck:
        canvas.rect("metal2", box.left, CLOCK_Y - PAD_ALONG / 2, box.right, box.bottom + rules.GRID)
        cut(canvas, box.center().x, CLOCK_Y, "via2")

    # EDGE PINS at the bottom: the control's inputs, A[5:2] over the control block on Metal5, D and Q
    for port in control.INPUTS:
        metal, box = control_pin(port)
        box = at(floor.control, box)
        canvas.rect(metal, box.left, 0.0, box.right, box.top)
        canvas.pin(metal, port, db.DBox(box.left, 0.0, box.right, EDGE_PIN))
    for bit in row_decoder.BITS:
        metal, box = pin_box(blocks["decoder"], f"A{bit}")
        box = at(floor.decoder, box)
        y = box.bottom + PAD_ALONG / 2
        cut(canvas, box.center().x, y, "via4")
        canvas.rect("metal5", box.left, 0.0, box.right, y + PAD_ALONG / 2)
        canvas.pin("metal5", f"A{bit}", db.DBox(box.left, 0.0, box.right, EDGE_PIN))
    for index in range(count):
        for port, tile_port in (("D", f"D{index}"), ("Q", f"Q{index}")):
            metal, box = slice_pin(port, index)
            canvas.rect(metal, box.left, 0.0, box.right, box.bottom + rules.GRID)
            canvas.pin(metal, tile_port, db.DBox(box.left, 0.0, box.right, EDGE_PIN))

    # SUPPLY GRID: TopMetal1 stripes across the tile, onto the blocks' straps
    straps = {net: at(floor.control, pin_box(blocks["control"], net)[1]).center().x for net in ("VDD", "VSS")}
    slice_straps = {"VDD": column_slice.VDD_X, "VSS": column_slice.VSS_X}
    decoder_top = floor.decoder[1] + blocks["decoder"].cell.dbbox().top
    for net, y in STRIPES:
        if y + STRIPE / 2 > floor.height:
            continue
        box = canvas.rect("topmetal1", 0.0, y - STRIPE / 2, floor.width, y + STRIPE / 2)
        canvas.pin("topmetal1", net, box)
        if y + GRID_PAD / 2 < decoder_top:
            # the TopVia1 keeps TV1.d from the tile's edge, on a Metal5 landing over the strap's via
            x = max(straps[net], TOP_VIA / 2 + TOP_VIA)
            cut(canvas, straps[net], y, "via4")
            canvas.rect("metal5", straps[net] - PAD_ACROSS / 2, y - GRID_PAD / 2, x + GRID_PAD / 2, y + GRID_PAD / 2)
            grid_cut(canvas, x, y)
        if y - GRID_PAD / 2 > floor.slice_y:
            for slice_x in floor.slices:
                for column in range(column_slice.COLUMNS):
                    grid_cut(canvas, slice_x + column * sizes["bitcell"].cell_width + slice_straps[net], y)

    # PROBES for the benches: the measured row's word line at its driver, and the last slice's lines.
    # The trimmed tile, which the benches run, has them as ports, so that lvs holds each label.
    last = count - 1
    mark = canvas.label if kept is None else (lambda metal, text, x, y: canvas.pin(metal, text, probe_box))
    _, probe_box = pin_box(blocks["decoder"], f"WL{len(rows) - 1}")
    probe_box = at(floor.decoder, probe_box)
    mark("metal1", f"WL{rows[-1]}", probe_box.center().x, probe_box.center().y)
    for port in ("SO", "SOB", "CD", "CDB", "SE"):
        metal, probe_box = slice_pin(port, last)
        text = "SE" if port == "SE" else f"{port}{last}"
        mark(metal, text, probe_box.center().x, probe_box.center().y)

    canvas.rect("boundary", 0.0, 0.0, floor.width, floor.height)
    return canvas


def grid(box, pitch, margin):
    """Centres of cuts at a pitch filling a box, margin in from its edges."""
    columns = int((box.width() - 2 * margin) / pitch + 1e-9) + 1
    rows_ = int((box.height() - 2 * margin) / pitch + 1e-9) + 1
    x0 = snap(box.center().x - (columns - 1) * pitch / 2)
    y0 = snap(box.center().y - (rows_ - 1) * pitch / 2)
    return [(x0 + i * pitch, y0 + j * pitch) for i in range(columns) for j in range(rows_)]


def array(canvas, name, box):
    """Via cuts filling a box at the via spacing, a via endcap in from its edges."""
    for x, y in grid(box, rules.VIA1 + VIA_ARRAY_SPACE, rules.VIA1 / 2 + rules.VIA_ENDCAP):
        cut(canvas, x, y, name)


def top_array(canvas, box):
    """TopVia1 cuts filling a Metal5 box, TV1.c in from its edges."""
    for x, y in grid(box, 2 * TOP_VIA, TOP_VIA / 2 + TOP_VIA):      # TV1.d, the larger enclosure
        canvas.rect("topvia1", x - TOP_VIA / 2, y - TOP_VIA / 2, x + TOP_VIA / 2, y + TOP_VIA / 2)


def lowest(block, metal, pin):
    """Bottom of the block's shape on metal that holds the pin box."""
    region = db.Region(block.cell.begin_shapes_rec(block.layer(metal))).merged()
    probe = db.Region(pin.to_itype(block.layout.dbu))
    found = [polygon.bbox().to_dtype(block.layout.dbu).bottom for polygon in region.interacting(probe).each()]
    if len(found) != 1:
        raise ValueError(f"{len(found)} shapes of {block.cell.name} on {metal} hold its pin at {pin}")
    return found[0]


def netlist(tile, name="tile", kept=None):
    """The tile's subcircuit: the control block, the row decoder and a column slice for each bit.

    VSSA is VSS here, since the layout joins the two once beside the sense bias. With kept row
    addresses it is the trimmed tile, whose slices have only those rows, in that order.
    """
    rows = list(range(tile.rows)) if kept is None else list(kept)
    slice_name = "column_slice" if kept is None else "column_slice_trim"
    decoder_name = "row_decoder" if kept is None else "row_decoder_trim"
    count = tile.columns // tile.mux
    words = " ".join(f"WL{row}" for row in rows)
    columns = range(column_slice.COLUMNS)
    ports = PORTS if kept is None else PORTS + " " + " ".join(probes(tile, rows))
    lines = [f".subckt {name} {ports}",
             "XCONTROL CLK CE WE A0 A1 PD CK WLEN " + " ".join(f"Y_B{k}" for k in columns) + " "
             + " ".join(f"WS{k}" for k in columns) + " LOAD_B WEN RE SE NBIAS VSS VDD VSS control",
             f"XDECODER A2 A3 A4 A5 CK WLEN {words} VDD VSS {decoder_name}"]
    for index in range(count):
        lines_ = " ".join(f"DL{k}_{index} DLB{k}_{index}" for k in columns)
        selects = " ".join(f"Y_B{k}" for k in columns) + " " + " ".join(f"WS{k}" for k in columns)
        lines.append(f"XSLICE{index} {words} {lines_} LOAD_B {selects} CD{index} CDB{index} SO{index} SOB{index} "
                     f"RE NBIAS VSS D{index} WEN SE CK Q{index} VDD VSS {slice_name}")
    return "\n".join(lines + [".ends"]) + "\n"
