Tile
====

``tile`` is the 16x16 SRAM tile with a 4:1 column mux. It holds four ``column_slice`` cells side by
side, one for each bit of the word, with the ``row_decoder`` on their left and the ``control`` block
under the decoder. A channel of Metal4 lines between the control block and the first slice carries
the control block's outputs to the slices' select lines, a clock strip along the bottom edge takes
CK to the slices' flops, and TopMetal1 stripes carry the supplies across the whole tile. Fill on
the kit's filler layers brings every layer of the finished tile to its density. The tile is
drawn in ``buckle_rows/tile.py`` from the drawn blocks' own pins, and its LVS netlist
``schematics/tile.spice`` is typed out by ``schematics/tile.py``. The blocks are described in the
notes Column slice, Row decoder and Control block (``doc/column_slice.rst``, ``doc/row_decoder.rst``
and ``doc/control.rst``).

Every signal port leaves at the bottom edge, and the supplies leave on the TopMetal1 stripes at the
left and right edges. ``make`` builds ``build/gds/tile.gds`` and the LVS netlist
``build/netlist/tile.spice``, which is ``schematics/tile.spice`` behind the netlists of the blocks
and the leaf cells.

Floorplan
---------

The control block sits in the lower left corner on top of the clock strip, and the row decoder
stands on it with a 0.60 um gap between the control block's top row and the decoder's bottom row,
because their boundary rails differ (``ROW_GAP``). The slices are placed so that the array's first
row meets the decoder's row 0, with word line 0 at the same height in both. That height is set by
the column under the decoder (the 2.00 um strip, the control block's 85.80 um, the gap and the
decoder's 31.20 um of flops and predecoders below row 0), so the slices' foot lies 23.96 um above
the bottom edge and the control block reaches 21.96 um below it. This settles the open point of
Control block, section Layout, where the block was found taller than the space under the decoder.

.. figure:: tile_floorplan.png

   The tile's floorplan, drawn from the GDS of ``make`` by ``python3 -m
   buckle_rows.analysis.floorplan build/gds/tile.gds doc/tile_floorplan.png`` (2026-12-25). The
   outlines are the placed instances' bounding boxes. The coloured shapes are the tile's own
   wiring outside the blocks (the word lines on Metal1, the clock line on Metal3, the channel lines
   and the D and Q leads on Metal4), and the crosses are the probe labels. The detail below the
   plan shows the ten pins of the crowded left corner of the bottom edge.

The same command prints the outline, each block's place and size, the channel, every pin with its
layer and edge, the probe labels and the drawn densities. The figures in the tables below come
from that output unless a table names another run.

.. list-table:: Placed blocks, from ``build/gds/tile.gds`` (um)
   :header-rows: 1

   * - block
     - lower left corner
     - width x height
     - holds
   * - ``control``
     - (0, 2.000)
     - 28.210 x 85.800
     - CLK buffer, the flops of CE, WE and A[1:0], column decoder, timing chains, ``sense_bias``
   * - ``row_decoder``
     - (0, 88.400)
     - 25.825 x 72.800
     - the flops of A[5:2], both predecoders and the 16 word rows, row 0 at y = 119.60
   * - ``column_slice`` 0 to 3
     - (41.015 + 15.20 k, 23.960)
     - 15.200 x 144.925
     - four columns of the array with their read and write path, slice k serving D\ *k* and Q\ *k*

The channel takes the 12.805 um between the control block's right edge (x = 28.210) and the first
slice (x = 41.015). Its 14 lines run from x = 28.610 to 40.470, the VSSA feed first and then the
13 signal lines. The decoder's right edge lies at x = 25.825, so the word lines cross 15.19 um of
channel to reach the array. Above the decoder 7.685 um of the tile's height is left empty, and the
23.96 um under the slices hold only the clock line, its drops to the slices and the D and Q
leads.

Areas
-----

Every area below is the bounding box of a cell as written in the GDS of ``make``
(``Cell.dbbox()`` in klayout.db), read by the floorplan command of the figures. The same
figures appear as ``*.area_um2`` in the ``signoff run`` of section Verification.

.. list-table:: Areas (um and um\ :sup:`2`)
   :header-rows: 1

   * - cell
     - width x height
     - area
   * - ``tile``
     - 101.815 x 168.885
     - 17195.026
   * - ``tile_trim``
     - 101.815 x 132.485
     - 13488.960
   * - ``control``
     - 28.210 x 85.800
     - 2420.418
   * - ``row_decoder``
     - 25.825 x 72.800
     - 1880.060
   * - ``row_decoder_trim``
     - 25.825 x 36.400
     - 940.030
   * - ``column_slice``
     - 15.200 x 144.925
     - 2202.860
   * - ``column_slice_trim``
     - 15.200 x 108.525
     - 1649.580

The blocks of the tile cover 13111.918 um\ :sup:`2`, 76.3% of its outline, and those of the trimmed
tile 9958.768 um\ :sup:`2`, 73.8%. The rest is the channel, the clock strip, the space under the
slices and the space over the decoder.

Ports
-----

The ports are those of ``schematics/tile.spice``, in its order. Each signal pin is a 1.00 um pin
shape from the bottom edge on the line that carries it. The layers and places were read from
``build/gds/tile.gds`` by the floorplan command.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - layer and edge
     - x (um)
     - reaches
   * - CLK
     - in
     - Metal2, bottom
     - 1.77 to 2.03
     - the control block's input pins, on its channel lines
   * - CE
     - in
     - Metal2, bottom
     - 4.59 to 4.85
     - as CLK
   * - PD
     - in
     - Metal2, bottom
     - 2.24 to 2.50
     - as CLK
   * - WE
     - in
     - Metal2, bottom
     - 5.06 to 5.32
     - as CLK
   * - A0, A1
     - in
     - Metal2, bottom
     - 3.65 to 3.91, 4.12 to 4.38
     - as CLK
   * - A2, A3, A4, A5
     - in
     - Metal5, bottom
     - 1.77 to 2.03, 2.24 to 2.50, 2.71 to 2.97, 3.18 to 3.44
     - the decoder's Metal4 port lines, over the control block
   * - D0 to D3
     - in
     - Metal4, bottom
     - 44.225 to 44.465, then every 15.20
     - the D flop of slice k
   * - Q0 to Q3
     - out
     - Metal4, bottom
     - 55.295 to 55.535, then every 15.20
     - the output driver of slice k
   * - VDD
     - supply
     - TopMetal1, left and right
     - stripes at y = 36.0, 76.0, 116.0 and 156.0
     - the blocks' Metal4 and Metal5 straps
   * - VSS
     - supply
     - TopMetal1, left and right
     - stripes at y = 16.4, 56.0, 96.0 and 136.0
     - the blocks' straps, and VSSA at y = 16.4

CE, WE, A0 to A5 and D0 to D3 are sampled by flops on CK, which lags CLK by the control block's
clock buffer (and, for D, the clock strip). Each input must therefore be held after CLK rises for
longer than that lag. Inputs that change shortly after the rising CLK, as from a register on the
same clock, give wrong reads. The tile's and the control block's benches change CE, WE and the
addresses 0.5 ns after CLK falls. The setup and hold times at the pins are datasheet figures and
are not measured yet.

A2 to A5 fall on Metal5 from the decoder's port lines over the control block, so A2 and A3 share
their places with CLK and PD on another metal. The trimmed tile has the same pins, except that its
height ends the stripes at y = 116.0 (VDD) and 96.0 (VSS), and it adds the probe ports of section
Probes.

Routing
-------

We route on the metals that the blocks leave free at the tile level. Metal4 runs vertically in the
channel and Metal5 horizontally above the control block, and the blocks' own lines are met on the
metal they are drawn on.

Word lines
~~~~~~~~~~

Each word line leaves the decoder's Metal1 pin at its right edge and runs on Metal1, as in the
array, across the channel to the first slice's WL pin. Inside the array it runs on through the
bitcells of all four slices, which abut. The channel's Metal4 lines cross over the word lines.

Select and timing lines
~~~~~~~~~~~~~~~~~~~~~~~

Thirteen lines go from the control block to the slices. Each leaves the control block's Metal3 pin
at the end of its driver's row, rises through Via3 and Via4 to Metal5 and runs along Metal5 to its
channel line. It falls on Metal4 to the height of the slice's line, drops there through Via3 and
Via2 (and Via1 for a Metal1 line), and runs on the slice's own metal into the first slice. The
lines cross every slice and the slices abut, so one route serves all four. Via places along pins
that lie side by side are staggered (``STAGGER``). NBIAS leaves ``sense_bias`` on Metal1, which runs
on to the channel clear of the block's other shapes and climbs there to Metal4.

.. list-table:: Channel lines, from ``buckle_rows/tile.py`` (x of the line centres, um)
   :header-rows: 1

   * - x
     - control port
     - slice port and its metal
   * - 30.61
     - VSSA, 4.00 um wide on Metal3 and Metal4
     - VSSA, Metal2
   * - 33.14 to 34.94
     - Y_B0 to Y_B3
     - Y_B0 to Y_B3, Metal1
   * - 35.54 to 37.34
     - WS0 to WS3
     - WS0 to WS3, Metal1
   * - 37.94
     - LOAD_B
     - LOAD_B, Metal1
   * - 38.54
     - WEN
     - WE, Metal2
   * - 39.14
     - RE
     - RE, Metal2
   * - 39.74
     - SE
     - SE, Metal2
   * - 40.34
     - NBIAS
     - NBIAS, Metal2

The signal lines are 0.26 um wide at a pitch of 0.60 um, with 0.29 um via pads. The first line is
0.40 um from the feed, and the last is 0.40 um from the first slice. The drawing refuses a control
pin that is not on Metal3 (NBIAS aside) and a slice line that is not on Metal1 or Metal2.

Clock
~~~~~

CK and WLEN cross the row gap to the decoder on their Metal2 lines, and VDD and VSS on their Metal4
straps, each drawn from the control block's top edge to the decoder's bottom edge. For the slices,
the control block's CK line (x = 7.54 um) runs on down on Metal2 from its lowest tap to the clock
strip. The line's place in the control block is free below that tap. In the strip a Metal3 line at
y = 1.00 um runs from there to the last slice, and a Metal2 drop at each slice goes up to the
slice's CK pin (x = 0.40 um in the slice).

VSSA
~~~~

The sense amplifiers' tails and the bias reference return on VSSA, which must carry no array current
(Design review, finding F1). The bias's Metal2 VSSA pin runs on into the channel to a feed of
Metal3 and Metal4 in parallel, 4.00 um wide, which rises 38.3 um to the slices' VSSA line. There it
runs 10.4 um along that line on Metal2 and Metal3 in parallel into the first slice (the Metal3
stops 0.30 um short of the slice's own). Via fields fill the whole overlaps, so the cuts add little.
At its foot beside the bias the feed is joined to VSS, and nowhere else: 32 Via4 cuts onto a Metal5
plate and four TopVia1 cuts onto the VSS stripe at y = 16.4 um. The drawing fails if that stripe
is not VSS. In ``schematics/tile.spice`` VSSA is therefore VSS.

With 228 uA (the largest tail current of the seven corners) into the via row of every slice's VSSA
line, our extraction of the drawn tile puts the four taps 1.027, 1.470, 1.766 and 1.913 mV above
the joint (``python3 -m buckle_rows.analysis.vssa_drop``, printed by ``make check``, 2026-12-25).
The same stretches by hand, at the extractor's 88 milliohm per square and without the cuts, give
1.072 mV at the first slice and 1.987 mV at the far one (``tests/test_vssa_drop.py``, which allows
15%). The first layout of the feed, 2.00 um of Metal4 alone with via arrays at its ends only, gave
4.22 mV at the far slice, 3.34 mV of it in the feed. The ``sense`` bench raises the far slice's
VSSA by 1.95 mV, which covers the extracted drop (Sense amplifier, section on the quiet return).

Supplies
~~~~~~~~

Eight TopMetal1 stripes, 2.00 um wide (``STRIPES``), cross the tile at a 20 um pitch, alternating VSS
and VDD from VSS at y = 16.4 um. Each is a pin of its net. A stripe below the decoder's top reaches
the Metal4 strap of the control block or the decoder (both at x = 0.40 um for VDD and 1.15 um for
VSS) through Via4, a Metal5 landing and a TopVia1 kept TV1.d from the tile's edge. A stripe above
the slices' foot has a TopVia1 in every column onto the slice's Metal5 straps (VDD at x = 1.0 um,
VSS at x = 1.9 um in each column), 16 cuts a stripe. The VSS stripe at y = 16.4 um lies below the
slices and taps only the control block and the VSSA join. A stripe that would pass the tile's top
edge is left out, which drops two stripes in the trimmed tile.

Probes
------

The benches probe internal nets by name. The whole tile places text labels without pin shapes on
them, and the trimmed tile, which the benches run, makes them ports (``probes`` in
``buckle_rows/tile.py``): its pins carry pin shapes, and ``schematics/tile_trim.spice`` lists the
nets after the tile's own ports. Lvs of the trimmed tile thereby holds every probe against the net
of its name. The floorplan command lists a label without a pin shape as a probe.

.. list-table:: Probes in ``build/gds/tile.gds``
   :header-rows: 1

   * - label
     - layer
     - place (um)
     - on
   * - WL15
     - Metal1
     - (25.675, 158.840)
     - the measured row's word line at its driver, on the decoder's pin
   * - SE
     - Metal2
     - (87.115, 49.490)
     - the strobe line at the last slice
   * - SO3, SOB3
     - Metal3
     - (93.465, 95.080), (88.265, 95.080)
     - the sense outputs of slice 3
   * - CD3, CDB3
     - Metal3
     - (89.665, 105.720), (92.065, 105.720)
     - the common data lines of slice 3

In the trimmed tile WL15 lies at (25.675, 122.440) and the others at the places of the whole tile.
The measured row is the last kept row (``rows[-1]`` in ``draw``), row 15 in both.

Trimmed tile
------------

``tile_trim`` is the tile drawn by the same ``draw`` with the kept row addresses ``KEPT = (0, 15)``
of ``buckle_rows/trim.py``. It keeps the row next to the DL loads and the far row, so the benches
can read both ends of the data lines. Its slices are ``column_slice_trim`` (two
bitcell rows) and its decoder is ``row_decoder_trim`` (word rows for addresses 0 and 15 only), as
described in Column slice, section Trimmed slice, and Row decoder, section Trimmed decoder. The
control block, the channel, the clock strip and every route are those of the whole tile. The
netlist ``schematics/tile_trim.spice`` is typed out by ``schematics/tile_trim.py``, and ``make``
builds ``build/gds/tile_trim.gds``.

The tile is trimmed because the read and pattern benches must stay under 2 minutes a corner on one
core, and the CD-short fault repeats the pattern row at all seven corners in turn. A lumped tile of
16 rows took 13.4 to 41.5 minutes for one 80 ns pattern run on one thread (buckle-rows
architecture, section Repository), far over that budget. The trimmed tile is 36.40 um lower (14 bitcell rows) and holds 1633 devices against 3369.

.. figure:: tile_trim_floorplan.png

   The trimmed tile's floorplan, drawn by ``python3 -m buckle_rows.analysis.floorplan
   build/gds/tile_trim.gds doc/tile_trim_floorplan.png`` (2026-12-25). Its probes are pins.

Load of the missing rows
~~~~~~~~~~~~~~~~~~~~~~~~

The 14 missing rows still load every data line with their access devices' junctions and overlap
and their share of the data-line wire, which slows a read on the trimmed tile unless the benches
put it back. ``python3 -m buckle_rows.analysis.trim_load`` measures it on the extracted tiles
(parasitics "c"). It holds each data line of slice 3 at VDD with every input low, so no word line
is high, and takes the line's capacitance from the imaginary part of the source's current at
1 MHz, in the whole tile and in the trimmed one. The difference is the load of the missing rows.
The run of 2026-12-25 on the extractions of the tile before fill (``--jobs 3``, 14 min 46 s),
written to ``doc/studies/trim_load.csv``, gave these figures over the seven corners.

.. list-table:: Load of the 14 missing rows on each data line of slice 3 (fF)
   :header-rows: 1

   * - lines
     - whole tile, tt_27
     - trimmed tile, tt_27
     - missing rows, seven corners
     - of which wiring
   * - DL0 to DL3
     - 29.37 to 29.57
     - 15.99 to 16.07
     - 13.28 to 13.63
     - 10.19 to 10.31
   * - DLB0 to DLB2
     - 27.57 to 27.64
     - 14.41 to 14.44
     - 13.02 to 13.35
     - 9.94 to 10.03
   * - DLB3, at the tile's right edge
     - 21.08
     - 12.08
     - 8.89 to 9.13
     - 5.81

The wiring column is the difference of the extraction's own capacitors on the line, which do not
depend on the corner. The rest, about 3.2 fF, is the 14 access devices. A second simulation of 14
access devices alone (source on the line at 1.2 V, as=0.102p and ps=1.28u as extracted, gate low)
gives 3.62 fF at tt_27, and the wiring plus that sum lies within 3% of the measured figure for
the inner lines (``tests/test_trim_load.py``). DLB3 has no neighbour beyond it, so its wiring is
lower. The extraction of the filled tile holds 0.01 to 0.34 fF less on the four data lines compared
(the sum of the capacitors on DL0 and DLB0 of slices 0 and 3), because Magic drops the capacitance
to floating fill (section Fill), so the figures come from the tile before fill. The read bench adds each line's figure at its corner as a capacitor to VSS (section Read
bench). The table belongs to the extraction it was measured on and has to be measured again after
any change to the array, the slices' data-line wiring or the kept rows.

Verification
------------

.. list-table:: ``signoff run signoff/tile.toml --only drc,lvs,pex -j 4 -v`` of 2026-12-25 on the filled tile
   :header-rows: 1

   * - check
     - ``tile``
     - ``tile_trim``
   * - DRC
     - no violation, density rules included
     - no violation (density rules run only on ``tile``, which has ``density = true``)
   * - LVS
     - 3369 devices and 20 ports match, in the configured port order
     - 1633 devices and 26 ports match (the tile's 20 and the six probes), in the configured order
   * - PEX (``parasitics = "c"``)
     - 3678.6 fF of wiring (``tile.wiring_fF``)
     - 2515.1 fF of wiring (``tile_trim.wiring_fF``)

The device counts add up from the blocks' lvs items: 4 x 550 (``column_slice``) + 592
(``row_decoder``) + 577 (``control``) = 3369, and 4 x 214 + 200 + 577 = 1633 for the trimmed tile.
The blocks' own wiring sums to 3369.7 fF (4 x 603.2 + 403.8 + 553.1), so the routes of the
trimmed tile and what they couple to add about 288 fF. The same run on the tile before fill gave
3731.2 fF, and one with the 2.00 um Metal4 feed 3721.9 and 2510.0 fF. Fill lowers Magic's figure
(section Fill).

Fill
----

Only the finished tile is filled, because the kit's global density rules judge it alone.
``buckle_rows/fill.py`` adds boxes on the kit's filler layers (datatype 22) when ``make`` builds
``build/gds/tile.gds`` (``buckle_rows/build.py``), clear of every drawn shape by the kit's filler rules (AFil, GFil, MFil and
TMFil of the kit's rule table), and stops each layer about 2% above its minimum to add no more
coupling than the rules need. Activ fill is spaced 1.16 um, wider than its 1.0 um rule, so that
a GatPoly fill box can cover any Activ fill box with the 0.18 um end cap. Boxes of five sizes
between the narrowest and widest fill box are tried, the largest first. With three sizes Activ
reached only 33.8%.

Activ fill keeps 0.42 um off SalBlock, EXTBLOCK and the resistor mark. Magic reads an rppd body
from those marks alone and places Activ fill on the same plane, so a fill box inside them cut
three of the sense amplifier's load resistors in the extraction and lvs failed. The kit's own
filler script does not keep out of them.

The kit's density script in the drc run of 2026-12-25 (``signoff run signoff/tile.toml --only drc
-j 2 -v``) gave the figures below. The floorplan command prints the drawn layers without fill.

.. list-table:: Density of ``tile`` (%)
   :header-rows: 1

   * - layer
     - filled, kit's script
     - drawn, floorplan command
     - minimum
     - maximum
   * - Activ
     - 36.05
     - 11.5
     - 35
     - 55
   * - GatPoly
     - 17.00
     - 4.7
     - 15
     -
   * - Metal1
     - 37.07
     - 18.3
     - 35
     - 60
   * - Metal2
     - 37.06
     - 11.0
     - 35
     - 60
   * - Metal3
     - 37.01
     - 7.6
     - 35
     - 60
   * - Metal4
     - 37.01
     - 5.8
     - 35
     - 60
   * - Metal5
     - 37.07
     - 14.4
     - 35
     - 60
   * - TopMetal1
     - 27.28
     - 9.5
     - 25
     - 70
   * - TopMetal2
     - 27.04
     - not drawn
     - 25
     - 70

The fill floats. Magic reads the filler layers but gives the fill no node, so a wire's capacitance
to a fill box is dropped rather than kept in series with the box's coupling onward, and the tile's
extracted wiring falls by 1.4% (3731.2 to 3678.6 fF, the two runs above). The real fill adds
coupling instead. We have not measured how much, nor whether the fill over CD and CDB or over a
data line pair is balanced. The trimmed tile is not filled, so the benches on it do not see the
fill either.

``tests/test_tile.py`` checks the typed netlist against the generator and the drawing's pins,
channel pitch and block overlaps. ``tests/test_floorplan.py`` checks the floorplan command's reading
on a small GDS that it writes: block outlines numbered from the left, pins with their layer and
edge, a label without a pin shape read as a probe, the channel lines clear of the blocks, and
failures for a GDS with no top cell or two top cells, a missing file and a file that is no layout.
``python3 -m pytest -q tests`` passed 1266 tests in the CI run of section CI time.

Read bench
----------

The ``read`` bench (``buckle_rows/analysis/read_bench.py``) reads two cells of the far row (row 15)
of slice 3 through the real control block, row decoder and word driver at 200 MHz. An ngspice
element cannot reach a net inside an instance, and the offset case needs a net split, so the
bench is a command bench of ``signoff/tile.toml`` on ``tile_trim`` rather than a plain deck. At
each corner it copies the extracted trimmed tile, puts on each of its 32 data lines a capacitor to
VSS of the missing rows' load at that corner (section Load of the missing rows; DL0 of slice 0
takes the right edge's figure and DLB3 of slices 0 to 2 that of DLB2), types a deck around it and
runs ngspice with one thread, KLU and a 20 ps step over the 10.9 ns of the two reads.

- Every bitcell, flop and latch starts from ``.ic`` as after an idle cycle: the far row of slice 3
  holds 1 1 0 0 in columns 0 to 3, the other slices 0 0 1 1, row 0 a checkerboard, every output
  latch the opposite of the first read, and the control block's flops the first read's inputs in
  their masters. The data, CD and word lines start from the operating point that this gives.
- CLK rises at 1 ns and 6 ns. The first cycle reads column 1 and the second column 2, so the
  second read is one of opposite data on CD right after a full read. In both, the data line
  beside the line that must stay high falls (design review C6).
- Every D falls at the first clock edge and rises at the second, which a read allows (design review
  C5).
- The delay runs from WL15 at 50% at the driver to SO3 - SOB3 at 100 mV with the sign of the
  data, and CD3 - CDB3 and SO3 - SOB3 are taken when SE crosses 50%. If either read never reaches
  100 mV, the run prints no delay, so ``read_delay`` is missed at that corner rather than the run
  voided. Q of all four slices is read 0.15 ns before the next clock edge, and the peak of WL0 is
  printed for each read.
- Two more runs put a source of 4.5 times the ``offset_sigma`` row's limit (4 mV, so 18 mV) in
  series with CD3 at the four bases on that side, once against each read (design review T2). Each
  times the read that it opposes, and all reads must still give the right Q.

The three runs take about 1.5 minutes a corner together on one core. The run of 2026-12-25
(``signoff sim signoff/tile.toml read -j 3``, figures in ``tests/cases/read_figures.csv``) gave:

.. list-table:: Read bench on the extracted trimmed tile (first read / read of opposite data)
   :header-rows: 1

   * - corner
     - WL to SO 100 mV (ns)
     - CD at SE (mV)
     - SO at SE (mV)
     - WL to SE (ns)
     - offset against the read: WL to SO 100 mV (ns)
     - SO at SE (mV)
     - CD less offset (mV)
   * - tt_27
     - 0.127 / 0.131
     - 71.2 / 70.5
     - 322 / 332
     - 0.713
     - 0.211 / 0.217
     - 274 / 285
     - 52.8 / 52.1
   * - tt_m40
     - 0.116 / 0.120
     - 62.3 / 61.7
     - 325 / 336
     - 0.650
     - 0.207 / 0.214
     - 274 / 285
     - 43.8 / 43.1
   * - tt_125
     - 0.148 / 0.153
     - 77.0 / 76.3
     - 302 / 312
     - 0.825
     - 0.234 / 0.241
     - 254 / 263
     - 58.8 / 58.1
   * - ss_m40
     - 0.151 / 0.156
     - 52.2 / 51.5
     - 283 / 293
     - 0.783
     - 0.282 / 0.292
     - 217 / 227
     - 33.9 / 33.2
   * - ss_125
     - 0.195 / 0.200
     - 66.4 / 65.6
     - 261 / 271
     - 0.984
     - 0.317 / 0.325
     - 207 / 216
     - 48.3 / 47.6
   * - ff_m40
     - 0.087 / 0.090
     - 71.6 / 70.9
     - 360 / 370
     - 0.540
     - 0.155 / 0.160
     - 321 / 333
     - 52.9 / 52.3
   * - ff_125
     - 0.114 / 0.118
     - 84.3 / 83.6
     - 332 / 342
     - 0.701
     - 0.180 / 0.185
     - 288 / 298
     - 66.0 / 65.3

Every read gave the right Q in all four slices, with and without the offset. ``read_delay`` (at
most 1.0 ns) holds with 0.80 ns to spare and ``cd_at_sense`` (at least 30 mV) with 21.5 mV. Our
own rows ``read_so_at_sense`` (at least 100 mV, design review S1), ``read_offset_so_at_sense`` (at
least 100 mV) and ``read_offset_pair_input`` (at least 30 mV, both T2) and the two wrong-read
counts hold at every corner. The tightest is the pair's input with the offset, 33.2 mV at ss_m40.
SO - SOB at SE is 42 to 80 times the latch's offset sigma of 4.6 to 6.3 mV
(``latch_offset_sigma``). WL0, the unselected kept row, peaks at 55 to 79 mV in every read. In
the trimmed decoder it lies next to WL15 and takes that much from it by coupling.

The read of opposite data is hardly slower than the first read. The slice's read-time table has it
twice as slow, because there the word lines switch rows in 10 ps with CD still at its full swing.
In the tile the second cycle's Y_B moves to the new column after the clock edge, about 1 ns before
the word line rises, and the new column's data lines have recovered through their loads in the
half cycle with the word line low, so CD is equalized before the second read starts. With CLK at
50% duty the design review's case T4 (opposite data after a long read at the corner with the
largest swing) thereby comes to a read from rest at every corner, ff_125 among them. A CLK high
as long and low as short as the datasheet will allow is not run, so T4 stays on the pending list.

