"""Swing study: the CD model against ngspice on the extracted column slice, over resized loads.

Each point redraws the tile with both load pairs at one length, types its benches, and runs
the swing bench with `signoff sim` at tt_27 and ss_m40 (the corner of the smallest swing).
It writes doc/studies/swing.csv and doc/studies/swing.png. It runs outside CI:

    python3 -m buckle_rows.analysis.swing_study [--jobs 4]
"""

import argparse
import concurrent.futures
import csv
import math
import pathlib
import subprocess
import sys

from . import cd_step
from ..description import DEFAULT

ROOT = pathlib.Path(__file__).resolve().parents[2]
LENGTHS = (0.13, 0.20, 0.30, 0.40, 0.55, 0.70)      # um, both load pairs
CORNERS = ("tt_27", "ss_m40")
STARTS = ("rest", "opposite")
WORK = ROOT / "build" / "study" / "swing"
CSV = ROOT / "doc" / "studies" / "swing.csv"
PLOT = ROOT / "doc" / "studies" / "swing.png"
TABLE = ROOT / "doc" / "studies" / "swing_table.rst"
HEADINGS = ("corner", "load L (um)", "swing", "model swing", "zeta", "R1 (kohm)", "R2 (kohm)", "R3 (kohm)", "I (uA)",
            "C_D (fF)", "C_CD (fF)", "gain", "rest", "model", "model, Miller", "opposite", "model", "model, Miller")
COLUMNS = ("corner", "load_length_um", "swing_mv", "model_swing_mv", "zeta", "r1_kohm", "r2_kohm", "r3_kohm",
           "cell_ua", "c_d_ff", "c_cd_ff", "gain", "rest_ps", "model_rest_ps", "model_rest_miller_ps",
           "opposite_ps", "model_opposite_ps", "model_opposite_miller_ps")


class StudyError(RuntimeError):
    pass


def description(length, base=DEFAULT):
    """A tile description that is `base` with both load pairs at `length`."""
    return (f"import runpy\n\nTILE = runpy.run_path({str(pathlib.Path(base).resolve())!r})['TILE']\n"
            f"TILE['sizes']['dl_load'] = dict(TILE['sizes']['dl_load'], length={length})\n"
            f"TILE['sizes']['cd_load'] = dict(TILE['sizes']['cd_load'], length={length})\n")


def run(command, log):
    with open(log, "w") as out:
        if subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode:
            raise StudyError(f"{' '.join(map(str, command))} failed; see {log}")


def point(length, config="signoff/tile.toml", base=DEFAULT):
    """Build, type and simulate one load length of the tile description `base`; returns its folder."""
    folder = WORK / f"length_{length:.2f}"
    folder.mkdir(parents=True, exist_ok=True)
    tile = folder / "tile.py"
    tile.write_text(description(length, base))
    gds = folder / "gds"
    benches = folder / "benches"
    benches.mkdir(exist_ok=True)
    run([sys.executable, "-m", "buckle_rows.build", "--tile", tile, "--out", gds], folder / "build.log")
    run([sys.executable, "benches/slice_benches.py", benches, "--tile", tile], folder / "benches.log")
    out = folder / "signoff"
    run(["signoff", "sim", config, "swing", "-j", "1", "--corner", ",".join(CORNERS),
         "-D", f"gds={gds.relative_to(ROOT)}", "-D", f"benches={benches.relative_to(ROOT)}", "--out",
         out.relative_to(ROOT)], folder / "signoff.log")
    return folder


def rows(length):
    """The model against the simulation at each corner of one point, from the runs' logs."""
    folder = WORK / f"length_{length:.2f}"
    wires = cd_step.wires(folder / "gds" / "column_slice.gds")
    return [row(length, corner, folder / "signoff" / "spec" / "swing" / corner, wires) for corner in CORNERS]


def row(length, corner, folder, wires):
    figures = cd_step.read_log(folder / "run.log")
    post = cd_step.results(figures, wires)
    return dict(corner=corner, load_length_um=length, swing_mv=figures["swing_rest_mv"],
                model_swing_mv=post["model_swing_mv"], zeta=post["zeta_opposite"], r1_kohm=figures["r1_kohm"],
                r2_kohm=figures["r2_kohm"], r3_kohm=figures["r3_kohm"], cell_ua=figures["cell_ua"],
                c_d_ff=post["c_d_opposite_ff"], c_cd_ff=post["c_cd_opposite_ff"], gain=figures["gain_settled"],
                rest_ps=figures["rest_ps"], model_rest_ps=post["model_rest_ps"],
                model_rest_miller_ps=post["model_rest_miller_ps"], opposite_ps=figures["opposite_ps"],
                model_opposite_ps=post["model_opposite_ps"], model_opposite_miller_ps=post["model_opposite_miller_ps"])


