Control block
=============

``control`` turns CLK, CE, WE, A[1:0] and PD into the clock of the row decoder and the select and
timing lines of the four column slices. It holds the CLK buffer, the flops of CE, WE and A[1:0],
the column decoder with a flop for each column select, the write pulses, the SE timing chain and
latch, the PD filter and ``sense_bias``. Its cells are one list in ``buckle_rows/cells/control.py``,
from which both the LVS netlist ``schematics/control.spice`` (typed out by
``schematics/control.py``) and the layout are made.

Ports
-----

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - layer and edge
     - function
   * - CLK
     - in
     - Metal2, bottom
     - the tile's clock; every flop samples on its rising edge
   * - CE, WE, A0, A1
     - in
     - Metal2, bottom
     - cycle enable, write enable and column address, sampled by the block's flops
   * - PD
     - in
     - Metal2, bottom
     - power-down of the sense bias, asynchronous, through the PD filter
   * - CK
     - out
     - Metal2, top
     - buffered CLK for the row decoder's flops and the slices' D flops
   * - WLEN
     - out
     - Metal2, top
     - word-line enable of the row gates
   * - Y_B0 to Y_B3
     - out
     - Metal3, row ends
     - Y switch of each column, low for the column read
   * - WS0 to WS3
     - out
     - Metal3, row ends
     - write switch of each column, high while the column is written
   * - LOAD_B
     - out
     - Metal3, row end
     - DL loads, high (off) during a write
   * - WEN
     - out
     - Metal3, row end
     - WE of the slices' write drivers
   * - RE
     - out
     - Metal3, row end
     - tail switch of every ``hbt_sense``, high in a read
   * - SE
     - out
     - Metal3, row end
     - strobe of every ``sense_latch``
   * - NBIAS, VSSA
     - out
     - on ``sense_bias``
     - tail mirror gate line and its quiet return, from ``sense_bias``
   * - VDD, VSS
     - supply
     - Metal4 straps
     -

Circuit
-------

.. list-table:: How each line is made (stage counts at the sizes of ``tiles/tile_16x16_m4.py``)
   :header-rows: 1

   * - line
     - logic
     - path after its source
   * - CK
     - CLK
     - ``inv_4``, ``inv_16``
   * - CEQ, WEQ, A0Q, A1Q
     - CE, WE, A0, A1 at the rising CK
     - ``flop``, and ``inv_1`` for the complements of A0Q and A1Q
   * - CKD
     - CK delayed
     - 2 delay stages, then 2 pairs of ``inv_1`` and ``inv_2``
   * - WLEN
     - CK and CKD and CEQ
     - ``nand3``, ``inv_4``
   * - RD
     - CE and not WE, before the flops
     - ``inv_1`` (WE), ``nand2``, ``inv_1``
   * - READ, RE
     - RD at the rising CK
     - ``flop``, then ``inv_1`` and ``inv_4`` (RE)
   * - Y_B[k]
     - not (RD and A = k), before the flops
     - ``nand3`` on A0, A1 and their complements (``inv_1``), ``flop``, ``inv_1``, ``inv_4``
   * - WRITE
     - CEQ and WEQ
     - ``nand2``, ``inv_1``
   * - WP
     - CK and CKD and WRITE
     - ``nand3`` beside WLEN's, ``inv_4``
   * - LOAD_B, WEN
     - WP
     - ``inv_4``, then ``inv_16`` (LOAD_B) and ``inv_4`` (WEN)
   * - WS[k]
     - WP and A = k
     - ``nand3`` on A0Q, A1Q and their complements, ``inv_2``
   * - WLD
     - WLEN delayed
     - 2 delay stages, then a pair of ``inv_1`` and ``inv_2``
   * - SE
     - set by WLEN and WLD and READ, reset by CK and not CKD
     - ``nand3`` (set) and ``nand2`` (reset) into a NAND2 set-reset latch, ``inv_8``
   * - PDF
     - PD and PD delayed
     - 2 delay stages, ``nand2``, ``inv_2``, into ``sense_bias``

The stage counts of the CKD, WLD and PD chains are the ``control`` entry of the tile description
(``wlen_stages``, ``wlen_pairs``, ``sense_stages``, ``sense_pairs`` and ``filter_stages``).

