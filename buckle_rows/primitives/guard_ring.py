import klayout.db as db

from . import rules
from .draw import snap
from .mos import contact_columns

MIN_WIDTH = rules.CONT + 2 * rules.CONT_IN_ACTIV


def frame(canvas, layer, outer, inner):
    """Four boxes on one layer between outer and inner: full-length top and bottom, sides between."""
    canvas.rect(layer, outer.left, outer.bottom, outer.right, inner.bottom)
    canvas.rect(layer, outer.left, inner.top, outer.right, outer.top)
    canvas.rect(layer, outer.left, inner.bottom, inner.left, inner.top)
    canvas.rect(layer, inner.right, inner.bottom, outer.right, inner.top)


def guard_ring(canvas, box, width=MIN_WIDTH, clearance=0.30):
    """A closed substrate tie (ptap) around box: Activ, pSD, a contact row along each side and Metal1.

    The ring's Activ starts clearance outside box and is width wide; Metal1 covers the same
    ring. Returns the outer and inner boxes of the Activ. The ring's pSD reaches 0.03 um
    past its Activ, so a clearance under 0.34 um from drawn pSD or EXTBlock breaks pSD.b or
    EXTB.c unless the two pSD shapes overlap.
    """
    steps = width / (2 * rules.GRID)
    if width < MIN_WIDTH - 1e-9 or abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"ring width {width} um must be at least {MIN_WIDTH} um and a multiple of {2 * rules.GRID} um")
    inner = db.DBox(snap(box.left - clearance), snap(box.bottom - clearance), snap(box.right + clearance), snap(box.top + clearance))
    outer = inner.enlarged(width, width)

    # RING
    margin = rules.PSD_OVER_PACTIV_PWELL
    frame(canvas, "activ", outer, inner)
    frame(canvas, "metal1", outer, inner)
    frame(canvas, "psd", outer.enlarged(margin, margin), inner.enlarged(-margin, -margin))

    # CONTACTS
    half = rules.CONT / 2
    middle = width / 2
    rows = (snap(outer.bottom + middle), snap(outer.top - middle))
    columns = (snap(outer.left + middle), snap(outer.right - middle))
    places = [(x, y) for y in rows for x in contact_columns(outer.left, outer.right)]
    low = rows[0] + half + rules.CONT_SPACE - rules.CONT_IN_ACTIV
    high = rows[1] - half - rules.CONT_SPACE + rules.CONT_IN_ACTIV
    if high - low >= MIN_WIDTH - 1e-9:
        places += [(x, y) for x in columns for y in contact_columns(low, high)]
    for x, y in places:
        canvas.rect("cont", x - half, y - half, x + half, y + half)
    return outer, inner
