from dataclasses import dataclass

from ..primitives import rules
from ..primitives.draw import Canvas, snap
from ..primitives.mos import column
from ..primitives.wires import cut
from . import bitcell, row_frame
from .logic import GateSizes, inverter, rail_column
from .row_frame import DEVICE_START, N_BOTTOM, PAD, gate_pad

PORTS = "D CK Q VDD VSS"


@dataclass(frozen=True)
class FlopSizes:
    latch_nmos: float = 0.30        # input inverter, clocked feedback
    latch_pmos: float = 0.40
    gate_nmos: float = 0.30         # transmission gates
    gate_pmos: float = 0.40
    clock_nmos: float = 0.50        # CKB and CKI inverters
    clock_pmos: float = 0.60
    storage_nmos: float = 0.50      # master and slave inverters
    storage_pmos: float = 0.60
    output_nmos: float = 0.50       # per finger
    output_pmos: float = 0.60
    output_fingers: int = 2
    length: float = 0.13


SIZES = FlopSizes()

# CHANNEL (um). Split gates reach their contacts along poly lanes just clear of the diffusion,
# under and over the row of gate contacts, so the channel must hold two lanes and a pad.
LANE = rules.GATE_LENGTH
LANE_CLEAR = rules.GATE_TO_ACTIV
CHANNEL = 2 * (LANE_CLEAR + LANE + rules.GATE_SPACE) + PAD

# COLUMNS
HALF_COLUMN = rules.CONT / 2 + rules.CONT_IN_ACTIV      # contact centre to diffusion end
BREAK = 2 * HALF_COLUMN + rules.ACTIV_SPACE              # column to column across a diffusion break
PAD_PITCH = PAD + rules.GATE_SPACE
PAD_TO_LINE = PAD / 2 + rules.METAL1_SPACE + (rules.VIA1 + 2 * rules.VIA1_IN_METAL) / 2

# ROUTING: Metal2 risers at each terminal, Metal3 tracks across the cell
TRACK = rules.VIA2 + 2 * rules.VIA1_IN_METAL
TRACK_PITCH = TRACK + rules.METALN_SPACE
RISER = TRACK
RISER_MIN = rules.METAL_AREA / RISER


def gate_offset(length):
    """Contact centre to gate centre in a strip."""
    return rules.CONT / 2 + rules.CONT_TO_GATE + length / 2


def pitch(length):
    return 2 * gate_offset(length)


