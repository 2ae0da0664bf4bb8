Design review
=============

The oscillator plan in the architecture note was reviewed by reading before
any of it was built. Three reviewers each hunted one kind of failure (ordinary
operation, limits and mode changes, budgets) and worked their cases by hand
from the kit's model parameters. Nothing was simulated. The design review of
the architecture lists 14 findings, and the architecture note now carries a fix
for each. The table below gives every finding's failing case, its severity as
the review grades it, the fix, and the test or run that covers it.

Where a finding's part is not built, the last column names the part that
brings the covering bench or run, and the key of the row that stays open in
``signoff/pending`` until then. The oscillator schematic (``cells/osc.spice``)
and its tempco, tran, gain and mc benches now cover findings 4 to 8, 12, 16 and
22 to 25 on the schematic. The parts are:

- part 1, the sizing code and the oscillator schematic with its schematic
  benches (gain bench at the 15 corner and temperature points, headroom
  operating point, Pelgrom estimate, tran bench)
- part 3, the oscillator layout and the extracted benches
- part 4, the interpolator

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 14 34 8 22 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Load gain window follows the threshold sum
     - With MP's gate at vss, a gain of 2.5 needs 1 ≤ k ≤ 1.8, a window of
       about 21 mV in VthN + \|VthP\|. The sum moves about ±0.15 V from ss to
       ff and 0.3 V from 0 to 120 °C. Centred at tt 27 °C, the gain drops to
       1/n at ff 120 °C and the ring cannot start.
     - serious
     - MP's gate is driven from a replica half-stage, so k becomes a size
       ratio.
     - Gain bench at all 15 points, row ``stage_gain``: 4.68 to 46.8 on the
       schematic (run: ``signoff run signoff/osc.toml`` at commit 5ee77ae). Not yet in Monte Carlo
   * - 2
     - Stack does not fit in 0.9 V
     - The tail node sits at vdd − VgsN − VsdP − VgsD, and with body effect
       VgsN ≈ VgsD + 0.08 V. The sum needs 0.96 to 1.10 V, so every tail,
       the buffer's included, is in triode at ss 0 °C.
     - serious
     - The sum is closed by hand with kit numbers before sizing, keeping
       4kT/q on every tail by widening MN and MD, tying MP's bulk to its
       source or moving MN into an isolated p-well.
     - Part 1 headroom operating point at ss 0 °C, recorded in
       ``doc/osc.rst``. The ring core now starves its tails on purpose (tail
       node 35 mV at ss 0 °C, the load sets the current), so the rule moved
       to vbp ≥ 4kT/q for the replica sink (100 mV) and a tail capacity of
       about twice the load limit; see the review of the change below
   * - 3
     - Mirror mismatch breaks the spread row
     - MM at 0.42/2 µm has σVth = 5.95 mV, a 13 to 20% tail current error at
       about 70 nA, and MI2 takes another 10% out of MM1's input. The
       frequency spread comes to 14 to 21% against the 8% row.
     - serious
     - Mirror and compensation devices get about 10 µm² of gate, MI2's share
       stays small, and a Pelgrom estimate of σ(f)/f enters the TLBO penalty.
     - Part 1 Pelgrom estimate, ``osc:spec:freq_spread``
   * - 4
     - Reference node at or above vdd
     - With MI3 stacked on the diode MM1, nref sits near 0.83 V at tt and
       0.94 V at ss 0 °C. An ideal source hides this, but a PMOS mirror
       reference cannot deliver 150 nA there.
     - serious
     - Every bench feeds iref through a pfet mirror from its own 0.9 V
       supply, and the branch is rearranged if the headroom row fails.
     - Row ``iref_headroom`` (vdd − v(iref) ≥ 0.15 V) in the tran bench at
       every corner and at 0, 27 and 120 °C: at least 0.470 V on the
       schematic (run: ``signoff run signoff/osc.toml`` at commit 5ee77ae)
   * - 5
     - Kit mc section has no threshold spread
     - ``sw_vth0_*_mc`` is fixed at 0 and mismatch is off in that section,
       so only poly and active CD (about 1% of W) vary. The spread row would
       pass on mismatch alone.
     - serious
     - The mc command bench draws ``sw_vth0_*_mc`` per seed with agauss from
       the kit's statistics sigmas (6 mV nfet_01v8_lvt, 23 mV pfet_01v8_lvt)
       with mismatch on, and the datasheet lists the varied terms.
     - mc command bench (``benches/mc.py``, tests in ``tests/test_mc.py``),
       ``osc:spec:freq_spread``. The kit adds the pfet_01v8_lvt term twice,
       so its drawn sigma acts about twice over (``doc/osc.rst``)
   * - 6
     - Duty cycle leaves 40 to 60% at sf and fs
     - Size factors of 4.15 (nfet_01v8) and 4.58 (pfet_01v8) on delvto move
       the inverter trip point 0.11 to 0.14 V. At 12 mV/ns and a 133 ns
       period the duty is about 35% at one skew corner and 65% at the other.
     - serious
     - Both clock edges come from matched differential crossings (a latch set
       and reset by two swapped gain stages, or one regenerative stage).
     - Buffer of ``cells/osc.spice``: two swapped gain stages into a
       C-element. ``osc:spec:duty_cycle`` at 15 points: 46.5 to 58.3% where
       the halves' lock allows, 39.2% at ss 27 °C (run: ``signoff run signoff/osc.toml`` at commit 5ee77ae)
   * - 7
     - A stopped ring voids the run
     - With stage 2's outputs shorted every .meas on clk fails, so the
       outputs_shorted_freq fault counts as a crash. One dead temperature
       voids all eight tempco points.
     - serious
     - Benches count crossings and print freq_mhz = 0 for a stopped ring,
       with period measures under may_fail and each tempco frequency printed.
     - Tempco bench: the post script prints freq_mhz = 0 and each
       temperature's frequency (``goolip.measure``, tests in
       ``tests/test_measure.py``). The tran and mc benches print every figure
       for a stopped ring or a stopped clk, with failing values.
       ``goolip:fault:outputs_shorted_freq`` (part 3)
   * - 8
     - Symmetric netlist starts from round-off
     - At the gain floor of 2.5 the envelope grows about 2.07 times a period,
       so growth from round-off takes about 46 periods. A 10-period settling
       time measures a growing waveform.
     - serious
     - Every transient bench kicks tap0 after the supply ramp and opens its
       window once the amplitude changes by less than 0.5% a period, and
       fails the run if it never does.
     - Tempco bench settle rule in ``goolip.measure.settled_window``
       (tests in ``tests/test_measure.py``). The bench starts from the
       operating point at full supply rather than a ramp (``doc/osc.rst``).
       The tran bench ramps the supply, kicks tap0 at 20 µs and applies the
       same rule; the gain bench holds the gain floor
   * - 9
     - Frequency budget used the wrong current
     - A rising tap is charged by its own branch. Eq. 14 with I_T/2 = 35 nA
       gives 6.5 MHz and the large-signal delay gives 3.2 MHz, under the
       5 MHz floor.
     - serious
     - The budget takes f = I_T/(2N·C_L·V_swing) as the lower bound (I_T of
       80 to 160 nA) and sets the mirror ratio and supply table from it.
     - ``goolip:deliverable:sizing`` (part 1), ``osc:spec:freq_tt``
   * - 10
     - Tap loads differ by more than the phase budget
     - The buffer input adds about 0.5 fF of Miller load over a dummy
       (2.3 to 2.5°). The two edge tracks of a six-track channel see half the
       coupling of the inner four (0.8 to 1.1 fF over 20 µm, 4 to 5.5°).
     - serious
     - All six taps carry copies of the same buffer load, and the router
       shields tap tracks with a supply and matches neighbours and length.
     - ``osc:spec:tap_phase``, ``goolip:cell:route``,
       ``goolip:fault:tap_net_lengthened`` (part 3)
   * - 11
     - Sign-off makes about 200 transients
     - 15 tran, 24 tempco points, 40 mc samples, 80 interp codes, one jitter
       and about 43 fault runs take 35 to 100 core-minutes at 10 to 30 s
       each, before DRC and LVS. CI allows 60 minutes on 2 cores.
     - serious
     - Extracted tran and tempco runs are timed once the layout exists, each
       corner's sweeps run in one ngspice process, and tempco and mc use short
       windows.
     - ``doc/ci_times.rst``, renewed with the first extracted tran and
       tempco runs (part 3)
   * - 12
     - Supply current prints negative
     - ngspice reports current delivered by a source as negative, and
       signoff fails a figure that meets a lone max only by being negative.
     - minor
     - The bench prints ``-mean(i(vdd))``.
     - The tran bench's post script prints the supply current as a positive
       number (``goolip.measure.tran``), ``osc:spec:supply_current``: at most
       1.190 µA, at ff (run: ``signoff run signoff/osc.toml`` at commit 5ee77ae)
   * - 13
     - Removing one bias tap may change no net
     - Magic joins all p+ taps and guard rings into one substrate node, and
       an n-well with a many-contact ring stays tied, so LVS can still pass.
     - minor
     - The patch removes the only tie of a region, and the extracted bulk
       net is checked to change.
     - ``goolip:fault:bias_tap_removed`` (part 3)
   * - 14
     - Interpolator missing from the budgets
     - 45 unit cells copying a 0.42/2 mirror device draw 3.2 µA on vbn, and
       two slice inputs per tap add about 3 fF, about 20% lower frequency
       than a bench without them.
     - minor
     - Units run at about I_T/15, the interpolator gets its own supply
       figure, and oscillator benches load each tap with two slice inputs.
     - Part 4, ``goolip:cell:interp``, ``goolip:stretch:interp_dnl``

