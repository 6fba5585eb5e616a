import math

from . import rules
from .mos import contact_columns


def tie(canvas, x0, y0, x1, y1, kind, grow="both", contact_y=None):
    """A substrate tie (kind "p", P+ in the p substrate) or an n-well tie (kind "n").

    Returns the contact boxes. The pSD of a substrate tie grows until it meets the pSD
    area rule (pSD.k), upwards and downwards or, with grow="down", downwards only. The n-well around an n-well tie is the
    caller's, since it is shared with the devices it ties.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"kind must be n or p, not {kind!r}")
    width, height = x1 - x0, y1 - y0
    if min(width, height) < rules.CONT + 2 * rules.CONT_IN_ACTIV - 1e-9 or width * height < rules.ACTIV_AREA - 1e-9:
        raise ValueError(f"tie of {width:.3f} x {height:.3f} um is under the Activ rules")
    canvas.rect("activ", x0, y0, x1, y1)
    y_centre = (y0 + y1) / 2
    row = y_centre if contact_y is None else contact_y
    if not y0 + rules.CONT_IN_ACTIV + rules.CONT / 2 - 1e-9 <= row <= y1 - rules.CONT_IN_ACTIV - rules.CONT / 2 + 1e-9:
        raise ValueError(f"contact row at {row} um is outside the tie")
    contacts = [canvas.rect("cont", x - rules.CONT / 2, row - rules.CONT / 2, x + rules.CONT / 2, row + rules.CONT / 2)
                for x in contact_columns(x0, x1)]
    if kind == "p":
        margin = rules.PSD_OVER_PACTIV_PWELL
        psd_width = max(width + 2 * margin, rules.PSD_WIDTH)
        psd_height = max(height + 2 * margin, rules.PSD_WIDTH, rules.PSD_AREA / psd_width)
        psd_height = math.ceil(psd_height / rules.GRID - 1e-6) * rules.GRID
        top = y1 + margin if grow == "down" else y_centre + psd_height / 2
        x_centre = (x0 + x1) / 2
        canvas.rect("psd", x_centre - psd_width / 2, top - psd_height, x_centre + psd_width / 2, top)
    return contacts
