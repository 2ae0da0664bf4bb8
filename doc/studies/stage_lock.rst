Stage lock
==========

The ring's stage was changed so that the two halves of every stage lock in
antiphase. Before commit 75021d4 the tails ran in triode and could sink about twice
one load's limit, so each stage passed its common mode and the halves settled 30 to
68° from antiphase (``doc/design_review.rst``, finding 17). We made the stage
tail-limited: the tails stay saturated also while a stage switches, and one load can
carry only about half of its tail. The design that came out of this study is
described in ``doc/osc.rst`` (Ring core, Stage and bias, Temperature law).

* The pair sits in isolated p-wells tied to the iref pin. The forward body bias lowers
  its threshold most at ss and 0 °C, where the stack is tightest, so the tails keep
  their headroom while the stage switches.
* The replica's MPR drives a diode (MRA) instead of its own gate, and a current loop
  (MRB, MRG, MRH) returns its current into vbp against the sink MSR, so MPR stays
  saturated at the hot corners, where xr and vbp come within about 0.2 V.
* A start-up aid (MRJ, MSJ, MUN, MUP, MRS) pulls vbp down after the supply ramp, while
  MPR carries less than half of the sink.
* The branch MI1, MI2 and MI3 lets more of iref into MM1 as the temperature rises,
  because the tail-limited ring slows with temperature at a fixed tail.

Method
------

``study/stage_lock/probe.py`` builds each candidate from a base size table and a set
of changes (``study/stage_lock/candidates/``), runs the ring core on the committed
tempco bench at one corner, temperature and kick a process, from the operating point
for 10 µs, and measures it with the project's settle rule (amplitude within 0.5% and
worst tap phase within 0.1° from one period to the next). The bench's kick (+1) pushes
20 nA into tap0 for 20 ns, and the second kick (−1) draws 20 nA out of tap1. Each run
prints the frequency, the worst tap phase error, the tails' lowest level within the
window in kT/q, the least peak-to-peak swing of a tap, the core's supply (vdd and the
current into iref), and, for the bench's kick, the differential and common-mode gain of
stage 1 at the balanced point (AC, inputs held at the balanced level). The screening
points are tt at 27 °C, ss at 0 °C and ff at 120 °C.

``study/stage_lock/startup.py`` runs the whole oscillator on the tran bench from the
supply ramp, and ``study/stage_lock/branch.py`` sweeps the branch alone in temperature.
``make -C study/stage_lock`` reruns the attempts, the chosen stage and the hand laws
(about 40 minutes on 4 cores). The study's runs are from commit efcc0c5, whose design
is that of commit 75021d4, unless named otherwise.

Attempts
--------

The attempts start from the size table of commit cc0ceae
(``candidates/base_cc0ceae.toml``, which adds the well ties that the writer now reads
from the table).

.. list-table:: Attempts
   :header-rows: 1

   * - attempt
     - change from the base table
   * - triode_tails
     - none: the stage of commit cc0ceae, tails 6 × 4.1/4
   * - tail_limited
     - tails 6 × 2.9/4, MSR 4.0/8
   * - well_on_source
     - tail_limited with the pair's p-wells on its tails
   * - lead
     - tail_limited with the pair's wells on iref and the lead branch (MI1 64 × 20/1
       diode from iref to vbn, MI2 nfet_01v8 3.6/1 gated by iref, MI3 4 × 2/4)
   * - lead_loop_42 to lead_loop_54
     - lead with the replica loop (MPR on MRA, MRB 2/4, MRG and MRH 1/10) and MSR as
       two 4.0/4 in series, MPR 4.2, 4.6, 5.0 and 5.4 µm wide

