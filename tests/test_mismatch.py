import csv
import statistics

import pytest

from buckle_rows.analysis import mismatch
from buckle_rows.analysis.mismatch import MismatchError
from buckle_rows.description import DEFAULT, load

import figures as figures_file
from conftest import CASES

TILE = load(DEFAULT)
CORNERS = mismatch.corners()

# mean 50, sigma 2: the low tail at 4.5 sigma is 41, 0.82 of the mean
STEADY = [48.0, 50.0, 52.0]
# mean 50, sigma 4: tail 32
LOOSE = [46.0, 50.0, 54.0]


# STATISTICS BY HAND

def test_low_tail_by_hand():
    assert mismatch.low_tail(STEADY) == pytest.approx(41.0)
    assert mismatch.low_tail([1.0, 2.0, 3.0], k=5) == pytest.approx(-3.0)


@pytest.mark.parametrize("order", [("read0", "read1"), ("read1", "read0")])
def test_weakest_read_is_the_lower_tail_in_either_order(order):
    reads = {order[0]: STEADY, order[1]: LOOSE}
    assert mismatch.weakest(reads) == (order[1], pytest.approx(32.0))


def test_weakest_read_of_unequal_sample_counts():
    reads = {"read0": LOOSE + [50.0, 50.0], "read1": STEADY}
    name, tail = mismatch.weakest(reads)
    assert name == "read0" and tail == pytest.approx(50 - 4.5 * statistics.stdev(LOOSE + [50.0, 50.0]))


def test_resolvable_by_hand():
    # 4.5 x (2 mV + 5 mV / 5)
    assert mismatch.resolvable(2.0, 5.0, 5.0) == pytest.approx(13.5)


def test_minimum_swing_by_hand():
    minimum, name, share = mismatch.minimum_swing({"read0": STEADY, "read1": LOOSE}, 20.0)
    assert name == "read1" and share == pytest.approx(0.64)
    assert minimum == pytest.approx(31.25)


@pytest.mark.parametrize("scale, clears", [(1.001, True), (0.999, False)])
def test_a_swing_just_past_the_minimum(scale, clears):
    reads = {"read0": STEADY, "read1": LOOSE}
    minimum, _, _ = mismatch.minimum_swing(reads, 20.0)
    assert mismatch.clears(minimum * scale, reads, 20.0) is clears


def test_a_tail_below_zero_leaves_no_swing():
    with pytest.raises(MismatchError, match="no swing"):
        mismatch.minimum_swing({"read0": [10.0, 30.0, 50.0], "read1": STEADY}, 5.0)


def test_k_under_the_se_rule_is_refused():
    with pytest.raises(MismatchError, match="4.5"):
        mismatch.low_tail(STEADY, k=4.4)


def test_offset_sigma_by_hand():
    reads = {"read0": [50.0, 52.0, 48.0], "read1": [50.0, 48.0, 52.0]}
    assert mismatch.offset_sigma(reads) == pytest.approx(statistics.stdev([0.0, 2.0, -2.0]))


# MISSING AND GARBLED INPUTS

@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, float("nan"), 3.0], [1.0, "2", 3.0]])
def test_too_few_or_garbled_samples_fail(values):
    with pytest.raises(MismatchError):
        mismatch.low_tail(values)


@pytest.mark.parametrize("value", [0, -1.0, float("nan"), "5", None])
def test_garbled_sense_figures_fail(value):
    with pytest.raises(MismatchError):
        mismatch.resolvable(2.0, value, 5.0)


def test_reads_of_unequal_length_have_no_offset():
    with pytest.raises(MismatchError, match="different numbers"):
        mismatch.offset_sigma({"read0": STEADY, "read1": STEADY[:2]})


@pytest.mark.parametrize("log, problem", [("read0_mv = 71.2\n", "read1"), ("read0_mv = 71.2\nread1_mv = 7x\n", "read1"),
                                          ("read0_mv = nan\nread1_mv = 71\n", "read0"), ("", "read0")])
def test_a_short_or_garbled_log_fails(log, problem):
    with pytest.raises(MismatchError, match=problem):
        mismatch.parse(log)


def test_sense_figures_are_read(tmp_path):
    path = tmp_path / "sense.csv"
    path.write_text("# a run\ncorner,pair_sigma_mv,latch_sigma_mv,gain\ntt_27,1.8,5.0,6.3\n")
    assert mismatch.read_sense(path) == {"tt_27": (1.8, 5.0, 6.3)}


@pytest.mark.parametrize("text", ["corner,pair_sigma_mv,gain\ntt_27,1.8,6.3\n",
                                  "corner,pair_sigma_mv,latch_sigma_mv,gain\ntt_27,1.8,five,6.3\n",
                                  "corner,pair_sigma_mv,latch_sigma_mv,gain\ntt_27,1.8,5,6.3\ntt_27,1.8,5,6.3\n",
                                  "corner,pair_sigma_mv,latch_sigma_mv,gain\ntt_27,1.8,5\n", ""])
def test_garbled_sense_files_fail(tmp_path, text):
    path = tmp_path / "sense.csv"
    path.write_text(text)
    with pytest.raises(MismatchError):
        mismatch.read_sense(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MismatchError):
        mismatch.read_sense(tmp_path / "none.csv")
    with pytest.raises(MismatchError):
        mismatch.corners(tmp_path / "none.toml")


