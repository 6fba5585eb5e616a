Design review
=============

The plan was reviewed before any cell was drawn. Each finding below names the case that failed, its
severity, what was done about it and the test or run that covers it. Where the covering part is not
built yet, the row says which part will carry it, and the item is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With a 0.30 um access device, a pull-down as narrow as the access device still leaves well over
       120 mV of read noise margin, so the planted fault does not fail ``read_snm``.
     - serious
     - None in the design. Widening the access device to catch the fault would cost noise margin, area
       and current. The fault is listed as a miss with its figures.
     - Fault ``bitcell_pulldown_equals_access`` in ``signoff/tile.toml``. It survives at all seven
       corners, 170 mV at ff_125 (run of 2026-12-23), and stands in ``signoff/pending``.
   * - R2
     - After an idle cycle the shared mirror gate line (about 0.6 pF) recharges from the reference
       alone, and the tail is nearly off at sense time.
     - serious
     - The reference and the mirror gate line stay biased while PD is low, and each slice switches its
       tail with a series NMOS.
     - ``sense_bias`` keeps the bias on while PD is low. The ``sense`` bench times the tail switch
       (0.22 to 0.32 ns to settle within 10%) and the wake-up after PD falls (0.44 to 0.62 ns), run of
       2026-12-24. The ``pattern`` bench's read after two idle cycles is not built yet.
   * - R3
     - At a tail current times Rc of 0.8 V the quarter-tail fault still reaches 100 mV of SO, and the
       read bench can only probe labelled nets.
     - serious
     - Tail current times Rc is held between 0.3 and 0.45 V, the read bench leaves no value when SO never
       crosses, and the tile labels its probed nets.
     - The ``sense`` bench gives I Rc of 0.337 to 0.412 V (run of 2026-12-24), held by the own row
       ``sense_tail_times_rc``. The trimmed tile brings out WL15, SE, SO3, SOB3, CD3 and CDB3 as
       ports, which lvs holds. Fault ``hbt_tail_quarter`` leaves no read delay at tt_125 and
       ss_125 and 1.15 ns at ff_125 (doc/tile.rst, section Read bench).
   * - R4
     - The pattern fault simulates seven corners in turn and the CI time does not close.
     - serious
     - One 80 ns pattern run must take at most 3 minutes on one core, or the pattern bench runs on a
       trimmed array.
     - The pattern bench, timed when it is written. Not built yet.
   * - R5
     - With no cell current the loads and Y switch add nothing to the nulled CD voltage.
     - serious
     - The offset bench draws the read current from both data lines and searches at least 20 mV each
       way.
     - The ``offset`` bench on ``column_slice``. Not built yet.
   * - R6
     - During writes the selected Y switch lets the CD load pull CD down by 0.2 V.
     - minor
     - Every Y_B stays high during writes and SE is not fired.
     - The control block and the ``pattern`` bench. Not built yet.
   * - R7
     - Half-selected data lines swing towards ground during writes and recover in about 0.4 ns.
     - minor
     - The budget text is corrected, and the pattern reads right after a write to the same column.
     - The ``pattern`` bench. Not built yet.
   * - R8
     - An unwritten 6T cell starts at its metastable point with 16 to 24 uA of crowbar current.
     - minor
     - Every bench starts the cells from written states. The ``snm`` bench forces the storage nodes and
       needs no initial state.
     - The tile benches. Not built yet.
   * - R9
     - Below a bitcell width of 3.75 um the eight npn13G2 units stack in one column.
     - minor
     - The bitcell is 3.80 um wide, so four columns give 15.2 um.
     - ``tests/test_bitcell.py`` checks the width, and ``tests/test_hbt_sense.py`` checks that
       ``hbt_sense`` is exactly four bitcells wide with its eight units two abreast.
   * - R10
     - The swing formula printed in the Hitachi paper's section 3 is not a voltage.
     - minor
     - The CD model uses I R1 R3 / (R1 + R2 + R3).
     - The CD model's hand-calculated test. Not built yet.

Second review
-------------

