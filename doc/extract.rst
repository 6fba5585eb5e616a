Wire extraction
===============

``buckle_rows.analysis.extract`` finds the nets of a cell and gives the capacitance of each net to
ground and to every other net, and the resistance between terminals of one net. It reads its figures
from the kit's own Magic extraction file, so that its results can be set beside the sign-off's
extraction term by term, and it runs in about two seconds on the column slice, so CI can call it.
We wrote it because the sign-off's extraction puts no resistance in the wires to an npn13G2, and the
sense amplifier's offset depends on those wires.

Nets
----

The cell is flattened and its nets are found with KLayout's ``LayoutToNetlist`` from diffusion (Activ
less GatPoly, so that a transistor does not join its source to its drain), GatPoly, Metal1 to Metal5
and the cuts Cont and Via1 to Via4. A text on a metal label layer (purpose 25) of the top cell names
the net under it. A net without a label is named after its lowest layer and the lower left corner of
its shapes there (for example ``net_metal2_1.000_3.000``), which stays the same from run to run. A
label that lies on no metal of its layer is an error. An npn13G2 is placed as a cell, and its own
metal is kept as drawn. Its base contact lands on a layer outside our list, so the three pins stay
apart.

Figures from the kit
--------------------

All figures come from ``libs.tech/magic/ihp-sg13g2-extract.tech``, section ``extract``, style
``ngspice``, in the lines that hold for the nominal variant ``()``. The file states ``units microns``.
A missing file, section or style, a line of the wrong form, a word that is not a number where a figure
is used, and a layer that a needed line lacks all stop the extraction with an error.

.. list-table::
   :header-rows: 1

   * - keyword
     - meaning
     - unit
     - Metal1 value
   * - ``resist``
     - sheet resistance
     - milliohm per square
     - 110
   * - ``contact``
     - resistance of one cut
     - milliohm per cut
     - via1 9000, Cont 17000
   * - ``defaultareacap``
     - area to substrate
     - aF/um^2
     - 35.015
   * - ``defaultperimeter``
     - fringe from an edge to substrate
     - aF/um
     - 39.585
   * - ``defaultoverlap``
     - area over a lower layer
     - aF/um^2
     - 58.168 over diffusion, 78.653 over poly
   * - ``defaultsideoverlap``
     - fringe from an edge to another layer
     - aF/um
     - 44.749 to diffusion, 31.073 up to Metal2
   * - ``defaultsidewall C offset``
     - coupling of two facing edges, C / (separation + offset)
     - aF/um
     - 28.735, offset -0.057 um
   * - ``sidehalo``
     - how far an edge looks for other shapes
     - um
     - 8

Magic Maintainer's Manual #2 (The Technology File), section Extract section, gives resistances in
milliohm per square and a contact's figure in milliohm per via hole, which Magic divides by the
number of holes. The resistance extractor of Magic's source counts the holes from the cifoutput
``squares`` rule, so the figure is per cut. We checked the capacitance units and the sidewall law on
Magic 8.3.629 with the kit's rc file: a lone 20 x 0.5 um Metal1 line gives exactly
35.015 x 10 + 39.585 x 41 aF, and two such lines 0.3 to 7.9 um apart couple by 28.735 x 20 /
(s - 0.05) aF. The manual describes the older ``sidewall`` line, whose figure is halved, and not the
``defaultsidewall`` form.

Capacitance model
-----------------

The wire layers are Metal1 to Metal5 and field poly (GatPoly outside Activ). Diffusion and gate poly
are conductors that a wire above can couple to, but their own capacitance belongs to the device
models and is left out. Wells count as ground. For each net and wire layer:

* Area over no lower conductor goes to ground at the area figure. Area over the nearest lower
  conductor, one that no conductor between the two covers, couples to that conductor's net at the
  overlap figure. Area over the net's own conductors counts nowhere.
* Each edge looks outward as far as ``sidehalo`` or the first shape on its own layer, whichever is
  nearer. That first shape couples at the sidewall figure, half from each of the two facing edges.
* A conductor of another layer, below or above, that lies in this strip at distances d_near to d_far
  from the edge takes the share (2/pi) (atan(m d_far) - atan(m d_near)) of the edge's side-overlap
  figure, with m = 0.02/um for each aF/um^2 of the pair's overlap figure (1.34/um for Metal3 over
  Metal2).
* The edge's fringe to ground is the perimeter figure less the same share, taken with m from the
  area figure, of each lower conductor in the strip. Beyond the first same-layer shape at s, only
  (2/pi) atan(m s) of it is left.

The fringe law is Magic 8.3.629's own. We found it from Magic's output for a Metal3 line beside and
over Metal2 strips at 0 to 8 um, and for Metal1 pairs at 0.3 to 7.9 um, which our model then matched
to 0.01 %. Three differences remain, and we left them on purpose. Magic rounds the sidewall offset to
its 10 nm grid (-0.05 um for Metal1), while we take the file's -0.057 um, which puts our coupling
2.9 % above Magic's for Metal1 lines at 0.3 um and 0.6 % above at 1.2 um. We treat wells as ground
where Magic couples to the well's net with the same figure. Only Manhattan edges are handled, and any
other edge is an error.

