import numpy as np
import pytest

from buckle_rows.analysis import snm
from conftest import CASES

VDD = 1.2
SWEEP = np.round(np.arange(0, 601) * 0.002, 6)


def step(x, threshold, high=VDD, low=0.0, half_width=0.01):
    """Inverter with flat levels and a steep linear edge around the threshold."""
    edge = (x - (threshold - half_width)) / (2 * half_width)
    return high - (high - low) * np.clip(edge, 0.0, 1.0)


def write(path, sweep, qb_of_q, q_of_qb):
    rows = [f"{s:.10e} {a:.10e} {s:.10e} {b:.10e}" for s, a, b in zip(sweep, qb_of_q, q_of_qb)]
    path.write_text("\n".join(rows) + "\n")
    return path


# HAND-COMPUTED BUTTERFLY
# Curve A switches at Q = 0.5 V and curve B at QB = 0.7 V, each with a 20 mV edge. The upper
# left square has its corners on the two flat levels at (0, 0.71) and (0.49, 1.2), so its side
# is 0.49 V. The lower right square runs from (0.51, 0) to (1.2, 0.69), a side of 0.69 V.

def test_piecewise_linear_squares():
    upper, lower = snm.lobes(SWEEP, step(SWEEP, 0.5), step(SWEEP, 0.7))
    assert upper == pytest.approx(0.49, abs=1e-3)
    assert lower == pytest.approx(0.69, abs=1e-3)
    assert snm.read_margin(SWEEP, step(SWEEP, 0.5), step(SWEEP, 0.7)) == pytest.approx(0.49, abs=1e-3)


def test_unequal_lobes_in_both_orders():
    upper, lower = snm.lobes(SWEEP, step(SWEEP, 0.7), step(SWEEP, 0.5))
    assert upper == pytest.approx(0.69, abs=1e-3)
    assert lower == pytest.approx(0.49, abs=1e-3)
    assert snm.read_margin(SWEEP, step(SWEEP, 0.7), step(SWEEP, 0.5)) == pytest.approx(0.49, abs=1e-3)


def test_weak_low_level_shrinks_one_lobe():
    # Curve B only falls to 0.3 V, as under a read disturb, so the upper left square starts
    # at (0.3, 0.51). Its upper right corner passes the edge of curve A at Q = 0.69 V and stops
    # on the edge's slope of -60, where 0.51 + s = 1.2 - 60 (0.3 + s - 0.69): s = 24.09 / 61.
    upper, lower = snm.lobes(SWEEP, step(SWEEP, 0.7), step(SWEEP, 0.5, low=0.3))
    assert upper == pytest.approx(24.09 / 61, abs=1e-3)
    assert lower == pytest.approx(0.49, abs=1e-3)


def test_monostable_cell_has_no_margin():
    assert snm.lobes(SWEEP, step(SWEEP, 0.5, low=0.8), step(SWEEP, 0.6)) == (0.0, 0.0)


# SECOND METHOD ON A SIMULATED CURVE
# The curves are the bench's output for the extracted bitcell at ff_125 (signoff run of
# 2026-12-23, read_snm_mv = 206.43).

def test_simulated_curve_agrees_with_brute_force():
    sweep, qb_of_q, q_of_qb = snm.load_curves(CASES / "butterfly_ff_125.txt")
    upper, lower = snm.lobes(sweep, qb_of_q, q_of_qb)
    brute_upper, brute_lower = snm.brute_force_lobes(sweep, qb_of_q, q_of_qb)
    assert min(upper, lower) == pytest.approx(0.20643, abs=1e-4)
    assert brute_upper == pytest.approx(upper, abs=2e-3)
    assert brute_lower == pytest.approx(lower, abs=2e-3)


def test_brute_force_on_hand_curves():
    upper, lower = snm.brute_force_lobes(SWEEP, step(SWEEP, 0.5), step(SWEEP, 0.7))
    assert upper == pytest.approx(0.49, abs=2e-3)
    assert lower == pytest.approx(0.69, abs=2e-3)