class Flop:
    def __init__(self, canvas, shape, sizes):
        self.canvas, self.shape, self.sizes = canvas, shape, sizes
        self.row = shape.gate_row
        self.points = {}        # net: [(x, y, kind)], kind "pad" or "line"

    # DEVICES
    def activ(self, left, right, width, kind):
        bottom = N_BOTTOM if kind == "n" else self.shape.p_bottom
        return self.canvas.rect("activ", left - HALF_COLUMN, bottom, right + HALF_COLUMN, bottom + width)

    def contact_column(self, x, width, kind):
        bottom = N_BOTTOM if kind == "n" else self.shape.p_bottom
        first = bottom + rules.CONT_IN_ACTIV
        self.canvas.rect("cont", x - rules.CONT / 2, first, x + rules.CONT / 2, first + rules.CONT)
        return column(self.canvas, x - rules.CONT / 2, bottom, bottom + width, first=first)

    def line(self, x, n_width, p_width, net):
        """Contact columns of both strips at x joined across the channel."""
        low = self.contact_column(x, n_width, "n")
        high = self.contact_column(x, p_width, "p")
        self.canvas.rect("metal1", low.left, low.bottom, high.right, high.top)
        self.points.setdefault(net, []).append((x, None, "line"))

    def rail(self, x, n_width, p_width):
        rail_column(self.canvas, self.contact_column(x, n_width, "n"), self.shape, "VSS")
        rail_column(self.canvas, self.contact_column(x, p_width, "p"), self.shape, "VDD")

    def gate(self, x, bottom, top):
        half = self.sizes.length / 2
        self.canvas.rect("gatpoly", x - half, bottom, x + half, top)

    def n_gate(self, x, width):
        self.gate(x, N_BOTTOM - rules.GATE_ENDCAP, N_BOTTOM + width + rules.GATE_ENDCAP)

    def p_gate(self, x, width):
        self.gate(x, self.shape.p_bottom - rules.GATE_ENDCAP, self.shape.p_bottom + width + rules.GATE_ENDCAP)

    def full_gate(self, x, p_width):
        self.gate(x, N_BOTTOM - rules.GATE_ENDCAP, self.shape.p_bottom + p_width + rules.GATE_ENDCAP)

    # CONTACTS
    def low_lane(self):
        bottom = self.shape.n_top + LANE_CLEAR
        return bottom, bottom + LANE

    def high_lane(self):
        top = self.shape.p_bottom - LANE_CLEAR
        return top - LANE, top

    def pad(self, x, net):
        gate_pad(self.canvas, x, self.row)
        self.points.setdefault(net, []).append((x, self.row, "pad"))

    def lane_pad(self, gate_x, pad_x, lane, net):
        """Poly from a split gate along a lane to a pad in the gate row."""
        bottom, top = lane
        half = rules.GATE_LENGTH / 2
        if bottom > self.row:
            self.canvas.rect("gatpoly", gate_x - half, bottom, gate_x + half, self.shape.p_bottom)
        else:
            self.canvas.rect("gatpoly", gate_x - half, self.shape.n_top, gate_x + half, top)
        self.canvas.rect("gatpoly", min(gate_x, pad_x) - half, bottom, max(gate_x, pad_x) + half, top)
        if bottom > self.row:
            self.canvas.rect("gatpoly", pad_x - half, self.row, pad_x + half, top)
        else:
            self.canvas.rect("gatpoly", pad_x - half, bottom, pad_x + half, self.row)
        self.pad(pad_x, net)

    def row_pad(self, gate_x, pad_x, net):
        """Poly along the gate row from a shared gate to its pad."""
        half = rules.CONT / 2 + rules.CONT_IN_POLY
        self.canvas.rect("gatpoly", min(gate_x, pad_x), self.row - half, max(gate_x, pad_x), self.row + half)
        self.pad(pad_x, net)

    # CELLS
    def gate_inverter(self, x, sizes, net_in, net_out):
        """An inverter from logic.py whose first column (a rail column) is at x. Its strips reach
        past the latch strips into the channel, as far as the well line allows."""
        shape = row_frame.Frame(self.shape.height, snap(N_BOTTOM + sizes.nmos_width),
                                snap(self.shape.p_top - sizes.pmos_width), self.shape.p_top)
        pad, output, right = inverter(self.canvas, shape, x - HALF_COLUMN, sizes)
        self.points.setdefault(net_in, []).append((pad.center().x, pad.center().y, "pad"))
        self.points.setdefault(net_out, []).append((output.center().x, None, "line"))
        return pad, output, right

    def latch(self, x, data, node, storage):
        """A transmission gate from `data` to `node` and a clocked inverter from `storage` back to
        `node`, in one diffusion strip from the data column at x. The clocked inverter has its clock
        devices next to the rail column, so that their lanes leave over it. Returns the x of the
        transmission gate, of the feedback clock gate and of the rail column."""
        sizes = self.sizes
        n, p, gn, gp = sizes.latch_nmos, sizes.latch_pmos, sizes.gate_nmos, sizes.gate_pmos
        step = pitch(sizes.length)
        node_x = x + step
        storage_x = node_x + gate_offset(sizes.length)
        clock_x = storage_x + sizes.length + rules.GATE_SPACE
        rail_x = clock_x + gate_offset(sizes.length)
        gate_x = x + gate_offset(sizes.length)

        self.activ(x, node_x, gn, "n")
        self.activ(x, node_x, gp, "p")
        self.activ(node_x, rail_x, n, "n")
        self.activ(node_x, rail_x, p, "p")
        self.line(x, gn, gp, data)
        self.line(node_x, min(gn, n), min(gp, p), node)
        self.rail(rail_x, n, p)

        self.n_gate(gate_x, gn)
        self.p_gate(gate_x, gp)
        self.full_gate(storage_x, p)
        self.n_gate(clock_x, n)
        self.p_gate(clock_x, p)
        self.row_pad(storage_x, clock_x, storage)
        return gate_x, clock_x, rail_x

    # ROUTING
    def tracks(self):
        """y of the five Metal3 tracks, the middle one on the gate row."""
        return [snap(self.row + (index - 2) * TRACK_PITCH) for index in range(5)]

    def riser(self, x, y0, y1):
        low, high = min(y0, y1), max(y0, y1)
        if high - low + 2 * (rules.VIA1 / 2 + rules.VIA_ENDCAP) < RISER_MIN:
            middle = (low + high) / 2
            low, high = middle - RISER_MIN / 2 + rules.VIA1 / 2 + rules.VIA_ENDCAP, \
                middle + RISER_MIN / 2 - rules.VIA1 / 2 - rules.VIA_ENDCAP
        reach = rules.VIA1 / 2 + rules.VIA_ENDCAP
        self.canvas.rect("metal2", x - RISER / 2, low - reach, x + RISER / 2, high + reach)

    def route(self, net, track):
        """Join every terminal of net on one Metal3 track. A line takes Via1 where it meets the
        track, or at the nearest middle track; a pad takes Via1 on itself."""
        tracks = self.tracks()
        y_track = tracks[track]
        reachable = tracks[1:4]
        xs = []
        for x, y, kind in self.points[net]:
            if kind == "line":
                y = y_track if y_track in reachable else min(reachable, key=lambda value: abs(value - y_track))
                width = rules.VIA1 + 2 * rules.VIA1_IN_METAL
                reach = rules.VIA1 / 2 + rules.VIA_ENDCAP
                self.canvas.rect("metal1", x - width / 2, y - reach, x + width / 2, y + reach)
            cut(self.canvas, x, y, "via1")
            self.riser(x, y, y_track)
            cut(self.canvas, x, y_track, "via2")
            xs.append(x)
        reach = rules.VIA2 / 2 + rules.VIA_ENDCAP
        self.canvas.rect("metal3", min(xs) - reach, y_track - TRACK / 2, max(xs) + reach, y_track + TRACK / 2)


