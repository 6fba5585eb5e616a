from dataclasses import dataclass

from ..primitives import rules
from ..primitives.draw import Canvas, snap
from ..primitives.mirror import VIA_PAD, VIA_REACH
from ..primitives.mos import column, poly_contact, strip
from ..primitives.ties import tie
from ..primitives.wires import cut
from . import bitcell
from .column import EDGE, RAIL, close

PORTS = "D WE WD WDB VDD VSS"


@dataclass(frozen=True)
class DriverSizes:
    nmos_width: float = 0.50        # per finger of the NAND pull-downs
    pmos_width: float = 0.30        # per finger of the NAND pull-ups
    stacks: int = 4                 # fingers a device: series pairs in parallel, and pull-ups
    inverter_nmos: float = 0.50
    inverter_pmos: float = 0.30
    length: float = 0.13


SIZES = DriverSizes()

# PLACES (um)
WE_LINE = 0.24
PIN_WIDTH = 0.24
PIN_CLEARANCE = 0.50        # from the column edges and the sides
STRIP_GAP = 1.20            # between device strips, holding a tie in each row
END_TIE = 0.60              # tie Activ from the side edges
DRAIN_PAD = 0.21            # Metal1 of a drain column, wide enough for the area rule on a short finger
# Pads are centred on grid points, so their halves are whole grid steps.
PAD_AREA_WIDTH = 2 * snap(rules.METAL1_AREA / VIA_REACH / 2 + rules.GRID)
D_PAD = (2 * snap(rules.METAL_AREA / VIA_PAD / 2 + rules.GRID), VIA_PAD)
NTAP_WIDTH = 0.42


