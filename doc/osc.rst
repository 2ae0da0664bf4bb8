Oscillator
==========

The oscillator is a three-stage differential ring in 0.9 V sky130, biased from the
150 nA that flows into iref. Each stage is an nfet_01v8_lvt pair on a mirror tail,
loaded on each side by a diode-connected nfet_01v8_lvt from vdd to node x and a long
pfet_01v8_lvt from x to the output, with its gate on vbp. A replica half-stage sets
vbp. Two diodes beside the mirror input take a share of iref that grows with
temperature, so that the mirror current falls as the ring would otherwise speed up. A
buffer takes both clock edges from the crossings of stage 3's two outputs and drives a
rail-to-rail clk.

Two schematics are written by ``netlist/osc.py`` from ``design/osc_sizes.toml``: the
ring core (``cells/ring.spice``), which the tempco bench measures, and the oscillator
(``cells/osc.spice``), which is the ring core with the buffer and which the tran, gain
and mc benches measure. Neither is laid out yet (part 3). On the schematic the
oscillator meets the frequency, supply, clk level, headroom, gain and FFT rows, and
misses the tempco, tap phase, duty and spread rows, mostly because the two halves of
the ring do not lock (see Lock of the two halves). The structure was chosen among
three candidates in ``doc/studies/compensation_structure.rst``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd
     - supply
     - 0.9 V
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
       outputs of stages 1 to 3, tap3 to tap5 the negative ones)
   * - clk
     - output
     - buffered rail-to-rail clock, for a load of at most 40 fF to vss (osc cell only)
   * - vbn
     - output
     - mirror gate voltage for the interpolator's unit current cells

The ring core (cell ``ring``) has every pin but clk.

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
     - pair, drain at the output, source on the stage tail
   * - MN
     - nfet_01v8_lvt
     - 20/1
     - 16 per side
     - drain and gate at vdd, source and isolated p-well at x
   * - MP
     - pfet_01v8_lvt
     - 3.2/4
     - 4 per side
     - source and n-well at x, gate at vbp, drain at the output
   * - MNR
     - nfet_01v8_lvt
     - 13/1
     - 4
     - replica diode from vdd to xr, p-well at xr
   * - MPR
     - pfet_01v8_lvt
     - 5.8/4
     - 1
     - replica load from xr, gate and drain at vbp
   * - MSR
     - nfet_01v8_lvt
     - 3.2/4
     - 1
     - replica sink from vbp, gate at vbn
   * - MM1
     - nfet_01v8_lvt
     - 2/4
     - 8
     - mirror diode at vbn
   * - MT
     - nfet_01v8_lvt
     - 4.1/4
     - 6 per stage
     - stage tail, gate at vbn
   * - MI1
     - nfet_01v8_lvt
     - 8/1
     - 2
     - pass device from iref to vbn, gate at vdd
   * - MI2
     - nfet_01v8
     - 4.8/1
     - 1
     - diode at vbn
   * - MI3
     - nfet_01v8_lvt
     - 4/0.5
     - 4 strings of 4 in series
     - diode at vbn

MN and MNR are drawn as 16 units of 20 µm and 4 units of 13 µm. Until commit 5ee77ae
they were 80 and 13 units of 4 µm, with the same widths and ratio. The fewer units cut
the ring core from 576 to 192 devices and the tempco bench's time about threefold.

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
     - nfet_01v8, pfet_01v8
     - 0.42/0.15
     - 1 each
   * - gate_n, gate_p (C-element and its inverter)
     - nfet_01v8, pfet_01v8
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
little at ff and fs. The regular-threshold pair keeps the gain stage's low level
lower where the taps sit high. The 3.5/4 tail (about 24 nA at tt and 27 °C) keeps the
supply row at ff and 27 °C. The buffer's review (design review, findings 26 to 30)
showed three weaknesses that stay open: the margin between the gain stage's low level
and the first inverter's threshold is thin at fs and 120 °C and under mismatch (see
Monte Carlo), 2 fF of wiring on a gain stage output stops clk, because about 20 nA
charges it, and one device's mismatch moves the duty out of the row where the halves
lock. A stronger stage 3 buffer with lighter copies runs with that wiring but costs
tap balance (``doc/studies/buffer.rst``), so the buffer is sized again with the stage
change of finding 17.

Lock of the two halves
----------------------