A second reading of the plan raised three more cases. Each holds for the plan, and none of the parts
it concerns is built yet, so each stands on the pending list with its rule.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - item
     - failing case
     - rule
     - evidence so far
   * - S1
     - SE can fire while SO - SOB is still below the latch's offset. Every row passes, because the delay
       row ignores SE, the pattern bench has no mismatch and the offset bench leaves out the latch.
     - SE crosses 50% only after SO - SOB has reached 100 mV at every corner. The ``read`` bench prints
       SO - SOB at SE and compares it with the latch's simulated offset.
     - The ``sense`` bench times the collectors: after CD - CDB reverses from 30 to -30 mV, SO - SOB
       needs 0.23 to 0.35 ns to reach -100 mV (run of 2026-12-24), slowest at 125 C. A timing chain
       that fires SE 0.25 ns after the word line would be early at most corners.
   * - S2
     - The offset bench nulls SO - SOB with the CD voltage, which measures the pair alone. The error
       of the loads and the Y switch is already part of that CD voltage, so it drops out.
     - The bench steers CD with a differential current, records the CD differential at equal currents
       on each sample, and reports the differential at the null minus that value.
     - ``benches/offset_definition.sp`` feeds the extracted slice through ideal loads with a 2%
       mismatch and 50 uA cell currents. On four mismatch samples at tt_125 (``signoff sim
       signoff/tile.toml offset_definition --corner tt_125 --samples 4``, 2026-12-24) the null lies
       at -0.54, 1.79, 1.65 and 2.62 mV whether CD is steered or forced, within 0.11 uV, while the
       loads alone put 2.0 mV on CD at equal currents. Only the difference (-2.52, -0.21, -0.36 and
       0.61 mV) holds the loads' error. The pair alone gives 2.54 mV of sigma at 125 C, so 3.5 mV of
       load and switch error would take the path to 4.3 mV, past the 4 mV row, unseen.
   * - S3
     - If PD were sampled by CLK like the other inputs, the bias would start only at the first edge
       after wake-up, and the first read would sense with a partial tail.
     - PD bypasses the input flops and acts on ``sense_bias`` directly. A tile run lowers PD with CLK
       stopped, waits the datasheet's wake-up time and reads both data values.
     - ``sense_bias`` takes PD directly. The ``sense`` bench gives 0.44 to 0.62 ns from PD falling to
       90% of the tail current (run of 2026-12-24), which is the block's part of the wake-up time.

Review of the change
--------------------

The rules S1 to S3 and the sense amplifier as built went through one more design review, which saw
only the requirements and the change and worked the cases with lumped kit-model decks of its own.
Its numbers come from those decks, not from our extracted cells. Each finding waits for a part that
is not built yet and stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - item
     - failing case
     - severity
     - rule or test for the part that carries it
   * - T1
     - With PD asynchronous, a PD edge or glitch inside a read collapses the tail while SE can still
       fire. A 100 ps glitch cut SO - SOB from 140 to 230 mV down to about 80 mV, and a read with PD
       high strobes almost nothing, so Q may be wrong or left at mid-rail.
     - serious
     - The control block turns the bias off only between reads, filters short PD pulses and holds SE
       while the bias is not ready; the datasheet gives PD setup and hold against CLK. A tile run
       sweeps PD edges and pulses across a read cycle.
   * - T2
     - The 100 mV rule for SE is checked on nominal devices. At 125 C the pair's gain of about 5 turns
       the 30 mV CD floor into 140 to 160 mV of SO - SOB, and an offset of 3 to 4 sigma against the
       data leaves SO - SOB below 100 mV or reaches it far later (0.34 ns at no offset, 0.70 ns at
       3 sigma, at ss_125).
     - serious
     - The read bench applies the SE rule with an offset source of at least 4.5 sigma in series with
       CD. If the rule then fails, tail current times Rc or the CD swing at 125 C must rise.
   * - T3
     - A wake-up time taken from a nominal read is too short, because a nominal read is correct with
       a few millivolts at SE. With RE 0.6 ns after PD falls, SO - SOB at SE was 70 to 90 mV.
     - serious
     - The wake-up time is the shortest wait after which the T2 rule holds, with CLK running and PD
       falling at several phases, plus a margin.
   * - T4
     - The reversal case starts from +30 mV, but CD keeps growing until the word line falls. From
       +200 mV the time to 100 mV at ss_125 grew from 0.34 to 0.46 ns.
     - minor
     - The read and pattern benches read opposite data right after a long read at the corner with
       the largest CD swing, unless CD is equalized between cycles.
   * - T5
     - Fast MOS with slow passives and HBT is none of the seven corners. There the collectors are
       slower while the CMOS timing chain is fast, so SE comes earliest against the slowest pair.
     - minor
     - The SE delay keeps at least 20% margin over the worst checked corner, and the corner-crossing
       study runs ff MOS with wcs passives once.
   * - T6
     - At -40 C the emitter sits near 0.28 V, so a lower CD level starves the mirror. At ss_m40 with
       CD at 0.95 V, tail current times Rc fell to 0.28 V, below the 0.30 V row.
     - minor
     - The sense bench runs at the CD level of the real read once ``column_slice`` sets it, and
       reports the mirror's headroom (Vds less Vdsat, at least 50 mV).
   * - T7
     - A null search with a fixed bracket clips samples outside it and lowers the sigma.
     - minor
     - The offset bench leaves a sample without a value when SO - SOB does not change sign inside
       its bracket of at least 20 mV each way, so the row misses rather than reads low. The ``sense``
       bench already does so with its 25 mV bracket.

