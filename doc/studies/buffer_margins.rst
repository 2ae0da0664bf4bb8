Buffer margins
==============

The buffer turns the crossings of tap2 and tap5 into clk through two gain stages with
swapped inputs, a first inverter after each, a second inverter on path b, a C-element
and the output inverter (``doc/osc.rst``, Buffer). We sized it again for the ring stage
of commit 75021d4 against the three open cases of its review, ``buffer_margin``,
``buffer_drive`` and ``buffer_duty`` (design review, findings 26 to 28).

The study's first proposal changed four rows and kept the topology: an
nfet_01v8_lvt pair, a 4.5/4 tail on all six gain stages, and nfet_01v8_lvt in the
inverters after the gain stages and in the C-element. On the ring of commit 7e0d9e2
(2.5 µm tails) it met the clean bench, 2 fF of wiring on oa3 and ob3, the supply
figure and the 3-sigma duty case at every point we ran, and clk ran in 10 of 10
mismatch seeds at fs and 120 °C and in 8 of 10 at ss and 0 °C (2 of 10 before). Most
of this note gives those runs.

The design took only the two inverter rows. The margin study
(``doc/studies/margins.rst``) widened the tails to 2.6 and then 2.65 µm for the tempco
row, and with 2.6 µm tails the first proposal draws 1.179 µA at ff and 27 °C, over the 1.14 µA
that the supply was held to. The low-threshold pair also loads the taps otherwise:
with it in the tempco bench's tap load (and the 3.5/4 tail) the box coefficient rose
to 719, 790 and 589 ppm/°C at tt, ss and ff against 554, 552 and 470 with the
nfet_01v8 pair (``signoff run signoff/osc.toml`` at commit bb0bfd3 against commit
95b8947). The adopted buffer therefore keeps the nfet_01v8 pair on a 3.5/4 tail, and
the margin and drive cases stay open (see Adopted rows).

Method
------

All runs are transistor-level runs of the whole oscillator at the kit's corners, one
ngspice process and one run folder a point, four at once. The scripts are in
``study/buffer_margins`` and write under ``build/study/buffer_margins``.

.. list-table::
   :header-rows: 1

   * - script
     - what it runs
   * - ``oscillator_runs.py``
     - ``study/margins/oscillator.py`` on the committed tran bench (supply ramp, kick at
       25 µs, figures over the settled window after the kick), with the gain stage
       levels and an optional gate offset
   * - ``seeds_runs.py``
     - the body of the mc bench under the mismatch header of
       ``study/stage_lock/seeds.py`` (mismatch on, process draws off, 10 µs from the
       operating point)
   * - ``thresholds.py``
     - the first inverter alone, its input swept, threshold where the output equals
       the input
   * - ``sigma.py``, ``sigma_check.py``
     - threshold sigma of each buffer row from the kit's matching constants, and a
       check against 200 kit devices
   * - ``summary.py``, ``tables.py``
     - the worse sign of each offset, and the corner tables of this note
   * - ``Makefile``
     - every run of this note, one target a table

The gain stage levels are read over the bench's window. For each ring period we take
the lowest and the highest level of oa3 and of ob3. The low level is the highest of
those lows and the high level the lowest of those highs, so a gain stage output that
trips the next inverter in every period has its low level under the inverter's
threshold and its high level above it. The screens under Attempts ran before this rule
and give the least and the greatest level over the whole window instead.

Adopted rows
------------

The design keeps the nfet_01v8 pair on the 3.5/4 tail and has nfet_01v8_lvt in the
first and second inverters and in the C-element (rows ``buffer.inverter_n`` and
``buffer.gate_n``, from commit 95b8947), on the ring with 2.65 µm tails (commit
06f54fb). Its clean
tran bench is in ``doc/osc.rst`` (Tran bench). The other runs of this note on it:

