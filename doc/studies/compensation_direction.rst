Compensation direction
======================

The goolip oscillator takes its tail current I_T from the fixed 150 nA that
flows into iref. The compensation branch (MI1 to MI3) sits between iref and the
mirror diode MM1. In the plan, MI2 diverts a share of iref that grows as
thresholds fall with temperature, so that the current left for MM1, and so
I_T, falls as the chip warms (the architecture note, Circuit, Bias).

Review case 1 (compensation direction) claims that this is the wrong way round
for the replica-biased load. With k fixed and every device in weak inversion,
the case argues that the swing scales with kT/q, so f is proportional to
I_T/(C_L·T), and a flat frequency needs I_T to rise by 44% from 0 to 120 °C.
We checked three things at tt:

* how the ring frequency moves with temperature at a constant tail current
* which tail current law holds the frequency flat
* which way the planned branch moves I_T, and what a branch that moves it the
  other way would cost in share and in mismatch


Hand law
--------

If f is proportional to 1/T at constant I_T, the frequency relative to 27 °C
is 300.15/(T + 273.15). That is 1.099 at 0 °C and 0.763 at 120 °C, a box
coefficient of 2800 ppm/°C against the 600 ppm/°C row. Holding f flat then
needs I_T(120 °C)/I_T(0 °C) = 393.15/273.15 = 1.44. These figures are
arithmetic only.


Study circuit
-------------

``study/compensation/ring_cells.inc`` holds the stage, the replica and the
tail mirror. The stage follows the architecture note, with an nfet_01v8_lvt
pair and, per side, a diode MN from vdd to node x and a load MP from x to the
output with its gate at vbp. Each output carries an explicit 10 fF on top of the
device capacitance. A 20 nA, 20 ns current pulse into stage 1's positive
output starts the ring.

=======  =============  ========  =====================================
device   type           W/L (µm)  units and bulk
=======  =============  ========  =====================================
MD       nfet_01v8_lvt  0.84/0.5  1, two fingers, bulk at vss
MN       nfet_01v8_lvt  2/0.5     4 per side, isolated p-well tied to x
MP       pfet_01v8_lvt  2/2       3 per side, n-well tied to x
MN, rep  nfet_01v8_lvt  2/0.5     2, isolated p-well tied to its source
MP, rep  pfet_01v8_lvt  2/2       1, gate and drain at vbp
tail     nfet_01v8_lvt  2/4       2 per tail, and 2 in the input diode
=======  =============  ========  =====================================

The replica carries I_T/4 from an ideal sink. In weak inversion MN and MP share
node x, so the product of MP's current capacity and the branch current is set
by sizes alone, I_cap·I = 3·2·(I_T/4)². At the balanced branch current I_T/2
this gives k = 1.5, as planned. MP is 2 µm long to keep drain-induced barrier
lowering from moving k with temperature.

Each temperature runs 16 µs with a 1 ns maximum step. The frequency is taken
from ten rising crossings of the stage 1 differential output after 10 µs. The
period over the first five of them differs from the last five by 0.14% or
less at every point, so the amplitude has settled.


Frequency at constant tail current
----------------------------------

We ran two rings in one deck. Ring A has ideal 100 nA tails, as a first reading
of "constant tail current". Ring B has tail devices mirrored from a diode fed
by a constant 100 nA, which is what a constant reference gives in silicon.

Ring B, mirror tails from a constant 100 nA. Run: ``make -C study/compensation``
(``ring_const_tail.spice``, figures ``mirror_*`` and ``hand_ratio_*``).

======  =======  =====  ========  ==============  ==========  =================  ========
T (°C)  f (MHz)  f/f27  hand 1/T  mean tail (nA)  swing (mV)  tail minimum (mV)  vbp (mV)
======  =======  =====  ========  ==============  ==========  =================  ========
0       6.10     1.100  1.099     88.1            142         62                 112
20      5.76     1.039  1.024     91.8            161         84                 175
27      5.54     1.000  1.000     92.6            168         92                 197
40      4.97     0.897  0.958     93.8            192         106                238
60      4.07     0.734  0.901     95.4            244         128                299
80      3.40     0.613  0.850     96.7            302         151                359
100     2.95     0.532  0.804     97.7            358         174                418
120     2.72     0.491  0.763     98.6            389         202                477
======  =======  =====  ========  ==============  ==========  =================  ========

