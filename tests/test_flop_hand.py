import math

import pytest

import figures as figures_file
from conftest import CASES
from figures import FiguresError

FIGURES = CASES / "flop_figures.csv"

# Stages from the rising CK edge to Q, each taken as one FO4. Q rising waits for CKB to open the
# slave's pMOS and then passes S, SB and the output inverter. Q falling passes the slave's nMOS on
# CK itself and skips the clock inverter.
STAGES = {"rise": 4, "fall": 3}
BAND = (0.65, 1.25)             # simulated over hand: the stages carry wiring and unequal fanouts
COLUMNS = ("clock_to_q_ns", "clock_to_q_rise_ns", "clock_to_q_fall_ns", "setup_ns", "hold_ns", "fo4_ns")


# HAND ARITHMETIC

def clock_to_q(fo4, edge):
    return STAGES[edge] * fo4


# FIGURES FILE

CORNERS = list(figures_file.load_corners())


@pytest.fixture(scope="module")
def figures():
    return figures_file.read_figures(FIGURES, CORNERS, COLUMNS)


# HAND CHECKS OF THE BENCH

@pytest.mark.parametrize("name", CORNERS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_to_q_against_the_stages(figures, name, edge):
    figure = figures[name]
    assert figures_file.within(figure[f"clock_to_q_{edge}_ns"], clock_to_q(figure["fo4_ns"], edge), BAND)


@pytest.mark.parametrize("name", CORNERS)
def test_clock_to_q_is_the_slower_edge(figures, name):
    figure = figures[name]
    assert figure["clock_to_q_ns"] == max(figure["clock_to_q_rise_ns"], figure["clock_to_q_fall_ns"])


# ARITHMETIC

def test_stages_by_hand():
    assert clock_to_q(0.0843, "rise") == pytest.approx(0.3372)
    assert clock_to_q(0.0843, "fall") == pytest.approx(0.2529)


@pytest.mark.parametrize("ratio, inside", [(0.649, False), (0.651, True), (1.249, True), (1.251, False)])
def test_band_edges(ratio, inside):
    hand = clock_to_q(0.0843, "rise")
    assert figures_file.within(ratio * hand, hand, BAND) is inside


@pytest.mark.parametrize("name", CORNERS)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_is_caught(figures, name, factor):
    figure = figures[name]
    for edge in STAGES:
        hand = clock_to_q(figure["fo4_ns"], edge)
        assert not figures_file.within(factor * figure[f"clock_to_q_{edge}_ns"], hand, BAND)


@pytest.mark.parametrize("simulated, fo4", [(math.nan, 0.07), (0.25, 0.0), (0.25, math.inf), (0.25, -0.07)])
def test_comparison_refuses_garbage(simulated, fo4):
    with pytest.raises(FiguresError):
        figures_file.within(simulated, clock_to_q(fo4, "rise"), BAND)


# FIGURES FILE

def test_committed_figures_cover_every_corner(figures):
    assert list(figures) == CORNERS


def edited(tmp_path, edit):
    """A copy of the committed figures with edit applied to the cells of every data row."""
    lines = FIGURES.read_text().splitlines()
    header = next(index for index, line in enumerate(lines) if line.startswith("corner,"))
    rows = [",".join(edit(line.split(","))) if index > header else line for index, line in enumerate(lines)]
    rows[header] = ",".join(edit(lines[header].split(",")))
    path = tmp_path / "flop_figures.csv"
    path.write_text("\n".join(rows) + "\n")
    return path


def test_figures_without_fo4_fail(tmp_path):
    path = edited(tmp_path, lambda cells: cells[:-1])
    with pytest.raises(FiguresError, match="fo4_ns"):
        figures_file.read_figures(path, CORNERS, COLUMNS)


@pytest.mark.parametrize("value", ["", "0.29x", "nan"])
def test_garbled_figure_fails(tmp_path, value):
    lines = FIGURES.read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith("ss_125,"))
    cells = lines[index].split(",")
    cells[1] = value
    lines[index] = ",".join(cells)
    path = tmp_path / "flop_figures.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FiguresError, match="row"):
        figures_file.read_figures(path, CORNERS, COLUMNS)


def test_figures_without_a_corner_fail(tmp_path):
    path = tmp_path / "flop_figures.csv"
    path.write_text("\n".join(line for line in FIGURES.read_text().splitlines() if not line.startswith("ss_m40,")))
    with pytest.raises(FiguresError, match="no row for ss_m40"):
        figures_file.read_figures(path, CORNERS, COLUMNS)
