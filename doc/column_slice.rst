Column slice
============

``column_slice`` holds four columns of the array over the read and write path that they share, and
at its foot the flop of its write data and the output driver of its Q. It is exactly four bitcells
wide (15.20 um), and the tile places one slice for each bit of the word. The cells stack from the
bottom as follows.

.. list-table:: Stack, from the bottom
   :header-rows: 1

   * - part
     - height (um)
     - notes
   * - ``flop`` row
     - 2.60
     - upside down, its VDD rail on the bottom edge
   * - ``output_driver`` row
     - 2.60
     - shares the VSS rail of the flop's row, and its VDD rail meets the latch's
   * - ``sense_latch``
     - 24.36
     - its VSS rail meets that of ``hbt_sense``, which is tapped through it, because the sense
       amplifier's VSSA line lies just above its own rail on Metal2
   * - ``hbt_sense``
     - 50.77
     - bases on CD and CDB on Metal3 up to its top, outputs SO and SOB on Metal3 buses that end at
       its loads
   * - ``cd_load``
     - 2.86
     - shares the VDD rail at the top of ``hbt_sense``
   * - Y_B channel
     - 1.94
     - select lines Y_B0 to Y_B3 on Metal1
   * - ``y_switch`` x 4
     - 4.18
     - CD and CDB tracks on Metal3 across the slice
   * - gap
     - 0.03
     - keeps LOAD_B 0.22 um from the Y switches' VDD rail (M1.e)
   * - ``dl_load`` x 4
     - 6.18
     - LOAD_B on Metal1 across the slice
   * - gap
     - 0.12
     - keeps the loads' VDD rail 0.22 um from the first row's (M1.e)
   * - ``bitcell``, 16 rows x 4
     - 41.60
     - rows mirrored in pairs: the first row has its VDD rail at the bottom
   * - WS channel
     - 1.94
     - select lines WS0 to WS3 on Metal1
   * - ``write_switch`` x 4
     - 2.88
     - WD and WDB tracks on Metal3 across the slice
   * - gap
     - 0.03
     - as under the DL loads
   * - ``write_driver``
     - 2.835
     - DQ and WE to WD and WDB

The slice is 144.925 um high. The write path sits at the far end of the bit lines, so the read
path from the array to the latch is as short as the stack allows, and the write data DQ is the only
line that runs nearly the whole height, on Metal4 at x = 7.4 um from the flop's Q to the write
driver. Each column's Y switch and write switch have their own gate bar. A Metal2 jumper takes each
bar to its own line in the channel below it. The other routes are:

- SO and SOB fall on Metal4 from where their buses begin in ``hbt_sense`` to the latch's inputs.
- CD rises on Metal3 from the bus of ``cd_load`` to the lower track of the Y switches.
- CDB crosses that track on Metal4 to the upper one.
- WDB falls on Metal3 from the driver to the upper track of the write switches.
- WD crosses that track on Metal4 to the lower one.
- A pair of Metal5 straps (VDD at x = 1.0 um, VSS at x = 1.9 um in each column) runs the whole
  height. It is tapped on every rail wherever the Metal2 to Metal4 pads keep their spacing to what
  lies there; a VSS tap may sit up to 1.4 um beside its strap on a Metal5 stub. The array's VSS
  lines on Metal2 are tapped in the first and last rows. The drawing fails if a rail has no tap
  or a strap meets no rail.

Periphery
---------

The two rows at the foot are mirrored as the decoder's rows are. The flop's row stands upside down
with its VDD rail on the bottom edge, and the output driver's row shares its VSS rail and meets the
latch's VDD rail at y = 5.20 um. The flop sits at x = 0 and the driver at x = 9.31 um, so that the
driver's input pad lies under the latch's Q. Each row's rails, n-well and top implant band run on from
its cells to both edges of the slice, as a neighbour in the same row would draw them, so the rows are
exactly 15.20 um wide and slices abut there as the cells of a row do. The routes are:

- D reaches the flop's input through the landing that the row decoder uses (Via1, Via2 and Via3
  between the flop's Metal3 tracks) and falls on Metal4 at x = 3.33 um to the bottom edge.