The box coefficient of ring B is 5080 ppm/°C, against 2800 ppm/°C from the
hand law. The ring oscillates at every temperature. The swing is the
peak-to-peak level of one output. vbp stays above 4kT/q (94 mV at 0 °C), so
the replica sink keeps its headroom at tt.

The frequency falls with temperature, as the case says, but much faster than
1/T at the hot end. The premise that every signal voltage scales with kT/q does
not hold here. The single-ended swing grows from 142 to 389 mV, 2.7 times,
where kT/q grows 1.44 times. The replica law explains why the stage leaves its
small-signal range. At a branch current I, MP can carry k·(I_T/2)²/I, which is
0.375·I_T when one side takes the whole tail. A branch can only carry all of
I_T if k is 4 or more, while a gain of 2.5 needs k of 1.8 or less (design
review, Serious, finding 1). Every sizing that oscillates therefore clips, and
its swing is set by large-signal limits of the stack, which move with the
thresholds. The agreement at 0 °C
(1.100 against 1.099) is partly a coincidence, because the tails there deliver
only 88 nA on average while they touch triode at the bottom of the swing. Per
unit of mean tail current, the 0 °C ratio is 1.157.

Ring A, ideal 100 nA tails. Run: ``make -C study/compensation``
(``ring_const_tail.spice``, figures ``ideal_*``).

======  =======  =====  ==========  =================
T (°C)  f (MHz)  f/f27  swing (mV)  tail minimum (mV)
======  =======  =====  ==========  =================
0       1.95     0.975  673         -112
20      1.98     0.993  652         -70
27      2.00     1.000  644         -55
40      2.02     1.011  631         -28
60      2.07     1.036  605         18
80      2.13     1.065  573         67
100     2.19     1.095  542         115
120     2.26     1.133  507         164
======  =======  =====  ==========  =================

Ring A has a box coefficient of 1313 ppm/°C, with the frequency rising with
temperature. Its result is not physical. When a load clips, the ideal source
keeps pulling I_T and drags the tail node and the low output below vss, to
-112 mV at 0 °C, so the swing covers most of the supply. No transistor tail can
do this. Temperature benches of this stage must therefore use transistor tails.


Tail law that holds the frequency flat
--------------------------------------

``ring_ptat_tail.spice`` runs ring B again. First the tail reference is made
proportional to absolute temperature (100 nA times (T + 273.15)/300.15). Then,
at each temperature, secant steps on the reference scale find the current that
gives the 27 °C frequency again, to within 0.003%. The replica sink is scaled
with the reference in every run, as a mirror output would be, so that k stays
at 1.5.

Run: ``make -C study/compensation`` (``ring_ptat_tail.spice``, figures
``ptat_*`` and ``flat_*``).

======  ==========  ============  ==========  ============  =====================
T (°C)  PTAT scale  PTAT f (MHz)  PTAT f/f27  flat-f scale  flat-f mean tail (nA)
======  ==========  ============  ==========  ============  =====================
0       0.910       5.60          1.012       0.896         79.6
20      0.977       5.61          1.014       0.963         88.3
27      1.000       5.53          1.000       1.000         92.4
40      1.043       5.27          0.952       1.087         101.7
60      1.110       4.71          0.853       1.251         118.6
80      1.177       4.21          0.762       1.439         137.8
100     1.243       3.85          0.697       1.639         158.2
120     1.310       3.66          0.662       1.839         178.9
======  ==========  ============  ==========  ============  =====================

A tail current proportional to absolute temperature still leaves
2930 ppm/°C. The flat frequency needs the reference to grow 2.05 times from 0
to 120 °C (the mean tail current grows 2.25 times, because the tails starve
more at 0 °C). The hand figure was 1.44. The required law is also convex. It
rises 12% from 0 to 27 °C and 84% from 27 to 120 °C.


Direction of the branch
-----------------------

