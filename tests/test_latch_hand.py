import math
import pathlib
import re
import subprocess

import pytest

from buckle_rows.cells import sense_latch
import figures as figures_file
from conftest import CASES
from figures import FiguresError

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "latch.sp"
FIGURES = CASES / "latch_figures.csv"

AVT_NMOS = 3.9e-3               # V um, sg13_lv_nmos threshold mismatch over sqrt(W L)
SIGMA_BAND = (1.0, 2.0)         # simulated over the pair's own sigma: the pair is the floor, the second stage adds
DELAY_BAND = (1.0, 1.8)         # extracted over schematic delay: wiring only adds
BRACKET = 40.0                  # mV each way, the bench's search
STEP = 2 * BRACKET / 2 ** 11    # mV, the last interval of eleven halvings
COLUMNS = ("offset_sigma_mv", "offset_mv", "delay_ns", "delay_rise_ns", "delay_fall_ns", "schematic_delay_rise_ns",
           "schematic_delay_fall_ns")


# HAND ARITHMETIC

def pair_sigma(width, length, fingers, avt=AVT_NMOS):
    """Sigma of the threshold difference of two sides of fingers each, in V."""
    return math.sqrt(2) * avt / math.sqrt(width * length * fingers)


# FIGURES FILE

CORNERS = list(figures_file.load_corners())


@pytest.fixture(scope="module")
def figures():
    return figures_file.read_figures(FIGURES, CORNERS, COLUMNS)


# HAND CHECKS OF THE BENCH

@pytest.mark.parametrize("name", CORNERS)
def test_offset_sigma_against_the_pair(figures, name):
    sizes = sense_latch.SIZES
    hand = pair_sigma(sizes.input_width, sizes.input_length, sizes.input_fingers)
    assert figures_file.within(figures[name]["offset_sigma_mv"] * 1e-3, hand, SIGMA_BAND)


@pytest.mark.parametrize("name", CORNERS)
@pytest.mark.parametrize("polarity", ["rise", "fall"])
def test_delay_against_the_schematic(figures, name, polarity):
    figure = figures[name]
    assert figures_file.within(figure[f"delay_{polarity}_ns"], figure[f"schematic_delay_{polarity}_ns"], DELAY_BAND)


@pytest.mark.parametrize("name", CORNERS)
def test_delay_is_the_slower_polarity(figures, name):
    figure = figures[name]
    assert figure["delay_ns"] == max(figure["delay_rise_ns"], figure["delay_fall_ns"])


# ARITHMETIC

def test_pair_sigma_by_hand():
    # 3.9 mV um over sqrt(2 um2) a side, times sqrt(2) for the difference
    assert pair_sigma(1.0, 0.5, 4) == pytest.approx(3.9e-3)
    assert pair_sigma(1.0, 0.5, 16) == pytest.approx(pair_sigma(1.0, 0.5, 4) / 2)


@pytest.mark.parametrize("ratio, inside", [(0.999, False), (1.001, True), (1.999, True), (2.001, False)])
def test_sigma_band_edges(ratio, inside):
    assert figures_file.within(ratio * 3.9, 3.9, SIGMA_BAND) is inside


@pytest.mark.parametrize("ratio, inside", [(0.999, False), (1.001, True), (1.799, True), (1.801, False)])
def test_delay_band_edges(ratio, inside):
    assert figures_file.within(ratio * 0.6, 0.6, DELAY_BAND) is inside


@pytest.mark.parametrize("simulated, hand", [(math.nan, 1.0), (1.0, 0.0), (1.0, math.inf), (-1.0, -2.0)])
def test_comparison_refuses_garbage(simulated, hand):
    with pytest.raises(FiguresError):
        figures_file.within(simulated, hand, SIGMA_BAND)


def test_a_factor_of_two_is_caught():
    hand = 3.9
    assert not figures_file.within(1.5 * hand * 2, hand, SIGMA_BAND)
    assert not figures_file.within(1.5 * hand / 2, hand, SIGMA_BAND)
    assert not figures_file.within(1.2 * 2, 1.0, DELAY_BAND)
    assert not figures_file.within(1.2 / 2, 1.0, DELAY_BAND)


# FIGURES FILE

def test_committed_figures_cover_every_corner(figures):
    assert list(figures) == CORNERS


