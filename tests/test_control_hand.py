import math

import pytest

import figures as figures_file
from buckle_rows.cells.control import SIZES
from buckle_rows.description import DEFAULT, load
from conftest import CASES
from figures import FiguresError

FIGURES = CASES / "control_figures.csv"
FLOP = CASES / "flop_figures.csv"
COLUMNS = ("se_chain_ns", "se_chain_fall_ns", "lone_long_ua", "lone_short_ua", "lone_pullup_ua", "se_high_ns",
           "latch_delay_ns", "se_high_ratio", "se_after_wl_ns", "se_required_ns", "se_after_wl_ratio")
BAND = (0.7, 1.4)               # bench over hand: catches a factor of 2 either way, and the slower edge
CORNERS = list(figures_file.load_corners())
SIZES_OF = load(DEFAULT).sizes

# Units of the hand model: tau is a fifth of the FO4 delay of inv_1 (four for the load, one for its own
# drain), a load is counted in inv_1 inputs (1.0 um of gate at L = 0.13 um) and a drive in inv_1's
# mean current (its nMOS and pMOS at |VGS| = |VDS| = VDD). Gate capacitance goes with W L, and a
# drain with its width.
POLE_EDGE = 2.2 / math.log(2)   # 10 to 90% of a single pole over its 50% delay


# HAND ARITHMETIC

def units(width, length=None):
    """Gate or drain of `width` um (nMOS and pMOS together) in inv_1 inputs."""
    inverter = SIZES_OF["inv_1"]
    return width * (length or inverter.length) / ((inverter.nmos_width + inverter.pmos_width) * inverter.length)


def stages(fo4, long_ua, short_ua, pullup_ua, count=SIZES.sense_stages, pairs=SIZES.sense_pairs):
    """ns from WLEN rising to the end of the chain of `count` delay stages and `pairs` pairs of inv_1
    and inv_2.

    A rising input edge passes the long inverter's nMOS and the short inverter's pMOS. The short
    inverter sees the long one's slow edge, and its delay is sqrt(step delay^2 + (edge / 2)^2)
    (Rabaey, Digital Integrated Circuits, delay under an input ramp). An inverter of the pairs is
    its load and its own drain over its strength in inv_1s. The chain drives the NAND3 that sets SE."""
    if not all(math.isfinite(value) and value > 0 for value in (fo4, long_ua, short_ua, pullup_ua)):
        raise FiguresError(f"no chain from FO4 {fo4} ns and {long_ua}, {short_ua}, {pullup_ua} uA")
    delay, inverter, gate = SIZES_OF["delay"], SIZES_OF["inv_1"], SIZES_OF["nand3"]
    tau = fo4 / 5
    mean = (short_ua + pullup_ua) / 2
    long_drive = long_ua / mean
    short_drive = delay.pmos_width / inverter.pmos_width * pullup_ua / mean
    own = units(delay.nmos_width + delay.pmos_width)
    long_gate = units(delay.nmos_width + delay.pmos_width, delay.length)
    long_delay = tau * (own + own) / long_drive
    nand = units(gate.nmos_width + gate.pmos_width)
    strengths = [SIZES_OF[name].fingers for _ in range(pairs) for name in ("inv_1", "inv_2")]
    total = 0.0
    for stage in range(count):
        if stage < count - 1:
            load = long_gate
        else:
            load = strengths[0] if strengths else nand
        step = tau * (load + own) / short_drive
        total += long_delay + math.hypot(step, POLE_EDGE * long_delay / 2)
    for index, strength in enumerate(strengths):
        load = strengths[index + 1] if index + 1 < len(strengths) else nand
        total += tau * (load + strength) / strength
    return total


@pytest.fixture(scope="module")
def figures():
    control = figures_file.read_figures(FIGURES, CORNERS, COLUMNS)
    flop = figures_file.read_figures(FLOP, CORNERS, ("fo4_ns",))
    return {corner: control[corner] | flop[corner] for corner in CORNERS}


def hand(figure):
    return stages(figure["fo4_ns"], figure["lone_long_ua"], figure["lone_short_ua"], figure["lone_pullup_ua"])


# HAND CHECK OF THE BENCH

@pytest.mark.parametrize("name", CORNERS)
def test_sense_chain_against_its_stages_and_the_fo4(figures, name):
    assert figures_file.within(figures[name]["se_chain_ns"], hand(figures[name]), BAND)


