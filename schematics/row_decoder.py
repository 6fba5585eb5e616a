"""Types out row_decoder.spice, the instances of the row decoder, from the flops up to the word drivers.

The LVS netlist build/netlist/row_decoder.spice is this file behind the leaf cells' netlists.
Writes beside itself, or into the folder given as its one argument. With --kept and --name it types
a decoder that draws the word rows of those addresses only, as NAME.spice.
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows.cells import row_decoder  # noqa: E402

LINES = [f"PA{code}" for code in range(4)] + [f"PB{code}" for code in range(4)]

parser = argparse.ArgumentParser(prog="schematics/row_decoder.py")
parser.add_argument("out", nargs="?", default=str(pathlib.Path(__file__).parent), help="folder for NAME.spice")
parser.add_argument("--kept", help="row addresses whose word rows are drawn, comma-separated (default: all)")
parser.add_argument("--name", default="row_decoder", help="subcircuit and file name (default: %(default)s)")
args = parser.parse_args()
kept = None
if args.kept is not None:
    try:
        kept = tuple(int(address) for address in args.kept.split(","))
    except ValueError:
        parser.error(f"--kept {args.kept}: not a list of row addresses")
    if args.name == "row_decoder":
        parser.error("a decoder with rows left out needs a --name of its own")
try:
    addresses = row_decoder.kept_rows(row_decoder.ROWS, kept)
except ValueError as error:
    parser.error(f"--kept {args.kept}: {error}")

# HEADER
if kept is None:
    rows, command = "the 16 rows", "schematics/row_decoder.py"
else:
    rows = "the rows " + ", ".join(str(address) for address in addresses[:-1]) + f" and {addresses[-1]}"
    command = f"schematics/row_decoder.py --kept {','.join(str(address) for address in addresses)} --name {args.name}"
lines = [f"* {args.name}: flops of A[5:2], two 2-to-4 predecoders (NOR2) and a NAND3 row gate with a word",
         f"* driver for each of {rows}, typed out by {command}",
         f".subckt {args.name} {row_decoder.ports(kept=kept)}"]

# INSTANCES
lines += [f"XF{bit} A{bit} CK Q{bit} VDD VSS flop" for bit in row_decoder.BITS]
lines += [f"XI{bit} Q{bit} QB{bit} VDD VSS inv_1" for bit in row_decoder.BITS]
lines += [f"X{line} {' '.join(row_decoder.nor_inputs(line))} {line} VDD VSS nor2" for line in LINES]
for place, row in enumerate(addresses):
    plain, high = row_decoder.predecoded(row)
    lines.append(f"XG{row} WLEN {plain} {high} WLB{row} VDD VSS nand3")
    lines.append(f"XD{row} WLB{row} WL{place} VDD VSS word_driver")
lines.append(".ends")
(pathlib.Path(args.out) / f"{args.name}.spice").write_text("\n".join(lines) + "\n")
