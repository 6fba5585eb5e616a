Logic cells
===========

The row decoder, the word driver and the control block are built from our own static CMOS cells:
inverters of one, two and four fingers, NAND2, NOR2, NAND3 and a delay stage. The column slice takes
the flop and the output driver of its Q from the same set. They are drawn in
``buckle_rows/cells/logic.py`` from the same MOS strips as the read path, with sg13_lv_nmos and
sg13_lv_pmos. The kit's standard cells are neither used nor copied.

Every logic cell is exactly one row of the array high, 2.60 um (the bitcell's height at the tile's
sizes), so a column of logic cells sits at the row pitch. Rows of logic cells are mirrored in pairs
as the array's rows are, so that neighbouring rows share a rail.

Frame
-----

``buckle_rows/cells/row_frame.py`` draws everything that the cells share. The nMOS strips stand on
the VSS rail and the pMOS strips hang from the VDD rail, and the gates run on shared poly columns from
one strip to the other. Between the strips there is room for exactly one row of gate contacts, the
gate row. The frame takes the nMOS and pMOS finger widths and places the gate row halfway between the
strips, so it lies at a different height in different cells.

.. list-table:: Vertical frame (y up from the bottom edge, um)
   :header-rows: 1

   * - item
     - place
   * - VSS rail, Metal1
     - 0 to 0.26
   * - nMOS strips
     - from 0.42 up, as wide as the fingers
   * - gap between the strips
     - at least 0.62, with the gate row at its middle
   * - pMOS strips
     - down from 2.18
   * - VDD rail, Metal1
     - 2.34 to 2.60
   * - n-well
     - from the gate row to the top edge, over the whole width

The nMOS and pMOS fingers of one cell may not be wider than 1.14 um together. That room follows the
bitcell's height: the planted fault with a 0.30 um pull-down gives a 2.36 um row with 0.90 um of room,
which the default sizes exceed, so that fault rebuilds only the bitcell it changes. Every finger must be
at least 0.30 um wide, since the strips draw no dog-bone contacts.

Each cell carries its own substrate tie (Activ from x = 0.30 to 0.78 and y = 0.185 to 0.595) and
n-well tie (the same x, y = 1.81 to 2.11) at its left end, each strapped to its rail. The devices
start at x = 1.14 um, and the last diffusion ends 0.31 um from the right edge (NW.c), so the width
is set by the devices alone.

The pMOS implant runs from x = 0.96 to the right edge and from 0.30 um under the pMOS strips up to
the top edge. In the top 0.31 um it spans the whole width, and the n-well tie sits 0.18 um under
that band. A mirrored row above therefore meets this implant on one straight edge whatever its x
offset. In the first version of the frame the implant left the n-well tie out all the way up to the
top edge, and we found pSD.a and pSD.b errors in mirrored rows where the two cut-outs lay less than
0.31 um apart. The substrate tie's implant keeps 0.155 um inside the bottom edge, so mirrored ties
stay 0.31 um apart (pSD.b).

All Metal1 other than the rails keeps 0.18 um from them and from the gate pads, and Metal2 keeps at
least 0.105 um inside the cell, so any two cells abut on any side.

Cells
-----

