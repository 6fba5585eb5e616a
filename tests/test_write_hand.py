import math

import pytest

from buckle_rows.cells import write_driver
import figures as figures_file
from conftest import CASES
from figures import FiguresError

FIGURES = CASES / "write_figures.csv"

TOLERANCE = 0.25            # held low level against the divider
FLIP_BAND = (0.9, 1.5)      # extracted over schematic flip time; the wiring only slows the write
WORD_LINE_NS = 1.0
COLUMNS = ("flip_ns", "margin_ns", "wd_low_v", "lone_nmos_rwl_kohm", "lone_pullup_ua", "flip_schematic_ns")


# HAND ARITHMETIC

def pull_down(rwl, sizes=write_driver.SIZES):
    """On-resistance of one NAND's pull-down: two devices in series, each of stacks fingers in parallel."""
    return 2 * rwl * sizes.length / (sizes.nmos_width * sizes.stacks)


def held_level(current, resistance):
    """Low write line while a held cell's pull-up pushes its current through the driver.

    The switch and the access device sit between the line and the pull-up, so they shift the cell
    node but not the line itself, and the pull-up's current hardly depends on them.
    """
    return current * resistance


def agrees(simulated, hand, tolerance=TOLERANCE):
    return figures_file.agrees(simulated, hand, tolerance)


def within(simulated, second, band=FLIP_BAND):
    if not (math.isfinite(simulated) and math.isfinite(second)) or second <= 0:
        raise FiguresError(f"can't compare {simulated} with {second}")
    return band[0] <= simulated / second <= band[1]


# FIGURES FILE

CORNERS = list(figures_file.load_corners())


@pytest.fixture(scope="module")
def figures():
    return figures_file.read_figures(FIGURES, CORNERS, COLUMNS)


# CHECKS OF THE BENCH

@pytest.mark.parametrize("name", CORNERS)
def test_held_low_level_matches_the_divider(figures, name):
    figure = figures[name]
    hand = held_level(figure["lone_pullup_ua"] * 1e-6, pull_down(figure["lone_nmos_rwl_kohm"] * 1e3))
    assert agrees(figure["wd_low_v"], hand)


@pytest.mark.parametrize("name", CORNERS)
def test_flip_time_matches_the_schematic_run(figures, name):
    figure = figures[name]
    assert within(figure["flip_ns"], figure["flip_schematic_ns"])


@pytest.mark.parametrize("name", CORNERS)
def test_margin_is_the_word_line_less_the_flip(figures, name):
    figure = figures[name]
    assert figure["margin_ns"] + figure["flip_ns"] == pytest.approx(WORD_LINE_NS, abs=1e-6)


def test_committed_figures_cover_every_corner(figures):
    assert list(figures) == list(CORNERS)


# ARITHMETIC

def test_pull_down_by_hand():
    # 6 kohm um / um devices, 0.13 long, four 0.5 um fingers: 390 ohm each, 780 ohm for the pair
    sizes = write_driver.DriverSizes(nmos_width=0.5, stacks=4, length=0.13)
    assert pull_down(6000, sizes) == pytest.approx(780)


def test_held_level_by_hand():
    assert held_level(50e-6, 800) == pytest.approx(0.040)


@pytest.mark.parametrize("ratio, inside", [(0.751, True), (0.749, False), (1.249, True), (1.251, False)])
def test_tolerance_edges(ratio, inside):
    assert agrees(ratio * 0.04, 0.04) is inside


@pytest.mark.parametrize("ratio, inside", [(0.901, True), (0.899, False), (1.499, True), (1.501, False)])
def test_flip_band_edges(ratio, inside):
    assert within(ratio * 0.3, 0.3) is inside


@pytest.mark.parametrize("simulated, second", [(math.nan, 0.3), (0.3, 0.0), (0.3, math.inf)])
def test_flip_comparison_refuses_garbage(simulated, second):
    with pytest.raises(FiguresError):
        within(simulated, second)


def test_a_factor_of_two_is_caught():
    assert not agrees(0.08, 0.04) and not agrees(0.02, 0.04)
    assert not within(0.6, 0.3) and not within(0.15, 0.3)


def test_missing_column_fails(tmp_path):
    text = FIGURES.read_text().replace("flip_schematic_ns", "flip_other_ns")
    path = tmp_path / "write_figures.csv"
    path.write_text(text)
    with pytest.raises(FiguresError, match="flip_schematic_ns"):
        figures_file.read_figures(path, CORNERS, COLUMNS)