.. list-table:: Attempts at the screening points (run: ``make -C study/stage_lock`` at commit efcc0c5)
   :header-rows: 1

   * - candidate
     - point
     - kick
     - f (MHz)
     - phase (°)
     - tail min (kT/q)
     - swing (mV)
     - core supply (nA)
     - differential gain
     - common-mode gain
   * - triode_tails
     - tt 27 °C
     - +1
     - 6.417
     - 57.30
     - 0.9
     - 617
     - 637
     - 38.65
     - -8.231
   * - triode_tails
     - tt 27 °C
     - -1
     - 6.386
     - 57.02
     - 0.9
     - 619
     - 636
     - –
     - –
   * - triode_tails
     - ss 0 °C
     - +1
     - –
     - no settled window
     - –
     - –
     - –
     - 17.24
     - -6.466
   * - triode_tails
     - ss 0 °C
     - -1
     - –
     - no settled window
     - –
     - –
     - –
     - –
     - –
   * - triode_tails
     - ff 120 °C
     - +1
     - 6.416
     - 0.17
     - 6.5
     - 498
     - 600
     - 13.20
     - -0.128
   * - triode_tails
     - ff 120 °C
     - -1
     - 6.414
     - 0.12
     - 6.5
     - 499
     - 600
     - –
     - –
   * - tail_limited
     - tt 27 °C
     - +1
     - 7.158
     - 0.39
     - 5.7
     - 307
     - 505
     - 5.91
     - -0.062
   * - tail_limited
     - tt 27 °C
     - -1
     - 7.145
     - 0.37
     - 5.7
     - 308
     - 505
     - –
     - –
   * - tail_limited
     - ss 0 °C
     - +1
     - 6.023
     - 42.71
     - 1.8
     - 173
     - 515
     - 6.04
     - -0.167
   * - tail_limited
     - ss 0 °C
     - -1
     - 6.001
     - 40.06
     - 1.8
     - 167
     - 514
     - –
     - –
   * - tail_limited
     - ff 120 °C
     - +1
     - 5.075
     - 0.12
     - 11.6
     - 249
     - 454
     - 4.53
     - -0.036
   * - tail_limited
     - ff 120 °C
     - -1
     - 5.073
     - 0.10
     - 11.6
     - 250
     - 454
     - –
     - –
   * - well_on_source
     - tt 27 °C
     - +1
     - 6.610
     - 2.55
     - 6.0
     - 359
     - 508
     - 6.17
     - -0.071
   * - well_on_source
     - tt 27 °C
     - -1
     - 6.597
     - 2.76
     - 6.0
     - 360
     - 507
     - –
     - –
   * - well_on_source
     - ss 0 °C
     - +1
     - 6.202
     - 33.35
     - 2.0
     - 173
     - 517
     - 6.43
     - -0.158
   * - well_on_source
     - ss 0 °C
     - -1
     - 6.211
     - 33.74
     - 2.0
     - 173
     - 518
     - –
     - –
   * - well_on_source
     - ff 120 °C
     - +1
     - 5.210
     - 0.14
     - 13.3
     - 258
     - 458
     - 4.67
     - -0.044
   * - well_on_source
     - ff 120 °C
     - -1
     - 5.209
     - 0.10
     - 13.3
     - 259
     - 458
     - –
     - –
   * - lead
     - tt 27 °C
     - +1
     - 6.757
     - 0.32
     - 8.3
     - 319
     - 508
     - 6.59
     - -0.060
   * - lead
     - tt 27 °C
     - -1
     - 6.748
     - 0.29
     - 8.3
     - 320
     - 509
     - –
     - –
   * - lead
     - ss 0 °C
     - +1
     - 5.927
     - 0.82
     - 5.8
     - 392
     - 492
     - 7.84
     - -0.088
   * - lead
     - ss 0 °C
     - -1
     - 5.909
     - 0.73
     - 5.8
     - 394
     - 492
     - –
     - –
   * - lead
     - ff 120 °C
     - +1
     - 7.000
     - 0.22
     - 10.9
     - 319
     - 638
     - 5.49
     - -0.045
   * - lead
     - ff 120 °C
     - -1
     - 6.998
     - 0.18
     - 10.9
     - 320
     - 638
     - –
     - –
   * - lead_loop_42
     - tt 27 °C
     - +1
     - 7.234
     - 0.10
     - 9.0
     - 270
     - 539
     - 5.83
     - -0.052
   * - lead_loop_42
     - tt 27 °C
     - -1
     - 7.227
     - 0.15
     - 9.0
     - 270
     - 539
     - –
     - –
   * - lead_loop_42
     - ss 0 °C
     - +1
     - 8.435
     - 0.24
     - 8.5
     - 178
     - 525
     - 4.46
     - -0.044
   * - lead_loop_42
     - ss 0 °C
     - -1
     - 8.426
     - 0.26
     - 8.5
     - 178
     - 525
     - –
     - –
   * - lead_loop_42
     - ff 120 °C
     - +1
     - 6.760
     - 0.37
     - 8.8
     - 414
     - 674
     - 8.70
     - -0.076
   * - lead_loop_42
     - ff 120 °C
     - -1
     - 6.759
     - 0.27
     - 8.8
     - 415
     - 674
     - –
     - –
   * - lead_loop_46
     - tt 27 °C
     - +1
     - 6.291
     - 0.15
     - 7.6
     - 367
     - 538
     - 7.52
     - -0.070
   * - lead_loop_46
     - tt 27 °C
     - -1
     - 6.286
     - 0.17
     - 7.6
     - 368
     - 538
     - –
     - –
   * - lead_loop_46
     - ss 0 °C
     - +1
     - 7.511
     - 1.17
     - 7.7
     - 247
     - 526
     - 5.48
     - -0.056
   * - lead_loop_46
     - ss 0 °C
     - -1
     - 7.509
     - 1.23
     - 7.6
     - 248
     - 526
     - –
     - –
   * - lead_loop_46
     - ff 120 °C
     - +1
     - 6.433
     - 0.19
     - 7.4
     - 476
     - 670
     - 12.77
     - -0.123
   * - lead_loop_46
     - ff 120 °C
     - -1
     - 6.430
     - 0.12
     - 7.4
     - 476
     - 670
     - –
     - –
   * - lead_loop_50
     - tt 27 °C
     - +1
     - 5.678
     - 0.13
     - 6.3
     - 431
     - 535
     - 10.24
     - -0.102
   * - lead_loop_50
     - tt 27 °C
     - -1
     - 5.675
     - 0.07
     - 6.3
     - 432
     - 534
     - –
     - –
   * - lead_loop_50
     - ss 0 °C
     - +1
     - 6.496
     - 2.33
     - 6.5
     - 344
     - 527
     - 6.98
     - -0.076
   * - lead_loop_50
     - ss 0 °C
     - -1
     - 6.489
     - 2.32
     - 6.5
     - 345
     - 527
     - –
     - –
   * - lead_loop_50
     - ff 120 °C
     - +1
     - 6.095
     - 0.36
     - 6.0
     - 534
     - 665
     - 20.55
     - -0.246
   * - lead_loop_50
     - ff 120 °C
     - -1
     - 6.094
     - 0.30
     - 6.0
     - 535
     - 665
     - –
     - –
   * - lead_loop_54
     - tt 27 °C
     - +1
     - 5.403
     - 0.10
     - 5.5
     - 465
     - 532
     - 13.02
     - -0.140
   * - lead_loop_54
     - tt 27 °C
     - -1
     - 5.400
     - 0.11
     - 5.5
     - 466
     - 532
     - –
     - –
   * - lead_loop_54
     - ss 0 °C
     - +1
     - 5.741
     - 0.64
     - 5.5
     - 410
     - 520
     - 8.36
     - -0.096
   * - lead_loop_54
     - ss 0 °C
     - -1
     - 5.732
     - 0.54
     - 5.5
     - 410
     - 520
     - –
     - –
   * - lead_loop_54
     - ff 120 °C
     - +1
     - 5.950
     - 0.92
     - 5.1
     - 569
     - 661
     - 30.16
     - -0.517
   * - lead_loop_54
     - ff 120 °C
     - -1
     - 5.952
     - 0.80
     - 5.1
     - 570
     - 661
     - –
     - –


The triode tails lock only at ff and 120 °C, where the tails limit (6.5 kT/q); at tt
and 27 °C the halves sit 57° apart with a common-mode gain of −8.2, and at ss and 0 °C
they still drift at the end of the run. Saturated tails (tail_limited) lock at tt and
ff but keep 40 to 43° at ss and 0 °C, where the tail node falls to 1.8 kT/q while the
stage switches. The pair's wells on its tails (well_on_source) lift it only to
2.0 kT/q and keep 33°. With the wells on iref and the lead branch the tails keep at
least 5.8 kT/q and the halves lock within 0.82° at the three points with both kicks.

At fs and 120 °C the lead stops (its stage gain at balance is 2.7), and the replica
loop holds it: lead_loop_50 runs at 5.975 MHz within 0.24° there, with a gain of 10.3
(``probe.py`` on the lead and lead_loop_50 sections of ``candidates/attempts.toml`` at
fs:120:1, commit efcc0c5).

