import numpy as np
import pytest

from buckle_rows.analysis import control_post
from buckle_rows.analysis.control_post import PERIOD, ControlError, Cycle, checks, edge

VDD = 1.2
STEP = 5e-12
RAMP = 40e-12
CORNERS = ("tt_27", "tt_m40", "tt_125", "ss_m40", "ss_125", "ff_m40", "ff_125")
TABLE = """\
# read times, ps
run,corner,rest_cd30_ps,rest_cd41_ps,rest_so100_ps,opposite_cd30_ps,opposite_cd41_ps,opposite_so100_ps
plan,tt_27,105,171,116,236,304,259
after,tt_27,91.08,143.4,108.9,192.9,248.5,230.9
after,ss_m40,141.2,257.8,125.4,252.6,252.1,373
"""
LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
se_rise0            =  2.748273e-09
select_margin_ns = 0.029682
se_after_wl_ns = 0.72077
"""


# SYNTHETIC WAVEFORMS

def line(time, intervals, start=False):
    """A line high inside each (rise, fall) interval, low elsewhere, or the reverse when start is True."""
    high = np.zeros_like(time)
    for rise, fall in intervals:
        up = np.clip((time - (rise - RAMP / 2)) / RAMP, 0, 1)
        down = np.clip((time - (fall - RAMP / 2)) / RAMP, 0, 1)
        high = np.maximum(high, up - down)
    return VDD * (1 - high) if start else VDD * high


def ideal(pattern=control_post.PATTERN, wlen_delay=(0.8e-9,), wl_delay=0.25e-9, select_delay=0.5e-9,
          pulse_delay=0.15e-9, se_delay=1.0e-9, reset_delay=0.15e-9):
    """Waveforms that follow the signal table, with the delays given after each CLK or WLEN edge."""
    end = edge(len(pattern)) + 1e-9
    time = np.arange(0, end, STEP)
    delays = {index: wlen_delay[count % len(wlen_delay)]
              for count, index in enumerate(i for i, cycle in enumerate(pattern) if cycle.kind != "idle")}
    wlen = [(edge(index) + delay, edge(index) + PERIOD / 2 + 0.1e-9) for index, delay in delays.items()]
    waves = {"time": time, "vdd": np.full_like(time, VDD),
             "clk": line(time, [(edge(index), edge(index) + PERIOD / 2) for index in range(len(pattern))]),
             "wlen": line(time, wlen), "wl": line(time, [(rise + wl_delay, fall + wl_delay) for rise, fall in wlen]),
             "far": line(time, [(rise + wl_delay + 0.05e-9, fall + wl_delay) for rise, fall in wlen]),
             "other_gate": np.full_like(time, VDD)}

    def selected(test):
        return [(edge(index) + select_delay, edge(index + 1) + select_delay)
                for index, cycle in enumerate(pattern) if test(cycle)]
    for k in range(control_post.COLUMNS):
        waves[f"y_b{k}"] = line(time, selected(lambda cycle: cycle.kind == "read" and cycle.column == k), start=True)
    waves["re"] = line(time, selected(lambda cycle: cycle.kind == "read"))

    writes = {index: cycle.column for index, cycle in enumerate(pattern) if cycle.kind == "write"}
    pulses = [(rise + pulse_delay, fall + pulse_delay) for index, (rise, fall) in zip(delays, wlen) if index in writes]
    waves["load_b"] = line(time, pulses)
    waves["wen"] = line(time, pulses)
    for k in range(control_post.COLUMNS):
        waves[f"ws{k}"] = line(time, [(rise + pulse_delay, fall + pulse_delay)
                                      for index, (rise, fall) in zip(delays, wlen) if writes.get(index) == k])
    reads = [(rise + se_delay, edge(index + 1) + reset_delay)
             for index, (rise, _) in zip(delays, wlen) if pattern[index].kind == "read"]
    waves["se"] = line(time, reads)
    return waves


def failed(waves, pattern=control_post.PATTERN):
    return [name for name, passed in checks(waves, pattern) if not passed]


def bump(waves, name, start, end, level):
    """waves with line `name` forced to `level` volts between start and end."""
    changed = dict(waves)
    values = waves[name].copy()
    values[(waves["time"] >= start) & (waves["time"] <= end)] = level
    changed[name] = values
    return changed


# SIGNAL TABLE

def test_the_table_itself_passes():
    results = checks(ideal())
    assert [name for name, passed in results if not passed] == []
    assert len(results) > 60


@pytest.mark.parametrize("level, passes", [(0.9 * VDD - 1e-3, False), (0.9 * VDD + 1e-3, True)])
def test_a_y_b_dip_in_the_write_cycle_just_past_90_percent(level, passes):
    waves = bump(ideal(), "y_b2", edge(1) + 0.3e-9, edge(1) + 0.4e-9, level)
    assert (failed(waves) == []) is passes
    if not passes:
        assert failed(waves) == ["cycle 1 (write): y_b2 high"]


@pytest.mark.parametrize("level, passes", [(0.1 * VDD + 1e-3, False), (0.1 * VDD - 1e-3, True)])
def test_se_in_the_write_cycle_just_past_10_percent(level, passes):
    waves = bump(ideal(), "se", edge(1) + 1.5e-9, edge(1) + 1.6e-9, level)
    assert (failed(waves) == []) is passes


@pytest.mark.parametrize("name, start, end, level, expected", [
    ("wlen", edge(2) + 1.0e-9, edge(2) + 1.5e-9, VDD, ["cycle 2 (idle): wlen low"]),
    ("wl", edge(2) + 1.0e-9, edge(2) + 1.5e-9, VDD, ["cycle 2 (idle): wl low"]),
    ("other_gate", edge(3) + 1.0e-9, edge(3) + 1.1e-9, 0.5, ["cycle 3 (read): other row gates high"]),
    ("ws0", edge(0) + 1.0e-9, edge(0) + 1.1e-9, 0.5, ["cycle 0 (read): ws0 low"]),
    ("ws2", edge(1) + 4.0e-9, edge(1) + 4.1e-9, 0.5, ["cycle 1 (write): ws2 low after WLEN"]),
    ("load_b", edge(1) + 1.5e-9, edge(1) + 1.6e-9, 0.5, ["cycle 1 (write): load_b high with WLEN"]),
    ("wen", edge(1) + 0.2e-9, edge(1) + 0.3e-9, 0.5, ["cycle 1 (write): wen low before WLEN"]),
    ("re", edge(2) + 1.0e-9, edge(2) + 1.1e-9, 0.5, ["cycle 2 (idle): re low"]),
    ("se", edge(3) + 4.5e-9, edge(3) + 4.6e-9, 0.5, ["cycle 3 (read): se high from WLEN's fall"]),
    ("se", edge(3) + 0.9e-9, edge(3) + 0.95e-9, 0.5, ["cycle 3 (read): se low until the word line"]),
    ("se", edge(1) + 0.85e-9, edge(1) + 0.9e-9, 0.5, ["cycle 1 (write): se low"]),
    ("y_b3", edge(3) + 2.0e-9, edge(3) + 2.1e-9, 0.5, ["cycle 3 (read): y_b3 low"]),
    ("wl", edge(0) + 2.0e-9, edge(0) + 2.1e-9, 0.5, ["cycle 0 (read): wl high with WLEN"]),
])
def test_each_line_of_the_table_is_checked(name, start, end, level, expected):
    assert failed(bump(ideal(), name, start, end, level)) == expected


def test_a_select_line_after_wlen_fails():
    waves = ideal(select_delay=0.9e-9)
    assert "cycle 0 (read): y_b1 low" in failed(waves)
    assert "cycle 0 (read): re high" in failed(waves)


def test_a_word_line_whose_far_end_never_rises_fails():
    waves = bump(ideal(), "far", edge(0), edge(1), 0.0)
    assert failed(waves) == ["cycle 0 (read): far end of the word line rises"]


def test_a_missing_wlen_edge_fails():
    waves = bump(ideal(), "wlen", edge(3), edge(4), 0.0)
    assert "cycle 3 (read): WLEN rises and falls" in failed(waves)


@pytest.mark.parametrize("delays", [(0.6e-9, 1.0e-9), (1.0e-9, 0.6e-9)])
def test_an_idle_cycle_takes_the_latest_wlen_rise_in_both_orders(delays):
    # The second read's Y_B2 returns high 0.9 ns after the idle cycle's edge: inside the later
    # WLEN delay of the active cycles (1.0 ns), so it passes whichever cycle had that delay.
    pattern = (Cycle("read", 0), Cycle("write", 1), Cycle("read", 2), Cycle("idle", 0), Cycle("idle", 0))
    late = 0.9e-9
    waves = bump(ideal(pattern, wlen_delay=delays), "y_b2", edge(3), edge(3) + late, 0.0)
    assert failed(waves, pattern) == []
    early = bump(ideal(pattern, wlen_delay=(0.6e-9,)), "y_b2", edge(3), edge(3) + late, 0.0)
    assert failed(early, pattern) == ["cycle 3 (idle): y_b2 high"]


def test_a_run_too_short_for_its_windows_fails():
    waves = ideal()
    short = {name: values[waves["time"] < edge(3)] for name, values in waves.items()}
    with pytest.raises(ControlError, match="outside the run"):
        checks(short)


# WAVEFORM FILE

def write_lines(path, waves):
    names = ["time"] + list(control_post.WAVES)
    columns = {"time": waves["time"]} | {name: waves[ours] for name, ours in control_post.WAVES.items()}
    rows = np.column_stack([columns[name] for name in names])
    text = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    path.write_text(" ".join(names) + "\n" + text + "\n")


def test_waveform_file_is_read_by_its_names(tmp_path):
    waves = ideal()
    write_lines(tmp_path / "lines.txt", waves)
    found = control_post.read_lines(tmp_path / "lines.txt")
    assert np.allclose(found["se"], waves["se"]) and np.allclose(found["time"], waves["time"])


def short_row(text):
    lines = text.split("\n")
    lines[3] = "1.0 2.0"
    return "\n".join(lines)


def one_value(text, value):
    lines = text.split("\n")
    words = lines[5].split()
    words[3] = value
    lines[5] = " ".join(words)
    return "\n".join(lines)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("v(se)", "v(sense)", 1), "first row needs"),
    (short_row, "columns"),
    (lambda text: one_value(text, "nan"), "not a number"),
    (lambda text: one_value(text, "1.2V"), "not a row of numbers"),
    (lambda text: "", "empty"),
])
def test_a_garbled_waveform_file_fails(tmp_path, edit, words):
    write_lines(tmp_path / "lines.txt", ideal())
    (tmp_path / "lines.txt").write_text(edit((tmp_path / "lines.txt").read_text()))
    with pytest.raises(ControlError, match=words):
        control_post.read_lines(tmp_path / "lines.txt")


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(ControlError, match="no waveform file"):
        control_post.read_lines(tmp_path / "lines.txt")


# READ-TIME TABLE

@pytest.mark.parametrize("corner, required", [("tt_27", 0.2485), ("ss_m40", 0.373)])
def test_the_later_of_the_two_read_times_in_both_orders(tmp_path, corner, required):
    (tmp_path / "read_time.csv").write_text(TABLE)
    assert control_post.read_requirement(tmp_path / "read_time.csv", corner) == pytest.approx(required)


def test_the_committed_table_covers_every_corner():
    for corner in CORNERS:
        assert 0.1 < control_post.read_requirement(control_post.READ_TIMES, corner) < 1.0


@pytest.mark.parametrize("edit, corner, words", [
    (lambda text: text, "tt_125", "0 rows"),
    (lambda text: text, "", "0 rows"),
    (lambda text: text + "after,tt_27,1,1,1,1,1,1\n", "tt_27", "2 rows"),
    (lambda text: text.replace("248.5", "248.5ps"), "tt_27", "not a number"),
    (lambda text: text.replace("248.5", ""), "tt_27", "not a number"),
    (lambda text: text.replace("248.5", "-248.5"), "tt_27", "is -248.5"),
    (lambda text: text.replace("opposite_so100_ps", "so100"), "tt_27", "header needs"),
    (lambda text: "", "tt_27", "header needs"),
])
def test_a_garbled_table_or_an_unknown_corner_fails(tmp_path, edit, corner, words):
    (tmp_path / "read_time.csv").write_text(edit(TABLE))
    with pytest.raises(ControlError, match=words):
        control_post.read_requirement(tmp_path / "read_time.csv", corner)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(ControlError, match="no read-time table"):
        control_post.read_requirement(tmp_path / "read_time.csv", "tt_27")


# RUN LOG AND THE WHOLE STEP

@pytest.mark.parametrize("text, words", [(LOG.replace("se_after_wl_ns = 0.72077\n", ""), "no se_after_wl_ns"),
                                         (LOG.replace("0.72077", "0.72ns"), "not a number"),
                                         (LOG.replace("0.72077", "$&se_after_wl_ns"), "not a number")])
def test_a_missing_or_garbled_log_line_fails(tmp_path, text, words):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(ControlError, match=words):
        control_post.read_log(tmp_path / "run.log")


def run_step(tmp_path, monkeypatch, log=LOG, corner="tt_27", waves=None):
    (tmp_path / "run.log").write_text(log)
    write_lines(tmp_path / control_post.LINES, ideal() if waves is None else waves)
    (tmp_path / "read_time.csv").write_text(TABLE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setattr(control_post, "READ_TIMES", tmp_path / "read_time.csv")
    return control_post.main([])


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("ratio", [1.2999, 1.3001])
def test_the_ratio_just_either_side_of_1_3(tmp_path, monkeypatch, capsys, ratio):
    log = LOG.replace("0.72077", f"{ratio * 0.2485:.7g}")
    assert run_step(tmp_path, monkeypatch, log) == 0
    assert float(printed(capsys)["se_after_wl_ratio"]) == pytest.approx(ratio, abs=2e-5)


def test_the_step_counts_a_violation(tmp_path, monkeypatch, capsys):
    waves = bump(ideal(), "y_b2", edge(1) + 0.3e-9, edge(1) + 0.4e-9, 0.6)
    assert run_step(tmp_path, monkeypatch, waves=waves) == 0
    out = printed(capsys)
    assert out["signal_errors"] == "1" and int(out["signal_checks"]) > 60


@pytest.mark.parametrize("log, corner", [(LOG, "tt_125"), (LOG, ""), (LOG.replace("se_after_wl_ns", "se_ns"), "tt_27")])
def test_the_step_fails_without_its_inputs(tmp_path, monkeypatch, capsys, log, corner):
    assert run_step(tmp_path, monkeypatch, log, corner) == 1
    assert "signal_errors" not in capsys.readouterr().out


def test_the_step_fails_without_its_waveforms(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_27")
    assert control_post.main([]) == 1
