"""Writes the hand checks' figure tables from the run folder of `signoff run signoff/tile.toml`
(or of `signoff sim ... --out FOLDER`): sense_figures.csv (sense bench, nominal runs),
slice_figures.csv (current bench, with the latch bench's supply and charge rows),
offset_samples.csv (offset bench, every mismatch sample), wordline_figures.csv (wordline bench),
control_figures.csv (control bench and its post step) and read_figures.csv (read bench, both reads).

    python3 tests/cases/from_run.py [build/signoff/tile] --date 2026-12-24 [--tables sense,slice,offset,wordline,control,read]
"""

import argparse
import csv
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
CORNERS = ("tt_27", "tt_m40", "tt_125", "ss_m40", "ss_125", "ff_m40", "ff_125")
SAMPLES = 40
LINE = re.compile(r"^([a-z][a-z0-9_]*)\s+=\s+(\S+)")
WORDLINE = ("delay_ps", "rise_ps", "lag_ps", "off_ps", "pullup_ua", "load_ff")
CONTROL = ("select_margin_ns", "write_end_margin_ns", "se_after_wl_ns", "se_high_ns", "latch_delay_ns",
           "se_high_ratio", "ck_to_wlen_ns", "wlen_to_se_ns", "se_chain_ns", "se_chain_fall_ns", "wlen_far_ns",
           "pd_filter_ns", "pd_short_errors", "lone_long_ua", "lone_short_ua", "lone_pullup_ua")
CONTROL_POST = ("signal_checks", "signal_errors", "se_required_ns", "se_after_wl_ratio")
SENSE = ("tail_ua", "gain_30mv", "so_30mv_mv", "emitter_v", "tail_rc_v", "tail_rc_vss20_v", "tail_rc_vssa_drop_v",
         "settle_ns", "so_settle_ns", "reverse_ns", "offset_mv", "wake_ns", "ref_ua", "vgs_ref_v")


def figures(path, names):
    """{name: text of the number} of the figures that a run printed; each of names must be there."""
    found = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        if match := LINE.match(line):
            name, value = match.groups()
            try:
                float(value)
            except ValueError:
                continue
            found.setdefault(name, value)
    if missing := [name for name in names if name not in found]:
        sys.exit(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def values(path):
    """{(row, corner): value} of the nominal rows in values.csv."""
    with open(path) as table:
        return {(row["row"], row["where"]): row["value"] for row in csv.DictReader(table)}


def write(name, header, columns, rows):
    with open(HERE / name, "w", newline="") as out:
        out.write("".join(f"# {line}\n" for line in header))
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def sense(spec, source):
    write("sense_figures.csv",
          [f"{source}: sense bench on the extracted hbt_sense, sense_bias and sense_latch (rc) with the tails",
           "on VSSA, nominal runs"],
          ("corner",) + SENSE,
          [(corner, *figures(spec / "sense" / corner / "run.log", SENSE).values()) for corner in CORNERS])


def slice_current(spec, source):
    table = values(spec / "values.csv")
    rows = []
    for corner in CORNERS:
        current = figures(spec / "current" / corner / "run.log", ("read_ua", "slice_supply_ma"))
        rows.append((corner, current["read_ua"], current["slice_supply_ma"], table[("latch_supply", corner)],
                     table[("latch_charge", corner)]))
    write("slice_figures.csv",
          [f"{source}: current bench on the extracted column_slice (c) with its latch, nominal runs;",
           "latch_ua and latch_fc from the latch bench of the same run (latch_supply and latch_charge rows)"],
          ("corner", "read_ua", "slice_supply_ma", "latch_ua", "latch_fc"), rows)


def offset(spec, source):
    rows = []
    for corner in CORNERS:
        for sample in range(1, SAMPLES + 1):
            found = figures(spec / "offset" / f"{corner}_sample_{sample}" / "run.log",
                            ("cd_offset_mv", "cd_offset_mid_mv"))
            rows.append((corner, sample, found["cd_offset_mv"], found["cd_offset_mid_mv"]))
    write("offset_samples.csv",
          [f"{source}: offset bench on the extracted column_slice (c) with its latch,",
           f"{SAMPLES} mismatch samples a corner; the null less half the equal-current differential, and the null",
           "less the midpoint of two one-sided reads, both from each sample's run.log"],
          ("corner", "sample", "cd_offset_mv", "cd_offset_mid_mv"), rows)


def wordline(spec, source):
    write("wordline_figures.csv",
          [f"{source}: wordline bench, WLEN through inv_2, nand3 and word_driver to 16 extracted bitcells"],
          ("corner",) + WORDLINE,
          [(corner, *figures(spec / "wordline" / corner / "run.log", WORDLINE).values()) for corner in CORNERS])


def control(spec, source):
    rows = []
    for corner in CORNERS:
        folder = spec / "control" / corner
        rows.append((corner, *figures(folder / "run.log", CONTROL).values(),
                     *figures(folder / "post.log", CONTROL_POST).values()))
    write("control_figures.csv",
          [f"{source}: control bench, the block with its lines loaded as four slices and the row decoder",
           "load them; signal_checks to se_after_wl_ratio from its post step (post.log)"],
          ("corner",) + CONTROL + CONTROL_POST, rows)


READ = ("wl_to_sense_ns", "cd_at_sense_mv", "so_at_sense_mv", "wl_to_se_ns", "wl0_peak_mv")
# each printed once by the run with the offset against the second read, then by the run against the first
OFFSET = ("offset_wl_to_sense_ns", "offset_so_at_sense_mv", "offset_pair_input_mv", "offset_wrong_reads")


def every(path, name):
    """Every value that a run printed under name, in order."""
    found = [match.group(2) for line in pathlib.Path(path).read_text(errors="replace").splitlines()
             if (match := LINE.match(line)) and match.group(1) == name]
    if not found:
        sys.exit(f"{path}: no {name}")
    return found


def read(spec, source):
    rows = []
    for corner in CORNERS:
        log = spec / "read" / corner / "command.log"
        pairs = [every(log, name) for name in READ + OFFSET]
        if any(len(values) != 2 for values in pairs):
            sys.exit(f"{log}: the read bench did not print each figure twice")
        reads = [value for values in pairs[:len(READ)] for value in values]
        offsets = [value for values in pairs[len(READ):] for value in reversed(values)]
        rows.append((corner, *reads, *figures(log, ("wrong_reads",)).values(), *offsets))
    write("read_figures.csv",
          [f"{source}: read bench on the extracted trimmed tile, the first read and the read of opposite",
           "data after it (_1, _2); offset_ figures from the runs with the offset source against that read"],
          ("corner", *[f"{name}_{number}" for name in READ for number in (1, 2)], "wrong_reads",
           *[f"{name}_{number}" for name in OFFSET for number in (1, 2)]), rows)


TABLES = {"sense": sense, "slice": slice_current, "offset": offset, "wordline": wordline, "control": control, "read": read}


def main(argv=None):
    arguments = argparse.ArgumentParser()
    arguments.add_argument("run", nargs="?", type=pathlib.Path, default=pathlib.Path("build/signoff/tile"))
    arguments.add_argument("--date", required=True)
    arguments.add_argument("--command", default="signoff run signoff/tile.toml", help="what made the run")
    arguments.add_argument("--tables", default=",".join(TABLES))
    options = arguments.parse_args(argv)
    source = f"{options.command} of {options.date}, written by tests/cases/from_run.py"
    for name in options.tables.split(","):
        if name not in TABLES:
            sys.exit(f"no table {name}; the tables are {', '.join(TABLES)}")
        TABLES[name](options.run / "spec", source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