``branch_direction.spice`` builds the planned branch and a rearranged one side
by side, each with an ideal 150 nA into its own nref and its own MM1 (two
nfet_01v8_lvt 2/4 units, as in the tail mirror).

The architecture note does not say how MI1 is biased. We read the planned
branch as follows:

* MI1, nfet_01v8_lvt 1/10, is a diode on a fixed 5 nA drawn from nref by an
  ideal source
* MI2, nfet_01v8_lvt 1/0.5, has its gate on MI1's gate and its drain at nref
* MI3, nfet_01v8_lvt 5/2, is a diode from nref stacked on MM1

MI2 is short and MI1 is long, so MI2's threshold falls faster than MI1's
gate-source voltage, and MI2's share grows with temperature as the plan
intends.

The rearranged branch is a sketch, sized by hand in a few operating points so
that the MM1 current doubles from 0 to 120 °C. The sizing part will choose the
real one.

* MI1 and MI2 are two nfet_01v8 0.42/20 devices in series with a common gate,
  one long diode from nref to vss
* MI3, nfet_01v8_lvt 8/1, is a diode from nref stacked on MM1

nref is two gate-source drops (MI3 and MM1), which fall with temperature about
twice as fast as the long diode's single drop. The long diode's current, and
so its share, falls as the chip warms.

Run: ``make -C study/compensation`` (``branch_direction.spice``, figures
``planned_*`` and ``sketch_*``). Headroom is vdd - v(nref).

======  =================  ================  ====================  ================  ===============  ===================
T (°C)  planned share (%)  planned MM1 (nA)  planned headroom (V)  sketch share (%)  sketch MM1 (nA)  sketch headroom (V)
======  =================  ================  ====================  ================  ===============  ===================
0       10.2               129.7             -0.024                61.5              57.8             0.066
27      12.2               126.7             0.023                 50.3              74.5             0.097
120     19.2               116.2             0.182                 21.6              117.5            0.220
======  =================  ================  ====================  ================  ===============  ===================

The planned branch lowers the MM1 current by 10% from 0 to 120 °C, which adds
to the ring's own fall. The sketch raises it 2.03 times, close to the 2.05 the
ring needs. Both stacks leave less than the 0.15 V that the architecture note
asks at iref. The planned one puts nref above vdd at 0 °C, which matches the
design review (Serious, finding 4).

A branch that subtracts from a fixed iref can only make I_T grow by giving up
share. With no share left at 120 °C, a 2.05 times rise needs at least
1 - 1/2.05 = 51% at 0 °C. The sketch keeps 22% at 120 °C, so it needs 61%.


Ring on the sketched branch
---------------------------

``ring_sketch_tail.spice`` feeds ring B from the sketched branch. Ideal
current copies scale MM1's current by 1.3425, so that the tail reference is
100 nA at 27 °C. The replica sink takes a quarter of it.

Run: ``make -C study/compensation`` (``ring_sketch_tail.spice``, figures
``sketch_freq_*``, ``sketch_ratio_*``, ``sketch_tail_*`` and
``sketch_box_ppm``).

======  =======  =====  ==============
T (°C)  f (MHz)  f/f27  mean tail (nA)
======  =======  =====  ==============
0       4.99     0.893  69.9
20      5.50     0.984  87.0
27      5.59     1.000  92.7
40      5.65     1.012  103.0
60      5.51     0.986  117.8
80      5.20     0.931  131.4
100     4.87     0.872  143.4
120     4.61     0.826  154.0
======  =======  =====  ==============

The box coefficient is 1550 ppm/°C, 3.3 times better than at constant tail
current but still 2.6 times over the row. A diverted current that decays with
temperature gives a concave I_T, while the ring needs a convex one. The sketch
over-compensates at 0 °C and under-compensates at 120 °C.


Mismatch
--------

``branch_direction.spice`` also shifts each device's gate by 1 mV in turn and
prints the change of the MM1 current. Combined with the Pelgrom sigma of each
device, from the kit's matching constants (5.456 mV·µm for nfet_01v8_lvt,
3.356 mV·µm for nfet_01v8), this gives the sigma of I_T caused by the branch.

Run: ``make -C study/compensation`` (``branch_direction.spice``, figures
``slope_*`` and ``*_mirror_sigma_pct_*``). Slopes are in % of I_MM1 per mV of
threshold.

