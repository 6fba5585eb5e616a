import math

import pytest

import figures as figures_file
from conftest import CASES
from figures import FiguresError

FIGURES = CASES / "slice_figures.csv"
LOADS = CASES / "loads_figures.csv"          # the cell's read current at the data lines' level
SENSE = CASES / "sense_figures.csv"          # the tail current, four tails on one bias line
SAMPLES = CASES / "offset_samples.csv"
CHECK = CASES / "offset_check.csv"           # the null found by current steered on CD instead
TOLERANCE = 0.15
PERIOD = 5.0                 # ns, 200 MHz
WORD_LINE = 2.3              # ns at 50%, 0.225 to 2.525 in the current bench
TAIL = 2.5                   # ns at 50%, RE from 0.125 to 2.625
CELLS = 4                    # the selected row's cells in one slice, each reading
SAME = (0.02, 0.05)          # mV and fraction: the two offset methods on one sample
COLUMNS = ("read_ua", "slice_supply_ma", "latch_ua", "latch_fc")
CORNERS = list(figures_file.load_corners())


# HAND ARITHMETIC

def read_current(cell, tail, latch):
    """Slice supply while the word line is high, the tail on and SE high: every cell of the row
    reads, and the latch draws what its own bench draws with SE high."""
    return CELLS * cell + tail + latch


def average_current(cell, tail, charge):
    """The cells and the tail over one cycle, each for the time it flows, and the charge of one
    strobe of the latch (fC over ns is uA)."""
    return (CELLS * cell * WORD_LINE + tail * TAIL + charge) / PERIOD


def same_offset(first, second, limit=SAME):
    if not (math.isfinite(first) and math.isfinite(second)):
        raise FiguresError(f"can't compare {first} with {second}")
    return abs(first - second) <= limit[0] + limit[1] * max(abs(first), abs(second))


def read_samples(path):
    """[(corner, sample, null less half the equal-current differential, null less the midpoint)]."""
    rows = [line.split(",") for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0] != ["corner", "sample", "cd_offset_mv", "cd_offset_mid_mv"]:
        raise FiguresError(f"{path}: the header must be corner,sample,cd_offset_mv,cd_offset_mid_mv")
    samples = []
    for number, row in enumerate(rows[1:], 2):
        try:
            corner, sample, first, second = row[0], int(row[1]), float(row[2]), float(row[3])
        except (ValueError, IndexError):
            raise FiguresError(f"{path}: row {number} is garbled: {','.join(row)}") from None
        if corner not in CORNERS:
            raise FiguresError(f"{path}: row {number} is for an unknown corner {corner!r}")
        samples.append((corner, sample, first, second))
    if not samples:
        raise FiguresError(f"{path} holds no samples")
    return samples


# HAND CHECKS OF THE BENCHES

@pytest.fixture(scope="module")
def figures():
    figures = figures_file.read_figures(FIGURES, CORNERS, COLUMNS)
    loads = figures_file.read_figures(LOADS, CORNERS, ("cell_ua",))
    sense = figures_file.read_figures(SENSE, CORNERS, ("tail_ua",))
    return {name: figures[name] | {"cell_ua": loads[name]["cell_ua"], "tail_ua": sense[name]["tail_ua"]}
            for name in CORNERS}


@pytest.mark.parametrize("name", CORNERS)
def test_read_current_is_the_row_and_the_tail(figures, name):
    figure = figures[name]
    hand = read_current(figure["cell_ua"], figure["tail_ua"], figure["latch_ua"])
    assert figures_file.agrees(figure["read_ua"], hand, TOLERANCE)


@pytest.mark.parametrize("name", CORNERS)
def test_average_is_each_current_for_its_time(figures, name):
    figure = figures[name]
    hand = average_current(figure["cell_ua"], figure["tail_ua"], figure["latch_fc"]) / 1e3
    assert figures_file.agrees(figure["slice_supply_ma"], hand, TOLERANCE)


def test_both_offset_methods_agree_on_every_sample():
    samples = read_samples(SAMPLES)
    assert len({corner for corner, *_ in samples}) >= 3
    for corner, sample, first, second in samples:
        assert same_offset(first, second), f"{corner} sample {sample}: {first} and {second} mV"


def test_null_steered_on_cd_gives_the_same_offset():
    rows = [line.split(",") for line in CHECK.read_text().splitlines() if line and not line.startswith("#")]
    assert rows[0] == ["corner", "sample", "cd_offset_mv", "cd_offset_cd_mv", "read_dl_mv", "read_dlb_mv"]
    loads = figures_file.read_figures(LOADS, CORNERS, ("swing_mv",))
    assert len({row[0] for row in rows[1:]}) >= 3
    for corner, sample, first, second, read_dl, read_dlb in rows[1:]:
        assert same_offset(float(first), float(second)), f"{corner} sample {sample}"
        # Each one-sided read swings CD by about the loads bench's read swing, the right way.
        assert figures_file.agrees(-float(read_dl), loads[corner]["swing_mv"], TOLERANCE)
        assert figures_file.agrees(float(read_dlb), loads[corner]["swing_mv"], TOLERANCE)


# ARITHMETIC

def test_currents_by_hand():
    assert read_current(80, 200, 30) == 550
    assert average_current(80, 200, 150) == pytest.approx((320 * 2.3 + 200 * 2.5 + 150) / 5)


# The bound is 0.02 mV + 5% of the larger, so 1.0 mV meets up to 1.0737 mV, and 0 up to 0.02105 mV.
@pytest.mark.parametrize("first, second, agree", [(1.0, 1.0735, True), (1.0, 1.0740, False), (-1.0, -1.0735, True),
                                                  (1.0740, 1.0, False), (1.0, -1.0, False), (0.0, 0.0210, True),
                                                  (0.0, 0.0212, False)])
def test_offset_agreement_edges(first, second, agree):
    assert same_offset(first, second) is agree


def test_twice_the_offset_disagrees():
    assert not same_offset(1.5, 3.0) and not same_offset(3.0, 1.5)


@pytest.mark.parametrize("text, words", [("", "header"), ("corner,sample,cd_offset_mv,cd_offset_mid_mv\n", "no samples"),
                                         ("corner,sample,cd_offset_mv,cd_offset_mid_mv\ntt_27,1,0.5\n", "garbled"),
                                         ("corner,sample,cd_offset_mv,cd_offset_mid_mv\nnokit_27,1,0.5,0.5\n", "unknown"),
                                         ("corner,sample,cd_offset_mv,cd_offset_mid_mv\ntt_27,x,0.5,0.5\n", "garbled")])
def test_garbled_sample_file_fails(tmp_path, text, words):
    path = tmp_path / "samples.csv"
    path.write_text(text)
    with pytest.raises(FiguresError, match=words):
        read_samples(path)


def test_committed_figures_cover_every_corner(figures):
    assert list(figures) == CORNERS
