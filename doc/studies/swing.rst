CD swing study
==============

The common data line pair settles like a second-order system. The selected cell sinks its read
current I from the data line (capacitance C_D, load R1), which draws part of it through the Y switch
(R2) from the common data line (C_CD, load R3). ``buckle_rows.analysis.cd_model`` gives the settled
swing, omega_n, zeta, the step response and the delay to a chosen differential:

.. math::

   \Delta V_{CD} = \frac{I R_1 R_3}{R_1 + R_2 + R_3}, \qquad
   \omega_n^2 = \frac{R_1 + R_2 + R_3}{R_1 R_2 R_3 C_D C_{CD}}, \qquad
   \zeta = \frac{1}{2 \omega_n} \left( \frac{R_1 + R_2}{R_1 R_2 C_D} + \frac{R_2 + R_3}{R_2 R_3 C_{CD}} \right)

The Hitachi paper (A 7 ns/350 mW 16Kb Hi-BiCMOS Static RAM, section 3) prints R1 R2 R3 in the
numerator of the swing, which is not a voltage. The form above is the DC solution of the same two
nodes, and with it the paper's omega_n = sqrt(I / (dV_CD R2 C_D C_CD)) is unchanged (design review
R10, held by the model's hand test). Two capacitors and three resistors have real poles, so zeta of
our pair is always above 1. The model keeps the general form for zeta below 1 all the same.

Both lines have the same network, so a read that starts from rest gives dV s(t), where s is the unit
step response, and a read of opposite data right after a settled read gives dV (2 s(t) - 1). The
second case is the paper's Fig. 4, where the delay falls nearly linearly with the swing. The first is
a read in our tile, whose word line falls between reads and whose lines recover in about 0.4 ns.

Inputs
------

- **R1, R2, R3 and I** come from the read network of the ``loads`` bench (the extracted bitcell,
  loads, Y switch and write switch), which the ``swing`` deck carries as well, settled at the end of
  the slice's first read. They agree with the ``loads`` bench to its printed digits.
- **Wire capacitance** comes from our extractor (``doc/extract.rst``) on the slice's GDS: the nets DL0
  and CD, with their ground capacitance and every coupling. A coupling to a net that stands still
  counts once. In a read of opposite data the partner line (DLB0, CDB) moves the other way and counts
  twice.
- **Device capacitance** comes from an AC run at 1 GHz of lone kit devices at the read's levels, typed
  from the tile description: on DL0 the 16 access devices (one on), the load fingers and dummies, the
  Y switch and the write switch; on CD the four Y switches (one on), the load fingers and dummies and
  the four npn13G2 bases. The bases are measured twice, with the collector held and with it following
  the base, which splits base-emitter from base-collector capacitance. The emitters sit on an AC
  ground fed by a round 190 uA tail over the units. In a read from rest the emitters follow half of
  CD's step, so the base-emitter part counts half.

The model holds the collectors still, as the paper's C_CD does. In the slice they swing against the
bases with the pair's gain, and that gain multiplies the base-collector capacitance and the
coupling of CD to its own collector bus SOB. That coupling was 5.55 fF in our extraction of the first
layout (design review C7) and is 0.27 fF since the base buses were moved away from the collector
buses and shielded (``doc/sense_amplifier.rst``). A second figure, "with Miller", weights both by the
pair's settled gain (SO - SOB over CD - CDB at the end of the first read), and the coupling to SO by
one less that gain.

At tt_27 with the default loads the model takes C_D = 23.7 fF and C_CD = 59.8 fF for a read of
opposite data, of which 10.3 fF and 21.5 fF are wire, each coupling counted once (20.2 fF of wire on
CD before the shields).

Method
------

``python3 -m buckle_rows.analysis.swing_study`` redraws the tile with both load pairs at one length
(0.13 to 0.70 um, width 1.0 um, two fingers a side), types that tile's benches, and runs
``signoff sim signoff/tile.toml swing`` on the extracted slice (parasitics "c") at tt_27 and at
ss_m40, the corner with the smallest swing. The ``swing`` deck selects column 0 with the tail on.
Row 0 holds 0 and row 15 holds 1 in every column. Word line 0 rises at 1 ns from rest, and at 4 ns it
falls as word line 15 rises. The word lines switch in 10 ps, so that the delay belongs to the CD
network and not to the edge. Each delay runs from the rising word line at 50% to a CD differential of
5 mV of the new data, the signal that the paper's bipolar sense amplifier detects. The study needs
matplotlib for its plot, and does not run in CI.

Results
-------

All figures are from ``python3 -m buckle_rows.analysis.swing_study`` of 2026-12-24 on the shielded
layout, which wrote ``swing.csv`` and ``swing.png`` beside this note. The figures of the first layout,
from the same script on the same day, are in the same files at commit 98085ad and are quoted below as
"before".

