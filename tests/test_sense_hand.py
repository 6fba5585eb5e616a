import math
import pathlib
import re
import subprocess

import klayout.db as db
import pytest

from buckle_rows.analysis import vssa_drop
from buckle_rows.cells import hbt_sense
from buckle_rows.description import DEFAULT, load
from buckle_rows.primitives import rppd
from buckle_rows.primitives.draw import new_layout
from buckle_rows.primitives.layers import LAYERS
import figures as figures_file
from conftest import CASES
from figures import FiguresError

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sense.sp"
FIGURES = CASES / "sense_figures.csv"

BOLTZMANN_OVER_CHARGE = 8.617333262e-5   # V/K
TOLERANCE = 0.15
INPUT = 0.030                            # V, the bench's settled CD - CDB
LOAD = (1.0, 7.3)                        # um, rppd w and l
REFERENCE = (1.0, 12.5)
COLUMNS = ("tail_ua", "gain_30mv", "so_30mv_mv", "emitter_v", "tail_rc_v", "tail_rc_vss20_v", "tail_rc_vssa_drop_v",
           "settle_ns", "offset_mv", "wake_ns", "ref_ua", "vgs_ref_v")
METAL2_SHEET = 0.103                     # ohm/sq, high-end corner of libs.tech/magic/ihp-sg13g2-extract.tech
SLICES = 4
FOLLOWING = 0.05                         # largest change of I Rc that a VSS step may cause


# HAND ARITHMETIC

def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


def small_signal_gain(tail, load, temp_c):
    """gm Rc of the pair, with gm = (I / 2) / VT."""
    return tail / 2 / thermal_voltage(temp_c) * load


def large_signal_gain(tail, load, temp_c, vin):
    """(SO - SOB) / vin of an ideal pair, I Rc tanh(vin / 2 VT) / vin."""
    if vin == 0:
        return small_signal_gain(tail, load, temp_c)
    return tail * load * math.tanh(vin / (2 * thermal_voltage(temp_c))) / vin


def reference_current(vdd, vgs, resistance):
    """Current of the reference resistor when the PMOS switch drops nothing."""
    return (vdd - vgs) / resistance


def line_drop(sheet, width, tail, tap, slices=SLICES, pitch=None):
    """Drop along a return line fed from its left end, at the tap of the farthest slice.

    Every slice returns tail at tap um from its own left edge, so the stretch before slice k
    carries the tails of slice k and all beyond it.
    """
    pitch = hbt_sense.slice_width() if pitch is None else pitch
    lengths = [tap] + [pitch] * (slices - 1)
    return sheet / width * tail * sum(length * (slices - index) for index, length in enumerate(lengths))


def agrees(simulated, hand, tolerance=TOLERANCE):
    return figures_file.agrees(simulated, hand, tolerance)


# FIGURES FILE

CORNERS = figures_file.load_corners()


# HAND CHECKS OF THE BENCH
# The study found the simulated gain 4.6 to 6.7% and the reference 0.3 to 3.4% below hand.

@pytest.fixture(scope="module")
def figures():
    return figures_file.read_figures(FIGURES, CORNERS, COLUMNS)


@pytest.mark.parametrize("name", CORNERS)
def test_gain_at_30mv_matches_pair(figures, name):
    corner, figure = CORNERS[name], figures[name]
    tail = figure["tail_ua"] * 1e-6
    load = rppd.resistance(*LOAD, corner["res"])
    hand = large_signal_gain(tail, load, corner["temp"], INPUT)
    assert agrees(figure["gain_30mv"], hand)
    assert agrees(figure["so_30mv_mv"] * 1e-3, hand * INPUT)
    assert figure["gain_30mv"] < small_signal_gain(tail, load, corner["temp"])