WLEN rises a fixed delay after CLK and falls with it. The write pulses come from their own NAND3
on the same clock inputs as WLEN's, so they start with WLEN and end ahead of the word line, which
is three stages further on.

The column selects and the read are decoded from the block's inputs ahead of their flops, so each
Y_B and RE changes once a cycle, at the flop's clock to Q. In the first version, decoded after the
flops, Y_B2 dipped to 0.53 to 0.81 V early in a write that followed a read, because the address
flops switched before the read term fell (design review finding K1 below).

SE is set when WLD rises while WLEN is high in a read, and held by a NAND latch until a reset
pulse at the next rising CK, which lasts until CKD rises. SE therefore stays high into the next
cycle, past WLEN's fall, which is the plan's fallback where SE falling with WLEN would leave the
latch too little time. The reset comes before the next SE by the whole WLEN delay, so the latch
always starts a read reset.

PD reaches ``sense_bias`` without passing a flop. PDF is PD and PD delayed, so a pulse shorter than
the filter's two delay stages does not reach the bias, and the bias turns on again as soon as PD
falls, without the filter's delay.

Signal table as built
---------------------

.. list-table:: Signal table as built
   :header-rows: 1

   * - line
     - read
     - write
     - idle (CE low)
   * - WL[r]
     - WLEN and row r
     - WLEN and row r
     - low
   * - Y_B[k]
     - low for the selected column from CLK + flop delay to the next CLK + flop delay
     - all high
     - all high
   * - WS[k]
     - low
     - WLEN and the selected column, delayed
     - low
   * - LOAD_B
     - low
     - WLEN, delayed
     - low
   * - RE
     - high from CLK + flop delay to the next CLK + flop delay
     - low
     - low
   * - SE
     - high from WLEN + chain until shortly after the next rising CLK
     - low
     - low
   * - WE of the write drivers
     - low
     - WLEN, delayed
     - low

Only the SE row differs from the plan's table, which has SE fall with WLEN.

Layout
------

The block is 28.21 um wide and 85.80 um high, 33 rows of the 2.60 um logic row from y = -15.60 to
70.20 um. The rows are mirrored in pairs as in the row decoder, so each pair shares a rail. From the
bottom, rows -6 to -1 hold the Y_B drivers, RE, the PD filter and its chain and the first column
decoder gate, beside ``sense_bias``, which fills the lower right corner. Above them come the
column decoder and the column flops (rows 0 to 6), the input inverters, the RD gate, the read flop
and the flops of CE, WE, A0 and A1 (rows 7 to 13), the write pulses (rows 14 to 20) and at the top
WLEN, the CLK buffer, the CKD chain, the reset gate, the SE chain and the SE latch (rows 21 to 26).

A channel of vertical Metal2 lines runs at the left edge, right of the VDD and VSS straps on Metal4
(x = 0.40 and 1.15 um, 0.50 um wide, as in the row decoder). Every net that joins more than one
row, and every input, has a line in it, and places in the channel are shared by lines whose spans
do not overlap. CK and WLEN take places 12 and 13, which lie under the row decoder's own CK and
WLEN lines when the two blocks are stacked. Within a row a net runs on one of five Metal3 tracks,
and the pins reach their track through a via stack on the pad, a Metal1 jog or the output spine.
The flops take D and send their outputs back over themselves on Metal4, with the same code as the
row decoder's and the column slice's flop rows (``buckle_rows/cells/flop_row.py``). The rails run
across the channel and are tapped to the straps at the left edge. The VSS rail of ``sense_bias``
is joined to the rails of the rows above it by Metal1 strips.

The inputs leave at the bottom edge as 1 um Metal2 pins on their channel lines, CK and WLEN at the
top, and every other output as a 1 um Metal3 pin at the right end of its driver's row.

In the tile the row decoder reaches 31.20 um below the array and the column slice 95.6 um
(144.925 um less the array and the write path above it). Under the decoder there are therefore
about 64.4 um down to the foot of the slices, against the block's 85.80 um, and the block is
28.21 um wide against the decoder's 25.825 um. The tile must either let the block reach 21.4 um
below the slices or place it differently. This is left to the tile's floorplan.

