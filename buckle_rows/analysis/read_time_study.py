"""Read-time study: the extracted column slice read with an ideal 10 ps word-line edge.

The swing bench reads row 0 from rest and then row 15, which holds the opposite data, and
prints the time from the word line at 50% to CD - CDB at 30 mV and at 41 mV of the new data and
to SO - SOB at 100 mV (architecture, section Control and timing). This script runs that bench
with `signoff sim` at the seven corners on the layouts of one tile description, and writes the
table of every labelled run beside the plan's table:

    python3 -m buckle_rows.analysis.read_time_study run --label after [--tile TILE] [--gds FOLDER] [--jobs 7]
    python3 -m buckle_rows.analysis.read_time_study table

It runs outside CI; CI runs the same bench at every corner and prints the same figures.
"""

import argparse
import csv
import pathlib
import sys

from . import spice
from ..description import DEFAULT
from .swing_study import StudyError, run as call

ROOT = pathlib.Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "study" / "read_time"
CSV = ROOT / "doc" / "studies" / "read_time.csv"
TABLE = ROOT / "doc" / "studies" / "read_time_table.rst"
CORNERS = ("tt_27", "tt_m40", "tt_125", "ss_m40", "ss_125", "ff_m40", "ff_125")
STARTS = ("rest", "opposite")
LEVELS = ("cd30", "cd41", "so100")
FIGURES = tuple(f"{start}_{level}_ps" for start in STARTS for level in LEVELS)
COMPLETE = "swing_rest_mv"      # printed by every run of the bench that finished

# The plan's table (architecture, section Control and timing), the case before the base
# buses were shielded, in ps.
PLAN = {
    "tt_27": (105, 171, 116, 236, 304, 259),
    "tt_m40": (118, 198, 104, 242, 324, 237),
    "tt_125": (103, 165, 141, 247, 311, 297),
    "ss_m40": (172, 313, 135, 314, 457, 285),
    "ss_125": (142, 236, 183, 307, 402, 358),
    "ff_m40": (84, 137, 80, 189, 243, 196),
    "ff_125": (79, 124, 111, 201, 249, 246),
}


def read_times(path):
    """{figure: ps or None} of one run's log; None where the read never reached the level."""
    path = pathlib.Path(path)
    found = spice.log_figures(path, (COMPLETE,), StudyError)
    times = {name: found.get(name) for name in FIGURES}
    for name, value in times.items():
        if value is not None and value <= 0:
            raise StudyError(f"{path}: {name} is {value} ps, before its word line")
    return times


def run(label, tile, jobs, gds=None, corners=CORNERS):
    """Types the benches of the tile description `tile`, draws its layouts unless `gds` names a
    folder of layouts drawn already, and runs the swing bench at `corners`; returns the run's folder."""
    folder = WORK / label
    folder.mkdir(parents=True, exist_ok=True)
    benches = folder / "benches"
    benches.mkdir(exist_ok=True)
    call([sys.executable, "benches/slice_benches.py", benches, "--tile", tile], folder / "benches.log")
    if gds is None:
        gds = folder / "gds"
        call([sys.executable, "-m", "buckle_rows.build", "--tile", tile, "--out", gds], folder / "build.log")
    call(["signoff", "sim", "signoff/tile.toml", "swing", "-j", str(jobs), "--corner", ",".join(corners),
          "-D", f"gds={gds}", "-D", f"benches={benches}", "--out", folder / "signoff"], folder / "signoff.log")
    return folder


def results(label, corners=CORNERS):
    """{corner: {figure: ps or None}} of a labelled run."""
    return {corner: read_times(WORK / label / "signoff" / "spec" / "swing" / corner / "run.log") for corner in corners}


def not_faster(before, after, figures=FIGURES):
    """[(corner, figure, before, after)] wherever `after` is as late as `before` or later, or has
    no value where `before` has one."""
    found = []
    for corner in after:
        for name in figures:
            old, new = before[corner][name], after[corner][name]
            if old is None:
                continue
            if new is None or new >= old:
                found.append((corner, name, old, new))
    return found


def plan():
    return {corner: dict(zip(FIGURES, values)) for corner, values in PLAN.items()}


def cell(value):
    return "not reached" if value is None else f"{value:.0f}"


def write(runs, notes):
    """The CSV of every labelled run and the plan's table, and its reStructuredText table."""
    CSV.parent.mkdir(parents=True, exist_ok=True)
    with open(CSV, "w", newline="") as out:
        out.write("# python3 -m buckle_rows.analysis.read_time_study table: the swing bench's read times (ps) on the "
                  "extracted column slice; 'plan' is the table of the architecture, section Control and timing\n")
        for label, note in notes.items():
            out.write(f"# {label}: {note}\n")
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(("run", "corner") + FIGURES)
        for label, table in runs.items():
            for corner, times in table.items():
                writer.writerow((label, corner) + tuple("" if times[name] is None else f"{times[name]:.4g}"
                                                        for name in FIGURES))
    headings = ["corner", "run"] + [f"{start} {level}" for start in ("rest", "opposite")
                                    for level in ("CD 30 mV", "CD 41 mV", "SO 100 mV")]
    lines = [".. Written by python3 -m buckle_rows.analysis.read_time_study table from read_time.csv.", "",
             ".. csv-table:: Word line at 50% to CD - CDB at 30 and 41 mV and to SO - SOB at 100 mV (ps)",
             "   :header: " + ", ".join(f'"{heading}"' for heading in headings), ""]
    for corner in CORNERS:
        for label, table in runs.items():
            if corner in table:
                lines.append(f"   {corner}, {label}, " + ", ".join(cell(table[corner][name]) for name in FIGURES))
    TABLE.write_text("\n".join(lines) + "\n")


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m buckle_rows.analysis.read_time_study")
    commands = arguments.add_subparsers(dest="command", required=True)
    simulate = commands.add_parser("run")
    simulate.add_argument("--label", required=True, help="name of the run, a folder under build/study/read_time")
    simulate.add_argument("--tile", default=DEFAULT, help="the tile description whose sizes the benches and layouts take")
    simulate.add_argument("--gds", help="a folder of layouts drawn already from that description, in place of drawing them")
    simulate.add_argument("--jobs", type=int, default=7)
    table = commands.add_parser("table")
    table.add_argument("--runs", default="before:after", help="labels of the runs, in order, joined by ':'")
    table.add_argument("--note", action="append", default=[], help="LABEL=words for the CSV's header")
    options = arguments.parse_args(argv)
    try:
        if options.command == "run":
            run(options.label, options.tile, options.jobs, options.gds)
            return 0
        runs = {"plan": plan()} | {label: results(label) for label in options.runs.split(":")}
        notes = dict(note.split("=", 1) for note in options.note)
        write(runs, notes)
        last = list(runs)[-1]
        for label in list(runs)[:-1]:
            for corner, name, old, new in not_faster(runs[label], runs[last]):
                print(f"{last} is not faster than {label} at {corner}, {name}: {cell(old)} against {cell(new)} ps")
    except StudyError as problem:
        print(f"read_time_study: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
