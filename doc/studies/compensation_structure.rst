Compensation structure
======================

The ring core must hold its frequency within 600 ppm/°C (box method over 0 to
120 °C) at tt, ss and ff. The compensation-direction study showed that the first
draft's ring, at k near 1.5 with 2 µm loads, falls 5080 ppm/°C at a constant
reference and needs a convex tail law that a decaying diverted share cannot give. We
tried three structures, each as a recorded attempt at the tempco row, and chose the
third. Its design note is ``doc/osc.rst``.

Every candidate runs on the tempco bench's own circuit (``benches/tempco.spice``):
transistor tails, iref from a pfet_01v8_lvt mirror on its own 0.9 V supply, and every
tap pair loaded by a buffer-input pair and two interpolator-slice input pairs. The
candidates differ only in their size tables under
``study/compensation_structure/candidates/``, which ``netlist/osc.py``'s writer turns
into the ring core. ``ringbench.py`` adds probes (vbp, one tail device, one MM1 unit)
and runs 0, 27, 60, 90 and 120 °C, with the bench's settle rule and 8-period window.

All figures below come from one run, ``make -C study/compensation_structure`` at
commit 27be995, unless another run is named.

Candidates
----------

Candidate 1, convex branch law (``convex_law.toml``). The ring keeps the first
draft's sizes (MN 4 × 2/0.5, MP 3 × 2/2 per side, replica 2 and 1 units) at k near
1.5, with a replica sink of 2/9 whose ratio holds k to 1.47 to 1.56 from 0 to 120 °C.
The branch adds current to the mirror rather than diverting it: MI1 (nfet_01v8 2.5/4)
copies the mirror current scaled by the flavour threshold difference, and MI2 and MI3
(pfet_01v8_lvt 2.5/4, one and four units) mirror it back into vbn, so that
I_MM1 = 150 nA/(1 − x) with x growing from 0.12 to 0.28. The law is convex and nearly
the same at every corner (+25% from 27 to 120 °C).

Candidate 2, load bias (``load_bias.toml``). The load is rebuilt so that its clip
level, and so the swing, holds: MP 4 µm long (4 × 4/4 per side), MN 16 × 2/0.5, the
replica at 4 and 2 units, and a replica current that lets one load carry about half
the tail. The swing spans from the starved tail near vss to x, close to rail to rail.
There is no diverting branch.

Candidate 3, searched sizes (``searched.toml``, the chosen design). Candidate 2's
structure with two diodes on vbn beside MM1, MI3 (short nfet_01v8_lvt) and MI2
(nfet_01v8), whose share of iref grows with temperature. The load, replica, mirror and
branch sizes were searched by TLBO (``goolip.sizing.tlbo``, ``search.py``) against
the worst box coefficient over tt, ss and ff, with penalties for f at tt and 27 °C
outside 6.5 to 8.5 MHz (6.8 to 8.5 in the second run), a supply current above 600 nA
at ff, vbp under 95 mV at ss and 0 °C and an iref headroom under 0.2 V. Two runs were
made, each with 8 learners and 6 µs transients:

.. list-table::
   :header-rows: 1

   * - run
     - seed
     - evaluations
     - wall time
     - all three corners ran
     - worst box under 600
   * - broad, MI3 a single 0.5 µm device, MN in 4/1 units (``python3 search.py 3 120`` at commit c70e721)
     - 3
     - 120
     - 48 min
     - 79
     - 21
   * - focused, MI3 as four strings of four (``python3 search.py 4 96`` at commit 27be995)
     - 4
     - 40, stopped by hand at 40 of 96
     - 28 min
     - 28
     - 14