def inverters(sizes):
    """(what, GateSizes) of every inverter outside the latch strips."""
    length = sizes.length
    return [("clock", GateSizes(sizes.clock_nmos, sizes.clock_pmos, length)),
            ("storage", GateSizes(sizes.storage_nmos, sizes.storage_pmos, length)),
            ("output", GateSizes(sizes.output_nmos, sizes.output_pmos, length, sizes.output_fingers))]


def check(sizes, shape):
    if shape.p_bottom - shape.n_top < CHANNEL - 1e-9:
        raise ValueError(f"flop latch devices of {shape.n_top - N_BOTTOM:g} um (nMOS) and {shape.p_top - shape.p_bottom:g} "
                         f"um (pMOS) leave {shape.p_bottom - shape.n_top:.2f} um between the strips; the lanes need "
                         f"{CHANNEL:.2f}")

    # The inverters share the latches' well line and gate row, so their pads meet the tracks.
    well = shape.gate_row
    for what, gate in [("input", GateSizes(sizes.latch_nmos, sizes.latch_pmos, sizes.length))] + inverters(sizes):
        n_top, p_bottom = snap(N_BOTTOM + gate.nmos_width), snap(shape.p_top - gate.pmos_width)
        if n_top > well - rules.NWELL_TO_NACTIV + 1e-9 or p_bottom < well + rules.NWELL_OVER_PACTIV - 1e-9:
            raise ValueError(f"flop {what} inverter of {gate.nmos_width:g} um (nMOS) and {gate.pmos_width:g} um (pMOS) "
                             f"crosses the well line at {well:g} um")
        if abs(snap((n_top + p_bottom) / 2) - shape.gate_row) > (PAD - rules.CONT) / 2 + 1e-9:
            raise ValueError(f"flop {what} inverter of {gate.nmos_width:g} um (nMOS) and {gate.pmos_width:g} um (pMOS) "
                             f"moves its gate row off the latches' row at {shape.gate_row:g} um")


