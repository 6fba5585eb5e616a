Read path loads and switches
============================

A read turns the cell current into a small differential on the common data lines. The selected
cell sinks its current I from one data line, which hangs from VDD on a PMOS load R1 (``dl_load``).
Part of I comes through the PMOS Y switch R2 (``y_switch``) from the common data line, which hangs
from VDD on its own PMOS load R3 (``cd_load``). The CD swing is the DC solution of that two-node
network (design review R10), and its sign follows the data because only one side carries current.

.. math::

   \Delta V_{CD} = \frac{I R_1 R_3}{R_1 + R_2 + R_3}

Every load is on in a read, in the linear region with its gate at 0 V, so it acts as a resistor of
R W / L of about 14.5 kilohm at tt_27 for a 0.30 um device with 50 mV across it. LOAD_B is high
during writes, because with the loads on the cell did not flip at five of seven corners in the
review's lumped run. The write switch (``write_switch``) joins the data lines to the slice's write
lines during writes and is off in a read.

.. list-table:: Devices
   :header-rows: 1

   * - cell
     - devices
     - nets
     - width
   * - ``dl_load``
     - sg13_lv_pmos, 2 x 1.0 / 0.30 um a side as A B B A, and a dummy at each end
     - DL and DLB to VDD, gate LOAD_B; the dummies from DL to VDD with their gates on VDD
     - one bitcell (3.80 um)
   * - ``y_switch``
     - sg13_lv_pmos, 2.3 / 0.13 um a side
     - DL to CD and DLB to CDB, gate Y_B, well on VDD
     - one bitcell
   * - ``write_switch``
     - sg13_lv_nmos, 1.0 / 0.13 um a side
     - DL to WD and DLB to WDB, gate WS
     - one bitcell
   * - ``cd_load``
     - as ``dl_load``, gates on VSS
     - CD and CDB to VDD; the dummies from CD to VDD
     - four bitcells (15.20 um)

Sizing
------

The sizes come from three conditions, worked by hand with R W / L of the kit's lone device and the
landed cell current (58.5 uA at ss_125 to 99.1 uA at ff_m40).

- **Swing.** With R1 = R3 = R and R2 = R / 2 the swing is I R / 2.5. The weakest corner is ss_m40,
  where the loads are lowest and the current is 65 uA. We want about 50 mV there, so that the CD
  differential still passes 30 mV at sense time after the lines' RC delay. This gives R of about
  2 kilohm, which is 2 x 1.0 / 0.30 um of PMOS, and 1 kilohm for the Y switch, which is 2.3 / 0.13 um.
- **Levels.** CD carries the bases of the HBT pair, which need 1.1 V or more. CD sits one swing under
  VDD, so the swing must stay under 100 mV at the strongest corner. ff_125 has the largest swing,
  85 mV by hand.
- **Offset.** A read of 0 and a read of 1 each load one side, so the midpoint of the two is half the
  CD differential at equal currents (design review P2). Its sigma is

  .. math::

     \sigma = \frac{1}{\sqrt 2} \sqrt{\sum_k \left( \frac{\partial \Delta V_{CD}}{\partial \ln R_k}
     \sigma_k \right)^2}

  with sensitivities of dV (R2 + R3) / sum for R1, dV R2 / sum for R2 and dV (R1 + R2) / sum for R3.
  The kit gives every device its own draw of threshold (2.2 mV um over the square root of W L),
  mobility factor (0.33% um over the same), length (2 nm) and width (4 nm). At 0.13 um the length
  term dominates, and a 1.0 / 0.13 load has 2.0% sigma in its resistance against 0.8% for a side of
  two 1.0 / 0.30 fingers. The longer loads take the hand estimate at tt_27 from about 0.85 mV to
  0.37 mV (the review measured 0.67 to 0.77 mV with the shorter ones). Combined with the pair's 2.59 mV at 125 C the path stays near 2.6 mV. The Y switch stays
  at minimum length to keep R2 and the capacitance on CD small. It contributes about a fifth of
  the variance.

The dummies of an A B B A strip share their outer diffusion with side A, so DL and CD carry two off
devices more than DLB and CDB. Their junctions add a little capacitance and leakage to one side.

Measured
--------