Testbench
---------

``benches/control.sp`` is typed out by ``benches/control_bench.py``. It runs the block over a read
of column 1, a write of column 2, an idle cycle and a read of column 3 at 200 MHz (5 ns, 50% duty,
50 ps edges), with one more rising edge to end the second read's SE. Each input changes 0.5 ns
after CLK falls, far from the flops' own setup (about 0.1 ns) and hold (about -0.04 ns) at CK,
which are not the tile's setup and hold at its pins (``doc/tile.rst``, section Ports). The idle
cycle addresses column 0 with WE low, so it shows that CE alone keeps Y_B and RE off.

Every line is loaded by the leaf cells that it drives in four slices or in the row decoder:

.. list-table:: Loads
   :header-rows: 1

   * - line
     - cells
     - wiring (fF, four slices)
   * - Y_B[k]
     - 4 ``y_switch``, data and common data lines at VDD
     - 21.3 to 31.9
   * - WS[k]
     - 4 ``write_switch``, to each slice's write driver
     - 21.8 to 32.8
   * - LOAD_B
     - 16 ``dl_load``
     - 8.4
   * - WEN
     - 4 ``write_driver``, two writing 0 and two writing 1
     - 0.55
   * - SE
     - 4 ``sense_latch``, SO - SOB held at +100 mV for the first read and -100 mV for the second
       through 2 kilohm, Q and QB with 5 fF
     - 1.5
   * - RE, NBIAS
     - the tail switch (2 x 5/0.13 um) and mirror (2 x 5/0.5 um) of 4 ``hbt_sense``, as kit
       devices, the switch's drain held at 0.35 V for the pair's emitters
     - 13.2, 16.3
   * - CK
     - 8 ``flop``: the row decoder's four and one at the foot of each slice
     - 8.1
   * - WLEN
     - 16 ``nand3`` row gates, 15 with B and C low and the addressed one with B and C high, driving
       ``word_driver`` and the row of 16 bitcells of the ``wordline`` bench (same ladder, same code)
     - 25.4

The wiring is our extractor's figure for the net in the drawn ``column_slice`` (times four) or
``row_decoder``, less the part of it inside the leaf cells, which their own netlists carry, lumped
at the port with the couplings taken to ground. The extractor failed on the row decoder until a
piece of Metal1 whose centre lay on the shared edge of two rectangles of one net was found again
(commit 28ccc41). The routes from the control block to the slices and to the decoder are not drawn
yet and are not included. The slices' D flops are the same ``flop`` cell as the decoder's, so the
eight loads on CK are eight ``flop`` instances.

The first sense latch drives the slice's ``output_driver``, whose output carries 10 fF for the Q
pin, so the bench times CLK to Q through the whole chain. SO and SOB are driven, not read from a
cell, so this clock to Q holds the control block's and the latch's part of the read, with the
read signal already at 100 mV.

Every storage node starts from a written state with ``.ic``: the block's nine flops as after an
idle cycle with the first cycle's inputs in their masters (the column flops with their decode of
the first cycle), the SE latch reset, the eight load flops, the four sense latches with Q low and
the bitcells of the row.

A first run of 2.4 ns times the PD filter with a long PD pulse before the first clock edge, while
the flops still hold an idle cycle. The main run then places a PD pulse 30% shorter than that time
(at 50%) in the idle cycle, at 12 ns.

The deck prints these figures:

.. list-table:: Figures
   :header-rows: 1

   * - figure
     - definition
     - row
   * - ``select_margin_ns``
     - WLEN rising at 50% less the later of the selected Y_B falling through 10% of VDD and RE
       rising through 90%, the worse read
     - ``control_select_margin``, at least 0
   * - ``write_end_margin_ns``
     - the word line at the driver falling through 50% less the latest of WS, LOAD_B and WEN
       falling through 50%, the write cycle
     - ``control_write_end_margin``, at least 0
   * - ``se_after_wl_ns``
     - SE at 50% less the far end of the word line at 50%, the earlier read
     - stretch
   * - ``se_high_ns``, ``latch_delay_ns``
     - SE at 50% up to 50% down, the shorter; SE at 50% to Q of the first latch at 50%, the slower
     - stretch
   * - ``se_high_ratio``
     - ``se_high_ns`` over ``latch_delay_ns``
     - ``control_se_high``, at least 1.3 (design review V4)
   * - ``ck_to_wlen_ns``, ``wlen_far_ns``
     - CLK to WLEN, WLEN to the far end of the word line, at 50%, the slowest active cycle
     - stretch
   * - ``wlen_to_se_ns``, ``se_chain_ns``, ``se_chain_fall_ns``
     - WLEN to SE, WLEN to WLD rising and falling, at 50%, the earlier read
     - stretch
   * - ``pd_filter_ns``
     - PD rising at 50% to PDF rising at 50%
     - stretch
   * - ``pd_short_errors``
     - 1 if the short PD pulse takes PDF over 10% of VDD or NBIAS more than 10% below its level
       before the pulse, else 0
     - ``control_pd_short``, at most 0 (design review T1)
   * - ``clock_to_q_ns``, ``q_edge_ps``
     - CLK to Q at the output driver's output, and its 10 to 90% edge, 10 fF
     - stretch, for the datasheet

The deck writes the main lines with ``wrdata`` into its run folder, and the post step
``buckle_rows.analysis.control_post`` reads them and adds:

- ``signal_errors``, the count of failed checks of the signal table above, which is
  ``control_signal_errors`` (at most 0). Every line is checked in every cycle, high at 90% and low
  at 10% of VDD. Y_B and RE must hold their level over the whole cycle where it does not change at
  the cycle's edge, and from WLEN's rise where it does. The word line (at the driver) and the write
  pulses must be high from 0.5 ns after WLEN rises until WLEN falls, and low before WLEN rises and
  from 0.5 ns after it falls. Those 0.5 ns are about six FO4 at ss_125, for the four gates and the
  line's load between WLEN and WS. In a read SE must be low from WLEN's rise until the far end of
  the word line rises and high from WLEN's fall to the next edge, and in a write or idle cycle it
  must be low from WLEN's rise. An unaddressed row gate must stay high. In an idle cycle WLEN and
  the word line must stay low, and lines that change at its edge are held from the latest CLK to
  WLEN delay of the run. The checks are in Python so that they can be tested on synthetic
  waveforms (``tests/test_control_post.py``).
- ``se_after_wl_ratio``, ``se_after_wl_ns`` over the later of CD - CDB at 41 mV and SO - SOB at
  100 mV in a read of opposite data at the run's corner, from the "after" rows of
  ``doc/studies/read_time.csv``, which is ``control_se_after_wl`` (at least 1.3, design review S1).
  The requirement is printed as ``se_required_ns``.

A missing figure, an unknown corner, a garbled line of the log, the waveforms or the table, or a
window outside the run makes the post step exit with an error, so the rows have no value.

The deck prints these figures:

.. list-table:: Figures
   :header-rows: 1

   * - figure
     - definition
     - row
   * - ``select_margin_ns``
     - WLEN rising at 50% less the later of the selected Y_B falling through 10% of VDD and RE
       rising through 90%, the worse read
     - ``control_select_margin``, at least 0
   * - ``write_end_margin_ns``
     - the word line at the driver falling through 50% less the latest of WS, LOAD_B and WEN
       falling through 50%, the write cycle
     - ``control_write_end_margin``, at least 0
   * - ``se_after_wl_ns``
     - SE at 50% less the far end of the word line at 50%, the earlier read
     - stretch
   * - ``se_high_ns``, ``latch_delay_ns``
     - SE at 50% up to 50% down, the shorter; SE at 50% to Q of the first latch at 50%, the slower
     - stretch
   * - ``se_high_ratio``
     - ``se_high_ns`` over ``latch_delay_ns``
     - ``control_se_high``, at least 1.3 (design review V4)
   * - ``ck_to_wlen_ns``, ``wlen_far_ns``
     - CLK to WLEN, WLEN to the far end of the word line, at 50%, the slowest active cycle
     - stretch
   * - ``wlen_to_se_ns``, ``se_chain_ns``, ``se_chain_fall_ns``
     - WLEN to SE, WLEN to WLD rising and falling, at 50%, the earlier read
     - stretch
   * - ``pd_filter_ns``
     - PD rising at 50% to PDF rising at 50%
     - stretch
   * - ``pd_short_errors``
     - 1 if the short PD pulse takes PDF over 10% of VDD or NBIAS more than 10% below its level
       before the pulse, else 0
     - ``control_pd_short``, at most 0 (design review T1)
   * - ``clock_to_q_ns``, ``q_edge_ps``
     - CLK to Q at the output driver's output, and its 10 to 90% edge, 10 fF
     - stretch, not measured yet

