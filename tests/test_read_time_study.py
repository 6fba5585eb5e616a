import pathlib

import pytest

from buckle_rows.analysis import read_time_study as study

CASES = pathlib.Path(__file__).parent / "cases"
DOC = pathlib.Path(__file__).resolve().parents[1] / "doc" / "studies" / "read_time.csv"


def times(**values):
    found = dict.fromkeys(study.FIGURES, 100.0)
    found.update(values)
    return found


def test_a_run_log_gives_six_read_times():
    found = study.read_times(CASES / "read_time_tt_27.txt")
    assert found["opposite_cd41_ps"] == pytest.approx(247.362)
    assert found["rest_so100_ps"] == pytest.approx(107.534)
    assert all(value is not None for value in found.values())


def test_a_level_never_reached_has_no_value():
    found = study.read_times(CASES / "read_time_unreached.txt")
    assert found["opposite_so100_ps"] is None
    assert found["opposite_cd41_ps"] == pytest.approx(247.362)


def test_missing_garbled_or_cut_logs_fail(tmp_path):
    with pytest.raises(study.StudyError, match="no run log"):
        study.read_times(tmp_path / "run.log")
    text = (CASES / "read_time_tt_27.txt").read_text()
    garbled = tmp_path / "garbled.log"
    garbled.write_text(text.replace("rest_cd30_ps = 90.26", "rest_cd30_ps = 9O.26"))
    with pytest.raises(study.StudyError, match="not a number"):
        study.read_times(garbled)
    cut = tmp_path / "cut.log"
    cut.write_text("\n".join(line for line in text.splitlines() if not line.startswith("swing_rest_mv")))
    with pytest.raises(study.StudyError, match="swing_rest_mv"):
        study.read_times(cut)


def test_a_time_before_the_word_line_fails(tmp_path):
    text = (CASES / "read_time_tt_27.txt").read_text().replace("rest_cd30_ps = 90.26", "rest_cd30_ps = -3")
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(study.StudyError, match="before its word line"):
        study.read_times(path)


def test_not_faster_in_both_orders():
    early, late = times(opposite_cd41_ps=200.0), times(opposite_cd41_ps=200.1)
    figure = ("opposite_cd41_ps",)
    assert study.not_faster({"tt_27": late}, {"tt_27": early}, figure) == []
    assert study.not_faster({"tt_27": early}, {"tt_27": late}, figure) == [("tt_27", "opposite_cd41_ps", 200.0, 200.1)]


def test_equal_or_unreached_is_not_faster():
    before = {"ss_m40": times()}
    assert len(study.not_faster(before, {"ss_m40": times()})) == len(study.FIGURES)
    unreached = study.not_faster(before, {"ss_m40": times(rest_so100_ps=None)})
    assert ("ss_m40", "rest_so100_ps", 100.0, None) in unreached


def test_the_plan_has_every_corner_and_figure():
    table = study.plan()
    assert tuple(table) == study.CORNERS
    assert table["ss_m40"]["opposite_cd41_ps"] == 457


def test_committed_table_is_faster_than_the_plan_in_every_read_of_opposite_data():
    rows = [line.split(",") for line in DOC.read_text().splitlines() if line and not line.startswith("#")]
    header, rows = rows[0], rows[1:]
    after = {row[1]: dict(zip(header[2:], (float(value) for value in row[2:]))) for row in rows if row[0] == "after"}
    assert set(after) == set(study.CORNERS)
    for corner, values in study.plan().items():
        for name in study.FIGURES:
            if name.startswith("opposite"):
                assert after[corner][name] < values[name], (corner, name)
