Write driver
============

The write driver of a column slice turns the write data D and the write enable WE into the slice's
two write lines. WD is NAND(WE, not D) and WDB is NAND(WE, D), in static CMOS of sg13_lv_nmos and
sg13_lv_pmos at L = 0.13 um. With WE low both lines sit at VDD. With WE high one line is pulled to
ground, and the write switch of the selected column (``write_switch``, 1.0 / 0.13 um, gate WS)
passes it to its data line: D = 1 pulls WDB and DLB low, so the cell's Q node on the BL side ends
high, and D = 0 pulls WD and DL low. The other line stays at VDD, and its data line reaches about
VDD less an nMOS threshold through the switch. LOAD_B is high during writes, so the data-line loads
do not fight the driver.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - D
     - in
     - write data
   * - WE
     - in
     - 1 drives one write line low, 0 leaves both at VDD
   * - WD, WDB
     - out
     - write lines to the write switches of the slice
   * - VDD, VSS
     - supply
     - n-wells on VDD, substrate on VSS

D must have settled before WE rises. If the two change together, WD can dip for the delay of the D
inverter while WDB falls.

.. list-table:: Devices
   :header-rows: 1

   * - devices
     - W (um)
     - L (um)
     - nets
   * - NAND pull-downs, two in series (data gate on the output side, WE gate on VSS)
     - 4 x 0.50 each
     - 0.13
     - WDB to VSS with gates D and WE, WD to VSS with gates DB and WE
   * - NAND pull-ups, two in parallel
     - 4 x 0.30 each
     - 0.13
     - WDB and WD to VDD
   * - D inverter
     - 0.50 (nMOS), 0.30 (pMOS)
     - 0.13
     - D to DB

Every finger is its own instance in ``schematics/write_driver.sch``, which
``schematics/write_driver.py`` types out from ``DriverSizes``. The four series pairs of each NAND
keep their own middle nodes, as drawn. That makes 34 devices.

Sizing
------

The low side must pull a data line of 16 cells and about 30 fF through the write switch far enough
that the selected cell flips against its 0.30 / 0.13 um pull-up. The pull-ups of the driver only
restore the lines after a write, so they are small.

We sized the pull-downs with the ``write`` bench on the extracted cells, replacing the extracted
driver by its schematic with fewer or narrower fingers. A device of 0.5 um (one finger) did not
flip the cell within the 1 ns word line at ss_125. At 0.6 um the write took 0.89 ns at ss_125, and
at 1.0 um it took 0.62 ns at ss_125 and 0.56 ns at ss_m40. The drawn 2.0 um (four fingers of
0.50 um) is about three times the width where the write fails, and four short fingers a device keep
the cell short.

Layout
------

The cell is 15.20 um wide (four bitcells) and 2.835 um high (43.09 um2). It carries the pitch-column
mark. The nMOS row sits on the VSS rail at the bottom edge and the pMOS row under the VDD rail at the
top, and the gates run on shared poly columns from one row to the other. Between the rows the WE
gates are contacted on a Metal1 row under the WE line and the data gates on a second row above it.
Each NAND's output columns meet on a Metal2 track over each row, and the output's Metal3 pin joins
both tracks on its way to the bottom edge. The D inverter stands between the NANDs. A substrate tie
and an n-well tie sit in each gap between the strips and at both ends. Metal1 keeps 0.10 um inside
the top and bottom edges, and the n-well runs across the whole width up to the top edge, since
nothing lies above this cell.

.. list-table:: Pins (x across the cell, y up from its bottom edge)
   :header-rows: 1

   * - pin
     - layer
     - place
   * - WDB
     - Metal3, 0.24 um wide
     - x = 2.275, from y = 0 to 2.295
   * - D
     - Metal3, 0.24 um wide
     - x = 6.595, from y = 0 to 1.865
   * - WD
     - Metal3, 0.24 um wide
     - x = 9.865, from y = 0 to 2.295
   * - WE
     - Metal2, 0.24 um tall, across the whole width
     - y = 1.285
   * - VSS
     - Metal1 rail
     - y = 0.10 to 0.36
   * - VDD
     - Metal1 rail
     - y = 2.475 to 2.735

The Metal3 pins keep at least 0.5 um from the column edges at x = 3.8, 7.6 and 11.4 um and from the
sides, and the cell draws no other Metal3, so the routing channel below can land its lines on them.

Measured
--------

The ``write`` bench runs the extracted ``write_driver``, one ``write_switch``, one ``dl_load`` with
LOAD_B high and 16 extracted bitcells on the data lines. Capacitors bring each data line to about
30 fF (the cells carry 15 fF of it) and add 3 fF to each write line for the tracks across the slice,
where the three unselected write switches also hang. WE, WS and the selected word line rise at
0.2 ns with 50 ps edges and stay high for 1 ns. One copy writes a 1 over a 0 and a second copy a 0
over a 1, and ``flip_ns`` is the later of the two, from the word line at 50% until the storage nodes
cross. Two more copies hold the node that would rise, so the cell cannot flip and its pull-up keeps
feeding the low write line. ``wd_low_v`` is the higher of their low lines at the end of the pulse. In
the copies that flip, the low line ends 15 to 110 uV above ground, since nothing but leakage flows.

The figures below come from ``signoff sim signoff/tile.toml write`` of 2026-12-24 on the extracted
cells (rc), nominal runs.

.. list-table:: Write bench, extracted cells
   :header-rows: 1

   * - corner
     - flip (ns)
     - margin to 1 ns (ns)
     - held low line (mV)
     - flip, schematic (ns)
   * - tt_27
     - 0.340
     - 0.660
     - 47.0
     - 0.281
   * - tt_m40
     - 0.341
     - 0.659
     - 45.5
     - 0.281
   * - tt_125
     - 0.369
     - 0.631
     - 53.8
     - 0.302
   * - ss_m40
     - 0.407
     - 0.593
     - 39.3
     - 0.336
   * - ss_125
     - 0.442
     - 0.558
     - 46.6
     - 0.363
   * - ff_m40
     - 0.286
     - 0.714
     - 54.6
     - 0.234
   * - ff_125
     - 0.321
     - 0.679
     - 64.6
     - 0.261

``tests/test_write_hand.py`` checks every corner of that run (the table in
``tests/cases/write_figures.csv``). The held low line must lie within 25% of the pull-up current
times the pull-down's on-resistance, from the bench's lone kit devices: a 0.30 / 0.13 um pMOS with
0.8 V across it and R W / L of a 1.0 / 0.13 um nMOS at 50 mV, scaled to two devices of four 0.50 um
fingers in series. In that run the level came out 1.01 to 1.11 times the divider. The flip time must
lie between 0.9 and 1.5 times that of the same bench on the schematics
(``signoff sim signoff/tile.toml write --schematic``), and it came out 1.21 to 1.23 times, which is
what the extracted wiring of the cells costs.

In the held copies the data line sits at 0.080 V (ss_m40) to 0.133 V (ff_125) while the pull-up
feeds it. A DC sweep of the extracted bitcell alone (kit models, outside signoff) flips the cell once
its bit line falls below 0.317 V (ss_m40) to 0.381 V (ff_125), so the driver and the switch keep the
line 0.24 to 0.26 V under that level at every corner.
