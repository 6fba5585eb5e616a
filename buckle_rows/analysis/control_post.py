"""Post step of the control bench: the signal table checked on the run's waveforms, and the SE
time after the far end of the word line over the read time of the slice at the run's corner.

The bench writes the main lines with wrdata into its folder. Every line of the signal table
(architecture, section Control and timing, as built with SE ending at the next rising CLK) is
checked in every cycle of the pattern, high at 90% and low at 10% of VDD, in windows taken from
the cycle's CLK edge and the crossings of WLEN and of the far end of the word line. The
requirement is the later of CD - CDB at 41 mV and SO - SOB at 100 mV in a read of opposite data,
from the "after" rows of the read-time study.
"""

import csv
import math
import os
import pathlib
import sys
from typing import NamedTuple

import numpy as np

from . import spice

ROOT = pathlib.Path(__file__).resolve().parents[2]
READ_TIMES = ROOT / "doc" / "studies" / "read_time.csv"
REFERENCE = "after"
REQUIRED = ("opposite_cd41_ps", "opposite_so100_ps")
LINES = "control_lines.txt"
NEEDED = ("se_after_wl_ns",)

# PATTERN
PERIOD = 5e-9
FIRST_EDGE = 1e-9           # CLK at 50%, rising
INPUT_DELAY = 0.5e-9        # inputs change this long after CLK falls
COLUMNS = 4
HIGH, LOW = 0.9, 0.1        # of VDD
# A write pulse or a word line comes up to four gates after WLEN, each with its line's load, and is
# given 0.5 ns (six FO4 at ss_125) after WLEN's edges.
SETTLE = 0.5e-9


class Cycle(NamedTuple):
    kind: str               # read, write or idle (CE low)
    column: int


# The last cycle is idle and only ends the read before it, so it is not checked.
PATTERN = (Cycle("read", 1), Cycle("write", 2), Cycle("idle", 0), Cycle("read", 3), Cycle("idle", 0))

# WAVEFORM COLUMNS: name in the file, name in the checks
WAVES = {"v(vdd)": "vdd", "v(clk)": "clk", "v(wlen)": "wlen", "v(wl)": "wl", "far": "far", "v(gate1)": "other_gate",
         **{f"v(y_b{k})": f"y_b{k}" for k in range(COLUMNS)}, **{f"v(ws{k})": f"ws{k}" for k in range(COLUMNS)},
         "v(load_b)": "load_b", "v(wen)": "wen", "v(re)": "re", "v(se)": "se"}


class ControlError(ValueError):
    pass


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


# INPUTS

def read_log(path):
    return spice.log_figures(path, NEEDED, ControlError)