The broad run's best (``broad_search.toml``) had MI3 as one 5.66/0.5 device, whose
3 µm² of gate would move the frequency about 6% at one sigma of mismatch by Pelgrom, because
its share of iref enters the frequency directly. The focused run put MI3 in four
series strings of four, which keep one device's short-channel threshold with four
times its area. Its best point fell with temperature at tt and ss, so we narrowed
MI3 by hand from 5.66 to 4.2, 3.8 and 3.4 µm (one run each at tt, ss and ff) and
took 4.0 µm, between the two best. The other sizes were rounded to the table in
``doc/osc.rst``.

Frequency
---------

f in MHz.

.. list-table::
   :header-rows: 1

   * - candidate
     - corner
     - 0 °C
     - 27 °C
     - 60 °C
     - 90 °C
     - 120 °C
     - box (ppm/°C)
   * - 1, convex law
     - tt
     - 11.25
     - 12.56
     - 13.24
     - 12.14
     - 11.00
     - 1486
   * -
     - ss
     - 4.64
     - 10.29
     - 11.55
     - 12.46
     - 12.06
     - 6337
   * -
     - ff
     - 14.19
     - 14.26
     - 12.82
     - 12.09
     - 13.88
     - 1263
   * - 2, load bias
     - tt
     - 3.78
     - 4.01
     - 4.27
     - 4.49
     - 4.72
     - 1964
   * -
     - ss
     - 3.28
     - 3.60
     - 3.85
     - 4.04
     - 4.22
     - 2159
   * -
     - ff
     - 4.23
     - 4.50
     - 4.80
     - 5.11
     - 5.08
     - 1630
   * - 3, broad search best
     - tt
     - 6.39
     - 6.37
     - 6.37
     - 6.34
     - 6.31
     - 101
   * -
     - ss
     - 5.91
     - 6.00
     - 5.91
     - 5.84
     - 5.78
     - 306
   * -
     - ff
     - 6.90
     - 6.88
     - 6.99
     - 7.07
     - 7.21
     - 395
   * - 3, chosen
     - tt
     - 7.16
     - 7.21
     - 7.19
     - 7.18
     - 7.14
     - 79
   * -
     - ss
     - 6.64
     - 6.74
     - 6.67
     - 6.65
     - 6.55
     - 230
   * -
     - ff
     - 7.74
     - 7.77
     - 7.93
     - 7.97
     - 8.01
     - 296

The chosen design on the tempco bench's eight temperatures gives 72.7, 225.6 and
298.8 ppm/°C at tt, ss and ff (``doc/osc.rst``).

Currents, swing and headroom
----------------------------

Mean tail current is one stage's tail over the window. Swing is tap0's peak to peak.
Supply is the current into vdd plus the current delivered into iref, at 27 °C, for the
ring core alone (the buffer and the clk load come on top). Headroom is 0.9 V minus
the highest iref pin voltage in the window, over all five temperatures of the corner.

.. list-table::
   :header-rows: 1

   * - candidate
     - corner
     - mean tail, 0/27/120 °C (nA)
     - swing, 0/27/120 °C (mV)
     - supply at 27 °C (nA)
     - worst headroom (V)
   * - 1
     - tt
     - 94.6 / 104.6 / 138.1
     - 178 / 164 / 170
     - 518.6
     - 0.454
   * -
     - ss
     - 61.4 / 96.6 / 138.3
     - 455 / 187 / 161
     - 495.3
     - 0.078 at 0 °C
   * -
     - ff
     - 100.1 / 107.0 / 140.9
     - 133 / 111 / 23
     - 524.4
     - 0.489
   * - 2
     - tt
     - 76.9 / 84.0 / 104.5
     - 565 / 588 / 627
     - 420.1
     - 0.506
   * -
     - ss
     - 68.8 / 77.5 / 97.8
     - 543 / 570 / 635
     - 399.8
     - 0.473
   * -
     - ff
     - 83.7 / 91.1 / 112.6
     - 581 / 600 / 534
     - 442.0
     - 0.530
   * - 3, chosen
     - tt
     - 143.3 / 147.7 / 145.1
     - 604 / 628 / 633
     - 611.7
     - 0.519
   * -
     - ss
     - 135.6 / 141.9 / 144.5
     - 590 / 618 / 684
     - 595.1
     - 0.489
   * -
     - ff
     - 149.8 / 152.5 / 143.6
     - 613 / 634 / 484
     - 624.7
     - 0.543

