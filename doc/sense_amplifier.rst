Sense amplifier and bias
========================

``hbt_sense`` resolves the small differential on the common data lines. Its bases sit on CD and CDB,
its rppd collector loads give SO and SOB, and a mirror device under a series switch sets its tail
current. ``sense_bias`` holds the reference of that mirror and sits once in the control block, where
it feeds the tails of all four slices on one NBIAS line. The tail sources and the reference diode
return on their own line, VSSA, which carries no array current (see Quiet return below).

.. list-table:: Devices of hbt_sense
   :header-rows: 1

   * - device
     - size
     - nets
   * - QA1 to QA4
     - npn13G2, Nx = 1, each its own instance
     - collector SOB, base CD, emitter E
   * - QB1 to QB4
     - npn13G2, Nx = 1, each its own instance
     - collector SO, base CDB, emitter E
   * - RA, RB
     - rppd, 1 x 7.3 um (1.95 kilohm at 27 C, typical)
     - VDD to SOB and SO
   * - MSW
     - sg13_lv_nmos, 2 x 5 / 0.13 um
     - E to T, gate RE
   * - MT1, MT2
     - sg13_lv_nmos, 5 / 0.5 um each, with a dummy at each end
     - T to VSSA, gate NBIAS, bulk VSS

.. list-table:: Devices of sense_bias
   :header-rows: 1

   * - device
     - size
     - nets
   * - XMPS
     - sg13_lv_pmos, 4 x 8 / 0.13 um
     - VDD to RT, gate PD
   * - XRREF
     - rppd, 1 x 12.5 um (3.28 kilohm at 27 C, typical)
     - RT to NBIAS
   * - XMREF1, XMREF2
     - sg13_lv_nmos, 5 / 0.5 um each, diode-connected
     - NBIAS to VSSA, bulk VSS
   * - XMPDN
     - sg13_lv_nmos, 0.5 / 0.13 um
     - NBIAS to VSS, gate PD

The CD side drives SOB, so SO - SOB has the sign of CD - CDB. The reference is as large as one tail
(1:1), because a smaller reference recovers the NBIAS line too slowly after the tails switch on. Rc
and Rref are both 1 um wide, so their ratio holds over the resistor corners and the product of tail
current and Rc stays inside the 0.30 to 0.45 V window of design review R3.

.. list-table:: Ports
   :header-rows: 1

   * - cell
     - ports, in netlist order
   * - hbt_sense
     - CD CDB SO SOB RE NBIAS VSSA VDD VSS
   * - sense_bias
     - PD NBIAS VSSA VDD VSS

Quiet return
------------

The tail mirror compares the gate-source voltage of each tail with that of the reference diode.
With both sources on VSS, any VSS difference between a slice and ``sense_bias`` adds straight to
the tail's VGS. The design review's hand estimate put the far slice 17.6 mV up on the slices'
0.40 um Metal1 VSS rail during a read (finding F1), and at ss_m40 I Rc fell by about 10% per 10 mV. The tail sources and the
reference diode therefore return on VSSA, a line that carries only the tail currents. The bulk of
every device stays on VSS, the substrate, so a VSS step now reaches the tail only through the body
effect. The tile joins VSSA to VSS at one point, beside ``sense_bias``, and nowhere else.

We estimated the drop along VSSA by hand for four slices in a row, fed from the left edge of the
first slice:

.. list-table::
   :header-rows: 1

   * - input
     - value
   * - Metal2 sheet resistance
     - 0.103 ohm/sq, the high-end corner of ``libs.tech/magic/ihp-sg13g2-extract.tech``
       (``resist (allm2)/metal2 103`` in milliohm per square, 88 at the typical corner)
   * - line width
     - 2.0 um
   * - slice pitch
     - 15.20 um
   * - tap of each slice
     - 11.91 um from its left edge (middle of the via row on the tail's source bar)
   * - tail current
     - 228 uA, the largest of the seven corners (ff_125)

The stretch up to the first tap carries four tails and each following pitch one tail fewer, so the
far slice's VSSA sits at

    V = (Rs / W) I (4 x 11.91 + (3 + 2 + 1) x 15.20) = 0.0515 x 228e-6 x 138.8 = 1.63 mV

above the joint. The typical sheet gives 1.39 mV, and the ss_m40 tails (158 uA) 1.13 mV. The
``sense`` bench first raised the far slice's VSSA by 1.7 mV. Every 10 um of the same line between
``sense_bias`` and the first slice adds 0.47 mV, so the tile must keep that feed short or wider.

The drawn tile feeds the line from the joint beside ``sense_bias`` through 38.3 um of Metal3 and
Metal4 in parallel, 4 um wide, and 10.4 um of Metal2 and Metal3 along the slices' line
(``doc/tile.rst``). Our extraction of the drawn tile, with 228 uA into the via row of every slice,
puts the far slice 1.913 mV and the first slice 1.027 mV above the joint
(``python3 -m buckle_rows.analysis.vssa_drop``, 2026-12-25, typical sheet of 88 milliohm per
square). The same stretches by hand give 1.987 and 1.072 mV (``tests/test_vssa_drop.py``). The
``sense`` bench now raises the far slice's VSSA by 1.95 mV, and ``tests/test_sense_hand.py`` checks
that this covers the extracted drop and lies within 10% of it.

Layout
------

The cell is exactly four bitcells wide (15.20 um) and 50.77 um high. The eight units sit two abreast
as A B over B A over A B over B A, so both sides share one centroid, inside one substrate ring with
contacts on all four sides. Each column of units carries five Metal3 buses, at -2.6 (SOB), -1.2 (CD),
0 (E), 1.2 (CDB) and 2.6 um (SO) from the emitters, and a VSS shield on Metal3 at -1.9 and 1.9 um
between each base bus and its own collector bus (design review C7, below). Metal2 tracks join the
buses across the columns above the ring and in the tail. Above the ring they run, from the bottom,
as VSS, CD, CDB, VSS, SOB, SO and VSS, so that no base track lies beside a collector track and each
side's track has the same neighbours as the other's. The shields are stacked onto the ring at its
lower and upper sides and join every VSS track. The loads stand above the tracks, each on its own
output bus. The collector buses end at the loads' lower terminals, and only CD and CDB run on to the
top edge, where ``cd_load`` continues them. The tail strips sit between the VSS rail and the RE and
NBIAS lines, which run the full width so that slices abut. The nets E and T are labelled for
benches. ``sense_bias`` is 7.60 x 15.60 um, two bitcells by six.

Base buses and collector buses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first layout ran each base bus 0.7 um from its own collector bus over the whole group and, in
the first column, up past the loads to the top edge. The collector swings against the base at the
pair's gain, so that coupling slowed a read of opposite data (design review C7 and the swing study).
The buses now lie 1.4 um apart with the shield between them. Coupling of each base bus to each
collector bus, summed over the pieces of each net, from the sign-off's extraction of ``hbt_sense``
alone (``signoff extract signoff/tile.toml hbt_sense``, Magic, 2026-12-24) and from our extractor
(``buckle_rows.analysis.extract``) on the same GDS:

.. list-table:: Base-to-collector coupling of hbt_sense (fF)
   :header-rows: 1

   * - pair
     - side
     - before, sign-off
     - before, ours
     - after, sign-off
     - after, ours
   * - CD to SOB
     - own collector
     - 5.455
     - 5.515
     - 0.267
     - 0.267
   * - CDB to SO
     - own collector
     - 5.494
     - 5.556
     - 0.244
     - 0.244
   * - CD to SO
     - other collector
     - 0.116
     - 0.116
     - 0.079
     - 0.079
   * - CDB to SOB
     - other collector
     - 0.499
     - 0.503
     - 0.103
     - 0.103

"Before" is the layout of commit 98085ad. The base's coupling to its own collector fell by a factor of
20 to 23. What is left is mostly where a collector's Metal2 stub crosses under its base bus at
each unit. The old CDB to SOB term came from the join tracks, where the CDB track lay beside the SOB
track. The shields add capacitance to VSS instead: CD and CDB have 7.69 and 7.74 fF to VSS (2.05
and 1.93 fF before), SO and SOB 8.81 and 8.66 fF (3.12 and 3.06 fF), and CD and CDB 3.34 fF each
to E (2.48 before), in the sign-off's extraction. On CD, whose capacitance in a read is about
57 fF, that is the cost of removing a coupling that the gain multiplied about five times. The cell
grew by 1.65 um in height for the three VSS tracks.

.. list-table:: Horizontal lines across each cell (y from the bottom edge)
   :header-rows: 1

   * - net
     - layer
     - y (um)
     - width (um)
     - cell
   * - VSS
     - Metal1
     - 0 to 0.40
     - 0.40
     - both
   * - VSSA
     - Metal2
     - 0.20 to 2.20
     - 2.00
     - both
   * - RE
     - Metal2
     - 6.23 to 6.47
     - 0.24
     - hbt_sense
   * - NBIAS
     - Metal2
     - 6.83 to 7.07
     - 0.24
     - hbt_sense

Each line runs the full cell width and carries its pin. In ``hbt_sense`` the tail strip starts at
1.08 um, 0.08 um above the switch, so that its source bar clears the VSS rail by 0.22 um (M1.e).
Nine Via1 cuts join the source bar to VSSA, and the T track moves up with the strip. In
``sense_bias`` the diode pair, the pull-down, the PMOS switch and both bars moved up by 0.52 um for
the same clearance, and the resistor stays where it was. Neither cell changed its size.

``hbt_sense.draw``, ``hbt_sense.unit_columns`` and ``cd_load.draw`` take the bitcell's sizes
(``bitcell=``, by default ``bitcell.SIZES``), and their width is four bitcell widths.

Both cells pass the kit's DRC deck and LVS with device sizes. The geometry check
(``make check-geometry``) finds the group inside its closed ring with coinciding centroids. The
planted fault that deletes the ring is caught by that check.

Measured
--------

The ``sense`` bench runs the extracted ``sense_bias`` with four extracted ``hbt_sense`` slices on its
NBIAS line. CD and CDB are driven from ideal sources through 1 kilohm and 20 fF. Each slice's SO and
SOB are loaded by its own extracted ``sense_latch`` with SE low, as while a read develops, about
8.8 fF a side (``doc/sense_latch.rst``). The measured slice's VSSA and VSS are brought out through
their own sources. Figures of the shielded layout from ``signoff sim signoff/tile.toml sense
--samples 0`` on 2026-12-24, equal to those of ``signoff run`` of the same day:

.. list-table::
   :header-rows: 1

   * - corner
     - tail (uA)
     - I Rc (V)
     - gain at 30 mV
     - SO at 30 mV (mV)
     - E (V)
     - tail settles (ns)
     - SO settles (ns)
     - 100 mV after reversal (ns)
     - wake-up (ns)
   * - tt_27
     - 191
     - 0.376
     - 6.28
     - 188
     - 0.404
     - 0.255
     - 0.167
     - 0.236
     - 0.515
   * - tt_m40
     - 185
     - 0.361
     - 7.39
     - 221
     - 0.333
     - 0.231
     - 0.180
     - 0.218
     - 0.506
   * - tt_125
     - 196
     - 0.392
     - 5.08
     - 152
     - 0.516
     - 0.297
     - 0.158
     - 0.277
     - 0.549
   * - ss_m40
     - 158
     - 0.337
     - 6.87
     - 205
     - 0.330
     - 0.251
     - 0.193
     - 0.242
     - 0.613
   * - ss_125
     - 169
     - 0.369
     - 4.79
     - 142
     - 0.510
     - 0.319
     - 0.173
     - 0.318
     - 0.617
   * - ff_m40
     - 218
     - 0.385
     - 7.89
     - 236
     - 0.335
     - 0.212
     - 0.167
     - 0.196
     - 0.437
   * - ff_125
     - 228
     - 0.412
     - 5.34
     - 160
     - 0.519
     - 0.275
     - 0.142
     - 0.244
     - 0.490

I Rc is read as the sum of the two collector drops, so it includes the base current lost from the
tail. The emitter sits at 0.330 V at ss_m40, which leaves the switch and the mirror device enough
headroom for 90% of the reference current. The tail current is read in the VSSA lead. That lead no
longer carries the displacement current of the cell's capacitance to VSS, so the tail settles and
wakes 0.02 to 0.04 ns sooner than when it was read in the VSS lead.

Two changes moved the bench's times on 2026-12-24, and runs of each alone (``signoff sim ... sense
--samples 0`` with the bench or the layout of the other case) separate them. The latch in place of
5 fF makes the time to 100 mV after reversal 6% longer and the SO settling 10% longer, at every
corner. The shielded base buses make them 12 to 19% and 19 to 34% shorter, since CD and CDB are
driven through 1 kilohm here and no longer carry the Miller coupling of their own collector bus.
Together the reversal takes 0.196 to 0.318 ns (0.232 to 0.345 ns with the first layout and 5 fF).
Gain and I Rc moved by under 0.2%, and the tail, wake-up and tail settling by under 2%.