The deck writes the main lines with ``wrdata`` into its run folder, and the post step
``buckle_rows.analysis.control_post`` reads them and adds:

- ``signal_errors``, the count of failed checks of the signal table above, which is
  ``control_signal_errors`` (at most 0). Every line is checked in every cycle, high at 90% and low
  at 10% of VDD. Y_B and RE must hold their level over the whole cycle where it does not change at
  the cycle's edge, and from WLEN's rise where it does. The word line (at the driver) and the write
  pulses must be high from 0.5 ns after WLEN rises until WLEN falls, and low before WLEN rises and
  from 0.5 ns after it falls. Those 0.5 ns are about six FO4 at ss_125, for the four gates and the
  line's load between WLEN and WS. In a read SE must be low from WLEN's rise until the far end of
  the word line rises and high from WLEN's fall to the next edge, and in a write or idle cycle it
  must be low from WLEN's rise. An unaddressed row gate must stay high. In an idle cycle WLEN and
  the word line must stay low, and lines that change at its edge are held from the latest CLK to
  WLEN delay of the run. The checks are in Python so that they can be tested on synthetic
  waveforms (``tests/test_control_post.py``).
- ``se_after_wl_ratio``, ``se_after_wl_ns`` over the later of CD - CDB at 41 mV and SO - SOB at
  100 mV in a read of opposite data at the run's corner, from the "after" rows of
  ``doc/studies/read_time.csv``, which is ``control_se_after_wl`` (at least 1.3, design review S1).
  The requirement is printed as ``se_required_ns``.

A missing figure, an unknown corner, a garbled line of the log, the waveforms or the table, or a
window outside the run makes the post step exit with an error, so the rows have no value.

Results
-------

The following ran on 2026-12-25 with ``signoff sim signoff/tile.toml control -j 7`` on the
extracted block (rc), its leaf cells extracted as well. The figures are kept in
``tests/cases/control_figures.csv``, written from that run by ``tests/cases/from_run.py``.

.. list-table:: Binding rows of the control bench, extracted (ns unless stated)
   :header-rows: 1

   * - corner
     - select margin
     - write end margin
     - signal errors
     - SE after far end
     - required
     - ratio
     - SE high
     - latch delay
     - ratio
     - PD short errors
   * - tt_27
     - 0.224
     - 0.035
     - 0
     - 0.720
     - 0.248
     - 2.90
     - 3.53
     - 0.721
     - 4.90
     - 0
   * - tt_m40
     - 0.175
     - 0.037
     - 0
     - 0.653
     - 0.260
     - 2.52
     - 3.66
     - 0.654
     - 5.59
     - 0
   * - tt_125
     - 0.314
     - 0.031
     - 0
     - 0.836
     - 0.268
     - 3.12
     - 3.31
     - 0.861
     - 3.84
     - 0
   * - ss_m40
     - 0.200
     - 0.046
     - 0
     - 0.787
     - 0.373
     - 2.11
     - 3.38
     - 0.768
     - 4.41
     - 0
   * - ss_125
     - 0.354
     - 0.041
     - 0
     - 0.997
     - 0.342
     - 2.92
     - 2.98
     - 0.983
     - 3.03
     - 0
   * - ff_m40
     - 0.160
     - 0.030
     - 0
     - 0.544
     - 0.192
     - 2.83
     - 3.89
     - 0.561
     - 6.93
     - 0
   * - ff_125
     - 0.288
     - 0.025
     - 0
     - 0.709
     - 0.222
     - 3.20
     - 3.56
     - 0.769
     - 4.64
     - 0

