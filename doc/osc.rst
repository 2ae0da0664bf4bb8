Oscillator
==========

The oscillator is a three-stage differential ring in 0.9 V sky130, biased from the
150 nA that flows into iref. Each stage is an nfet_01v8_lvt pair on a saturated mirror
tail, loaded on each side by a diode-connected nfet_01v8_lvt from vdd to node x and a
long pfet_01v8_lvt from x to the output, with its gate on vbp. A replica half-stage
with a small current loop sets vbp so that one load can carry only about half of the
tail, so the stage is tail-limited and its two halves lock in antiphase. The pair sits
in isolated p-wells tied to the iref pin. A compensation branch beside the mirror
input takes a share of iref that falls with temperature, so that the tails rise as the
ring's swing grows. A buffer takes both clock edges from the crossings of stage 3's
two outputs and drives a rail-to-rail clk.

Two schematics are written by ``netlist/osc.py`` from ``design/osc_sizes.toml``: the
ring core (``cells/ring.spice``), which the tempco bench measures, and the oscillator
(``cells/osc.spice``), which is the ring core with the buffer and which the tran, gain
and mc benches measure. Neither is laid out yet (part 3). On the schematic the
oscillator meets the frequency, supply, tempco, tap phase, duty, clk level, headroom,
lock time, gain and FFT rows, and misses the spread row. The stage was chosen in
``doc/studies/stage_lock.rst``, and the structure before it in
``doc/studies/compensation_structure.rst``. Its tails, the supply by consumer, the
wiring margin and the start-up are covered in ``doc/studies/margins.rst``, and the
buffer's sizing in ``doc/studies/buffer_margins.rst``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd
     - supply
     - 0.9 V. The rows hold at 0.9 V. With the supply slightly low clk fails at fs
       and ss at 0 °C (Supply and tap load, below).
   * - vss
     - ground
     - substrate and sources
   * - iref
     - input
     - 150 nA reference current, sunk by the block; at least 0.15 V must remain
       between vdd and this pin at every corner and temperature
   * - tap0 to tap5
     - output
     - ring taps in phase order, 60 degrees apart (tap0 to tap2 are the positive
       outputs of stages 1 to 3, tap3 to tap5 the negative ones). Every figure holds
       with each tap pair driving two interpolator-slice input pairs (nfet_01v8_lvt
       0.42/0.5 on 12/4 tails from vbn), as in the benches. With bare taps the ring
       runs faster and the supply and duty rows fail (Supply and tap load, below).
   * - clk
     - output
     - buffered rail-to-rail clock, for a load of at most 40 fF to vss (osc cell only)
   * - vbn
     - output
     - mirror gate voltage for the interpolator's unit current cells

The ring core (cell ``ring``) has every pin but clk.

Supply and tap load
-------------------

The rows depend on the tran bench's 0.9 V supply and its slice load on every tap
pair. Each figure below is the tran bench's over its settled window after the kick.

.. list-table:: The oscillator on the tran bench with a low supply or bare taps
   :header-rows: 1

   * - taps
     - vdd (V)
     - corner and temperature
     - figure
     - row
     - run
   * - slice load
     - 0.9
     - ff, 27 °C
     - supply 1.126 µA
     - at most 1.2 µA: met
     - A
   * - bare
     - 0.9
     - ff, 27 °C
     - supply 1.210 µA, 7.572 MHz
     - at most 1.2 µA: fails
     - B
   * - bare
     - 0.9
     - tt, 27 °C
     - 7.310 MHz, against 6.060 MHz with the slice load
     -
     - B, A
   * - slice load
     - 0.9
     - fs, 0 °C
     - duty 54.73% (2 ns step), 55.01% (1 ns step, reltol 1e-4)
     - 40 to 60%: met
     - A, C
   * - bare
     - 0.9
     - fs, 0 °C
     - duty 59.43% (2 ns step), 60.14% (1 ns step, reltol 1e-4)
     - 40 to 60%: fails at the finer step
     - B, C
   * - slice load
     - 0.89
     - fs, 0 °C
     - duty 60.75%
     - 40 to 60%: fails
     - D
   * - slice load
     - 0.885
     - fs, 0 °C
     - duty 69.90%
     - 40 to 60%: fails
     - D
   * - slice load
     - 0.875, 0.865 and 0.855
     - fs, 0 °C
     - clk stays low; the ring runs and locks
     - fails
     - D
   * - slice load
     - 0.865
     - ss, 0 °C
     - duty 44.92%
     - 40 to 60%: met
     - D
   * - slice load
     - 0.855
     - ss, 0 °C
     - clk stays low
     - fails
     - D
   * - slice load
     - 0.89 and 0.875
     - the other 14 of the bench's 15 points
     - duty 45.70 to 52.66%, supply at most 1.118 µA at 27 °C
     - met
     - E

Runs: A is ``signoff run signoff/osc.toml`` at commit 06f54fb, whose design is that
of commit 4556cba. B is ``signoff sim signoff/osc.toml tran --schematic`` on a copy
of commit 4556cba whose ``benches/tran.spice`` has its three slice_load instances
taken out. C is ``signoff sim signoff/osc.toml tran --schematic --corner fs --at
temp=0`` on copies of commit 4556cba, with and without the slice load, whose tran
bench takes a largest step of 1 ns under ``.options reltol=1e-4``. D is ``signoff sim
signoff/osc.toml tran --schematic --corner fs,ss --at
vdd=0.9,0.89,0.885,0.875,0.865,0.855 --at temp=0`` and E is ``signoff sim
signoff/osc.toml tran --schematic --at vdd=0.89,0.875``, both at commit 4556cba.

