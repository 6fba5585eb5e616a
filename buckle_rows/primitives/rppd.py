import klayout.db as db

from . import rules
from .draw import snap
from .mos import contact_columns

# EXTRA LAYERS
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# RPPD RULES (um)
MIN_WIDTH = 0.50            # Rppd.a
MIN_LENGTH = 0.50           # Rppd.e
PSD_OVER_POLY = 0.18        # Rppd.b, pSD.n
EXTBLOCK_OVER_POLY = 0.18   # Rppd.d
SALBLOCK_OVER_POLY = 0.20   # Sal.c
SALBLOCK_TO_CONT = 0.20     # Rppd.c, a minimum and a maximum
HEAD = SALBLOCK_TO_CONT + rules.CONT + rules.CONT_IN_POLY   # poly beyond each end of the body
METAL_INSET = 0.02          # Metal1 edge inside the head poly, as the kit's PCell draws it

# MODEL AT 27 C (cornerRES.lib, resistors_mod.lib)
SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}   # ohm per square
WIDTH_GAIN = 0.012          # um, the model's weff and xw together
HEAD_RESISTANCE = 35.0      # ohm um per head, over the drawn width


def resistance(width, length, corner="typ"):
    """Resistance in ohm of a straight rppd, heads included, as the kit's model gives it at 27 C."""
    return SHEET[corner] * length / (width + WIDTH_GAIN) + 2 * HEAD_RESISTANCE / width


def extent(x, y, width, length):
    """Box of everything an rppd at (x, y) draws (its pSD, widened to the SalBlock)."""
    side = max(PSD_OVER_POLY, SALBLOCK_OVER_POLY)
    reach = HEAD + PSD_OVER_POLY
    return db.DBox(snap(x - side), snap(y - reach), snap(x + width + side), snap(y + length + reach))


def block(canvas, layer, x0, y0, x1, y1):
    box = db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
    canvas.cell.shapes(canvas.layout.layer(*layer)).insert(box)
    return box


def rppd(canvas, x, y, width, length):
    """A straight, vertical rppd whose body runs from (x, y) to (x + width, y + length).

    Each head holds a row of square contacts SALBLOCK_TO_CONT from the body. Returns the
    bottom and top Metal1 terminal boxes. The schematic gives w and l of the body as drawn
    and b=0.
    """
    if width < MIN_WIDTH - 1e-9 or length < MIN_LENGTH - 1e-9:
        raise ValueError(f"rppd of {width} x {length} um is under {MIN_WIDTH} x {MIN_LENGTH} um")
    left, right = snap(x), snap(x + width)
    bottom, top = snap(y), snap(y + length)

    # BODY
    block(canvas, POLYRES, left, bottom, right, top)
    block(canvas, SALBLOCK, left - SALBLOCK_OVER_POLY, bottom, right + SALBLOCK_OVER_POLY, top)
    block(canvas, EXTBLOCK, left - SALBLOCK_OVER_POLY, bottom, right + SALBLOCK_OVER_POLY, top)

    # HEADS
    canvas.rect("gatpoly", left, bottom - HEAD, right, bottom)
    canvas.rect("gatpoly", left, top, right, top + HEAD)
    canvas.rect("psd", left - PSD_OVER_POLY, bottom - HEAD - PSD_OVER_POLY, right + PSD_OVER_POLY, top + HEAD + PSD_OVER_POLY)
    for y0, y1 in ((bottom - HEAD - EXTBLOCK_OVER_POLY, bottom), (top, top + HEAD + EXTBLOCK_OVER_POLY)):
        block(canvas, EXTBLOCK, left - EXTBLOCK_OVER_POLY, y0, right + EXTBLOCK_OVER_POLY, y1)

    # CONTACTS
    terminals = []
    half = rules.CONT / 2
    for row in (bottom - SALBLOCK_TO_CONT - half, top + SALBLOCK_TO_CONT + half):
        for column in contact_columns(left, right):
            canvas.rect("cont", column - half, row - half, column + half, row + half)
        reach = half + rules.CONT_IN_POLY
        terminals.append(canvas.rect("metal1", left + METAL_INSET, row - reach, right - METAL_INSET, row + reach))
    return terminals