.. list-table:: Cells at the sizes of ``tiles/tile_16x16_m4.py`` (W / L in um, every finger its own device)
   :header-rows: 1

   * - cell
     - function
     - nMOS
     - pMOS
     - width (um)
   * - inv_1
     - Y = not A
     - 1 x 0.40 / 0.13
     - 1 x 0.60 / 0.13
     - 2.26
   * - inv_2
     - Y = not A
     - 2 x 0.40 / 0.13
     - 2 x 0.60 / 0.13
     - 2.77
   * - inv_4
     - Y = not A
     - 4 x 0.40 / 0.13
     - 4 x 0.60 / 0.13
     - 3.79
   * - nand2
     - Y = NAND(A, B)
     - 2 x 0.50 / 0.13 in series
     - 2 x 0.50 / 0.13 in parallel
     - 2.77
   * - nor2
     - Y = NOR(A, B)
     - 2 x 0.30 / 0.13 in parallel
     - 2 x 0.80 / 0.13 in series
     - 2.77
   * - nand3
     - Y = NAND(A, B, C)
     - 3 x 0.50 / 0.13 in series
     - 3 x 0.45 / 0.13 in parallel
     - 3.28
   * - delay
     - Y = A, delayed
     - 0.30 / 1.0, then 0.30 / 0.13
     - 0.40 / 1.0, then 0.40 / 0.13
     - 4.15
   * - output_driver
     - Y = A, buffered
     - 1 x 0.40 / 0.13, then 4 x 0.40 / 0.13
     - 1 x 0.60 / 0.13, then 4 x 0.60 / 0.13
     - 4.81

Every cell is 2.60 um high. The sizes are ``GateSizes`` (finger widths, length and fingers) in the
tile description, one entry per cell, and ``BufferSizes`` for the output driver, whose two stages
each have their own finger count. The description check holds the widths to Act.a, the length to
Gat.a and the fingers to at least one. The drawing raises an error where the frame cannot take the
sizes: fingers wider than the row holds, a NAND or NOR of more than one finger, or Metal1 islands of
neighbouring columns that would crowd each other.

The inverter joins its gates with a poly bar in the gap, contacted over the first source column,
and joins its drains with a Metal1 bar at the gate row. The NAND and NOR gates contact every gate on
its own Metal1 pad in the gap, so no output crosses the gap on Metal1. Their output columns land a
via1 each, and a Metal2 bar over each strip with a spine between them joins the output. Columns that
meet no rail are Metal1 islands inside their strip, grown to the Metal1 area rule.

Delay stage
-----------

The delay stage is an inverter at L = 1.0 um driving an inverter at L = 0.13 um, both with the same
finger widths. The SE chain needs about 0.6 ns or more at ss_m40 in little area and with clean edges
at its end, since SE strobes the sense latch. The long gate sets the delay. The short inverter drives
only the next stage's long gate, and it squares up the slow edge of the long inverter, so a chain of
stages keeps sharp edges and little crowbar current. The stage does not invert, so the chain can be
lengthened or shortened by one stage without changing the polarity of SE. A chain of long-channel
inverters alone would give more delay per stage, because each stage would also load the one before
with a large gate, but its edges would be slow at every node. The fingers of the stage's sizes set
the drive of the short inverter only.

We ran four delay stages between two ``inv_1`` cells on the extracted netlists of the sign-off run
below, with the kit's models, 20 ps input edges and one thread, outside signoff (a hand deck that is
not in the repository). The time is from the first stage's input to the fourth stage's output, both
at 0.6 V.

.. list-table:: Four delay stages, extracted (ns)
   :header-rows: 1

   * - corner
     - input rising
     - input falling
     - output 10 to 90% rise
   * - tt_27
     - 0.872
     - 1.446
     - 0.075
   * - ss_m40
     - 0.892
     - 1.443
     - 0.078
   * - ss_125
     - 1.245
     - 1.933
     - 0.104
   * - ff_m40
     - 0.639
     - 1.120
     - 0.056

A falling input takes about 1.6 times as long as a rising one, because the 0.40 / 1.0 um pMOS pulls
the middle node up more weakly than the 0.30 / 1.0 um nMOS pulls it down. The chain's length and the
edge it delays must be chosen together when the control block is drawn.

Output driver
-------------

``output_driver`` drives the slice's Q pin from the sense latch, into 10 fF in the slice's
``current`` bench. It is drawn like the delay stage, one inverter of one finger driving an inverter
of four fingers at the minimum length, so the latch sees one finger's gate and the output has four
fingers of drive. The cell is 4.81 by 2.60 um (12.5 um2). It passes drc, lvs (10 devices) and pex in
``signoff run signoff/tile.toml --only drc,lvs,pex``. It has no bench of its own, and it switches
only inside the slice's ``current`` bench (``doc/column_slice.rst``).

