Control block
=============

``control`` turns CLK, CE, WE, A[1:0] and PD into the clock of the row decoder and the select and
timing lines of the four column slices. It holds the CLK buffer, the flops of CE, WE and A[1:0], the
column decoder, the write pulses, the SE timing chain and latch, the PD filter and ``sense_bias``.
Its cells are one list in ``buckle_rows/cells/control.py``, typed out into
``schematics/control.spice``. The layout is being drawn in another branch, so everything below ran
on the schematic.

Ports
-----

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - CLK
     - in
     - the tile's clock; every flop samples on its rising edge
   * - CE, WE, A0, A1
     - in
     - cycle enable, write enable and column address, sampled by the block's flops
   * - PD
     - in
     - power-down of the sense bias, asynchronous, through the PD filter
   * - CK
     - out
     - buffered CLK for the row decoder's flops and the slices' D flops
   * - WLEN
     - out
     - word-line enable of the row gates
   * - Y_B0 to Y_B3
     - out
     - Y switch of each column, low for the column read
   * - WS0 to WS3
     - out
     - write switch of each column, high while the column is written
   * - LOAD_B
     - out
     - DL loads, high (off) during a write
   * - WEN
     - out
     - WE of the slices' write drivers
   * - RE
     - out
     - tail switch of every ``hbt_sense``, high in a read
   * - SE
     - out
     - strobe of every ``sense_latch``
   * - NBIAS, VSSA
     - out
     - tail mirror gate line and its quiet return, from ``sense_bias``
   * - VDD, VSS
     - supply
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
   * - CKD
     - CK delayed
     - 2 delay stages and 2 ``inv_1``
   * - WLEN
     - CK and CKD and CEQ
     - ``nand3``, ``inv_4``
   * - READ, RE
     - CEQ and not WEQ
     - ``nand2``, then ``inv_1`` (READ) and ``inv_4`` (RE)
   * - Y_B[k]
     - not (READ and column k)
     - ``nand3``, ``inv_1``, ``inv_4``
   * - WP
     - CK and CKD and WRITE
     - ``nand3`` beside WLEN's, ``inv_2``
   * - LOAD_B, WEN
     - WP
     - ``inv_4``, then ``inv_16`` (LOAD_B) and ``inv_2`` (WEN)
   * - WS[k]
     - WP and column k
     - ``nand3``, ``inv_2``
   * - WLD
     - WLEN delayed
     - 3 delay stages
   * - SE
     - set by WLEN and WLD and READ, reset by CK and not CKD
     - ``nand3`` (set) and ``nand2`` (reset) into a NAND2 set-reset latch, ``inv_8``
   * - PDF
     - PD and PD delayed
     - 2 delay stages, ``nand2``, ``inv_2``, into ``sense_bias``

WLEN rises a fixed delay after CLK and falls with it. The write pulses come from their own NAND3 on
the same inputs as WLEN's, so they start with WLEN and end ahead of the word line, which is three
stages further on. SE ends at the next rising edge of CLK rather than with WLEN, the plan's fallback
for a short SE high time at ss_125. PD reaches ``sense_bias`` without passing a flop, and a pulse
shorter than the filter's two delay stages does not reach PDF.

As built, the signal table of the plan reads as follows. Only the SE row differs.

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
     - low for the selected column from CLK + flop delay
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
     - high from CLK + flop delay
     - low
     - low
   * - SE
     - high from WLEN + chain until the next rising CLK
     - low
     - low
   * - WE of the write drivers
     - low
     - WLEN, delayed
     - low

Testbench
---------

``benches/control.sp`` is typed out by ``benches/control_bench.py``. It runs the block over a read
of column 1, a write of column 2, an idle cycle and a read of column 3 at 200 MHz (5 ns, 50% duty,
50 ps edges), with one more rising edge to end the second read's SE. Each input changes 0.5 ns
after CLK falls, far from the flops' setup (about 0.1 ns) and hold (about -0.04 ns). The idle cycle
addresses column 0 with WE low, so it shows that CE alone keeps Y_B and RE off.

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
     - 6.1
   * - WLEN
     - 16 ``nand3`` row gates, 15 with B and C low and the addressed one with B and C high, driving
       ``word_driver`` and the row of 16 bitcells of the ``wordline`` bench (same ladder, same code)
     - 25.4

