Row decoder
===========

``row_decoder`` turns the row address A[5:2] into the 16 word lines of the tile. Four flops take
A[5:2] on the rising edge of CK. Two 2-to-4 predecoders make the lines PA0 to PA3 from A[3:2] and
PB0 to PB3 from A[5:4], each line high for its own code. Every row has a NAND3 row gate on WLEN and
its two predecoded lines, which drives a ``word_driver``. The row gate's output is low only while
WLEN is high, so a word line cannot glitch while the address changes with WLEN low.

The cell is 25.825 um wide and 72.80 um high, drawn in ``buckle_rows/cells/row_decoder.py`` from
the logic cells, ``word_driver`` and ``flop``. Its origin is the bottom edge of row 0 at the left
edge, so row r of the array spans y = r Hb to (r + 1) Hb with Hb = 2.60 um, and the flops and
predecoders lie at negative y. The tile places the decoder with its right edge against the array
and its origin at the bottom of the array's first row.

Floorplan
---------

Every row is one cell row high, and the rows alternate in mirror image as the array's rows do.
Row 0 is upside down, so rows 0 and 1 meet at their word lines on a shared VSS rail, and rows 1
and 2 share VDD. The rows below the array continue the same pattern.

.. list-table:: Rows (y in um)
   :header-rows: 1

   * - rows
     - y
     - contents
   * - 0 to 15
     - 0 to 41.60
     - ``nand3`` at x = 13.875, ``word_driver`` at x = 17.155, word line at the right edge
   * - -1 to -4
     - -10.40 to 0
     - ``nor2`` of PA0 (row -1) to PA3 (row -4), at x = 8.44
   * - -5 to -8
     - -20.80 to -10.40
     - ``nor2`` of PB0 (row -5) to PB3 (row -8), at x = 8.44
   * - -9 to -12
     - -31.20 to -20.80
     - ``flop`` of A2 (row -9) to A5 (row -12) at x = 8.44, with an ``inv_1`` for the complement
       abutting it

The flop rows set the width (flop 14.58 um and inverter 2.26 um), and the word rows are placed
at the right edge. The space between the channel and the row gates is therefore 5.9 um wider than
the word rows need. The width follows the flop's drawn width, so a narrower flop narrows the decoder.

The lines run vertically on Metal2 (0.26 um wide, at a pitch of 0.47 um) in a channel at the left.
Each line runs only from its lowest to its highest connection, and the Q and QB lines of A4 and A5
end below the PA lines that reuse their places.

.. list-table:: Channel (x of the line centres, um)
   :header-rows: 1

   * - x
     - lines
   * - 0.40, 1.15
     - VDD and VSS straps on Metal4, 0.50 um wide
   * - 1.90 to 3.31
     - PB0 to PB3; in the flop rows the Metal4 port lines of A2 to A5 use the same places
   * - 3.78 to 5.19
     - Q2, QB2, Q3, QB3
   * - 5.66 to 7.07
     - Q4, QB4, Q5, QB5 in the flop and PB rows, PA0 to PA3 above them
   * - 7.54, 8.01
     - CK, WLEN

The gates reach the lines through stubs. The row gate's input A (WLEN) and the flop's CK are
reached on Metal1 along the gate row, since the gates' Metal2 output spines leave no room for a via
on those pads. The row gate's B and C and the predecoder's A take a via stack on the pad and a
Metal3 stub. The predecoder's B is taken out on Metal1 past its right edge and comes back on Metal3.
The predecoder output leaves from its spine on Metal3. The row gate's output runs along the top of
its spine on Metal2 and drops onto the word driver's input. The flop's D, Q and QB rise to Metal4
and run over the flop, D to its port line and Q and QB to their channel lines. The landings on D
are checked against the flop's own Metal2 and Metal3 when the decoder is drawn, because the flop
routes three of its Metal3 tracks within 0.3 um of them.

Every rail runs on across the channel to the left edge, where it is tapped to its strap.

Decoding
--------

The predecoders are NOR2 gates on the flop outputs and their complements, one gate for each line.
A NAND2 and an inverter would give a faster rising edge, but the predecoded lines only need to
settle before WLEN rises, so the slow pull-up of the NOR's series pMOS costs nothing in the cycle.
WLEN drives input A of the row gate, the transistor next to the output, because it arrives last.

