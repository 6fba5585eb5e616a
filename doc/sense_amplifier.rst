Sense amplifier and bias
========================

``hbt_sense`` resolves the small differential on the common data lines. Its bases sit on CD and CDB,
its rppd collector loads give SO and SOB, and a mirror device under a series switch sets its tail
current. ``sense_bias`` holds the reference of that mirror and sits once in the control block, where
it feeds the tails of all four slices on one NBIAS line.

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
     - T to VSS, gate NBIAS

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
     - NBIAS to VSS
   * - XMPDN
     - sg13_lv_nmos, 0.5 / 0.13 um
     - NBIAS to VSS, gate PD

The CD side drives SOB, so SO - SOB has the sign of CD - CDB. The reference is as large as one tail
(1:1), because a smaller reference recovers the NBIAS line too slowly after the tails switch on. Rc
and Rref are both 1 um wide, so their ratio holds over the resistor corners and the product of tail
current and Rc stays inside the 0.30 to 0.45 V window of design review R3.

Layout
------

The cell is exactly four bitcells wide (15.20 um) and 49.12 um high. The eight units sit two abreast
as A B over B A over A B over B A, so both sides share one centroid, inside one substrate ring with
contacts on all four sides. Each column of units carries five Metal3 buses (SOB, CD, E, CDB, SO), which
Metal2 tracks join across the columns above the ring and in the tail. The loads stand above the
tracks, each on its own output bus, and the tail strips sit between the VSS rail and the RE and NBIAS
lines, which run the full width so that slices abut. The nets E and T are labelled for benches.
``sense_bias`` is 7.60 x 15.60 um, two bitcells by six.

Both cells pass the kit's DRC deck and LVS with device sizes. The geometry check
(``make check-geometry``) finds the group inside its closed ring with coinciding centroids. The
planted fault that deletes the ring is caught by that check.

Measured
--------

The ``sense`` bench runs the extracted ``sense_bias`` with four extracted ``hbt_sense`` slices on its
NBIAS line. CD and CDB are driven from ideal sources through 1 kilohm and 20 fF, with 5 fF on SO and
SOB. Figures from ``signoff run signoff/tile.toml`` on 2026-12-23:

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
     - 6.29
     - 188
     - 0.404
     - 0.282
     - 0.212
     - 0.266
     - 0.545
   * - tt_m40
     - 185
     - 0.362
     - 7.39
     - 221
     - 0.333
     - 0.259
     - 0.242
     - 0.251
     - 0.537
   * - tt_125
     - 196
     - 0.392
     - 5.09
     - 152
     - 0.516
     - 0.325
     - 0.187
     - 0.306
     - 0.576
   * - ss_m40
     - 158
     - 0.337
     - 6.88
     - 206
     - 0.330
     - 0.281
     - 0.246
     - 0.273
     - 0.657
   * - ss_125
     - 169
     - 0.370
     - 4.79
     - 143
     - 0.510
     - 0.351
     - 0.199
     - 0.345
     - 0.654
   * - ff_m40
     - 218
     - 0.385
     - 7.90
     - 237
     - 0.335
     - 0.238
     - 0.237
     - 0.232
     - 0.460
   * - ff_125
     - 228
     - 0.412
     - 5.35
     - 160
     - 0.519
     - 0.300
     - 0.175
     - 0.273
     - 0.510

I Rc is read as the sum of the two collector drops, so it includes the base current lost from the
tail. The emitter sits at 0.330 V at ss_m40, which leaves the switch and the mirror device enough
headroom for 90% of the reference current.

The input offset of the pair, with its loads and tail, is the CD differential that nulls SO - SOB.
Its sigma over 40 mismatch samples (``signoff run signoff/tile.toml``, 2026-12-23) is 1.93 mV at
tt_27, 1.49 to 1.50 mV at -40 C and 2.58 to 2.59 mV at 125 C. These are the pair's own figures. The
binding offset row of the specification also holds the loads and the Y switch, and waits for the
``offset`` bench on ``column_slice``.

Hand checks
-----------

``tests/test_sense_hand.py`` compares the bench's figures of 2026-12-23 with hand calculations at every
corner. The gain at 30 mV is compared with I Rc tanh(Vin / 2 VT) / Vin, where I is the simulated tail
current, Rc comes from the rppd sheet and head resistance of the kit's model and VT from the corner
temperature. The simulated gain lies 3 to 5% below it. The reference current is compared with
(VDD - VGS) / Rref and lies 1 to 4% below, the drop of the PD switch and the resistor's temperature
drift being left out of the hand value. Both tests allow 15%, which catches a factor of 2.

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
  cell gives 2.59 mV. Six units a side gave 2.17 mV in the sizing study's 40-sample run, but need a
  2 by 6 group.