Bare taps load the ring less, so it runs about 20% faster, and the supply follows
the frequency. A low supply fails the buffer's stage 3 gain
stages, the weakness of ``goolip:case:buffer_margin``: at fs, 0 °C and 0.875 V their
tails sit at 7 to 12 mV (10 to 19 mV at 0.9 V), oa3 and ob3 swing only from 0.45 to
0.82 V, sa3 rises to no more than 0.42 V and pb3 stays above 0.55 V, so the
C-element never sees both paths agree (run D's decks at 0.875 and 0.9 V with the
buffer's nodes written, read over 26 to 32 µs). The statement of work gives the
supply as 0.9 V without a range and has the taps feed the interpolator, so the rows
hold as it states them; a supply tolerance or bare taps would cost them.

Ring core
---------

.. list-table:: Devices of ``design/osc_sizes.toml`` (W and L of one device)
   :header-rows: 1

   * - name
     - device
     - W/L (µm)
     - count
     - connection
   * - MD
     - nfet_01v8_lvt
     - 0.42/0.5
     - 2 per side
     - pair, drain at the output, source on the stage tail, isolated p-well on iref
   * - MN
     - nfet_01v8_lvt
     - 40/1
     - 8 per side
     - drain and gate at vdd, source and isolated p-well at x
   * - MP
     - pfet_01v8_lvt
     - 3.2/4
     - 4 per side
     - source and n-well at x, gate at vbp, drain at the output
   * - MT
     - nfet_01v8_lvt
     - 2.65/4
     - 6 per stage
     - stage tail, gate at vbn
   * - MNR
     - nfet_01v8_lvt
     - 13/1
     - 4
     - replica diode from vdd to xr, p-well at xr
   * - MPR
     - pfet_01v8_lvt
     - 5.0/4
     - 1
     - replica load from xr, gate at vbp, drain at rd
   * - MRA, MRB
     - nfet_01v8_lvt
     - 2/4
     - 1 each
     - MRA diode at rd, MRB copies it into rg
   * - MRG, MRH
     - pfet_01v8_lvt
     - 1/10
     - 1 each
     - MRG diode at rg, MRH copies it into vbp
   * - MSR
     - nfet_01v8_lvt
     - 3.66/4
     - 1 string of 2 in series
     - replica sink from vbp, gate at vbn
   * - MRJ, MSJ
     - pfet_01v8_lvt, nfet_01v8_lvt
     - 1/10, 3.66/4
     - 1, 1 string of 4 in series
     - start-up sense node st: MRJ copies MRH, MSJ sinks half of MSR
   * - MUN, MUP
     - nfet_01v8, pfet_01v8_lvt
     - 0.42/1
     - 1 each
     - inverter from st to su
   * - MRS
     - nfet_01v8
     - 0.42/1
     - 1
     - start-up switch from vbp to vss, gate at su
   * - MM1
     - nfet_01v8_lvt
     - 2/4
     - 8
     - mirror diode at vbn
   * - MI1
     - nfet_01v8_lvt
     - 80/1
     - 16
     - diode from iref to vbn, isolated p-well at vbn
   * - MI2
     - nfet_01v8
     - 0.84/6
     - 1
     - from vbn to nb, gate at iref
   * - MI3
     - nfet_01v8_lvt
     - 1.8/4
     - 4
     - from nb to vss, gate at vbn

MN and MI1 are drawn as 8 units of 40 µm and 16 units of 80 µm. The fewer units cut
the tran bench's time by about a quarter against 16 and 64 units of 20 µm (same widths).
Until commit 5ee77ae MN was 80 units of 4 µm.

Buffer
------

The buffer turns the crossings of tap2 and tap5 into clk. It is made of two identical
gain stages with their inputs swapped, a C-element and an output inverter:

* Gain stage a is an nfet_01v8 pair on tap2 and tap5 with a pfet_01v8_lvt mirror load
  and an nfet_01v8_lvt tail on vbn. Its output oa3 rises when tap2 rises above tap5.
  Gain stage b has its inputs swapped, so ob3 rises at the opposite crossing.
* oa3 drives one inverter (sa3). ob3 drives two (sb3, then pb3). At the crossing where
  tap2 rises above tap5, sa3 and pb3 both fall.
* The C-element (majority form, static) moves only when its two inputs agree. clk rises
  when the slower of the two paths has fallen and falls when the slower has risen
  again. The two paths are identical, so each edge waits for the same kind of path
  delay, and a slow edge of one path cannot end a clock phase early as it does in a
  NAND latch. Each edge is still a gain stage output crossing an inverter's threshold,
  so mismatch in one path moves the duty (design review, finding 28).
* The output inverter drives clk.

Stages 1 and 2 carry copies of both gain stages and of their first inverters, whose
outputs are left open, so every tap sees one input device of each gain stage with the
same drain swing.

.. list-table:: Buffer devices of ``design/osc_sizes.toml``
   :header-rows: 1

   * - role
     - device
     - W/L (µm)
     - count
   * - pair
     - nfet_01v8
     - 0.42/0.5
     - 1 a side, two gain stages on every ring stage
   * - mirror_diode, mirror_output
     - pfet_01v8_lvt
     - 0.42/1
     - 1 each
   * - tail
     - nfet_01v8_lvt
     - 3.5/4
     - 1 per gain stage
   * - inverter_n, inverter_p
     - nfet_01v8_lvt, pfet_01v8
     - 0.42/0.15
     - 1 each
   * - gate_n, gate_p (C-element and its inverter)
     - nfet_01v8_lvt, pfet_01v8
     - 0.42/0.15
     - 6 each
   * - driver_n, driver_p
     - nfet_01v8, pfet_01v8
     - 0.63/0.15, 2.52/0.15
     - 1 each

The gain stage's output falls more slowly than it rises, because its mirror turns off
slowly in weak inversion. A NAND latch set and reset by the two paths therefore
depends on which path lets go first, and where the halves lock it gave 24 to 50% duty
against stage 3's 50% (``doc/studies/buffer.rst``). The mirror devices are small
(0.42/1) so that the mirror node recovers within an edge, and long so that they leak
little at ff and fs. The 3.5/4 tail (about 26 nA at tt and 27 °C) keeps the supply
row at ff and 27 °C.

The buffer was sized again for the stage of commit 75021d4 in
``doc/studies/buffer_margins.rst``. The inverters after the gain stages and the
C-element now use nfet_01v8_lvt, which lowers the first inverter's threshold towards
the gain stage's weak high level at ss and 0 °C and cuts the nfet's threshold sigma
from about 49 to 22 mV. A low-threshold pair on a 4.5/4 tail, the study's first
proposal, also runs with 2 fF on the gain stage outputs at every corner, but its
gate load on the taps raised the tempco bench to 719, 790 and 589 ppm/°C at tt, ss
and ff, and its tail costs about 70 nA, so the pair stays nfet_01v8 on a 3.5/4 tail.
Three weaknesses stay open (design review, findings 26 to 28): clk stops at ss and
0 °C in most of the kit's mismatch seeds, where the regular-threshold pair has little
headroom, 2 fF of wiring on each gain stage output stops clk at ss and fs at 0 °C,
and one device's 3-sigma offset moves the duty (see the buffer study for the
figures).

