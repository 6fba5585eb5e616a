"""Minimum CD swing at every corner from the load-mismatch Monte Carlo, and a check of its sigma
against the offset bench on the extracted column slice. It runs outside CI:

    python3 -m buckle_rows.analysis.minimum_swing_study sense build/signoff/tile/spec/values.csv --run "..."
    python3 -m buckle_rows.analysis.minimum_swing_study study [--samples 200] [--jobs 6]
    python3 -m buckle_rows.analysis.minimum_swing_study check SAMPLE_FOLDER [--samples 100] [--jobs 6]

`sense` writes the pair's and the latch's offset sigma and the pair's gain of a whole signoff run
to doc/studies/sense_offsets.csv. `study` writes doc/studies/minimum_swing.csv and its histogram.
`check` reruns one sample folder of `signoff sim signoff/tile.toml offset --samples 1` with the
kit's mismatch left on the loads and Y switches of the slice alone, under seeds 1 to N.
"""

import argparse
import concurrent.futures
import csv
import pathlib
import re
import statistics
import sys

from . import mismatch, spice
from .mismatch import MismatchError

ROOT = mismatch.ROOT
STUDIES = ROOT / "doc" / "studies"
SENSE = STUDIES / "sense_offsets.csv"
TABLE = STUDIES / "minimum_swing.csv"
PLOT = STUDIES / "minimum_swing.png"
WORK = ROOT / "build" / "study" / "minimum_swing"
SWINGS = ROOT / "tests" / "cases" / "loads_figures.csv"
SENSE_ROWS = {"sense_offset_sigma": "pair_sigma_mv", "latch_offset_sigma": "latch_sigma_mv", "sense_gain": "gain"}
DATA_LINES = re.compile(r"^DLB?\d+$")
COMMON_LINES = ("CD", "CDB")


# SENSE AMPLIFIER FIGURES

def sense_table(values_csv):
    """{corner: {column: value}} from a signoff run's spec/values.csv."""
    path = pathlib.Path(values_csv)
    if not path.is_file():
        raise MismatchError(f"no values file {path}")
    table = {}
    with open(path) as source:
        for row in csv.DictReader(source):
            if row.get("row") in SENSE_ROWS:
                corner = row["where"].split(",")[0]         # "tt_27, sigma of 40 samples"
                try:
                    table.setdefault(corner, {})[SENSE_ROWS[row["row"]]] = float(row["value"])
                except (TypeError, ValueError):
                    raise MismatchError(f"{path}: {row['row']} at {row['where']} is not a number") from None
    corners = mismatch.corners()
    if missing := [f"{name} {column}" for name in corners for column in SENSE_ROWS.values()
                   if column not in table.get(name, {})]:
        raise MismatchError(f"{path} lacks {', '.join(missing)}")
    return {name: table[name] for name in corners}


def write_sense(values_csv, run, out=SENSE):
    table = sense_table(values_csv)
    lines = [f"# python3 -m buckle_rows.analysis.minimum_swing_study sense {values_csv}: the sense_offset_sigma,",
             f"# latch_offset_sigma (40 samples each) and sense_gain rows of {run}",
             ",".join(mismatch.SENSE_COLUMNS)]
    lines += [f"{name},{row['pair_sigma_mv']:.4g},{row['latch_sigma_mv']:.4g},{row['gain']:.4g}"
              for name, row in table.items()]
    pathlib.Path(out).write_text("\n".join(lines) + "\n")


# STUDY

def chosen_swings(path=SWINGS):
    """Settled swing of the extracted read path at each corner, from the loads bench's figures."""
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    return {row["corner"]: float(row["swing_mv"]) for row in rows}


def study(samples, jobs, description):
    from ..description import load

    tile = load(description)
    corners = mismatch.corners()
    sense = mismatch.read_sense(SENSE)
    swings = chosen_swings()
    rows, histograms = [], {}
    for name, corner in corners.items():
        reads = mismatch.monte_carlo(tile, corner, samples, WORK / "loads_switch", jobs=jobs)
        with_cell = mismatch.monte_carlo(tile, corner, samples, WORK / "with_cell", mismatch.GROUPS, jobs)
        needed = mismatch.resolvable(*sense[name])
        minimum, weaker, share = mismatch.minimum_swing(reads, needed)
        cell_minimum, _, cell_share = mismatch.minimum_swing(with_cell, needed)
        histograms[name] = (reads, with_cell)
        rows.append(dict(corner=name, samples=samples,
                         read0_mean_mv=statistics.fmean(reads["read0"]), read0_sigma_mv=statistics.stdev(reads["read0"]),
                         read1_mean_mv=statistics.fmean(reads["read1"]), read1_sigma_mv=statistics.stdev(reads["read1"]),
                         offset_sigma_mv=mismatch.offset_sigma(reads), pair_sigma_mv=sense[name][0],
                         latch_sigma_mv=sense[name][1], gain=sense[name][2], resolvable_mv=needed, weaker=weaker,
                         tail_share=share, minimum_swing_mv=minimum, chosen_swing_mv=swings[name],
                         margin=swings[name] / minimum,
                         cell_read0_sigma_mv=statistics.stdev(with_cell["read0"]),
                         cell_read1_sigma_mv=statistics.stdev(with_cell["read1"]),
                         cell_minimum_swing_mv=cell_minimum, cell_margin=swings[name] / cell_minimum))
    return rows, histograms


