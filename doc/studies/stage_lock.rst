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

Open
----

* The tempco row at ss (664.3 ppm/°C against 600), and the solver's time-step
  dependence of the tempco figures.
* The loop mirror's offset (``doc/design_review.rst``, finding 32) and the frequency
  margin for tap wiring (finding 33).
* sf and fs at 60 and 90 °C, the stage under mismatch and the wells' bound come with
  the next issue.