The wiring is our extractor's figure for the net in the drawn ``column_slice`` (times four) or
``row_decoder``, less the part of it inside the leaf cells, which their own netlists carry, lumped
at the port with the couplings taken to ground. The extractor failed on the row decoder until a
piece of Metal1 whose centre lay on the shared edge of two rectangles of one net was found again
(commit 28ccc41). The routes from the control block to the slices and to the decoder are not drawn
yet and are not included, nor are the slices' D flops, which are stood in for by ``flop``.

Every storage node starts from a written state with ``.ic``: the block's four flops as after an
idle cycle with the first cycle's inputs in their masters, the SE latch reset, the eight load flops,
the four sense latches with Q low and the bitcells of the row.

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

The following ran on 2026-12-24 with ``signoff sim signoff/tile.toml control --schematic -j 3``.
In that mode every cell is its schematic, so the leaf cells of the loads carry no wiring of their
own. The figures are kept in ``tests/cases/control_figures.csv``.

.. list-table:: Control bench on the schematic (ns unless stated)
   :header-rows: 1

   * - corner
     - select margin
     - write end margin
     - signal errors
     - SE after far end (ratio)
     - SE high (ratio)
     - latch delay
     - CK to WLEN
     - WLEN to SE
     - WLEN to far end
     - PD filter
     - PD short errors
   * - tt_27
     - 0.029
     - 0.069
     - 1
     - 0.723 (2.91)
     - 3.59 (7.05)
     - 0.510
     - 0.802
     - 0.956
     - 0.233
     - 0.590
     - 0
   * - tt_m40
     - -0.021
     - 0.070
     - 3
     - 0.635 (2.45)
     - 3.74 (8.17)
     - 0.457
     - 0.741
     - 0.868
     - 0.233
     - 0.532
     - 0
   * - tt_125
     - 0.106
     - 0.066
     - 1
     - 0.876 (3.27)
     - 3.34 (5.38)
     - 0.619
     - 0.912
     - 1.112
     - 0.236
     - 0.687
     - 0
   * - ss_m40
     - -0.041
     - 0.091
     - 3
     - 0.745 (2.00)
     - 3.51 (6.66)
     - 0.527
     - 0.878
     - 1.030
     - 0.286
     - 0.628
     - 0
   * - ss_125
     - 0.098
     - 0.088
     - 1
     - 1.014 (2.97)
     - 3.06 (4.42)
     - 0.692
     - 1.074
     - 1.305
     - 0.292
     - 0.801
     - 0
   * - ff_m40
     - -0.003
     - 0.052
     - 2
     - 0.545 (2.84)
     - 3.93 (9.82)
     - 0.400
     - 0.622
     - 0.733
     - 0.187
     - 0.449
     - 0
   * - ff_125
     - 0.109
     - 0.049
     - 1
     - 0.766 (3.46)
     - 3.55 (6.27)
     - 0.566
     - 0.781
     - 0.958
     - 0.193
     - 0.591
     - 0

On the schematic ``control_write_end_margin``, ``control_se_after_wl``, ``control_se_high`` and
``control_pd_short`` are met at all seven corners. SE comes 2.0 (ss_m40) to 3.5 times the read time
after the far end of the word line, and stays high 4.4 (ss_125) to 9.8 times the latch's SE to Q.
The short PD pulse moved PDF by at most 2.0 mV and NBIAS by at most 0.02 mV.

Two rows are missed, and both are findings about the block, not the bench:

- ``control_select_margin`` at the cold corners: the selected Y_B reaches 10% of VDD 3 to 41 ps
  after WLEN rises (tt_m40, ss_m40, ff_m40). Each Y_B line carries about 60 fF (four Y switches of
  2 x 2.3 um and 21 to 32 fF of the slices' wiring) from an ``inv_4``. WLEN's chain of long-channel
  stages is 0.17 ns faster at -40 C than at 125 C (tt), while the Y_B path gains only 0.05 ns, so
  the margin closes in the cold. RE settles 0.12 to 0.29 ns before WLEN at every corner. A stronger
  Y_B driver or a longer WLEN chain would restore the margin.
- ``control_signal_errors``: at every corner Y_B2 dips to 0.53 to 0.81 V 0.46 to 0.72 ns into the
  write cycle, before WLEN rises. A1Q rises at the flop's edge, while READ falls only after WE's
  flop, its inverter, the READ NAND2 and ``inv_1``, so column 2's decode is briefly true (design
  review R6). The cold corners add the late Y_B of the read cycles.