MPR's width sets the load limit against the tail and with it the swing. At 4.2 µm the
swing at ss and 0 °C is 178 mV and the differential gain 4.5; at 5.4 µm the tails come
to 5.1 kT/q at ff and 120 °C and the common-mode gain to −0.52. We kept 5.0 µm. Its
2.3° at ss and 0 °C is the slow settling of vbp in a 10 µs run from the operating point
(see Settling of the tempco bench); the tran bench, read after 25 µs, gives 0.30° there
with the chosen stage.

Tail law
--------

``candidates/fixed_tails.toml`` removes MI2 and MI3 from lead_loop_50, so that the
bench's reference, set from 70 to 160 nA, runs wholly through MM1. The runs are in
``fixed_tails.txt`` (``make -C study/stage_lock fixed``). Interpolated in the log of
the current, the tail that holds 5.5 MHz is:

.. list-table:: Tail that holds 5.5 MHz, in nA (``fixed_tails.txt``; a tail is 6 × 2.9/16 of the reference), and its ratio to 27 °C
   :header-rows: 1

   * - corner
     - 0 °C
     - 27 °C
     - 60 °C
     - 80 °C
     - 100 °C
     - 120 °C
   * - tt
     - 101.7 (0.933)
     - 109.0 (1)
     - 117.3 (1.076)
     - 122.1 (1.121)
     - 127.0 (1.166)
     - 132.0 (1.212)
   * - ss
     - 94.5 (0.898)
     - 105.2 (1)
     - 114.8 (1.091)
     - 120.3 (1.143)
     - 125.7 (1.195)
     - 131.0 (1.244)
   * - ff
     - 105.1 (0.942)
     - 111.6 (1)
     - 118.9 (1.066)
     - 123.2 (1.105)
     - 127.5 (1.143)
     - 130.7 (1.172)

At a fixed tail the frequency falls 22% at tt, 27% at ss and 19% at ff from 0 to
120 °C, because the swing grows with temperature (401 to 536 mV at tt with a 100 nA reference). The tail must
therefore rise almost linearly, about 0.23% per kelvin, at every corner, and more at
ss below 27 °C. The tail that holds a frequency at 120 °C is nearly the same at the
three corners.

Branch
------

``branch_search.py`` sweeps branch sizings with ``branch.py`` (MM1's current from 0 to
120 °C at tt, ss and ff) and predicts each one's box coefficient from the fixed-tail
runs (``make -C study/stage_lock search``). The prediction ranked sizings, and we ran
the best three on the tempco bench (``probe.py`` on ``candidates/branch.toml`` at tt,
ss and ff over the bench's eight temperatures, on the working tree before commit
75021d4 with the same probe). The best, branch_a (MI1 64 × 20/1, MI2 0.84/6, MI3
4 × 1.8/4), gave 451, 561 and 470 ppm/°C at tt, ss and ff with 2.9 µm tails, and
locked within 0.4° except at ss and 0 °C (3.0°, still settling). With 2.9 µm tails
the whole oscillator drew 1.19 µA at tt and 27 °C and 1.23 µA at ff, against the
1.2 µA row, because the buffer's supply follows the frequency (``startup.py`` with
``candidates/loop_size.toml``, candidate larger_loop_wide_tails). We scaled the tails
and MSR to 2.5 and 3.45 µm, which brings the frequency at tt and 27 °C to 5.45 MHz and
the supply to at most 1.06 µA.

The prediction did not carry over to the scaled stage: it gave 441, 352 and 395
ppm/°C against the bench's 542, 664 and 515. Six changes of MI1, MI2 and MI3 on the
scaled stage (``candidates/branch_scaled.toml``, five temperatures, the probe's early
window) moved the ss figure between 470 and 965 but traded it against tt and ff:

.. list-table:: Branch changes on the chosen stage, box coefficient over 0, 27, 60, 80 and 120 °C in ppm/°C (``probe.py`` on ``candidates/branch_scaled.toml``, design of commit 75021d4)
   :header-rows: 1

   * - candidate
     - change
     - tt
     - ss
     - ff
     - f at tt 27 °C (MHz)
   * - chosen
     - none
     - 536
     - 623
     - 519
     - 5.382
   * - mi2_0p6_4
     - MI2 0.6/4
     - 508
     - 590
     - 523
     - 5.383
   * - mi2_0p84_4
     - MI2 0.84/4
     - 559
     - 591
     - 614
     - 5.248
   * - mi2_1p2_8
     - MI2 1.2/8
     - 579
     - 626
     - 597
     - 5.284
   * - mi3_2p2
     - MI3 4 × 2.2/4
     - 766
     - 965
     - 656
     - 5.332
   * - mi1_8
     - MI1 8 × 80/1
     - 560
     - 470
     - 689
     - 5.077
   * - mi1_32
     - MI1 32 × 80/1
     - 498
     - 642
     - 554
     - 5.656

The branch's current rises steeply below 60 °C and flattens above, because MI2's
current falls exponentially with temperature and is nearly gone at 120 °C, while the
ring needs a nearly linear rise. MI2 limits over the whole range, and MI3 stays out of
saturation (``doc/osc.rst``, Temperature law). The tempco row therefore stays unmet at
ss with the chosen stage.

Chosen stage
------------

The chosen stage is the size table of commit 75021d4 (``candidates/chosen.toml``). On
the probe it locks at all 11 points with both kicks, within 1.3° in the 10 µs run
(the larger figures are the early window while vbp settles; the tran bench, read after
25 µs, gives at most 0.30° at tt, ss and ff and 0.73° at fs and 0 °C). The tails keep
4.7 to 5.0 kT/q while the stages switch, the differential gain at balance is 10 to 32
and the common-mode gain at most 0.59 in magnitude (ff, 120 °C).