Second review of the plan
-------------------------

A second pass over the plan found two further serious cases. Both were filed
from reading, and the project then ran the shortest simulation for each, with
the results kept in the study notes named below. Both held.

* Case 15 held, and is larger than filed. At tt with transistor tails on a
  constant reference, f falls from 1.100 to 0.491 of its 27 °C value between
  0 and 120 °C (5080 ppm/°C), the tail reference must grow 2.05 times rather
  than 1.44 times, and the share at 0 °C must be at least 51% rather than 30%
  (run: ``make -C study/compensation`` at commit cbb5ea4).
* Case 16 held. A minimum inverter reaches only 0.770 V into 50 fF at ss and
  0 °C, and a clk that swings from 0.3 to 0.6 V reads 7.50 MHz and 50.0% duty
  at vdd/2 (run: ``make -C study/clk_load`` at commit 7ae42a6). We set the
  maximum clk load at 40 fF, which keeps the supply row at ff within reach.

The rules that follow from both are in ``doc/osc.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 14 34 8 22 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Compensation corrects in the wrong direction
     - With the replica-biased load and k fixed, f ∝ I_T/(C_L·T) in weak
       inversion. At constant tail current f/f(27 °C) is 1.099 at 0 °C and
       0.763 at 120 °C (about 2800 ppm/°C), so a flat frequency needs I_T to
       rise 44% from 0 to 120 °C. The planned MI2 share grows with
       temperature, so I_T falls instead.
     - serious
     - The branch is rearranged so that its diverted share falls with
       temperature and I_T rises roughly with absolute temperature, with a
       share of 30% or more at 0 °C budgeted together with its mismatch.
     - Study in ``doc/studies/compensation_direction.rst`` and the change of
       structure in ``doc/studies/compensation_structure.rst``: with long
       loads and k near 1 the ring speeds up at a constant reference, and a
       share that grows with temperature holds it. On the first tempco bench
       this gave 72.7, 225.6 and 298.8 ppm/°C at tt, ss and ff (commit
       27be995). With the bench's loads and the junction areas of findings 18
       and 20 it gave 870.1, 438.3 and 687.2. The tail-limited stage of
       commit 75021d4 needs a share that falls with temperature, and with
       2.65 µm tails (commit 06f54fb) the bench gives 527.2, 498.3 and
       442.4 ppm/°C, so ``goolip:case:compensation_direction`` is closed;
       row ``tempco_box`` on the schematic
   * - 16
     - clk has no defined load
     - The 60 nA budget covers about 9 fF on clk, but a 50 fF user net needs
       0.34 µA on average and about 0.67 µA of drive. Frequency and duty at
       vdd/2 still pass with a swing of only 0.3 to 0.6 V, because the swing
       is never measured.
     - serious
     - The port table gives a maximum clk load, every transient bench fits
       it, and project rows hold the clk high and low levels at every corner
       at 0, 27 and 120 °C.
     - Study in ``doc/studies/clk_load.rst``, rule in ``doc/osc.rst``. The
       tran, gain and mc benches load clk with 40 fF, and rows ``clk_high``
       and ``clk_low`` read 0.900 V and at most 0.4 mV at all 15 points on
       the schematic (run: ``signoff run signoff/osc.toml`` at commit
       5ee77ae)