- CK leaves the flop's clock pad on a Metal1 stub to x = 0.40 um, left of the flop's devices, and
  falls on Metal2 to the bottom edge.
- The flop's Q rises to Metal4 on its own drain bar and runs left at y = 1.35 um to the write data
  line at x = 7.4 um.
- The latch's Q (QL) falls on Metal3 from the latch and lands on the driver's input pad.
- The driver's output leaves its drain bar on Metal1 through the gap of its last rail column, rises
  to Metal4 at x = 14.40 um, right of both rows' devices, and falls to the bottom edge.

The VDD rail on the bottom edge has its pads half a pad above the edge, over Via1 at the rail's
centre, so that nothing of the slice lies below y = 0. The strap taps find three places on it and one
on the shared VSS rail (x = 13.3 um), where the flop's Metal2 and Metal3 leave room.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - WL0 to WL15
     - word lines, on the bitcells' Metal1
   * - DL0 to DL3, DLB0 to DLB3
     - data lines, brought out for the benches on Metal2 in the WS channel
   * - LOAD_B, Y_B0 to Y_B3, WS0 to WS3
     - DL loads on when low; column select of the Y switches (low) and of the write switches (high)
   * - CD, CDB, SO, SOB
     - common data lines and sense outputs, brought out for the benches
   * - RE, NBIAS, VSSA
     - tail switch, bias line and quiet return of the sense amplifier
   * - D, CK
     - write data into the flop and its clock; D on Metal4 at x = 3.33 um and CK on Metal2 at
       x = 0.40 um, from the bottom edge
   * - WE
     - write enable of the write driver
   * - SE
     - strobe of the latch
   * - Q
     - output of the output driver, on Metal4 at x = 14.40 um from the bottom edge
   * - VDD, VSS
     - on the Metal5 straps

Inside the slice, DQ joins the flop's Q to the write driver's D, and QL the latch's Q to the
driver's input. The latch's QB keeps its name. The slice passes drc, lvs (550 devices and 47 ports,
with device sizes, every leaf cell flattened) and pex, and the geometry check, in
``signoff run signoff/tile.toml --only drc,lvs,pex -j 3`` of 2026-12-24 on this branch.

Trimmed slice
-------------

The trimmed tile uses ``column_slice_trim``, the slice drawn with two bitcell rows
(``column_slice.draw(..., rows=2)``, one row for each address in ``KEPT`` of
``buckle_rows/trim.py``). Everything else in the stack is the whole slice's, so the trimmed slice is
15.20 um wide and 108.525 um high, 36.40 um (14 rows) less than the whole one. Its word lines are
named by place, WL0 and WL1, at the same heights as in the whole slice, and the tile joins WL1 to
the decoder's WL15. The ports are the whole slice's with only those two word lines.

The netlist ``schematics/column_slice_trim.spice`` is typed by ``schematics/column_slice.py --rows 2
--name column_slice_trim``, and ``make`` builds the GDS and the LVS netlist beside the whole slice's.
The trimmed slice is clean in ``make check-geometry`` (column pitch, guard rings, centroids).

.. list-table:: ``column_slice_trim``, ``signoff run signoff/tile.toml --only drc,lvs,pex -j 2`` (2026-12-25)
   :header-rows: 1

   * - check
     - result
   * - DRC
     - no violation
   * - LVS
     - 214 devices and 33 ports match, in the configured port order
   * - PEX
     - 368.8 fF of wiring capacitance

Extraction
----------

The slice is extracted with wire capacitance and no wire resistance (``parasitics = "c"``). In the
review of the slice, the offset bench's sweep ran about five times slower with resistance (14.6
against 3.1 s for 9 DC points and 2 operating points at tt_27), and the current bench 18 times
slower (106 against 6 s at ff_m40), which would put the 280 offset runs at about half an hour on
eight cores. The figures moved little: CD level 1.1245 against 1.1278 V, read swing 71.94 against
71.77 mV, slice current 0.2884 against 0.2960 mA at ff_m40. The wires of the read path measure 23
to 55 ohm against kilohm devices. The leaf cells' own benches run with resistance, and the VSSA
drop has its own sense-bench case.