.. list-table:: Adopted buffer at commit 06f54fb (runs: ``make -C study/buffer_margins wired levels thresholds seeds offsets offsets_b duty CANDIDATE=chosen PAIR=48.2 TAIL=4.4``)
   :header-rows: 1

   * - case
     - result
   * - 2 fF on oa3 and ob3, 15 points
     - clk stops at ss and fs at 0 °C (at ss also with the other kick). At the other 13
       points the duty is 47.0 to 56.3% and the tap error 0.85 to 1.75°
   * - gain stage levels and first inverter threshold
     - fs 120 °C: low 0.139 V and high 0.906 V against a threshold of 0.595 V. ss 0 °C:
       low 0.024 V and high 0.816 V against 0.451 V
   * - kit's mismatch, seeds 1 to 10
     - ss 0 °C: clk runs in 1 of 10 seeds (seed 9, at 31.2% duty) and the ring in 9.
       fs 120 °C: clk runs in 10 of 10, at 42.2 to 62.0% duty
   * - one device at 3 sigma, tt 27 °C
     - duty 42.3 to 57.7%, the mirror devices and the pair moving it most
   * - one device at 3 sigma, ss 0 °C
     - clk stops with the pair at −48.2 mV or a mirror device 50.4 mV the wrong way. The
       other devices keep the duty within 44.2 to 47.0%
   * - one device at 3 sigma, fs 120 °C
     - duty 52.3 to 56.0%

The 3-sigma offsets are those of ``sigma.py`` for the adopted rows: 48.2 mV on the
nfet_01v8 pair, 50.4 mV on the mirror devices, 4.4 mV on the tail, 65.2 mV on the
low-threshold inverter and C-element nfets, 70 mV on their pfets and 100.1 and
28.6 mV on the output inverter. Where the pair or a mirror device moves the wrong
way at ss and 0 °C, one gain stage's output no longer crosses the first inverter's
threshold and clk stops while the ring runs. This is the weakness of findings 26 and
28 in another place: with the stage of commit 75021d4 the thin side is the gain
stage's high level when cold, where the regular-threshold pair has little headroom,
and not its low level when hot.

First proposal
--------------

In this section and the next ones up to Adopted rows, every run is on the ring of
commit 7e0d9e2 (2.5 µm tails). "Committed" names the buffer of commit 75021d4 and
"proposed" the first proposal.

.. list-table::
   :header-rows: 1

   * - row
     - committed
     - proposed
   * - buffer.pair
     - nfet_01v8 0.42/0.5
     - nfet_01v8_lvt 0.42/0.5
   * - buffer.tail
     - nfet_01v8_lvt 3.5/4
     - nfet_01v8_lvt 4.5/4
   * - buffer.inverter_n
     - nfet_01v8 0.42/0.15
     - nfet_01v8_lvt 0.42/0.15
   * - buffer.gate_n
     - nfet_01v8 0.42/0.15
     - nfet_01v8_lvt 0.42/0.15

The other buffer rows stay, and there is no ``buffer.copy_tail`` row. The candidate is
``study/buffer_margins/candidates/proposed.toml``.

Clean bench
-----------

.. list-table:: Proposed buffer on the tran bench (run: ``make -C study/buffer_margins clean_bench``)
   :header-rows: 1

   * - corner
     - °C
     - f (MHz)
     - phase error (°)
     - duty (%)
     - supply (µA)
   * - tt
     - 0 / 27 / 120
     - 5.201 / 5.457 / 5.362
     - 0.10 / 0.16 / 0.12
     - 50.0 / 50.4 / 51.5
     - 0.995 / 1.088 / 1.274
   * - ss
     - 0 / 27 / 120
     - 5.157 / 5.345 / 5.403
     - 0.34 / 0.15 / 0.30
     - 48.9 / 49.8 / 50.9
     - 0.964 / 1.048 / 1.232
   * - ff
     - 0 / 27 / 120
     - 5.329 / 5.620 / 5.383
     - 0.10 / 0.09 / 0.13
     - 50.0 / 50.5 / 50.7
     - 1.034 / 1.125 / 1.445
   * - sf
     - 0 / 27 / 120
     - 4.861 / 5.133 / 4.852
     - 0.08 / 0.13 / 0.31
     - 49.4 / 50.9 / 50.7
     - 0.999 / 1.094 / 1.221
   * - fs
     - 0 / 27 / 120
     - 5.460 / 5.565 / 5.944
     - 0.72 / 0.41 / 0.31
     - 51.4 / 51.3 / 52.0
     - 0.981 / 1.063 / 1.423

With the other kick the phase error is 0.15° at tt and 27 °C, 0.29° at ss and 0 °C and
0.09° at ff and 120 °C, and the duty 50.5%, 49.4% and 50.8%. clk_high is 0.900 V and
clk_low at most 0.37 mV in all 18 runs. The frequency stays within 2.4% of the
committed buffer's figures at every point.