The ring does not yet work as a differential ring. Its tails run in triode and
can sink about twice one load's limit, so each half of the ring (taps 0, 4 and 2, and
taps 3, 1 and 5) is a single-ended ring of three inverters, and the two halves are tied
only through the common tail nodes. They settle at a phase that depends on the
corner and the temperature, not at 180°: at tt and 27 °C the worst tap spacing is
51° from 60°, at ss and 0 °C 62°, and only at ff and 120 °C, where the tails
limit, 0.5° (run: ``make -C study/compensation_structure lock`` at commit
52e7a2d, probe ``base_design``). The tran bench of the oscillator gives 34 to 68°
at every point except ff and 120 °C (1.6°) and fs at 0 and 120 °C (4.6° and 0.6°)
(run: ``signoff run signoff/osc.toml`` at commit 5ee77ae). The halves lock where a stage's common-mode gain
at the balanced point is under 2, which holds only at 120 °C at tt and ff (gain
probe, same run). The specification allows 3°. The frequency also
jumps where the halves change their lock state, which is what now breaks the
tempco row (see the bench below). This is finding 17 of ``doc/design_review.rst``
and the pending case ``goolip:case:antiphase_lock``. The lock probe and what it
showed are in ``doc/studies/compensation_structure.rst``. The rest of this note
describes the ring as it is.

Regime
------

The ring works at the point where one load can just carry half of the tail. The
replica fixes the product of MP's capacity and the branch current (see the load law
below), and MNR, MPR and MSR are sized so that this limit is about 85 nA per side at
tt and 27 °C, while the tails could sink about 160 nA. At balance each side therefore
runs at its load's limit, so the gain at the balanced point is high (between 4.8 and 47
at the 15 corner and temperature points, from an AC probe of stage 1 with its inputs
held at the balanced level). When a stage switches, the side that turns on pulls its
output down to the tail, which sits in triode 35 to 60 mV above vss, and the side that
turns off charges to x at the load's limit. The swing is therefore about 0.6 V, close
to rail to rail. From 0 to 120 °C it grows 5% at tt and 16% at ss, and at ff it falls
above 90 °C.

The tails carry the load currents rather than set them, so their headroom rule from
the design review (4kT/q on every tail at ss and 0 °C) was replaced by two others.
This holds up to about 90 °C. At 120 °C the tail node rises to 0.24 to 0.36 V and the
tails limit, and at ff and 120 °C a stage carries 143.8 nA (design review,
finding 21).
The replica sink MSR sets the current and must stay saturated, so vbp keeps at least
4kT/q above vss. The tails must keep a capacity of about twice the load limit at every
corner, so that the low level stays near vss. When that margin is lost, as in a first
sizing at ff and 120 °C, the low level rises, the swing collapses and the frequency
jumps.

MP is 4 µm long because its drain swings over 0.6 V while the replica's MPR sits at
its own gate voltage, and with L = 2 µm the drain-induced barrier lowering made the
load current, and the frequency, rise about 10% more over temperature. MPR runs at a
higher current density than MP so that it stays saturated at ff and 120 °C, where
the threshold magnitude is lowest. MN is wide to keep vbp up at ss and 0 °C. MI1 only passes iref to the
mirror node, so that the reference pin and vbn are two nets; it drops 11.2 mV at
ss and 0 °C (design review, finding 24). MI3 is made of sixteen short devices in four series strings because its
share of iref, 28% at tt and 27 °C, enters the frequency directly. The strings keep
the short-channel threshold of one 0.5 µm device with four times its gate area.

.. list-table:: Balanced operating point (run: ``python3 study/compensation_structure/hand_law.py`` at commit 52e7a2d)
   :header-rows: 1

   * - figure
     - tt, 27 °C
     - ss, 0 °C
   * - I(MM1), all units
     - 103.8 nA
     - 112.4 nA
   * - I(MI3)
     - 42.1 nA
     - 33.3 nA
   * - I(MI2)
     - 4.0 nA
     - 3.4 nA
   * - I(MSR), replica current
     - 22.1 nA
     - 22.5 nA
   * - vbn
     - 0.352 V
     - 0.399 V
   * - iref pin
     - 0.353 V
     - 0.411 V
   * - vbp
     - 0.296 V
     - 0.098 V
   * - x
     - 0.680 V
     - 0.623 V
   * - tail
     - 0.060 V
     - 0.035 V
   * - taps
     - 0.494 V
     - 0.518 V

Temperature law
---------------

