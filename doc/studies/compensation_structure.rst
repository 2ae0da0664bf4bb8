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

The tables under Candidates, Frequency, Currents and Threshold sensitivity come from
the first bench, run as ``make -C study/compensation_structure`` at commit 27be995.
That bench fed the tap loads' pairs from ideal tail sources and gave the ring no
junction areas. The review of the change (``doc/design_review.rst``, findings 17, 18
and 20) showed that both flattered the tempco and that the two halves of each stage
do not lock in antiphase. The section Second bench gives all four candidates on the
corrected bench, where none holds the row at tt, ss and ff, and the section Lock of
the two halves gives the probes of a fix.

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
     - 40, stopped early at 40 of 96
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

On the first bench, candidate 3 has the widest margin on the tempco row at all three
corners (worst 296 ppm/°C against 600), keeps the iref headroom at 0.49 V or more, holds vbp at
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

Second bench
------------

The bench was corrected after the review of the change. Every tap load's pair now
has an nfet_01v8_lvt mirror tail on the ring's vbn (finding 18), and every device of
the ring carries the drain and source areas and perimeters of its drawn fingers
(finding 20). The chosen design on the corrected bench at its eight temperatures
(run: ``signoff sim signoff/osc.toml tempco --schematic`` at commit 36b9f68):

.. list-table::
   :header-rows: 1

   * - corner
     - f at 0 / 27 / 60 / 120 °C (MHz)
     - box (ppm/°C)
   * - tt
     - 6.431 / 6.461 / 6.493 / 5.828
     - 870.1
   * - ss
     - 5.805 / 5.928 / 5.922 / 5.638
     - 438.3
   * - ff
     - 7.106 / 7.157 / 6.571 / 6.597
     - 687.2

The row is missed at tt and ff. The frequency no longer drifts smoothly: it steps
by 8% at ff between 40 and 60 °C and by 4 to 5% at tt between 60 and 100 °C, where
the two halves of the ring change their lock state (next section).

All four candidates were run again on the corrected bench (run: ``make -C
study/compensation_structure`` at commit 52e7a2d). Phase error is the worst of the
six tap spacings against 60° over the window; the specification allows 3°.

.. list-table:: Second bench, f in MHz
   :header-rows: 1

   * - candidate
     - corner
     - f at 0 / 27 / 60 / 90 / 120 °C
     - box (ppm/°C)
     - phase error, 0 / 27 / 60 / 90 / 120 °C
   * - 1, convex law
     - tt
     - 9.34 / 10.35 / 10.80 / 9.95 / 9.00
     - 1445.0
     - 2.9° / 1.4° / 0.6° / 0.7° / 1.1°
   * -
     - ss
     - 4.09 / 8.45 / 9.53 / 10.17 / 9.83
     - 5997.5
     - 0.3° / 2.2° / 1.7° / 0.7° / 0.6°
   * -
     - ff
     - 11.70 / 11.73 / 10.54 / 9.70 / 10.08
     - 1438.5
     - 0.8° / 0.5° / 0.7° / 1.3° / 0.4°
   * - 2, load bias
     - tt
     - 3.20 / 3.39 / 3.56 / 3.67 / 3.79
     - 1454.6
     - 39.5° / 42.1° / 39.2° / 20.6° / 2.4°
   * -
     - ss
     - 2.74 / 2.99 / 3.21 / 3.33 / 3.42
     - 1915.1
     - 34.5° / 39.9° / 38.1° / 37.4° / 23.0°
   * -
     - ff
     - 3.65 / 3.82 / 3.96 / 4.12 / 3.97
     - 1019.7
     - 46.5° / 43.2° / 21.6° / 1.3° / 4.4°
   * - 3, broad search best
     - tt
     - 5.72 / 5.73 / 5.73 / 5.41 / 5.17
     - 821.0
     - 54.2° / 52.0° / 50.9° / 66.0° / 2.2°
   * -
     - ss
     - 5.17 / 5.31 / 5.26 / 5.24 / 5.16
     - 234.9
     - 58.9° / 55.5° / 51.9° / 50.8° / 54.3°
   * -
     - ff
     - 6.27 / 6.31 / 5.84 / 5.80 / 5.94
     - 673.8
     - 50.6° / 50.5° / 47.7° / 0.8° / 0.3°
   * - 3, chosen
     - tt
     - 6.43 / 6.46 / 6.50 / 6.08 / 5.83
     - 864.3
     - 53.3° / 51.3° / 49.8° / 63.7° / 1.5°
   * -
     - ss
     - 5.83 / 5.97 / 5.95 / 5.94 / 5.83
     - 206.5
     - 62.0° / 54.4° / 50.8° / 49.4° / 54.4°
   * -
     - ff
     - 7.09 / 7.14 / 6.55 / 6.55 / 6.58
     - 689.0
     - 49.6° / 49.7° / 25.1° / 0.6° / 0.5°