The review found these parts holding: the offset definition of S2, the per-instance HBT mismatch
(2.2 mV at 27 C and 2.9 mV at 125 C over 40 samples of its own), the NBIAS kick against the
current budget (11 to 16 fC per read), and tail current times Rc at the nominal CD level.

Review of the landed cells as a column slice
--------------------------------------------

A reviewer who had no part in the design assembled the landed ``bitcell``, ``hbt_sense`` and
``sense_bias`` with lumped stand-ins for the parts not yet drawn (PMOS loads and Y switch at 0.13 um
length, an NMOS write switch, a CMOS write driver and fixed line capacitances) and ran it on the kit's
models at all seven corners. Nothing was extracted. It found the architecture sound and no serious
fault.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The tail current follows any VSS drop between a slice and ``sense_bias``. With the VSS of one
       ``hbt_sense`` raised by a swept source and CD at 1.17 V, I Rc at ss_m40 is 0.338 V and falls
       9.6% per 10 mV, so 11.9 mV takes it under the 0.30 V own row. A hand estimate for the landed
       0.40 um Metal1 rail, four slices and the array's read currents gives 17.6 mV at the far slice.
     - minor
     - The sources of the tail mirror and of the reference diode return on VSSA, a 2.0 um Metal2 line
       across both cells that carries only the tail currents, with the bulk still on VSS. The tile
       joins VSSA to VSS once, beside ``sense_bias``. By hand the four tails drop 1.63 mV along the
       line to the far slice.
     - The ``sense`` bench's rows ``sense_tail_rc_vss20`` (slice VSS 20 mV up, 0.345 to 0.418 V)
       and ``sense_tail_rc_vssa_drop`` (VSSA 1.7 mV up, 0.331 to 0.408 V), run of 2026-12-24, and
       ``tests/test_sense_hand.py``. The old tails gave 0.274 to 0.367 V in the first case
       (``signoff sim signoff/tile.toml sense`` before the change). The extracted drop of the
       drawn tile's VSSA line, feed included, is 1.913 mV at the far slice
       (``buckle_rows.analysis.vssa_drop``, 2026-12-25), and the bench now raises VSSA by 1.95 mV.

Two observations of that run change what the loads and SE must do:

- Load mismatch is an offset, not a gain error. The minimum-length stand-in loads added 0.67 to
  0.77 mV of sigma to a read (1.34 to 1.54 mV at equal currents on both data lines). The drawn loads
  are therefore 0.30 um long (see the read path note).
- When SO - SOB reached 100 mV, CD - CDB was only 24 to 29 mV, so the 30 mV condition, not the 100 mV
  one, sets the earliest SE.

The same run found that with the loads on during a write the cell did not flip at five of seven
corners, so LOAD_B is high during writes.

Review of the column slice
--------------------------