def write_table(rows, samples):
    with open(TABLE, "w", newline="") as out:
        out.write(f"# python3 -m buckle_rows.analysis.minimum_swing_study study --samples {samples}: seeds 1 to "
                  f"{samples}, k = {mismatch.K:g}; chosen_swing_mv from tests/cases/loads_figures.csv\n")
        writer = csv.DictWriter(out, list(rows[0]), lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()})


def plot(histograms, corners=("tt_27", "ss_m40")):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(corners), figsize=(8, 3.2), dpi=90)
    for axis, name in zip(axes, corners):
        reads, with_cell = histograms[name]
        for values, label, colour in ((reads["read0"], "read 0", "tab:blue"), (reads["read1"], "read 1", "tab:orange"),
                                      (with_cell["read0"] + with_cell["read1"], "both, cell drawn too", "tab:grey")):
            axis.hist(values, bins=30, histtype="step", color=colour, label=label)
        axis.set_title(name)
        axis.set_xlabel("CD signal of a read (mV)")
        axis.set_ylabel("samples")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOT)


# CHECK AGAINST THE OFFSET BENCH

def studied_device(line):
    """Whether a device line of the extracted slice is a load or a Y switch: a pMOS from a data
    line or a common data line to VDD, or from a data line to a common data line."""
    words = line.split()
    if len(words) < 6 or words[5] != "sg13_lv_pmos":
        return False
    ends = {words[1], words[3]}
    data = {end for end in ends if DATA_LINES.match(end)}
    common = {end for end in ends if end in COMMON_LINES}
    return bool((data or common) and "VDD" in ends) or bool(data and common)


def patch_cells(text, expected):
    """The extracted netlist with mm_ok=0 on every MOS but the slice's loads and Y switches."""
    out, inside, varied = [], None, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        elif words and words[0].lower() == ".ends":
            inside = None
        if words and words[0].upper().startswith("X") and any(word.startswith("sg13_lv_") for word in words):
            if inside == "column_slice" and studied_device(line):
                varied += 1
            else:
                line += " mm_ok=0"
        out.append(line)
    if varied != expected:
        raise MismatchError(f"found {varied} loads and Y switches in the slice, expected {expected}")
    return "\n".join(out) + "\n"


def patch_deck(text, seed):
    """The sample's deck with the HBT, resistor and capacitor mismatch off, lone devices fixed, and this seed."""
    if not re.search(r"^\.option seed=\d+", text, re.M):
        raise MismatchError("the deck sets no seed")
    text = re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    text = re.sub(r"^(\.lib \S+ (?:res|cap|hbt)_\w+?)_mismatch$", r"\1", text, flags=re.M)
    lines = [line + " mm_ok=0" if line.split() and line.split()[0].upper().startswith("X") and " sg13_lv_" in line
             else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def expected_devices(tile):
    loads, columns = tile.sizes["dl_load"], tile.mux
    cd_load = tile.sizes["cd_load"]
    return columns * (2 * loads.fingers + 2) + (2 * cd_load.fingers + 2) + 2 * columns


def check(sample_folder, samples, jobs, description):
    from ..description import load

    source = pathlib.Path(sample_folder)
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise MismatchError(f"no {name} in {source}")
    cells = patch_cells((source / "cells.spice").read_text(), expected_devices(load(description)))
    deck = (source / "run.sp").read_text()

    def run(seed):
        folder = WORK / "check" / source.name / f"sample_{seed}"
        output = mismatch.run_deck(folder, patch_deck(deck, seed), {"cells.spice": cells}, timeout=1800)
        return spice.figures(output, ["cd_offset_mv"], folder / "run.log", MismatchError)["cd_offset_mv"]

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(run, range(1, samples + 1)))


def main(argv=None):
    from ..description import DEFAULT

    arguments = argparse.ArgumentParser(prog="python3 -m buckle_rows.analysis.minimum_swing_study")
    commands = arguments.add_subparsers(dest="command", required=True)
    sense = commands.add_parser("sense")
    sense.add_argument("values")
    sense.add_argument("--run", required=True, help="the signoff run that wrote the values, for the file's header")
    run = commands.add_parser("study")
    run.add_argument("--samples", type=int, default=200)
    run.add_argument("--jobs", type=int, default=6)
    run.add_argument("--tile", default=DEFAULT, help="the tile description whose sizes the decks take")
    offset = commands.add_parser("check")
    offset.add_argument("folder")
    offset.add_argument("--samples", type=int, default=100)
    offset.add_argument("--jobs", type=int, default=6)
    offset.add_argument("--tile", default=DEFAULT, help="the tile description that the sample's slice was drawn from")
    options = arguments.parse_args(argv)
    try:
        if options.command == "sense":
            write_sense(options.values, options.run)
        elif options.command == "study":
            rows, histograms = study(options.samples, options.jobs, options.tile)
            write_table(rows, options.samples)
            plot(histograms)
            for row in rows:
                print(", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                                for key, value in row.items()))
        else:
            values = check(options.folder, options.samples, options.jobs, options.tile)
            print(f"offset bench, loads and Y switches drawn: {len(values)} samples, mean "
                  f"{statistics.fmean(values):.4g} mV, sigma {statistics.stdev(values):.4g} mV")
    except MismatchError as problem:
        print(f"minimum_swing_study: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
