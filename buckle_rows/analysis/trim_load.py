"""Data-line capacitance of the rows that the trimmed tile leaves out, from the extracted tiles.

Each data line of the measured slice is held at VDD by a source in the extracted whole tile and
in the extracted trimmed tile, with every input low, so that no word line is high. The line's
capacitance is the imaginary part of that source's current at 1 MHz over 2 pi f, one line at a
time. What the whole tile has more than the trimmed one is the load of the missing rows (their
wires, their access devices' drains and what the lines couple to there), which a bench on the
trimmed tile adds to each data line.

The sum of the extraction's capacitors on each line is printed beside it as the wiring part.
"""

import argparse
import concurrent.futures
import math
import pathlib
import re
import sys

from . import mismatch, spice

EXTRACTED = pathlib.Path("build/signoff/tile/netlists")
SLICE = 3                   # the slice whose probes the trimmed tile brings out
FREQUENCY = 1e6
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
DRIVEN = re.compile(r"CLK|CE|PD|WE|A\d+|D\d+|VDD|VSS", re.I)      # Q and the probes float
VALUE = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnua]?)$", re.I)


class LoadError(ValueError):
    pass


def lines_of(columns, slice_index=SLICE):
    return [f"{side}{column}_{slice_index}" for column in range(columns) for side in ("dl", "dlb")]


# EXTRACTED NETLIST

def body(text, name):
    """Ports and device lines of subcircuit `name` of an extracted netlist, with + lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not match:
        raise LoadError(f"no subcircuit {name} in the netlist")
    return match.group(1).split(), [line for line in match.group(2).splitlines() if line.strip()]


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise LoadError(f"unreadable value {text!r}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def wiring(text, name):
    """fF of the extraction's capacitors on every net of subcircuit `name`, by lower-case net."""
    _, devices = body(text, name)
    found = {}
    for line in devices:
        if not line[0] in "Cc":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise LoadError(f"unreadable capacitor line {line!r}")
        value = farads(fields[3]) * 1e15
        for net in fields[1:3]:
            found[net.lower()] = found.get(net.lower(), 0.0) + value
    if not found:
        raise LoadError(f"subcircuit {name} has no capacitors; is it an extraction with parasitics?")
    return found


# CORNERS

def corners(path=mismatch.LIMITS):
    try:
        return mismatch.corners(path)
    except mismatch.MismatchError as problem:
        raise LoadError(str(problem)) from None


# DECK

def deck(text, name, corner, lines):
    ports, devices = body(text, name)
    known = {net.lower() for line in devices for net in line.split()[1:]}
    if missing := [line for line in lines if line not in known]:
        raise LoadError(f"{name} has no net {', '.join(missing)}")
    supplies = {"vdd": corner.vdd, "vss": 0.0}
    deck = [f"Data-line capacitance of {name}",
            f".lib cornerMOSlv.lib mos_{corner.process}",
            f".lib cornerHBT.lib hbt_{corner.hbt}",
            f".lib cornerRES.lib res_{corner.res}",
            f".temp {corner.temp:g}"]
    for port in ports:
        if not DRIVEN.fullmatch(port):
            continue
        deck.append(f"V{port} {port} 0 {supplies.get(port.lower(), 0.0):g}")
    for line in lines:
        deck.append(f"VM{line} {line} 0 DC {corner.vdd:g} AC 0")
    deck += devices
    deck.append(".control")
    for line in lines:
        deck += [f"alter @vm{line}[acmag] = 1",
                 f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                 f"let c_{line} = abs(imag(vm{line}#branch)) / (2 * pi * {FREQUENCY:g}) * 1e15",
                 f"echo \"c_{line} = $&c_{line}\"",
                 f"alter @vm{line}[acmag] = 0"]
    deck += [".endc", ".end", ""]
    return "\n".join(deck)


def parse(text, lines, source="log"):
    found = spice.figures(text, [f"c_{line}" for line in lines], source, LoadError)
    values = {line: found[f"c_{line}"] for line in lines}
    if bad := [line for line, value in values.items() if not (math.isfinite(value) and value > 0)]:
        raise LoadError(f"{source}: no positive capacitance on {', '.join(bad)}")
    return values


def missing_rows(whole, trimmed):
    """fF of every line that the whole tile has more than the trimmed one; a line the trimmed
    tile loads more fails."""
    if set(whole) != set(trimmed):
        raise LoadError("the two tiles were measured on different lines")
    found = {line: whole[line] - trimmed[line] for line in whole}
    if bad := [line for line, value in found.items() if value <= 0]:
        raise LoadError(f"the trimmed tile loads {', '.join(bad)} no less than the whole tile")
    return found


# RUN

def measure(folder, texts, corner_name, corner, lines):
    results = {}
    for name, text in texts.items():
        run = pathlib.Path(folder) / corner_name / name
        results[name] = parse(mismatch.run_deck(run, deck(text, name, corner, lines), timeout=900), lines,
                              run / "run.log")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m buckle_rows.analysis.trim_load", description=__doc__.splitlines()[0])
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of tile.spice and tile_trim.spice")
    parser.add_argument("--corners", nargs="*", help="corners to run (default: all of the limits)")
    parser.add_argument("--work", default="build/trim_load", help="run folders")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--csv", help="write the figures here")
    args = parser.parse_args(argv)
    try:
        table = corners()
        names = args.corners or list(table)
        if unknown := [name for name in names if name not in table]:
            raise LoadError(f"no corner {', '.join(unknown)}")
        netlists = {name: pathlib.Path(args.extracted) / f"{name}.spice" for name in ("tile", "tile_trim")}
        for path in netlists.values():
            if not path.is_file():
                raise LoadError(f"no extracted netlist {path}; run signoff run signoff/tile.toml --only pex")
        texts = {name: path.read_text() for name, path in netlists.items()}
        columns = len([port for port in body(texts["tile"], "tile")[0] if re.fullmatch(r"D\d+", port)])
        lines = lines_of(columns)
        wires = {name: wiring(text, name) for name, text in texts.items()}
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            runs = dict(zip(names, pool.map(lambda name: measure(args.work, texts, name, table[name], lines), names)))
        rows = []
        for name in names:
            added = missing_rows(runs[name]["tile"], runs[name]["tile_trim"])
            for line in lines:
                wire = wires["tile"][line] - wires["tile_trim"][line]
                rows.append((name, line, runs[name]["tile"][line], runs[name]["tile_trim"][line], added[line], wire))
    except LoadError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    note = ("# python3 -m buckle_rows.analysis.trim_load: capacitance of each data line of slice 3 at 1 MHz in "
            "the extracted tile and tile_trim, their difference, and the difference of the extraction's capacitors")
    header = "corner,line,whole_fF,trimmed_fF,missing_rows_fF,missing_wiring_fF"
    text = "\n".join([note, header] + [f"{c},{l},{a:.2f},{b:.2f},{d:.2f},{w:.2f}" for c, l, a, b, d, w in rows]) + "\n"
    print(text, end="")
    if args.csv:
        pathlib.Path(args.csv).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