Lock of the two halves
----------------------

Each half of the ring (taps 0, 4 and 2, and taps 3, 1 and 5) is a single-ended ring
of three inverters, and only the shared tails tie the two halves together. Before
commit 75021d4 the tails ran in triode and could sink about twice one load's limit,
so each stage passed its common mode and the halves settled 30 to 68° away from
antiphase (design review, finding 17). Now every tail stays saturated, also while its
stage switches, and the load limit is about half the tail. A stage then had a
common-mode gain of at most 0.59 in magnitude at the stage study's points (2.5 µm
tails), and the gain bench gives a differential gain of 7.7 to 34.6 at the balanced
point (commit 06f54fb). On the tran bench the halves lock within 0.69° at all five
corners at 0, 27, 60, 90 and 120 °C, and within 0.53° with the other kick at 0, 27
and 120 °C (run: ``make -C study/stage_lock corners`` at commit 06f54fb). The study
behind the stage is ``doc/studies/stage_lock.rst``.

Under the kit's mismatch the lock holds but the spacing does not. MP and MT of each
stage move the tap spacing by 5.5 and 6.5° per sigma, and ten seeds at tt and 27 °C
gave worst tap errors of 7 to 28° with 2.5 µm tails. The ratio r of load limit to tail locks from
−10.5% to +16.0% of its nominal value at every corner (the lower edge set at ff and
120 °C, the upper at fs and 120 °C), against a 3-sigma spread of ±32.8%, most of it
from the replica loop's mirrors (``doc/studies/stage_lock.rst``, Lock window).

Stage and bias
--------------

* The tail sets the current that charges the taps. The side that turns on pulls its
  output down with the whole tail less the load's limit, and the side that turns off
  charges through a load that can give only about half the tail. The tail node must
  stay at least 4kT/q above vss while the stage switches. With 2.5 µm tails it kept
  4.7 to 5.0 kT/q at the stage study's 11 points, and wider tails raise it (152 mV
  against 127 mV at tt and 27 °C for 2.8 µm), but falls under 4kT/q once r is 3 to 6% low, and to 3.1 kT/q
  with a 3-sigma offset of MPR at ss and 0 °C, where the ring still locks.
* The pair sits in isolated p-wells (deep n-well on vdd) tied to the iref pin, which
  is MI1's drop above vbn. The wells are forward biased by up to about 0.5 V at ss and
  0 °C, which lowers the pair's threshold where the stack is tightest, and by nothing
  at 120 °C. The current into the wells reaches 0.40 nA at the operating point (fs,
  0 °C) and 1.23 nA as a mean while the ring runs (fs, 90 °C), over the 0.25 nA bound
  (``goolip:case:well_forward``; ``make -C study/stage_lock corners`` at commit
  06f54fb). The vertical npn of each well (n+ emitter, deep n-well collector on vdd)
  is estimated from the kit's npn at under 0.02% of a tail at every point. With the wells on vbn instead the tails fall to 2.5 kT/q at ss and fs
  at 0 °C.
* MP's limit comes from the replica. MNR and MPR mirror one load, and MSR sinks a copy
  of the tail. MPR's drain sits on the diode MRA, and MRB, MRG and MRH return its
  current into vbp against MSR, so vbp settles where MPR carries MSR's current. MPR's
  drain thus no longer sits at its gate, and MPR stays saturated at the hot corners,
  where xr and vbp come within about 0.2 V of each other.
