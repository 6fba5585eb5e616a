from dataclasses import dataclass

from ..primitives import rules
from ..primitives.draw import Canvas, snap
from ..primitives.marks import pitch
from . import row_frame
from .bitcell import SIZES as BITCELL, WL_BOTTOM, WL_TOP
from .logic import GateSizes, inverter
from .row_frame import DEVICE_START

PORTS = "A WL VDD VSS"


@dataclass(frozen=True)
class WordDriverSizes:
    nmos_width: float = 0.45        # per finger, every stage
    pmos_width: float = 0.69
    length: float = 0.13
    first: int = 1                  # fingers of each stage
    second: int = 3
    last: int = 7


SIZES = WordDriverSizes()

STAGE_GAP = rules.ACTIV_SPACE
MARGIN = 0.60               # from the last stage to the array, which begins with a bit-line contact


def draw(layout, sizes=SIZES, name="word_driver", bitcell=BITCELL):
    """Three inverters from the row gate's output A to the word line WL, one row of the array tall.

    WL leaves on Metal1 at the bitcell's own word-line height, under the last stage, where the
    VSS rail stops short of it. The last stage has an odd finger count, so that its last
    contact column is an output.
    """
    if sizes.last % 2 == 0:
        raise ValueError(f"the last stage needs an odd finger count, not {sizes.last}")
    canvas = Canvas(layout, name)
    shape = row_frame.frame(sizes.nmos_width, sizes.pmos_width, bitcell)

    # STAGES, each output bar running on to the next stage's input pad
    x = DEVICE_START
    previous = first_pad = None
    for fingers in (sizes.first, sizes.second, sizes.last):
        stage = GateSizes(sizes.nmos_width, sizes.pmos_width, sizes.length, fingers)
        pad, output, right = inverter(canvas, shape, x, stage)
        if previous is None:
            first_pad = pad
        else:
            canvas.rect("metal1", previous.right - rules.GRID, previous.bottom, pad.left + rules.GRID, previous.top)
        previous = output
        x = snap(right + STAGE_GAP)

    # WORD LINE under the last output column
    last = previous.right - rules.CONT
    width = row_frame.cell_width(right, MARGIN)
    canvas.rect("metal1", last, WL_BOTTOM, previous.right, shape.n_bottom + rules.CONT_IN_ACTIV)
    wl = canvas.rect("metal1", last, WL_BOTTOM, width, WL_TOP)
    vss_end = snap(last - rules.METAL1_WIDE_SPACE)
    row_frame.close(canvas, shape, right, [("metal1", "A", first_pad), ("metal1", "WL", wl)], vss_end=vss_end,
                    margin=MARGIN)
    pitch(canvas, "row")
    return canvas
