from ..primitives.marks import pitch
from .bitcell import BITLINE_WIDTH, bitline_x
from .bitcell import SIZES as BITCELL

# VERTICAL FRAME OF THE CELLS UNDER THE ARRAY (um)
EDGE = 0.10                 # Metal1 inside the top and bottom edges, so any cell can sit above or below
RAIL = 0.26
TIE_HEIGHT = 0.30


def bit_lines(canvas, height, bitcell=BITCELL):
    """DL and DLB on Metal2 over the BL and BLB tracks of a bitcell of these sizes, from edge to edge."""
    return {net: canvas.rect("metal2", x - BITLINE_WIDTH / 2, 0, x + BITLINE_WIDTH / 2, height)
            for net, x in zip(("DL", "DLB"), bitline_x(bitcell))}


def close(canvas, width, height, pins):
    """Boundary, merged shapes, the pitch mark and the (metal, net, box) pins of a column cell."""
    canvas.rect("boundary", 0, 0, width, height)
    canvas.merge()
    pitch(canvas, "column")
    for metal, net, box in pins:
        canvas.pin(metal, net, box)
    return canvas