Ports
-----

Every port is labelled on its pin shape. A and the other inputs are square Metal1 pads of 0.30 um
centred on the gate row. VDD and VSS are the rails across the whole width.

.. list-table:: Pins of the signals (x from the left edge, y up from the bottom edge, um)
   :header-rows: 1

   * - cell
     - inputs, pad centres
     - Y
   * - inv_1, inv_2
     - A at (1.29, 1.20)
     - Metal1 bar x = 1.72 to 1.88, y = 1.12 to 1.28, on the drain line
   * - inv_4
     - A at (1.29, 1.20)
     - Metal1 bar x = 1.72 to 2.90, y = 1.12 to 1.28, across the drain lines
   * - nand2
     - A at (1.545, 1.30), B at (2.055, 1.30)
     - Metal2 spine x = 1.185 to 1.395, y = 0.565 to 2.035
   * - nor2
     - A at (1.545, 1.05), B at (2.055, 1.05)
     - Metal2 spine x = 2.205 to 2.415, y = 0.465 to 1.885
   * - nand3
     - A at (1.545, 1.325), B at (2.055, 1.325), C at (2.565, 1.325)
     - Metal2 spine x = 1.185 to 1.395, y = 0.565 to 2.06
   * - delay
     - A at (1.29, 1.25)
     - Metal1 bar x = 3.61 to 3.77, y = 1.17 to 1.33, on the drain line
   * - output_driver
     - A at (1.29, 1.20)
     - Metal1 bar x = 2.74 to 3.92, y = 1.12 to 1.28, across the drain lines

The netlists for LVS come from ``schematics/<cell>.sch``, which ``schematics/logic.py`` types out
from the same sizes and the same column nets (``NETWORKS`` in ``logic.py``). The internal nodes are
N1 and N2 in the nMOS stacks, P1 in the NOR's pMOS stack and X in the delay stage and the output
driver.

Verification
------------

The following ran on 2026-12-24.

.. list-table:: Checks
   :header-rows: 1

   * - check
     - result
   * - ``signoff run signoff/tile.toml --only drc,lvs,pex``
     - pass on every cell, with no DRC error in the logic cells and LVS matching 2, 4, 8, 4, 4, 6 and
       4 devices (inv_1, inv_2, inv_4, nand2, nor2, nand3, delay) with their sizes
   * - wiring capacitance of PEX (fF)
     - 0.69 (inv_1), 0.91 (inv_2), 1.52 (inv_4), 1.37 (nand2), 1.48 (nor2), 1.79 (nand3), 1.64 (delay)
   * - the kit's three KLayout DRC decks by hand on scratch layouts
     - 0 errors, see below
   * - ``make``, ``make check-geometry``, ``python3 -m pytest -q tests``
     - pass

The scratch layouts held every ordered pair of the seven cells abutted left to right, rows of
randomly chosen cells, and rows mirrored in pairs (VSS to VSS and VDD to VDD) with random x offsets
on the 5 nm grid, in five draws. Two more draws also flipped random cells left to right. They were
checked with the same three decks and options as the sign-off's DRC.

``tests/test_logic.py`` checks the height, the boundary, the rails and the pins of each cell, that
Metal2 appears only in the NAND and NOR gates and stays inside the cell, and that the drawn gates
have the widths and lengths of the committed schematics.

Open points
-----------

- The gate row lies between 1.05 um (nor2) and 1.325 um (nand3), so inputs and outputs of
  neighbouring cells do not line up. A common gate row in the middle of the row would limit the
  nMOS and the pMOS fingers to 0.57 um each, which NOR2's pMOS exceeds.
- NAND and NOR gates are drawn with one finger a device. A stronger gate is wider fingers, up to the
  1.14 um that the row holds.
- The geometry check does not yet compare the logic cells' height with the bitcell's.