def draw(layout, sizes=SIZES, name="flop", bitcell=bitcell.SIZES):
    canvas = Canvas(layout, name)
    shape = row_frame.frame(max(sizes.latch_nmos, sizes.gate_nmos), max(sizes.latch_pmos, sizes.gate_pmos), bitcell)
    check(sizes, shape)
    flop = Flop(canvas, shape, sizes)
    length = sizes.length
    latch = GateSizes(sizes.latch_nmos, sizes.latch_pmos, length)
    clock, storage, output = (gate for _, gate in inverters(sizes))
    low, high = flop.low_lane(), flop.high_lane()

    # CLOCK INVERTERS, CKB joined to the second one's pad in the gate row
    x = DEVICE_START + HALF_COLUMN
    clock_pad, clock_bar, _ = flop.gate_inverter(x, clock, "CK", "CKB")
    x += pitch(length) + BREAK
    pad, _, _ = flop.gate_inverter(x, clock, "CKB", "CKI")
    canvas.rect("metal1", clock_bar.left, clock_bar.bottom, pad.left, clock_bar.top)
    flop.points["CKB"].pop()

    # INPUT INVERTER
    x += pitch(length) + BREAK
    data_pad, _, _ = flop.gate_inverter(x, latch, "D", "DB")

    # MASTER: transmission-gate pads left of it, feedback-clock pads right of it
    data_x = x + pitch(length) + PAD_TO_LINE + PAD_PITCH + PAD_TO_LINE
    pads = [data_x - PAD_TO_LINE, data_x - PAD_TO_LINE - PAD_PITCH]
    gate_x, clock_x, rail_x = flop.latch(data_x, "DB", "M", "MB")
    flop.lane_pad(gate_x, pads[0], low, "CKB")
    flop.lane_pad(gate_x, pads[1], high, "CKI")
    flop.lane_pad(clock_x, clock_x + PAD_PITCH, low, "CKI")
    flop.lane_pad(clock_x, clock_x + 2 * PAD_PITCH, high, "CKB")

    # MASTER INVERTER, its pad on its rail column
    x = snap(max(clock_x + 3 * PAD_PITCH, rail_x + BREAK))
    flop.gate_inverter(x, storage, "M", "MB")
    inverter_out = x + pitch(length)

    # SLAVE
    # Its clock devices take CK itself where the master takes CKI, so the slave opens one
    # inverter after the edge (its pMOS) or at the edge (its nMOS).
    data_x = inverter_out + PAD_TO_LINE + PAD_PITCH + PAD_TO_LINE
    gate_x, clock_x, rail_x = flop.latch(data_x, "MB", "S", "SB")
    flop.lane_pad(gate_x, data_x - PAD_TO_LINE, low, "CK")
    flop.lane_pad(gate_x, data_x - PAD_TO_LINE - PAD_PITCH, high, "CKB")
    flop.lane_pad(clock_x, clock_x + PAD_PITCH, low, "CKB")
    flop.lane_pad(clock_x, clock_x + 2 * PAD_PITCH, high, "CK")

    # SLAVE INVERTER AND OUTPUT INVERTER, SB joined to the output inverter's pad in the gate row
    x = snap(max(clock_x + 3 * PAD_PITCH, rail_x + BREAK))
    _, slave_bar, _ = flop.gate_inverter(x, storage, "S", "SB")
    x += pitch(length) + BREAK
    pad, q_bar, right = flop.gate_inverter(x, output, "SB", "Q")
    canvas.rect("metal1", slave_bar.left, slave_bar.bottom, pad.left, slave_bar.top)
    flop.points["SB"].pop()

    # TRACKS: CKB and CKI on the outer two, CK on the fourth, the latch nodes on the middle three
    for net, track in (("CKB", 0), ("CKI", 4), ("CK", 3), ("DB", 2), ("M", 1), ("MB", 2), ("S", 1), ("SB", 2)):
        flop.route(net, track)

    p_bottom = min([shape.p_bottom] + [snap(shape.p_top - gate.pmos_width) for _, gate in inverters(sizes)])
    row_frame.close(canvas, shape, right, [("metal1", "D", data_pad), ("metal1", "CK", clock_pad),
                                           ("metal1", "Q", q_bar)], p_bottom=p_bottom)
    return canvas