Two more cases hold I Rc inside its 0.30 to 0.45 V rows (``sense_tail_rc_vss20`` and
``sense_tail_rc_vssa_drop``). In the first the measured slice's VSS is raised by 20 mV while its
VSSA stays at the bias cell's potential, as a far slice sees the array's read currents. In the
second its VSSA is raised by the line's drop with VSS at the bias cell's potential, the lowest
combination. The table below is from the run with the 1.7 mV estimate; the bench now applies the
tile's extracted 1.95 mV, and the sign-off run of the tile gives its figures. Before the change the tail sources were on VSS, and the first case was run with
``signoff sim signoff/tile.toml sense --samples 0`` on the unchanged cells (2026-12-24).

.. list-table:: I Rc (V) with the VSS differences
   :header-rows: 1

   * - corner
     - nominal
     - VSS + 20 mV, tails on VSS (before)
     - VSS + 20 mV, tails on VSSA
     - VSSA + 1.7 mV
   * - tt_27
     - 0.376
     - 0.320
     - 0.383
     - 0.370
   * - tt_m40
     - 0.361
     - 0.297
     - 0.369
     - 0.355
   * - tt_125
     - 0.392
     - 0.347
     - 0.398
     - 0.387
   * - ss_m40
     - 0.337
     - 0.274
     - 0.344
     - 0.330
   * - ss_125
     - 0.369
     - 0.325
     - 0.375
     - 0.365
   * - ff_m40
     - 0.385
     - 0.320
     - 0.393
     - 0.379
   * - ff_125
     - 0.412
     - 0.367
     - 0.418
     - 0.407