The column slice, its offset and current benches, the quiet VSSA return, the write driver and the
tile description went through a design review by one reviewer who had no part in them and got the
requirements and the change. The reviewer built and simulated the slice in a copy of the project;
the figures below come from those runs. ``sense_latch`` was not in the slice yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - item
     - failing case
     - severity
     - fix, or the rule for the part that carries it
   * - C1
     - The offset deck left the slice's D and WE inputs floating. The operating point then failed
       at ss_m40, ss_125 and ff_m40 after about 2.4 min each, so offset_sigma and tail_headroom had
       no value there.
     - serious
     - Fixed: every deck of the slice drives every input, and ``tests/test_column_slice.py`` fails
       a deck with an input that meets no source.
   * - C2
     - The current deck put 5 fF on Q, which no device reached without the latch, and the matrix
       was singular at four corners.
     - serious
     - Fixed: the deck loads Q only when the slice has a Q port.
   * - C3
     - The second offset method shares the null and the current sources with the first, so it
       checks only the factor of one half (2.6336 against 2.6365 mV at tt_125).
     - minor
     - The ``offset_check`` bench finds the null again by current steered on CD, which shares no
       source with the first, and agrees within 0.010 mV on 18 samples at three corners. The
       transient read of a written far-row cell is listed in ``signoff/pending``; note that a read
       of 0 and a read of 1 use different halves of the cell, so their midpoint also holds the
       cell's own current mismatch. A null forced in series with the bases cannot be drawn on the
       extracted slice, whose bases are wired inside it.
   * - C4
     - The recorded reason for extracting the slice without wire resistance did not hold: the slow
       operating points came from floating nodes.
     - minor
     - The reason is now the measured cost (five times on the offset sweep, 18 times on the
       current bench) against figures that move by under 3%.
   * - C5
     - D runs on Metal4 at x = 7.4 um, off the sense amplifier's centre. It couples 0.35 fF to CDB
       and 0.12 fF to CD, and a D edge during a settled read moved CD - CDB by 3.0 mV.
     - minor
     - Listed: in a read, D may change only at the clock edge, before the word line rises, and the
       tile's read bench includes a D edge; a balanced route is for the tile's floorplan.
   * - C6
     - Neighbouring data lines couple 8.2 fF, about half of each line's 16 fF. The time to 30 mV of
       CD changed from 120 to 134 ps with the neighbour's pattern, and in a write the floating line
       next to the written one dipped to 0.853 V.
     - minor
     - Listed: the tile's read and pattern benches use the pattern in which the adjacent line
       falls, and the edge columns of a slice see the next slice.
   * - C7
     - The base buses of ``hbt_sense`` run 0.7 um from their own collector buses, 5.5 fF that the
       gain multiplies. Grounding them took CD to 30 mV 21 ps sooner.
     - minor
     - Listed: space or shield the base buses from the collector buses, without coupling a base
       to the other side's collector.
   * - C8
     - The pending list was out of date for the slice, and did not say that the slice has no latch
       or output driver.
     - minor
     - Fixed in ``signoff/pending``.

The review found these holding: drc, lvs (479 devices, 44 ports) and pex of the slice; the offset
search bracket of 38 to 60 mV each way with nulls inside plus and minus 5.3 mV; the tail headroom
of 81 to 156 mV, a lower bound since the on-side base sits higher in a real read; the current
bench's start, which adds about 1% against a second cycle; the F1 cases at all seven corners; and
the write of the far row, 0.22 to 0.35 ns after the word line.

Repairs before the tile
-----------------------

Three items that the column slice left open were closed before the tile is assembled, so that the
tile's read bench measures the final sense amplifier. They change the layout of one cell and two
benches, not the plan, so they had no review of their own.