.. list-table:: Second bench, currents, swing, headroom and threshold sensitivity
   :header-rows: 1

   * - candidate
     - mean tail at tt, 0/27/120 °C (nA)
     - swing at tt, 0/27/120 °C (mV)
     - supply at 27 °C, tt/ss/ff (nA)
     - worst headroom (V)
     - f change per 10 mV, nfet_01v8_lvt / nfet_01v8 / pfet_01v8_lvt
   * - 1, convex law
     - 94.9 / 104.7 / 138.2
     - 205 / 186 / 202
     - 519.1 / 495.9 / 524.3
     - 0.077 at ss, 0 °C
     - −0.73% / −1.54% / −1.04%
   * - 2, load bias
     - 78.5 / 85.9 / 104.1
     - 568 / 592 / 631
     - 427.1 / 402.9 / 448.1
     - 0.472 at ss, 0 °C
     - −3.72% / 0 / −0.20%
   * - 3, broad search best
     - 128.8 / 130.5 / 125.7
     - 595 / 617 / 622
     - 560.9 / 552.8 / 570.9
     - 0.493 at ss, 0 °C
     - −2.09% / +0.49% / −0.27%
   * - 3, chosen
     - 147.4 / 150.0 / 144.3
     - 608 / 630 / 634
     - 622.2 / 611.4 / 635.2
     - 0.487 at ss, 0 °C
     - −2.40% / +0.54% / −0.27%

No candidate holds the row at all three corners on the second bench. The best worst
corner is candidate 3's broad search best, at 821.0 ppm/°C, against 864.3 for the
chosen design; both keep the supply row and the headroom rule, and both miss the
tap phase by 50° or more. Candidate 1 is the only one whose halves lock at every
point (within 2.9°), and it misses the row at every corner, by ten times at ss,
where its vbp falls to 33 mV at 0 °C and the iref headroom to 0.077 V. The chosen
design's ss figure here, 206.5 ppm/°C, differs from the bench's 438.3 because the
study samples five temperatures and its 120 °C run settled at 5.83 MHz, where the
bench's settled at 5.64 MHz: the lock state that a run reaches moves its frequency by
3% at the same corner and temperature.
The 43 ppm/°C by which the broad search best beats the chosen design at its worst
corner is smaller than the spread that the lock state alone gives, so the size table
was not changed.

A search with the corrected bench and a penalty on the tap phase error (``python3
search.py 5 96``, seed 5, stopped early after 48 evaluations and 20 minutes;
search.py as at commit 36b9f68) found no design that runs above about 3.5 MHz with
the halves locked. Its best point gave 688, 1115 and 965 ppm/°C at 3.25 MHz with
phase errors near 30°.

Lock of the two halves
----------------------

Each stage's tails sit in triode, 30 to 60 mV above vss, and can sink about twice
one load's limit. The tail capacity against the load limit stays between 1.85 and
2.05 over the seven points that ``tail_ratio.py`` runs (tt, ss and ff, 0 and 120 °C,
and tt at 27 °C; run: ``python3 study/compensation_structure/tail_ratio.py`` at
commit 36b9f68), so the replica tracks the tails well. What is missing is headroom:
with the tail in triode the common mode of a stage is not rejected, and each half of
the ring (taps 0, 4 and 2, and taps 3, 1 and 5) is a single-ended ring of three inverters.
The halves are tied only through the tail nodes, and they settle at a phase that
depends on the corner and temperature.

The lock probe (run: ``make -C study/compensation_structure lock`` at commit
52e7a2d, which repeated the figures of its first run at commit 36b9f68 and added
the native rows) runs stage sizings from ``probes/`` at tt 27 °C, ss 0 °C and ff 120 °C
with a 6 µs transient. Phase error is the worst tap spacing against 60°, tail is the
mean voltage of stage 1's tail node; 0 MHz means the ring stopped.