Wiring on the gain stage outputs
--------------------------------

.. list-table:: Proposed buffer with 2 fF from oa3 and from ob3 to vss (run: ``make -C study/buffer_margins wired``)
   :header-rows: 1

   * - corner
     - °C
     - f (MHz)
     - phase error (°)
     - duty (%)
   * - tt
     - 0 / 27 / 120
     - 5.222 / 5.492 / 5.419
     - 1.79 / 1.82 / 2.53
     - 51.6 / 52.0 / 51.9
   * - ss
     - 0 / 27 / 120
     - 5.176 / 5.372 / 5.451
     - 1.26 / 1.43 / 2.33
     - 50.9 / 51.5 / 51.8
   * - ff
     - 0 / 27 / 120
     - 5.366 / 5.653 / 5.443
     - 2.11 / 2.12 / 2.97
     - 51.9 / 52.2 / 51.5
   * - sf
     - 0 / 27 / 120
     - 4.898 / 5.182 / 4.898
     - 1.67 / 1.78 / 2.19
     - 50.8 / 52.9 / 51.7
   * - fs
     - 0 / 27 / 120
     - 5.524 / 5.600 / 5.967
     - 1.87 / 1.61 / 2.32
     - 49.9 / 49.8 / 51.9

clk runs at every point with clk_high 0.900 V and clk_low at most 0.37 mV. With the
other kick the phase error is 1.85° at tt and 27 °C, 1.31° at ss and 0 °C and 2.84° at
ff and 120 °C. The gain stage levels stay at most 0.196 V and at least 0.895 V.
The committed buffer with the same wiring stops at ss 0 °C with both kicks and at fs
0 °C, and elsewhere gives tap errors of 0.96 to 1.94° (run: ``make -C
study/buffer_margins wired CANDIDATE=commit_7e0d9e2``).

The wiring sits on stage 3's gain stages only, so through the pairs' gate-drain
capacitance it loads tap2 and tap5 otherwise than the other taps. With the proposal the
tap error rises to 1.3 to 3.0°, with 2.97° at ff and 120 °C only 0.03° under the row,
and about 1° above the committed buffer's where that runs. We did not find which part
of the change adds this degree. An extracted layout would put similar wiring on the
copies' outputs as well.

Supply
------

.. list-table:: Supply at 27 °C on the tran bench (runs: ``make -C study/buffer_margins clean_bench`` and ``supply CANDIDATE=commit_7e0d9e2``)
   :header-rows: 1

   * - corner
     - committed (µA)
     - proposed (µA)
   * - tt
     - 1.018
     - 1.088
   * - ss
     - 0.973
     - 1.048
   * - ff
     - 1.053
     - 1.125
   * - sf
     - 1.023
     - 1.094
   * - fs
     - 0.982
     - 1.063

The proposal adds 70 to 81 nA at 27 °C and stays 15 nA under 1.14 µA at ff. Nearly all of
it is the gain stages' current, which grows by 44% where the tail grows by 29%. The lvt
pair alone adds 14 nA at ff and 27 °C with 2 fF on the outputs (screens ``screen`` and
``pair``), so the regular pair kept the tails under their mirror current.

.. list-table:: Supply by consumer at ff and 27 °C (runs: ``make -C study/buffer_margins supply`` and ``supply CANDIDATE=commit_7e0d9e2``)
   :header-rows: 1

   * - consumer
     - committed (nA)
     - proposed (nA)
   * - gain stages on stages 1 and 2
     - 112.5
     - 162.0
   * - gain stages on stage 3
     - 56.3
     - 81.0
   * - first inverters, stages 1 and 2 / stage 3
     - 13.5 / 25.5
     - 13.9 / 25.2
   * - second inverters
     - 13.5
     - 10.2
   * - C-element
     - 40.7
     - 41.0
   * - output inverter
     - 215.6
     - 215.6
   * - ring core and iref
     - 575.8
     - 575.9

Margin of the gain stage output
-------------------------------