.. list-table:: Chosen stage, ring core from its operating point (run: ``make -C study/stage_lock`` at commit efcc0c5)
   :header-rows: 1

   * - candidate
     - point
     - kick
     - f (MHz)
     - phase (°)
     - tail min (kT/q)
     - swing (mV)
     - core supply (nA)
     - differential gain
     - common-mode gain
   * - chosen
     - tt 27 °C
     - +1
     - 5.382
     - 0.40
     - 4.9
     - 488
     - 553
     - 15.75
     - -0.183
   * - chosen
     - tt 27 °C
     - -1
     - 5.380
     - 0.39
     - 4.9
     - 488
     - 553
     - –
     - –
   * - chosen
     - ss 0 °C
     - +1
     - 5.041
     - 0.36
     - 5.0
     - 430
     - 492
     - 9.99
     - -0.120
   * - chosen
     - ss 0 °C
     - -1
     - 5.037
     - 0.28
     - 5.0
     - 431
     - 492
     - –
     - –
   * - chosen
     - ff 120 °C
     - +1
     - 5.412
     - 1.09
     - 4.9
     - 586
     - 653
     - 31.75
     - -0.587
   * - chosen
     - ff 120 °C
     - -1
     - 5.404
     - 1.21
     - 4.9
     - 587
     - 652
     - –
     - –
   * - chosen
     - tt 0 °C
     - +1
     - 5.190
     - 1.30
     - 4.9
     - 467
     - 514
     - 14.10
     - -0.163
   * - chosen
     - tt 0 °C
     - -1
     - 5.191
     - 1.16
     - 4.9
     - 467
     - 514
     - –
     - –
   * - chosen
     - tt 120 °C
     - +1
     - 5.310
     - 0.91
     - 4.7
     - 570
     - 636
     - 24.80
     - -0.354
   * - chosen
     - tt 120 °C
     - -1
     - 5.311
     - 0.81
     - 4.7
     - 570
     - 637
     - –
     - –
   * - chosen
     - ss 27 °C
     - +1
     - 5.220
     - 0.13
     - 5.0
     - 454
     - 533
     - 10.69
     - -0.125
   * - chosen
     - ss 27 °C
     - -1
     - 5.217
     - 0.16
     - 5.0
     - 454
     - 533
     - –
     - –
   * - chosen
     - ss 120 °C
     - +1
     - 5.266
     - 0.39
     - 4.8
     - 536
     - 631
     - 15.22
     - -0.189
   * - chosen
     - ss 120 °C
     - -1
     - 5.265
     - 0.34
     - 4.8
     - 536
     - 632
     - –
     - –
   * - chosen
     - ff 0 °C
     - +1
     - 5.321
     - 0.88
     - 5.0
     - 493
     - 525
     - 20.83
     - -0.278
   * - chosen
     - ff 0 °C
     - -1
     - 5.324
     - 0.94
     - 5.0
     - 494
     - 526
     - –
     - –
   * - chosen
     - ff 27 °C
     - +1
     - 5.592
     - 1.00
     - 4.9
     - 516
     - 571
     - 23.61
     - -0.332
   * - chosen
     - ff 27 °C
     - -1
     - 5.593
     - 0.96
     - 4.9
     - 516
     - 571
     - –
     - –
   * - chosen
     - sf 27 °C
     - +1
     - 5.156
     - 1.23
     - 5.0
     - 528
     - 572
     - 24.95
     - -0.374
   * - chosen
     - sf 27 °C
     - -1
     - 5.158
     - 1.16
     - 4.9
     - 528
     - 572
     - –
     - –
   * - chosen
     - fs 27 °C
     - +1
     - 5.446
     - 0.28
     - 4.8
     - 449
     - 529
     - 10.59
     - -0.128
   * - chosen
     - fs 27 °C
     - -1
     - 5.443
     - 0.31
     - 4.8
     - 449
     - 529
     - –
     - –


On the project's benches (runs: ``signoff sim signoff/osc.toml tempco --schematic``,
``tran --schematic`` and ``gain --schematic`` at commit 75021d4) the tempco row gives
542.0, 664.3 and 514.6 ppm/°C at tt, ss and ff, and the tran bench meets the frequency,
supply, tap phase (with both kicks), duty, clk level, headroom and FFT rows at every
point; the figures are in ``doc/osc.rst``.

Start-up and bench timing
-------------------------

After the supply ramp the x nodes lift vbp to about 0.86 V through MP's gates, and MSR
alone took 36 µs at sf and 0 °C and 43 µs at ss and 0 °C to bring it within 1% of its
level (``startup.py`` on the working tree before commit 75021d4, with the scaled tails
and without the aid). A pfet clamp from vbp to vss gated by xr, tried on the working tree before commit
75021d4, did nothing, because xr rises with the x nodes. The start-up aid compares MRH's current with half of MSR's: while MPR carries
less, st is low, su high and MRS pulls vbp down. vbp then comes within 1% of its
level 15 to 19 µs after the start of the run:

.. list-table:: Whole oscillator from the supply ramp, kick at 25 µs (run: ``make -C study/stage_lock startup`` at commit efcc0c5)
   :header-rows: 1

   * - point
     - vbp within 1% (µs)
     - f (MHz)
     - phase error (°)
     - duty (%)
     - supply (µA)
   * - tt 27 °C
     - 15.2
     - 5.459
     - 0.09
     - 50.1
     - 1.018
   * - ss 0 °C
     - 18.1
     - 5.274
     - 0.25
     - 47.3
     - 0.876
   * - ff 120 °C
     - 14.6
     - 5.348
     - 0.09
     - 51.1
     - 1.297
   * - fs 0 °C
     - 19.1
     - 5.558
     - 1.11
     - 50.4
     - 0.870
   * - fs 120 °C
     - 15.8
     - 5.834
     - 0.22
     - 51.8
     - 1.316
   * - sf 0 °C
     - 14.7
     - 4.886
     - 0.13
     - 48.4
     - 0.937

The tran bench now kicks at 25 µs and ends at 32 µs, with a largest time step of
2 ns instead of 1 ns, which halves the run time. With the kick at 40 µs, 1 ns and 2 ns
gave 5.439 and 5.437 MHz, 0.088 and 0.099° and 50.18 and 50.17% duty at tt and
27 °C, and 5.346 and 5.355 MHz, 2.31 and 2.10° and 47.14 and 47.27% at ss and 0 °C,
where vbp was still settling (``startup.py`` with max_step 1n and 2n, on the
same working tree, with the scaled tails and without the aid).

Settling of the tempco bench
----------------------------

The tempco bench starts the ring core from its operating point, which is not the
running ring's bias, and vbp settles through the replica loop with a time constant
of about 4 µs. Over a 24 µs run at a 2 ns step the frequency rises by 0.5 to 1.8%
after the bench's window (the first settled window, 1.5 to 3 µs after the start).
Read over the last eight periods the box coefficients are 670, 701 and 539 ppm/°C at
tt, ss and ff, against 645, 644 and 533 over the first window of the same runs
(run: ``make -C study/stage_lock settling`` at commit fc4b606).