Offset
------

The ``offset`` bench selects column 0 with no word line high and draws the same read current from
DL0 and DLB0. That current comes from a read stack of the bitcell's access and pull-down devices
at the data lines' level, because a whole cell with its word line high can settle at its
metastable point in an operating point. One DC sweep then steps a steering current from DLB0 to
DL0 in 1.25 uA steps over plus and minus 25 uA. That is at least 37 mV of CD differential each way
at every corner. The offset is the CD differential where SO - SOB crosses zero, less half the one
at equal currents. A sample whose output keeps its sign over the sweep has no value. The last two
steps of the sweep read from DL0 alone and from DLB0 alone. The null less the midpoint of those
two reads is the second method.

Every input of the slice is driven, D, CK and WE included. A floating input left the operating point
without convergence at three corners in the review, and a test now checks every deck for it. CK is
held low, and every slice deck starts the flop holding 0 (``.nodeset`` or ``.ic`` on M, MB, S and SB),
so the write driver sees 0 on DQ as it saw 0 on D before the periphery was drawn.

.. list-table:: Offset bench, ``signoff run signoff/tile.toml`` of 2026-12-24 on the shielded sense amplifier, 40 samples
   :header-rows: 1

   * - corner
     - offset sigma (mV)
     - second method (mV)
     - CD level (V)
     - tail headroom (mV)
   * - tt_27
     - 1.94
     - 1.94
     - 1.128
     - 117
   * - tt_m40
     - 1.51
     - 1.51
     - 1.137
     - 98
   * - tt_125
     - 2.57
     - 2.57
     - 1.122
     - 143
   * - ss_m40
     - 1.49
     - 1.49
     - 1.147
     - 115
   * - ss_125
     - 2.54
     - 2.55
     - 1.132
     - 156
   * - ff_m40
     - 1.53
     - 1.54
     - 1.128
     - 81
   * - ff_125
     - 2.59
     - 2.59
     - 1.115
     - 128

Every row meets the 4 mV limit, and the worst is 2.59 mV at ff_125. The run before the base buses
were shielded gave 1.45 to 2.49 mV. Sample by sample the two runs correlate by 0.94 at tt_27 and
ff_125. The offset is a DC figure, which the shields' capacitance does not move, and the slice is
extracted without wire resistance. The devices of the extracted slice come in another order since
the change (``signoff extract`` of both layouts), and the fixed seeds give them other draws. The
``sense`` bench, whose extracted ``hbt_sense`` kept its order, gives the pair's offset sigma of
before to the digits quoted in ``doc/sense_amplifier.rst``. On each of the
280 samples the two methods agree within 0.012 mV. ``tests/test_slice_hand.py`` holds them to 0.02 mV plus 5%,
with the values in ``tests/cases/offset_samples.csv``. The two share the null, so the
``offset_check`` bench finds the null again with the current steered between CD and CDB, which
shares no source with the first, and takes the midpoint of the one-sided reads from it. It is run
outside CI (``signoff sim signoff/tile.toml offset_check --corner C --samples 6`` at tt_125, ss_m40
and ff_125). On those 18 samples it agrees with the offset bench within 0.010 mV, and each
one-sided read swings CD the right way by 46 to 88 mV, within 15% of the ``loads`` bench's swing
(``tests/cases/offset_check.csv``). The tail headroom is the mirror's drain
voltage less the Vdsat of a lone finger of the mirror at the same gate voltage, at equal read
currents. It is at least 81 mV (ff_m40) against the 50 mV own row.

Current
-------

The ``current`` bench starts from written cells (``.ic`` on every storage node and line) and runs
one 5 ns cycle. RE rises at 0.1 ns, word line 0 at 0.2 ns and SE at 1.0 ns. The word line falls at
2.5 ns, and RE and SE follow 0.1 ns later. Three more ``hbt_sense`` share the bias line, and Q
drives 10 fF. The slice's VDD current is averaged over the cycle.