.. list-table:: Gain stage output levels on the tran bench and the first inverter's threshold (runs: ``make -C study/buffer_margins clean_bench wired thresholds``, and ``levels thresholds CANDIDATE=commit_7e0d9e2``)
   :header-rows: 1

   * - point
     - buffer
     - oa3 low (V)
     - oa3 high (V)
     - inverter threshold (V)
   * - fs 120 °C
     - committed
     - 0.126
     - 0.906
     - 0.640
   * - fs 120 °C
     - proposed
     - 0.102
     - 0.906
     - 0.595
   * - fs 120 °C, 2 fF
     - proposed
     - 0.196
     - 0.905
     - 0.595
   * - ss 0 °C
     - committed
     - 0.007
     - 0.861
     - 0.507
   * - ss 0 °C
     - proposed
     - 0.013
     - 0.905
     - 0.451
   * - ss 0 °C, 2 fF
     - proposed
     - 0.068
     - 0.901
     - 0.451

ob3 agrees with oa3 within 4 mV at these points. The stage of commit 75021d4 moved the
taps at fs and 120 °C to 0.27 to 0.76 V, so the low level that finding 26 found at
0.605 V now sits about 0.5 V under the threshold for both buffers. The thin side is
now the high level at ss and 0 °C, where the committed buffer's outputs reach only
0.58 V against 0.51 V with 2 fF, and where mismatch stops it.

.. list-table:: clk under the kit's mismatch, seeds 1 to 10 (runs: ``make -C study/buffer_margins seeds`` and ``seeds CANDIDATE=commit_7e0d9e2``)
   :header-rows: 1

   * - point
     - buffer
     - clk runs
     - duty where it runs (%)
     - gain stage levels (V)
   * - ss 0 °C
     - committed
     - 2 of 10 (seeds 2 and 9)
     - 64.5, 33.4
     - high at least 0.58
   * - ss 0 °C
     - proposed
     - 8 of 10 (all but 4 and 7)
     - 29.3 to 59.3
     - high at least 0.65 where clk runs
   * - fs 120 °C
     - committed
     - 10 of 10
     - 48.8 to 57.5
     - low at most 0.28
   * - fs 120 °C
     - proposed
     - 10 of 10
     - 48.0 to 55.7
     - low at most 0.25

In seeds 4 and 7 at ss and 0 °C the ring runs at 9.2 and 9.9 MHz with tap errors of
10 and 25°, against 5.16 MHz without mismatch. Stage 3's differential swing there is
−0.11 to +0.10 V in seed 4 and −0.02 to +0.08 V in seed 7, against about ±0.4 V without
mismatch. Both gain stage outputs still cross the first inverter's nominal threshold in
every period, but only just. In seed 4 ob3 falls to 0.33 V and stays under the
threshold for 24 ns a period, in seed 7 ob3 rises to only 0.56 V, and clk stays put.
We did not probe which device of the seed holds clk. Seed 3 runs at 29.3% duty with
its ring at 8.7 MHz and oa3 reaching only 0.65 V. These seeds are the ring's lock under
mismatch (``doc/studies/stage_lock.rst``, and Lock of the two halves in
``doc/osc.rst``), which the buffer cannot make up for alone.

Three-sigma offsets
-------------------

The kit draws each device's threshold shift as A / sqrt(W L) with the matching
constant A of ``models_global.spice`` (W and L in µm). For nfet_01v8 the draw sits
inside the term that the geometry factors of its delvto scale, so a short, narrow
nfet_01v8 has about four times the plain figure. For the other three flavours the draw
is added outside those factors. ``sigma.py`` computes one sigma per row this way, and
``sigma_check.py`` compares it with the spread of the gate voltages of 200 kit devices
at 10 nA, tt and 27 °C. The check reads 49.1 mV for nfet_01v8 0.42/0.15 against
55.4 mV, 14.5 against 16.1 mV for nfet_01v8 0.42/0.5, 18.6 against 23.3 mV for
pfet_01v8 0.42/0.15 and 15.2 against 16.8 mV for pfet_01v8_lvt 0.42/1, so the formula
errs on the safe side. The review's 22 mV for a pair device left the geometry factors
out.

.. list-table:: Threshold sigma of the proposed rows (run: ``make -C study/buffer_margins sigma``)
   :header-rows: 1

   * - row
     - device
     - W/L (µm)
     - sigma (mV)
     - 3 sigma (mV)
   * - pair
     - nfet_01v8_lvt
     - 0.42/0.5
     - 11.9
     - 35.7
   * - mirror_diode, mirror_output
     - pfet_01v8_lvt
     - 0.42/1
     - 16.8
     - 50.4
   * - tail
     - nfet_01v8_lvt
     - 4.5/4
     - 1.3
     - 3.9
   * - inverter_n, gate_n
     - nfet_01v8_lvt
     - 0.42/0.15
     - 21.7
     - 65.2
   * - inverter_p, gate_p
     - pfet_01v8
     - 0.42/0.15
     - 23.3
     - 70.0
   * - driver_n
     - nfet_01v8
     - 0.63/0.15
     - 33.4
     - 100.1
   * - driver_p
     - pfet_01v8
     - 2.52/0.15
     - 9.5
     - 28.6