.. list-table:: Decoding
   :header-rows: 1

   * - line
     - high for
     - NOR2 inputs (A, B)
     - rows
   * - PA0
     - A[3:2] = 00
     - Q2, Q3
     - 0, 4, 8, 12
   * - PA1
     - A[3:2] = 01
     - QB2, Q3
     - 1, 5, 9, 13
   * - PA2
     - A[3:2] = 10
     - Q2, QB3
     - 2, 6, 10, 14
   * - PA3
     - A[3:2] = 11
     - QB2, QB3
     - 3, 7, 11, 15
   * - PB0
     - A[5:4] = 00
     - Q4, Q5
     - 0 to 3
   * - PB1
     - A[5:4] = 01
     - QB4, Q5
     - 4 to 7
   * - PB2
     - A[5:4] = 10
     - Q4, QB5
     - 8 to 11
   * - PB3
     - A[5:4] = 11
     - QB4, QB5
     - 12 to 15

Row r's gate takes WLEN, PA(r mod 4) and PB(r div 4) on its inputs A, B and C.

Ports
-----

.. list-table:: Ports
   :header-rows: 1

   * - port
     - pin
   * - A2, A3, A4, A5
     - Metal4 port lines at x = 1.90, 2.37, 2.84 and 3.31, at the bottom edge
   * - CK, WLEN
     - Metal2 lines at x = 7.54 and 8.01, at the bottom edge
   * - WL0 to WL15
     - Metal1 at the right edge: y = r Hb + 0.10 to r Hb + 0.38 for odd r, and (r + 1) Hb - 0.38
       to (r + 1) Hb - 0.10 for even r
   * - VDD, VSS
     - Metal4 straps over the whole height

The LVS netlist is ``schematics/row_decoder.spice``, typed out by ``schematics/row_decoder.py``
with one line for each instance, behind the netlists of the leaf cells (``make``).

Testbench
---------

``benches/decoder.sp`` runs the extracted decoder (parasitics ``c``) with 25 fF on each word line.
That load is an estimate of a row of 16 bitcells, from the extracted bitcell's 0.9 fF of word-line
wiring and its two access gates. CK has a 5 ns period, and cycle n samples address n, so the 16
addresses are visited in turn. The address changes 0.5 ns after the edge before. WLEN rises 1.2 ns
after CK and falls with CK, 2.5 ns after it.

In each cycle the addressed word line must pass 50% of VDD while WLEN is high, and no other line may.
From 0.5 ns after WLEN falls until it rises again no line may pass 10% of VDD. Every miss counts
as one error in ``decoder_errors``, whose limit is 0. The bench also prints the highest line while
WLEN is low, the highest unaddressed line while WLEN is high, the lowest peak of the addressed line
and the delay from WLEN to the addressed line (50% to 50%, the slowest cycle).

The binding row and the three stretch rows run at tt_27 and ss_125. ss_125 is the slowest corner of
the flop and the gates, where the predecoded lines settle latest before WLEN rises.

The following ran on 2026-12-24 with ``signoff sim signoff/tile.toml decoder``, with the faster
flop of ``doc/flop.rst``, two runs side by side on one thread each, in 2 min 10 s.

.. list-table:: Decoder bench, extracted
   :header-rows: 1

   * - figure
     - tt_27
     - ss_125
   * - ``decoder_errors``
     - 0
     - 0
   * - highest line while WLEN is low (mV)
     - 0.016
     - 0.018
   * - highest unaddressed line while WLEN is high (mV)
     - 0.86
     - 0.87
   * - lowest peak of the addressed line (V)
     - 1.20
     - 1.20
   * - WLEN to word line (ns)
     - 0.203
     - 0.323

With the first, slower flop the same bench gave 0.213 and 0.468 ns from WLEN to the word line. At
ss_125 the predecoded lines then settled after WLEN rose, so the word line followed the address, not
WLEN. With the flop as drawn now the delay is the row gate's and the driver's alone, as the
``wordline`` bench's figures show (0.25 ns at ss_125 with its lighter WLEN edge), but how far the
lines settle ahead of WLEN is still not measured (see below).

To see that the count catches a wrong decoder, we ran a copy of the tt_27 deck by hand with A2 and
A3 swapped at the decoder's ports. It counted 16 errors, one missing and one wrong word line in each
of the eight cycles whose two low address bits differ.

Verification
------------