* After the supply ramp the x nodes lift vbp to about 0.86 V through MP's gates, and
  MSR alone needed up to 43 µs (ss, 0 °C) to bring it within 1% of its level. While
  MRH's copy of MPR's current is under half of MSR's, MSJ holds st low, su is high and
  MRS pulls vbp down. The aid is off once MPR carries half the sink, and vbp is within
  1% of its level 13 to 17 µs after the ramp at tt 27 °C, ss, fs and sf at 0 °C and ff
  at 120 °C (``make -C study/margins`` at commit 06f54fb, startup.txt).

Temperature law
---------------

At a fixed tail the ring slows with temperature, because its swing grows. On the
study's runs at fixed tails the frequency at a constant mirror current falls 22% from
0 to 120 °C at tt, and a constant frequency needs a tail that rises almost linearly,
by 30% at tt and 39% at ss over that span (``doc/studies/stage_lock.rst``, Tail law).
The branch supplies the rise: iref flows through the diode MI1 into vbn, and MI2,
whose gate sits on iref, draws part of it through MI3 to vss. MI1's drop falls with
temperature faster than MI2's threshold, so MI2's current falls and MM1, which the
tails copy, gets more of iref. MI2 limits over the whole range from 0 to 120 °C, and
MI3 stays out of saturation (nb at 1 to 40 mV), so MI3's mirror share is never reached.

The hand laws below are compared with ngspice at tt (run:
``make -C study/stage_lock`` at commit efcc0c5, ``hand_law.py``).

Frequency law. In a transition the tail steers wholly to one side, so a stage's
differential output slews at I_T/C, where C is the capacitance of one tap node, and a
stage's delay is C·V_sw/I_T with V_sw the single-ended peak-to-peak swing of a tap:

.. math::

   f = \frac{I_T}{6 \, C \, V_{sw}} ,

which is the statement of work's f = 2·I_D/(N·C_L·V_swing) with N = 3, I_D = I_T/2 and
a differential swing of 2·V_sw. I_T is a tail's current at the balanced operating
point, V_sw and f come from a transient of the ring core, and C is the imaginary part
of the admittance that a small AC source on tap0 sees at the ring frequency, with the
other taps held at the balanced level, over 2πf.