def test_figures_without_the_schematic_delays_fail(tmp_path):
    lines = FIGURES.read_text().splitlines()
    header = next(index for index, line in enumerate(lines) if line.startswith("corner,"))
    cut = [",".join(line.split(",")[:-1]) if index >= header else line for index, line in enumerate(lines)]
    path = tmp_path / "latch_figures.csv"
    path.write_text("\n".join(cut) + "\n")
    with pytest.raises(FiguresError, match="schematic_delay_fall_ns"):
        figures_file.read_figures(path, CORNERS, COLUMNS)


# BENCH MEASURES
# The bench's control sections run on a drawn latch: a comparator whose decision threshold is
# known, or a Q drawn by hand. SE crosses 50% at 0.125 ns and again at 4.025 ns.

def bench_lines():
    return BENCH.read_text().splitlines()


def control_section(title):
    lines = bench_lines()
    start = lines.index(f"* {title}") + 1
    end = next(index for index in range(start, len(lines))
               if lines[index] == ".endc" or re.fullmatch(r"\* [A-Z0-9 -]+", lines[index]))
    return lines[start:end]


def stimulus():
    """The bench's sources, less the latch and its load."""
    keep = ("VDD ", "VSE ", "VCM ", "VDIFF ", "VSTEP ", "ESO ", "ESOB ", "RSO ", "RSOB ")
    return [line for line in bench_lines() if line.startswith(keep)]


def run_section(tmp_path, circuit, title):
    deck = tmp_path / "section.sp"
    lines = ["latch bench section on a drawn latch", ".param vdd=1.2", *stimulus(), *circuit, ".control"]
    if title == "OFFSET SEARCH":
        lines += ["tran 10p 0.2n", "let half = v(vdd)[0] / 2", 'set half = "$&half"']
    lines += [*control_section(title), ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout)}
    return values, done.stdout + done.stderr


def comparator(offset_mv, sign=1):
    """Q high once SO - SOB exceeds the offset; sign -1 draws a latch of the wrong polarity."""
    return [f"BQ q 0 V = 0.6 * (1 + tanh({sign} * ((v(so) - v(sob)) * 1e3 - {offset_mv}) / 1e-3))",
            "RQ q 0 1meg"]


@pytest.mark.parametrize("offset", [BRACKET - 0.1, -(BRACKET - 0.1), 3.3, -0.01])
def test_search_finds_an_offset_inside_the_bracket(tmp_path, offset):
    values, log = run_section(tmp_path, comparator(offset), "OFFSET SEARCH")
    assert values["offset_mv"] == pytest.approx(offset, abs=STEP), log


@pytest.mark.parametrize("offset", [BRACKET + 0.1, -(BRACKET + 0.1)])
def test_offset_past_the_bracket_leaves_no_value(tmp_path, offset):
    values, log = run_section(tmp_path, comparator(offset), "OFFSET SEARCH")
    assert "offset_mv" not in values and "q_high" in values, log


def test_latch_of_the_wrong_polarity_leaves_no_value(tmp_path):
    values, log = run_section(tmp_path, comparator(0.0, sign=-1), "OFFSET SEARCH")
    assert "offset_mv" not in values, log


def test_latch_without_q_is_an_error(tmp_path):
    _, log = run_section(tmp_path, ["RQ qq 0 1k", "VQQ qq 0 0"], "OFFSET SEARCH")
    assert re.search(r"(?im)^error", log)


def drawn_q(rise_ns, fall_ns):
    """Q rising rise_ns after the first SE crossing and falling fall_ns after the second."""
    up, down = 0.125 + rise_ns, 4.025 + fall_ns
    return [f"VQ q 0 PWL(0 0 {up - 0.01}n 0 {up + 0.01}n 1.2 {down - 0.01}n 1.2 {down + 0.01}n 0)"]


@pytest.mark.parametrize("rise, fall", [(0.30, 0.50), (0.50, 0.30)])
def test_delay_takes_the_slower_polarity(tmp_path, rise, fall):
    values, log = run_section(tmp_path, drawn_q(rise, fall), "DELAY")
    assert values["delay_rise_ns"] == pytest.approx(rise, abs=1e-3), log
    assert values["delay_fall_ns"] == pytest.approx(fall, abs=1e-3)
    assert values["delay_ns"] == pytest.approx(max(rise, fall), abs=1e-3)


def test_q_that_never_falls_is_an_error(tmp_path):
    values, log = run_section(tmp_path, ["VQ q 0 PWL(0 0 0.4n 0 0.42n 1.2)"], "DELAY")
    assert "delay_ns" not in values and "fall_s" in log
    assert re.search(r"(?im)^error", log)
