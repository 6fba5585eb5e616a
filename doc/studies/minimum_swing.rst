Minimum CD swing
================

The Hitachi paper (A 7 ns/350 mW 16Kb Hi-BiCMOS Static RAM, section 3 and Fig. 5) set its 20 mV CD
swing from the spread of the read signal. The threshold mismatch of its NMOS data-line loads let a
read of 20 mV on average land anywhere from 10 to 30 mV, and its bipolar sense amplifier detected
5 mV. We set our minimum the same way, from a Monte Carlo of our read path, and check that the
chosen swing clears it at every corner.

Monte Carlo
-----------

``buckle_rows.analysis.mismatch`` runs the read network at schematic level, typed from the tile
description: the data-line load pair with its dummies, the Y switch, the write switch and the three
unselected Y switches (both off), and the CD load pair with its dummies. A read stack of the bitcell's
access and pull-down devices on each data line draws the read current. Each sample is one ngspice
run on one thread under its own seed (``.option seed``, seeds 1 to N), with the corner's MOS mismatch
section of the kit (``cornerMOSlv.lib``, ``mos_tt_mismatch`` and so on). Every device outside the
studied groups is given ``mm_ok=0``, so the kit draws the load pairs and the selected Y switch alone.
A sample first reads 0 (the stack on DL) and then 1 (the stack on DLB), and records the CD signal of
each read with the sign of its data.

The sense amplifier resolves a CD differential of

.. math::

   D = k \left( \sigma_{pair} + \frac{\sigma_{latch}}{G} \right), \qquad k = 4.5

where sigma_pair is the offset sigma of the pair with its loads and tail (``sense_offset_sigma``),
sigma_latch that of the latch (``latch_offset_sigma``) and G the pair's gain at 30 mV
(``sense_gain``). k is the 4.5 sigma of the SE rule. We take the latch term at k sigma as well, which
is more than a one-sigma latch term would give. The minimum swing is the swing at which the low tail
of the weaker read, its mean less k sigma, still reaches D. Each sample's offset scales with the read
current, so the tail keeps its share of the mean as the swing scales, and the minimum is D over that
share. The inputs come from ``sense_offsets.csv``, written by
``python3 -m buckle_rows.analysis.minimum_swing_study sense`` from the values of the ``signoff run``
that ``.ci/run`` made on a clean clone of commit 0b97eaa (2026-12-24).

Results
-------

All figures are from ``python3 -m buckle_rows.analysis.minimum_swing_study study --samples 200`` of
2026-12-24, which wrote ``minimum_swing.csv`` and ``minimum_swing.png``. The chosen swing is the
settled swing of the extracted read path (the ``loads`` bench, ``tests/cases/loads_figures.csv``).

.. image:: minimum_swing.png

.. list-table:: Minimum and chosen swing (mV), loads and Y switch drawn, 200 samples
   :header-rows: 1

   * - corner
     - read signal mean
     - read signal sigma (0 / 1)
     - resolvable D
     - minimum swing
     - chosen swing
     - chosen over minimum
   * - tt_27
     - 71.93
     - 0.468 / 0.463
     - 12.06
     - 12.43
     - 71.57
     - 5.8
   * - tt_m40
     - 62.77
     - 0.401 / 0.396
     - 9.47
     - 9.75
     - 62.42
     - 6.4
   * - tt_125
     - 77.94
     - 0.512 / 0.505
     - 16.36
     - 16.86
     - 77.62
     - 4.6
   * - ss_m40
     - 52.60
     - 0.325 / 0.324
     - 9.60
     - 9.88
     - 52.37
     - 5.3
   * - ss_125
     - 67.36
     - 0.431 / 0.428
     - 16.23
     - 16.72
     - 67.14
     - 4.0
   * - ff_m40
     - 71.99
     - 0.485 / 0.476
     - 9.42
     - 9.71
     - 71.51
     - 7.4
   * - ff_125
     - 84.99
     - 0.583 / 0.572
     - 16.65
     - 17.18
     - 84.59
     - 4.9