.. list-table:: Checks (2026-12-24)
   :header-rows: 1

   * - check
     - result
   * - DRC, ``signoff run ... --only drc,lvs,pex``
     - no error
   * - LVS
     - 592 devices and 24 ports match, in the configured port order
   * - PEX
     - 403.8 fF of wiring capacitance (with the faster flop)
   * - ``tests/test_row_decoder.py``
     - the drawing's extent, every word-line pin at its row's height at the right edge, every port;
       the committed netlist equals the generator's, holds 4 flops, 4 inverters, 8 NOR2, 16 NAND3
       and 16 word drivers, gives each row gate WLEN and its own pair of lines, and raises exactly
       the addressed word line for each of the 16 addresses when its logic is evaluated; a missing
       or garbled line fails

Trimmed decoder
---------------

The trimmed tile keeps only the near and the far row of the array (addresses 0 and 15, ``KEPT`` in
``buckle_rows/trim.py``), so its decoder draws word rows for those addresses alone.
``row_decoder.draw(..., kept=KEPT)`` keeps the flops of A[5:2] and both predecoders exactly as in
the whole decoder and places the kept rows at places 0, 1, ... from the origin. Place p spans
y = p Hb to (p + 1) Hb and is mirrored by the parity of p, as row p of the whole decoder is. Each
row gate decodes its own address, so the gate at place 1 takes PA3 and PB3, and the word-line pin
is named after its place (WL1 for address 15), as the trimmed slice names its rows. The tile's
netlist joins place 1 to its net WL15. The kept list must hold an even number of distinct
addresses from 0 to 15, because rows are mirrored in pairs, and the drawing and the generator refuse any other.

.. list-table:: ``row_decoder_trim`` (y in um)
   :header-rows: 1

   * - place
     - address
     - row gate inputs
     - word-line pin
   * - 0
     - 0
     - WLEN, PA0, PB0
     - WL0 at y = 2.22 to 2.50
   * - 1
     - 15
     - WLEN, PA3, PB3
     - WL1 at y = 2.70 to 2.98

The cell is 25.825 um wide, as the whole decoder is, and 36.40 um high (y = -31.20 to 5.20). The
channel lines run only as far as a kept row takes them: PA0 and PB0 end at place 0, and PA3, PB3
and WLEN at place 1. PA1, PA2, PB1 and PB2 feed no kept row, so each is only the stub of its
predecoder's output, lengthened upwards to 0.555 um for the Metal2 area (M2.d). The ports are those
of the whole decoder with WL0 and WL1 as the only word lines.

The netlist ``schematics/row_decoder_trim.spice`` is typed by ``schematics/row_decoder.py --kept
0,15 --name row_decoder_trim``, with the instance names of the whole decoder (XG15 and XD15 for
address 15) and the word lines named by place, and ``make`` builds ``build/gds/row_decoder_trim.gds`` and the LVS netlist beside the
whole decoder's.

.. list-table:: ``row_decoder_trim``, ``signoff run signoff/tile.toml --only drc,lvs,pex -j 2`` (2026-12-25)
   :header-rows: 1

   * - check
     - result
   * - DRC
     - no violation
   * - LVS
     - 200 devices and 10 ports match, in the configured port order
   * - PEX
     - 198.9 fF of wiring capacitance

``tests/test_row_decoder.py`` checks that the trimmed drawing equals the whole one below row 0
(Metal2 aside, where it only loses line length), that WL0 and WL1 sit at the word-line heights of
places 0 and 1, that no channel line runs past its last kept row, and that odd, repeated and
out-of-range lists fail. With its logic evaluated, the typed netlist raises WL0 for address 0 and
WL1 for address 15, and neither for the other 14 addresses or with WLEN low. The whole decoder's
GDS is unchanged by the option (XOR against the build before it).

``make check-geometry`` holds the trimmed decoder as a block of two rows, which its names by place
allow.

Open points
-----------

- The decoder is 5.9 um wider than its word rows need, because the flop rows are the widest. A
  narrower flop, or flops in two columns, would recover most of it.
- The word-line load of the bench is a lumped estimate, not the array's rows.
- The bench does not measure how early the predecoded lines settle before WLEN rises, so the margin
  of the 1.2 ns delay is not known. The timing chain of the control block must supply that delay.
- The geometry check holds the decoder as a block of rows (``pitch rows``): WLr on Metal1 at row
  r's word-line height from the origin, with row 0 upside down (``doc/word_driver.rst``).
- The supply reaches each row through its rails from the straps at the left edge only. The drop
  along the 26 um rails has not been estimated.
