from dataclasses import dataclass

import klayout.db as db

from ..primitives import rules
from ..primitives.draw import Canvas, snap
from ..primitives.mirror import BAR, BAR_GAP, COLUMN_END, VIA_PAD, VIA_REACH, gate_bar, mark_gates
from ..primitives.mos import column, poly_contact, strip
from ..primitives.ties import tie
from ..primitives.wires import cut, stack
from . import bitcell, hbt_sense
from .column import close

PORTS = "SO SOB SE Q QB VDD VSS"


@dataclass(frozen=True)
class LatchSizes:
    input_width: float = 1.0        # per finger
    input_length: float = 0.5
    input_fingers: int = 4          # per side, A A B B B B A A with a dummy at each end
    tail_width: float = 0.5
    tail_length: float = 0.4
    precharge_width: float = 1.0    # pMOS on FS and FR
    reset_width: float = 2.0        # stage 2, all at latch_length
    cross_n_width: float = 1.0      # cross-coupled pair of stage 2
    cross_p_width: float = 3.0
    switch_width: float = 3.0       # pMOS tail of stage 2, per finger, two fingers
    latch_length: float = 0.26
    logic_n_width: float = 0.5      # SE inverter, output inverters and NAND2 latch
    logic_p_width: float = 1.0
    logic_length: float = 0.13


SIZES = LatchSizes()

# OUTLINE (um)
RAIL = 0.40
PIN = 0.24                      # Metal3 pins and risers
PIN_LENGTH = 1.0
def input_x(bitcell=bitcell.SIZES):
    """x of the SOB and SO inputs, under the buses of hbt_sense's first column of units."""
    return {net: snap(hbt_sense.unit_columns(bitcell)[0] + hbt_sense.BUS[net]) for net in ("SOB", "SO")}


INPUT_X = input_x()
EDGE = 0.10                     # routing metal inside the side edges
WIDE_SPACE = 0.22               # M1.e, source bar to the VSS rail

# ROUTING
TRACK = VIA_PAD                 # Metal2 tracks, as tall as a Via1 pad
TRACK_PITCH = TRACK + rules.METAL2_SPACE
STUB = VIA_PAD                  # Metal1 from a terminal to its track
STUB_PITCH = STUB + rules.METAL1_SPACE
RISER_PITCH = PIN + rules.METAL3_SPACE
GATE_OUT = 0.40                 # poly contact centre beyond the diffusion, clear of the column ends
TRACK_MARGIN = 0.35             # first track centre from a channel edge
TRACK_MIN = rules.METAL2_AREA / TRACK