At a fixed reference current this ring speeds up with temperature, by 20 to 30% from
0 to 120 °C (candidate 2 of the study, without the diverting diodes). The swing is
bounded by the rails and grows only a little, while the charging current grows with
the sink's and MP's drain-voltage dependence and with the tails' headroom. The
compensation therefore runs the way the reference paper's Eq. 7 does: the branch
takes a share of iref that grows with temperature, and the mirror current, the
replica current and the load limit fall with it.

Load law. With the subthreshold currents of the reference paper's Eqs. 1 and 2, MN's
source sits at

.. math::

   V_x = V_{DD} - V_{thN} - n V_T \ln\frac{I}{I_{0N}}, \qquad I_{0N} = K_N (W/L)_N V_T^2 ,

and MP, with its gate at vbp, can carry
:math:`I_{cap} = I_{0P} \exp\big((V_x - V_{bp} - |V_{thP}|)/(n V_T)\big)`. The replica
sets vbp with the same two devices at the replica current :math:`I_R`, so that

.. math::

   I_{cap} \cdot I = \rho_N \rho_P I_R^2 , \qquad \rho_N = \frac{(W/L)_{MN}}{(W/L)_{MNR}},
   \quad \rho_P = \frac{(W/L)_{MP}}{(W/L)_{MPR}} .

The thresholds cancel where the n and p thresholds move together, that is at tt, ss
and ff. At sf and fs they move apart and the load limit is 76 and 95 nA against
85 nA at tt (design review, finding 22). The most current one load can give is
:math:`\sqrt{\rho_N \rho_P}\, I_R`. With :math:`\rho_N = 80/13` and
:math:`\rho_P = 4 \cdot 3.2/5.8` that is 3.69 times I_R.

Load voltage. The high level of a tap is the x node of a load that carries almost
nothing, and, in the manner of the reference paper's Eq. 6,

.. math::

   \frac{\partial V_x}{\partial T} = -\frac{\partial V_{thN}}{\partial T}
     - n \frac{k_B}{q} \ln\frac{I}{I_{0N}} ,

where the logarithm is negative at the small current of the off side. Both terms are
positive, so the high level rises with temperature. The low level sits on the starved
tail, near vss, so the swing follows the high level and grows from about 0.60 V to
0.63 V at tt (0.48 V at ff and 120 °C, where the tail starts to lift the low level).
The paper's load is hung with MP's gate at ground, and its output voltage is the
difference of two gate-source voltages, which Eq. 6 trims flat by the size ratio. In
our load the replica fixes MP's gate instead, so the two thresholds appear as a sum
in vbp and cancel only in the load law above.

Branch law. MI2 and MI3 are diodes on vbn beside MM1, so each takes the share

.. math::

   \frac{I_{MI}}{I_{MM1}} = \frac{(W/L)_{MI}}{(W/L)_{MM1}}
     \exp\left(-\frac{\Delta V_{th}}{n V_T}\right),

where :math:`\Delta V_{th}` is the threshold difference to MM1 at equal current
density (short-channel for MI3, flavour for MI2). The share grows as V_T grows, and
:math:`I_{MM1} = I_{ref}/(1 + \sum I_{MI}/I_{MM1})` falls. Taking n and both offsets
from the 27 °C operating point and holding them constant gives:

.. list-table:: Hand laws against ngspice operating points, tt (run: ``python3 study/compensation_structure/hand_law.py`` at commit 52e7a2d)
   :header-rows: 1

   * - figure
     - hand
     - ngspice
   * - n of an MM1 unit at 0.35 V
     - 1.457 (from a 1 mV gate step)
     -
   * - ΔVth of MI3 (4/0.5) against MM1 (2/4)
     - 60.1 mV
     -
   * - ΔVth of MI2 (nfet_01v8 4.8/1) against MM1
     - 129.6 mV
     -
   * - I(MM1) change, 27 to 0 °C
     - +5.1%
     - +5.5%
   * - I(MM1) change, 27 to 120 °C
     - −14.0%
     - −17.1%
   * - load limit at 27 °C, tap0 held at 0.1 V
     - 81.3 nA (3.69 × 22.0 nA)
     - 85.3 nA

The hand law has the right sign and is within a fifth of the simulated change, close
enough to catch a factor of 2. The offsets are not quite constant (MI3's shrinks by
about 3 mV from 0 to 120 °C), which is why the hand law falls a little less at the hot
end than ngspice.

Headroom and start-up
---------------------