Review of the compensation structure
------------------------------------

The change of structure (starved tails, long replica-biased loads, two diodes
beside the mirror input) changes the architecture, so one reviewer that had no
part in it got only the statement of work and the design note ``doc/osc.rst`` at
commit 2e8800f. It rebuilt the ring core from the note's tables and ran its own
ngspice cases at the limits: headroom at ss and 0 °C, start-up at ff and 120 °C,
3-sigma offsets in the mirror, the branch and the replica, tap phase, and the
bench's loads and junction areas. It reported nine findings, each from a run.
The project then repeated findings 1, 2 and 4 with its own benches; the
reviewer's other figures were read and not rerun.

.. list-table::
   :header-rows: 1
   :widths: 4 14 34 8 22 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 17
     - The two halves of each stage do not lock in antiphase
     - At tt and 27 °C tap3 lags tap0 by 97° instead of 180°, and the worst
       tap spacing is 52° from 60° (39.6° at ss 0 °C, 44.7° at ff 27 °C);
       stage 3's differential output has a duty of 64.5%. The tails run in
       triode (35 to 60 mV) and can sink about twice one load's limit, so
       each half is a single-ended three-inverter ring and the common mode
       is not suppressed.
     - serious
     - The stage was changed (commit 75021d4): saturated tails that stay above
       4kT/q while a stage switches, a load limit of about half the tail, the
       pair's wells on iref, a replica loop that keeps MPR saturated and a
       branch whose share falls with temperature (``doc/studies/stage_lock.rst``).
       The tran bench gives at most 0.30° at tt, ss and ff at 0, 27 and 120 °C
       and at most 0.73° at the 15 points, with both kicks.
     - Rows ``tap_phase``, ``tap_phase_kick_tt``, ``tap_phase_kick_ss`` and
       ``tap_phase_kick_ff`` on the schematic (run: ``signoff sim
       signoff/osc.toml tran --schematic`` at commit 75021d4); the
       ``load_pmos_2x`` fault; ``make -C study/stage_lock``
   * - 18
     - The bench's tap loads flattered the tempco
     - The tempco bench biased the buffer and slice input pairs from ideal
       tail sources. With their tails as mirror devices on vbn, as they will
       be in use, the reviewer measured 1118 ppm/°C at tt and 1191 at ff.
     - serious
     - ``benches/bench_cells.spice``: every tap load's tail is an
       nfet_01v8_lvt mirror device on vbn. The tempco figures on the
       schematic are now 870.1, 438.3 and 687.2 ppm/°C at tt, ss and ff.
     - Tempco bench, ``osc:spec:tempco_box/schematic`` (pending)
   * - 19
     - vbp under 4kT/q with a 3-sigma replica offset
     - At ss and 0 °C a 3-sigma threshold offset of MPR puts vbp at 90.1 mV,
       under the 94.1 mV that keeps the replica sink saturated.
     - serious
     - The stage of commit 75021d4 holds it: with MPR at ±3 sigma (±7.3 mV)
       at ss and 0 °C vbp keeps 6.1 and 5.4 kT/q and the ring locks
       (``make -C study/stage_lock window`` at commit 94068c6).
     - ``goolip:case:replica_offset`` (closed); mc bench
       (``osc:spec:freq_spread``)
   * - 20
     - Drain and source areas missing from the schematic
     - With junction areas and perimeters from the drawn fingers the
       reviewer's frequency at tt and 27 °C fell from 7.09 to 4.73 MHz.
     - serious
     - ``goolip/netlist.py`` gives every device AD, AS, PD and PS from the
       device generator's diffusion widths (half an inner region for a
       device in a group, the outer region for a lone one), with tests in
       ``tests/test_ring.py``. The bench's frequency at tt and 27 °C is now
       6.46 MHz.
     - ``[[rebuilt]]`` of ``cells/ring.spice``; tempco bench
   * - 21
     - The tails are not starved at the hot end
     - At 120 °C the tail node rises to 0.24 to 0.36 V and the tails limit;
       at ff and 120 °C a stage carries 143.8 nA against the note's
       158 nA. The note said the tails starve at every point.
     - minor
     - The note now says where the tails limit (``doc/osc.rst``).
     - Study figures ``tail_na`` at 120 °C
   * - 22
     - The thresholds do not cancel at the skew corners
     - At sf and fs the load limit is 76 and 95 nA against 85 nA at tt,
       because n and p thresholds move apart and the replica law cancels
       their sum only when they move together.
     - minor
     - None needed in this part. The note limits the cancellation claim to
       tt, ss and ff, and the tran bench runs all five corners.
     - Tran bench at sf and fs (run: ``signoff run signoff/osc.toml`` at commit 5ee77ae)
   * - 23
     - Start-up from a supply ramp is slow
     - From a 2 µs supply ramp the first full cycle comes 15.6 µs after the
       ramp at ss and 0 °C and 2.1 µs at ff and 120 °C, because the bias
       nodes carry 330 to 410 µm² of gate on 22 to 150 nA.
     - minor
     - None needed: the specification sets no start-up time. The note gives
       both figures; the tran bench starts from a ramp.
     - Tran bench: supply ramp, kick at 20 µs, settle rule. The ring ran at
       all 15 points of commit 5ee77ae
   * - 24
     - MI1 drops more than the note said
     - At ss and 0 °C MI1 drops 11.2 mV; the note said under 10 mV.
     - minor
     - The note now gives 11.2 mV. The iref pin keeps more than 0.47 V to
       vdd.
     - Row ``iref_headroom``: at least 0.470 V (run: ``signoff run signoff/osc.toml`` at commit 5ee77ae)
   * - 25
     - Mismatch of the replica moves the frequency
     - 3-sigma offsets move f by −11.4% (MSR) and +9.2% (MPR); with the
       other devices the root sum is 5.1% of f per sigma, most of the
       8% spread row.
     - minor
     - None yet; the replica is resized with finding 17 and the mc bench
       measures the spread.
     - mc bench, ``osc:spec:freq_spread`` (0.237 with two stopped clocks,
       see ``doc/osc.rst``)