All six binding rows are met at every corner. The select margin is least at ff_m40 and the write
end margin at ff_125, where WLEN's delay is shortest against the flop and the write pulses. SE
comes 2.11 (ss_m40) to 3.20 times the read time after the far end of the word line, and stays high
3.03 (ss_125) to 6.93 times the latch's SE to Q. The short PD pulse moved PDF by at most 1.49 mV (ss_125) and
NBIAS by at most 0.07 mV, far inside their 10% bands.

Against the schematic run of 2026-12-24 (the block before the changes K1 to K5), extraction and the
new flops moved CK to WLEN from 0.62 to 1.07 ns to 0.79 to 1.39 ns and the latch delay from 0.40 to
0.69 ns to 0.56 to 0.98 ns. The select margin at the cold corners went from -41 to -3 ps to 160 to
200 ps, since Y_B now changes at clock to Q and no longer waits for a decode behind the flops.

.. list-table:: Timing of the control bench, extracted (ns unless stated)
   :header-rows: 1

   * - corner
     - CK to WLEN
     - WLEN to SE
     - SE chain (rise, fall)
     - WLEN to far end
     - PD filter
     - CLK to Q
     - Q edge (ps)
   * - tt_27
     - 1.033
     - 0.953
     - 0.552, 0.846
     - 0.234
     - 0.683
     - 2.86
     - 63
   * - tt_m40
     - 0.963
     - 0.888
     - 0.490, 0.758
     - 0.234
     - 0.618
     - 2.65
     - 60
   * - tt_125
     - 1.153
     - 1.071
     - 0.654, 0.971
     - 0.236
     - 0.790
     - 3.23
     - 68
   * - ss_m40
     - 1.165
     - 1.077
     - 0.592, 0.877
     - 0.290
     - 0.743
     - 3.20
     - 67
   * - ss_125
     - 1.387
     - 1.291
     - 0.775, 1.126
     - 0.294
     - 0.939
     - 3.85
     - 78
   * - ff_m40
     - 0.792
     - 0.730
     - 0.407, 0.654
     - 0.187
     - 0.512
     - 2.20
     - 51
   * - ff_125
     - 0.965
     - 0.899
     - 0.555, 0.849
     - 0.191
     - 0.668
     - 2.75
     - 60

CLK to Q runs from CLK through the buffer, WLEN, the SE chain and latch, the latch's output and the
output driver. It is the datasheet's clock to Q for a read signal that has reached 100 mV when SE
fires, before the routes from the block to the slices are added.

.. figure:: control_timing.png

   The main lines at tt_27, from the control bench of the clean-clone ``signoff run`` of
   2026-12-25 (the same figures as the run above), drawn by ``python3 -m
   buckle_rows.analysis.control_timing build/signoff/tile/spec/control/tt_27
   doc/control_timing.png --title "..."``. SE rises in the two reads only and falls shortly after
   the next rising CLK, and the short PD pulse at 12 ns does not reach PDF.

Time step and run time
----------------------

The bench runs at a 20 ps step with ngspice's default solver. On the schematic, a copy of the
ss_125 deck at a 5 ps step moved every timing figure by at most 4 ps (select margin 0.098 against
0.098 ns, write end margin 0.088 against 0.088 ns, SE after the far end 1.013 against 1.014 ns,
latch delay 0.691 against 0.692 ns) and took 99 s of one core. That copy was not run again on the
extracted block.

On the extracted block the seven corners took 3 min 43 s on seven cores, about 2 minutes a corner
on one core, so the bench adds about 14 minutes of CPU to ``signoff run``. In the clean-clone CI
run of 2026-12-25 its seven corners spanned 5.7 minutes of wall time beside the other benches,
inside a ``make check`` of 37.6 minutes. With KLU a hand copy of
an earlier extracted deck took 250 s against 92 s, because every time point needed about 35
Newton iterations once the extracted latches hung on the block's SE driver, so the deck does not
ask for KLU.

Hand check
----------

``tests/test_control_hand.py`` compares the SE chain (WLEN to WLD, ``se_chain_ns``) with a count of
its two delay stages and its inverter pair in units of the FO4 delay of ``inv_1`` from the ``flop``
bench (``tests/cases/flop_figures.csv``). A rising WLEN passes each stage's long nMOS (0.30 / 1.0 um)
and short pMOS (0.40 / 0.13 um). We assumed:

- tau is a fifth of the FO4 delay, four for the load and one for the inverter's own drain.
- A drive is a device's current at abs(VGS) = abs(VDS) = VDD over the mean of inv_1's nMOS and pMOS.
  The deck measures lone kit devices for this at every corner. The long nMOS carries 0.20 to 0.32
  of inv_1's nMOS current, against 0.10 from W/L alone, because the short device is
  velocity-saturated and the long one is not.
- Gate capacitance goes with W L and a drain with its width, in units of inv_1's input. The long
  inverter drives the short one's gate and its own drains (0.7 each). The short inverter drives the
  next long gate (5.4) or, in the last stage, the ``inv_1`` of the pair.
- The short inverter sees the long one's slow edge, whose 10 to 90% time is 2.2 / 0.69 of the long
  inverter's delay, and its delay is sqrt(step delay^2 + (edge / 2)^2), the ramp correction in
  Rabaey's Digital Integrated Circuits.
- An inverter of the pair takes its load and its own drain over its strength in ``inv_1`` units,
  and the ``inv_2`` drives the NAND3 that sets SE (0.95).

.. list-table:: SE chain, hand against bench (ns)
   :header-rows: 1

   * - corner
     - FO4 of inv_1
     - hand
     - bench
     - bench / hand
     - falling edge / hand
   * - tt_27
     - 0.067
     - 0.472
     - 0.552
     - 1.17
     - 1.79
   * - tt_m40
     - 0.066
     - 0.420
     - 0.490
     - 1.17
     - 1.80
   * - tt_125
     - 0.069
     - 0.570
     - 0.654
     - 1.15
     - 1.70
   * - ss_m40
     - 0.080
     - 0.501
     - 0.592
     - 1.18
     - 1.75
   * - ss_125
     - 0.084
     - 0.662
     - 0.775
     - 1.17
     - 1.70
   * - ff_m40
     - 0.053
     - 0.352
     - 0.407
     - 1.16
     - 1.86
   * - ff_125
     - 0.056
     - 0.494
     - 0.555
     - 1.12
     - 1.72

The bench lies 1.12 to 1.18 times the hand value at all seven corners, a little slower than the
hand model since the extracted wiring is not in it. The band is 0.7 to 1.4, so a factor of 2 either
way falls outside. The falling edge of the chain, through the weaker long pMOS, lies 1.70 to 1.86
times the same hand value, so a chain timed on the wrong edge is caught too, and a test checks this
as well.

Verification
------------

.. list-table:: Checks
   :header-rows: 1

   * - check
     - result
   * - ``signoff run signoff/tile.toml``: drc, lvs and pex of ``control`` and of the extended
       ``column_slice``
     - clean, in the clean-clone CI run of 2026-12-25 (``.ci/run`` with an empty HOME)
   * - ``make check-geometry``
     - pass, in the same CI run
   * - ``signoff sim signoff/tile.toml control -j 7``, 2026-12-25
     - the figures above; all six binding rows met at seven corners
   * - ``python3 -m pytest -q tests``
     - pass, including ``tests/test_control.py`` (the committed netlist is the generator's, the
       netlist's logic gives the signal table for every cycle kind and column, the drawn pins and
       the track and channel assignment), ``tests/test_control_post.py`` (every signal-table check just
       either side of 90% and 10%, both orders of the worst taken, garbled and missing inputs),
       ``tests/test_control_bench.py`` (the committed deck is the generator's, inputs away from the
       edges) and ``tests/test_control_hand.py``

Open points
-----------

- The routes from the block to the slices and the decoder are not drawn, so the bench carries no
  wiring between them. The tile's read bench times the lines with those routes.
- The row decoder's predecoded lines must settle before WLEN rises. This block gives 0.79 (ff_m40)
  to 1.39 ns (ss_125) from CLK to WLEN, and the decoder's own bench does not measure how early its
  lines settle (``doc/row_decoder.rst``). The tile's read bench holds the case.
- The minimum CLK high and low times, the PD filter's rejected width and the power-down delay are
  datasheet figures (findings K4, K6 and K7 of the design review) and wait for the datasheet.
- The block is taller than the space under the row decoder (see Layout).