The hand checks in ``tests/test_read_hand.py`` compare each read with the slice's read from rest
to 100 mV of SO (``doc/studies/read_time.csv``, after the C7 repair) plus the word line's lag
(``wordline`` bench), and CD at SE with the settled swing I R1 R3 / (R1 + R2 + R3) of the
``loads`` bench. The delay lies at 1.09 to 1.24 times the slice's figure, the word driver's edge
being slower than the slice bench's 10 ps, and CD at SE at 0.976 to 0.998 of the swing, since CD
has settled when SE fires. The test's bands (0.9 to 1.3 and 0.9 to 1.1) reject a read of opposite
data from a developed pair and half the swing.

The trimmed tile was compared once with the whole extracted tile, with the bench's ``--whole``
option (bench ``read_whole`` on ``tile``, which no row uses, so CI does not run it): the same
stimulus and ``.ic`` on all 16 rows, no added load, a 5 ps step and only the run without the
offset. ``signoff sim signoff/tile.toml read_whole --corner tt_27`` and ``--corner ss_125`` (the
corner with the slowest read) of 2026-12-25 took 146 s and 157 s on one core each. They ran an
earlier form of the bench, with D rising only at the second edge and Q3 alone checked, which does
not change the figures below. A rerun at ss_125 and a run at ff_m40 with the bench as it stands
gave the same ss_125 figures to 0.1 ps and 0.01 mV.

