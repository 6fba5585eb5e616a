import math

import pytest

from buckle_rows.cells import cd_load, dl_load, y_switch
import figures as figures_file
from conftest import CASES
from figures import FiguresError

FIGURES = CASES / "loads_figures.csv"

TOLERANCE = 0.15            # resistances, levels and swing
SIGMA_BAND = (0.6, 1.6)     # simulated over hand offset sigma: 40 samples, and a rough threshold
VDD = 1.2
LONE_LOAD_LENGTH = 0.3      # um, the loads bench's lone devices
LONE_SWITCH_LENGTH = 0.13
THRESHOLD = 0.40            # V, a round |VT| of sg13_lv_pmos; its term is about a quarter of each device's variance

# Per-device mismatch of sg13_lv_pmos in the kit's MOS mismatch library (one sigma):
# threshold and mobility factor over sqrt(W L), and absolute length and width.
DELVTO = 2.2e-3             # V um
FACTUO = 0.0033             # um
DL = 2e-3                   # um
DW = 4e-3                   # um
COLUMNS = ("cell_ua", "read_current_ua", "r1_kohm", "r2_kohm", "r3_kohm", "dl_v", "cd_v", "swing_mv", "offset_sigma_mv",
           "lone_load_rwl_kohm", "lone_switch_rwl_kohm")


# HAND ARITHMETIC

def resistance(rwl, width, length, fingers=1):
    """Resistance of fingers in parallel, each of width by length, from a lone device's R W / L."""
    return rwl * length / (width * fingers)


def swing(current, r1, r2, r3):
    """CD drop of a read: the part of I that passes R2 and R3 in series, times R3 (design review R10)."""
    return current * r1 * r3 / (r1 + r2 + r3)


def dl_drop(current, r1, r2, r3):
    """VDD - DL: I through R1 in parallel with R2 + R3."""
    return current * r1 * (r2 + r3) / (r1 + r2 + r3)


def spread(width, length, overdrive, fingers=1):
    """Relative sigma of the resistance of fingers in parallel in the linear region, from
    their length, width, mobility and threshold mismatch."""
    area = math.sqrt(width * length)
    variance = (DL / length) ** 2 + (DW / width) ** 2 + (FACTUO / area) ** 2 + (DELVTO / area / overdrive) ** 2
    return math.sqrt(variance / fingers)


def offset_sigma(swing_v, r1, r2, r3, spreads):
    """Sigma of the midpoint of a read of 0 and a read of 1, that is half the CD differential
    at equal currents: each side's drop moves by its sensitivity to each resistance."""
    total = r1 + r2 + r3
    weights = (swing_v * (r2 + r3) / total, swing_v * r2 / total, swing_v * (r1 + r2) / total)
    side = math.sqrt(sum((weight * relative) ** 2 for weight, relative in zip(weights, spreads)))
    return side * math.sqrt(2) / 2


def agrees(simulated, hand, tolerance=TOLERANCE):
    return figures_file.agrees(simulated, hand, tolerance)


def within(simulated, hand, band=SIGMA_BAND):
    return figures_file.within(simulated, hand, band)


# FIGURES FILE

CORNERS = list(figures_file.load_corners())


@pytest.fixture(scope="module")
def figures():
    return figures_file.read_figures(FIGURES, CORNERS, COLUMNS)


def hand_resistances(figure):
    """R1, R2 and R3 in ohms from the lone devices and the drawn sizes."""
    load, switch = dl_load.SIZES, y_switch.SIZES
    assert cd_load.SIZES == load and load.length == LONE_LOAD_LENGTH and switch.length == LONE_SWITCH_LENGTH
    r_load = resistance(figure["lone_load_rwl_kohm"] * 1e3, load.width, load.length, load.fingers)
    r_switch = resistance(figure["lone_switch_rwl_kohm"] * 1e3, switch.width, switch.length)
    return r_load, r_switch, r_load


# HAND CHECKS OF THE BENCH

@pytest.mark.parametrize("name", CORNERS)
def test_resistances_match_lone_devices(figures, name):
    figure = figures[name]
    for simulated, hand in zip((figure["r1_kohm"], figure["r2_kohm"], figure["r3_kohm"]), hand_resistances(figure)):
        assert agrees(simulated * 1e3, hand)