MI1's drop. In weak inversion, with each parameter taken from the 27 °C operating
point (threshold and its slope between 26 and 28 °C, n from I/(g_m V_T), and the
exponent m of I_0 fitted to the kit's gate-voltage slope at 27 °C) and held constant,

.. math::

   V_{GS}(T) = V_{th}(T_0) + k (T - T_0) + n V_T \ln\frac{I}{I_0(T)}, \qquad
   I_0(T) = I_0(T_0) \left(\frac{T}{T_0}\right)^m .

The kit's subthreshold current at a fixed gate drive falls with temperature faster
than its threshold shows, so m is negative. Held constant, I_0 gives a drop at 120 °C
far too low (see the table).

MI2 taking over. MI2's gate-source voltage is MI1's drop plus vbn less nb, and its
current subtracts from MM1's:

.. math::

   I_{ref} - I_{MM1} = r \, I_{MM1} \left(1 - e^{-V_{nb}/V_T}\right)
   = I_{MI2}\big(V_{MI1} + V_{MM1}(I_{MM1}) - V_{nb}\big), \qquad
   r = \frac{(W/L)_{MI3}}{(W/L)_{MM1}} .

MI2 takes over from MI3's mirror share where its current at nb = 3V_T falls to
r·I_ref/(1 + r).

.. list-table:: Hand laws against ngspice at tt (reference held at 148.8 nA, its 27 °C value)
   :header-rows: 1

   * - figure
     - hand
     - ngspice
     - ratio
   * - frequency, C of tap0 with tap3 held (10.05 fF), I_T 119.1 nA, V_sw 488 mV
     - 4.046 MHz
     - 5.382 MHz
     - 0.75
   * - frequency, C with tap3 in antiphase (11.83 fF)
     - 3.438 MHz
     - 5.382 MHz
     - 0.64
   * - MM1 current at 0 °C, mirror share
     - 102.6 nA
     - 113.9 nA
     - 0.90
   * - MI1's drop at 0 °C
     - 230.4 mV
     - 229.7 mV
     - 1.00
   * - MI1's drop at 120 °C
     - 62.97 mV
     - 61.19 mV
     - 1.03
   * - MI1's drop at 120 °C, I_0 held constant
     - 22.33 mV
     - 61.19 mV
     - 0.37
   * - MI2's takeover (nb at 3V_T)
     - −35.5 °C
     - −33.0 °C
     - 
   * - MM1 current at 0 °C, branch law
     - 114.1 nA
     - 113.9 nA
     - 1.00
   * - MM1 current at 120 °C, branch law
     - 145.2 nA
     - 148.1 nA
     - 0.98

.. list-table:: Parameters at 27 °C, per unit device
   :header-rows: 1

   * - device
     - V_th (mV)
     - k (mV/K)
     - n
     - m
     - body slope g_mbs/g_m
   * - MI1
     - 482.1
     - −0.847
     - 1.30
     - −3.42
     - 0.218
   * - MM1
     - 446.2
     - −0.845
     - 1.48
     - −2.23
     - 0.218
   * - MI2
     - 545.8
     - −1.059
     - 1.78
     - −1.62
     - 0.238

The frequency law is about a quarter slow, because the loads are not fixed sources of
I_T/2 during an edge: at the low level a load carries the whole tail, so the tap that
is let go starts to rise faster than the law assumes. It still catches a factor of 2
or a wrong sign. The mirror share describes a state that this design reaches only
below about −30 °C. The branch law with MI2 limiting holds within a few percent; the
rest comes from holding the reference at its 27 °C value and n and MI2's body slope
constant.

Headroom and start-up
---------------------

The iref pin sits at vbn plus MI1's drop and keeps at least 0.235 V to vdd on the
tran bench, at fs and 0 °C, against the 0.15 V of the iref_headroom row (run:
``signoff run signoff/osc.toml`` at commit 06f54fb). vbp keeps at least 5.4 kT/q at ss
and 0 °C over the tran bench's window (``make -C study/margins`` at commit 06f54fb),
above the 4kT/q that keeps MSR saturated.

The tempco bench starts from the operating point at full supply. The tran bench ramps
vdd in 1 µs. The start-up aid pulls vbp down until MPR carries half the sink, and the
replica loop then raises vbp to within 1% of its level 13 to 17 µs after the ramp. The
ring starts once the load limit has fallen under the tail, and about 5 µs later the
amplitude has settled and the halves have locked. The specification sets no
start-up time. The project row lock_time holds lock_us, the time from the end of the
ramp to the first settled window, at 30 µs or less at every corner at 0, 27 and
120 °C. It is met with 14.9 to 23.1 µs, the longest at fs and 0 °C, where vbp
settles last (``doc/studies/margins.rst``, Start-up and lock time). The kick comes at
25 µs, after the slowest lock.

Tempco bench
------------

``benches/tempco.spice`` runs the ring core at 0, 20, 27, 40, 60, 80, 100 and 120 °C
in one ngspice process per corner. iref comes from a pfet_01v8_lvt mirror (4/8) on its
own 0.9 V supply, and each stage's two taps drive one input device of each of the
buffer's two gain stages and two interpolator-slice input pairs
(``benches/bench_cells.spice``). The tails of these pairs are nfet_01v8_lvt mirror
devices on the ring's vbn, as they will be in use
(design review, finding 18), and every device of the ring carries the junction areas
and perimeters of its drawn fingers (finding 20). A 20 nA, 20 ns kick into tap0 at
55 ns starts the ring. The post script (``python3 -m goolip.measure tempco``) takes
the rising zero crossings of tap0 − tap3, opens an 8-period window at the first
period whose amplitude differs from the one before by less than 0.5% and whose worst
tap phase error, read over three periods, differs from the reading one period earlier
by less than 0.1°, so that two halves still drifting towards antiphase never read as
locked. The window opens after the later of the two phase readings, and the run fails
when no such window fits in the 8 µs transient. The bench's kick pushes 20 nA into
tap0; with kick = −1 it draws 20 nA out of tap1 instead. A ring whose last period swings
less than 20 mV prints freq_mhz = 0, and then tc_ppm is computed with that zero, or
set to 10⁶ when the ring stops at 27 °C.

.. list-table:: Tempco bench on the schematic (run: ``signoff run signoff/osc.toml`` at commit 06f54fb), f in MHz
   :header-rows: 1

   * - corner
     - 0 °C
     - 20 °C
     - 27 °C
     - 40 °C
     - 60 °C
     - 80 °C
     - 100 °C
     - 120 °C
     - tc_ppm
   * - tt
     - 5.693
     - 5.870
     - 5.933
     - 6.023
     - 6.069
     - 6.025
     - 5.922
     - 5.790
     - 527.2
   * - ss
     - 5.620
     - 5.719
     - 5.776
     - 5.877
     - 5.966
     - 5.956
     - 5.877
     - 5.759
     - 498.3
   * - ff
     - 5.851
     - 6.063
     - 6.116
     - 6.176
     - 6.174
     - 6.099
     - 5.989
     - 5.879
     - 442.4

The row allows 600 ppm/°C and is met at tt, ss and ff. These are figures of the ring
core with copies of the buffer's inputs on its taps, fed by the bench's pfet mirror,
whose current moves with temperature and with the iref pin's voltage, and read within
8 µs of the start. The oscillator itself, with its buffer, the slice load and 40 fF on
clk, fed a constant 150 nA from a 1 µs supply ramp, comes close to the row at ff:

.. list-table:: The oscillator on a constant 150 nA, f in MHz over the first settled 10 periods after 36 µs
   :header-rows: 1

   * - corner
     - 0 °C
     - 20 °C
     - 27 °C
     - 40 °C
     - 60 °C
     - 80 °C
     - 100 °C
     - 120 °C
     - tc_ppm
   * - tt
     - 5.968
     - 6.064
     - 6.102
     - 6.154
     - 6.149
     - 6.072
     - 5.945
     - 5.775
     - 518.2
   * - ss
     - 5.976
     - 6.052
     - 6.066
     - 6.098
     - 6.119
     - 6.068
     - 5.949
     - 5.802
     - 436.2
   * - ff
     - 6.013
     - 6.170
     - 6.198
     - 6.235
     - 6.191
     - 6.071
     - 5.935
     - 5.795
     - 592.1

Run: ``signoff sim signoff/osc.toml tran --schematic --corner tt,ss,ff --at
temp=0,20,27,40,60,80,100,120`` on a copy of commit 4556cba whose tran bench feeds
iref from a 150 nA current source through a 0 V sense source in place of the mirror
and runs to 51 µs, with the post script reading the supply through that source; each
run folder read with ``python3 -m goolip.measure tran 3.6e-5`` and the figures put
through ``goolip.measure.box_coefficient``. Read over the first settled window after the kick
at 25 µs the ff figure is 570.4 ppm/°C, and over the first settled window after 44 µs
593.6.

The stretch row's 250 ppm/°C is missed at all three. The frequency rises about 7% from
0 to 60 or 80 °C and falls 2 to 5% from there to 120 °C, because the branch's share
falls steeply when cold and is nearly gone when hot (``doc/studies/stage_lock.rst``).
With the 2.5 µm tails of commit 75021d4 the bench gave 542.0, 664.3 and 514.6 ppm/°C,
and wider tails fit the branch's rise better at ss (``doc/studies/margins.rst``,
Tails, frequency and supply). With 2.6 µm tails the bench gave 553.9, 551.5 and 470.2
ppm/°C but the settled reading below reached 601.5 at ss, so the design takes 2.65 µm.
The window opens 1.5 to 3 µs after the start, while vbp still settles through the
replica loop. Read at the end of a 24 µs run at a 2 ns step the figures are 558.9,
552.3 and 460.3 ppm/°C (``python3 settling.py candidates/chosen.toml chosen box`` in
``study/stage_lock`` at commit 06f54fb), and the solver's time step alone moves the tt
figure by about 100 ppm/°C (``doc/studies/stage_lock.rst``, Settling of the tempco
bench). Before commit 75021d4 the halves did not lock and the bench gave 830.0, 463.3
and 666.8 ppm/°C (commit 5ee77ae), with steps where the lock state changed. These are
schematic figures. The extracted run comes with the layout in part 3, where the tap
wiring adds capacitance and will lower every frequency.

