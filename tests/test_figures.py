import math

import pytest

from figures import FiguresError, agrees, read_figures

CORNERS = ("tt_27", "ss_125", "ff_m40")
COLUMNS = ("gain", "delay_ns")


def table(rows, header=("corner",) + COLUMNS):
    return "\n".join(["# made by hand", ",".join(header)] + [",".join(row) for row in rows]) + "\n"


def good_rows():
    return [[name] + ["1.5"] * len(COLUMNS) for name in CORNERS]


def write(tmp_path, text):
    path = tmp_path / "figures.csv"
    path.write_text(text)
    return path


def test_written_table_reads_back(tmp_path):
    path = write(tmp_path, table(good_rows()))
    assert read_figures(path, CORNERS, COLUMNS)["ss_125"]["delay_ns"] == 1.5


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_figures(tmp_path / "absent.csv", CORNERS, COLUMNS)


def test_empty_file_fails(tmp_path):
    with pytest.raises(FiguresError, match="no table"):
        read_figures(write(tmp_path, "# nothing\n"), CORNERS, COLUMNS)


def test_missing_corner_row_fails(tmp_path):
    path = write(tmp_path, table([row for row in good_rows() if row[0] != "ff_m40"]))
    with pytest.raises(FiguresError, match="ff_m40"):
        read_figures(path, CORNERS, COLUMNS)


@pytest.mark.parametrize("garbled", ["1.2.3", "", "nan", "inf"])
def test_garbled_value_fails(tmp_path, garbled):
    rows = good_rows()
    rows[2][COLUMNS.index("gain") + 1] = garbled
    with pytest.raises(FiguresError, match="row 4"):
        read_figures(write(tmp_path, table(rows)), CORNERS, COLUMNS)


def test_short_row_fails(tmp_path):
    rows = good_rows()
    rows[0] = rows[0][:-1]
    with pytest.raises(FiguresError, match="row 2 has 2 fields"):
        read_figures(write(tmp_path, table(rows)), CORNERS, COLUMNS)


def test_repeated_or_unknown_corner_fails(tmp_path):
    with pytest.raises(FiguresError, match="repeated"):
        read_figures(write(tmp_path, table(good_rows() + [good_rows()[0]])), CORNERS, COLUMNS)
    with pytest.raises(FiguresError, match="'nokit_27'"):
        read_figures(write(tmp_path, table(good_rows() + [["nokit_27", "1", "1"]])), CORNERS, COLUMNS)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, table([row[:-1] for row in good_rows()], header=("corner",) + COLUMNS[:-1]))
    with pytest.raises(FiguresError, match="delay_ns"):
        read_figures(path, CORNERS, COLUMNS)


@pytest.mark.parametrize("ratio, inside", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_tolerance_edges(ratio, inside):
    assert agrees(ratio * 6.0, 6.0, 0.15) is inside


@pytest.mark.parametrize("simulated, hand", [(math.nan, 1.0), (1.0, 0.0), (1.0, math.inf)])
def test_comparison_refuses_garbage(simulated, hand):
    with pytest.raises(FiguresError):
        agrees(simulated, hand, 0.15)