.. list-table:: Whole tile at 5 ps against the trimmed tile at 20 ps (first read / read of opposite data)
   :header-rows: 1

   * - corner
     - WL to SO 100 mV, whole (ns)
     - trimmed (ns)
     - CD at SE, whole (mV)
     - trimmed (mV)
   * - tt_27
     - 0.1267 / 0.1298
     - 0.1270 / 0.1308
     - 71.16 / 70.47
     - 71.25 / 70.53
   * - ss_125
     - 0.1936 / 0.1980
     - 0.1947 / 0.1998
     - 66.36 / 65.61
     - 66.36 / 65.63
   * - ff_m40
     - 0.0874 / 0.0899
     - 0.0873 / 0.0905
     - 71.45 / 70.81
     - 71.56 / 70.93

The trimmed tile reads at most 0.9% slower and CD at SE differs by at most 0.17%, well inside the
5% that the plan allows. One difference lies outside those figures. In the whole tile WL15 rises
23 ps (tt_27), 20 ps (ss_125) and 18 ps (ff_m40) later against SE in the first read, whose address
changes from row 0 to row 15, than in the second, whose address stays (WL to SE 0.688 against
0.710 ns at tt_27, 0.965 against 0.985 ns at ss_125, 0.519 against 0.536 ns at ff_m40). The
trimmed tile gives the same time for both reads. The predecoded lines of the whole decoder carry
all 16 row gates and still settle after WLEN rises, which the trimmed decoder, with two row gates,
hides. WL0, the row left in that change, peaks at 1.7 to 2.1 mV in the whole tile, so the late
predecode gave no glitch on it. The read delay counts from the word line and does not see the
lateness, and in these runs SE still comes 0.43 ns or more after SO - SOB reaches 100 mV, but the
margin of WLEN over the predecoders is measured by no bench (design review W3, on the pending
list).