Resistance
----------

For one net, each metal layer is rastered into squares of pitch p. Two neighbouring squares are
joined by Rs p / L, where L is the length of metal along their shared face. Each cut is a resistor of
its ``contact`` figure between the squares it covers on the metal below and on the metal above, and
each of those two groups of squares is one node. A terminal is a layer and a box, or a list of them,
and the squares of the net that it covers are one node. ``resistance(a, b)`` gives the resistance
between two terminals, and ``solve(terminals, currents, reference)`` gives the terminal voltages for
currents into any of them with one terminal at 0 V. Poly and diffusion have no ``resist`` line for
wires in the file, so they are not in the network, and a terminal on them is an error. The solve
uses ``scipy.sparse``.

We use p = 0.05 um. A terminal's node lies at the centre of the squares it covers, so a line loses up
to p/2 at each end (0.25 % of a 20 um line). Halving p moved every test result by less than 0.2 %:

.. list-table:: Resistance against the pitch (ohm)
   :header-rows: 1

   * - case
     - p = 0.1 um
     - p = 0.05 um
     - p = 0.025 um
     - change on halving 0.05
   * - Metal1 line 20 x 0.5 um
     - 4.378
     - 4.389
     - 4.395
     - +0.13 %
   * - Metal1 L, arms 10 x 0.5 um
     - 4.224
     - 4.232
     - 4.237
     - +0.10 %
   * - four via1 in series with their metal
     - 37.553
     - 37.514
     - 37.495
     - -0.05 %
   * - hbt_sense emitter of unit 0
     - 21.218
     - 21.224
     - 21.226
     - +0.01 %

Tests
-----

``tests/test_extract.py`` builds each case with ``klayout.db`` and checks it against a hand figure:
a straight Metal1 line (C = area + perimeter, R = Rs L / W within 1 %), an L whose corner square comes
to 0.56 +- 0.06 squares at p = 0.0125 um, a Metal3 line over a Metal2 plane (overlap and side overlap
to the plane, only the leftover fringe to ground), a Metal3 line whose Metal2 strip hides the Metal1
plane beneath it, four via1 cuts in series with their metal, two parallel lines, a nearer and a farther
neighbour drawn in both orders, a neighbour 0.01 um inside and 0.01 um outside ``sidehalo``, a
technology file without the Metal5 lines (a Metal4 line still works, a Metal5 line fails), and a
missing, garbled or malformed technology file. ``tests/test_column_slice.py`` extracts the drawn
slice and finds its read-path nets, and ``tests/test_hbt_wires.py`` holds the emitter offset of the
drawn ``hbt_sense`` under 0.3 mV and checks that the drops scale with the tail current and beta.

Comparison with Magic
---------------------

``python3 -m buckle_rows.analysis.magic_compare`` (run on 2026-12-24 with Magic 8.3.629) draws the
wires below, extracts them with Magic (``extract all``, ``ext2spice cthresh 0 rthresh 0``, and
``extresist`` for R) and with our extractor. Magic's ``extresist`` stopped with a segmentation fault on a
line with two ports and no device, so each resistance case runs from the drain contact of one nmos to
that of another, and the difference of a 40 um and a 20 um line gives 20 um of metal alone. CI does not run this
script.

.. list-table:: Magic against ours
   :header-rows: 1

   * - case
     - element
     - Magic
     - ours
     - difference
   * - Metal1 line 20 x 0.5 um
     - C to ground
     - 1.9731 fF
     - 1.9731 fF
     - 0.00 %
   * - Metal3 line 20 x 0.5 um over a Metal2 plane
     - C to the plane
     - 2.5833 fF
     - 2.5834 fF
     - 0.00 %
   * - same
     - C to ground
     - 0.3931 fF
     - 0.3931 fF
     - -0.01 %
   * - two Metal1 lines 0.3 um apart
     - C between them
     - 2.2988 fF
     - 2.3650 fF
     - +2.88 %
   * - two Metal1 lines 1.2 um apart
     - C between them
     - 0.4997 fF
     - 0.5028 fF
     - +0.61 %
   * - two Metal1 lines 4.8 um apart
     - C between them
     - 0.1210 fF
     - 0.1212 fF
     - +0.15 %
   * - Metal1 line, 20 um of metal
     - R
     - 4.4000 ohm
     - 4.4000 ohm
     - 0.00 %

C to ground of each line of a pair matches to 0.00 %. The pair differences are the rounded offset
described above. End to end, Magic's 20 um line measures 38.401 ohm, which less its two Cont cuts
(34 ohm) leaves 4.401 ohm, against our 4.384 ohm between the two contact footprints.

Comparison with the sign-off
----------------------------