The reviewer also ran cases that held: the iref pin keeps at least 0.470 V to
vdd at every corner and temperature, the ring starts from the bench's kick at all
24 points, and no case latched.

Review of the buffer
--------------------

The buffer is a new block, so one reviewer that had no part in it got only the
statement of work and ``doc/osc.rst`` at commit 91e9b55. It rebuilt the oscillator from
the note's tables (its operating point at tt and 27 °C matched the note's table within
2 mV, its ring ran at 5.01 MHz against the note's 6.434 MHz) and ran 86 ngspice cases:
corners, single 3-sigma threshold shifts in the buffer's devices, the kit's mismatch
sections, and lumped wiring on the buffer's nodes. It reported six findings, each from
a run or a hand calculation. The project repeated finding 27 on its own bench
(``make -C study/buffer``, candidate ``celement_wired_2f``); the reviewer's other
figures were read and not rerun.

.. list-table::
   :header-rows: 1
   :widths: 4 14 34 8 22 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 26
     - No margin at fs and 120 °C between a gain stage's low level and the
       next inverter's threshold
     - The taps swing only 0.513 to 0.765 V, the gain stage output falls to
       0.605 V and the inverter trips at 0.640 V. One 3-sigma shift (+22 mV
       on a pair device, or −50 mV on the mirror output) stops clk while the
       ring runs; with the kit's mismatch, 4 of 8 seeds stop it. The mc bench
       stops clk in 2 of 40 samples at tt and 27 °C.
     - serious
     - Open. With the stage of commit 75021d4 the low level at fs and 120 °C
       sits about 0.5 V under the threshold, and the weak side moved to the
       gain stage's high level at ss and 0 °C, where the nfet_01v8 pair has
       little headroom. The low-threshold inverter nfet of commit 95b8947
       lowers the threshold there, and clk still runs in only 1 of 10
       mismatch seeds at ss and 0 °C (commit 06f54fb). A low-threshold pair
       on a 4.5/4 tail ran clk in 8 of 10 there but raised the tempco and
       the supply, and was not adopted (``doc/studies/buffer_margins.rst``).
     - ``goolip:case:buffer_margin``, ``osc:spec:freq_spread``
   * - 27
     - The gain stage outputs are slew-limited, so a little wiring stops clk
     - About 20 nA charges each output, which can then carry at most about
       3.8 fF in a half period at 6.4 MHz. 2 fF on each gain stage output of
       stage 3 stops clk at tt and 27 °C; the project's study stops it at 13
       of 15 points. The extracted netlist will add wiring there.
     - serious
     - Open. With the buffer of commit 06f54fb, 2 fF on oa3 and ob3 stops
       clk at ss and fs at 0 °C and not at the other 13 points. The first
       proposal of the buffer study ran at all 15 points, and light copies
       cost tap balance (3.2 to 3.7°) (``doc/studies/buffer_margins.rst``).
     - ``goolip:case:buffer_drive``; the extracted tran bench (part 3)
   * - 28
     - An inverter threshold still sets each clock edge
     - Each edge is a gain stage output falling slowly through an inverter's
       threshold, so where the halves lock one 3-sigma buffer device moves the
       duty to 64.7% (fs 0 °C, mirror output −50 mV) and 63.2% (fs 120 °C,
       pair +22 mV).
     - serious
     - The C-element's and the inverters' nfets are nfet_01v8_lvt from
       commit 95b8947, whose threshold sigma is about a third of
       nfet_01v8's at 0.42/0.15. The 3-sigma runs of each device type are in
       ``doc/studies/buffer_margins.rst``. A decision that compares the two
       gain stage outputs with each other was suggested and not tried.
     - ``goolip:case:buffer_duty``, ``osc:spec:duty_cycle``
   * - 29
     - Where the halves do not lock, clk does not follow stage 3's crossings
     - The buffer fires when the rising tap reaches about 0.55 to 0.6 V, while
       the crossing sits near 0.15 V, below where the nfet_01v8 pair conducts.
       At tt 27 °C clk rises 85 ns and falls 51 ns after the crossings (42.4%
       against 59.9%).
     - minor
     - None needed apart from finding 17, which makes the crossings sit near
       the middle of the swing. The note no longer says that the buffer
       passes stage 3's duty on.
     - ``goolip:case:antiphase_lock``
   * - 30
     - The supply row's margin is smaller than the buffer's wiring term
     - 1 fF on each buffer node adds 37.3 nA at ff and 27 °C in the rebuild,
       about 48 nA at 7.14 MHz, against the 10 nA left under 1.2 µA.
     - minor
     - The schematic draws at most 1.126 µA at 27 °C (ff, commit 06f54fb),
       74 nA under the row. The tap wiring lowers the frequency, and with it
       the part of the supply that follows it, about 55 nA per MHz
       (``doc/studies/margins.rst``).
     - ``osc:spec:supply_current`` with the extracted run (part 3)
   * - 31
     - The note named the wrong taps as the two halves
     - The single-ended rings are taps 0, 4 and 2 and taps 3, 1 and 5, not taps
       0 to 2 and 3 to 5; at tt and 27 °C the rising order is 1, 0, 3, 2, 5, 4.
     - minor
     - The note and the study now name them correctly.
     - This table