@pytest.mark.parametrize("name", CORNERS)
def test_tail_times_rc_matches_tail_current(figures, name):
    figure = figures[name]
    hand = figure["tail_ua"] * 1e-6 * rppd.resistance(*LOAD, CORNERS[name]["res"])
    assert agrees(figure["tail_rc_v"], hand)


# On VSSA a VSS step reaches the tails only through their bulk, so I Rc stays within a few
# percent of its nominal value. The tails on VSS lost 19% at ss_m40 in the 20 mV case.
@pytest.mark.parametrize("case", ["tail_rc_vss20_v", "tail_rc_vssa_drop_v"])
@pytest.mark.parametrize("name", CORNERS)
def test_tail_does_not_follow_vss(figures, name, case):
    figure = figures[name]
    hand = figure["tail_ua"] * 1e-6 * rppd.resistance(*LOAD, CORNERS[name]["res"])
    assert agrees(figure[case], hand)
    assert agrees(figure[case], figure["tail_rc_v"], FOLLOWING)


def quiet_taps():
    """Width of the VSSA line and the mean x of the via cuts that feed it, from the drawn cell."""
    layout = new_layout()
    cell = hbt_sense.draw(layout).cell
    line = db.DBox(0, hbt_sense.QUIET_BOTTOM, hbt_sense.slice_width(), hbt_sense.QUIET_TOP).to_itype(layout.dbu)
    cuts = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["via1"]))) & db.Region(line)
    centres = [polygon.bbox().center().x * layout.dbu for polygon in cuts.each()]
    return hbt_sense.QUIET_TOP - hbt_sense.QUIET_BOTTOM, sum(centres) / len(centres)


def test_bench_raises_the_far_quiet_return_by_the_tiles_extracted_drop(figures):
    tail = max(figure["tail_ua"] for figure in figures.values())
    assert tail == pytest.approx(vssa_drop.TAIL_UA, rel=1e-5)
    _, extracted = vssa_drop.worst(vssa_drop.drops(load(DEFAULT)))
    section = control_section("QUIET RETURN OF THE FAR SLICE RAISED BY ITS LINE DROP")
    raised = [float(line.split("=")[1]) for line in section if line.startswith("alter vtail dc")]
    assert raised[0] >= extracted * 1e-3 and agrees(raised[0], extracted * 1e-3, 0.10)
    assert raised[-1] == 0


def test_the_line_alone_stays_under_the_tiles_drop():
    # the hand estimate of the slices' own line at the high-end sheet, fed at the first slice's edge
    width, tap = quiet_taps()
    hand = line_drop(METAL2_SHEET, width, vssa_drop.TAIL_UA * 1e-6, tap)
    _, extracted = vssa_drop.worst(vssa_drop.drops(load(DEFAULT)))
    assert hand < extracted * 1e-3


@pytest.mark.parametrize("name", CORNERS)
def test_reference_matches_resistor(figures, name):
    corner, figure = CORNERS[name], figures[name]
    hand = reference_current(corner["vdd"], figure["vgs_ref_v"], rppd.resistance(*REFERENCE, corner["res"]))
    assert agrees(figure["ref_ua"] * 1e-6, hand)


# ARITHMETIC

def test_thermal_voltage_at_room():
    assert thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)


def test_small_signal_gain_by_hand():
    # 200 uA, 2 kohm at 27 C: 0.4 V / 51.73 mV
    assert small_signal_gain(200e-6, 2000, 27) == pytest.approx(7.7325, rel=1e-4)


def test_large_signal_gain_limits():
    small = small_signal_gain(200e-6, 2000, 27)
    assert large_signal_gain(200e-6, 2000, 27, 1e-6) == pytest.approx(small, rel=1e-6)
    assert large_signal_gain(200e-6, 2000, 27, 0) == small
    assert large_signal_gain(200e-6, 2000, 27, 2 * thermal_voltage(27)) == pytest.approx(small * math.tanh(1), rel=1e-9)


def test_reference_current_by_hand():
    assert reference_current(1.2, 0.5, 3500) == pytest.approx(200e-6)