.. list-table::
   :header-rows: 1

   * - sizing
     - tt 27 °C: f (MHz), phase error, tail
     - ss 0 °C
     - ff 120 °C
   * - design (tails 6 × 4.1/4, pair 2 × 0.42/0.5)
     - 6.47, 51.3°, 51 mV
     - 5.83, 62.0°, 30 mV
     - 6.58, 0.5°, 302 mV
   * - tails 3.6 µm
     - 6.42, 2.9°, 118 mV
     - 5.73, 54.6°, 46 mV
     - 6.78, 0.1°, 412 mV (swing 189 mV)
   * - tails 3.0 µm
     - 0
     - 0
     - 0
   * - tails 3.6 µm, pair nfet_01v8
     - 5.05, 4.1°, 61 mV
     - 0
     - 0
   * - tails 3.0 µm, pair nfet_01v8
     - 0
     - 0
     - 0
   * - tails 3.6 µm, pair 1 × 0.42/1
     - 6.02, 0.5°, 88 mV
     - 5.41, 27.2°, 39 mV
     - 0
   * - tails 3.6 µm, pair 2 × 1/0.5
     - 4.90, 1.5°, 121 mV
     - 4.35, 41.3°, 48 mV
     - 5.64, 0.1°, 422 mV (swing 188 mV)
   * - tails 3.6 µm, pair 2 × 2/0.5
     - 3.67, 20.8°, 143 mV
     - 3.20, 22.9°, 56 mV
     - 4.46, 0.2°, 448 mV
   * - tails 3.8 µm, pair 2 × 2/0.5
     - 3.34, 13.5°, 88 mV
     - 3.19, 36.6°, 45 mV
     - 3.98, 1.3°, 420 mV
   * - tails 3.4 µm, pair 2 × 2/0.5
     - 5.62, 0.3°, 205 mV (swing 264 mV)
     - 3.31, 11.1°, 76 mV
     - 0
   * - tails 3.6 µm, pair 2 × 4/0.5
     - no settled window in 6 µs
     - 2.12, 7.5°, 68 mV
     - 3.12, 0.4°, 475 mV
   * - latch, 1 tail unit
     - 3.44, 12.8°, 29 mV
     - 3.30, 14.5°, 20 mV
     - 3.56, 3.5°, 67 mV
   * - latch, 2 tail units
     - 3.01, 13.9°, 23 mV
     - 2.84, 15.8°, 17 mV
     - 3.09, 7.7°, 46 mV
   * - latch, 3 tail units
     - 2.93, 13.4°, 21 mV
     - 2.74, 14.8°, 16 mV
     - 3.02, 7.9°, 38 mV
   * - latch, 1 tail unit, tails 3.6 µm
     - 3.46, 10.3°, 40 mV
     - 3.34, 14.0°, 27 mV
     - 4.04, 1.0°, 222 mV
   * - native diodes, tails 4.1 µm
     - 5.61, 22.3°, 39 mV
     - 5.08, 28.6°, 31 mV
     - 6.37, 26.6°, 61 mV
   * - native diodes, tails 3.6 µm
     - 5.54, 45.0°, 62 mV
     - 5.12, 47.8°, 46 mV
     - 5.08, 2.5°, 178 mV
   * - native diodes, tails 3.3 µm
     - 4.94, 59.1°, 109 mV
     - 4.98, 52.0°, 70 mV
     - 4.83, 0.5°, 320 mV

The latch rows add, per stage, a cross-coupled nfet_01v8_lvt pair (0.42/0.5) between
the two outputs on its own tail of 4.1/4 units on vbn. That is a change of the stage,
probed here and not written into the design.