The fault ``hbt_tail_quarter`` (``tests/faults/hbt_tail_quarter.patch``) draws and netlists every
tail mirror as one finger of 3.45/0.9 um in place of two of 5.0/0.5 um, so the tile stays clean in
lvs and its nets keep their names. The ``sense`` bench on a copy with the patch (``signoff sim
signoff/tile.toml sense --samples 0``, 2026-12-25) gave 38.9 to 55.0 uA of tail current, 0.220 to
0.267 of the design's at each corner (``tests/cases/sense_figures.csv``). On that copy (``signoff
sim signoff/tile.toml read -j 3``) neither read reached 100 mV of SO - SOB at any corner, with
56 to 97 mV at SE, so ``read_delay`` has no value at all seven corners. Every read still gave the
right Q. An earlier form with one finger of 4.5 um gave 0.29 to 0.37 of the tail, reached 100 mV
at the four corners that are not hot and was caught at only three (design review W4).

CI time
-------

The table holds the clean-clone run of 2026-12-25 on commit 3b7b05a (``.ci/run`` with an empty
HOME, ``make check`` 1873 s, SIGNOFF OPEN with every failure on ``signoff/pending``), with the read
bench and the quarter-tail fault in. The times of the checks come from its ``report.json`` and
overlap, and those of the fault copies from the times of their logs. The machine ran nothing else
meanwhile. ``make`` is not timed alone inside ``make check``, so its row holds ``time make`` on
another clean clone of the commit after it, which changed only the read bench's deck text.

