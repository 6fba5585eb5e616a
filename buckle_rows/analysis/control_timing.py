"""Timing diagram of the control bench, drawn from the lines that one run wrote with wrdata.

    python3 -m buckle_rows.analysis.control_timing build/signoff/tile.sim.control/spec/control/tt_27 \
        doc/control_timing.png --title "..."

It runs by hand and needs matplotlib, which CI does not install.
"""

import argparse
import pathlib
import sys

import numpy as np

from .control_post import LINES, PATTERN, ControlError, edge

# LINES DRAWN, top down: column in the file, label
TRACES = [("v(clk)", "CLK"), ("v(ck)", "CK"), ("v(wlen)", "WLEN"), ("v(wl)", "WL (driver)"), ("far", "WL (far end)"),
          ("v(y_b0)", "Y_B0"), ("v(y_b1)", "Y_B1"), ("v(y_b2)", "Y_B2"), ("v(y_b3)", "Y_B3"), ("v(re)", "RE"),
          ("v(ws2)", "WS2"), ("v(load_b)", "LOAD_B"), ("v(wen)", "WE (drivers)"), ("v(se)", "SE"),
          ("v(q0)", "Q (latch)"), ("v(pd)", "PD"), ("v(xdut.pdf)", "PDF"), ("v(nbias)", "NBIAS")]


def read(path):
    """{column: samples} of a wrdata file with its names in the first row."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ControlError(f"no waveform file {path}")
    names = path.read_text().split("\n", 1)[0].split()
    if absent := [name for name, _ in TRACES if name not in names]:
        raise ControlError(f"{path} has no {', '.join(absent)}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names)}


def draw(waves, out, title):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = waves["time"] * 1e9
    figure, axes = pyplot.subplots(len(TRACES), 1, sharex=True, figsize=(10, 11), dpi=90)
    for axis, (name, label) in zip(axes, TRACES):
        axis.plot(time, waves[name], linewidth=0.9, color="tab:blue")
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.set_yticks([])
        axis.set_ylim(-0.15, 1.35)
        for index in range(len(PATTERN)):
            axis.axvline(edge(index) * 1e9, color="grey", linewidth=0.5, linestyle=":")
        for side in ("top", "right"):
            axis.spines[side].set_visible(False)
    for index, cycle in enumerate(PATTERN[:-1]):
        text = cycle.kind if cycle.kind == "idle" else f"{cycle.kind} column {cycle.column}"
        axes[0].text(edge(index) * 1e9 + 0.1, 1.45, text, fontsize=8)
    axes[-1].set_xlabel("time (ns); 0 to 1.2 V on every line")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m buckle_rows.analysis.control_timing")
    arguments.add_argument("run", type=pathlib.Path, help="folder of one corner's run of the control bench")
    arguments.add_argument("out", type=pathlib.Path)
    arguments.add_argument("--title", default="")
    options = arguments.parse_args(argv)
    try:
        waves = read(options.run / LINES)
    except ControlError as problem:
        print(f"control_timing: {problem}", file=sys.stderr)
        return 1
    draw(waves, options.out, options.title or str(options.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