Each offset is a voltage source in series with one device's gate in a study bench, so
that the gate sees its net plus the offset. For an nfet a positive offset acts as a
lower threshold, for a pfet as a higher one. We ran each device type at plus and minus
three sigma on path a of stage 3 (BA3N, BA3D, BA3O, BA3T, BIA3N, BIA3P, the C-element's
BC1 and BC6, and BON and BOP), and path b's inverters and its C-element input (BIB3P,
BJB3N, BJB3P, BC2), at tt 27 °C, ss 0 °C and fs 120 °C. The table gives the sign that
moved the duty furthest from 50%.

.. list-table:: Duty with the worse sign of each 3-sigma offset (runs: ``make -C study/buffer_margins offsets offsets_b duty``)
   :header-rows: 1

   * - device
     - tt 27 °C (%)
     - ss 0 °C (%)
     - fs 120 °C (%)
   * - pair BA3N
     - 52.2 at −35.7 mV
     - 47.2 at +35.7 mV
     - 53.6 at −35.7 mV
   * - mirror_diode BA3D
     - 50.6 at +50.4 mV
     - 47.4 at −50.4 mV
     - 52.8 at +50.4 mV
   * - mirror_output BA3O
     - 50.7 at −50.4 mV
     - 47.0 at +50.4 mV
     - 53.9 at −50.4 mV
   * - tail BA3T
     - 50.6 at −3.9 mV
     - 48.4 at +3.9 mV
     - 52.8 at −3.9 mV
   * - inverter_n BIA3N
     - 50.4 at +65.2 mV
     - 49.1 at −65.2 mV
     - 52.0 at −65.2 mV
   * - inverter_p BIA3P
     - 52.2 at +70 mV
     - 55.6 at +70 mV
     - 52.7 at +70 mV
   * - gate_n BC1
     - 50.7 at −65.2 mV
     - 48.9 at +65.2 mV
     - 52.4 at −65.2 mV
   * - gate_p BC6
     - 50.4 at −70 mV
     - 48.7 at +70 mV
     - 52.0 at −70 mV
   * - driver_n BON
     - 51.5 at −100.1 mV
     - 48.1 at +100.1 mV
     - 53.8 at −100.1 mV
   * - driver_p BOP
     - 49.8 at +28.6 mV
     - 48.1 at +28.6 mV
     - 52.1 at −28.6 mV
   * - inverter_p BIB3P
     - 50.5 at −70 mV
     - 45.5 at +70 mV
     - 52.1 at −70 mV
   * - inverter_n BJB3N
     - 50.5 at +65.2 mV
     - 48.9 at −65.2 mV
     - 52.1 at +65.2 mV
   * - inverter_p BJB3P
     - 50.4 at +70 mV
     - 48.9 at +70 mV
     - 52.1 at +70 mV
   * - gate_n BC2
     - 50.4 at −65.2 mV
     - 48.9 at +65.2 mV
     - 52.5 at −65.2 mV

The duty stays within 45.5 to 55.6% for every device, sign and point, against 50.4,
48.9 and 52.0% without an offset. The first inverters' pfet moves it most, at ss and
0 °C (BIA3P and BIB3P at +70 mV, a weaker pfet). The review's 63 to 65% were
found on the stage before commit 75021d4. In the
first proposal a C-element nfet_01v8 at −166 mV (BC2) gave 59.3% at ss and 0 °C, which
the nfet_01v8_lvt row brings to 48.9%.

Attempts
--------

Before the proposal we ran these candidates. The figures come from the screens named
with each (Makefile targets ``screen``, ``attempts`` and ``gate``).

