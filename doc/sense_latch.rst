Sense latch
===========

``sense_latch`` turns the SO - SOB differential of ``hbt_sense`` into a full-swing Q that holds
until the next read. It is a double-tail latch followed by a NAND2 set-reset latch.

While SE is low, two pMOS devices hold FS and FR at VDD, the second stage is off and its outputs A
and B are held low by the reset devices, and the set-reset latch keeps Q. When SE rises, the
tail of the nMOS input pair turns on and FS and FR fall, the side with the higher gate faster. As FS
and FR fall, the reset devices let go of A and B, and the side that is released first wins the
cross-coupled pair. An inverter on each of A and B drives the set-reset latch, so SO above SOB
lowers SB and sets Q to 1.

We chose the double-tail form over a StrongARM stage because of the input common mode of 1.0 V. In
the sizing study (kit models, schematic devices, 40 samples at tt_27, decks not kept in the
repository), a StrongARM stage with the same input pair gave 10 to 14 mV of offset sigma, since
its cross-coupled nMOS devices are referred to the input almost one to one. The first stage of the
double-tail latch integrates over about half the supply before the second stage decides. The
inverters keep the state of the set-reset latch off A and B. In the StrongARM version, a NAND2 latch
driven straight from the stage's outputs gave 4.4 mV of offset that followed the state of Q.

.. list-table:: Devices of sense_latch
   :header-rows: 1

   * - device
     - size
     - nets
   * - MA1 to MA4, MB1 to MB4
     - sg13_lv_nmos, 1.0 / 0.5 um each, A A B B B B A A with a dummy (MD1, MD2) at each end
     - drains FS (gates SO) and FR (gates SOB), sources X
   * - MT
     - sg13_lv_nmos, 0.5 / 0.4 um
     - X to VSS, gate SE
   * - MPS, MPR
     - sg13_lv_pmos, 1.0 / 0.13 um
     - FS and FR to VDD, gate SE
   * - MRA, MRB
     - sg13_lv_nmos, 2.0 / 0.26 um
     - A and B to VSS, gates FS and FR
   * - MNA, MNB, MPA, MPB
     - sg13_lv_nmos 1.0 / 0.26 um, sg13_lv_pmos 3.0 / 0.26 um
     - cross-coupled inverters on A and B, pMOS sources on T2
   * - MS1, MS2
     - sg13_lv_pmos, 3.0 / 0.26 um each
     - T2 to VDD, gate SEB
   * - MIN, MIP
     - 0.5 / 0.13 and 1.0 / 0.13 um
     - SE inverter, output SEB
   * - MSN, MSP, MRN, MRP
     - 0.5 / 0.13 and 1.0 / 0.13 um
     - inverters A to SB and B to RB
   * - MQN1, MQN2, MQP1, MQP2, MBN1, MBN2, MBP1, MBP2
     - 0.5 / 0.13 and 1.0 / 0.13 um
     - Q = NAND(SB, QB) and QB = NAND(RB, Q)

The input pair sets the floor of the offset, 3.9 mV sigma by Pelgrom (3.9 mV um over the root of
2 um2 a side, times the root of 2). The reset devices and the cross-coupled pair of the second
stage add to it through the gain of the first stage, and that gain falls at 125 C. The pMOS devices
of the second stage are three times wider than its nMOS devices, so A and B are released while FS
and FR are still high and the input pair is still saturated. In the study this took the sigma at
ff_125 from 12.4 to 6.5 mV.

Layout
------

The cell is exactly four bitcells wide (15.20 um) and 24.36 um high, with VSS along the top edge
and VDD along the bottom, both 0.40 um tall. The input pair lies under the VSS rail with its source
bar above it and its gate bars below, and is marked as a common-centroid group for the geometry
check. Under it lie an nMOS row and a pMOS row, each with its gates up and its diffusion down.
Metal2 tracks in four channels and Metal3 risers carry the nets. The rows are drawn as mirror
images about the centre line of the pair (x = 5.0 um), FS, A and SB on the left and FR, B and RB
on the right.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer and place
   * - SOB, SO
     - Metal3, 0.24 um wide, x = 1.53 to 1.77 and 6.73 to 6.97 um, from the top edge (pins 1.0 um long)
   * - SE
     - Metal2 across the whole width
   * - Q, QB
     - Metal3, 0.24 um wide, x = 10.48 to 10.72 and 12.93 to 13.17 um, from the bottom edge
   * - VDD, VSS
     - Metal1 rails along the bottom and top edges

