Bitcell
=======

The bitcell is a 6T cell of sg13_lv_nmos and sg13_lv_pmos devices at L = 0.13 um, drawn under the
ordinary logic rules of the kit with its own substrate and n-well ties. Every other cell of the tile is
pitch-matched to it.

.. list-table:: Devices
   :header-rows: 1

   * - device
     - W (um)
     - L (um)
   * - access (MAXL, MAXR)
     - 0.30
     - 0.13
   * - pull-down (MPDL, MPDR)
     - 0.54
     - 0.13
   * - pull-up (MPUL, MPUR)
     - 0.30
     - 0.13

The cell is 3.80 um wide and 2.60 um high (9.88 um2). BL, BLB and VSS run vertically on Metal2, WL and
VDD horizontally on Metal1. The substrate tie sits under the VSS line on the vertical centre line and
the n-well tie under the VDD rail. The storage nodes carry the labels Q and QB on their Metal1 straps,
so a bench can force them from the top level.

Sizing
------

- The access device is 0.30 um wide. The read path needs a cell current near 100 uA to give 40 to 60 mV
  of CD swing with loads of about 2 kilohm, and the plan's single-device runs give 83 uA (ss_125) to
  152 uA (ff_m40) for this width. A wider device would cost noise margin, area and slice current.
- The pull-down to access ratio is 1.8. The read noise margin then has more than 80 mV in hand at the
  worst corner.
- The pull-up is 0.30 um, not the minimum. A narrower pull-up needs a dog-bone diffusion, and the Act.c
  extension of 0.23 um past the gate pushes its contacts 0.19 um further out, which costs height. In
  kit-model runs of the half cell the 0.30 um pull-up gave 207 mV at ff_125 against 192 mV for 0.15 um,
  and it still loses a write against the access device: with BL at 0 V the node that held a 1 falls to
  0.30 V or less, while the other inverter trips at 0.535 V or more at every corner.
- The width of 3.80 um lets eight npn13G2 units of the sense amplifier sit two abreast in four columns
  (15.2 um), as the design review asks in R9.

Read noise margin
-----------------

The ``snm`` bench holds BL, BLB and WL at VDD, forces Q in one copy of the extracted cell and QB in a
second copy, and takes the side of the largest square in the smaller lobe of the butterfly. Results of
``signoff run signoff/tile.toml`` on the extracted cell, 2026-12-23:

.. list-table::
   :header-rows: 1

   * - corner
     - read_snm_mv
     - with the pull-down fault
   * - tt_27
     - 253.21
     - 217.56
   * - tt_m40
     - 267.94
     - 233.59
   * - tt_125
     - 227.20
     - 191.63
   * - ss_m40
     - 285.04
     - 250.29
   * - ss_125
     - 249.45
     - 213.02
   * - ff_m40
     - 250.70
     - 214.58
   * - ff_125
     - 206.43
     - 169.96

The worst corner is ff_125 at 206 mV against the 120 mV limit. The planted fault (pull-down as wide as
the access device) keeps 170 mV there, so it does not fail the row. The design review predicted this in
R1, and the fault stays on the pending list as a miss.

Read current
------------

The ``cell_current`` bench holds both bit lines and the word line at VDD on the extracted cell, which
stores a 0 on Q, and reads the bit-line current after 2 ns. Results of ``signoff run
signoff/tile.toml``, 2026-12-23:

.. list-table::
   :header-rows: 1

   * - corner
     - read current (uA)
     - Q while read (mV)
   * - tt_27
     - 79.0
     - 128
   * - tt_m40
     - 80.9
     - 121
   * - tt_125
     - 72.3
     - 141
   * - ss_m40
     - 65.4
     - 105
   * - ss_125
     - 58.5
     - 122
   * - ff_m40
     - 99.1
     - 140
   * - ff_125
     - 86.2
     - 162

In the cell the access device sees a source above ground, so it delivers about two thirds of the
83 to 152 uA that the plan's single-device runs gave. The weakest corner, ss_125, sets the CD swing
that the loads must turn into at least 30 mV.

Method check
------------

The square is found in axes turned by 45 degrees. A brute-force search for the square in the (Q, QB)
plane gives 205.9 mV on the same ff_125 curves against 206.4 mV, and this comparison is kept as a test.
