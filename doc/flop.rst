Flop
====

``flop`` is the rising-edge D flop of the control block, the row decoder and the column slice. It is
a master-slave pair of transmission-gate latches with clocked-inverter feedback, with its own clock
inverters, an input inverter and a two-finger output inverter. It is drawn in ``buckle_rows/cells/flop.py`` at the common logic-cell
height of 2.60 um, in the frame of ``row_frame.py`` (see ``doc/logic.rst``).

Circuit
-------

D is inverted to DB, which the master's transmission gate passes to M while CK is low. The master
inverter drives MB from M, and a clocked inverter from MB holds M while CK is high. The slave's
transmission gate passes MB to S while CK is high, the slave inverter drives SB, and a clocked
inverter from SB holds S while CK is low. The output inverter drives Q from SB, so Q follows D.

The two clock inverters give CKB and CKI. The master takes CKB and CKI, so it closes one and two
inverter delays after the rising edge. The slave takes CK itself and CKB: its nMOS opens at the edge
and its pMOS one inverter delay later, and its feedback lets go in the same way. In the first version
the slave took CKI and CKB as the master does, so it opened only after both clock inverters, and
clock to Q missed 0.4 ns at the ss corners (see the attempts below).

Because the slave opens before the master has fully closed, a D edge just after CK could run through
both latches. It would have to pass the input inverter, the master gate and the master inverter first,
and the hold search below finds a negative hold time at every corner. At the falling edge the master
opens on CKB, when the slave's pMOS gate closes. In the bench runs D changes 25 ps before CK falls, and
Q moved by at most 2 mV at that edge (ff_m40, ff_125 and ss_125).

The cost is the load on CK. CK now drives the first clock inverter, two gates of the slave and a Metal3
track across most of the cell (4.6 fF of wiring in the extracted netlist). A rising CK drew 7.7 fC
from its source at tt_27, about 6.4 fF. The clock buffers of the control block must be sized for this.

.. list-table:: Devices of flop at the sizes of ``tiles/tile_16x16_m4.py`` (W / L in um)
   :header-rows: 1

   * - devices
     - size
     - function
   * - MNCK1, MPCK1
     - 0.50 / 0.13, 0.60 / 0.13
     - CKB = not CK
   * - MNCK2, MPCK2
     - 0.50 / 0.13, 0.60 / 0.13
     - CKI = not CKB
   * - MND, MPD
     - 0.30 / 0.13, 0.40 / 0.13
     - DB = not D
   * - MNTM, MPTM
     - 0.30 / 0.13, 0.40 / 0.13
     - master gate from DB to M, gates CKB (nMOS) and CKI (pMOS)
   * - MNFM, MNCM, MPFM, MPCM
     - 0.30 / 0.13, 0.40 / 0.13
     - clocked inverter from MB to M, clock gates CKI (nMOS) and CKB (pMOS)
   * - MNM, MPM
     - 0.50 / 0.13, 0.60 / 0.13
     - MB = not M
   * - MNTS, MPTS
     - 0.30 / 0.13, 0.40 / 0.13
     - slave gate from MB to S, gates CK (nMOS) and CKB (pMOS)
   * - MNFS, MNCS, MPFS, MPCS
     - 0.30 / 0.13, 0.40 / 0.13
     - clocked inverter from SB to S, clock gates CKB (nMOS) and CK (pMOS)
   * - MNS, MPS
     - 0.50 / 0.13, 0.60 / 0.13
     - SB = not S
   * - MNQ1, MNQ2, MPQ1, MPQ2
     - 2 x 0.50 / 0.13, 2 x 0.60 / 0.13
     - Q = not SB

The sizes are ``FlopSizes`` in the tile description. The ``latch`` widths set the input inverter and
the clocked inverters, ``gate`` the transmission gates, ``clock``, ``storage`` and ``output`` the
clock inverters, the master and slave inverters and each output finger. The netlist for LVS is
``schematics/flop.sch``, typed out by ``schematics/flop.py`` from the same sizes.

Floorplan
---------

