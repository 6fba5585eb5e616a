import csv
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt_27", "tt_m40", "tt_125", "ss_m40", "ss_125", "ff_m40", "ff_125")


def table(path, key="corner", keep=lambda row: True):
    with open(path) as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        return {row[key]: row for row in rows if keep(row)}


READ = table(CASES / "read_figures.csv")
LOADS = table(CASES / "loads_figures.csv")
WORDLINE = table(CASES / "wordline_figures.csv")
SLICE = table(ROOT / "doc" / "studies" / "read_time.csv", keep=lambda row: row["run"] == "after")


def cd_model_mv(corner):
    """Settled CD swing of the loads network, I R1 R3 / (R1 + R2 + R3)."""
    row = LOADS[corner]
    current, r1, r2, r3 = (float(row[name]) for name in ("cell_ua", "r1_kohm", "r2_kohm", "r3_kohm"))
    return current * r1 * r3 / (r1 + r2 + r3)


def slice_delay_ns(corner):
    """The slice's read from rest to 100 mV of SO - SOB, plus the word line's lag to its far end."""
    return (float(SLICE[corner]["rest_so100_ps"]) + float(WORDLINE[corner]["lag_ps"])) / 1e3


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("read", (1, 2))
def test_read_delay_is_the_slices_read_from_rest_and_the_word_line_lag(corner, read):
    # the CD pair is equalized by the Y switch and the data-line loads before the second word line
    # rises, so both reads start from rest; the driver's edge is slower than the slice bench's 10 ps
    ratio = float(READ[corner][f"wl_to_sense_ns_{read}"]) / slice_delay_ns(corner)
    assert 0.9 <= ratio <= 1.3


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("read", (1, 2))
def test_cd_at_sense_is_the_settled_swing_of_the_loads(corner, read):
    ratio = float(READ[corner][f"cd_at_sense_mv_{read}"]) / cd_model_mv(corner)
    assert 0.9 <= ratio <= 1.1


def test_a_read_of_opposite_data_from_a_developed_pair_would_fail_the_delay_check():
    # the slice's read of opposite data right after a settled read takes about twice as long
    corner = "ss_125"
    assert float(SLICE[corner]["opposite_so100_ps"]) / 1e3 / slice_delay_ns(corner) > 1.3


def test_half_the_swing_would_fail_the_cd_check():
    corner = "tt_27"
    assert not 0.9 <= float(READ[corner]["cd_at_sense_mv_1"]) / 2 / cd_model_mv(corner) <= 1.1


def test_every_corner_has_its_figures():
    for rows in (READ, LOADS, WORDLINE, SLICE):
        assert set(CORNERS) <= set(rows)