On the first bench, the frequency change for a 10 mV rise of one flavour's threshold
magnitude at tt and 27 °C was −1.5% for nfet_01v8_lvt, +0.3% for nfet_01v8 and −0.6%
for pfet_01v8_lvt (run: ``make -C study/compensation_structure`` at commit 27be995).
Mismatch is simulated in the mc bench below.

Tran bench
----------

``benches/tran.spice`` runs the oscillator at every corner and at 0, 27 and 120 °C,
one ngspice process a point. vdd ramps from 0 to 0.9 V in 1 µs, iref comes from the
same pfet_01v8_lvt mirror as in the tempco bench, clk drives 40 fF to vss and each
tap pair drives two interpolator-slice input pairs. The ring starts by itself and
locks within 23.1 µs of the ramp at every point, so a 20 nA, 20 ns kick comes at
25 µs and the run ends at 32 µs, with a largest time step of 2 ns. The bench's kick
pushes into tap0; the second kick (parameter kick = −1) draws out of tap1 and runs at
tt 27 °C, ss 0 °C and ff 120 °C (rows ``tap_phase_kick_tt``, ``_ss`` and ``_ff``).
The post script (``python3 -m goolip.measure tran 2.503e-5 1e-6``) opens a 10-period
window on tap0 − tap3 after the kick with the tempco bench's settle rule and takes
every figure but lock_us from that window:

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - freq_mhz
     - rising crossings of clk at vdd/2: their count less one over their span
   * - duty_pct
     - mean over the complete cycles of the high time at vdd/2 over the period
   * - phase_error_deg
     - the six taps' rising crossings of their own mid-levels, in time order; the
       largest \|spacing × 360 / T − 60\| over every period of the window
   * - idd_ua
     - mean of the current into vdd plus the current delivered into iref
   * - clk_high_v, clk_low_v
     - as defined under clk load and levels
   * - iref_headroom_v
     - vdd less the highest level of the iref pin
   * - fft_freq_mhz, fft_error_pct
     - clk resampled onto a uniform grid over the same window, Hann window, numpy
       FFT, parabolic interpolation of the log magnitude at the peak; the error is
       taken against freq_mhz
   * - lock_us
     - time from the end of the supply ramp (1 µs) to the start of the first settled
       window after it, found by the same settle rule; a ring that is stopped at the
       end of the run gives the whole run after the ramp

A stopped ring or a stopped clk prints every figure, with values that fail their
rows (freq_mhz = 0, phase error 60°, duty 0 or 100%, FFT error 100%), so the run is
judged instead of voided.

.. list-table:: Tran bench on the schematic (run: ``signoff run signoff/osc.toml`` at commit 06f54fb)
   :header-rows: 1

   * - corner
     - °C
     - f (MHz)
     - phase error (°)
     - duty (%)
     - supply (µA)
     - lock_us
   * - tt
     - 0 / 27 / 120
     - 5.906 / 6.060 / 5.809
     - 0.13 / 0.13 / 0.16
     - 49.8 / 50.8 / 51.7
     - 0.997 / 1.077 / 1.264
     - 18.1 / 17.0 / 18.0
   * - ss
     - 0 / 27 / 120
     - 5.884 / 6.007 / 5.826
     - 0.33 / 0.12 / 0.19
     - 47.2 / 49.3 / 50.9
     - 0.936 / 1.034 / 1.214
     - 19.0 / 18.8 / 18.2
   * - ff
     - 0 / 27 / 120
     - 5.966 / 6.192 / 5.869
     - 0.05 / 0.09 / 0.11
     - 51.2 / 51.2 / 51.6
     - 1.024 / 1.126 / 1.466
     - 16.9 / 16.0 / 17.2
   * - sf
     - 0 / 27 / 120
     - 5.391 / 5.645 / 5.183
     - 0.09 / 0.05 / 0.13
     - 48.9 / 50.5 / 51.0
     - 0.993 / 1.083 / 1.205
     - 14.9 / 15.2 / 16.3
   * - fs
     - 0 / 27 / 120
     - 6.179 / 6.295 / 6.332
     - 0.63 / 0.41 / 0.14
     - 54.7 / 50.3 / 52.6
     - 0.926 / 1.045 / 1.425
     - 23.1 / 21.2 / 18.5