The ``loads`` bench runs one extracted ``bitcell``, ``dl_load``, ``write_switch``, ``y_switch`` and
``cd_load`` with Q low, the word line high, LOAD_B and Y_B low and the write switch off. Zero-volt
sources read the cell current and the Y switch current, and R1, R2 and R3 are chords at that
operating point. A second set of the same cells sinks the cell's current from both data lines, and
half of its CD differential is the offset of a read. The figures below come from ``signoff run
signoff/tile.toml --only spec`` of 2026-12-24 on the extracted cells (rc), nominal runs, and 40
mismatch samples for the offset.

.. list-table:: Loads bench, extracted cells
   :header-rows: 1

   * - corner
     - I (uA)
     - R1 (kohm)
     - R2 (kohm)
     - R3 (kohm)
     - DL (V)
     - CD (V)
     - swing (mV)
     - offset sigma (mV)
   * - tt_27
     - 77.8
     - 2.276
     - 1.002
     - 2.233
     - 1.096
     - 1.128
     - 71.6
     - 0.34
   * - tt_m40
     - 79.8
     - 1.955
     - 0.915
     - 1.921
     - 1.108
     - 1.137
     - 62.4
     - 0.29
   * - tt_125
     - 71.1
     - 2.662
     - 1.083
     - 2.613
     - 1.090
     - 1.122
     - 77.6
     - 0.37
   * - ss_m40
     - 64.7
     - 2.056
     - 1.045
     - 2.022
     - 1.120
     - 1.148
     - 52.4
     - 0.24
   * - ss_125
     - 57.7
     - 2.870
     - 1.254
     - 2.817
     - 1.103
     - 1.133
     - 67.1
     - 0.32
   * - ff_m40
     - 97.6
     - 1.794
     - 0.752
     - 1.766
     - 1.098
     - 1.128
     - 71.5
     - 0.34
   * - ff_125
     - 84.5
     - 2.395
     - 0.874
     - 2.355
     - 1.084
     - 1.115
     - 84.6
     - 0.42

The swing is the settled one. It is 52 mV at ss_m40, which leaves room for the RC delay of the lines
before sense time, and CD stays at 1.115 V or more. The swing at sense time comes from the CD model
and the read bench, neither of which is built yet. Combined with the pair's 2.59 mV at 125 C, the
loads' 0.32 to 0.42 mV at 125 C give about 2.6 mV for the path.

The nominal runs show a systematic offset of 0.10 to 0.17 mV on the extracted cells, against 0.00001
mV on the schematic at tt_27 (``signoff sim signoff/tile.toml loads --corner tt_27 --schematic``).
It comes from wiring that differs between the two sides. It is small next to the sigma row, and the
``offset`` bench will see it together with the pair's.

``tests/test_loads_hand.py`` compares every corner of that run with hand arithmetic (the table in
``tests/cases/loads_figures.csv``). R1 and R3 agree within 15% with R W / L of the bench's lone 1.0 / 0.30 um device at 50 mV, R2 with that of
its lone 2.3 / 0.13 um device at 30 mV. The swing and the DL and CD drops agree within 15% with the
network above on those hand resistances and the measured current. The cell current lies within 15%
under the ``cell_current`` bench's figure at a bit line on VDD. The offset sigma must lie between 0.6
and 1.6 times the formula above, with a round |VT| of 0.40 V for the overdrive. In that run the
resistances came out 1 to 9% over hand, the swing 2 to 3% over, and the offset sigma 0.85 to 1.00
times the formula.

The bench leaves out the three unselected Y switches on CD, whose leakage is small, and the base
current of the HBT pair, which is under 1 uA. The ``offset`` bench on
``column_slice`` carries them.

Layout
------

The cells stack in a slice from the array down as ``dl_load``, ``y_switch``, ``cd_load`` and
``hbt_sense``, with ``write_switch`` at the far end of the bit lines (see the column slice note). DL and DLB run on Metal2 over the bitcell's BL and BLB tracks through
every one-bitcell cell, from edge to edge. Metal1 keeps 0.10 um inside the top and bottom edges,
so any of these cells can sit above or below another. The Y switch outputs and the write lines run
across the slice on Metal3 tracks, 0.24 um tall and inset 0.105 um from the side edges, and the
slice joins the four columns' tracks. ``cd_load`` lies between the CD and CDB buses of
``hbt_sense`` and overlaps its top VDD rail.

The load pairs are drawn lying down in their own cell and stood upright, so the gate length runs up
the column. Their gates are marked for the geometry check, which holds side A's and side B's
centroids within 5 nm. Every one of these cells carries a pitch mark on its boundary, and the
geometry check holds its width to one or four bitcells and its DL and DLB pins to the bitcell's
tracks.
