Read-time study
===============

How soon after the word line the extracted ``column_slice`` gives the sense signals that the SE
chain waits for (architecture, section Control and timing): CD - CDB at 30 mV, the signal of the
SE rule, and at 41 mV, 30 mV plus 4.5 sigma of the worst offset, and SO - SOB at 100 mV, the level of
the delay row. It is measured once from rest and once for a read of opposite data.

Bench
-----

The ``swing`` bench (``benches/swing.sp``, typed out by ``benches/slice_benches.py``) carries the
case. It runs the slice extracted with parasitics "c" and the whole sense amplifier, latch and CD
loads, with column 0 selected and the tail on. Row 0 holds 0 and row 15 holds 1 in every column.
Word line 0 rises at 1 ns from rest. At 4 ns it falls as word line 15 rises, which reads opposite
data right after a settled read. Both word lines switch in an ideal 10 ps, so that the times
belong to the slice and not to a driver. Each time runs from the rising word line at 50% to the
first crossing of the level by the new data's differential. A level that a read never reaches
prints no figure and the table says "not reached", while the bench's other figures still count.

``signoff run`` runs this bench at all seven corners in CI, so the figures are printed on every
run. ``python3 -m buckle_rows.analysis.read_time_study run --label NAME [--gds FOLDER]`` runs it
with ``signoff sim`` on the layouts of one folder, and ``... table`` writes ``read_time.csv`` and
``read_time_table.rst`` beside this note from the labelled runs and the plan's table. The script's
tests read cut-down logs in ``tests/cases/``.

Runs
----

- **plan**: the table of the architecture, section Control and timing.
- **before**: the layout of commit 98085ad, whose base buses ran 0.7 um from their own collector
  buses (design review C7), drawn with ``make`` and run on 2026-12-24 with the deck of this note.
  It gives the plan's table to the picosecond at every corner, so the plan's figures came from the
  same measure on the same layout.
- **after**: the base buses 1.4 um from their collector buses with a VSS shield between them
  (``doc/sense_amplifier.rst``, Base buses and collector buses), run on 2026-12-24.

.. include:: read_time_table.rst

Results
-------

Every figure is faster after the change, at every corner. For a read of opposite data, CD - CDB
reaches 41 mV 15 to 21% sooner (249 against 304 ps at tt_27, 373 against 457 ps at ss_m40) and
SO - SOB reaches 100 mV 10 to 12% sooner. A read from rest reaches 30 mV 9 to 18% sooner, 41 mV 13 to
19% sooner and 100 mV of SO - SOB 6 to 7% sooner. The base-collector coupling acted in both reads,
because in each the collectors swing against the bases at the pair's gain. The SO figures gain less:
SO - SOB reaches 100 mV while CD - CDB is still near 100 mV over the pair's settled gain of 4 to 5.5,
so earlier in CD's rise, and the collector nodes' own charging, which the change left about as it
was (the shields put on SO and SOB about what their coupling to the bases took away), is a larger
part of the time.

The slowest requirement of the SE chain, the later of CD at 41 mV and SO at 100 mV in a read of
opposite data, is now 373 ps at ss_m40 (457 before), 342 ps at ss_125 and 192 ps at ff_m40. With the
plan's 30% over it, the chain needs about 0.49 ns at ss_m40 instead of 0.6 ns, and 0.25 to 0.44 ns
at the other corners. The control block's
bench takes this table as its reference.

Limits of the study
-------------------

- The word line is an ideal 10 ps edge. The tile's word driver and the far end of the row add their
  own delay, which the ``wordline`` bench will give.
- The slice is extracted without wire resistance (``doc/column_slice.rst``).
- The bench reads column 0 of one slice. The other columns' data lines are as long, and their Y
  switches sit in the same row.