def fit(xs, ys):
    """Slope, intercept and r-squared of a least-squares line through at least three points."""
    if len(xs) != len(ys) or len(xs) < 3:
        raise StudyError(f"a line needs three or more points, not {len(xs)}")
    if not all(math.isfinite(value) for value in (*xs, *ys)):
        raise StudyError("a point of the fit is not finite")
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise StudyError("every point of the fit has the same swing")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    intercept = mean_y - slope * mean_x
    residual = sum((y - intercept - slope * x) ** 2 for x, y in zip(xs, ys))
    total = sum((y - mean_y) ** 2 for y in ys)
    return slope, intercept, (1 - residual / total) if total else 1.0


def worst_ratio(rows, start):
    """The ratio of model over ngspice furthest from 1, either way, and its row."""
    def distance(item):
        return abs(math.log(item[f"model_{start}_ps"] / item[f"{start}_ps"]))
    worst = max(rows, key=distance)
    return worst[f"model_{start}_ps"] / worst[f"{start}_ps"], worst


def write(rows):
    CSV.parent.mkdir(parents=True, exist_ok=True)
    with open(CSV, "w", newline="") as out:
        out.write("# python3 -m buckle_rows.analysis.swing_study: signoff sim of the swing bench on the extracted "
                  "column slice (c), both load pairs resized\n")
        writer = csv.DictWriter(out, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for item in rows:
            writer.writerow({name: (f"{item[name]:.4g}" if isinstance(item[name], float) else item[name])
                             for name in COLUMNS})


def write_table(rows):
    """The table of swing.csv as reStructuredText, for the study's note."""
    lines = [".. Written by python3 -m buckle_rows.analysis.swing_study from the runs of swing.csv.", "",
             ".. csv-table:: Model against ngspice: swings in mV, delays to 5 mV in ps, capacitances of a read of "
             "opposite data",
             "   :header: " + ", ".join(f'"{heading}"' for heading in HEADINGS), ""]
    for item in rows:
        lines.append("   " + ", ".join(f"{item[name]:.4g}" if isinstance(item[name], float) else str(item[name])
                                       for name in COLUMNS))
    TABLE.write_text("\n".join(lines) + "\n")


def plot(rows):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.4), dpi=90)
    for axis, start in zip(axes, STARTS):
        for corner, colour in zip(CORNERS, ("tab:blue", "tab:red")):
            points = sorted((item for item in rows if item["corner"] == corner), key=lambda item: item["swing_mv"])
            swings = [item["swing_mv"] for item in points]
            axis.plot(swings, [item[f"{start}_ps"] for item in points], "o-", color=colour,
                      label=f"ngspice {corner}")
            axis.plot(swings, [item[f"model_{start}_ps"] for item in points], "s--", color=colour,
                      label=f"model {corner}")
            axis.plot(swings, [item[f"model_{start}_miller_ps"] for item in points], "^:", color=colour,
                      label=f"model with Miller {corner}")
        axis.set_xlabel("settled CD swing (mV)")
        axis.set_ylabel(f"word line to {cd_step.DIFFERENTIAL * 1e3:g} mV on CD (ps)")
        axis.set_title("read from rest" if start == "rest" else "read of opposite data")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOT)


def summary(rows):
    lines = []
    for corner in CORNERS:
        points = [item for item in rows if item["corner"] == corner]
        swings = [item["swing_mv"] for item in points]
        for start in STARTS:
            for source in (f"{start}_ps", f"model_{start}_ps", f"model_{start}_miller_ps"):
                slope, intercept, r_squared = fit(swings, [item[source] for item in points])
                lines.append(f"{corner} {source}: slope {slope:.3f} ps/mV, intercept {intercept:.1f} ps, "
                             f"r2 {r_squared:.4f}")
    for start in STARTS:
        ratio, item = worst_ratio(rows, start)
        lines.append(f"worst {start} ratio {ratio:.3f} at {item['corner']}, length {item['load_length_um']}")
    return "\n".join(lines)


def main(argv=None):
    arguments = argparse.ArgumentParser(description="CD model against ngspice over resized loads")
    arguments.add_argument("--jobs", type=int, default=3)
    arguments.add_argument("--config", default="signoff/tile.toml", help="configuration whose swing bench runs")
    arguments.add_argument("--reuse", action="store_true", help="read the last runs' logs again, simulate nothing")
    arguments.add_argument("--tile", default=DEFAULT, help="the tile description whose loads are resized")
    options = arguments.parse_args(argv)
    if not options.reuse:
        with concurrent.futures.ProcessPoolExecutor(options.jobs) as pool:
            list(pool.map(point, LENGTHS, [options.config] * len(LENGTHS), [options.tile] * len(LENGTHS)))
    table = [item for length in LENGTHS for item in rows(length)]
    write(table)
    write_table(table)
    plot(table)
    print(summary(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