# ROWS: (strip, x, kind, width keys, length key, column nets, gate nets). FS, A and SB lie
# left of the pair's centre line and FR, B and RB as their mirror images, because a tenth of a
# femtofarad more on one side of FS and FR, or of A and B, shifts the offset by about a millivolt.
CENTRE = 5.0
N_ROW = [
    ("set_n", 2.36, "n", ("logic_n",), "logic", ["SB", "VSS"], ["A"]),
    ("stage2_n", 3.57, "n", ("reset", "cross_n", "cross_n", "reset"), "latch", ["VSS", "A", "VSS", "B", "VSS"],
     ["FS", "B", "A", "FR"]),
    ("reset_n", 6.83, "n", ("logic_n",), "logic", ["VSS", "RB"], ["B"]),
    ("se_n", 8.30, "n", ("logic_n",), "logic", ["VSS", "SEB"], ["SE"]),
    ("nand_n", 10.35, "n", ("logic_n",) * 4, "logic", ["Q", "NQ", "VSS", "NB", "QB"], ["QB", "SB", "RB", "Q"]),
]
P_ROW = [
    ("precharge_s", 0.60, "p", ("precharge",), "logic", ["FS", "VDD"], ["SE"]),
    ("set_p", 1.76, "p", ("logic_p",), "logic", ["SB", "VDD"], ["A"]),
    ("switch_a", 2.92, "p", ("switch",), "latch", ["VDD", "T2"], ["SEB"]),
    ("cross_p", 4.21, "p", ("cross_p",) * 2, "latch", ["A", "T2", "B"], ["B", "A"]),
    ("switch_b", 6.14, "p", ("switch",), "latch", ["T2", "VDD"], ["SEB"]),
    ("reset_p", 7.43, "p", ("logic_p",), "logic", ["VDD", "RB"], ["B"]),
    ("precharge_r", 8.59, "p", ("precharge",), "logic", ["VDD", "FR"], ["SE"]),
    ("se_p", 9.75, "p", ("logic_p",), "logic", ["VDD", "SEB"], ["SE"]),
    ("nand_q_p", 10.90, "p", ("logic_p",) * 2, "logic", ["Q", "VDD", "Q"], ["QB", "SB"]),
    ("nand_qb_p", 12.55, "p", ("logic_p",) * 2, "logic", ["QB", "VDD", "QB"], ["RB", "Q"]),
]
INTERNAL = {"NQ", "NB"}         # series nodes inside a strip
ROW_GAP = 0.30                  # diffusion of one strip to the next, past Act.b
NTAP_UNDER = ("switch_a", "reset_p", "nand_qb_p")     # strips whose VDD column carries an n-well tie
NTAP_WIDTH = 0.50
PTAPS = ((0.30, 1.20), (2.20, 6.40), (7.30, 9.60), (12.20, 14.30))

# Track order of each channel. A and B, and FS and FR, lie where no other net's stub crosses
# them, with an empty track between them and the other nets.
ORDER = {"upper": ["SO", "SOB", "SE", None, "A", "B", None, ("FS", "FR"), None],
         "middle_n": [("A", "B"), None],
         "middle_p": ["A", "B", None],
         "lower": [("A", "B"), ("FS", "FR"), None]}

# Metal3 risers join the tracks of one net in different channels. Q and QB run on to the
# bottom edge as pins, and VSS up to the top rail.
RISERS = {"FS": 3.60, "A": 4.20, "B": 5.80, "FR": 6.40, "SEB": 8.20, "SE": 8.70, "SB": 9.20, "RB": 9.70,
          "Q": 10.60, "QB": 13.05, "VSS": 14.70}


def width_of(sizes, key):
    return {"reset": sizes.reset_width, "cross_n": sizes.cross_n_width, "cross_p": sizes.cross_p_width,
            "precharge": sizes.precharge_width, "switch": sizes.switch_width, "logic_n": sizes.logic_n_width, "logic_p": sizes.logic_p_width}[key]


def length_of(sizes, key):
    return {"latch": sizes.latch_length, "logic": sizes.logic_length}[key]


@dataclass
class Stub:
    net: str
    x: float
    edge: float = 0.0           # y where the stub leaves its terminal