``python3 -m buckle_rows.analysis.magic_compare --deck
/work/main/build/signoff/tile.sim.current/spec/current/tt_27/cells.spice --gds
/work/main/build/gds/column_slice.gds`` (run on 2026-12-24) sums every capacitor on a net in the
sign-off's extracted ``column_slice`` (parasitics ``c``, written at 05:37) and compares the sum with
our total for the same net. In that deck the substrate is VSS, so a net's capacitance to VSS holds its
ground capacitance. Nets that carry resistance there are split into pieces named ``NET__label...``,
which the script adds back to ``NET``. The GDS was rebuilt at 06:28 from commit 93bb572, whose change
leaves the GDS as it was. Our own build of the same commit gives the same figures.

.. list-table:: Total capacitance of the read path nets in column_slice
   :header-rows: 1

   * - net
     - sign-off (fF)
     - ours (fF)
     - difference
   * - DL0
     - 10.150
     - 10.263
     - +1.1 %
   * - DLB0
     - 15.842
     - 16.043
     - +1.3 %
   * - CD
     - 19.858
     - 20.225
     - +1.9 %
   * - CDB
     - 20.179
     - 20.545
     - +1.8 %

With the offset rounded as Magic does, we get 10.149, 15.849, 19.980 and 20.299 fF, which is 0.0, 0.0,
0.6 and 0.6 % above the sign-off. ``python3 -m buckle_rows.analysis.extract build/gds/column_slice.gds DL0 DLB0 CD CDB`` takes
2.07 to 2.26 s for the 207 nets of the slice in five runs on this machine (8 cores, one used).

Wires of hbt_sense
------------------

``python3 -m buckle_rows.analysis.hbt_wires build/gds/hbt_sense.gds`` (run on 2026-12-24 on the
layout with shielded base buses, whose loads stand 1.1 um higher than before, with a tail of
191.4 uA as the sense bench's at tt_27, beta 500, p = 0.05 um) gives the resistance from each npn13G2 pin to its node, with the other pins of
the net left open. Each pin box is one terminal, since the PCell's own metal belongs to the device.
The emitters run to the switch's two Metal1 straps on E, taken as one node, the bases to the CD and
CDB port pins, and the collectors to the lower terminal of each rppd.

.. list-table:: Wire resistance of each unit (ohm)
   :header-rows: 1

   * - unit
     - side
     - emitter x, y (um)
     - emitter
     - base
     - collector
   * - 0
     - A
     - 4.25, 11.73
     - 21.22
     - 32.67
     - 47.56
   * - 1
     - A
     - 10.95, 18.84
     - 26.09
     - 50.45
     - 65.38
   * - 2
     - A
     - 4.25, 25.95
     - 26.17
     - 27.52
     - 42.43
   * - 3
     - A
     - 10.95, 33.06
     - 31.06
     - 45.30
     - 60.23
   * - 4
     - B
     - 10.95, 11.73
     - 23.63
     - 53.08
     - 67.96
   * - 5
     - B
     - 4.25, 18.84
     - 23.68
     - 30.05
     - 44.98
   * - 6
     - B
     - 10.95, 25.95
     - 28.57
     - 47.92
     - 62.83
   * - 7
     - B
     - 4.25, 33.06
     - 28.66
     - 24.90
     - 39.82

18 ohm of each emitter figure is cuts: two Via2 cuts on the pin, one Via2 cut where the bus meets
the E track, and two Via1 cuts at the switch. The right column's units sit 2.4 ohm further
out, on the far end of the E track, and each row adds about 2.5 ohm of Metal3 bus.

For the offset, every emitter pin carries a quarter of its side's current (23.9 uA) at the same
time, with the switch straps at 0 V, and we take the mean emitter voltage of each side. To first order
a side's current follows the mean of its emitter drops, and the spread of the drops enters only as its
square over 2 VT, under 2 uV here.

.. list-table:: Offsets from the wires (tail 191.4 uA, beta 500)
   :header-rows: 1

   * - term
     - side A
     - side B
     - A - B
   * - mean emitter voltage
     - 2529.705 uV
     - 2529.705 uV
     - below 0.0001 uV
   * - span of the emitter voltages
     - 585.0 uV
     - 348.9 uV
     -
   * - mean base drop (48 nA a unit)
     - 3.116 uV
     - 3.096 uV
     - 0.019 uV
   * - collector wire, mean pin voltage over the side's current
     - 30.845 ohm
     - 30.744 ohm
     - 0.101 ohm, 52 ppm of the 1945 ohm load

The emitter mismatch cancels. Each side holds one unit in every row and two in each column, and the
right column differs from the left by the same 2.4 ohm in every row, so the A and B means are equal
to the solver's precision. The emitter term stays far below the 0.3 mV limit. Within a side the
emitter voltages span up to 0.59 mV, which only shifts current among that side's own units. The
base term is 0.02 uV. The collector buses of the two sides differ by 0.1 ohm, and the outputs are
taken at the load terminals, outside the collector wires. Each term scales with the tail current
(``--tail``), and the base term also with 1 / beta (``--beta``). The collector load comes from the
tile description that drew the cell (``--tile``, by default ``tiles/tile_16x16_m4.py``).
