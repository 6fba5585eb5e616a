Word driver and word line
=========================

Each row of the array is driven by its own row gate and ``word_driver`` at the left edge of the tile.
The row gate is a ``nand3`` of the row's two predecoded lines and WLEN (``doc/logic.rst``), so its
output A is low while the row is selected and WLEN is high. ``word_driver`` inverts it three times
and drives WL across the 16 bitcells of the row.

.. list-table:: Devices of word_driver (sizes from the tile description)
   :header-rows: 1

   * - stage
     - nMOS
     - pMOS
     - in, out
   * - 1
     - 1 x 0.45/0.13
     - 1 x 0.69/0.13
     - A, N1
   * - 2
     - 3 x 0.45/0.13
     - 3 x 0.69/0.13
     - N1, N2
   * - 3
     - 7 x 0.45/0.13
     - 7 x 0.69/0.13
     - N2, WL

The fanout per stage is about three, from the row gate's load to the 26 fF of the word line. The
last stage has an odd finger count, so that its last contact column is an output.

Layout
------

The cell is 8.67 x 2.60 um, one row of the array, in the frame of the logic cells. WL leaves on
Metal1 at the right edge at the bitcell's own word-line height (0.10 to 0.38 um from the bottom),
under the last output column. The VSS rail stops 0.22 um short of that column (M1.e), so the word
line can pass under it. The cell is placed upside down in the even rows, as the bitcells are, so
rows 0 and 1 meet at their word lines and share VSS, and rows 1 and 2 share VDD. A 0.60 um margin
keeps the driver's implant and diffusion clear of the first bitcell's bit-line contact. A scratch
layout (not kept) of four rows, alternately mirrored, each a ``nand3`` row gate, the driver and four
bitcells abutted, was DRC-clean with the kit's decks.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - place
   * - A
     - Metal1
     - pad of the first stage's gate, at the gate row
   * - WL
     - Metal1
     - right edge, y 0.10 to 0.38 um
   * - VDD, VSS
     - Metal1
     - rails at the top and the bottom

``word_driver`` passes the kit's DRC deck, LVS with device sizes and PEX in ``signoff run
signoff/tile.toml``.

Row pitch
---------

The geometry check (``make check-geometry``) holds every cell marked ``pitch row`` to the bitcell. Its
height must be one or two bitcell rows, and each word-line pin (WL, WL0, ...) must lie on Metal1
exactly at the bitcell's word-line height, in a two-row cell as a mirrored pair whose word lines
meet in the middle. A cell 5 nm off fails, as does a pair that is missing one of its word lines. The
A block of many rows (``pitch rows``, the row decoder) is held from its origin instead: each
numbered word line WLr must lie at row r's word-line height, row 0 upside down as in the array, and
no number may be missing. The Makefile names ``word_driver`` and ``row_decoder`` with ``--rows``, so
a run without either fails too.
``tests/test_geometry.py`` holds the cases, and draws the real driver against the real bitcell.

Word-line bench
---------------

The ``wordline`` bench (``benches/wordline.sp``, typed out by ``benches/row_benches.py``) drives WLEN
from a 50 ps ramp through an extracted ``inv_2`` into an extracted ``nand3`` whose other inputs are
high, and on through the extracted ``word_driver``. The word line runs over 16 extracted bitcells,
holding alternate data, on a ladder of 1.473 ohm a cell from our extractor, tapped in each cell's
middle. The bit lines sit at VDD. The bench prints the delay from WLEN at 50% to the far cell at
50%, the far cell's 10 to 90% rise, the lag of the far cell after the driver's output, both at 50%,
and the same delay for the falling edge. Own binding rows hold the rise to 100 ps and the lag to
30 ps, because the read times of the slice were taken with a 10 ps word-line edge and the read
delay runs from the driver's output.

.. list-table:: ``signoff sim signoff/tile.toml wordline``, 2026-12-24
   :header-rows: 1

   * - corner
     - WLEN to far end (ps)
     - far-end rise (ps)
     - lag (ps)
     - WLEN falling to far end (ps)
     - load (fF)
   * - tt_27
     - 197
     - 53.6
     - 0.31
     - 176
     - 25.8
   * - tt_m40
     - 195
     - 50.5
     - 0.31
     - 173
     - 26.0
   * - tt_125
     - 204
     - 57.5
     - 0.31
     - 182
     - 25.7
   * - ss_m40
     - 237
     - 59.6
     - 0.31
     - 213
     - 25.4
   * - ss_125
     - 250
     - 68.0
     - 0.30
     - 225
     - 25.3
   * - ff_m40
     - 158
     - 41.5
     - 0.31
     - 138
     - 26.4
   * - ff_125
     - 167
     - 47.2
     - 0.31
     - 146
     - 26.1

The rise is at most 68 ps (ss_125) against 100 ps, and the lag 0.31 ps against 30 ps. The word
line's resistance is 24 ohm over the row, so the row is one node for the driver. The plan's lumped
estimate was 42 to 69 ps of rise and under 1 ps of lag.

Hand check
----------

``tests/test_wordline_hand.py`` compares both rows with arithmetic at every corner, with the figures
in ``tests/cases/wordline_figures.csv``:

- The rise against 2.2 R C, where R is 0.75 VDD over the saturation current of the last stage's
  seven pull-up fingers (a lone copy of them in the deck, 0.80 to 1.38 mA) and C is the load that an
  AC run of the 16 cells and their ladder shows at 1 GHz. The bench lies 1.04 to 1.18 times the hand
  value, the excess being the driver's own drain capacitance, which the load leaves out.
- The lag against the Elmore delay of the ladder, each tap carrying a sixteenth of the load. The
  bench lies 1.00 to 1.02 times the hand value.

Both are held to a band of 0.7 to 1.4, which a factor of 2 leaves.

Not covered
-----------

- The row's word line is taken from the bitcells alone. The Metal5 supply straps over the slices
  and the wires of the tile add capacitance that only the extracted tile will show.
- The row gate's other inputs are held high. Their own edges are the decoder bench's.