class Channel:
    """Metal2 tracks between two rows, fed by Metal1 stubs from above or below and by Metal3 risers."""

    def __init__(self, name, gates_below=False):
        self.name = name
        self.gates_below = gates_below      # a row's gate contacts stand in the channel's lower part
        self.above, self.below = [], []
        self.risers = {}
        self.extra = {}                     # net: more x that its track must reach
        self.tracks = {}                    # net: (index, x0, x1)
        self.top = None

    def nets(self):
        return sorted({stub.net for stub in self.above + self.below} | set(self.risers) | set(self.extra))

    def assign(self, order=()):
        """Tracks of the nets: order names the first tracks (a net, a tuple of nets that share a
        track, or None for an empty one), and the other nets are packed below them, leftmost first."""
        spans = {}
        for net in self.nets():
            xs = [stub.x for stub in self.above + self.below if stub.net == net] + self.extra.get(net, [])
            if net in self.risers:
                xs.append(self.risers[net])
            left, right = min(xs) - VIA_REACH / 2, max(xs) + VIA_REACH / 2
            if right - left < TRACK_MIN:
                middle = (left + right) / 2
                left, right = middle - TRACK_MIN / 2 - rules.GRID, middle + TRACK_MIN / 2 + rules.GRID
            spans[net] = (snap(left), snap(right))
        ends = []
        for index, entry in enumerate(order):
            nets = [net for net in ((entry,) if isinstance(entry, str) else entry or ()) if net in spans]
            nets.sort(key=lambda net: spans[net][0])
            for first, second in zip(nets, nets[1:]):
                if spans[first][1] + rules.METAL2_SPACE > spans[second][0]:
                    raise ValueError(f"channel {self.name}: {first} and {second} overlap on one track")
            for net in nets:
                self.tracks[net] = (index,) + spans[net]
            ends.append(1e9)
        for net in sorted((net for net in spans if net not in self.tracks), key=lambda net: spans[net][0]):
            left, right = spans[net]
            free = [index for index, end in enumerate(ends) if index >= len(order) and end + rules.METAL2_SPACE < left]
            index = free[0] if free else len(ends)
            if index == len(ends):
                ends.append(right)
            else:
                ends[index] = right
            self.tracks[net] = (index, left, right)

    def height(self):
        count = 1 + max(index for index, _, _ in self.tracks.values())
        below = GATE_OUT + TRACK_MARGIN if self.gates_below else TRACK_MARGIN
        return snap(TRACK_MARGIN + (count - 1) * TRACK_PITCH + below)

    def track_y(self, net):
        return snap(self.top - TRACK_MARGIN - self.tracks[net][0] * TRACK_PITCH)

    def spans(self):
        """(stub, low, high) of every stub's Metal1, from its terminal to its track."""
        found = []
        for stub in self.above + self.below:
            y = self.track_y(stub.net)
            low, high = sorted((stub.edge, y))
            found.append((stub, low - (VIA_REACH / 2 if y == low else 0), high + (VIA_REACH / 2 if y == high else 0)))
        return found

    def check(self):
        """Stubs of different nets must keep the Metal1 space wherever their spans meet."""
        spans = self.spans()
        for index, (first, low, high) in enumerate(spans):
            for second, other_low, other_high in spans[index + 1:]:
                if first.net != second.net and abs(first.x - second.x) < STUB_PITCH - 1e-9 \
                        and low < other_high + rules.METAL1_SPACE and other_low < high + rules.METAL1_SPACE:
                    raise ValueError(f"channel {self.name}: stubs of {first.net} at x {first.x:.3f} and "
                                     f"{second.net} at x {second.x:.3f} meet")


def places(x, count, length):
    """Column and gate centres of a strip of count fingers that starts at x."""
    pitch = length + 2 * rules.CONT_TO_GATE + rules.CONT
    first = x + rules.CONT_IN_ACTIV + rules.CONT / 2
    columns = [snap(first + index * pitch) for index in range(count + 1)]
    gates = [snap(first + rules.CONT / 2 + rules.CONT_TO_GATE + length / 2 + index * pitch) for index in range(count)]
    return columns, gates


def row_top(row, sizes):
    return max(width_of(sizes, key) for *_, keys, _, _, _ in row for key in keys)


def terminals(row, sizes):
    """(gate stubs, column stubs) of a row by x alone; strips must keep the diffusion space
    and leave room for the stubs of their end columns."""
    gate_stubs, column_stubs = [], []
    end = None
    for name, x, kind, keys, length_key, column_nets, gate_nets in row:
        length = length_of(sizes, length_key)
        columns, gates = places(x, len(keys), length)
        if end is not None and x < end + ROW_GAP - 1e-9:
            raise ValueError(f"strip {name} starts at {x} um, within {ROW_GAP} um of the strip before it")
        end = columns[-1] + rules.CONT / 2 + rules.CONT_IN_ACTIV
        column_stubs += [Stub(net, centre) for net, centre in zip(column_nets, columns) if net not in INTERNAL]
        gate_stubs += [Stub(net, centre) for net, centre in zip(gate_nets, gates)]
    return gate_stubs, column_stubs


