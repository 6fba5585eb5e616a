"""Monte Carlo of the read signal on CD under threshold mismatch of the read path's loads and Y switch.

Each sample is one ngspice run of the read network at schematic level, typed from the tile
description: the data-line load pair with its dummies, the Y switch, the write switch (off),
the three unselected Y switches (off) and the CD load pair with its dummies. The read current
comes from a read stack of the bitcell's access and pull-down devices on each data line. The
kit's mismatch section of the corner draws every device whose instance keeps mm_ok=1, and
every other device is set to mm_ok=0, so only the chosen groups vary. A sample reads 0 (the
stack on DL) and then 1 (the stack on DLB), and gives the CD signal of each read with the sign
of its data, as in the Hitachi paper's Fig. 5 (A 7 ns/350 mW 16Kb Hi-BiCMOS Static RAM,
section 3).

The minimum swing is the swing whose low tail, mean less k sigma of the weaker read, still
reaches the sense amplifier's resolvable differential, k times the pair's offset sigma plus
k times the latch's offset sigma over the pair's gain. Each sample's offset scales with the
read current, so the tail keeps its share of the mean as the swing is scaled, and the minimum
is the resolvable differential over that share.
"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import shutil
import statistics
import subprocess
import sys
import tomllib

from . import spice
from .spice import kit_device

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "tile.limits.toml"
K = 4.5                     # sigmas, as the SE rule's offset in series with CD
GROUPS = ("loads", "switch", "cell")
STUDIED = ("loads", "switch")
READS = ("read0", "read1")


class MismatchError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    hbt: str = "typ"


def corners(path=LIMITS):
    """Every [[corner]] of the locked limits, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MismatchError(f"no limits file {path}")
    try:
        table = tomllib.loads(path.read_text())["corner"]
        return {item["name"]: Corner(item["name"], item["process"], float(item["vdd"]), float(item["temp"]),
                                     item.get("res", "typ"), item.get("hbt", "typ"))
                for item in table}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as problem:
        raise MismatchError(f"{path}: no readable [[corner]] table ({problem})") from None


# DECK