.. list-table::
   :header-rows: 1

   * - candidate
     - change
     - result
   * - tail2_copy_half
     - tail 7/4 on stage 3, copies on a 1.75/4 tail
     - with 2 fF stops at ss 0 °C (outputs reach 0.65 V); tap error 3.36° at fs
       120 °C and 3.71° at ff 120 °C on the clean bench
   * - tail3_copy_quarter
     - three tail units on stage 3, copies on a 0.87/4 tail
     - with 2 fF stops at ss 0 °C; tap error 3.3 to 3.7° at four of five clean points
   * - tail2_copy_half_lvt_inverter
     - tail2_copy_half with the lvt inverter nfet
     - with 2 fF runs at all five screen points; tap error 3.23° at fs 120 °C
   * - tail45
     - tail 4.5/4 on every gain stage, regular pair
     - with 2 fF stops at ss 0 °C, outputs at 0.61 V
   * - lvt_pair, lvt_pair_tail4, lvt_pair_tail45
     - lvt pair on tails of 3.5, 4 and 4.5 µm
     - with 2 fF all run at six points; clk runs in 6, 7 and 8 of 10 seeds at ss
       0 °C and in 10 of 10 at fs 120 °C
   * - regular_mirror, regular_mirror_lvt_inverter
     - pfet_01v8 mirror on lvt_pair_tail45, with and without the lvt inverter nfet
     - clk stops in 10 of 10 seeds at ss 0 °C
   * - first_proposal
     - the proposal with the C-element nfet left at nfet_01v8
     - meets the clean bench and the wiring; duty 59.3% with BC2 at −166 mV (3 sigma)
       at ss 0 °C; 1.131 µA at ff 27 °C
   * - wide_gate
     - the proposal with an nfet_01v8 0.84/0.15 C-element nfet
     - duty 47.3 to 49.0% with BC1 or BC2 at ±73 mV at ss 0 °C; 1.152 µA at ff 27 °C
   * - short_mirror
     - first_proposal with a 0.42/0.5 mirror
     - seeds 3, 4 and 7 stop at ss 0 °C
   * - tail6
     - first_proposal with a 6/4 tail, over the supply limit
     - seeds 4 and 7 stop at ss 0 °C
   * - large_inverter
     - first_proposal with 0.84/0.3 inverter devices
     - seeds 3, 4, 5 and 7 stop at ss 0 °C; threshold 0.42 V at fs 120 °C

Lighter copies on stages 1 and 2 cost tap balance at every corner, so the copies keep
the real gain stages' tail. The last three rows are the recorded attempts at seeds 4
and 7. The first proposal's tables come from ``make -C study/buffer_margins
clean_bench wired seeds offsets offsets_b duty CANDIDATE=first_proposal GATE_N=166.3``.
We ran them under the name proposed before the C-element row changed, and kept their
printouts as ``first_proposal_*.txt``.

Open points of the first proposal
---------------------------------

* clk stops in seeds 4 and 7 of the kit's mismatch at ss and 0 °C, where the ring runs
  fast with a small and offset swing at stage 3. A buffer whose decision compares the
  two gain stage outputs with each other, or a ring whose lock holds under mismatch,
  would be the next step. ``buffer_margin`` stays open for these two seeds.
* With 2 fF on stage 3's outputs alone the tap error reaches 2.97° at ff and 120 °C,
  about 1° above the committed buffer's with the same wiring. The case holds, with
  0.03° to spare.
* The supply at ff and 27 °C is 1.125 µA, 15 nA under 1.14 µA, and the wiring of the
  extracted layout will add to it (design review, finding 30).
* The mc bench with process draws and the gain bench were not run with the first
  proposal. The tempco bench was run with its low-threshold pair in the tap load
  (see the opening of this note).

Reproduction
------------

``make -C study/buffer_margins`` runs every table of the first proposal, and the same
with ``CANDIDATE=commit_7e0d9e2`` the committed buffer's (about 190 ngspice runs in all,
four at a time). ``make -C study/buffer_margins screen attempts gate`` runs the screens.
The candidates of the first proposal and of its screens are change-sets against the size
table of commit 7e0d9e2 (``study/margins/candidates/base_7e0d9e2.toml``), and
``candidates/chosen.toml`` is the design as it stands.
Each printout lands in ``build/study/buffer_margins`` under the target's name, and
``python3 tables.py`` turns a tran bench printout into the corner rows used here. The
runs were made on the working tree of commit 7e0d9e2 while
``study/margins/oscillator.py`` and the comments of ``benches/tran.spice`` had
uncommitted edits for start-up figures and lock_us, which do not touch the figures of
this note.