.. list-table::
   :header-rows: 1

   * - item
     - how it was closed
     - run or test
   * - C7
     - The base buses of ``hbt_sense`` moved from 0.7 to 1.4 um from their own collector buses, with a
       VSS shield on Metal3 between each pair, stacked onto the group's ring. Above the ring the join
       tracks run VSS, CD, CDB, VSS, SOB, SO, VSS, so that no base track lies beside a collector
       track and both sides have the same neighbours. The collector buses end at their loads. The
       coupling of each base to its own collector fell from 5.46 and 5.49 fF to 0.27 and 0.24 fF in
       the sign-off's extraction, and to the other side's collector from 0.50 and 0.12 fF to 0.10 and
       0.08 fF (``doc/sense_amplifier.rst``). On the extracted slice with an ideal 10 ps word-line
       edge, a read of opposite data reaches 41 mV on CD 15 to 21% sooner at every corner and
       100 mV on SO 10 to 12% sooner. Every figure of the plan's read-time table is faster
       (``doc/studies/read_time.rst``). In the swing study the model with the collectors held came
       within 22% of ngspice, against 37% before (``doc/studies/swing.rst``).
     - ``read_time_study`` runs before and after, the swing study and ``signoff run`` (drc, lvs and
       pex of every cell, the swing bench at seven corners), all of 2026-12-24
   * - latch load
     - The ``sense`` bench loads each slice's SO and SOB with its own extracted ``sense_latch`` with
       SE low, in place of 5 fF. Alone, the latch makes the time to 100 mV after a reversal 6% longer
       and the SO settling 10% longer at every corner. Gain, I Rc and offset move by under 0.2%.
     - ``signoff sim signoff/tile.toml sense --samples 0`` with each change alone and both, 2026-12-24
   * - one input
     - ``hbt_wires`` takes the collector load from the tile description (``--tile``), and the swing,
       minimum-swing and read-time studies take a description as well, so a second description
       changes every analysis and study.
     - ``tests/test_hbt_wires.py`` (a description with loads twice as long doubles the load and
       changes the collector mismatch), ``tests/test_cd_step.py`` (the swing study's resized
       description keeps a second description's other sizes)

Review of the control block
---------------------------

The control block, its bench and the slice periphery went through a design review by one reviewer
who had no part in them and got the requirements and the change. The block was then drawn only as
a schematic. The reviewer's written report was not saved in the repository before the machine it
ran on was shut down, so the rows below keep its findings as they were noted while the fixes were
made, without its severities. Figures marked as the reviewer's come from its runs; the others come
from the extracted control bench of 2026-12-25 (``signoff sim signoff/tile.toml control -j 7``).

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - item
     - failing case
     - fix, or the rule for the part that carries it
   * - K1
     - The column selects were decoded after the flops from the read term and the address. In a
       write after a read the address flops switched before the read term fell, and the Y_B of the
       new column dipped to 0.53 to 0.81 V early in the write cycle at every corner (our schematic
       run of 2026-12-24, ``control_signal_errors`` missed).
     - Fixed: the read and the column code are decoded from the inputs ahead of a flop a column and
       a flop of the read, so each Y_B and RE changes once, at clock to Q. ``control_signal_errors``
       is 0 at every corner, and ``tests/test_control.py`` holds one flop a column.
   * - K2
     - The selected Y_B reached 10% of VDD 3 to 41 ps after WLEN rose at the cold corners, since
       WLEN's chain gains more in the cold than the decode behind the flops.
     - Fixed by the same change, which takes the decode out of the path after the clock. The
       select margin is 0.160 (ff_m40) to 0.354 ns (ss_125) on the extracted block.
   * - K3
     - SE now ends at the next rising CLK, so it stays high 0.3 to 0.47 ns into the next cycle
       (the reviewer's figure).
     - Kept, as the plan's fallback for the SE high time. The signal table says so, and the bench
       checks SE against WLEN in each cycle. The tile's read bench reads opposite data in two
       successive cycles, so a latch upset while SE is still high would show there as a wrong Q.
   * - K4
     - The SE chain of three delay stages set SE so late that CLK had to stay high for about 2.0 ns
       at ss_125 (the reviewer's estimate) for SE to be set before WLEN falls.
     - The chain was cut to two delay stages and a pair of inverters, and still meets
       ``control_se_after_wl`` with a ratio of 2.11 (ss_m40) or more. The minimum CLK high time is
       a datasheet figure and waits for the datasheet.
   * - K5
     - WE of the four write drivers came from an ``inv_2``, the slowest of the write pulses to end.
     - Fixed: an ``inv_4``. The write end margin is 0.025 (ff_125) to 0.046 ns (ss_m40).
   * - K6
     - The PD filter has no sharp threshold: a pulse a little shorter than its delay still moves PDF
       part way. The filter time is longest at ss_125, so a width rejected there is not rejected at
       ff_m40. NBIAS reaches 10% 1.2 to 2.0 ns after PD rises (the reviewer's figure).
     - The bench applies a pulse 30% shorter than the filter time of its own corner, and
       ``control_pd_short`` is 0 at every corner. The datasheet must quote the rejected width as
       0.7 times the ff_m40 filter time (0.36 ns) and the power-down delay separately. It waits
       for the datasheet.
   * - K7
     - CLK must stay low for at least about 1.2 ns (the reviewer's estimate). If CKD is still high
       when CLK rises again, WLEN rises without its delay and the reset pulse of the SE latch does
       not come.
     - The minimum CLK low time is a datasheet figure, measured with the datasheet, and waits for
       it.

The plan's review items V1 to V4
--------------------------------

The plan's own design review found four items in the benches' budgets (V1 to V4). Each is carried
as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - item
     - rule
     - run or test that covers it
   * - V1
     - The read bench runs on the trimmed tile at a 20 ps step with KLU and is compared once outside
       CI with the whole extracted tile at 5 ps. The CI table counts the fault copies' builds.
     - ``read`` bench on ``tile_trim``, about 1 minute a corner for both its runs
       (``signoff sim signoff/tile.toml read -j 4``, 2026-12-25); the comparison with the whole
       tile (bench ``read_whole``) and the CI table are in doc/tile.rst, sections Read bench and
       CI time.
   * - V2
     - The views are characterised on the extracted trimmed tile, and clock to Q is checked once
       against the whole tile.
     - Not built: the views wait for their own issue (``tile_views`` rows on the pending list).
   * - V3
     - Every bench starts every storage node, the latches and flops included, from a written state.
     - The ``read`` bench sets ``.ic`` on every bitcell, flop and output latch of the trimmed tile,
       and ``read_bench.check_nodes`` fails the run when one of them is not a net of the extracted
       tile (``tests/test_read_bench.py``). The leakage bench is not written (R8 on the pending list).
   * - V4
     - The SE high time is at least 1.3 times the latch's SE to Q at every corner.
     - The control bench's own row ``control_se_high``: the ratio is 3.03 or more, with 2.98 to
       3.89 ns of SE high time, over the seven corners in the sign-off run of 5314e9a.

Review of the read bench
------------------------

The read bench, its command form and the quarter-tail fault went through a design review by one
reviewer who had no part in them and got the requirements, the plan's sections on operation,
benches and faults, and the change. It worked by reading and ran nothing. It found the step from a
plain deck to a command bench sound, since an element cannot reach a net inside an instance and
the offset source needs a net split, and asked that the plan record the departure.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - item
     - failing case
     - severity
     - what was done
   * - W1
     - Both reads print under the same names, so if one read never reached 100 mV the other read's
       delay would still meet ``read_delay``.
     - serious
     - Fixed: a run in which any timed read misses 100 mV prints no delay at all, so the row is
       missed at that corner (``tests/test_read_bench.py``, both reads in turn). The fault's
       results are given per read.
   * - W2
     - T4 is argued, not run: at 50% duty the lines have the whole low half cycle to recover.
     - serious
     - T4 stays on the pending list until a read with CLK high as long and low as short as the
       datasheet allows exists; the minimum CLK times wait for the datasheet.
   * - W3
     - On the whole tile the predecoded lines settle after WLEN rises, so an old row's word line
       could glitch in a row change, and the trimmed tile, with two row gates, hides it.
     - serious
     - The bench prints the peak of WL0 in each read. Whole-tile runs at ss_125 and ff_m40 are in
       doc/tile.rst, section Read bench. The margin of WLEN over the predecoded lines is on the
       pending list.
   * - W4
     - With L moved from 0.5 to 0.9 um against a 0.5 um reference, a 4.5 um finger gave about a
       third of the tail, not a quarter.
     - moderate
     - Measured with the ``sense`` bench on the patched copy: 0.29 to 0.37 of the tail with
       4.5 um. The patch now draws 3.45 um, which gives 0.220 to 0.267 of the tail over the seven
       corners.
   * - W5
     - The offset source opposed only the second read.
     - moderate
     - Fixed: a third run sets it against the first read and times that read.
   * - W6
     - The offset was 4.5 times a sigma frozen from one run (2.59 mV), so a larger sigma would
       pass unseen. The load table is tied to one extraction in the same way.
     - moderate
     - The offset is now 4.5 times the ``offset_sigma`` row's limit of 4 mV (18 mV), which covers
       every sigma that meets the row. The load table names its run, and remeasuring it after a
       change to the array is listed in doc/tile.rst.
   * - W7
     - The offset rewrite accepted any number of bases on CD3, so a split CD3 would get a partial
       offset.
     - moderate
     - Fixed: the bases on CD3 must be as many as on CDB3, and VSS must be a net of the tile.
   * - W8
     - DLB3 of slices 0 to 2 took the edge line's load, though DL0 of the next slice lies beside
       each.
     - minor
     - Fixed: they take DLB2's figure.
   * - W9
     - Only a rising D edge, a ``cd_peak`` window past the end of the run, only Q3 checked, no
       ``.ic`` on the data, CD and word lines, and no check of the 2 minute budget.
     - minor
     - D now falls at the first clock edge and rises at the second, the window ends with the run,
       and Q of all four slices is checked. The data, CD and word lines start from the operating
       point that the ``.ic`` of the cells, flops and latches gives. The run time is reported, not
       checked, since limits are by count.