def nand_gates(stacks):
    """Gate inputs left to right, B A A B repeated, so that every output column lies between two B gates."""
    if stacks < 2 or stacks % 2:
        raise ValueError(f"a NAND needs an even number of stacks, not {stacks}")
    return ["B", "A", "A", "B"] * (stacks // 2)


def nand_columns(stacks):
    """Diffusion nets left to right: nMOS O m VSS m O ..., pMOS O VDD O VDD O ..."""
    count = 2 * stacks + 1
    nmos = ["O" if index % 4 == 0 else "VSS" if index % 4 == 2 else f"M{index // 2 + 1}" for index in range(count)]
    pmos = ["O" if index % 2 == 0 else "VDD" for index in range(count)]
    return nmos, pmos


def centre(span):
    return (span[0] + span[1]) / 2


def draw(layout, sizes=SIZES, name="write_driver", bitcell=bitcell.SIZES):
    """Write driver of a column slice: WD = NAND(WE, not D) and WDB = NAND(WE, D).

    The nMOS row sits on the VSS rail at the bottom and the pMOS row under the VDD rail at the
    top, with their gates on shared poly columns. Between the rows, WE gates are contacted on
    one Metal1 row under the WE line and the data gates on a second row. Each NAND's output
    columns meet on a Metal2 track over each row, and its Metal3 pin joins the two tracks on
    its way down to the bottom edge. The inverter of D stands between the NANDs.
    """
    canvas = Canvas(layout, name)
    width = 4 * bitcell.cell_width
    length = sizes.length
    stacks = sizes.stacks
    gates = nand_gates(stacks)
    n_nets, p_nets = nand_columns(stacks)

    # ROWS
    inset = rules.CONT_IN_ACTIV - rules.METAL1_ENDCAP
    n_bottom = snap(EDGE + RAIL + rules.METAL1_SPACE - inset)
    n_top = n_bottom + max(sizes.nmos_width, sizes.inverter_nmos)
    n_middle = snap(n_bottom + sizes.nmos_width / 2)
    we_row = snap(n_top - inset + rules.METAL1_SPACE + VIA_PAD / 2)
    data_row = snap(we_row + WE_LINE / 2 + rules.METAL2_SPACE + D_PAD[1] / 2)
    p_bottom = snap(data_row + VIA_PAD / 2 + rules.METAL1_SPACE + VIA_REACH / 2 - sizes.pmos_width / 2)
    p_bottom = max(p_bottom, snap(data_row + rules.CONT / 2 + rules.POLY_CONT_TO_ACTIV))
    p_top = p_bottom + max(sizes.pmos_width, sizes.inverter_pmos)
    p_middle = snap(p_bottom + sizes.pmos_width / 2)
    p_pad = (p_middle - VIA_REACH / 2, p_middle + VIA_REACH / 2)
    vdd_bottom = snap(max(p_top - inset, p_pad[1]) + rules.METAL1_SPACE)
    height = snap(vdd_bottom + RAIL + EDGE)
    vss = canvas.rect("metal1", 0, EDGE, width, EDGE + RAIL)
    vdd = canvas.rect("metal1", 0, vdd_bottom, width, vdd_bottom + RAIL)

    # PLACES ALONG THE CELL
    pitch = rules.CONT + 2 * rules.CONT_TO_GATE + length
    nand_span = 2 * rules.CONT_IN_ACTIV + rules.CONT + len(gates) * pitch
    inverter_span = 2 * rules.CONT_IN_ACTIV + rules.CONT + pitch
    used = 2 * nand_span + inverter_span + 2 * STRIP_GAP
    left = snap((width - used) / 2)
    starts = {"WDB": left, "INV": snap(left + nand_span + STRIP_GAP),
              "WD": snap(left + nand_span + 2 * STRIP_GAP + inverter_span)}
    if left - END_TIE < 2 * rules.ACTIV_SPACE + rules.CONT + 2 * rules.CONT_IN_ACTIV:
        raise ValueError(f"{2 * stacks}-finger NANDs leave no room for the end ties in {width} um")

    # NANDS
    outputs, rows = {}, {}
    for output, data in (("WDB", "D"), ("WD", "DB")):
        x = starts[output]
        nmos = strip(canvas, x, n_bottom, [sizes.nmos_width] * len(gates), "n", length=length, poly_above=p_bottom)
        pmos = strip(canvas, x, p_bottom, [sizes.pmos_width] * len(gates), "p", length=length)
        n_track, p_track = [], []
        for (x0, _), n_net, p_net in zip(nmos.contacts, n_nets, p_nets):
            line = column(canvas, x0, n_bottom, n_bottom + sizes.nmos_width, first=nmos.contact_y[0])
            middle = line.center().x
            if n_net == "VSS":
                canvas.rect("metal1", line.left, vss.top, line.right, line.top)
            else:
                canvas.rect("metal1", middle - DRAIN_PAD / 2, n_bottom + inset, middle + DRAIN_PAD / 2,
                            n_bottom + sizes.nmos_width - inset)
            if n_net == "O":
                cut(canvas, middle, n_middle, "via1")
                n_track.append(middle)
            line = column(canvas, x0, p_bottom, p_bottom + sizes.pmos_width, first=pmos.contact_y[0])
            if p_net == "VDD":
                canvas.rect("metal1", line.left, line.bottom, line.right, vdd.bottom)
            else:
                canvas.rect("metal1", middle - PAD_AREA_WIDTH / 2, min(line.bottom, p_pad[0]),
                            middle + PAD_AREA_WIDTH / 2, max(line.top, p_pad[1]))
                cut(canvas, middle, p_middle, "via1")
                p_track.append(middle)
        reach = rules.VIA1 / 2 + rules.METAL2_ENDCAP
        tracks = [canvas.hwire("metal2", track[0] - reach, track[-1] + reach, level, VIA_PAD)
                  for track, level in ((n_track, n_middle), (p_track, p_middle))]

        # GATE CONTACTS
        contacted = {"A": [], "B": []}
        for span, role in zip(nmos.gates, gates):
            contacted[role].append(centre(span))
            poly_contact(canvas, centre(span), we_row if role == "A" else data_row)
        reach = rules.CONT / 2 + rules.METAL1_ENDCAP
        a_row = canvas.hwire("metal1", contacted["A"][0] - reach, contacted["A"][-1] + reach, we_row, rules.CONT)
        via_x = centre(nmos.contacts[len(gates) // 2])
        canvas.rect("metal1", via_x - VIA_REACH / 2, we_row - VIA_PAD / 2, via_x + VIA_REACH / 2, we_row + VIA_PAD / 2)
        cut(canvas, via_x, we_row, "via1")
        if not a_row.left <= via_x <= a_row.right:
            raise AssertionError("WE via is off the WE gate row")
        rows[data] = (contacted["B"][0] - reach, contacted["B"][-1] + reach)

        # The output pin lands between the first two output columns of the pMOS row, clear of their Via1.
        outputs[output] = (snap(centre(pmos.contacts[1])), tracks)

    # INVERTER OF D
    x = starts["INV"]
    nmos = strip(canvas, x, n_bottom, [sizes.inverter_nmos], "n", length=length, poly_above=p_bottom)
    pmos = strip(canvas, x, p_bottom, [sizes.inverter_pmos], "p", length=length)
    source, drain = nmos.contacts
    line = column(canvas, source[0], n_bottom, n_bottom + sizes.inverter_nmos, first=nmos.contact_y[0])
    canvas.rect("metal1", line.left, vss.top, line.right, line.top)
    line = column(canvas, source[0], p_bottom, p_bottom + sizes.inverter_pmos, first=pmos.contact_y[0])
    canvas.rect("metal1", line.left, line.bottom, line.right, vdd.bottom)
    column(canvas, drain[0], n_bottom, n_bottom + sizes.inverter_nmos, first=nmos.contact_y[0])
    column(canvas, drain[0], p_bottom, p_bottom + sizes.inverter_pmos, first=pmos.contact_y[0])
    db_x = centre(drain)
    canvas.rect("metal1", db_x - DRAIN_PAD / 2, n_bottom + inset, db_x + DRAIN_PAD / 2, p_top - inset)

    # The D contact sits over the source column, clear of the output column that crosses the rows.
    gate = nmos.gates[0]
    d_x = centre(source)
    poly_contact(canvas, d_x, data_row)
    canvas.rect("gatpoly", d_x, data_row - rules.CONT / 2 - rules.CONT_IN_POLY, gate[1],
                data_row + rules.CONT / 2 + rules.CONT_IN_POLY)
    reach = rules.CONT / 2 + rules.METAL1_ENDCAP
    d_line = canvas.hwire("metal1", rows["D"][0], d_x + reach, data_row, rules.CONT)
    canvas.hwire("metal1", db_x, rows["DB"][1], data_row, rules.CONT)
    if db_x - DRAIN_PAD / 2 - d_line.right < rules.METAL1_SPACE - 1e-9:
        raise AssertionError("D and DB rows touch at the inverter")

    # TIES: a substrate tie in the nMOS row and an n-well tie in the pMOS row of every gap
    strips = [(starts["WDB"], starts["WDB"] + nand_span), (starts["INV"], starts["INV"] + inverter_span),
              (starts["WD"], starts["WD"] + nand_span)]
    gaps = [(END_TIE, strips[0][0])] + [(a[1], b[0]) for a, b in zip(strips, strips[1:])] + [
        (strips[-1][1], width - END_TIE)]
    tie_width = rules.CONT + 2 * rules.CONT_IN_ACTIV
    middles = [gaps[0][0] + NTAP_WIDTH / 2] + [(x0 + x1) / 2 for x0, x1 in gaps[1:-1]] + [gaps[-1][1] - NTAP_WIDTH / 2]
    for middle in middles:
        contacts = tie(canvas, snap(middle - tie_width / 2), n_bottom, snap(middle + tie_width / 2),
                       n_bottom + sizes.nmos_width, "p")
        contact = contacts[0]
        canvas.rect("metal1", contact.left, vss.top, contact.right, contact.top + rules.METAL1_ENDCAP)
        contacts = tie(canvas, snap(middle - NTAP_WIDTH / 2), p_bottom, snap(middle + NTAP_WIDTH / 2), p_top, "n")
        contact = contacts[0]
        canvas.rect("metal1", contact.left, contact.bottom - rules.METAL1_ENDCAP, contact.right, vdd.bottom)

    # WE LINE AND PINS
    we = canvas.hwire("metal2", 0, width, we_row, WE_LINE)
    pins = [("metal1", "VSS", vss), ("metal1", "VDD", vdd), ("metal2", "WE", we)]
    reach = rules.VIA2 / 2 + rules.VIA_ENDCAP
    for output, (x, tracks) in outputs.items():
        for track in tracks:
            cut(canvas, x, track.center().y, "via2")
        pins.append(("metal3", output, canvas.vwire("metal3", 0, tracks[-1].center().y + reach, x, PIN_WIDTH)))
    d_x = snap((strips[0][1] + strips[1][0]) / 2)
    canvas.rect("metal1", d_x - VIA_REACH / 2, data_row - VIA_PAD / 2, d_x + VIA_REACH / 2, data_row + VIA_PAD / 2)
    canvas.rect("metal2", d_x - D_PAD[0] / 2, data_row - D_PAD[1] / 2, d_x + D_PAD[0] / 2, data_row + D_PAD[1] / 2)
    cut(canvas, d_x, data_row, "via1")
    cut(canvas, d_x, data_row, "via2")
    if not d_line.left <= d_x <= d_line.right:
        raise AssertionError("D pin is off the D row")
    pins.append(("metal3", "D", canvas.vwire("metal3", 0, data_row + reach, d_x, PIN_WIDTH)))
    for metal, net, box in pins:
        if metal == "metal3":
            check_pin(net, box, width, bitcell.cell_width)

    # WELL
    well_bottom = snap((n_top + rules.NWELL_TO_NACTIV + p_bottom - rules.NWELL_OVER_PACTIV) / 2)
    if n_top + rules.NWELL_TO_NACTIV > p_bottom - rules.NWELL_OVER_PACTIV + 1e-9:
        raise AssertionError("no room for the n-well edge between the rows")
    if height < p_top + rules.NWELL_OVER_PACTIV - 1e-9:
        raise AssertionError("n-well does not reach over the pMOS row inside the cell")
    canvas.rect("nwell", 0, well_bottom, width, height)
    return close(canvas, width, height, pins)


def check_pin(net, box, width, column_width):
    """A Metal3 pin must reach the bottom edge and keep clear of the column edges and the sides."""
    edges = [index * column_width for index in range(round(width / column_width) + 1)]
    room = min(max(box.left - edge, edge - box.right, 0.0) for edge in edges)
    if room < PIN_CLEARANCE - 1e-9:
        raise ValueError(f"{net} pin at x {box.left:.3f}..{box.right:.3f} is {room:.3f} um from a column edge")
    if box.bottom > 1e-9 or box.height() < 0.6 - 1e-9:
        raise ValueError(f"{net} pin does not run 0.6 um up from the bottom edge")