The same runs show that the ring core's frequency depends on the largest time step.
At tt and 27 °C, read after 10 µs of a 16 µs run, 0.5, 1, 2 and 4 ns give 5.555,
5.429, 5.450 and 5.507 MHz (the 0.5 ns run rises and falls again by 1.5% over the
run). The bench's 8 µs run at 1 ns gives 542 ppm/°C at tt where the first window of
the 2 ns runs gives 645, so the tempco figures carry an uncertainty of the order of
100 ppm/°C from the solver alone. The loop integrates small differences of the ring's
rectified currents, which is where we expect the step to enter; we have not found
which setting makes the figure converge. The tempco bench keeps its 8 µs run at 1 ns
until that is settled, and the tran bench's 2 ns step was checked only on the whole
oscillator after 25 to 40 µs (Start-up and bench timing).


Cross corners
-------------

The design of commit 75021d4 was run on the whole oscillator's tran bench at the five corners
and at 0, 27, 60, 90 and 120 °C with the bench's kick, and at 0, 27 and 120 °C with
the other kick (20 nA drawn out of tap1). Every one of the 40 runs starts from the
supply ramp, locks and keeps clk running. The worst tap phase error is 0.75° (fs,
0 °C), the frequency runs from 4.816 MHz (sf, 120 °C) to 5.803 MHz (fs, 120 °C) and
the duty from 47.2 to 51.7%. vbp keeps at least 5.4 kT/q (sf, 0 °C) while the ring
runs, against the 4 kT/q that keeps MSR saturated (plan's review, finding 15), and
the iref pin keeps 0.235 V of headroom (fs, 0 °C). The supply reaches 1.30 and
1.31 µA at ff and fs at 120 °C, and at most 1.053 µA (ff) at 27 °C, where the supply
row holds. Run: ``make -C study/stage_lock corners`` (``corners.py``) at commit 94068c6, on the
sizes of commit 75021d4.

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 12 10 12 10

   * - Point
     - f (MHz)
     - phase error (°)
     - other kick (°)
     - duty (%)
     - vbp least (kT/q)
     - supply (µA)
   * - tt 0 °C
     - 5.271
     - 0.20
     - 0.13
     - 49.2
     - 10.1
     - 0.925
   * - tt 27 °C
     - 5.460
     - 0.09
     - 0.07
     - 50.1
     - 12.4
     - 1.017
   * - tt 60 °C
     - 5.569
     - 0.07
     - 
     - 50.8
     - 14.8
     - 1.098
   * - tt 90 °C
     - 5.462
     - 0.15
     - 
     - 50.7
     - 16.6
     - 1.138
   * - tt 120 °C
     - 5.281
     - 0.13
     - 0.09
     - 51.0
     - 18.1
     - 1.173
   * - ss 0 °C
     - 5.270
     - 0.42
     - 0.30
     - 47.2
     - 5.7
     - 0.875
   * - ss 27 °C
     - 5.391
     - 0.20
     - 0.09
     - 49.0
     - 8.5
     - 0.972
   * - ss 60 °C
     - 5.519
     - 0.09
     - 
     - 50.2
     - 11.1
     - 1.071
   * - ss 90 °C
     - 5.459
     - 0.22
     - 
     - 50.8
     - 13.2
     - 1.121
   * - ss 120 °C
     - 5.294
     - 0.22
     - 0.24
     - 50.7
     - 15.0
     - 1.143
   * - ff 0 °C
     - 5.370
     - 0.07
     - 0.07
     - 50.6
     - 14.5
     - 0.969
   * - ff 27 °C
     - 5.610
     - 0.04
     - 0.15
     - 50.8
     - 16.4
     - 1.053
   * - ff 60 °C
     - 5.637
     - 0.21
     - 
     - 50.9
     - 18.5
     - 1.131
   * - ff 90 °C
     - 5.516
     - 0.13
     - 
     - 51.5
     - 20.0
     - 1.190
   * - ff 120 °C
     - 5.343
     - 0.12
     - 0.12
     - 50.4
     - 21.2
     - 1.297
   * - sf 0 °C
     - 4.880
     - 0.06
     - 0.11
     - 48.4
     - 5.4
     - 0.937
   * - sf 27 °C
     - 5.113
     - 0.07
     - 0.06
     - 49.8
     - 8.1
     - 1.023
   * - sf 60 °C
     - 5.122
     - 0.11
     - 
     - 50.4
     - 10.9
     - 1.080
   * - sf 90 °C
     - 4.965
     - 0.09
     - 
     - 50.8
     - 13.1
     - 1.104
   * - sf 120 °C
     - 4.816
     - 0.28
     - 0.17
     - 50.5
     - 14.9
     - 1.130
   * - fs 0 °C
     - 5.509
     - 0.75
     - 0.64
     - 50.5
     - 15.1
     - 0.867
   * - fs 27 °C
     - 5.656
     - 0.35
     - 0.49
     - 50.7
     - 17.0
     - 0.978
   * - fs 60 °C
     - 5.800
     - 0.25
     - 
     - 50.7
     - 18.9
     - 1.095
   * - fs 90 °C
     - 5.779
     - 0.28
     - 
     - 50.8
     - 20.3
     - 1.188
   * - fs 120 °C
     - 5.803
     - 0.25
     - 0.25
     - 51.7
     - 21.5
     - 1.313

MPR stays saturated at fs and 120 °C, where xr and vbp come within about 0.2 V of
each other, because the replica loop holds its drain on MRA rather than on its gate.
The loop's review (``doc/design_review.rst``, findings 32 to 37) found 83 to 90° of
phase margin with the ring running.

Wells
-----

The pair's isolated p-wells sit on the iref pin, so their junctions with the n+
source (tail) and drains (taps) are forward biased where iref lies above those nodes.
``corners.py`` joins the wells to iref through a 0 V source in its own copy of the
netlist and reads the current into them, at the operating point, as a mean over the
bench's settled window and as a peak over the whole run. The vertical npn that each
well forms (n+ emitter, p-well base, deep n-well on vdd as collector) is not in the
MOS models. We estimate its collector current from the kit's
sky130_fd_pr__npn_05v5_W1p00L1p00 at the same corner and temperature: its collector
current per µm² of emitter against the base-emitter voltage, above its value at zero
bias, times each n+ region's area (AS, AD) at that region's voltage under iref. The
density was checked against the model card's IS, NF and temperature law at one point
(``tests/test_stage_lock.py``, within 3%). The sensed well current was checked the same
way: at ss and 0 °C the operating point gives 0.158 nA, and the kit's junction law
(BSIM4 area and sidewall saturation currents of the pair's bin, moved to 0 °C, at each
node's voltage under iref) gives 0.138 nA by hand, 12% low because the hand figure
takes the full drawn width off the perimeter.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 14 14 14

   * - Point
     - forward bias at the operating point (mV)
     - well current, operating point (nA)
     - well current, window mean (nA)
     - start-up peak (nA, at µs)
     - npn estimate, window mean (nA)
     - npn estimate, window peak (% of a tail)
   * - tt 0 °C
     - 381
     - 0.026
     - 0.159
     - 27.4 at 0.87
     - 0.0011
     - 0.0017
   * - tt 27 °C
     - 301
     - 0.027
     - 0.210
     - 29.5 at 0.84
     - 0.0018
     - 0.0023
   * - tt 60 °C
     - 202
     - 0.029
     - 0.272
     - 33.0 at 0.00
     - 0.0027
     - 0.0031
   * - tt 90 °C
     - 110
     - 0.025
     - 0.319
     - 38.5 at 0.00
     - 0.0035
     - 0.0038
   * - tt 120 °C
     - 22
     - -0.011
     - 0.354
     - 46.7 at 0.00
     - 0.0045
     - 0.0047
   * - ss 0 °C
     - 441
     - 0.158
     - 0.661
     - 53.9 at 0.94
     - 0.0079
     - 0.011
   * - ss 27 °C
     - 360
     - 0.144
     - 0.660
     - 55.3 at 0.91
     - 0.0084
     - 0.011
   * - ss 60 °C
     - 261
     - 0.140
     - 0.777
     - 56.8 at 0.87
     - 0.011
     - 0.012
   * - ss 90 °C
     - 168
     - 0.126
     - 0.831
     - 57.6 at 0.83
     - 0.012
     - 0.013
   * - ss 120 °C
     - 74
     - 0.076
     - 0.821
     - 62.4 at 0.00
     - 0.012
     - 0.013
   * - ff 0 °C
     - 326
     - 0.007
     - 0.049
     - 10.3 at 0.80
     - 0.00012
     - 0.00025
   * - ff 27 °C
     - 248
     - 0.007
     - 0.067
     - 13.1 at 0.00
     - 0.00031
     - 0.00046
   * - ff 60 °C
     - 150
     - 0.007
     - 0.095
     - 18.0 at 0.00
     - 0.00061
     - 0.00072
   * - ff 90 °C
     - 63
     - 0.003
     - 0.121
     - 29.1 at 0.79
     - 0.00097
     - 0.001
   * - ff 120 °C
     - -29
     - -0.038
     - 0.107
     - 45.2 at 0.74
     - 0.0012
     - 0.0013
   * - sf 0 °C
     - 302
     - 0.005
     - 0.031
     - 11.5 at 0.88
     - 3.8e-05
     - 9.9e-05
   * - sf 27 °C
     - 219
     - 0.004
     - 0.039
     - 13.3 at 0.85
     - 0.00011
     - 0.0002
   * - sf 60 °C
     - 120
     - 0.002
     - 0.055
     - 15.4 at 0.81
     - 0.00028
     - 0.00037
   * - sf 90 °C
     - 37
     - -0.002
     - 0.076
     - 34.1 at 31.96
     - 0.00057
     - 0.00063
   * - sf 120 °C
     - 2
     - -0.025
     - 0.160
     - 22.9 at 0.74
     - 0.0019
     - 0.0019
   * - fs 0 °C
     - 472
     - 0.417
     - 1.277
     - 60.4 at 0.00
     - 0.018
     - 0.026
   * - fs 27 °C
     - 392
     - 0.376
     - 1.320
     - 64.1 at 0.86
     - 0.02
     - 0.026
   * - fs 60 °C
     - 295
     - 0.351
     - 1.479
     - 64.7 at 0.00
     - 0.024
     - 0.027
   * - fs 90 °C
     - 204
     - 0.310
     - 1.586
     - 69.5 at 0.00
     - 0.027
     - 0.028
   * - fs 120 °C
     - 101
     - 0.181
     - 1.083
     - 77.8 at 0.00
     - 0.017
     - 0.017

The npn estimate stays under 0.03% of a tail at every point, so the vertical npn
needs no change of bias. The wells' own forward current does not hold the 0.25 nA
bound that we set for it: at the operating point it reaches 0.417 nA at fs and 0 °C and exceeds
0.25 nA at fs from 0 to 90 °C, and as a mean over the window it exceeds 0.25 nA at 13
of the 25 points (at most 1.586 nA, fs and 90 °C). The mean exceeds the operating
point because the tails dip while a stage switches. The start-up peak (up to 77.8 nA)
comes at the start of the run, where the bench's reference already feeds iref while
the block's supply is still at 0 V, so the wells carry the whole reference current;
a supply that ramps the reference with the block would not show it.

Three attempts at a lower well bias were run on the ring core on the tempco bench
(``candidates/wells.toml``, ``make -C study/stage_lock wells`` at commit af77593):

* well_vbn, the pair wells on vbn, one MI1 drop under iref: the tails fall to 2.5 kT/q
  at ss and at fs at 0 °C and the halves settle 58 and 60° from antiphase there.
* well_source, each pair's wells on its own tail, with no forward bias: the halves
  settle 56 to 58° apart at tt 27 °C and sf 0 °C, and the ring never settles at ss and
  fs at 0 °C.
* well_vbn_wide, the wells on vbn with a pair twice as wide: the ring runs at 3.98 to
  4.71 MHz, under the 5 MHz row, with the tails at 3.4 kT/q and 4.8° at ss and 0 °C,
  and never settles at fs and 0 °C.

The forward bias is what keeps the stage working cold. A bias between vbn and iref
needs a new node and was not tried. The bound stays open as
``goolip:case:well_forward``.

Mismatch sensitivity
--------------------

Each device's threshold was moved by one sigma of the kit's mismatch model, the
Pelgrom slope of ``sw_mm_vth0`` in ``continuous/models_global.spice`` over the root
of the device's whole gate area. The slopes are 3.356 mV·µm for nfet_01v8, 5.456 for
nfet_01v8_lvt, 5.856 for pfet_01v8 and 10.89 for pfet_01v8_lvt. ``mismatch.py`` puts
a gate source on every unit of the device (stage 1's P side for MD, MN and MP, the
whole tail MT1), runs the ring core on the tempco bench for 16 µs and reads the first
settled window after 10 µs. The ratio r (load limit over tail) comes from two study
copies at the operating point: stage 1's P-side MN and MP with the drain held at
0.3 V, and MT1 with its drain held at 0.3 V. The hand figure is the device's gm/Id
times sigma, through the load's gm/Id degenerated by MN for MP, MN, MPR and MNR, and
one to one through the loop for MRA, MRB, MRG, MRH and MSR.

.. list-table::
   :header-rows: 1
   :widths: 10 10 12 12 12 12 12

   * - Device
     - sigma (mV)
     - Δr, run (%)
     - Δr, hand (%)
     - Δf, tt (%)
     - Δ phase, tt (°)
     - Δr at ss 0 °C (%)
   * - MD1P
     - 8.42
     - 0.00
     - 0
     - −0.04
     - 1.08
     - 0.00
   * - MN1P
     - 0.31
     - −0.35
     - −0.35
     - −0.08
     - 1.02
     - −0.37
   * - MP1P
     - 1.52
     - −1.74
     - −1.74
     - −0.42
     - 5.50
     - −1.86
   * - MT1
     - 0.70
     - 1.87
     - 1.85
     - 0.31
     - 6.46
     - 2.01
   * - MNR
     - 0.76
     - 0.85
     - 0.87
     - 1.36
     - 0.01
     - 0.91
   * - MPR
     - 2.44
     - 2.80
     - 2.79
     - 5.42
     - 0.03
     - 2.97
   * - MSR
     - 1.04
     - −2.70
     - −2.84
     - −3.00
     - −0.03
     - −2.89
   * - MRA
     - 1.93
     - −4.79
     - −5.05
     - −4.49
     - −0.05
     - −5.10
   * - MRB
     - 1.93
     - 5.07
     - 5.05
     - 11.98
     - 0.01
     - 5.43
   * - MRG
     - 3.44
     - −4.78
     - −4.97
     - −4.49
     - −0.05
     - −5.28
   * - MRH
     - 3.44
     - 5.06
     - 4.96
     - 11.94
     - 0.01
     - 5.62
   * - MM1
     - 0.68
     - 0.00
     - 0
     - 1.52
     - 0.00
     - 0.00

MI1, MI2 and MI3 move r by less than 0.01% and the frequency by at most 0.33% at tt
and 27 °C. At ss and 0 °C the frequency reading itself scatters by about 3% from run
to run (MI1's 0.15 mV moves it by −3.2%), because the window opens while the loop is
still settling, so the table gives only r there. Run: ``make -C study/stage_lock
mismatch`` at commit 94068c6.

Two groups of devices act in different ways:

* The loop's mirrors MRA, MRB, MRG and MRH set MPR's current one to one, so each moves
  r by about 5% per sigma at every stage together, and the frequency by 4.5 to 12% at
  tt (up to 35% at ss). With MPR, MSR and MNR they give r a shared sigma of 10.6%, and
  the frequency a sigma of about 19%.
* MP and MT of each stage dominate the tap spacing: 5.5 and 6.5° per sigma of one
  device, against about 1° for MN and MD. They move one stage's r by 1.7 and 1.9%
  per sigma, 2.6% for the stage together.

The hand figures agree with the runs within 6%. The shared part also predicts the
spread of the seeds below: a frequency sigma of 19.2% from the table against 19.9%
over the ten seeds at tt and 27 °C.

MP's area costs tap capacitance. With MP as eight strings of two 3.2/4 in series
(twice the area, and MPR built the same way so that r stays), the ring core runs at
2.98 MHz at tt and 27 °C against 5.38 MHz on the same probe, because the extra
drains sit on the taps (candidate load_matched, ``make -C study/stage_lock area``). MT's area costs no tap
capacitance, but a tail built from strings of units does not carry what one unit of
twice the length carries: twelve strings of two 2.5/4 put the tails at 2.4 to 3.5
kT/q and the halves 18 to 61° apart, and at fs and 120 °C the ring never settles
(candidate tail_series). With every vbn mirror device built the same way
(all_matched) the stage locks at four of five points but
runs at 3.2 to 4.7 MHz, and at ff and 120 °C the tails fall to 2.7 kT/q and the
halves sit 14° apart.

Lock window
-----------

MPR moves r at every stage at once, so its offset sweeps the window. At each of
five points, the ring core ran with MPR's threshold moved from −28 to +20 mV
(``make -C study/stage_lock window`` at commit 94068c6). Below the nominal ratio the
tails fall under 4 kT/q once r is 3 to 6% low, but the ring still locks and swings,
and only at ff and 120 °C does it lose the lock. Above it the load limit takes the
whole tail and the ring stops.

.. list-table::
   :header-rows: 1
   :widths: 12 10 22 22 22

   * - Point
     - r
     - lowest r that locks (and the next)
     - highest r that runs (and the next)
     - tails under 4 kT/q below
   * - tt 27 °C
     - 0.528
     - −27.5% (none lower tried)
     - +21.2% (stops at +25.3%)
     - −2.8% (4.18), −5.5% (3.53)
   * - ss 0 °C
     - 0.536
     - −29.0% (none lower tried)
     - +16.9% (stops at +19.7%)
     - −3.0% (4.21), −5.9% (3.58)
   * - ff 120 °C
     - 0.519
     - −10.5% (19.8° at −13.8%)
     - +20.3% (none higher tried)
     - −2.3% (4.26), −4.5% (3.70)
   * - fs 120 °C
     - 0.537
     - −16.4% (3.1° at −20.1%)
     - +16.0% (stops at +19.1%)
     - −2.1% (4.49), −4.2% (3.99)
   * - sf 0 °C
     - 0.517
     - −28.9% (none lower tried)
     - +22.5% (stops at +26.9%)
     - −3.0% (4.31), −5.9% (3.61)

The window common to the five points runs from −10.5% to +16.0% of the nominal r,
set by ff at 120 °C below and fs at 120 °C above. (At ff and 120 °C the ring locked
again at −22.7%, at 2.2°, but not in between.)

Three-sigma estimate
--------------------

From the sensitivity table, one stage's r has a sigma of 2.6% from its own MP, MN
and MT, and all stages share 4.0% from the replica MNR and MPR and the sink MSR. That
gives 4.7% from the replica, the loads, the sink and the tails, a 3-sigma spread of
±14.2%. The upper side (+14.2%) lies inside the window (+16.0%), the lower side does
not (−10.5% at ff and 120 °C). The loop's mirrors add 9.9% in quadrature to the
shared part, so with them the sigma is 10.9% and the 3-sigma spread ±32.8%, twice the
window on either side. The structure does not hold 3 sigma inside its window, and this stays
open as ``goolip:case:lock_window`` (plan's review, finding 16).

The replica case of the plan's second review (``goolip:case:replica_offset``, finding
19) holds: with MPR at ±3 sigma (±7.3 mV) at ss and 0 °C, vbp keeps 6.1 and 5.4 kT/q
(4 kT/q keeps MSR saturated), and the ring locks at 4.28 and 7.22 MHz within 0.14°.
At −3 sigma the tails fall to 3.1 kT/q while the ring still locks.

Attempts at a narrower ratio
----------------------------

Four changes were tried to take the loop's mirrors out of r or shrink their offset,
each at the points that bind and then on the tempco bench, where the design of
commit 75021d4 gives 536, 623 and 519 ppm/°C at tt, ss and ff on the first window and
670, 701 and 539 when read after the loop settles (``settling.py``).

.. list-table::
   :header-rows: 1
   :widths: 14 30 14 26

   * - Candidate
     - Change
     - Shared sigma of r
     - Result
   * - pull_b (``candidates/diluted.toml``)
     - MSR on MPR's drain takes three quarters of MPR's current, a pull-down MRP
       on vbp a quarter, and the loop returns only the rest
     - 3.2% (tt, 27 °C)
     - Tempco 703, 926 and 600 ppm/°C (first window), 771, 1031 and 626
       (settled). The ring runs in all seeds but clk stops in 4 of 10 at ss and
       0 °C. Review findings 38 to 44: an upward step of vbp opens the loop and
       the start-up aid then stops the ring.
   * - big_d (``candidates/scaled_loop.toml``)
     - MPR and MSR four times the area from their own units, MRA and MRB 8/16,
       MRG, MRH and MRJ 4/20
     - 3.9% (tt, 27 °C)
     - Tempco 846, 1052 and 624 ppm/°C settled; the loop settles more slowly,
       and the frequency read on the first window is 3.7% under the settled one
       at tt and 27 °C. big_e to big_g (only the pfet mirror, then MPR and MSR,
       then MRA and MRB larger) give 574 to 673 ppm/°C at tt and 688 to 743 at ss
       on the first window, against 536 and 623.
   * - tail_series, load_series, load_matched, all_matched
       (``candidates/stage_area.toml``)
     - MP and MT, the per-stage devices, at two and four times the area
     - per stage 1.6 to 2.3% (scaled from the table)
     - The frequency halves where MP grows, and the tails leave saturation where
       MT is built from strings (Mismatch sensitivity).
   * - mi_a, mi_b, mi_c (``candidates/loop_inversion.toml``)
     - The loop's mirrors at 0.42/20 (MRA and MRB also 0.42/8), nearer strong
       inversion, where a threshold offset moves the current less
     - not run
     - At fs and 120 °C the ring stops: in mi_a MRH has 0.19 V against a
       saturation voltage of 0.29 V, so MPR carries 14% more than MSR and r
       is too high. Elsewhere the mirror's ratio moves and r rises (gain 4.6 to
       12 against 10 to 32).

We kept the design of commit 75021d4. The diluted loop narrows the shared part of r
to about a third and the frequency spread over ten seeds from 19.9% to 11.2% at tt
and 27 °C, but it costs 80 to 330 ppm/°C of tempco at every corner and brings the
large-signal faults of findings 38 to 40. A wider window, rather than a narrower r,
looks like the better lever: its lower edge is set at ff and 120 °C only.
Run: ``make -C study/stage_lock diluted scaled area`` at commit 94068c6 and
``make -C study/stage_lock inversion`` at commit cbd695c (pull_b's
sensitivity at tt and 27 °C with ``make diluted``).

Seeds
-----

With the kit's mismatch alone (MC_MM_SWITCH=1, MC_PR_SWITCH=0) the whole oscillator
ran on the mc bench for seeds 1 to 10 at tt 27 °C and at ss 0 °C (``make -C
study/stage_lock seeds`` at commit 94068c6). The ring runs in every seed. clk comes
through the buffer, which has not been sized again for this stage.

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 14 14

   * - Seed
     - tt 27 °C: ring f (MHz)
     - tt 27 °C: worst tap error (°)
     - ss 0 °C: ring f (MHz)
     - ss 0 °C: worst tap error (°), clk
   * - 1
     - 5.555
     - 15.9
     - 5.189
     - 15.2, stopped
   * - 2
     - 5.578
     - 15.3
     - 4.916
     - 20.0, runs
   * - 3
     - 8.144
     - 10.7
     - 8.576
     - 10.6, stopped
   * - 4
     - 8.206
     - 10.2
     - 8.801
     - 9.3, stopped
   * - 5
     - 6.343
     - 13.7
     - 6.794
     - 12.4, stopped
   * - 6
     - 5.013
     - 28.3
     - 3.853
     - 2.8, stopped
   * - 7
     - 8.409
     - 20.8
     - 9.221
     - 24.3, stopped
   * - 8
     - 6.690
     - 14.2
     - 7.164
     - 11.1, stopped
   * - 9
     - 5.315
     - 25.3
     - 4.471
     - 23.6, runs
   * - 10
     - 5.865
     - 6.7
     - 6.130
     - 5.3, stopped

At tt and 27 °C the ring's frequency has a sigma over mean of 19.9% (5.01 to
8.41 MHz), at ss and 0 °C 29.4% (3.85 to 9.22 MHz); the worst tap phase error of a
seed reaches 28° (a spacing of 32 to 88°), from the per-stage MP and MT. clk stops in
8 of 10 seeds at ss and 0 °C while the ring runs, the buffer margin of
``goolip:case:buffer_margin``. pull_b gives 11.2% and 14.0% over the same seeds.

Open
----

* ``goolip:case:lock_window``: the 3-sigma spread of r (±32.8% with the loop's
  mirrors, ±14.2% without) against the window of −10.5% to +16.0%.
* ``goolip:case:well_forward``: the wells' forward current, 0.417 nA at the operating
  point and 1.586 nA as a window mean at the worst points, against 0.25 nA.
* The tap spacing under mismatch (up to 28° from 60° in ten seeds at tt and 27 °C),
  set by MP and MT, whose area costs frequency or headroom.
* The tempco row at ss and the solver's time-step dependence of the tempco figures.
* The frequency margin for tap wiring (finding 33).