With the tails on VSS, 20 mV took I Rc below 0.30 V at tt_m40 and ss_m40. On VSSA the same step
raises it by 1.5 to 2.3%, because the forward-biased bulk lowers the tail's threshold, and the
line's own drop lowers it by 1.1 to 1.9%.

The input offset of the pair, with its loads and tail, is the CD differential that nulls SO - SOB.
Its sigma over 40 mismatch samples (``signoff run signoff/tile.toml``, 2026-12-24) is 1.89 mV at
tt_27, 1.46 to 1.47 mV at -40 C and 2.53 to 2.54 mV at 125 C. The run of 2026-12-23 gave 1.93,
1.49 to 1.50 and 2.58 to 2.59 mV. The extracted netlist now lists the tail devices in another order,
so the fixed seeds give every instance another draw. These are the pair's own figures. The binding
offset row of the specification also holds the loads and the Y switch, and waits for the
``offset`` bench on ``column_slice``.

Hand checks
-----------

``tests/test_sense_hand.py`` compares the bench's figures of 2026-12-24 (``tests/cases/sense_figures.csv``)
with hand calculations at every corner:

- The gain at 30 mV is compared with I Rc tanh(Vin / 2 VT) / Vin, where I is the simulated tail
  current, Rc comes from the rppd sheet and head resistance of the kit's model and VT from the corner
  temperature. The simulated gain lies 2.3 to 3.1% below it.
- I Rc is compared with the simulated tail current times that Rc and lies 0.2 to 2.9% above it, the
  resistor's temperature drift being left out of the hand value.
- Both VSS cases are compared with the same product, and each must also lie within 5% of the
  nominal I Rc. The VSS case of the old tails (19% low at ss_m40) would have failed both.
- The reference current is compared with (VDD - VGS) / Rref and lies 1.5 to 4.5% below, the drop of the
  PD switch and the resistor's temperature drift being left out of the hand value.
- The bench's VSSA step must be at least the line-drop estimate and within 10% of it.

The comparisons with hand values allow 15%, which catches a factor of 2.

Open points
-----------

- When RE rises, all four tails leave the triode region together and kick NBIAS up by about 0.1 V.
  The tail current peaks at 2 to 2.6 times its final value, and at 125 C SO - SOB overshoots by
  about 10%. A read is not harmed at any corner, since SO - SOB settles within 0.25 ns, but the
  latch timing must allow for it. Steering the tail to VDD while RE is low removed the kick in a
  lumped kit-model run of the sizing study (schematic devices, not kept in the repository), and
  keeps the tail current flowing while PD is low. It changes the topology,
  so it waits for the column slice and its current bench.
- The design review expected 2.4 mV of offset sigma at 125 C for four units a side, and the extracted
  cell gives 2.54 mV. Six units a side gave 2.17 mV in the sizing study's 40-sample run, but need a
  2 by 6 group.