With the second kick the phase error is 0.11° at tt and 27 °C, 0.28° at ss and 0 °C
and 0.15° at ff and 120 °C. The frequency row (6.060 MHz at tt and 27 °C) and the
supply row (at most 1.126 µA at 27 °C, at ff, against 1.2 µA) are met. The supply
row applies at 27 °C only. At 120 °C leakage lifts the supply to 1.47 and 1.43 µA at
ff and fs. The tap phase row is met with at most 0.33° at tt, ss and ff, and the duty
row with 47.2 to 54.7% at all 15 points. clk sits at the rails at every point
(clk_high at least 0.89999 V, clk_low at most 0.36 mV), the iref pin keeps at least
0.235 V to vdd (fs, 0 °C), the lock time is at most 23.1 µs (fs, 0 °C), the stage
gain is at least 7.74 (gain bench, fs and 0 °C) and the FFT peak agrees with the
crossing frequency within 0.18%. With 4 fF of wiring on every tap the frequency at tt
and 27 °C falls to 4.177 MHz (see Wiring margin).

Supply by consumer
------------------

``study/margins/oscillator.py`` with ``consumers=1`` gives every device that connects
to vdd its own supply node, joined to vdd by a 0 V source, and reads each source's
mean current over the tran bench's window. The shares add up to the bench's idd_ua
within 0.01 nA. The study's runs read 1.088 and 1.127 µA where signoff's tran bench
reads 1.077 and 1.126 µA, because signoff selects ngspice's HSPICE compatibility
mode.

.. list-table:: Supply at 27 °C by consumer in nA (run: ``make -C study/margins`` at commit 06f54fb, ``consumers.txt``)
   :header-rows: 1

   * - consumer
     - tt
     - ff
   * - ring stages (three tails)
     - 377.7
     - 393.5
   * - replica (MNR, MPR)
     - 17.1
     - 17.4
   * - replica loop (MRG, MRH)
     - 34.5
     - 36.0
   * - start-up aid (MRJ, MUP)
     - 9.2
     - 9.7
   * - buffer gain stages, load copies on stages 1 and 2
     - 108.2
     - 115.2
   * - buffer gain stages on stage 3
     - 54.1
     - 57.6
   * - first inverters, load copies
     - 13.7
     - 17.6
   * - first inverters on stage 3
     - 25.6
     - 28.4
   * - second inverters
     - 16.8
     - 19.0
   * - C-element
     - 47.3
     - 45.3
   * - output inverter
     - 234.8
     - 237.7
   * - iref
     - 148.8
     - 149.5
   * - total
     - 1087.7
     - 1126.9

The output inverter charges the 40 fF clk load, 219 nA at 0.9 V and 6.080 MHz by
hand against the 234.8 nA read at tt, the rest being its own drain capacitance and
crossover current. Together with the inverters and the C-element, the part of the
supply that follows the frequency is about 55 nA per MHz (``doc/studies/margins.rst``).

Wiring margin
-------------

Part 3 adds wiring to every tap. The frequency at tt and 27 °C with a capacitance
added from each tap to ground (run: ``make -C study/margins`` at commit 06f54fb,
``wiring.txt``):

.. list-table::
   :header-rows: 1

   * - added to each tap
     - 0 fF
     - 2 fF
     - 4 fF
     - 6 fF
   * - frequency (MHz)
     - 6.080
     - 5.004
     - 4.177
     - 3.526
   * - supply (µA)
     - 1.087
     - 1.017
     - 0.962
     - 0.916

The taps carry about 8.8 fF of their own, so 4 fF takes
away a third of the frequency. The design was to hold 5.5 MHz with 4 fF a tap, and
it holds 4.177 MHz. Wider tails raise the frequency about twice as fast as the
current, but the supply on the schematic follows the frequency. With 2.9 µm tails on
the design of commit 7e0d9e2 the oscillator holds 5.079 MHz with 4 fF and draws 1.235 µA at ff and 27 °C without the
wiring, and with one pair device a side as well it holds 5.586 MHz and draws
1.286 µA, both over the 1.2 µA row. The case stays open (``goolip:case:wiring_margin``,
``doc/studies/margins.rst``).

Gain bench
----------