def deck(tile, corner, seed, varied=STUDIED):
    """One sample: the read network at the corner with the groups in `varied` drawn from the
    kit's mismatch section under `seed`."""
    if unknown := [group for group in varied if group not in GROUPS]:
        raise MismatchError(f"no device group {', '.join(unknown)}; groups are {', '.join(GROUPS)}")
    cell, dl_load, cd_load = tile.sizes["bitcell"], tile.sizes["dl_load"], tile.sizes["cd_load"]
    y_switch, write_switch = tile.sizes["y_switch"], tile.sizes["write_switch"]
    loads, switch, stacks = ("loads" in varied), ("switch" in varied), ("cell" in varied)
    lines = [f"Read signal on CD under mismatch, {corner.name}, seed {seed}",
             f".lib cornerMOSlv.lib mos_{corner.process}_mismatch",
             f".option seed={seed}",
             f".temp {corner.temp:g}",
             f"VDD vdd 0 {corner.vdd:g}",
             "VGA ga 0 0",
             "VGB gb 0 0",
             "VWD wd 0 {}".format(f"{corner.vdd:g}"),
             "VOTHER other 0 {}".format(f"{corner.vdd - 0.1:g}")]
    for side, line, common in (("A", "dl", "cd"), ("B", "dlb", "cdb")):
        for finger in range(1, dl_load.fingers + 1):
            lines.append(kit_device(f"DL{side}{finger}", line, "0", "vdd", "vdd", "pmos", dl_load.width, dl_load.length,
                                loads))
            lines.append(kit_device(f"CD{side}{finger}", common, "0", "vdd", "vdd", "pmos", cd_load.width,
                                cd_load.length, loads))
        lines.append(kit_device(f"Y{side}", line, "0", common, "vdd", "pmos", y_switch.width, y_switch.length, switch))
        lines.append(kit_device(f"W{side}", line, "0", "wd", "0", "nmos", write_switch.width, write_switch.length, False))
        gate = "ga" if side == "A" else "gb"
        lines.append(kit_device(f"ACCESS{side}", line, gate, f"q{side.lower()}", "0", "nmos", cell.access_width,
                            cell.length, stacks))
        lines.append(kit_device(f"PULLDOWN{side}", f"q{side.lower()}", "vdd", "0", "0", "nmos", cell.pulldown_width,
                            cell.length, stacks))
    for index in (1, 2):
        lines.append(kit_device(f"DLDUMMY{index}", "dl", "vdd", "vdd", "vdd", "pmos", dl_load.width, dl_load.length, loads))
        lines.append(kit_device(f"CDDUMMY{index}", "cd", "vdd", "vdd", "vdd", "pmos", cd_load.width, cd_load.length, loads))
    for column in range(1, tile.mux):
        for side, common in (("A", "cd"), ("B", "cdb")):
            lines.append(kit_device(f"YOFF{side}{column}", "other", "vdd", common, "vdd", "pmos", y_switch.width,
                                y_switch.length, False))
    lines += [".control",
              f"alter vga dc = {corner.vdd:g}",
              "op",
              "let read0_mv = (v(cdb) - v(cd)) * 1e3",
              "echo \"read0_mv = $&read0_mv\"",
              "alter vga dc = 0",
              f"alter vgb dc = {corner.vdd:g}",
              "op",
              "let read1_mv = (v(cd) - v(cdb)) * 1e3",
              "echo \"read1_mv = $&read1_mv\"",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


# RUNS

def parse(text, source="log"):
    """read0_mv and read1_mv of one sample's log, as read0 and read1."""
    found = spice.figures(text, [f"{read}_mv" for read in READS], source, MismatchError)
    return {read: found[f"{read}_mv"] for read in READS}


def environment():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise MismatchError(f"no ngspice start file {spiceinit}")
    return {**os.environ, "PDK_ROOT": root, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}, spiceinit


def run_deck(folder, text, files=None, timeout=600):
    """Run a deck in its own folder with one thread, beside `files` ({name: text}); its output."""
    env, spiceinit = environment()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    for name, content in (files or {}).items():
        (folder / name).write_text(content)
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise MismatchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MismatchError(f"{folder}: ngspice ran past {timeout} s") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise MismatchError(f"{folder}: ngspice exited with {done.returncode}")
    return done.stdout


def run_sample(folder, text):
    """One sample's two reads in mV."""
    return parse(run_deck(folder, text), pathlib.Path(folder) / "run.log")


def monte_carlo(tile, corner, samples, work, varied=STUDIED, jobs=1):
    """{read0: [mV], read1: [mV]} over seeds 1 to samples."""
    if not isinstance(samples, int) or samples < 3:
        raise MismatchError(f"a Monte Carlo needs three or more samples, not {samples!r}")
    work = pathlib.Path(work)
    decks = [(work / f"{corner.name}_sample_{seed}", deck(tile, corner, seed, varied)) for seed in range(1, samples + 1)]
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda item: run_sample(*item), decks))
    return {read: [result[read] for result in results] for read in READS}


# STATISTICS