The reviewer also ran cases that held: start-up from the supply ramp at fs 120 °C,
ss 0 °C, sf 0 °C and fs 0 °C; clk within about 10 mV of the rails at all 15 points;
duty 50.4 to 52.8% where the halves lock without mismatch; all 8 mismatch seeds at
tt 27 °C and all 4 at tt 120 °C; no glitch from the C-element wherever both inputs
move. The copies on stages 1 and 2 keep the tap error at ff and fs at 120 °C at 0.0°
and 0.1°, against 1.8° and 0.9° without them.


Review of the stage change
--------------------------

The tail-limited stage with its replica loop and new branch changes the
architecture, so one reviewer that had no part in it got only the statement of work
and the design note of the change, with the ring and oscillator netlists, the size
table and the benches that the note names, as they stood before the start-up aid was
added (the design of commit 75021d4 without MRJ, MSJ, MUN, MUP and MRS, with MN and MI1
in 16 and 64 units, and the tran bench's kick at 40 µs). It ran operating points at 12 corner and
temperature points, 3 µs transients of the ring core and of the oscillator from their
operating points, and AC runs of the replica loop with the loop broken at MPR's gate.
It did not run the supply-ramp bench, extraction or Monte Carlo, and took its mismatch
sigmas from the kit's Pelgrom slopes (13.89 mV·µm for pfet_01v8_lvt, 5.46 for
nfet_01v8_lvt). It reported six findings. The project reran the supply figure of
finding 34 on its own bench; the reviewer's other figures were read and not rerun.