The native rows make MN and MNR native nfet_03v3_nvt devices (40 and 7 units of
4/0.5, inside the model's bins), whose threshold near zero lifts x and vbp: vbp at
ss and 0 °C rises from 97 to 385 mV, which would clear finding 19, and the swing
grows to about 0.8 V. The halves still do not lock at tt and ss (22 to 59°). The
probe renames the devices in the written netlist (``lock_probe.py``); goolip draws
only the 1.8 V devices, so this is also probed here and not written into the design.

A later probe (``probes/lock_stack.toml``, run: ``python3 lock_probe.py
probes/lock_stack.toml`` at commit 91e9b55 with the probe files of the next commit,
with 16 units of MN and the buffer input of
the osc cell in the tap load) tried to give the tails headroom at ss and 0 °C inside
the present stage. With 3.6 µm tails, MN at L = 0.5 µm, four pair devices a side and
the pair's body on its tail, alone or together, moved the tail node at ss and 0 °C only
from 45.5 to at most 53.9 mV, and the error there stayed at 31.6 to 45.4°. All four
together lock at tt and 27 °C (1.3°) and at ff and 120 °C (0.2°), at 5.73 MHz. With
3.3 µm tails as well, the tail node at ss and 0 °C rises to 99.7 mV and the error
falls to 19.6°, but the swing at tt and 27 °C drops to 164 mV and the ring stops at
ff and 120 °C. The ratio of the tails' capacity to the load limit moves too much over
the corners for one tail width to limit at ss and 0 °C and still leave swing at ff and
120 °C.

The gain probe gives the condition in small signal (run: ``make -C
study/compensation_structure`` at commit 52e7a2d). Each half of the ring is a
three-stage ring of the common mode, which rings on its own when the common-mode
gain of a stage reaches 2. At the balanced point that gain is 8.1, 8.5 and 0.65 at tt
and 0, 27 and 120 °C, 6.4, 9.1 and 3.1 at ss, 5.7, 3.0 and 0.13 at ff, 20 to 23 at
sf (4.9 at 120 °C), and 1.9, 2.1 and 0.04 at fs. The halves lock at exactly the
points where it is under 2 (tt and ff at 120 °C). The same gain taken from two
operating points with both inputs 1 mV above and below the balanced level agrees
with the AC figure within 0.3% at all 15 points and has the inverting sign. The
differential gain is 4.8 to 46.8 over the same points.

Candidate 1 (first section) is the one structure in this study whose halves lock:
on the second bench its phase error is at most 2.9° over all 15 points. Its tails
limit, with k near 1.5 and a swing of 130 to 450 mV, so the common mode is held.
Its frequency then follows the tail current through the load law, and the tempco
row is missed by 2.4 to 10 times.

Three things follow. First, every point that locked within 3° had its tail node at
88 mV or more, and at ss and 0 °C no sizing got there: the tail sits at 16 to 76 mV
and the error at 7 to 62°. The native rows show that lifting the load's levels
alone does not move the tail node at ss. The converse does not hold for the wide pairs, which
kept 13.5° and 20.8° at tt with 88 and 143 mV. Second, narrower tails or a higher-threshold
pair move the ring towards the limit at ff and 120 °C, where the swing collapses and
the ring stops. Third, a wider pair lifts the tail node at ss by only 10 to 20 mV
while its gate load halves the frequency. A stage that locks at every corner needs
its tail to limit, with about 4kT/q across it at ss and 0 °C, so that its common-mode
gain stays under 2 at every point, and the stack of the present stage leaves about
50 mV there. Finding its fix (the design review's
finding 2 lists widening MN and MD, MP's bulk at its source and MN in an isolated
p-well; the last two are already in) is a change of the stage, to be reviewed before
it is sized, and it will move the temperature law, so the tempco row is open until
then.

The stack shows why no sizing of the present stage gets there. At ss and 0 °C the
balanced operating point (``hand_law.py``, run at commit 52e7a2d) puts x at 0.6225 V,
the taps at 0.5176 V and the tail at 0.0347 V, so MN drops 0.2775 V, MP 0.1049 V and
MD 0.4829 V. MP must stay within a few kT/q of saturation, because the stage's gain
comes from the load near its clip, and the tail needs 4kT/q, 94.1 mV at 0 °C, to
limit. With the same three drops and that tail the stack needs 0.2775 + 0.1049 +
0.4829 + 0.0941 = 0.959 V against the 0.9 V supply, 59 mV short. Each 10 times of MD
width buys about n·kT/q·ln 10, some 80 mV, at ten times the gate load on every tap;
the wide-pair rows above show the cost. A fix takes a gate-source drop out of the
stack or lowers one: MP's source at vdd with the replica kept as the load law, or a
low-threshold MN. The native rows lower MN's drop but leave the tails in triode,
because their capacity is still about twice the load limit.

What was not run on the second bench
------------------------------------

* The search with the phase penalty stopped at 48 of its 96 evaluations.
* The lock probe runs three points (tt 27 °C, ss 0 °C, ff 120 °C) with a 6 µs
  transient. The lock state that a run reaches depends on the run, as the ss
  figure at 120 °C above shows; no run varied the kick or the starting point to map
  the states.
* The gain probe runs only the chosen design's sizes, so the common-mode criterion
  was compared with the lock only at that design's points.
* No stage change was sized. The fix of finding 17 is a change of the architecture
  and must be reviewed before it is sized.
* No Monte Carlo, as on the first bench.