.. list-table:: CI time
   :header-rows: 1

   * - step
     - time
   * - ``make``
     - 22 s, from an empty ``build``
   * - tests
     - 91.9 s (``python3 -m pytest -q tests``, 1266 tests)
   * - drc
     - 24.4 s
   * - lvs
     - 9.6 s
   * - pex
     - 9.6 s
   * - spec
     - 1144.0 s
   * - faults
     - 604.9 s for the seven fault copies side by side
   * - ``hbt_tail_quarter``
     - 603 s: its build, the extraction of the copy and the read bench's three runs at seven
       corners in turn on one core, about 80 s a corner
   * - ``cd_shorted_to_cdb``
     - 9 s build (``make build/gds/tile.gds``), 37 s lvs
   * - ``word_line_open``
     - 11 s build, 32 s lvs
   * - ``metal1_spacing_cut``
     - 9 s build, 69 s drc
   * - total ``make check``
     - 1873 s

The spec checks, mostly the offset and sense benches, and then the quarter-tail fault, which runs
after them and alone takes 10 minutes, make up 93% of the run. The fault runs the corners one after
another on one core, so it sets the end of CI. The run of 5314e9a, before the read bench, took
1237 s, and an earlier clean-clone run on commit 7b403f6, with other runs sharing the cores, took
2686 s.

Open points
-----------

- The pattern bench, which must add the load of the missing rows like the read bench, is not
  written.
- The load table of the missing rows is not checked against the current extraction; it is
  remeasured by hand (``trim_load``) after a change to the array.
- The pattern bench on the extracted trimmed tile is not written, so its 2 minute budget a corner
  is not measured yet.
- The coupling that the floating fill adds, and its balance over CD and CDB and over each data
  line pair, are not measured.
- The two outer data lines of the array, DL0 of slice 0 and DLB3 of slice 3, have no line beyond
  them. The extraction of the tile before fill gives them 10.53 and 9.45 fF of wiring against
  15.97 fF on DLB0 of slice 0 and 16.61 fF on DL3 of slice 3, so those two columns are unbalanced
  by about 6 fF. How much that shifts their read signal is not measured, and no dummy line stands
  at the edges.
- WLEN does not wait long enough for the predecoded lines of the whole row decoder: on the whole
  tile WL15 rose 18 to 23 ps late in a read after row 0 (section Read bench), though WL0 showed no
  glitch. The trimmed decoder does not show it, and no bench measures that margin.
- Row decoder, section Floorplan says the tile places the decoder against the array. The tile
  leaves the channel between them, and the word lines cross it on 15.19 um of Metal1.