.. list-table:: Current bench, ``signoff run signoff/tile.toml`` of 2026-12-24 on the shielded sense amplifier
   :header-rows: 1

   * - corner
     - average (mA)
     - during the read (uA)
   * - tt_27
     - 0.292
     - 540
   * - tt_m40
     - 0.290
     - 534
   * - tt_125
     - 0.289
     - 541
   * - ss_m40
     - 0.242
     - 455
   * - ss_125
     - 0.245
     - 460
   * - ff_m40
     - 0.342
     - 633
   * - ff_125
     - 0.335
     - 625

The slice draws at most 0.342 mA (ff_m40), against the 1.5 mA limit. By hand, the four cells of
the row (the ``loads`` bench's cell current), the tail (the ``sense`` bench's) and the latch with
SE high (its ``latch_supply`` row, 15 to 56 uA) give the current during the read within 0.7 to
1.6%. Over the cycle, the cells and the tail each taken for the time they flow, and the charge of
one strobe of the latch (its ``latch_charge`` row, 184 to 245 fC), give the average 3.1 to 5.4%
under the bench, whose edges and recovery add charge. ``tests/test_slice_hand.py`` holds both
within 15% at every corner, with the figures in ``tests/cases/slice_figures.csv``.

The offset and current tables above come from the run before the periphery was drawn.

Benches with the periphery
--------------------------

We ran ``signoff sim signoff/tile.toml offset current swing --corner tt_27 -j 3`` on 2026-12-24, once
on the slice before the periphery (commit 6d14748) and once with it, and again with ``--samples 0``.
The offset sigma below comes from the sampled runs and every other figure from the nominal runs, which
the sampled runs repeat.

.. list-table:: tt_27, before and with the periphery
   :header-rows: 1

   * - figure
     - before
     - with the periphery
   * - offset bench: CD level (V), tail headroom (mV), CD of a read on DL0 alone and on DLB0 alone (mV)
     - 1.1278, 117.08, -71.768 and 71.768
     - the same to every printed digit
   * - offset sigma, 40 samples (mV)
     - 1.940
     - 1.792
   * - slice supply, average (mA)
     - 0.29219
     - 0.29385
   * - current during the read (uA)
     - 540.14
     - 549.90
   * - idle current (uA)
     - 0.5619
     - 0.5631
   * - swing bench: read from rest, read of opposite data (ps)
     - 18.315, 108.199
     - 18.336, 108.215
   * - swing bench: CD at 30 and 41 mV, SO at 100 mV, read from rest (ps)
     - 91.08, 143.36, 108.94
     - 91.10, 143.36, 108.91

The swing bench's levels, swings, read network and device capacitances, and the CD model's own
figures, did not move. Its read times moved by 0.04 ps or less, a fiftieth of the deck's 2 ps step,
because DQ, which crosses ``hbt_sense`` on Metal4, is now held by the flop's output inverter where D
was held by an ideal source. With a 0 V source on DQ inside the extracted slice (ngspice by hand),
the read times came back to the earlier values to every printed digit.

The offset sigma moved because the extracted slice lists its devices in another order once the 36
devices of the periphery are in, and the fixed seeds give draws by that order. With the devices of
the new netlist put back in the old order and the periphery last, the same 40 sample decks gave
1.947 mV (ngspice by hand, not kept in the repository). Single samples still differ by up to
0.11 mV, which we did not trace.

The current moved because the latch starts at its metastable point in the ``current`` bench. QL sits
at 0.63 V in the operating point, so the driver's first stage conducts until SE resolves the latch
(QL falls through 0.6 V at 1.62 ns), and then X rises into the four-finger stage and Q falls through
0.6 V at 1.75 ns. In a hand run with QL started at 0 and QB at VDD, the average fell to 0.2839 mA and the
current during the read to 528.4 uA, so the unresolved latch costs more than the driver does. The
benches still leave the latch unwritten, as before. The idle current rose by the leakage of the flop
and the driver, 1.2 nA.