@pytest.mark.parametrize("name", CORNERS)
def test_levels_and_swing_match_the_network(figures, name):
    figure = figures[name]
    current = figure["cell_ua"] * 1e-6
    resistances = hand_resistances(figure)
    assert agrees(figure["swing_mv"] * 1e-3, swing(current, *resistances))
    assert agrees(VDD - figure["cd_v"], swing(current, *resistances))
    assert agrees(VDD - figure["dl_v"], dl_drop(current, *resistances))


@pytest.mark.parametrize("name", CORNERS)
def test_cell_current_is_a_little_under_the_full_bit_line_one(figures, name):
    # The cell sees DL about 0.1 V under VDD instead of a bit line at VDD.
    figure = figures[name]
    assert 0.85 * figure["read_current_ua"] <= figure["cell_ua"] <= 1.01 * figure["read_current_ua"]


@pytest.mark.parametrize("name", CORNERS)
def test_offset_sigma_matches_the_mismatch_library(figures, name):
    figure = figures[name]
    load, switch = dl_load.SIZES, y_switch.SIZES
    dl_v, cd_v = figure["dl_v"], figure["cd_v"]
    spreads = (spread(load.width, load.length, VDD - THRESHOLD - (VDD - dl_v) / 2, load.fingers),
               spread(switch.width, switch.length, cd_v - THRESHOLD - (cd_v - dl_v) / 2),
               spread(load.width, load.length, VDD - THRESHOLD - (VDD - cd_v) / 2, load.fingers))
    hand = offset_sigma(figure["swing_mv"] * 1e-3, *(value * 1e3 for value in
                                                     (figure["r1_kohm"], figure["r2_kohm"], figure["r3_kohm"])), spreads)
    assert within(figure["offset_sigma_mv"] * 1e-3, hand)


# ARITHMETIC

def test_swing_by_hand():
    # 60 uA, R1 = R3 = 2 kohm, R2 = 1 kohm: 60 uA x 4 Mohm^2 / 5 kohm = 48 mV
    assert swing(60e-6, 2000, 1000, 2000) == pytest.approx(0.048)
    assert dl_drop(60e-6, 2000, 1000, 2000) == pytest.approx(0.072)


def test_swing_without_a_switch_is_half_the_parallel_drop():
    assert swing(1e-3, 1000, 0, 1000) == pytest.approx(0.5)


def test_resistance_of_fingers_in_parallel():
    assert resistance(15e3, 1.0, 0.3, 2) == pytest.approx(2250)


def test_spread_falls_with_area():
    assert spread(1.0, 0.3, 0.75, fingers=2) == pytest.approx(spread(1.0, 0.3, 0.75) / math.sqrt(2))
    assert spread(2.0, 0.6, 0.75) < spread(1.0, 0.3, 0.75)


def test_offset_sigma_by_hand():
    # One percent on R3 alone, R1 = R3, R2 = 0: the drop moves by S/2 x 1% a side, and the
    # midpoint by that over sqrt(2).
    assert offset_sigma(0.060, 2000, 0, 2000, (0, 0, 0.01)) == pytest.approx(0.060 / 2 * 0.01 / math.sqrt(2))


@pytest.mark.parametrize("ratio, inside", [(0.601, True), (0.599, False), (1.599, True), (1.601, False)])
def test_sigma_band_edges(ratio, inside):
    assert within(ratio * 0.4, 0.4) is inside


@pytest.mark.parametrize("simulated, hand", [(math.nan, 1.0), (1.0, 0.0), (1.0, math.inf)])
def test_sigma_comparison_refuses_garbage(simulated, hand):
    with pytest.raises(FiguresError):
        within(simulated, hand)


def test_a_factor_of_two_is_caught():
    assert not agrees(2.0, 1.0) and not agrees(0.5, 1.0)
    assert not within(0.8, 0.4) and not within(0.2, 0.4)


# FIGURES FILE

def test_committed_figures_cover_every_corner(figures):
    assert list(figures) == list(CORNERS)