def test_main_prints_figures(tmp_path, capsys):
    path = write(tmp_path / "butterfly.txt", SWEEP, step(SWEEP, 0.5), step(SWEEP, 0.7))
    assert snm.main([str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1].startswith("read_snm_mv = ")
    assert float(out[-1].split("=")[1]) == pytest.approx(490, abs=1)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write(tmp_path / "butterfly.txt", SWEEP, step(SWEEP, 0.7), step(SWEEP, 0.5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main([]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["read_snm_mv"]) == pytest.approx(490, abs=1)
    assert float(figures["lobe_upper_mv"]) == pytest.approx(690, abs=1)


# BROKEN INPUTS

def test_missing_file_fails(tmp_path, capsys):
    assert snm.main([str(tmp_path / "none.txt")]) == 1
    assert "no curve file" in capsys.readouterr().err
    with pytest.raises(snm.ButterflyError):
        snm.load_curves(tmp_path / "none.txt")


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "b.txt", SWEEP, step(SWEEP, 0.5), step(SWEEP, 0.7))
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(snm.ButterflyError, match="not a row of numbers"):
        snm.load_curves(path)
    assert snm.main([str(path)]) == 1


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "b.txt", SWEEP, step(SWEEP, 0.5), step(SWEEP, 0.7))
    lines = path.read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:3])
    path.write_text("\n".join(lines))
    with pytest.raises(snm.ButterflyError, match="3 columns"):
        snm.load_curves(path)


def test_row_count_limit(tmp_path):
    short = np.linspace(0, VDD, 20)
    snm.load_curves(write(tmp_path / "twenty.txt", short, step(short, 0.5, half_width=0.1),
                          step(short, 0.7, half_width=0.1)))
    shorter = np.linspace(0, VDD, 19)
    with pytest.raises(snm.ButterflyError, match="too few"):
        snm.load_curves(write(tmp_path / "nineteen.txt", shorter, step(shorter, 0.5, half_width=0.1),
                              step(shorter, 0.7, half_width=0.1)))


def test_sweeps_must_match(tmp_path):
    path = tmp_path / "b.txt"
    rows = [f"{s} {a} {s + 0.001} {b}" for s, a, b in zip(SWEEP, step(SWEEP, 0.5), step(SWEEP, 0.7))]
    path.write_text("\n".join(rows))
    with pytest.raises(snm.ButterflyError, match="not swept together"):
        snm.load_curves(path)


def test_rising_curve_limit():
    span = SWEEP[-1] - SWEEP[0]
    curve = step(SWEEP, 0.5)
    under = curve.copy()
    under[100] += 0.9e-3 * span
    snm.lobes(SWEEP, under, step(SWEEP, 0.7))
    over = curve.copy()
    over[100] += 1.1e-3 * span
    with pytest.raises(snm.ButterflyError, match="rises"):
        snm.lobes(SWEEP, over, step(SWEEP, 0.7))
    with pytest.raises(snm.ButterflyError, match="rises"):
        snm.lobes(SWEEP, step(SWEEP, 0.7), over)


def test_not_a_number_fails():
    curve = step(SWEEP, 0.5)
    curve[50] = np.nan
    with pytest.raises(snm.ButterflyError, match="not a number"):
        snm.lobes(SWEEP, curve, step(SWEEP, 0.7))


def test_falling_sweep_fails():
    with pytest.raises(snm.ButterflyError, match="does not rise"):
        snm.lobes(SWEEP[::-1], step(SWEEP, 0.5), step(SWEEP, 0.7))


def test_two_metastable_crossings_fail():
    # a plateau of low gain in the middle gives a third stable state, which no 6T cell has
    curve = np.interp(SWEEP, [0, 0.3, 0.32, 0.88, 0.9, 1.2], [1.2, 1.2, 0.65, 0.55, 0, 0])
    with pytest.raises(snm.ButterflyError, match="2 metastable crossings"):
        snm.lobes(SWEEP, curve, curve)
