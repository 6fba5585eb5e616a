import math

from . import rules

CUTS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4"),
        "via4": ("metal4", "metal5")}
LEVELS = ["metal1", "metal2", "metal3", "metal4", "metal5"]


def cut(canvas, x, y, name):
    """A via cut alone, for a place where both metals already enclose it."""
    half = rules.VIA1 / 2
    return canvas.rect(name, x - half, y - half, x + half, y + half)


def cut_row(canvas, bar, name="via1"):
    """As many cuts as fit along the middle of a horizontal bar, at the via spacing and endcap."""
    pitch = rules.VIA1 + rules.VIA1_SPACE
    count = int((bar.width() - 2 * (rules.VIA1 / 2 + rules.VIA_ENDCAP)) / pitch + 1e-9) + 1
    first = bar.center().x - (count - 1) * pitch / 2
    return [cut(canvas, first + index * pitch, bar.center().y, name) for index in range(count)]


def via(canvas, x, y, name):
    """One via centred at (x, y) with a square pad on the metal above and below it."""
    cut(canvas, x, y, name)
    for metal in CUTS[name]:
        pad(canvas, metal, x, y)


def pad_half():
    """Half the side of a square landing pad, large enough for the via endcaps and the metal area rule."""
    side = max(rules.VIA1 + 2 * rules.VIA_ENDCAP, math.sqrt(rules.METAL_AREA))
    return math.ceil(side / 2 / rules.GRID) * rules.GRID


def pad(canvas, metal, x, y):
    """Square landing pad on metal, centred at (x, y)."""
    half = pad_half()
    return canvas.rect(metal, x - half, y - half, x + half, y + half)


def stack(canvas, x, y, bottom="metal1", top="metal3"):
    """Vias from bottom metal up to top metal, all at (x, y)."""
    for name, (lower, _) in CUTS.items():
        if LEVELS.index(bottom) <= LEVELS.index(lower) < LEVELS.index(top):
            via(canvas, x, y, name)
