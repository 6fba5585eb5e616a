import pathlib

import pytest

import figures as figures_file
from buckle_rows.description import DEFAULT, load
from conftest import CASES
from figures import FiguresError

FIGURES = CASES / "wordline_figures.csv"
COLUMNS = ("delay_ps", "rise_ps", "lag_ps", "pullup_ua", "load_ff")
BAND = (0.7, 1.4)               # bench over hand: catches a factor of 2 either way
SWITCHING = 0.75                # effective resistance of a switching device, in VDD over its saturation current
RISE = 2.2                      # 10 to 90% of a single pole, in time constants
DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "wordline.sp"
CORNERS = list(figures_file.load_corners())


# HAND ARITHMETIC

def rise_time(pullup, load, vdd):
    """10 to 90% of the word line in ps: the last stage's pull-up (uA, all fingers at VGS = VDS = -VDD) as a
    resistor of 0.75 VDD over its current, into the load (fF)."""
    return RISE * SWITCHING * vdd / (pullup * 1e-6) * load * 1e-15 * 1e12


def cell_resistance(deck=DECK):
    """Ohm of one bitcell's word line, edge to edge, as the deck's ladder holds it (from our extractor)."""
    for line in deck.read_text().splitlines():
        words = line.split()
        if words and words[0] == "RW1":
            return float(words[3])
    raise FiguresError(f"{deck} has no RW1")


def lag(load, cells, resistance=None):
    """Elmore delay in ps from the driver to the far cell of a ladder tapped at each cell's middle, each
    tap carrying an equal share of the load (fF)."""
    share = load / cells * 1e-15
    resistance = cell_resistance() if resistance is None else resistance
    return sum(share * resistance * (0.5 + index) for index in range(cells)) * 1e12


@pytest.fixture(scope="module")
def figures():
    return figures_file.read_figures(FIGURES, CORNERS, COLUMNS)


# HAND CHECKS OF THE BENCH

@pytest.mark.parametrize("name", CORNERS)
def test_rise_against_the_pullup_and_the_load(figures, name):
    figure = figures[name]
    vdd = figures_file.load_corners()[name]["vdd"]
    assert figures_file.within(figure["rise_ps"], rise_time(figure["pullup_ua"], figure["load_ff"], vdd), BAND)


@pytest.mark.parametrize("name", CORNERS)
def test_lag_against_the_elmore_delay(figures, name):
    figure = figures[name]
    cells = load(DEFAULT).columns
    assert figures_file.within(figure["lag_ps"], lag(figure["load_ff"], cells), BAND)


# THE ARITHMETIC ITSELF

def test_rise_time_by_hand():
    # 0.75 x 1.2 V / 1 mA = 900 ohm, into 25 fF: 22.5 ps, and 2.2 of that
    assert rise_time(1000.0, 25.0, 1.2) == pytest.approx(49.5)


def test_lag_of_a_ladder_by_hand():
    # two cells of 1 fF on 1 ohm each: 1 fF x 0.5 ohm + 1 fF x 1.5 ohm
    assert lag(2.0, 2, resistance=1.0) == pytest.approx(2e-3)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_is_caught(figures, factor):
    figure = figures["tt_27"]
    hand = rise_time(figure["pullup_ua"], figure["load_ff"], 1.2)
    assert not figures_file.within(figure["rise_ps"] * factor, hand, BAND)
    assert not figures_file.within(figure["lag_ps"] * factor, lag(figure["load_ff"], 16), BAND)


def test_band_edges():
    assert figures_file.within(1.4, 1.0, BAND) and not figures_file.within(1.401, 1.0, BAND)
    assert figures_file.within(0.7, 1.0, BAND) and not figures_file.within(0.699, 1.0, BAND)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("53.6191", "fifty"), "not a number"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ss_125")), "no row for ss_125"),
    (lambda text: text.replace("rise_ps", "rise"), "the header needs"),
])
def test_garbled_or_short_figures_fail(tmp_path, edit, words):
    path = tmp_path / "wordline_figures.csv"
    path.write_text(edit(FIGURES.read_text()))
    with pytest.raises(FiguresError, match=words):
        figures_file.read_figures(path, CORNERS, COLUMNS)


def test_deck_without_its_ladder_fails(tmp_path):
    deck = tmp_path / "wordline.sp"
    deck.write_text("* no ladder\n")
    with pytest.raises(FiguresError, match="no RW1"):
        cell_resistance(deck)