Threshold sensitivity
---------------------

Frequency change at tt and 27 °C when one flavour's threshold magnitude rises by
10 mV (``sw_vth0`` of that flavour set to ±10 mV, which the kit scales by a size
factor close to 1). A flavour that a candidate does not use shows 0.

.. list-table::
   :header-rows: 1

   * - candidate
     - nfet_01v8_lvt
     - nfet_01v8
     - pfet_01v8_lvt
   * - 1, convex law
     - +0.30%
     - −1.39%
     - −1.03%
   * - 2, load bias
     - −3.26%
     - 0
     - −0.27%
   * - 3, broad search best
     - −0.40%
     - +0.67%
     - −0.31%
   * - 3, chosen
     - −1.55%
     - +0.33%
     - −0.59%

With the kit's statistics sigmas (6 mV for either nfet, 23 mV for pfet_01v8_lvt) the
chosen design's process part of the spread row is about 1.7% rms (2.9% if the
pfet_01v8_lvt term acts twice). The kit's pfet_01v8_lvt model adds its
``sw_vth0_..._mc`` term twice, so a draw of that term moves the threshold about twice
as far. The mismatch part is not simulated here.

Why the first two fall short
----------------------------

Candidate 1 cannot hold ss. At ss and 0 °C vbp sits near 30 mV, the replica sink is
in triode, and the ring falls into a starved large-swing state at about 4.6 MHz,
whatever the mirror current (a sweep of the reference from 100 to 300 nA, run outside
this study, kept it between 4.6 and 5.1 MHz). Its law is also the same at every
corner, while the ring's need moves with the corner as if the temperature were shifted
(at a fixed reference its frequency peaks near 0 °C at ff, 27 °C at tt and 60 °C at
ss). In those outside runs a 3% change of k at k near 1.5 stopped the ring or throws it into the large-swing
state, and ff at 120 °C oscillated with only 23 mV of swing. With the study's pass
device between iref and vbn its iref headroom at ss and 0 °C is 0.078 V, under the
0.15 V rule.

Candidate 2's swing moves by 8 to 17% over temperature, but the ring still speeds up
20 to 29% at a constant reference, because the replica sink's current and MP's
current rise with their drain voltages, and the tails gain headroom as the thresholds
fall. Its threshold sensitivity is also the largest (−3.3% per 10 mV of
nfet_01v8_lvt). Adding a share that grows with temperature removes the drift, which
is candidate 3.

Choice
------

Candidate 3 has the widest margin on the tempco row at all three corners (worst
296 ppm/°C against 600), keeps the iref headroom at 0.49 V or more, holds vbp at
100 mV at ss and 0 °C, and has a stage gain between 4.8 and 47 at the balanced point
over the 15 corner and temperature points (run: ``python3
study/compensation_structure/gain_probe.py``). Its ring core draws 595 to 625 nA at 27 °C including the
reference, which leaves about 580 nA of the 1.2 µA row for the buffer and the 40 fF
clk load.

What was not run
----------------

* No Monte Carlo. The mismatch of MI3, MSR and the replica against the loads enters
  the frequency directly, and the mc bench comes with the next part-1 issue.
* sf and fs were not run in this study (the tempco row names tt, ss and ff). The
  gain probe covered them.
* The runs use a 1 ns maximum step. The step was not varied for this design.
* The search runs used 6 µs transients and the study's five temperatures. The chosen
  design was then run on the bench's 8 µs and eight temperatures.
* Candidate 1's figures in this table come from the committed bench. Its design and
  a first set of runs (with an ideal connection between iref and vbn in place of the
  pass device) were made outside the repository, and they agreed within 8% on every
  box coefficient.