def test_line_drop_by_hand():
    # 0.1 ohm/sq, 1 um wide, 1 mA a slice: 5 um carrying 2 mA, then 10 um carrying 1 mA
    assert line_drop(0.1, 1.0, 1e-3, 5.0, slices=2, pitch=10.0) == pytest.approx(2e-3)
    assert line_drop(0.1, 1.0, 1e-3, 5.0, slices=1, pitch=10.0) == pytest.approx(0.5e-3)
    assert line_drop(0.1, 2.0, 1e-3, 5.0, slices=2, pitch=10.0) == pytest.approx(1e-3)


@pytest.mark.parametrize("ratio, inside", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_tolerance_edges(ratio, inside):
    assert agrees(ratio * 6.0, 6.0) is inside


@pytest.mark.parametrize("simulated, hand", [(math.nan, 1.0), (1.0, 0.0), (1.0, math.inf)])
def test_comparison_refuses_garbage(simulated, hand):
    with pytest.raises(FiguresError):
        agrees(simulated, hand)


# FIGURES FILE

def test_committed_figures_cover_every_corner(figures):
    assert list(figures) == list(CORNERS)


# BENCH MEASURES
# The bench's own control lines run on drawn waveforms in place of the circuit, with the
# settled tail current and SO - SOB both 1. Times are in ns; PD crosses 50% at 0.225 ns
# and RE at 3.525 ns, as in the bench.

def control_section(title):
    lines = BENCH.read_text().splitlines()
    start = lines.index(f"* {title}") + 1
    end = next(index for index in range(start, len(lines))
               if lines[index] == ".endc" or re.fullmatch(r"\* [A-Z0-9 -]+", lines[index]))
    return lines[start:end]


def pwl(points):
    return "PWL(" + " ".join(f"{time}n {value}" for time, value in points) + ")"


def run_measures(tmp_path, circuit, settled=1):
    deck = tmp_path / "measures.sp"
    section = "OFFSET" if any(line.startswith("VIN ") for line in circuit) else "WAKE-UP AND SETTLING"
    deck.write_text("\n".join(["sense bench measures on drawn waveforms", *circuit, ".control",
                               f"set tail_settled = {settled}", f"set so_settled = {settled}",
                               *control_section(section), ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout)}
    return values, done.stdout + done.stderr


def transient(so_points, tail_points=((0, 0), (0.225, 0), (0.725, 1))):
    return [f"VSO so1 0 {pwl(so_points)}", "VSOB sob1 0 0", f"ITAIL 0 tail {pwl(tail_points)}", "VTAIL tail 0 0"]


SETTLING = ((0, 0), (3.525, 0), (3.625, 1))


def test_wake_up_at_ninety_percent(tmp_path):
    values, _ = run_measures(tmp_path, transient(SETTLING))
    assert values["wake_ns"] == pytest.approx(0.45, abs=1e-3)


@pytest.mark.parametrize("peak, wake", [(0.91, 0.275 * 0.90 / 0.91), (0.89, 0.7 + 0.5 * 0.4 / 0.5 - 0.225)])
def test_wake_up_takes_first_rise_past_ninety_percent(tmp_path, peak, wake):
    tail = ((0, 0), (0.225, 0), (0.5, peak), (0.7, 0.5), (1.2, 1))
    values, _ = run_measures(tmp_path, transient(SETTLING, tail))
    assert values["wake_ns"] == pytest.approx(wake, abs=1e-3)


@pytest.mark.parametrize("end, found", [(2.7, True), (2.8, False)])
def test_wake_up_after_re_falls_is_not_taken(tmp_path, end, found):
    values, _ = run_measures(tmp_path, transient(SETTLING, ((0, 0), (0.225, 0), (end, 1))))
    assert ("wake_ns" in values) is found
    assert "so_settle_ns" in values


@pytest.mark.parametrize("overshoot, settle", [(1.09, 0.09), (1.11, 0.175 + 0.2 * 0.01 / 0.11)])
def test_settling_band_edge(tmp_path, overshoot, settle):
    values, _ = run_measures(tmp_path, transient(SETTLING + ((3.7, overshoot), (3.9, 1))))
    assert values["so_settle_ns"] == pytest.approx(settle, abs=1e-3)


# The tail current is off while RE is low, from 2.5 to 3.5 ns, and comes back with a kick.
TAIL_OFF = ((0, 0), (0.225, 0), (0.725, 1), (2.5, 1), (2.55, 0), (3.525, 0), (3.625, 1))


@pytest.mark.parametrize("overshoot, settle", [(1.09, 0.09), (1.11, 0.175 + 0.2 * 0.01 / 0.11)])
def test_tail_settling_band_edge(tmp_path, overshoot, settle):
    tail = TAIL_OFF + ((3.7, overshoot), (3.9, 1))
    values, _ = run_measures(tmp_path, transient(SETTLING, tail))
    assert values["settle_ns"] == pytest.approx(settle, abs=1e-3)


@pytest.mark.parametrize("first, second, settle", [(1.2, 1.15, 0.475 + 0.2 * 0.05 / 0.15), (1.15, 1.2, 0.575)])
def test_tail_settling_takes_last_excursion(tmp_path, first, second, settle):
    tail = TAIL_OFF + ((3.7, first), (3.8, 1), (4.0, second), (4.2, 1))
    values, _ = run_measures(tmp_path, transient(SETTLING, tail))
    assert values["settle_ns"] == pytest.approx(settle, abs=1e-3)


@pytest.mark.parametrize("first, second, settle", [(1.2, 1.15, 0.475 + 0.2 * 0.05 / 0.15), (1.15, 1.2, 0.575)])
def test_settling_takes_last_excursion(tmp_path, first, second, settle):
    so = SETTLING + ((3.7, first), (3.8, 1), (4.0, second), (4.2, 1))
    values, _ = run_measures(tmp_path, transient(so))
    assert values["so_settle_ns"] == pytest.approx(settle, abs=1e-3)


def test_unsettled_output_leaves_settling_out(tmp_path):
    values, log = run_measures(tmp_path, transient(((0, 0), (3.525, 0), (3.625, 0.5))))
    assert "so_settle_ns" not in values and "so_settle_ns" in log
    assert values["wake_ns"] == pytest.approx(0.45, abs=1e-3)


def test_dead_output_is_an_error(tmp_path):
    _, log = run_measures(tmp_path, transient(SETTLING), settled=0)
    assert re.search(r"(?m)^Error: Can't evaluate", log)


# ngspice looks for no crossing in the first step of a sweep, so the low end is tried one step in.
@pytest.mark.parametrize("offset, found", [(24.93, True), (-24.87, True), (1.27, True), (25.07, False), (-25.07, False)])
def test_offset_inside_sweep(tmp_path, offset, found):
    circuit = ["VIN vin 0 DC 30", f"VOFFSET offset 0 DC {offset}", "ESO so1 0 vin offset 1m", "VSOB sob1 0 0"]
    values, _ = run_measures(tmp_path, circuit)
    if found:
        assert values["offset_mv"] == pytest.approx(offset, abs=1e-3)
    else:
        assert "offset_mv" not in values


@pytest.mark.parametrize("final, reverse", [(-1.0, 0.2 * 1.1 / 2), (-0.11, 0.2 * 1.1 / 1.11), (-0.09, None)])
def test_reversal_time_to_100_mv(tmp_path, final, reverse):
    so = SETTLING + ((5.01, 1), (5.21, final))
    values, _ = run_measures(tmp_path, transient(so))
    if reverse is None:
        assert "reverse_ns" not in values
    else:
        assert values["reverse_ns"] == pytest.approx(reverse, abs=1e-3)
