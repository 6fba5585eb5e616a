import pathlib
import re
import subprocess
import sys

import pytest

from buckle_rows.analysis.control_post import FIRST_EDGE, PATTERN, PERIOD, edge
from buckle_rows.cells import control

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "control.sp"
sys.path.insert(0, str(ROOT / "benches"))
import control_bench  # noqa: E402


def source(name, text=None):
    """(time, volts) points of the PWL source `name` in the committed deck; {vdd} reads as 1."""
    text = DECK.read_text() if text is None else text
    [line] = [line for line in text.splitlines() if line.startswith(f"{name} ")]
    words = re.search(r"PWL\((.*)\)", line)[1].split()
    values = [1.0 if word == "{vdd}" else float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1)
              for word in words]
    return list(zip(values[0::2], values[1::2]))


def level(points, at):
    if at <= points[0][0]:
        return points[0][1]
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= at <= end:
            return low + (high - low) * (at - start) / (end - start)
    return points[-1][1]


@pytest.mark.parametrize("generator, outputs", [("control_bench.py", ["control.sp"]),
                                               ("row_benches.py", ["wordline.sp"])])
def test_committed_decks_are_what_their_generators_type(tmp_path, generator, outputs):
    subprocess.run([sys.executable, str(ROOT / "benches" / generator), str(tmp_path)], check=True, timeout=120,
                   cwd=ROOT)
    for output in outputs:
        assert (tmp_path / output).read_text() == (ROOT / "benches" / output).read_text()


@pytest.mark.parametrize("port, value", [("VCE", lambda cycle: cycle.kind != "idle"),
                                         ("VWE", lambda cycle: cycle.kind == "write"),
                                         ("VA0", lambda cycle: bool(cycle.column & 1)),
                                         ("VA1", lambda cycle: bool(cycle.column & 2))])
def test_each_cycle_samples_its_inputs_away_from_the_edge(port, value):
    points = source(port)
    for index, cycle in enumerate(PATTERN):
        for offset in (-1.9e-9, -0.2e-9, 0.0, 0.2e-9, 2.4e-9):    # setup and hold of about 0.1 ns, and beyond
            assert level(points, edge(index) + offset) == float(value(cycle))
    changes = [time for (time, low), (_, high) in zip(points, points[1:]) if low != high]
    assert all(abs((time - FIRST_EDGE) % PERIOD - PERIOD / 2) > 0.4e-9 for time in changes)


def test_every_input_of_the_block_meets_a_source():
    text = DECK.read_text()
    [line] = [line for line in text.splitlines() if line.startswith("XDUT ")]
    nodes = dict(zip(control.PORTS.split(), line.split()[1:-1]))
    assert len(line.split()) - 2 == len(control.PORTS.split()) and line.split()[-1] == "control"
    sources = {line.split()[1] for line in text.splitlines() if line[:1] == "V"}
    assert [port for port in control.INPUTS if nodes[port] not in sources] == []


def test_flops_start_as_after_an_idle_cycle_with_the_first_inputs_in_their_masters():
    # inside the extracted block a flop's nodes are flat: xfce_m, not xfce.m
    text = DECK.read_text()
    for port in ("CE", "WE", "A0", "A1"):
        data = level(source(f"V{port}"), 0.0) == 1.0
        line = f".ic v(xdut.xf{port.lower()}_m)={'0' if data else '{vdd}'} "
        assert line in text
        assert f"v(xdut.xf{port.lower()}_s)=0 " in text


def test_column_and_read_flops_start_unselected_with_the_first_read_in_their_masters():
    text = DECK.read_text()
    first = PATTERN[0]
    for column in range(control.COLUMNS):
        selected = first.kind == "read" and first.column == column
        assert f".ic v(xdut.xfy{column}_m)={'{vdd}' if selected else '0'} " in text
        assert f"v(xdut.xfy{column}_s)={{vdd}} " in text
    assert f".ic v(xdut.xfre_m)={'0' if first.kind == 'read' else '{vdd}'} " in text
    assert "v(xdut.xfre_s)=0 " in text


def test_the_input_levels_follow_the_pattern():
    pwl = control_bench.levels(lambda cycle: cycle.kind == "write")
    points = source("VWE", f"VWE we 0 {pwl}")
    assert [level(points, edge(index)) for index in range(len(PATTERN))] == \
        [float(cycle.kind == "write") for cycle in PATTERN]
