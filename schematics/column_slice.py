"""Types out column_slice.spice, the instances of the column slice, in the order the layout stacks them
and its periphery last.

The LVS netlist build/netlist/column_slice.spice is this file behind the leaf cells' netlists.
Writes beside itself, or into the folder given as its one argument. With --rows and --name it types
a slice of that many bitcell rows as NAME.spice.
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows.cells import column_slice  # noqa: E402
from buckle_rows.description import DEFAULT, load  # noqa: E402

COLUMNS = range(column_slice.COLUMNS)

parser = argparse.ArgumentParser(prog="schematics/column_slice.py")
parser.add_argument("out", nargs="?", default=str(pathlib.Path(__file__).parent), help="folder for NAME.spice")
parser.add_argument("--rows", type=int, help="bitcell rows (default: the rows of the tile description)")
parser.add_argument("--name", default="column_slice", help="subcircuit and file name (default: %(default)s)")
args = parser.parse_args()
if args.rows is None:
    rows, command = load(DEFAULT).rows, "schematics/column_slice.py"
else:
    if args.rows < 2 or args.rows % 2:
        parser.error(f"--rows {args.rows}: rows are mirrored in pairs")
    if args.name == "column_slice":
        parser.error("a slice with its own row count needs a --name of its own")
    rows, command = args.rows, f"schematics/column_slice.py --rows {args.rows} --name {args.name}"
ROWS = range(rows)

lines = [f"* {args.name}: four columns of bitcells over their read and write path,",
         f"* typed out by {command}",
         f".subckt {args.name} {column_slice.ports(len(ROWS))}",
         "XSENSE CD CDB SO SOB RE NBIAS VSSA VDD VSS hbt_sense",
         "XCDLOAD CD CDB VDD VSS cd_load"]
lines += [f"XY{column} DL{column} DLB{column} CD CDB Y_B{column} VDD y_switch" for column in COLUMNS]
lines += [f"XDL{column} DL{column} DLB{column} LOAD_B VDD dl_load" for column in COLUMNS]
lines += [f"XB{row}_{column} DL{column} DLB{column} WL{row} VDD VSS bitcell" for row in ROWS for column in COLUMNS]
lines += [f"XW{column} DL{column} DLB{column} WD WDB WS{column} VSS write_switch" for column in COLUMNS]
lines += ["XDRIVER DQ WE WD WDB VDD VSS write_driver", "XLATCH SO SOB SE QL QB VDD VSS sense_latch",
          "XFLOP D CK DQ VDD VSS flop", "XOUT QL Q VDD VSS output_driver", ".ends"]
(pathlib.Path(args.out) / f"{args.name}.spice").write_text("\n".join(lines) + "\n")