def read_requirement(path, corner):
    """The later of the two read times of opposite data at `corner`, in ns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ControlError(f"no read-time table {path}")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    table = list(csv.DictReader(rows))
    if not table or any(name not in table[0] for name in ("run", "corner") + REQUIRED):
        raise ControlError(f"{path}: the header needs run, corner, {', '.join(REQUIRED)}")
    found = [row for row in table if row["run"] == REFERENCE and row["corner"] == corner]
    if len(found) != 1:
        raise ControlError(f"{path}: {len(found)} rows for run {REFERENCE} at corner {corner!r}")
    times = []
    for name in REQUIRED:
        try:
            value = float(found[0][name])
        except (TypeError, ValueError):
            raise ControlError(f"{path}: {name} at {corner} is not a number: {found[0][name]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise ControlError(f"{path}: {name} at {corner} is {value}")
        times.append(value)
    return max(times) * 1e-3


def read_lines(path):
    """{line: samples} of the wrdata file, with one time column and the names in its first row."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ControlError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ControlError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time" or (absent := [name for name in WAVES if name not in names]):
        raise ControlError(f"{path}: the first row needs time and {', '.join(absent) if names else 'the lines'}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ControlError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != len(names):
            raise ControlError(f"{path}:{number}: {len(values)} columns, the first row names {len(names)}")
        rows.append(values)
    data = np.array(rows, dtype=float).reshape(-1, len(names))
    if not np.all(np.isfinite(data)):
        raise ControlError(f"{path} holds a value that is not a number")
    if len(data) < 2 or np.any(np.diff(data[:, 0]) < 0):
        raise ControlError(f"{path}: time does not run forward")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    return {"time": columns["time"], **{ours: columns[name] for name, ours in WAVES.items()}}


# WAVEFORMS

def crossing(time, values, level, start, end, rising):
    """First time in [start, end] at which values cross level in the given direction, or None."""
    inside = np.flatnonzero((time >= start) & (time <= end))
    if len(inside) < 2:
        return None
    above = values[inside] >= level
    steps = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if len(steps) == 0:
        return None
    first, second = inside[steps[0]], inside[steps[0] + 1]
    return float(np.interp(level, sorted((values[first], values[second])),
                           sorted((time[first], time[second])) if rising else (time[second], time[first])))


def extremes(time, values, start, end):
    """Lowest and highest value over [start, end], the ends interpolated."""
    if end <= start:
        raise ControlError(f"an empty window, {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    if start < time[0] or end > time[-1]:
        raise ControlError(f"the window {start * 1e9:.3f} to {end * 1e9:.3f} ns lies outside the run")
    inside = values[(time > start) & (time < end)]
    ends = np.interp([start, end], time, values)
    found = np.concatenate((inside, ends))
    return float(found.min()), float(found.max())


# SIGNAL TABLE

def expected(cycle, line):
    """Level of a select line for a whole cycle: True high, False low."""
    if line == "re":
        return cycle.kind == "read"
    column = int(line[-1])
    return not (cycle.kind == "read" and column == cycle.column)


def checks(waves, pattern=PATTERN):
    """[(name, passed)] of every line of the signal table in every cycle of pattern but the last."""
    time, vdd = waves["time"], float(np.median(waves["vdd"]))
    high, low = HIGH * vdd, LOW * vdd
    found = []

    def hold(name, line, start, end, level):
        lowest, highest = extremes(time, waves[line], start, end)
        found.append((name, lowest >= high if level else highest <= low))

    # WLEN's edges in the active cycles; an idle cycle takes the latest rise as its own
    edges = {}
    for index, cycle in enumerate(pattern[:-1]):
        if cycle.kind == "idle":
            continue
        start = edge(index)
        rise = crossing(time, waves["wlen"], vdd / 2, start, start + PERIOD, True)
        fall = None if rise is None else crossing(time, waves["wlen"], vdd / 2, rise, start + PERIOD, False)
        found.append((f"cycle {index} ({cycle.kind}): WLEN rises and falls", rise is not None and fall is not None))
        if rise is not None and fall is not None:
            edges[index] = (rise, fall)
    latest = max((rise - edge(index) for index, (rise, _) in edges.items()), default=None)
    if latest is None:
        return found

    previous = Cycle("idle", 0)
    for index, cycle in enumerate(pattern[:-1]):
        start, end = edge(index), edge(index + 1)
        label = f"cycle {index} ({cycle.kind})"
        active = cycle.kind != "idle"
        if active and index not in edges:
            previous = cycle
            continue
        rise, fall = edges.get(index, (start + latest, None))

        # SELECT LINES: steady all cycle unless they change at this edge, then from WLEN's rise
        for line in [f"y_b{k}" for k in range(COLUMNS)] + ["re"]:
            level = expected(cycle, line)
            settled = start if level == expected(previous, line) else rise
            hold(f"{label}: {line} {'high' if level else 'low'}", line, settled, end, level)

        # WORD LINE
        hold(f"{label}: other row gates high", "other_gate", start, end, True)
        if active:
            hold(f"{label}: wl high with WLEN", "wl", rise + SETTLE, fall, True)
            hold(f"{label}: wl low before WLEN", "wl", start, rise, False)
            hold(f"{label}: wl low after WLEN", "wl", fall + SETTLE, end, False)
        else:
            hold(f"{label}: wlen low", "wlen", start, end, False)
            hold(f"{label}: wl low", "wl", start, end, False)

        # WRITE PULSES
        pulses = ["load_b", "wen", f"ws{cycle.column}"] if cycle.kind == "write" else []
        for line in ["load_b", "wen"] + [f"ws{k}" for k in range(COLUMNS)]:
            if line in pulses:
                hold(f"{label}: {line} high with WLEN", line, rise + SETTLE, fall, True)
                hold(f"{label}: {line} low before WLEN", line, start, rise, False)
                hold(f"{label}: {line} low after WLEN", line, fall + SETTLE, end, False)
            else:
                hold(f"{label}: {line} low", line, start, end, False)

        # SENSE ENABLE: reset by WLEN's rise, set after the far end of the word line, held until the next edge
        if cycle.kind == "read":
            far = crossing(time, waves["far"], vdd / 2, rise, fall, True)
            found.append((f"{label}: far end of the word line rises", far is not None))
            if far is not None:
                hold(f"{label}: se low until the word line", "se", rise, far, False)
            hold(f"{label}: se high from WLEN's fall", "se", fall, end, True)
        else:
            hold(f"{label}: se low", "se", rise, end, False)
        previous = cycle
    return found


# POST STEP

def main(argv=None):
    """python3 -m buckle_rows.analysis.control_post, in the project's root after a run of the bench;
    it takes no arguments."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        figures = read_log(folder / "run.log")
        results = checks(read_lines(folder / LINES))
        required = read_requirement(READ_TIMES, corner)
    except ControlError as problem:
        print(f"control_post: {problem}", file=sys.stderr)
        return 1
    failed = [name for name, passed in results if not passed]
    for name in failed:
        print(f"control_post: failed {name}", file=sys.stderr)
    print(f"signal_checks = {len(results)}")
    print(f"signal_errors = {len(failed)}")
    print(f"se_required_ns = {required:.6g}")
    print(f"se_after_wl_ratio = {figures['se_after_wl_ns'] / required:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