def draw_row(canvas, row, y, sizes):
    """Strips of one row standing on y, contacts up each column and a poly
    contact above the tallest strip for each gate. Returns the pSD of its pMOS strips."""
    top = y + row_top(row, sizes)
    pad = snap(top + GATE_OUT)
    boxes = []
    for name, x, kind, keys, length_key, column_nets, gate_nets in row:
        widths = [width_of(sizes, key) for key in keys]
        length = length_of(sizes, length_key)
        result = strip(canvas, x, y, widths, kind, length=length, poly_above=pad + BAR / 2)
        columns, gates = places(x, len(widths), length)
        if any(abs(a - (b0 + b1) / 2) > 1e-6 for a, (b0, b1) in zip(gates, result.gates)):
            raise AssertionError(f"{name}: gate places disagree with the strip")
        if result.psd is not None:
            boxes.append(result.psd)
        for index, centre in enumerate(columns):
            # where the widths step, contacts stop at the narrower finger
            near = [widths[finger] for finger in (index - 1, index) if 0 <= finger < len(widths)]
            line = column(canvas, centre - rules.CONT / 2, y, y + min(near), first=result.contact_y[0])
            if column_nets[index] in INTERNAL:
                # a lone contact under a via-wide strap would break the Metal1 area rule
                line = db.DBox(line.left, y + COLUMN_END, line.right, y + min(near) - COLUMN_END)
            canvas.rect("metal1", centre - STUB / 2, line.bottom, centre + STUB / 2, line.top)
        for centre in gates:
            poly_contact(canvas, centre, pad)
    return boxes


def draw_pair(layout, name, sizes):
    """Input pair A A B B B B A A with a dummy at each end, in its own cell so that its marks stay.

    Side A has its gates on SO and drains on FS, side B on SOB and FR. The sources (X) and the
    dummy gates meet on a Metal1 bar above the strip, the gates of each side on poly bars under
    it, and the drains on Metal2 tracks across the middle of the strip.
    """
    core = Canvas(layout, f"{name}_pair")
    half = sizes.input_fingers // 2
    drains = ["FS"] * half + ["FR"] * sizes.input_fingers + ["FS"] * half
    nets = ["X"] + _column_nets(drains) + ["X"]
    width, length = sizes.input_width, sizes.input_length
    bar_top = snap(-BAR_GAP)
    result = strip(core, 0, 0, [width] * (len(drains) + 2), "n", length=length, poly_below=bar_top - BAR)
    top = result.top

    # COLUMNS: sources up to the bar, drains as wide as a via pad
    bar_bottom = snap(top + BAR_GAP)
    lines = []
    for (x0, _), net in zip(result.contacts, nets):
        line = column(core, x0, 0, top, first=result.contact_y[0])
        centre = (line.left + line.right) / 2
        if net == "X":
            lines.append(core.rect("metal1", line.left, line.bottom, line.right, bar_bottom))
        else:
            lines.append(core.rect("metal1", centre - VIA_PAD / 2, line.bottom, centre + VIA_PAD / 2, line.top))
    source = core.rect("metal1", lines[0].left, bar_bottom, lines[-1].right, bar_bottom + BAR)
    dummies = [result.gates[0], result.gates[-1]]
    for x0, x1 in dummies:
        core.rect("gatpoly", x0, top, x1, bar_bottom + BAR)
        poly_contact(core, (x0 + x1) / 2, bar_bottom + BAR / 2)

    # GATE BARS: A, B, A
    active = result.gates[1:-1]
    groups = [("SO", active[:half]), ("SOB", active[half:half + sizes.input_fingers]), ("SO", active[-half:])]
    bars = [(net, gate_bar(core, fingers[0][0], fingers[-1][1], bar_top - BAR)) for net, fingers in groups]

    # DRAIN TRACKS
    tracks = {}
    for offset, net in ((TRACK_PITCH / 2, "FS"), (-TRACK_PITCH / 2, "FR")):
        track_y = snap(width / 2 + offset)
        xs = [(line.left + line.right) / 2 for line, node in zip(lines, nets) if node == net]
        for x in xs:
            cut(core, x, track_y, "via1")
        tracks[net] = xs
    # both tracks run over the same span, so FS and FR carry the same wire
    left, right = min(min(xs) for xs in tracks.values()), max(max(xs) for xs in tracks.values())
    for offset, net in ((TRACK_PITCH / 2, "FS"), (-TRACK_PITCH / 2, "FR")):
        tracks[net] = core.hwire("metal2", left - VIA_REACH / 2, right + VIA_REACH / 2, snap(width / 2 + offset), TRACK)

    # MATCHING MARKS
    roles = {"FS": "A", "FR": "B"}
    fingers = [(finger, "dummy") for finger in dummies] + [(finger, roles[net]) for finger, net in zip(active, drains)]
    mark_gates(core, fingers, 0, top, name)
    return core, {"source": source, "bars": bars, "tracks": tracks, "right": result.activ[-1].right, "top": top}