The minimum swing is 9.7 to 17.2 mV, highest at 125 C where the pair's offset is largest. The chosen
swing clears it by 4.0 (ss_125) to 7.4 times (ff_m40). At ss_m40, the corner of the smallest swing, it
is 52.4 mV against a minimum of 9.9 mV. The loads therefore stay as they are.

The read signal spreads by 0.32 to 0.58 mV, under 0.8% of its mean, so the low tail keeps 97% of the
mean at every corner. The minimum is set almost entirely by the sense amplifier, 4.5 times the pair's
1.5 to 2.5 mV plus the latch's 4.6 to 6.3 mV over a gain of 4.8 to 7.9. In the paper the loads set it.
Our PMOS loads are 2 x 1.0 / 0.30 um a side in the linear region, and their mismatch moves a read by
under 0.8%.

With the read stacks drawn as well (``--vary loads,switch,cell``), each read spreads by 2.6 to 3.2 mV,
because the cell's own current varies by about 4%. The minimum swing then rises to 11.7 to 20.2 mV
and the chosen swing clears it by 3.3 (ss_125) to 6.1 times (``cell_`` columns of the table). That is a
read of a single weak cell, which the paper's measured histogram also held.

Against the paper, our minimum is 10 to 17 mV where theirs was 20 mV, and our chosen swing of 52 to
85 mV is two and a half to four times theirs. The larger swing is not needed for the offset. It comes
from the specification's cd_at_sense row (30 mV when SE fires), from the CD level that the HBT
pair's headroom needs, and from the loads' own offset, which falls with longer devices. The swing study
(``swing.rst``) shows that a read from rest gains almost nothing from a smaller swing.

Check against the offset bench
------------------------------

The offset that loads and Y switch add to a read is the midpoint of a read of 0 and a read of 1,
(read0 - read1) / 2 in CDB - CD terms. Its sigma from the Monte Carlo is compared with a second
simulation: the ``offset`` bench on the extracted ``column_slice``, with the kit's mismatch left on the
slice's loads and Y switches alone. ``python3 -m buckle_rows.analysis.minimum_swing_study check`` takes
one sample folder of ``signoff sim signoff/tile.toml offset --samples 2``, gives every other MOS
``mm_ok=0`` and the HBT, resistor and capacitor sections without mismatch, and reruns it under seeds 1
to 100. It finds exactly the 38 loads, dummies and Y switches of the slice, or stops.

.. list-table:: Offset sigma from loads and Y switch (mV)
   :header-rows: 1

   * - corner
     - Monte Carlo, 200 samples
     - offset bench on the slice, 100 samples
     - ratio
   * - tt_27
     - 0.353
     - 0.349
     - 1.012
   * - ss_125
     - 0.327
     - 0.319
     - 1.025

We accept a ratio within 0.8 to 1.25. A sigma from N samples scatters by about 1 / sqrt(2 (N - 1)) of
itself, 5.0% at 200 samples and 7.1% at 100, so the ratio of two independent estimates scatters by
8.7%, and 20% is 2.3 of those. The two simulations draw the same kit figures but in different
circuits, one at schematic level with a read stack and a direct reading of CD, the other extracted
with its HBT pair and a steered null, so a factor of 2 or a swapped side would show. Both land within
2.5%. The ``loads`` bench's own sigma, on the extracted leaf cells with the write switch drawn too,
is 0.34 and 0.32 mV at these corners over its 40 samples.

CI form
-------

``tests/test_mismatch.py`` runs eight samples at tt_27 and at ss_m40 on every CI run. It checks that
the seeds repeat, that the read signal lands within 3% of the ``loads`` bench's swing, and that the
bench's swing clears the minimum found from those eight samples.

Limits of the study
-------------------

- The Monte Carlo runs at schematic level, without the wiring of the extracted cells. The extracted
  loads add 0.10 to 0.17 mV of fixed offset (``read_path.rst``), and the offset bench's mean above was
  under 0.01 mV.
- The bases' current (about 0.2 uA a side) is left out of the Monte Carlo.
- The sense amplifier's figures are those of one signoff run over 40 samples each, whose sigmas
  scatter by about 11%.
