"""Types out column_slice.spice, the instances of the column slice, in the order the layout stacks them
and its periphery last.

The LVS netlist build/netlist/column_slice.spice is this file behind the leaf cells' netlists.
Writes beside itself, or into the folder given as its one argument.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows.cells import column_slice  # noqa: E402
from buckle_rows.description import DEFAULT, load  # noqa: E402

OUT = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent
COLUMNS = range(column_slice.COLUMNS)
ROWS = range(load(DEFAULT).rows)

lines = ["* column_slice: four columns of bitcells over their read and write path,",
         "* typed out by schematics/column_slice.py",
         f".subckt column_slice {column_slice.ports(len(ROWS))}",
         "XSENSE CD CDB SO SOB RE NBIAS VSSA VDD VSS hbt_sense",
         "XCDLOAD CD CDB VDD VSS cd_load"]
lines += [f"XY{column} DL{column} DLB{column} CD CDB Y_B{column} VDD y_switch" for column in COLUMNS]
lines += [f"XDL{column} DL{column} DLB{column} LOAD_B VDD dl_load" for column in COLUMNS]
lines += [f"XB{row}_{column} DL{column} DLB{column} WL{row} VDD VSS bitcell" for row in ROWS for column in COLUMNS]
lines += [f"XW{column} DL{column} DLB{column} WD WDB WS{column} VSS write_switch" for column in COLUMNS]
lines += ["XDRIVER DQ WE WD WDB VDD VSS write_driver", "XLATCH SO SOB SE QL QB VDD VSS sense_latch",
          "XFLOP D CK DQ VDD VSS flop", "XOUT QL Q VDD VSS output_driver", ".ends"]
(OUT / "column_slice.spice").write_text("\n".join(lines) + "\n")
