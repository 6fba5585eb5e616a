"""Our extractor against Magic's on a few test wires: C to ground and coupling, and R of a Metal1 line.

Run by hand (python3 -m buckle_rows.analysis.magic_compare); CI does not run it, since it
needs Magic. With --deck and --gds it compares instead the total capacitance of some nets
with the sign-off's extracted netlist of the same cell. For R, Magic's resistance extraction needs a device at each end, so each line
runs from the drain contact of one nmos to that of another. The difference between a 40 um
and a 20 um line then holds only the metal of 20 um.
"""

import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

import klayout.db as db
import numpy as np

from ..primitives.draw import Canvas, new_layout
from ..primitives.mos import strip
from .extract import Extraction

MAGICRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
WIDTH = 0.5


def capacitance_cases(layout):
    """Cells of the capacitance cases: {name: description}."""
    cases = {}

    def cell(name, text):
        cases[name] = text
        return Canvas(layout, name)

    canvas = cell("m1_line", "Metal1 line 20 x 0.5 um alone")
    canvas.rect("metal1", 0, 0, 20, WIDTH)
    canvas.label("metal1", "A", 1, 0.25)

    canvas = cell("m3_over_m2", "Metal3 line 20 x 0.5 um over a Metal2 plane 15 um past it")
    canvas.rect("metal2", -15, -15, 35, 15.5)
    canvas.label("metal2", "P", -14, -14)
    canvas.rect("metal3", 0, 0, 20, WIDTH)
    canvas.label("metal3", "A", 1, 0.25)

    for gap in (0.3, 1.2, 4.8):
        canvas = cell(f"m1_pair_{round(gap * 1000)}", f"two Metal1 lines 20 x 0.5 um, {gap} um apart")
        canvas.rect("metal1", 0, 0, 20, WIDTH)
        canvas.label("metal1", "A", 1, 0.25)
        canvas.rect("metal1", 0, WIDTH + gap, 20, 2 * WIDTH + gap)
        canvas.label("metal1", "B", 1, 1.5 * WIDTH + gap)
    return cases


def resistance_case(layout, length):
    """A Metal1 line from the drain contact of one nmos to that of another, length um between contact centres."""
    canvas = Canvas(layout, f"m1_r{round(length)}")
    left = strip(canvas, -0.51, 0.0, [1.0], "n")          # its second contact column centred at 0.15
    right = strip(canvas, length, 0.0, [1.0], "n")        # its first contact column centred at length + 0.15
    for found, column in ((left, 0), (right, 1)):
        x0, x1 = found.contacts[column]
        canvas.rect("metal1", x0 - 0.05, found.contact_y[0] - 0.05, x1 + 0.05, found.contact_y[1] + 0.05)
    ends = (left.contacts[1], right.contacts[0])
    canvas.rect("metal1", ends[0][0] - 0.05, -0.1, ends[1][1] + 0.05, -0.1 + WIDTH)
    canvas.label("metal1", "A", length / 2, 0.15)
    canvas.merge()
    boxes = [db.DBox(x0, left.contact_y[0], x1, left.contact_y[1]) for x0, x1 in ends]
    return canvas.cell.name, boxes


MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
foreach name {{{capacitance}}} {{
    load $name
    select top cell
    extract do local
    extract all
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice -o $name.spice
}}
foreach name {{{resistance}}} {{
    load $name
    select top cell
    extract do local
    extract all
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all
    ext2spice extresist on
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice -o $name.spice
    ext2spice extresist off
}}
puts "SCRIPT FINISHED"
quit -noprompt
"""


def read_spice(path):
    """Capacitors and resistors of an ext2spice deck: ([(a, b, fF)], [(a, b, ohm)])."""
    caps, resistors = [], []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0][0] == "C":
            value = words[3]
            caps.append((words[1], words[2], float(value[:-1]) if value.endswith("f") else float(value) * 1e15))
        elif words[0][0] == "R":
            resistors.append((words[1], words[2], float(words[3])))
        elif words[0][0] == "X":
            continue
    return caps, resistors


def device_ends(path):
    """The nodes of the line at the two devices: the drain of each nmos that lies on net A."""
    ends = []
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("X"):
            ends += [word for word in line.split()[1:4] if word.startswith("A")]
    if len(ends) != 2:
        raise RuntimeError(f"{path}: expected two device pins on A, found {ends}")
    return ends


def effective(resistors, first, second):
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)})
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        conductance = 1 / ohms
        for p, q in ((index[a], index[b]), (index[b], index[a])):
            matrix[p, p] += conductance
            matrix[p, q] -= conductance
    keep = [position for node, position in index.items() if node != second]
    current = np.zeros(len(nodes))
    current[index[first]] = 1
    voltages = np.linalg.solve(matrix[np.ix_(keep, keep)], current[keep])
    return voltages[keep.index(index[first])]


def deck_totals(path, subckt):
    """Sum of the capacitors on each net of one subcircuit of a SPICE deck, in fF.

    The sign-off names the pieces of a net with resistance NET__label..., so the part before
    the two underscores is the net.
    """
    lines = pathlib.Path(path).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", subckt]]
    if len(starts) != 1:
        raise RuntimeError(f"{path} holds {len(starts)} subcircuits {subckt}")
    totals = {}
    for line in lines[starts[0] + 1:]:
        if line.startswith(".ends"):
            break
        words = line.split()
        if words and words[0][0] in "Cc":
            farads = float(words[3])
            for node in words[1:3]:
                net = node.split("__")[0]
                totals[net] = totals.get(net, 0.0) + farads * 1e15
    else:
        raise RuntimeError(f"{path}: subcircuit {subckt} has no .ends")
    return totals


def compare_deck(deck, gds, nets):
    layout = db.Layout()
    layout.read(str(gds))
    name = layout.top_cell().name
    theirs = deck_totals(deck, name)
    ours = Extraction(gds).capacitance()
    print(f"{name}: total C per net, the sign-off's deck against ours")
    print(f"{'net':8s} {'sign-off fF':>12s} {'ours fF':>10s} {'ours/sign-off - 1':>18s}")
    for net in nets:
        if net not in theirs:
            raise RuntimeError(f"{deck} has no capacitor on {net}")
        print(f"{net:8s} {theirs[net]:12.3f} {ours.total(net):10.3f} {100 * (ours.total(net) / theirs[net] - 1):17.2f}%")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m buckle_rows.analysis.magic_compare", description=__doc__.splitlines()[0])
    parser.add_argument("--keep", help="folder to keep the GDS, scripts and decks in")
    parser.add_argument("--deck", help="the sign-off's extracted netlist holding the cell of --gds")
    parser.add_argument("--gds", help="the cell's GDS, for --deck")
    parser.add_argument("--nets", nargs="+", default=["DL0", "DLB0", "CD", "CDB"], help="nets to compare with --deck")
    args = parser.parse_args(argv)
    if args.deck or args.gds:
        if not (args.deck and args.gds):
            parser.error("--deck and --gds go together")
        return compare_deck(args.deck, args.gds, args.nets)
    folder = pathlib.Path(args.keep or tempfile.mkdtemp(prefix="magic_compare_"))
    folder.mkdir(parents=True, exist_ok=True)

    layout = new_layout()
    cases = capacitance_cases(layout)
    lines = {length: resistance_case(layout, length) for length in (20.0, 40.0)}
    gds = folder / "wires.gds"
    layout.write(str(gds))
    script = folder / "compare.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.name, capacitance=" ".join(cases),
                                          resistance=" ".join(name for name, _ in lines.values())))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name], cwd=folder,
                         capture_output=True, text=True, timeout=300)
    (folder / "compare.log").write_text(run.stdout + run.stderr)
    if "SCRIPT FINISHED" not in run.stdout:
        print(f"error: magic stopped early; see {folder}/compare.log", file=sys.stderr)
        return 1

    print(f"decks in {folder}")
    print(f"{'case':12s} {'element':10s} {'Magic':>10s} {'ours':>10s} {'ours/Magic - 1':>15s}")
    for name, text in cases.items():
        caps, _ = read_spice(folder / f"{name}.spice")
        ours = Extraction(gds, name).capacitance()
        for a, b, value in caps:
            pair = [node if node != "sub" else None for node in (a, b)]
            if None in pair:
                net = pair[0] or pair[1]
                mine = ours.ground.get(net, 0.0)
                element = f"{net}-gnd"
            else:
                mine = ours.between(*pair)
                element = f"{pair[0]}-{pair[1]}"
            print(f"{name:12s} {element:10s} {value:10.4f} {mine:10.4f} {100 * (mine / value - 1):14.2f}%")

    magic_r, our_r = {}, {}
    for length, (name, boxes) in lines.items():
        _, resistors = read_spice(folder / f"{name}.spice")
        magic_r[length] = effective(resistors, *device_ends(folder / f"{name}.spice"))
        our_r[length] = Extraction(gds, name).resistance(("metal1", boxes[0]), ("metal1", boxes[1]))
        print(f"{name:12s} {'R ends':10s} {magic_r[length]:10.4f} {our_r[length]:10.4f}   (Magic's includes two contacts)")
    metal = magic_r[40.0] - magic_r[20.0]
    mine = our_r[40.0] - our_r[20.0]
    print(f"{'20 um metal':12s} {'R':10s} {metal:10.4f} {mine:10.4f} {100 * (mine / metal - 1):14.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