``benches/gain.spice`` holds the oscillator at its balanced operating point (the
closed ring's DC solution, with the same loads as the tran bench) and drives a 1 nA
AC current between tap3 and tap0. The post script takes stage 2's gain,
(v(tap1) − v(tap4)) / (v(tap0) − v(tap3)), at 100 Hz and fails a negative real part.
The stage_gain row (at least 2.5, at every corner at 0, 27 and 120 °C) is met with
9.31 at fs and 0 °C as the least and 39.2 as the greatest (run: ``signoff sim
signoff/osc.toml gain --schematic`` at commit 75021d4). With the stage of commit 9331798, at tt and 27 °C, the bench's
38.57 equals gm of MD2P over the conductance at its drain (gds of MD2P plus MP2N's gds
degenerated by MN2N's diode) from the operating point, also 38.57 (run:
``make -C study/gain_check`` at commit 9331798, which gives ngspice the same HSPICE
setting as signoff; ``tests/test_gain_check.py`` repeats it in CI).

Monte Carlo
-----------

``benches/mc.py`` is a command bench that signoff runs for 40 seeds at tt and 27 °C.
signoff's header turns the kit's mismatch on (every device draws its own threshold,
oxide, voff and nfactor offsets). The kit's mc section holds the global threshold
terms at zero, so the script draws them for each seed with numpy from the seed
(design review, finding 5) and sets them after the models:

.. list-table:: Global terms drawn per seed
   :header-rows: 1

   * - term
     - sigma
   * - sw_vth0_sky130_fd_pr__nfet_01v8_mc
     - 6 mV
   * - sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc
     - 6 mV
   * - sw_vth0_sky130_fd_pr__pfet_01v8_mc
     - 9 mV
   * - sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc
     - 23 mV

The sigmas are those of the kit's statistics block (continuous/models_global.spice).
The kit's pfet_01v8_lvt model adds its term twice in delvto, so that flavour's global
shift acts about twice over. We keep the kit's model as it is, which overstates the
pfet_01v8_lvt spread. Poly and active CD and the oxide terms are not drawn. The deck
is the tran bench's circuit started from the operating point with the kick at 55 ns
and a 10.05 µs transient with a largest time step of 2 ns. With 5 µs, 12 of the 40
samples found no settled window once the settle rule also waited for the tap phase
(run: ``signoff sim signoff/osc.toml mc --schematic --samples 40`` at commit 75021d4).

The bench prints each sample's worst tap phase error beside its frequency and duty.
With the design of commit 06f54fb the 40 samples give sigma/mean 0.485 against the
row's 0.08 (``signoff sim signoff/osc.toml mc --schematic --samples 40`` at commit
8d77c52, with the 10.05 µs run). With a run of exactly 10 µs ngspice stopped on its last step (time step
too small, on a supply branch of the reference) in samples 3 and 35, in the HSPICE
compatibility mode that signoff selects, and those two gave no value. The ring stops
in samples 10, 31 and 35, and clk stops while the ring runs in samples 3, 28 and 29.
The 34 running samples spread from 5.06 to 9.72 MHz (sigma/mean 0.212), with
worst tap phase errors of 6.5 to 46.2° (sample 25, 5.68 MHz), and the duty lies
outside 40 to 60% in five of them (68.1% in sample 6). So clk does not run with the
halves locked in every sample. The replica loop's mirrors set the load limit against
the tail, and their offsets move the frequency by 4.5 to 12% a sigma at tt (design
review, finding 32). MP and MT of each stage set the tap spacing
(``doc/studies/stage_lock.rst``, Mismatch sensitivity). With the stage and buffer of
commit 94068c6 the figure was 0.443 over 39 samples, and at commit 5ee77ae, with the
triode tails, 0.237 with two stopped clocks.

Compensation direction
----------------------

The first draft's branch diverted a share that grows with temperature, and the
compensation-direction study (``doc/studies/compensation_direction.rst``, run
``make -C study/compensation`` at commit cbb5ea4) showed that this corrects the wrong
way for a ring at k near 1.5 with L = 2 µm loads, whose frequency falls 5080 ppm/°C at
a constant reference. The structure of commit 5ee77ae, with triode tails and k near
1, sped up with temperature, and its share grew. The tail-limited stage of commit
75021d4 slows at a fixed tail as its swing grows, so its branch's share falls with
temperature and the tails rise. The study's rules on transistor tails and on reading
the law from transient sweeps still hold, and the tempco bench follows them.

clk load and levels
-------------------

A user's clock net is a real load, and frequency and duty at vdd/2 cannot see a clk
that stops short of the rails: a 0.3 to 0.6 V clk reads 7.50 MHz and 50.0% duty.
The study is in ``doc/studies/clk_load.rst`` (run: ``make -C study/clk_load`` at
commit 7ae42a6). A minimum inverter (0.42/0.15 for both devices) reaches only 0.770 V
into 50 fF at ss and 0 °C, and at sf and 0 °C its duty fails from 10 fF on. An
inverter of nfet_01v8 0.63/0.15 and pfet_01v8 2.52/0.15 holds both levels and the
duty row at all fifteen points up to 100 fF.

The design and its benches follow these rules:

* clk drives at most 40 fF to vss, and every transient bench that contains the
  oscillator loads clk with 40 fF. At ff and 27 °C the supply row then closes up to
  a clk of about 9.7 MHz with the plan's budget, where 50 fF closes only up to about
  8.4 MHz. The limit may be raised to 50 fF once the built ring's ff frequency and
  supply figure show the room.
* The output inverter is at least nfet_01v8 0.63/0.15 with pfet_01v8 2.52/0.15.
* Two project rows are measured in the tran bench at every corner and at 0, 27 and
  120 °C:

  .. list-table::
     :header-rows: 1

     * - row
       - limit
       - figure
     * - clk_high
       - at least 0.81 V
       - the least, over the complete high phases in the window, of the mean of
         v(clk) over the middle half of the phase
     * - clk_low
       - at most 0.09 V
       - the greatest such mean over the complete low phases

  Phases run between the vdd/2 crossings of clk. A window with no complete cycle
  reports the maximum and the minimum of v(clk), so that a clk that never crosses
  vdd/2 fails the rows instead of voiding the run.

The tran bench holds both rows at 0.900 V and at most 0.37 mV at all 15 points on the
schematic (run: ``signoff sim signoff/osc.toml tran --schematic`` at commit 75021d4).