.. image:: swing.png

.. include:: swing_table.rst

The model's swing lands within 0.7% of the simulated one at every point. For the read of opposite
data, the model with the collectors held is 0.79 to 0.90 of ngspice (0.63 to 0.82 before), and the
model with Miller 0.97 to 1.07 (0.99 to 1.18). For the read from rest, they are 0.73 to 0.92 (0.72 to
0.92) and 0.85 to 0.96 (0.96 to 1.01). The worst ratio of the model with the collectors held is now
0.786, at ss_m40 with 0.20 um loads, against 0.631 before. The read of opposite data is 7 to 19%
faster in ngspice than before (59.1 against 69.6 ps at tt_27 with 0.13 um loads, 217.7 against
234.3 ps with 0.70 um), and the read from rest is unchanged within 0.3 ps.

.. list-table:: Straight lines through delay against swing
   :header-rows: 1

   * - corner
     - read
     - source
     - slope (ps/mV)
     - intercept (ps)
     - r-squared
   * - tt_27
     - opposite data
     - ngspice
     - 1.032
     - 33.0
     - 0.9998
   * - tt_27
     - opposite data
     - model
     - 0.959
     - 21.8
     - 0.9986
   * - tt_27
     - opposite data
     - model with Miller
     - 0.969
     - 36.7
     - 0.9995
   * - ss_m40
     - opposite data
     - ngspice
     - 1.298
     - 41.3
     - 0.9997
   * - ss_m40
     - opposite data
     - model
     - 1.188
     - 26.4
     - 0.9989
   * - ss_m40
     - opposite data
     - model with Miller
     - 1.193
     - 46.4
     - 0.9998
   * - tt_27
     - from rest
     - ngspice
     - -0.005
     - 19.2
     - 0.246
   * - tt_27
     - from rest
     - model
     - 0.017
     - 13.8
     - 0.834
   * - ss_m40
     - from rest
     - ngspice
     - -0.014
     - 23.6
     - 0.392
   * - ss_m40
     - from rest
     - model
     - 0.020
     - 16.6
     - 0.743

For a read of opposite data, ngspice and the model both fall linearly as the swing shrinks, as in the
paper's Fig. 4, with r-squared of 0.999 and above. The model's slope is 7 to 9% under ngspice's at both
corners (11% before the shields), and its intercept about two thirds of ngspice's (about half
before). With the Miller term the slope is within 8% and the intercept within 12%. Before the
shields ngspice's slope was 1.064 and 1.325 ps/mV with intercepts of 45.4 and 58.9 ps. The shields
took 12 and 18 ps off the intercept and 2 to 3% off the slope. A read from rest behaves differently. The
first 5 mV of a step is set by I over the capacitances, and the loads hardly act in that time, so the
delay is nearly the same at every swing (18 to 24 ps in ngspice). There is no linear trend to
compare, and the low r-squared says so.

For the design this means two things. Our reads start from rest, so a smaller swing costs little CD
delay, and the loads can be chosen for offset and headroom. A read of opposite data without a
recovery in between (design review T4) costs about 1.0 to 1.3 ps per mV of swing. The collectors'
Miller effect now acts only through the base-collector junction (3.4 fF at tt_27) and the 0.27 fF
left between CD and SOB, and the model with the collectors held comes within 22% of ngspice at every
point, against 37% before (design review C7, closed).

CI form
-------

``signoff run`` runs the ``swing`` bench on the default slice at all seven corners. Its post step
(``buckle_rows.analysis.cd_step``) feeds the model, and the own rows ``cd_model_rest`` and
``cd_model_opposite`` hold the ratio of the model with the collectors held to ngspice between 0.5 and 2.
In ``signoff sim signoff/tile.toml swing`` of 2026-12-24 they were 0.77 to 0.83 and 0.79 to 0.84
(0.76 to 0.83 and 0.66 to 0.72 on the first layout). The same bench prints the read times of
``doc/studies/read_time.rst``.

Limits of the study
-------------------

- The slice is extracted without wire resistance. Its data lines run the 138 um of the slice, and the
  model treats each line as one node.
- The word line edge is an ideal 10 ps ramp. The tile's word driver will be slower, which adds to both
  the simulated delay and any delay in the tile.
- The device capacitances are taken at fixed levels (DL at VDD - 0.1 V, CD at VDD - 0.07 V) and with a
  fixed 190 uA tail, whatever the corner and load length.
- The Miller figure uses the settled gain, which is a secant gain over the whole swing. It falls from
  7.3 to 2.1 as the swing grows from 23 to 179 mV.