The offset is very sensitive to the wiring of FS and FR and of A and B. In the study, 1 fF more on
FS moved the offset by 9 mV, and 2 fF more on A by 10.7 mV. The first layout had 15.8 mV of
offset at tt_27 from its wiring alone. In the mirrored layout the tracks of A and B, and of FS and
FR, lie where no other net's stub crosses them, with an empty track between them and the other
nets. The extracted cell has 6.61 and 7.07 fF of wiring on FS and FR and 7.74 and 7.60 fF on A and
B, and 0.1 to 2.8 mV of offset at the seven corners.

The cell passes the kit's DRC deck, LVS with device sizes, extraction, and the geometry check.

Measured
--------

The ``latch`` bench runs the extracted cell with SO and SOB driven about 1.0 V through 2 kilohm,
the collector loads of ``hbt_sense``, and 5 fF on Q and QB. The offset is the SO - SOB at which Q
changes from 0 to 1. It is found inside one run by eleven halvings of a bracket of 40 mV each way,
each a 2.5 ns transient from Q low with one strobe. A sample that decides alike at both ends of the
bracket prints no offset. The delay runs from SE at 50% to Q at 50% with 100 mV of input, rising on
the first strobe and falling on a second one with the input reversed. Figures from ``signoff sim
signoff/tile.toml latch`` on 2026-12-24:

.. list-table::
   :header-rows: 1

   * - corner
     - offset sigma (mV)
     - offset, nominal (mV)
     - delay, Q rising (ns)
     - delay, Q falling (ns)
   * - tt_27
     - 4.98
     - 1.19
     - 0.565
     - 0.670
   * - tt_m40
     - 4.75
     - 1.78
     - 0.501
     - 0.606
   * - tt_125
     - 5.60
     - 0.49
     - 0.692
     - 0.804
   * - ss_m40
     - 4.60
     - 1.07
     - 0.580
     - 0.705
   * - ss_125
     - 5.13
     - 0.10
     - 0.776
     - 0.909
   * - ff_m40
     - 5.04
     - 2.75
     - 0.438
     - 0.524
   * - ff_125
     - 6.26
     - 1.07
     - 0.629
     - 0.726

Every one of the 280 mismatch samples found its offset inside the bracket. Q falls later than it
rises, because a reset passes through both NAND2 gates. Divided by the pair's gain of 4.8 to 7.9
from the ``sense`` bench at the same corner, the latch adds 0.6 to 1.2 mV of sigma to the read path,
in quadrature with the 1.5 to 2.6 mV of the HBT pair itself.

The 280 mismatch runs took 3 minutes 26 seconds on 8 cores (21.7 minutes of CPU time), with other
work running on the same machine.

Load on the sense amplifier
---------------------------

The gates of the input pair load SO and SOB with about 8.8 fF while SE is low (an AC run of the
extracted cell at tt_27). The ``sense`` bench loads each slice's SO and SOB with the extracted latch
itself, with SE low, as the column slice does (``doc/sense_amplifier.rst``).

Hand checks
-----------

``tests/test_latch_hand.py`` compares the figures of ``tests/cases/latch_figures.csv`` with hand
values at every corner. The offset sigma lies between 1.18 and 1.60 times the Pelgrom sigma of the
input pair alone, inside a band of 1.0 to 2.0. The delays lie 1.39 to 1.43 times those of the same
bench on the schematic (``signoff sim signoff/tile.toml latch --schematic --samples 0``), inside a
band of 1.0 to 1.8. Both bands catch a factor of 2. The bench's search and delay measures are run on
a drawn comparator and a drawn Q, with a case just inside and just outside each end of the bracket.

Open points
-----------

- The nominal offset of 0.1 to 2.8 mV comes from the wiring that remains unbalanced, mostly 0.47 fF
  more on FR than on FS. It shifts every sample alike, so the sigma row does not show it.
- The empty tracks and the 3 um pMOS devices make the cell 24.36 um high, against 16.90 um for the
  first, unbalanced layout.