The iref pin sits at vbn plus MI1's drop, 0.35 V at tt and 27 °C and 0.41 V at ss and
0 °C. In the tran bench it keeps at least 0.470 V to vdd, at fs and 0 °C, against
the 0.15 V of the iref_headroom row (run: ``signoff run signoff/osc.toml`` at commit
5ee77ae). vbp at ss and 0 °C was 98 mV at balance and 100 mV at its lowest during
oscillation, above 4kT/q (94 mV), with 80 units of MN (``hand_law.py`` at commit
52e7a2d). The ring started from the kick at every one of the 24 tempco points, the 15
study points and the 15 tran points.

The bias nodes carry large gate areas (about 410 µm² on vbn and 330 µm² on vbp), fed
by 150 nA and 22 nA. From a 2 µs supply ramp the first full cycle comes 15.6 µs
after the ramp at ss and 0 °C and 2.1 µs after it at ff and 120 °C (design review,
finding 23, the reviewer's run). The tempco bench therefore starts from the
operating point at full supply instead of ramping it. The specification sets no
start-up time. The tran bench starts from a 1 µs ramp and kicks the ring at 20 µs.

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
period whose amplitude differs from the one before by less than 0.5%, and fails the
run when no such window fits in the 8 µs transient. A ring whose last period swings
less than 20 mV prints freq_mhz = 0, and then tc_ppm is computed with that zero, or
set to 10⁶ when the ring stops at 27 °C.

.. list-table:: Tempco bench on the schematic (run: ``signoff run signoff/osc.toml`` at commit 5ee77ae), f in MHz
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
     - 6.259
     - 6.272
     - 6.281
     - 6.323
     - 6.311
     - 6.243
     - 5.795
     - 5.698
     - 830.0
   * - ss
     - 5.664
     - 5.754
     - 5.773
     - 5.773
     - 5.739
     - 5.748
     - 5.702
     - 5.452
     - 463.3
   * - ff
     - 6.930
     - 6.966
     - 6.967
     - 6.750
     - 6.487
     - 6.448
     - 6.409
     - 6.443
     - 666.8

The row allows 600 ppm/°C: it is met at ss and missed at tt and ff, and the
stretch row's 250 ppm/°C is missed at all three. The steps, 7% at tt between 80 and
100 °C and 7% at ff between 27 and 60 °C, are where the two halves of the ring
change their lock state, and they set the figure. Between the steps the frequency
moves by about 1%. At commit 36b9f68, with 80 units of MN and the previous buffer
input in the tap load, the bench gave 870.1, 438.3 and 687.2 ppm/°C. The first
bench, with ideal tails under the tap loads and no junction areas, gave 72.7, 225.6
and 298.8 ppm/°C (commit 27be995) and hid the steps.
These are schematic figures. The extracted run comes with the layout in part 3,
where the tap wiring adds capacitance and will lower every frequency.

On the first bench, the frequency change for a 10 mV rise of one flavour's threshold
magnitude at tt and 27 °C was −1.5% for nfet_01v8_lvt, +0.3% for nfet_01v8 and −0.6%
for pfet_01v8_lvt (run: ``make -C study/compensation_structure`` at commit 27be995).
Mismatch is simulated in the mc bench below.

Tran bench
----------

``benches/tran.spice`` runs the oscillator at every corner and at 0, 27 and 120 °C,
one ngspice process a point. vdd ramps from 0 to 0.9 V in 1 µs, iref comes from the
same pfet_01v8_lvt mirror as in the tempco bench, clk drives 40 fF to vss and each
tap pair drives two interpolator-slice input pairs. The bias nodes take up to about
16 µs to settle at ss and 0 °C (finding 23), so a 20 nA, 20 ns kick into tap0 comes
at 20 µs and the run ends at 26 µs. The post script (``python3 -m goolip.measure
tran``) opens a 10-period window on tap0 − tap3 with the tempco bench's settle rule
and takes every figure from that window:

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

A stopped ring or a stopped clk prints every figure, with values that fail their
rows (freq_mhz = 0, phase error 60°, duty 0 or 100%, FFT error 100%), so the run is
judged instead of voided.

.. list-table:: Tran bench on the schematic (run: ``signoff run signoff/osc.toml`` at commit 5ee77ae)
   :header-rows: 1

   * - corner
     - °C
     - f (MHz)
     - phase error (°)
     - duty (%)
     - supply (µA)
   * - tt
     - 0 / 27 / 120
     - 6.411 / 6.434 / 5.862
     - 55.3 / 53.3 / 34.3
     - 56.6 / 55.3 / 46.5
     - 1.111 / 1.132 / 1.126
   * - ss
     - 0 / 27 / 120
     - 5.638 / 5.672 / 5.681
     - 68.0 / 65.3 / 56.5
     - 39.9 / 39.2 / 58.3
     - 1.005 / 1.048 / 1.074
   * - ff
     - 0 / 27 / 120
     - 7.134 / 7.143 / 6.436
     - 52.1 / 53.4 / 1.6
     - 53.3 / 53.7 / 51.3
     - 1.180 / 1.190 / 1.451
   * - sf
     - 0 / 27 / 120
     - 5.703 / 5.523 / 5.898
     - 55.9 / 59.8 / 56.7
     - 49.6 / 53.3 / 55.6
     - 1.020 / 1.000 / 1.073
   * - fs
     - 0 / 27 / 120
     - 6.534 / 6.673 / 7.827
     - 4.6 / 48.8 / 0.6
     - 55.9 / 47.4 / 56.0
     - 1.085 / 1.164 / 1.605

The frequency row (6.434 MHz at tt and 27 °C) and the supply row (at most 1.190 µA,
at ff and 27 °C, against 1.2 µA) are met. The supply row applies at 27 °C only; at
120 °C leakage lifts the supply to 1.45 and 1.61 µA at ff and fs. clk sits at the
rails at every point (clk_high 0.900 V, clk_low at most 0.4 mV), the iref pin keeps
at least 0.470 V to vdd (fs, 0 °C) and the FFT peak agrees with the crossing
frequency within 0.19% (sf, 27 °C).

The tap phase row fails wherever the halves do not lock, and the duty row fails at ss
at 0 and 27 °C (39.9 and 39.2%). Where the halves do not lock, stage 3's crossings sit
low in the swing, where the buffer's pairs hardly conduct, so the buffer fires late
and unevenly on the rising taps (design review, finding 29). Where the halves lock
(ff and 120 °C, fs at 0 and 120 °C) the duty is 51.3 to 56.0%, which is the buffer's
own error at those points.

Gain bench
----------

``benches/gain.spice`` holds the oscillator at its balanced operating point (the
closed ring's DC solution, with the same loads as the tran bench) and drives a 1 nA
AC current between tap3 and tap0. The post script takes stage 2's gain,
(v(tap1) − v(tap4)) / (v(tap0) − v(tap3)), at 100 Hz and fails a negative real part.
The stage_gain row (at least 2.5, at every corner at 0, 27 and 120 °C) is met with
4.68 at fs and 120 °C as the least and 46.8 at sf and 27 °C as the greatest (run:
``signoff run signoff/osc.toml`` at commit 5ee77ae). At tt and 27 °C the bench's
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
and a 5 µs transient.

At commit 5ee77ae the 40 samples give sigma/mean 0.237 against the row's 0.08. clk
stops in samples 21 and 23 while the ring runs (run: ``signoff run signoff/osc.toml``):
the output of one gain stage does not fall below the next inverter's threshold
(0.39 and 0.42 V at its lowest), so one input of the C-element never moves. The other
38 samples run at 5.68 to 7.08 MHz with sigma/mean 0.047. Three buffer changes tried
on samples 21, 23, 1 and 2 (a stacked nfet in the first inverters, a three times
wider pfet there, a pfet_01v8_lvt there) each stopped a different pair of samples, so
no margin was found that covers them all. The duty of the 40 samples spreads from
27% to 100%. The stopped clocks are a weakness of the buffer that stays open with the
spread row.

Compensation direction
----------------------

The first draft's branch diverted a share that grows with temperature, and the
compensation-direction study (``doc/studies/compensation_direction.rst``, run
``make -C study/compensation`` at commit cbb5ea4) showed that this corrects the wrong
way for a ring at k near 1.5 with L = 2 µm loads, whose frequency falls 5080 ppm/°C at
a constant reference. That ring works in a different regime from the one above. With
long loads, a saturated replica and k near 1 at balance the drift changes sign, and
the growing share is the right direction again. The study's rules on transistor tails
and on reading the law from transient sweeps still hold, and the tempco bench follows
them.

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

The tran bench holds both rows at 0.900 V and at most 0.4 mV at all 15 points on the
schematic (run: ``signoff run signoff/osc.toml`` at commit 5ee77ae).