The cell is 14.58 um wide and 2.60 um high. The transmission gates and clocked inverters have split
gates, an nMOS and a pMOS gate on different nets at the same x. Each reaches its contact along a
poly lane just clear of its diffusion, one lane above the nMOS strip and one under the pMOS strip,
with the gate contacts between them. The latch strips therefore keep 1.06 um between them, which
leaves 0.70 um for the nMOS and pMOS fingers together (0.30 and 0.40 um).

The inverters have no split gates, so their strips reach into that channel. They keep 0.31 um from
the well line at y = 1.25 um, which the latches set, and their gate row stays on the latches' row.
That allows up to 0.52 um of nMOS and 0.62 um of pMOS. We use 0.50 and 0.60 um, so the pMOS implant
edge (0.30 um under the widest pMOS strip, at y = 1.28) is the same as in ``inv_1``. The drawing
raises an error for inverter sizes that cross the well line or move the gate row by more than
0.07 um.

.. list-table:: Placement along x (um, diffusion of each group)
   :header-rows: 1

   * - group
     - x
   * - substrate and n-well ties
     - 0.30 to 0.78
   * - CK to CKB inverter
     - 1.14 to 1.95
   * - CKB to CKI inverter
     - 2.16 to 2.97
   * - input inverter
     - 3.18 to 3.99
   * - master latch, its gate pads to the left and right
     - 5.04 to 6.67
   * - master inverter
     - 7.555 to 8.365
   * - slave latch
     - 9.415 to 11.045
   * - slave inverter
     - 11.93 to 12.74
   * - output inverter
     - 12.95 to 14.27

Nets between the groups run on five Metal3 tracks at a pitch of 0.42 um, centred on the gate row,
with a Metal2 riser and a via stack at every terminal.

.. list-table:: Metal3 tracks
   :header-rows: 1

   * - track (y, um)
     - nets
   * - 0.41
     - CKB
   * - 0.83
     - M, S
   * - 1.25
     - DB, MB, SB
   * - 1.67
     - CK, from its pin to the slave
   * - 2.09
     - CKI, from the second clock inverter to the master

Ports
-----

.. list-table:: Pins (x from the left edge, y up from the bottom edge, um)
   :header-rows: 1

   * - port
     - pin
   * - CK
     - Metal1 pad of 0.30 um at (1.29, 1.25)
   * - D
     - Metal1 pad of 0.30 um at (3.33, 1.25)
   * - Q
     - Metal1 bar x = 13.53 to 13.69, y = 1.17 to 1.33, on the output drain line
   * - VDD, VSS
     - the rails across the whole width, as in every logic cell

Bench and figures
-----------------

``benches/flop.sp`` drives CK and D with 50 ps ramps and loads Q with 10 fF. Clock to Q is taken from
CK at 50% to Q at 50% for both edges of Q, and the slower one is the figure of the binding row
``flop_clock_to_q`` (at most 0.4 ns). Setup and hold come from searches of twelve halvings, the worse
of capturing 1 and 0. The same deck times an FO4 chain of ``inv_1`` devices for the hand check.

The figures below are from ``signoff sim signoff/tile.toml flop -j 3`` on the extracted flop (rc) on
2026-12-24, and are kept in ``tests/cases/flop_figures.csv``.

.. list-table:: Flop bench, extracted (ns)
   :header-rows: 1

   * - corner
     - CK to Q rise
     - CK to Q fall
     - setup
     - hold
     - FO4
   * - tt_27
     - 0.231
     - 0.176
     - 0.087
     - -0.057
     - 0.067
   * - tt_m40
     - 0.230
     - 0.175
     - 0.086
     - -0.057
     - 0.066
   * - tt_125
     - 0.234
     - 0.181
     - 0.082
     - -0.056
     - 0.069
   * - ss_m40
     - 0.286
     - 0.215
     - 0.111
     - -0.073
     - 0.080
   * - ss_125
     - 0.293
     - 0.224
     - 0.107
     - -0.073
     - 0.084
   * - ff_m40
     - 0.183
     - 0.142
     - 0.061
     - -0.041
     - 0.053
   * - ff_125
     - 0.187
     - 0.148
     - 0.065
     - -0.039
     - 0.056

Q rising is the slower edge at every corner, and the row is met with at least 0.107 ns to spare
(ss_125). A negative hold time means that D may change slightly before the edge and the old value is
still captured.