Both are listed in ``signoff/pending`` until the block is changed and the extracted layout lands.

.. figure:: control_timing.png

   The main lines at tt_27, from the run above, drawn by ``python3 -m
   buckle_rows.analysis.control_timing build/signoff/tile.sim.control/spec/control/tt_27
   doc/control_timing.png --title "..."``. Note Y_B2's dip at 6.6 ns and the short PD pulse at
   12 ns, which PDF does not follow.

Time step and run time
----------------------

The bench runs at a 20 ps step with ngspice's default solver. A copy of the ss_125 deck at a 5 ps step moved every
timing figure by at most 4 ps (select margin 0.098 against 0.098 ns, write end margin 0.088 against
0.088 ns, SE after the far end 1.013 against 1.014 ns, latch delay 0.691 against 0.692 ns) and found
the same signal error. It took 99 s of one core.

On the schematic the bench takes 35 to 47 s a corner on one core (4 min 0 s to 5 min 26 s of CPU
for the seven corners in two runs on a shared machine), and the seven corners took 1 min 42 s to
2 min 12 s on three cores.

We also ran a hand copy of the tt_27 deck with the extracted leaf cells (``signoff extract``, rc)
behind the schematic of the block, whose own flops and NAND3 gates then took the extracted
definitions too. It took 92 s on one core. With KLU the same deck took 250 s, because every time
point needed about 35 Newton iterations once the extracted latches hung on the block's SE driver
(with an ideal SE, or without KLU, 3.5), so the deck does not ask for KLU. The figures moved towards
the rows: select margin -0.004 ns (0.029 on the schematic), write end margin 0.040 ns (0.069),
latch delay 0.714 ns (0.510), SE high ratio 5.04 (7.05), SE after the far end 0.753 ns (0.723),
WLEN to far end 0.228 ns (0.233). The extracted block adds its own wiring, so the bench must be run
and timed again when the layout lands. At about 1.5 minutes a corner on one core, the seven corners
cost about 11 minutes of CPU.

Hand check
----------

``tests/test_control_hand.py`` compares the SE chain (WLEN to WLD, ``se_chain_ns``) with a count of
its three delay stages in units of the FO4 delay of ``inv_1`` from the ``flop`` bench
(``tests/cases/flop_figures.csv``). A rising WLEN passes each stage's long nMOS (0.30 / 1.0 um) and
short pMOS (0.40 / 0.13 um). We assumed:

- tau is a fifth of the FO4 delay, four for the load and one for the inverter's own drain.
- A drive is a device's current at abs(VGS) = abs(VDS) = VDD over the mean of inv_1's nMOS and pMOS.
  The deck measures lone kit devices for this at every corner. The long nMOS carries 0.20 to 0.32
  of inv_1's nMOS current, against 0.10 from W/L alone, because the short device is
  velocity-saturated and the long one is not.
- Gate capacitance goes with W L and a drain with its width, in units of inv_1's input. The long
  inverter drives the short one's gate and its own drains (0.7 each). The short inverter drives the
  next long gate (5.4) or, in the last stage, the NAND3 that sets SE (0.95).
- The short inverter sees the long one's slow edge, whose 10 to 90% time is 2.2 / 0.69 of the long
  inverter's delay, and its delay is sqrt(step delay^2 + (edge / 2)^2), the ramp correction in
  Rabaey's Digital Integrated Circuits.

The bench lies 0.94 to 0.98 times the hand value at all seven corners. The band is 0.7 to 1.4, so
a factor of 2 either way falls outside. The falling edge of the chain, through the weaker long
pMOS, lies 1.50 to 1.67 times the same hand value, so a chain timed on the wrong edge is caught
too, and a test checks this as well.

Verification
------------

.. list-table:: Checks
   :header-rows: 1

   * - check
     - result
   * - ``signoff sim signoff/tile.toml control --schematic -j 3``, 2026-12-24
     - the figures above; four binding rows met, two missed
   * - ``python3 -m pytest -q tests``
     - pass, including ``tests/test_control_post.py`` (every signal-table check just either side of
       90% and 10%, both orders of the worst taken, garbled and missing inputs),
       ``tests/test_control_bench.py`` (the committed deck is the generator's, inputs away from the
       edges) and ``tests/test_control_hand.py``

Not run yet: the bench on the extracted block, which has no layout in this branch, and
``clock_to_q_ns`` and ``q_edge_ps``, which need the slice's ``output_driver``.