@pytest.mark.parametrize("name", CORNERS)
def test_the_other_edge_is_told_apart(figures, name):
    # WLEN falling passes the long pMOS, about 1.6 times slower (doc/logic.rst), so a chain timed on
    # the wrong edge leaves the band.
    assert not figures_file.within(figures[name]["se_chain_fall_ns"], hand(figures[name]), BAND)


@pytest.mark.parametrize("name", CORNERS)
def test_ratios_are_the_figures_they_divide(figures, name):
    figure = figures[name]
    assert figure["se_high_ratio"] == pytest.approx(figure["se_high_ns"] / figure["latch_delay_ns"], rel=1e-4)
    assert figure["se_after_wl_ratio"] == pytest.approx(figure["se_after_wl_ns"] / figure["se_required_ns"], rel=1e-4)


# THE ARITHMETIC ITSELF

def test_units_by_hand():
    assert units(1.0) == pytest.approx(1.0)
    assert units(0.7, 1.0) == pytest.approx(0.7 / 0.13)


def test_one_stage_by_hand():
    # tau 0.01 ns, mean drive 100 uA; long inverter 1.4 units at 0.2: 0.07 ns, its edge 0.2222 ns;
    # short inverter (0.95 + 0.7) units at 0.4 / 0.6 of 100 uA: 0.02475 ns step, hypot with 0.1111 ns
    long_delay = 0.01 * 1.4 / 0.2
    edge = POLE_EDGE * long_delay
    expected = long_delay + math.hypot(0.01 * 1.65 / (0.4 / 0.6), edge / 2)
    assert stages(0.05, 20.0, 100.0, 100.0, count=1, pairs=0) == pytest.approx(expected)
    assert expected == pytest.approx(0.07 + 0.11383, abs=1e-4)


def test_a_longer_chain_takes_longer():
    assert stages(0.07, 40.0, 150.0, 130.0, count=4) > stages(0.07, 40.0, 150.0, 130.0, count=3)
    assert stages(0.07, 40.0, 150.0, 130.0, pairs=2) > stages(0.07, 40.0, 150.0, 130.0, pairs=1)


def test_a_pair_by_hand():
    # tau 0.01 ns, as in the stage above: the pair adds inv_1 into inv_2, (2 + 1) / 1 tau, and inv_2
    # into the NAND3, (0.95 + 2) / 2 tau, and the delay stage now drives inv_1's 1.0 unit, not 0.95
    edge = POLE_EDGE * 0.07 / 2
    expected = (math.hypot(0.01 * 1.7 / (0.4 / 0.6), edge) - math.hypot(0.01 * 1.65 / (0.4 / 0.6), edge)
                + 0.01 * 3 + 0.01 * 2.95 / 2)
    difference = stages(0.05, 20.0, 100.0, 100.0, count=1, pairs=1) - stages(0.05, 20.0, 100.0, 100.0, count=1, pairs=0)
    assert difference == pytest.approx(expected)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_is_caught(figures, factor):
    for name in CORNERS:
        assert not figures_file.within(figures[name]["se_chain_ns"] * factor, hand(figures[name]), BAND)


def test_band_edges():
    assert figures_file.within(1.4, 1.0, BAND) and not figures_file.within(1.401, 1.0, BAND)
    assert figures_file.within(0.7, 1.0, BAND) and not figures_file.within(0.699, 1.0, BAND)


@pytest.mark.parametrize("simulated, fo4", [(math.nan, 0.07), (0.6, 0.0), (0.6, math.inf), (0.6, -0.07)])
def test_comparison_refuses_garbage(simulated, fo4):
    with pytest.raises(FiguresError):
        figures_file.within(simulated, stages(fo4, 40.0, 150.0, 130.0), BAND)


# FIGURES FILE

@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("se_chain_ns", "chain_ns"), "the header needs"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ff_m40,")), "no row for ff_m40"),
    (lambda text: text.replace("\ntt_125,", "\ntt_125,x"), "not a number"),
])
def test_garbled_or_short_figures_fail(tmp_path, edit, words):
    path = tmp_path / "control_figures.csv"
    path.write_text(edit(FIGURES.read_text()))
    with pytest.raises(FiguresError, match=words):
        figures_file.read_figures(path, CORNERS, COLUMNS)