Hand check
----------

We count the stages from the rising CK edge to Q and take each as one FO4. Q rising waits for CKB to
open the slave's pMOS, then passes S, SB and the output inverter, which makes four stages. Q falling
passes the slave's nMOS on CK and skips the clock inverter, which makes three. The simulated delay
over the hand estimate is 0.83 to 0.90 for both edges at all seven corners.
``tests/test_flop_hand.py`` holds it to a band of 0.65 to 1.25. The stages carry wiring and unequal
fanouts, hence the width of the band, but a delay of twice or half the figures falls outside it.

Attempts
--------

The first version held every device to 0.30 / 0.40 um, and its slave took CKI and CKB. It missed the
row at ss_m40 (0.452 ns) and ss_125 (0.473 ns), with Q falling the slower edge at about 5.6 FO4. On
the schematic the same flop gave 0.308 ns at ss_125, so about a third of the delay was wiring. The
extracted netlist held 5.0 fF of wiring on CKB and 4.0 fF on CKI, and 1.9 to 2.6 fF on each latch
node.

We first tried the changes in a lumped deck, with the schematic devices and the extracted wiring
capacitance of each net scaled by 0.75 to match the extracted run at ss_125 (a scratch deck, not kept).
Opening the slave on CK and CKB took Q falling from 0.458 to 0.284 ns there, but left Q rising at
0.370 ns. Inverters of 0.50 / 0.62 um on top of that gave 0.302 ns, and a second finger on the first
clock inverter 0.279 ns. Dropping the input inverter, so that Q could come straight from S, gave
0.284 ns but would have left D on a transmission gate, and we did not draw it.

We then drew three versions and ran each on the extracted flop at the two ss corners. Attempt 1 was
built with a local code edit and attempt 2 with a scratch tile description, and neither is kept.

.. list-table:: Attempts, extracted clock to Q (ns, the slower edge)
   :header-rows: 1

   * - attempt
     - change
     - ss_m40
     - ss_125
   * - first version
     - every device 0.30 / 0.40 um, slave on CKI and CKB
     - 0.452 (fall)
     - 0.473 (fall)
   * - 1
     - clock, master, slave and output inverters at 0.50 / 0.60 um, slave on CKI and CKB
     - 0.343 (fall)
     - 0.358 (fall)
   * - 2
     - every device 0.30 / 0.40 um, slave on CK and CKB
     - 0.361 (rise)
     - 0.375 (rise)
   * - 3, kept
     - both
     - 0.286 (rise)
     - 0.293 (rise)

The two changes act on different edges. Wider inverters drive the clock wiring and the output
faster, and opening the slave on CK removes the clock inverter from the path of Q falling. Neither
alone reached our aim of 0.33 ns at ss_125, and together they did without widening the cell.

Verification
------------

The following ran on 2026-12-24.

.. list-table:: Checks
   :header-rows: 1

   * - check
     - result
   * - ``signoff run signoff/tile.toml --only drc,lvs,pex``
     - pass, LVS matching the 26 devices of ``flop`` with their sizes
   * - the kit's three KLayout DRC decks by hand on scratch layouts
     - 0 errors (see below)
   * - ``signoff sim signoff/tile.toml flop -j 3``
     - ``flop_clock_to_q`` met at all seven corners
   * - ``make``, ``make check-geometry``, ``python3 -m pytest -q tests``
     - pass

The scratch layouts placed flops and ``inv_1`` cells abutted left to right, and rows mirrored on a
shared VDD rail or a shared VSS rail with x offsets of 0, 0.83, 1.47 and 3.13 um. They were checked
with the same three decks and options as the sign-off's DRC.

Open points
-----------

- The CK load of about 6.4 fF must be taken into the clock buffers when the control block is drawn.
- The bench drives CK with an ideal 50 ps ramp. Clock to Q with the real clock buffer belongs in the
  Liberty characterisation.
- The latch strips stay at 0.30 / 0.40 um because of the lanes. A layout with the latches' pMOS
  strip mirrored, so that every gate is shared, would free the channel, but it needs a new routing of
  the latch nodes.