def test_the_committed_sense_figures_cover_every_corner():
    assert set(mismatch.read_sense(mismatch.ROOT / "doc" / "studies" / "sense_offsets.csv")) == set(CORNERS)


# DECK

def test_only_the_studied_groups_are_drawn():
    text = mismatch.deck(TILE, CORNERS["tt_27"], 7)
    for line in text.splitlines():
        name = line.split()[0] if line.startswith("X") else ""
        if name.startswith(("XDL", "XCD", "XY")) and not name.startswith("XYOFF"):
            assert "mm_ok=0" not in line, line
        elif name:
            assert line.endswith("mm_ok=0"), line
    assert ".option seed=7" in text and "mos_tt_mismatch" in text


def test_an_unknown_group_fails():
    with pytest.raises(MismatchError, match="wells"):
        mismatch.deck(TILE, CORNERS["tt_27"], 1, varied=("loads", "wells"))


def test_too_few_samples_fail(tmp_path):
    with pytest.raises(MismatchError, match="three"):
        mismatch.monte_carlo(TILE, CORNERS["tt_27"], 2, tmp_path)


# SHORT FORM OF THE STUDY: eight samples at the nominal and the weakest corner

@pytest.fixture(scope="module")
def short_form(tmp_path_factory):
    work = tmp_path_factory.mktemp("mismatch")
    return {name: mismatch.monte_carlo(TILE, CORNERS[name], 8, work / name, jobs=2) for name in ("tt_27", "ss_m40")}


def test_short_form_repeats_with_its_seeds(short_form, tmp_path):
    again = mismatch.monte_carlo(TILE, CORNERS["tt_27"], 3, tmp_path)
    assert again["read0"] == short_form["tt_27"]["read0"][:3]


def test_short_form_swing_clears_its_minimum(short_form):
    sense = mismatch.read_sense(mismatch.ROOT / "doc" / "studies" / "sense_offsets.csv")
    loads = figures_file.read_figures(CASES / "loads_figures.csv", CORNERS, ["swing_mv"])
    for name, reads in short_form.items():
        assert statistics.fmean(reads["read0"]) == pytest.approx(loads[name]["swing_mv"], rel=0.03)
        assert mismatch.offset_sigma(reads) > 0
        needed = mismatch.resolvable(*sense[name])
        assert mismatch.clears(loads[name]["swing_mv"], reads, needed)


# THE STUDY'S FIGURES AGAINST HAND ARITHMETIC AND THE LOADS BENCH

STUDY = mismatch.ROOT / "doc" / "studies" / "minimum_swing.csv"
STUDY_COLUMNS = ["samples", "read0_sigma_mv", "read1_sigma_mv", "offset_sigma_mv", "pair_sigma_mv", "latch_sigma_mv",
                 "gain", "resolvable_mv", "tail_share", "minimum_swing_mv", "read0_mean_mv", "read1_mean_mv"]


@pytest.fixture(scope="module")
def study():
    rows = csv.DictReader(line for line in STUDY.read_text().splitlines() if not line.startswith("#"))
    table = {row["corner"]: {name: float(row[name]) for name in STUDY_COLUMNS} for row in rows}
    assert set(table) == set(CORNERS)
    return table


@pytest.mark.parametrize("name", list(CORNERS))
def test_minimum_swing_is_the_resolvable_differential_over_the_tail_share(study, name):
    figure = study[name]
    assert figure["resolvable_mv"] == pytest.approx(
        4.5 * (figure["pair_sigma_mv"] + figure["latch_sigma_mv"] / figure["gain"]), rel=2e-3)
    weaker = min(("read0", "read1"), key=lambda read: figure[f"{read}_mean_mv"] - 4.5 * figure[f"{read}_sigma_mv"])
    share = 1 - 4.5 * figure[f"{weaker}_sigma_mv"] / figure[f"{weaker}_mean_mv"]
    assert figure["tail_share"] == pytest.approx(share, rel=2e-3)
    assert figure["minimum_swing_mv"] == pytest.approx(figure["resolvable_mv"] / share, rel=3e-3)


@pytest.mark.parametrize("name", list(CORNERS))
def test_a_read_spreads_by_root_two_times_the_offset(study, name):
    # A read loads one side only, so its spread is one side's, and the midpoint of two reads
    # halves the difference of two sides: sigma read = sqrt(2) sigma offset, within the scatter
    # of 200 samples.
    figure = study[name]
    for read in ("read0", "read1"):
        assert figures_file.within(figure[f"{read}_sigma_mv"], 2 ** 0.5 * figure["offset_sigma_mv"], (0.85, 1.15))


@pytest.mark.parametrize("name", list(CORNERS))
def test_offset_sigma_agrees_with_the_loads_bench(study, name):
    # 200 samples against the bench's 40, whose sigmas scatter by 5% and 11%: the band is about
    # 2.7 times the scatter of their ratio.
    loads = figures_file.read_figures(CASES / "loads_figures.csv", CORNERS, ["offset_sigma_mv"])
    assert figures_file.within(study[name]["offset_sigma_mv"], loads[name]["offset_sigma_mv"], (0.7, 1.4))
