"""Reading the CSV tables of bench figures that the hand-check tests compare with arithmetic."""

import math
import pathlib
import tomllib

LIMITS = pathlib.Path(__file__).resolve().parents[1] / "signoff" / "tile.limits.toml"


class FiguresError(ValueError):
    pass


def load_corners(path=LIMITS):
    """Temperature, supply and resistor corner of every [[corner]], by name. tt corners name no res, so typ."""
    corners = tomllib.loads(pathlib.Path(path).read_text())["corner"]
    return {corner["name"]: {"temp": corner["temp"], "vdd": corner["vdd"], "res": corner.get("res", "typ")} for corner in corners}


def agrees(simulated, hand, tolerance):
    """Whether simulated lies within tolerance of hand, as a fraction of hand."""
    if not (math.isfinite(simulated) and math.isfinite(hand)) or hand == 0:
        raise FiguresError(f"can't compare {simulated} with {hand}")
    return abs(simulated / hand - 1) <= tolerance


def within(simulated, hand, band):
    """Whether simulated over hand lies inside band, a (low, high) pair of ratios."""
    if not (math.isfinite(simulated) and math.isfinite(hand)) or hand <= 0:
        raise FiguresError(f"can't compare {simulated} with {hand}")
    return band[0] <= simulated / hand <= band[1]


def read_figures(path, corners, columns):
    """{corner: {figure: value}} from a CSV of a bench's figures, one row for each corner."""
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise FiguresError(f"{path} holds no table")
    header = lines[0].split(",")
    if header[0] != "corner" or (absent := [name for name in columns if name not in header]):
        raise FiguresError(f"{path}: the header needs corner first and {', '.join(absent) or 'the figures'}")
    figures = {}
    for number, line in enumerate(lines[1:], 2):
        cells = line.split(",")
        if len(cells) != len(header):
            raise FiguresError(f"{path}: row {number} has {len(cells)} fields, the header {len(header)}")
        corner = cells[0]
        if corner not in corners or corner in figures:
            raise FiguresError(f"{path}: row {number} is for {corner!r}, an unknown or repeated corner")
        try:
            values = {name: float(cell) for name, cell in zip(header[1:], cells[1:])}
        except ValueError:
            raise FiguresError(f"{path}: row {number} holds a value that is not a number: {line}") from None
        if not all(map(math.isfinite, values.values())):
            raise FiguresError(f"{path}: row {number} holds a value that is not finite: {line}")
        figures[corner] = values
    if missing := [corner for corner in corners if corner not in figures]:
        raise FiguresError(f"{path} has no row for {', '.join(missing)}")
    return figures
