from ..primitives import rules
from ..primitives.draw import Canvas, snap
from ..primitives.mirror import BAR, BAR_GAP, pair
from ..primitives.mos import column
from ..primitives.wires import cut
from . import hbt_sense
from .bitcell import SIZES as BITCELL
from .column import EDGE, RAIL, close
from .dl_load import LoadSizes

PORTS = "CD CDB VDD VSS"
SIZES = LoadSizes()

VDD_RAIL = 0.40             # as tall as the rail at the top of hbt_sense, which it overlaps when stacked
TIE_GAP = rules.PSD_OVER_PACTIV_NWELL + rules.PSD_TO_NACTIV
TIE_WIDTH = rules.CONT + 2 * rules.CONT_IN_ACTIV


def draw(layout, sizes=SIZES, name="cd_load", bitcell=BITCELL):
    """Static pMOS loads of CD and CDB with their gates on VSS, four bitcells wide.

    The pair A B B A lies between the CD and CDB buses of hbt_sense, which run up through the
    cell on Metal3 at the same places, so the cell stacks on the sense amplifier. The source bar
    sits on the VDD rail at the bottom edge and the gate bar rises to the VSS rail at the top.
    """
    canvas = Canvas(layout, name)
    width = hbt_sense.slice_width(bitcell)
    first = hbt_sense.unit_columns(bitcell)[0]
    buses = {net: snap(first + hbt_sense.BUS[net]) for net in ("CD", "CDB")}

    # PAIR, drawn in its own cell and placed midway between the buses
    core = Canvas(layout, f"{name}_pair")
    loads = pair(core, 0, 0, ("CD", "CDB"), sizes.width, sizes.length, "VDD", name, kind="p", fingers=sizes.fingers)
    span = max(box.right for box in loads.strip.activ)
    strip_bottom = snap(VDD_RAIL + BAR_GAP + BAR)
    trans = canvas.place(core, snap((buses["CD"] + buses["CDB"] - span) / 2), strip_bottom).dcplx_trans
    source, gate = trans * loads.source[1], trans * loads.gate[1]
    canvas.rect("metal1", source.left, 0, source.right, source.bottom)

    # RAILS
    vdd = canvas.rect("metal1", 0, 0, width, VDD_RAIL)
    rail_bottom = snap(gate.top + rules.METAL1_SPACE)
    height = snap(rail_bottom + RAIL + EDGE)
    vss = canvas.rect("metal1", 0, rail_bottom, width, rail_bottom + RAIL)
    canvas.rect("metal1", gate.left, gate.top, gate.right, rail_bottom)

    # N-WELL TIE beside the pair, down to the VDD rail
    strip_right = max((trans * box).right for box in loads.strip.activ)
    tie_left = snap(strip_right + TIE_GAP)
    canvas.rect("activ", tie_left, strip_bottom, tie_left + TIE_WIDTH, strip_bottom + sizes.width)
    line = column(canvas, tie_left + rules.CONT_IN_ACTIV, strip_bottom, strip_bottom + sizes.width)
    canvas.rect("metal1", line.left, 0, line.right, line.top)

    # BUSES on Metal3, each joined to its drain track
    bus_lines = {}
    for net, x in buses.items():
        track = trans * loads.drains[net][1]
        canvas.rect("metal2", min(track.left, x - hbt_sense.VIA_REACH), track.bottom,
                    max(track.right, x + hbt_sense.VIA_REACH), track.top)
        cut(canvas, x, track.center().y, "via2")
        bus_lines[net] = canvas.vwire("metal3", 0, height, x, hbt_sense.LINE)

    canvas.rect("nwell", 0, VDD_RAIL, width, height)
    pins = [("metal3", net, box) for net, box in bus_lines.items()]
    return close(canvas, width, height, pins + [("metal1", "VDD", vdd), ("metal1", "VSS", vss)])
