"""Types out row_decoder.spice, the instances of the row decoder, from the flops up to the word drivers.

The LVS netlist build/netlist/row_decoder.spice is this file behind the leaf cells' netlists.
Writes beside itself, or into the folder given as its one argument.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows.cells import row_decoder  # noqa: E402

OUT = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent
LINES = [f"PA{code}" for code in range(4)] + [f"PB{code}" for code in range(4)]

lines = ["* row_decoder: flops of A[5:2], two 2-to-4 predecoders (NOR2) and a NAND3 row gate with a word",
         "* driver for each of the 16 rows, typed out by schematics/row_decoder.py",
         f".subckt row_decoder {row_decoder.ports()}"]
lines += [f"XF{bit} A{bit} CK Q{bit} VDD VSS flop" for bit in row_decoder.BITS]
lines += [f"XI{bit} Q{bit} QB{bit} VDD VSS inv_1" for bit in row_decoder.BITS]
lines += [f"X{line} {' '.join(row_decoder.nor_inputs(line))} {line} VDD VSS nor2" for line in LINES]
for row in range(row_decoder.ROWS):
    plain, high = row_decoder.predecoded(row)
    lines.append(f"XG{row} WLEN {plain} {high} WLB{row} VDD VSS nand3")
    lines.append(f"XD{row} WLB{row} WL{row} VDD VSS word_driver")
lines.append(".ends")
(OUT / "row_decoder.spice").write_text("\n".join(lines) + "\n")
