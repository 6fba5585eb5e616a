import pytest

from buckle_rows.analysis import cd_model, cd_step, swing_study
from buckle_rows.analysis.cd_step import StepError
from buckle_rows.analysis.swing_study import StudyError

LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
cell_ua = 80
r1_kohm = 2
r2_kohm = 1
r3_kohm = 2
c_dl_device_ff = 10
c_cd_device_ff = 12
c_bases_held_ff = 20
c_bases_follow_ff = 16
wl0_at              =  1.025000e-09
rest_ps = 30
opposite_ps = 120
swing_rest_mv = 64
gain_settled = 6
"""

# DL0 and CD with 5 fF to ground each and couplings of 1 fF to each named neighbour
WIRES = {"DL0": (5.0, {"DLB0": 1.0, "DL1": 1.0}),
         "CD": (5.0, {"CDB": 1.0, "SO": 1.0, "SOB": 1.0, "VDD": 1.0})}


@pytest.fixture
def figures(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    return cd_step.read_log(tmp_path / "run.log")


def test_log_is_read_with_its_numbers(figures):
    assert figures["r1_kohm"] == 2 and figures["gain_settled"] == 6
    assert "wl0_at" not in figures


def test_missing_log_fails(tmp_path):
    with pytest.raises(StepError, match="no run log"):
        cd_step.read_log(tmp_path / "run.log")


@pytest.mark.parametrize("name", ["r2_kohm", "opposite_ps", "c_bases_follow_ff"])
def test_missing_figure_fails(tmp_path, name):
    (tmp_path / "run.log").write_text("".join(line + "\n" for line in LOG.splitlines()
                                              if not line.startswith(name)))
    with pytest.raises(StepError, match=name):
        cd_step.read_log(tmp_path / "run.log")


@pytest.mark.parametrize("garbled", ["r1_kohm = 2k", "r1_kohm = nan", "r1_kohm = $&r1"])
def test_garbled_figure_fails(tmp_path, garbled):
    (tmp_path / "run.log").write_text(LOG.replace("r1_kohm = 2", garbled))
    with pytest.raises(StepError, match="r1_kohm"):
        cd_step.read_log(tmp_path / "run.log")


# CAPACITANCES BY HAND

def test_rest_with_collectors_held(figures):
    # DL0: 10 + 5 + 1 + 1; CD: 12 + 16 / 2 + 4 + 5 + 1 + 1 + 1 + 1
    assert cd_step.capacitances(figures, WIRES, "rest") == pytest.approx((17.0, 33.0))


def test_opposite_with_collectors_held(figures):
    # the partner lines count twice and the emitters stand still
    assert cd_step.capacitances(figures, WIRES, "opposite") == pytest.approx((18.0, 42.0))


def test_opposite_with_the_collectors_at_gain_six(figures):
    # SOB moves 6 times CD the other way, SO 6 times the same way: Cbc 4 x 7, SOB 7, SO -5
    assert cd_step.capacitances(figures, WIRES, "opposite", miller=True) == pytest.approx(
        (18.0, 12 + 16 + 28 + 5 + 2 + 7 - 5 + 1))


def test_rest_with_the_collectors_at_gain_six(figures):
    assert cd_step.capacitances(figures, WIRES, "rest", miller=True) == pytest.approx(
        (17.0, 12 + 8 + 16 + 5 + 1 + 4 - 2 + 1))


def test_bases_that_lose_capacitance_when_held_fail(figures):
    with pytest.raises(StepError, match="held"):
        cd_step.capacitances({**figures, "c_bases_held_ff": 15}, WIRES, "rest")


def test_a_net_the_extractor_did_not_find_fails(figures):
    with pytest.raises(StepError, match="CD"):
        cd_step.capacitances(figures, {"DL0": WIRES["DL0"]}, "rest")


def test_results_are_the_model_on_those_capacitances(figures):
    out = cd_step.results(figures, WIRES)
    network = cd_model.Network(current=80e-6, r1=2e3, r2=1e3, r3=2e3, c_d=18e-15, c_cd=42e-15)
    assert out["model_opposite_ps"] == pytest.approx(cd_model.delay(network, 5e-3, "opposite") * 1e12)
    assert out["model_ratio_opposite"] == pytest.approx(out["model_opposite_ps"] / 120)
    assert out["model_swing_mv"] == pytest.approx(64)
    assert out["wire_cd_ff"] == pytest.approx(9)


def test_a_delay_that_never_came_fails(figures):
    with pytest.raises(StepError, match="rest"):
        cd_step.results({**figures, "rest_ps": -3}, WIRES)


# STUDY ARITHMETIC

def test_fit_of_a_line():
    slope, intercept, r_squared = swing_study.fit([10, 20, 30, 40], [25, 45, 65, 85])
    assert (slope, intercept, r_squared) == pytest.approx((2, 5, 1))


def test_fit_of_scattered_points():
    slope, _, r_squared = swing_study.fit([1, 2, 3], [1, 3, 2])
    assert slope == pytest.approx(0.5) and r_squared == pytest.approx(0.25)


@pytest.mark.parametrize("xs, ys", [([1, 2], [1, 2]), ([1, 1, 1], [1, 2, 3]), ([1, 2, float("nan")], [1, 2, 3])])
def test_fit_refuses_too_few_or_flat_points(xs, ys):
    with pytest.raises(StudyError):
        swing_study.fit(xs, ys)


def ratio_rows(*pairs):
    return [dict(corner="tt_27", load_length_um=index, model_rest_ps=model, rest_ps=simulated)
            for index, (model, simulated) in enumerate(pairs)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ratio_is_furthest_from_one_either_way(order):
    points = ratio_rows((10, 9), (10, 25), (18, 10))[::order]
    ratio, item = swing_study.worst_ratio(points, "rest")
    assert ratio == pytest.approx(0.4) and item["rest_ps"] == 25
    points = ratio_rows((10, 9), (10, 15), (26, 10))[::order]
    assert swing_study.worst_ratio(points, "rest")[0] == pytest.approx(2.6)


def test_study_description_resizes_both_loads(tmp_path):
    from buckle_rows.description import load

    path = tmp_path / "tile.py"
    path.write_text(swing_study.description(0.55))
    tile = load(path)
    assert tile.sizes["dl_load"].length == 0.55 and tile.sizes["cd_load"].length == 0.55
    assert tile.sizes["y_switch"].length == 0.13


def test_study_description_starts_from_a_second_description(tmp_path):
    from buckle_rows.description import DEFAULT, load

    base = tmp_path / "base.py"
    base.write_text(f"import runpy\n\nTILE = runpy.run_path({str(DEFAULT)!r})['TILE']\n"
                    "TILE['sizes']['y_switch'] = dict(TILE['sizes']['y_switch'], width=3.0)\n")
    path = tmp_path / "tile.py"
    path.write_text(swing_study.description(0.40, base))
    tile = load(path)
    assert tile.sizes["y_switch"].width == 3.0
    assert tile.sizes["dl_load"].length == 0.40 and tile.sizes["cd_load"].length == 0.40