def _column_nets(drains):
    """Nodes between the active fingers: the sources X where the drain changes, and every other node."""
    parities = {index % 2 for index in range(1, len(drains)) if drains[index - 1] != drains[index]}
    if len(parities) != 1:
        raise ValueError(f"fingers {drains} do not alternate source and drain")
    parity = parities.pop()
    return ["X" if node % 2 == parity else drains[max(node - 1, 0)] for node in range(len(drains) + 1)]


def draw(layout, sizes=SIZES, name="sense_latch", bitcell=bitcell.SIZES):
    """Clocked latch: an nMOS input pair on SO and SOB discharges FS and FR once SE rises, a
    second stage resolves A against B, and a NAND2 set-reset latch holds Q until the next read.

    The cell is four bitcells wide with VSS along the top edge and VDD along the bottom. Under
    the input pair and its tail lie an nMOS row and a pMOS row, each with its gates up and its
    diffusion down. Metal2 tracks in the channels beside the rows and Metal3 risers carry the nets.
    """
    canvas = Canvas(layout, name)
    width = snap(4 * bitcell.cell_width)
    if abs(width - hbt_sense.slice_width(bitcell)) > 1e-6:
        raise ValueError(f"four bitcells of {bitcell.cell_width} um do not match hbt_sense")
    inputs = input_x(bitcell)

    # CHANNEL CONTENTS, by x
    upper, middle_n = Channel("upper", gates_below=True), Channel("middle_n")
    middle_p, lower = Channel("middle_p", gates_below=True), Channel("lower")
    channels = (upper, middle_n, middle_p, lower)
    n_gates, n_columns = terminals(N_ROW, sizes)
    p_gates, p_columns = terminals(P_ROW, sizes)
    upper.below, middle_n.above = n_gates, n_columns
    middle_p.below = p_gates
    lower.above = [stub for stub in p_columns if stub.net != "VDD"]
    vdd_columns = [stub for stub in p_columns if stub.net == "VDD"]

    core, pair = draw_pair(layout, name, sizes)
    pair_x = snap(CENTRE - pair["right"] / 2)
    bars = [(net, snap(pair_x + (box.left + box.right) / 2), box) for net, box in pair["bars"]]
    tail_x = snap(pair_x + pair["right"] + 0.60)
    tail_columns, tail_gates = places(tail_x, 1, sizes.tail_length)
    upper.above = [Stub(net, x) for net, x, _ in bars] + [Stub("SE", tail_gates[0])]
    upper.extra = {net: [x] for net, x in inputs.items()}

    # RISERS: each meets every channel that holds its net
    where = {}
    for channel in channels:
        for net in {stub.net for stub in channel.above + channel.below}:
            where.setdefault(net, set()).add(channel.name)
    for net in ("FS", "FR"):
        where[net].add("pair")
    for net in ("Q", "QB"):
        where[net].add("bottom")
    where["VSS"].add("top")
    for net, found in where.items():
        if len(found) > 1 and net not in RISERS:
            raise ValueError(f"net {net} spans {sorted(found)} but has no riser")
    for channel in channels:
        channel.risers = {net: x for net, x in RISERS.items() if channel.name in where.get(net, ())}
    for channel in channels:
        channel.assign(ORDER[channel.name])

    # VERTICAL STACK from the bottom edge
    n_top, p_top = row_top(N_ROW, sizes), row_top(P_ROW, sizes)
    lower.top = snap(RAIL + 0.45 + lower.height())
    p_y = lower.top
    middle_p.top = snap(p_y + p_top + middle_p.height())
    middle_n.top = snap(middle_p.top + rules.NWELL_TO_NACTIV + middle_n.height())
    n_y = middle_n.top
    upper.top = snap(n_y + n_top + upper.height())
    pair_y = snap(upper.top + BAR_GAP + BAR + 0.30)
    height = snap(pair_y + pair["top"] + BAR_GAP + BAR + WIDE_SPACE + RAIL)

    # stub ends, now that the rows stand
    pad_reach = rules.CONT / 2 + rules.METAL1_ENDCAP
    for stub in upper.below:
        stub.edge = n_y + n_top + GATE_OUT - pad_reach
    for stub in middle_n.above:
        stub.edge = n_y + rules.CONT_IN_ACTIV
    for stub in middle_p.below:
        stub.edge = p_y + p_top + GATE_OUT - pad_reach
    for stub in lower.above:
        stub.edge = p_y + rules.CONT_IN_ACTIV
    gate_y = snap(pair_y - BAR_GAP - BAR / 2)
    for stub, (_, _, box) in zip(upper.above, bars):
        stub.edge = pair_y + (box.top + box.bottom) / 2
    upper.above[-1].edge = gate_y + pad_reach
    for channel in channels:
        channel.check()

    # ROWS
    draw_row(canvas, N_ROW, n_y, sizes)
    boxes = draw_row(canvas, P_ROW, p_y, sizes)
    canvas.rect("psd", min(box.left for box in boxes), min(box.bottom for box in boxes),
                max(box.right for box in boxes), max(box.top for box in boxes))

    # WELL, RAILS AND TIES
    nwell_top = snap(middle_p.top + rules.NWELL_TO_NACTIV / 2)
    canvas.rect("nwell", 0, 0, width, nwell_top)
    vdd = canvas.rect("metal1", 0, 0, width, RAIL)
    tie_height = rules.CONT + 2 * rules.CONT_IN_ACTIV
    for name in NTAP_UNDER:
        strip_x, length_key = next((entry[1], entry[4]) for entry in P_ROW if entry[0] == name)
        column_nets = next(entry[5] for entry in P_ROW if entry[0] == name)
        centre = places(strip_x, len(column_nets) - 1, length_of(sizes, length_key))[0][column_nets.index("VDD")]
        x0, x1 = centre - NTAP_WIDTH / 2, centre + NTAP_WIDTH / 2
        contacts = tie(canvas, x0, rules.NWELL_OVER_NTIE, x1, rules.NWELL_OVER_NTIE + tie_height, "n")
        canvas.rect("metal1", contacts[0].left - rules.METAL1_ENDCAP, 0, contacts[-1].right + rules.METAL1_ENDCAP,
                    contacts[0].top + rules.METAL1_ENDCAP)
    for stub in vdd_columns:
        canvas.rect("metal1", stub.x - STUB / 2, RAIL / 2, stub.x + STUB / 2, p_y + rules.CONT_IN_ACTIV)
    vss = canvas.rect("metal1", 0, height - RAIL, width, height)
    ptap_bottom = snap(height - RAIL / 2 - tie_height / 2)
    for x0, x1 in PTAPS:
        tie(canvas, x0, ptap_bottom, x1, ptap_bottom + tie_height, "p")

    # STAGE 1: the pair, and the tail between its source bar and the VSS rail
    trans = canvas.place(core, pair_x, pair_y).dcplx_trans
    source = trans * pair["source"]
    tail_top = pair_y + pair["top"]
    tail_bottom = snap(tail_top - sizes.tail_width)
    tail = strip(canvas, tail_x, tail_bottom, [sizes.tail_width], "n", length=sizes.tail_length,
                 poly_below=gate_y - BAR / 2)
    drain_line = column(canvas, tail_columns[0] - rules.CONT / 2, tail_bottom, tail_top, first=tail.contact_y[0])
    canvas.rect("metal1", drain_line.left, drain_line.bottom, drain_line.right, source.top)
    canvas.rect("metal1", source.right - rules.GRID, source.bottom, drain_line.right, source.top)
    ground_line = column(canvas, tail_columns[1] - rules.CONT / 2, tail_bottom, tail_top, first=tail.contact_y[0])
    canvas.rect("metal1", ground_line.left, ground_line.bottom, ground_line.right, height - RAIL)
    poly_contact(canvas, tail_gates[0], gate_y)

    # TRACKS AND STUBS
    pins = []
    for channel in channels:
        for net, (_, left, right) in channel.tracks.items():
            if net == "SE" and channel is upper:
                left, right = 0, width
            line = canvas.hwire("metal2", left, right, channel.track_y(net), TRACK)
            if net == "SE" and channel is upper:
                pins.append(("metal2", "SE", line))
        for stub, low, high in channel.spans():
            canvas.rect("metal1", stub.x - STUB / 2, low, stub.x + STUB / 2, high)
            cut(canvas, stub.x, channel.track_y(stub.net), "via1")

    # INPUT PINS from the top edge down to their tracks
    for net, x in inputs.items():
        y = upper.track_y(net)
        line = canvas.vwire("metal3", y - VIA_REACH / 2, height, x, PIN)
        cut(canvas, x, y, "via2")
        pins.append(("metal3", net, db.DBox(line.left, height - PIN_LENGTH, line.right, height)))

    # RISERS
    _check_risers(width)
    pair_tracks = {net: trans * box for net, box in pair["tracks"].items()}
    for net, x in RISERS.items():
        levels = [channel.track_y(net) for channel in channels if net in channel.risers]
        if net in pair_tracks:
            levels.append(pair_tracks[net].center().y)
        for y in levels:
            cut(canvas, x, y, "via2")
        low, high = min(levels) - VIA_REACH / 2, max(levels) + VIA_REACH / 2
        if net in ("Q", "QB"):
            low = 0
        if net == "VSS":
            high = height - RAIL / 2 + VIA_REACH / 2
            stack(canvas, x, height - RAIL / 2)
        line = canvas.vwire("metal3", low, high, x, PIN)
        if net in ("Q", "QB"):
            pins.append(("metal3", net, db.DBox(line.left, 0, line.right, PIN_LENGTH)))

    pins += [("metal1", "VDD", vdd), ("metal1", "VSS", vss)]
    return close(canvas, width, height, pins)


def _check_risers(width):
    xs = sorted(list(RISERS.values()) + list(INPUT_X.values()))
    for first, second in zip(xs, xs[1:]):
        if second - first < RISER_PITCH - 1e-9:
            raise ValueError(f"Metal3 risers at x {first:.3f} and {second:.3f} are too close")
    for x in xs:
        if not EDGE + PIN / 2 <= x <= width - EDGE - PIN / 2:
            raise ValueError(f"a Metal3 riser at x {x} is too near a side edge")
