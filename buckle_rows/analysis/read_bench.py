"""The read bench: two reads of opposite data from the far row of the extracted trimmed tile.

Run by signoff as a command bench at each corner (SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_VDD). It copies the extracted tile_trim, adds to each data line the load
of the 14 rows that the trimmed tile leaves out (doc/studies/trim_load.csv), types a deck around it
and runs ngspice three times: as drawn, and with an offset source in series with CD3 at the pair's
bases set against the second read and then against the first. It prints the figures of every run.
With --whole it runs the whole extracted tile as drawn at a 5 ps step, for the comparison.
"""

import argparse
import csv
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

from . import spice

ROOT = pathlib.Path(__file__).resolve().parents[2]
LOADS = ROOT / "doc" / "studies" / "trim_load.csv"

# TIMING (ns)
PERIOD = 5.0
FIRST_EDGE = 1.0            # CLK through 50% at the first read's edge
EDGE = 0.05                 # every input ramp
STOP = FIRST_EDGE + 2 * PERIOD - 0.1

# PATTERN
# Slice 3 is measured. Its far row holds 1 1 0 0 in columns 0 to 3; the first read takes column 1
# and the second column 2, so the data lines beside the one that must stay high fall in both.
SLICE = 3
FAR_ADDRESS = 15
READS = ((1, 1), (2, 0))    # (column, stored data) of the first and the second read
FAR_DATA = {3: (1, 1, 0, 0), 0: (0, 0, 1, 1), 1: (0, 0, 1, 1), 2: (0, 0, 1, 1)}
NEAR_DATA = (0, 1, 0, 1)
COLUMNS = 4

# LIMITS OF THE RUN
SO_LEVEL = 0.100            # V of SO - SOB that ends the read delay
OFFSET_SIGMA_MV = 4.0       # the offset_sigma row's limit, above every sigma that meets it
OFFSET_SIGMAS = 4.5
TIMEOUT = 900


class ReadError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Tile:
    cell: str
    far: int                # the far row's place in each slice
    near: tuple             # the places of the other rows
    step_ps: int
    probes: bool            # the probed nets are ports, not inner nets

    def probe(self, net):
        return net if self.probes else f"xdut.{net}"


TRIMMED = Tile("tile_trim", far=1, near=(0,), step_ps=20, probes=True)
WHOLE = Tile("tile", far=15, near=tuple(range(15)), step_ps=5, probes=False)
PROBES = ("wl15", "se", "so3", "sob3", "cd3", "cdb3")


# LOAD OF THE MISSING ROWS