def low_tail(values, k=K):
    """Mean less k sample sigmas."""
    if not k >= K:
        raise MismatchError(f"k must be at least {K:g}, the SE rule's, not {k!r}")
    if len(values) < 3:
        raise MismatchError(f"a sigma needs three or more samples, not {len(values)}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MismatchError("a sample is not a finite number")
    return statistics.fmean(values) - k * statistics.stdev(values)


def weakest(reads, k=K):
    """The read whose low tail is least, and that tail: (name, tail)."""
    if not reads:
        raise MismatchError("no reads")
    tails = {name: low_tail(values, k) for name, values in reads.items()}
    name = min(tails, key=tails.get)
    return name, tails[name]


def resolvable(pair_sigma, latch_sigma, gain, k=K):
    """CD differential that the sense amplifier resolves at k sigma, in the units of the sigmas."""
    for name, value in (("pair sigma", pair_sigma), ("latch sigma", latch_sigma), ("gain", gain)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MismatchError(f"the {name} must be a positive number, not {value!r}")
    return k * (pair_sigma + latch_sigma / gain)


def minimum_swing(reads, needed, k=K):
    """Swing whose weaker read keeps `needed` at its low tail, and the read and share that set it."""
    name, tail = weakest(reads, k)
    mean = statistics.fmean(reads[name])
    if mean <= 0 or tail <= 0:
        raise MismatchError(f"{name}: the low tail {tail:.3g} of a mean of {mean:.3g} leaves no swing enough")
    share = tail / mean
    return needed / share, name, share


def clears(swing, reads, needed, k=K):
    """Whether a read of this settled swing keeps `needed` at the low tail of its weaker read."""
    _, _, share = minimum_swing(reads, needed, k)
    return swing * share >= needed


def offset_sigma(reads):
    """Sigma of the midpoint of a read of 0 and a read of 1, (read0 - read1) / 2 in CDB - CD terms."""
    if len(reads["read0"]) != len(reads["read1"]):
        raise MismatchError("the two reads hold different numbers of samples")
    return statistics.stdev([(zero - one) / 2 for zero, one in zip(reads["read0"], reads["read1"])])


# SENSE AMPLIFIER FIGURES

SENSE_COLUMNS = ("corner", "pair_sigma_mv", "latch_sigma_mv", "gain")


def read_sense(path):
    """{corner: (pair sigma mV, latch sigma mV, gain)} from a CSV whose # lines name its run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MismatchError(f"no sense amplifier figures {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != SENSE_COLUMNS:
        raise MismatchError(f"{path}: the header must be {','.join(SENSE_COLUMNS)}")
    table = {}
    for number, line in enumerate(lines[1:], 2):
        cells = line.split(",")
        if len(cells) != len(SENSE_COLUMNS) or cells[0] in table:
            raise MismatchError(f"{path}: row {number} is short, long or repeated: {line}")
        try:
            values = tuple(float(cell) for cell in cells[1:])
        except ValueError:
            raise MismatchError(f"{path}: row {number} holds a value that is not a number: {line}") from None
        table[cells[0]] = values
    return table


# COMMAND LINE

def main(argv=None):
    from ..description import DEFAULT, load

    arguments = argparse.ArgumentParser(prog="python3 -m buckle_rows.analysis.mismatch", description=__doc__.splitlines()[0])
    arguments.add_argument("--corner", action="append", help="corner name; every corner of the limits if left out")
    arguments.add_argument("--samples", type=int, default=200)
    arguments.add_argument("--jobs", type=int, default=1)
    arguments.add_argument("--tile", type=pathlib.Path, default=DEFAULT)
    arguments.add_argument("--sense", type=pathlib.Path, default=ROOT / "doc" / "studies" / "sense_offsets.csv")
    arguments.add_argument("--vary", default=",".join(STUDIED), help="device groups drawn: loads, switch, cell")
    arguments.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "mismatch")
    options = arguments.parse_args(argv)
    try:
        tile = load(options.tile)
        table = corners()
        sense = read_sense(options.sense)
        names = options.corner or list(table)
        if unknown := [name for name in names if name not in table or name not in sense]:
            raise MismatchError(f"no corner or no sense amplifier figures for {', '.join(unknown)}")
        print("corner,read0_mean_mv,read0_sigma_mv,read1_mean_mv,read1_sigma_mv,offset_sigma_mv,resolvable_mv,"
              "weaker,tail_share,minimum_swing_mv")
        for name in names:
            reads = monte_carlo(tile, table[name], options.samples, options.work, options.vary.split(","),
                                options.jobs)
            needed = resolvable(*sense[name])
            minimum, weaker, share = minimum_swing(reads, needed)
            print(f"{name},{statistics.fmean(reads['read0']):.4g},{statistics.stdev(reads['read0']):.4g},"
                  f"{statistics.fmean(reads['read1']):.4g},{statistics.stdev(reads['read1']):.4g},"
                  f"{offset_sigma(reads):.4g},{needed:.4g},{weaker},{share:.4g},{minimum:.4g}")
    except MismatchError as problem:
        print(f"mismatch: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