.. list-table::
   :header-rows: 1
   :widths: 4 14 34 8 22 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 32
     - An offset of the loop's pfet mirror moves the load limit
     - MRG and MRH (1/10, 10 µm² each) give the pair a sigma of about 6.2 mV,
       and the loop sets MPR's current to MSR's times their current ratio.
       At tt and 27 °C, +6.2 mV at MRH's gate raises the frequency 29%,
       +18.6 mV stops the ring (also at ss and 0 °C), and −18.6 mV puts the
       tails in triode (34 mV) at 4.43 MHz.
     - serious
     - None yet. A loop 4 times larger in gate area (MRG and MRH 2/20, MRA
       and MRB 4/8) settled too slowly for the tran bench's kick (4.7° at fs
       and 27 °C; ``startup.py`` with ``candidates/loop_size.toml``, candidate
       larger_loop, on the design of commit 75021d4). Taking the mirrors
       out of the ratio (MSR on MPR's drain, an amplifier on vbp) was
       proposed; a source follower cannot serve both ss 0 °C and ff 120 °C.
       The mirrors give r a shared sigma of 9.9% against a lock window of
       −10.5% to +16.0%; the diluted loop and a scaled loop were tried and
       not adopted (findings 38 to 44, ``doc/studies/stage_lock.rst``).
     - ``goolip:case:lock_window``; mc bench (``osc:spec:freq_spread``)
   * - 33
     - No frequency margin for the tap wiring
     - The oscillator runs at 5.45 MHz at tt and 27 °C, 9% above the 5 MHz
       row; 3 fF added to each tap gives 4.0 MHz on the ring core.
     - serious
     - Open. The tails went to 2.65 µm (commit 06f54fb), which gives
       6.080 MHz without wiring and 4.177 MHz with 4 fF a tap on the study's
       bench. The supply on the
       schematic follows the frequency at about 55 nA per MHz, and each
       attempt that comes near 5.5 MHz with 4 fF draws more than the row's
       1.2 µA at ff and 27 °C without the wiring (``doc/studies/margins.rst``,
       Wiring margin against the supply row).
     - ``goolip:case:wiring_margin``
   * - 34
     - Supply margin at ff and 27 °C
     - The reviewer counted 888 nA into vdd plus 299 nA from the bench's
       reference supply, 1187 nA against 1.2 µA.
     - minor
     - The row counts the current into vdd plus the 150 nA delivered into
       iref, not the reference mirror's own diode. Counted so, the tran bench
       gives at most 1.055 µA at 27 °C, at ff, 12% under the row. The
       buffer's wiring term (finding 30) still comes with the layout.
     - Row ``supply_current`` (run: ``signoff sim signoff/osc.toml tran
       --schematic`` at commit 75021d4)
   * - 35
     - The pair wells are forward biased most when cold, and the vertical
       NPN is not modelled
     - The iref pin sits 0.44 V above the tail node at ss and 0 °C (0.53 V
       at its peak while switching) and −0.03 V at ff and 120 °C. The n+
       source and drain in the p-well over the deep n-well form an NPN that
       the netlist lacks; the model's junction current reaches 25 nA only
       under finding 32's −3 sigma case.
     - minor
     - The npn, estimated from the kit's npn device, stays under 0.03% of a
       tail at the 25 points. The wells' forward current reaches 0.42 nA at
       the operating point and 1.59 nA as a mean while the ring runs, over
       the plan's 0.25 nA; the wells on vbn stop the lock at ss and fs at
       0 °C. The deep n-well devices are checked in the extracted netlist.
     - ``goolip:case:well_forward`` (``make -C study/stage_lock corners``);
       part 3 extraction
   * - 36
     - MI3 never reaches its mirror share
     - nb sits at 40 mV at ss and 0 °C, 13 mV at tt and 27 °C and 1 to 2 mV
       at 120 °C, so MI2 alone sets the branch current, and the note said
       otherwise.
     - minor
     - The notes now say that MI2 limits over the whole range; the hand law
       puts MI2's takeover near −33 °C.
     - Hand law in ``doc/osc.rst`` (``make -C study/stage_lock``)
   * - 37
     - The start-up margin rested on a fixed kick time, and the notes
       disagreed on the settling time
     - The note gave 36 µs for vbp at ss and 0 °C, the bench comment 16 µs,
       and the kick came at 40 µs.
     - minor
     - The start-up aid MRJ, MSJ, MUN, MUP and MRS pulls vbp down after the
       ramp; vbp comes within 1% of its level 15 to 19 µs after the ramp at
       tt 27 °C, ss 0 °C, sf 0 °C, ff 120 °C and fs at 0 and 120 °C, and the
       kick moved to 25 µs. The settle rule also waits for the tap phase.
       The tran bench prints lock_us, the time from the end of the ramp to
       the first settled window, and the project row lock_time holds it at
       30 µs or less (at most 23.1 µs, fs 0 °C, commit 06f54fb).
     - Row ``lock_time``; ``make -C study/margins`` (startup.txt)

The reviewer also ran cases that held: the replica loop has 23 to 40 dB of DC gain,
a unity-gain frequency of 37 to 53 kHz and 83 to 90° of phase margin at tt 27 °C,
ss 0 °C, ff 120 °C and fs 120 °C, with the ring running; MPR keeps at least 0.22 V
and MRH at least 0.17 V across them; the nominal tail minimum is 117 mV at ss 0 °C
and 127 mV at tt 27 °C. The loop's finite gain leaves MPR's current at 0.945 of
MSR's at fs and 120 °C, which adds to finding 32.

The plan's own review of the stage change (architecture review, section Stage
change, findings 15 to 19 there) is covered as follows:

.. list-table::
   :header-rows: 1
   :widths: 6 30 34

   * - Plan finding
     - Case
     - Covered by
   * - 15
     - The cross corners stop the ring; vbp at sf 0 °C; no bench at 90 °C
     - The tran bench runs and locks within 0.75° at the five corners at 0,
       27, 60, 90 and 120 °C, within 0.64° with the other kick, and vbp keeps
       at least 5.4 kT/q at sf and 0 °C (``make -C study/stage_lock corners``
       at commit 94068c6); the gain bench gives at least 9.3 (fs, 0 °C).
   * - 16
     - Mismatch moves the load-to-tail ratio out of its window
     - Open: a 3-sigma spread of ±32.8% (±14.2% without the loop's mirrors)
       against a window of −10.5% to +16.0% (``make -C study/stage_lock
       mismatch window``); ``goolip:case:lock_window``. The replica case
       ``goolip:case:replica_offset`` holds (vbp at 5.4 kT/q or more).
   * - 17
     - The supply table left out the tap-balance copies
     - The tran bench measures the whole oscillator with its copies: at most
       1.126 µA at 27 °C (ff, commit 06f54fb), 6% under the row (row
       ``supply_current``); the supply by consumer at tt and ff is in
       ``doc/osc.rst``
   * - 18
     - The bare core already spends the load budget
     - Finding 33; ``goolip:case:wiring_margin`` (4.177 MHz with 4 fF a tap
       against the 5.5 MHz asked for)
   * - 19
     - A stopped ring must not pass the phase row
     - ``tests/test_measure.py`` (a stopped ring gives phase 60° and duty 0 or
       100%); the ``load_pmos_2x`` fault reads 52 to 60° on its copy

Review of the diluted replica loop
----------------------------------

To cut the loop mirror's share of the load limit (finding 32) we proposed moving the
sink MSR from vbp to MPR's drain, where it takes about three quarters of MPR's
current, and adding a small pull-down MRP on vbp, so that the loop MRA, MRB, MRG and
MRH returns only the rest (candidate pull_b of ``study/stage_lock/candidates/diluted.toml``).
One reviewer that had no part in it got only the statement of work, a design note of
the change and the ring core's netlist with those sizes. It ran operating points,
AC runs with the loop opened at MRB's gate, transients of up to 20 µs of the ring core
with an ideal 150 nA source into iref and no tap loads, charge kicks into vbp and
supply-ramp runs. It ran no Monte Carlo and simulated none of its fixes. The project
did not rerun the reviewer's figures. We did not adopt the change: besides the
findings below, it raised the tempco on the project's probe to 703, 926 and 600 ppm/°C
at tt, ss and ff, against 536, 623 and 519 for the design as it stands (771, 1031 and
626 against 670, 701 and 539 once the loop settles). It narrowed the ring's
frequency spread over ten mismatch seeds from 19.9% to 11.2% at tt and 27 °C, and clk
stopped in 4 of 10 seeds at ss and 0 °C against 8 (``doc/studies/stage_lock.rst``,
Attempts at a narrower ratio and Seeds).

.. list-table::
   :header-rows: 1
   :widths: 4 14 34 8 22 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 38
     - An upward step of vbp opens the loop
     - Once MPR carries less than MSR's current, MRA cuts off and only MRP's
       3.7 nA pulls vbp back. At tt and 27 °C, 10 fC into vbp took about 9 µs
       to recover; 20 and 40 fC stopped the ring to the end of the 20 µs run.
     - serious
     - Change not adopted. A catch device from vbp to rd was proposed and not
       simulated.
     - This table; a charge-kick bench comes with any loop that returns only
       part of MPR's current
   * - 39
     - The start-up aid trips 13 mV above the operating point and pulls vbp to
       about 0.07 V
     - MRJ copies only the rest (about 3.7 nA) against MSJ's 1.9 nA, and MRS
       at full drive sinks about 4.5 µA, so after a 20 fC kick r lies far
       above the window and the ring stops for more than 8 µs.
     - serious
     - Change not adopted. In the adopted loop MRJ copies all of MPR's
       current against half of MSR's, so the trip sits at half the load
       limit. A bounded pull-down was proposed and not simulated.
     - Tran bench (start-up from the ramp at the 15 points)
   * - 40
     - The eight-unit MSJ string holds charge after the supply ramp
     - At sf and 0 °C, 6 µs after the ramp, MSJ conducted 0.57 pA against
       1.84 nA, so the aid was blind for about 8 µs and the ring was not
       running 20 µs after the ramp.
     - serious
     - Change not adopted; the adopted MSJ is four units in series, and the
       tran bench at sf and 0 °C settles before its kick (Tran bench at the
       25 points, ``doc/studies/stage_lock.rst``). A single 0.42/8 device
       was proposed for any longer string.
     - Tran bench at sf 0 °C
   * - 41
     - The loop's pfet mirror runs out of headroom at fs and 120 °C
     - MRG's diode sits at 79 mV (2.3 kT/q) and MRH's current is 1.24 times
       MRA's, which costs 4.8% of MPR's current on the low side of the window.
     - minor
     - None yet. The adopted loop carries all of MPR's current and the same
       mirror, so the error applies to it too and is part of the window's
       low edge at the hot corners.
     - Lock window at fs 120 °C (``make -C study/stage_lock window``)
   * - 42
     - The loop settles slowly
     - Unity gain at 27 to 36 kHz; 12.6 to 18.1 µs from the ramp to within
       10 mV.
     - minor
     - Known for the adopted loop as well (the tempco bench's settling,
       ``doc/studies/stage_lock.rst``); the tran bench kicks at 25 µs.
     - Tran bench
   * - 43
     - The note's frequencies are not reproduced from its netlist
     - 8.17 MHz at tt and 27 °C against the note's 5.47.
     - minor
     - The reviewer's bench had no tap loads and an ideal reference; the note
       did not name the bench. Study figures now name the bench and command.
     - This table
   * - 44
     - The core's tempco with an ideal reference is over the row
     - 1040, 1399 and 667 ppm/°C at tt, ss and ff on the reviewer's bench,
       with the loop or an ideal one.
     - serious
     - On the project's tempco bench, with its reference mirror and tap
       loads, the design of commit 75021d4 gave 542, 664 and 515 ppm/°C, and
       with 2.65 µm tails (commit 06f54fb) it gives 527, 498 and 442, inside
       the row at every corner. The reviewer's bench, with an ideal
       reference and no tap loads, was not rerun.
     - Row ``tempco_box`` on the schematic

The reviewer also ran cases that held: with the ring running the loop has 57 to 62°
of phase margin at 27 to 36 kHz at eight corner and temperature points, and vbp
ripples by 0.15 to 0.32 mV; three starting guesses gave one operating point; every
replica device stays saturated and MPR carries 95 to 100% of MSR's and MRP's current;
±50 mV supply steps do not disturb the loop; the mismatch sensitivity of r to the
replica and loop devices came to 2.8% root sum.

Conditions of the figures
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 34 8 22 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - Notes omitted conditions that rows need
     - Bare taps fail supply, and duty at a 1 ns step; a supply 10 mV low
       fails duty; a constant 150 nA moves tempco near the row at ff
     - minor
     - Conditions written down
     - ``doc/osc.rst``