def missing_rows(corner, path=LOADS):
    """fF to add on every data line of the trimmed tile at the corner, by lower-case net name.

    Slice 3's lines were measured. Every slice takes them, except at the array's edges: DL0 of
    slice 0 takes DLB3 of slice 3, the right edge, and DLB3 of slices 0 to 2, which have DL0 of
    the next slice beside them, take DLB2 of slice 3."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReadError(f"no table of the missing rows' load {path}")
    with path.open() as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                if row.get("corner") == corner]
    try:
        measured = {row["line"]: float(row["missing_rows_fF"]) for row in rows}
    except (KeyError, TypeError, ValueError) as problem:
        raise ReadError(f"{path}: unreadable row at {corner} ({problem})") from None
    needed = [f"{side}{column}_{SLICE}" for column in range(COLUMNS) for side in ("dl", "dlb")]
    if missing := [line for line in needed if line not in measured]:
        raise ReadError(f"{path}: no load for {', '.join(missing)} at {corner}")
    if bad := [line for line in needed if not (math.isfinite(measured[line]) and measured[line] > 0)]:
        raise ReadError(f"{path}: no positive load for {', '.join(bad)} at {corner}")
    loads = {}
    for index in range(4):
        for column in range(COLUMNS):
            for side in ("dl", "dlb"):
                loads[f"{side}{column}_{index}"] = measured[f"{side}{column}_{SLICE}"]
    for index in range(SLICE):
        loads[f"dlb{COLUMNS - 1}_{index}"] = measured[f"dlb{COLUMNS - 2}_{SLICE}"]
    loads["dl0_0"] = measured[f"dlb{COLUMNS - 1}_{SLICE}"]
    return loads


# NETLIST

def loaded(text, loads, offset_v=None, tile=TRIMMED):
    """The extracted subcircuit with a capacitor to VSS on every loaded net and, with offset_v, a
    source in series with CD3 at the bases of slice 3's pair."""
    match = re.search(rf"^\.subckt\s+{tile.cell}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ReadError(f"no subcircuit {tile.cell} in the extracted netlist")
    body = match.group(0)
    nets = {net.lower() for line in body.splitlines()[1:] if line and line[0] not in "*+."
            for net in line.split()[1:]}
    if "vss" not in nets:
        raise ReadError(f"{tile.cell} has no net VSS for the loads")
    if missing := [net for net in loads if net not in nets]:
        raise ReadError(f"{tile.cell} has no net {', '.join(sorted(missing))}")
    extra = [f"CTRIM_{net} {net} VSS {value:.3f}f" for net, value in sorted(loads.items())]
    if offset_v is not None:
        lines, bases = [], 0
        for line in body.splitlines():
            fields = line.split()
            if len(fields) >= 5 and fields[0][0] in "Xx" and fields[-2].lower() == "npn13g2" \
                    and fields[2].lower() == "cd3":
                fields[2] = "cd3_base"
                line, bases = " ".join(fields), bases + 1
            lines.append(line)
        other = sum(1 for line in lines if len(line.split()) >= 5 and line.split()[-2].lower() == "npn13g2"
                    and line.split()[2].lower() == "cdb3")
        if not bases or bases != other:
            raise ReadError(f"{tile.cell} has {bases} npn13G2 bases on CD3 and {other} on CDB3")
        body = "\n".join(lines)
        extra.append(f"VOFFSET cd3_base CD3 DC {offset_v:.6g}")
    head, _, tail = body.rpartition("\n")
    return text.replace(match.group(0), "\n".join([head, *extra, tail]))


# DECK

@dataclasses.dataclass(frozen=True)
class Stimulus:
    vdd: float

    def pwl(self, changes, start):
        """PWL text of a line that starts at `start` and steps to each (ns, level) with EDGE ramps."""
        points = [(0.0, start)]
        level = start
        for time, new in changes:
            points += [(time - EDGE / 2, level), (time + EDGE / 2, new)]
            level = new
        return "PWL(" + " ".join(f"{t:g}n {v:g}" for t, v in points) + ")"


def storage(vdd, tile=TRIMMED):
    """.ic lines: every bitcell, flop and latch of the tile as after an idle cycle."""
    lines = []
    high = lambda bit: vdd if bit else 0.0

    def pair(node, bit):
        return f"v(xdut.{node})={high(bit):g} v(xdut.{node}b)={high(not bit):g}"

    for index in range(4):
        for column in range(COLUMNS):
            lines.append(f".ic {pair(f'xslice{index}_xb{tile.far}_{column}_q', FAR_DATA[index][column])}")
            for place in tile.near:
                lines.append(f".ic {pair(f'xslice{index}_xb{place}_{column}_q', NEAR_DATA[(column + place) % 2])}")
        # write-data flop with D high in its master, and the output latch holding the opposite of
        # the first read
        lines.append(f".ic {pair(f'xslice{index}_xflop_m', 1)} {pair(f'xslice{index}_xflop_s', 0)}")
        first = FAR_DATA[index][READS[0][0]]
        lines.append(f".ic v(xdut.xslice{index}_ql)={high(not first):g} v(xdut.xslice{index}_qb)={high(first):g}")
    # control flops after an idle cycle, with the first read's inputs in their masters
    first_column = READS[0][0]
    lines.append(f".ic {pair('xcontrol_xfce_m', 1)} {pair('xcontrol_xfce_s', 0)}")
    lines.append(f".ic {pair('xcontrol_xfwe_m', 0)} {pair('xcontrol_xfwe_s', 0)}")
    lines.append(f".ic {pair('xcontrol_xfa0_m', first_column & 1)} {pair('xcontrol_xfa0_s', 0)}")
    lines.append(f".ic {pair('xcontrol_xfa1_m', first_column >> 1)} {pair('xcontrol_xfa1_s', 0)}")
    for column in range(COLUMNS):
        lines.append(f".ic {pair(f'xcontrol_xfy{column}_m', column != first_column)} "
                     f"{pair(f'xcontrol_xfy{column}_s', 1)}")
    lines.append(f".ic {pair('xcontrol_xfre_m', 1)} {pair('xcontrol_xfre_s', 0)}")
    lines.append(f".ic v(xdut.xcontrol_sr)=0 v(xdut.xcontrol_srb)={vdd:g}")
    # row address flops: the last row was 0, the masters hold row 15
    for bit in range(2, 6):
        lines.append(f".ic {pair(f'xdecoder_xf{bit}_m', (FAR_ADDRESS >> (bit - 2)) & 1)} "
                     f"{pair(f'xdecoder_xf{bit}_s', 0)}")
    return lines


def check_nodes(text, lines, tile=TRIMMED):
    """Every node that the .ic lines name, and every probe that is no port, must be a net of the
    extracted subcircuit."""
    nets = {net.lower() for line in text.splitlines() if line and line[0] in "XxCcRr" for net in line.split()[1:]}
    named = {node.lower() for line in lines for node in re.findall(r"v\(xdut\.([^)]+)\)", line)}
    if not tile.probes:
        named |= set(PROBES)
    if missing := sorted(named - nets):
        raise ReadError(f"{tile.cell} has no node {', '.join(missing[:6])}" + (" and more" if len(missing) > 6 else ""))


def deck(vdd, netlist, header, tile=TRIMMED):
    stimulus = Stimulus(vdd)
    second = FIRST_EDGE + PERIOD
    between = FIRST_EDGE + PERIOD / 2 + 0.5          # inputs change 0.5 ns after CLK falls
    (column_1, _), (column_2, _) = READS
    lines = [f"Read bench on the extracted {tile.cell}, generated by buckle_rows/analysis/read_bench.py",
             f".include {header}",
             f".include {netlist}",
             f".param vdd={vdd:g}",
             ".options klu",
             "VDD vdd 0 {vdd}",
             f"VCLK clk 0 PULSE(0 {vdd:g} {FIRST_EDGE - EDGE / 2:g}n {EDGE:g}n {EDGE:g}n "
             f"{PERIOD / 2 - EDGE:g}n {PERIOD:g}n)",
             f"VCE ce 0 {vdd:g}",
             "VWE we 0 0",
             "VPD pd 0 0",
             f"VA0 a0 0 {stimulus.pwl([(between, vdd * (column_2 & 1))], vdd * (column_1 & 1))}",
             f"VA1 a1 0 {stimulus.pwl([(between, vdd * (column_2 >> 1))], vdd * (column_1 >> 1))}"]
    for bit in range(2, 6):
        lines.append(f"VA{bit} a{bit} 0 {vdd * ((FAR_ADDRESS >> (bit - 2)) & 1):g}")
    # every D falls at the first read's clock edge and rises at the second's, which a read allows
    for index in range(4):
        lines.append(f"VD{index} d{index} 0 {stimulus.pwl([(FIRST_EDGE, 0.0), (second, vdd)], vdd)}")
    ports = ["clk", "ce", "pd", "we"] + [f"a{bit}" for bit in range(6)] + [f"d{index}" for index in range(4)] \
        + [f"q{index}" for index in range(4)] + ["vdd", "0"] + (list(PROBES) if tile.probes else [])
    lines.append("XDUT " + " ".join(ports) + f" {tile.cell}")
    lines += [f"CQ{index} q{index} 0 10f" for index in range(4)]
    lines += storage(vdd, tile)
    lines.append(f".tran {tile.step_ps}p {STOP:g}n")
    lines.append(".control")
    lines.append("run")
    half = vdd / 2
    for number, (edge, (_, data)) in enumerate(((FIRST_EDGE, READS[0]), (second, READS[1])), start=1):
        sign = "" if data else "-"
        window = f"from={edge:g}n to={min(edge + PERIOD, STOP):g}n"
        lines += [f"meas tran wl{number} when v({tile.probe('wl15')})={half:g} rise=1 td={edge:g}n",
                  f"meas tran se{number} when v({tile.probe('se')})={half:g} rise=1 td={edge:g}n",
                  f"let so_diff{number} = {sign}(v({tile.probe('so3')}) - v({tile.probe('sob3')}))",
                  f"let cd_diff{number} = {sign}(v({tile.probe('cd3')}) - v({tile.probe('cdb3')}))",
                  f"meas tran so{number} when so_diff{number}={SO_LEVEL:g} rise=1 td={edge:g}n",
                  f"meas tran so_se{number} find so_diff{number} when v({tile.probe('se')})={half:g} rise=1 td={edge:g}n",
                  f"meas tran cd_se{number} find cd_diff{number} when v({tile.probe('se')})={half:g} rise=1 td={edge:g}n",
                  f"meas tran cd_peak{number} max cd_diff{number} {window}",
                  f"meas tran wl0_peak{number} max v(xdut.wl0) {window}",
                  *[f"meas tran q{number}_{index} find v(q{index}) at={edge + PERIOD - 0.15:g}n" for index in range(4)]]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# FIGURES

MEASURES = re.compile(r"^\s*([a-z][a-z0-9_]*\d)\s*=\s*(\S+)", re.M)


def measures(text):
    """{name: value} of the measure lines in an ngspice log; a failed measure is absent."""
    found = {}
    for name, value in MEASURES.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def figures(found, vdd, prefix="", timed=(1, 2)):
    """The figures of one run from its measures, as (name, value) lines in print order. Only the
    reads in `timed` give times and levels; every read counts for wrong_reads.

    If a timed read's SO - SOB never reaches the level, the run gives no read delay at all, so
    the row is missed rather than met by the other read."""
    lines, wrong = [], 0
    missed = any(f"so{number}" not in found for number in timed)
    for number, (column, _) in enumerate(READS, start=1):
        for needed in (f"wl{number}", f"se{number}", f"so_se{number}", f"cd_se{number}",
                       *[f"q{number}_{index}" for index in range(4)]):
            if needed not in found:
                raise ReadError(f"read {number}: ngspice gave no {needed}")
        for index in range(4):
            read = 1 if found[f"q{number}_{index}"] > vdd / 2 else 0
            wrong += read != FAR_DATA[index][column]
        if number not in timed:
            continue
        if not missed:
            delay = found[f"so{number}"] - found[f"wl{number}"]
            if not delay > 0:
                raise ReadError(f"read {number}: SO - SOB reached {SO_LEVEL * 1e3:g} mV before the word line")
            lines.append((f"{prefix}wl_to_sense_ns", delay * 1e9))
        lines.append((f"{prefix}cd_at_sense_mv", found[f"cd_se{number}"] * 1e3))
        lines.append((f"{prefix}so_at_sense_mv", found[f"so_se{number}"] * 1e3))
        lines.append((f"{prefix}wl_to_se_ns", (found[f"se{number}"] - found[f"wl{number}"]) * 1e9))
        if f"cd_peak{number}" in found:
            lines.append((f"{prefix}cd_peak_mv", found[f"cd_peak{number}"] * 1e3))
        if f"wl0_peak{number}" in found:
            lines.append((f"{prefix}wl0_peak_mv", found[f"wl0_peak{number}"] * 1e3))
    lines.append((f"{prefix}wrong_reads", wrong))
    return lines


def errors(text):
    """ngspice's error lines, less those of a measure that never met its level, which only leave
    that figure out."""
    return [line.strip() for line in text.splitlines()
            if re.match(r"\s*(Error|ERROR)\b", line) and not re.match(r"\s*Error: measure\s+\w+\s", line)]


def run(folder, text):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "read.sp").write_text(text)
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", "read.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except FileNotFoundError:
        raise ReadError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ReadError(f"{folder}: ngspice ran past {TIMEOUT} s") from None
    (folder / "read.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ReadError(f"{folder}: ngspice exited with {done.returncode}")
    if found := errors(done.stdout + done.stderr):
        raise ReadError(f"{folder}: ngspice reported an error: {found[0]}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m buckle_rows.analysis.read_bench")
    parser.add_argument("--whole", action="store_true",
                        help="the extracted whole tile at a 5 ps step, as drawn only, to compare with the trimmed tile")
    args = parser.parse_args(argv)
    tile = WHOLE if args.whole else TRIMMED
    try:
        needed = {name: os.environ.get(name) for name in
                  ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")}
        if missing := [name for name, value in needed.items() if not value]:
            raise ReadError(f"not run by signoff: {', '.join(missing)} unset")
        vdd = float(needed["SIGNOFF_VDD"])
        folder = pathlib.Path(needed["SIGNOFF_DIR"])
        text = pathlib.Path(needed["SIGNOFF_NETLIST"]).read_text()
        check_nodes(text, storage(vdd, tile), tile)
        offset = OFFSET_SIGMAS * OFFSET_SIGMA_MV * 1e-3
        if args.whole:
            loads, runs = {}, (("drawn", "", None, (1, 2)),)
        else:
            # the offset is set against one read at a time; the other, which it helps, is only
            # checked for its data
            loads = missing_rows(needed["SIGNOFF_CORNER"])
            runs = (("drawn", "", None, (1, 2)), ("offset", "offset_", offset, (2,)),
                    ("offset_first", "offset_", -offset, (1,)))
        printed = []
        for name, prefix, offset_v, timed in runs:
            netlist = folder / f"{tile.cell}_{name}.spice"
            netlist.write_text(loaded(text, loads, offset_v, tile))
            found = measures(run(folder / name, deck(vdd, netlist.resolve(), needed["SIGNOFF_HEADER"], tile)))
            printed += figures(found, vdd, prefix, timed)
        if not args.whole:
            printed.append(("offset_mv", offset * 1e3))
            printed += [("offset_pair_input_mv", value - offset * 1e3) for name, value in printed
                        if name == "offset_cd_at_sense_mv"]
    except (ReadError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