=======  ===========  ==========  ========  =====  =====  ======
branch   device       area (µm²)  σVt (mV)  0 °C   27 °C  120 °C
=======  ===========  ==========  ========  =====  =====  ======
planned  MI1          10          1.73      -0.33  -0.37  -0.48
planned  MI2          0.5         7.72      0.33   0.36   0.48
planned  MI3          10          1.73      0.00   0.00   -0.01
planned  MM1          16          1.36      0.00   0.00   -0.01
sketch   MI1 and MI2  16.8        0.82      0.60   0.46   0.20
sketch   MI3          8           1.93      -0.59  -0.45  -0.19
sketch   MM1          16          1.36      -0.69  -0.52  -0.23
=======  ===========  ==========  ========  =====  =====  ======

==========================  ====  =====  ======
σ(I_T)/I_T from the branch  0 °C  27 °C  120 °C
==========================  ====  =====  ======
planned                     2.6%  2.9%   3.8%
sketch                      1.6%  1.2%   0.5%
==========================  ====  =====  ======

In the planned branch, the small MI2 dominates, and the slope matches the
simple rule s/(1-s)·gm/I·σVt. In the sketch, nref is not held, so a shift in
the long diode moves nref back, and the slope is an eighth to a sixth of what
that rule gives with n = 1.35. MI3 and MM1 then count as much as the diverting
device. The MM1 line covers only its effect on the split. The copy error from
MM1 to the tails belongs to the mirror's own budget. Against the 4% sigma/mean
of frequency the architecture note allows by hand, the sketch uses up to 1.6%
and the planned branch up to 3.8%.


Conclusion
----------

Case 1 holds in direction and understates the size of the problem. At a
constant tail reference, f falls from 1.100 to 0.491 of its 27 °C value between
0 and 120 °C (5080 ppm/°C), and the planned branch makes it worse by lowering
the mirror input 10% over the same range. The suggested fix's figures are too
small. For this sizing the tail reference must grow 2.05 times, not 1.44 times,
and the share at 0 °C must be at least 51%, not 30%.

We propose these rules for the oscillator's description:

* The compensation branch must make I_T rise with temperature. At tt, the
  study sizing needs the tail reference to grow 2.05 times from 0 to 120 °C,
  along a convex curve. A tail current proportional to absolute temperature
  is not enough (2930 ppm/°C).
* The hand law f ∝ I_T/(C_L·T) must not be used to size the branch, because
  the stage clips at every k that starts the ring. The law comes from a
  transient sweep of the schematic.
* The branch must divert at least 1 - I_T(0 °C)/I_T(120 °C) of iref at 0 °C
  (51% for this sizing), so "MI2's share stays small" is dropped. Its mismatch
  is budgeted explicitly in the Pelgrom estimate, 1.2% to 1.6% of I_T for the
  sketch sizes.
* The branch stack must leave 0.15 V at iref at 0 °C. Neither stack in this
  study does at tt.
* The replica current comes from the same mirror as the tails, because k
  scales with the square of the replica current over the branch current.
* Temperature benches use transistor tails, since an ideal tail hides the
  clipping and reverses the sign of the drift.


What was not run
----------------

* Only tt. The ss, ff, sf and fs corners, where the clipping levels move with
  the thresholds, are not run.
* No Monte Carlo. The mismatch figures are Pelgrom estimates from simulated
  sensitivities.
* The taps carry an explicit 10 fF plus device capacitance, without the buffer
  copies or the interpolator inputs, so f at 27 °C is 5.5 MHz, not 6.5 MHz.
* iref is an ideal source, not the pfet mirror of the benches, and the ring on
  the sketched branch takes its tail reference through ideal current copies.
* No AC gain bench. Start-up is shown only by the settled transient amplitude.
* The runs use a 1 ns maximum step. A one-off rerun at 0.25 ns moved f by 0.3%
  at 27 °C and 0.9% at 120 °C. Sizing variants tried while choosing the study
  circuit (MN of 2 to 8 units per side, MD of 1 or 2 units) fell the same way
  with temperature. Neither of these runs is part of the make target.
