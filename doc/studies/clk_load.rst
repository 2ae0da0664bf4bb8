clk load and swing
==================

The clk pin of the goolip oscillator is driven by the last stage of the
buffer, an inverter of nfet_01v8 and pfet_01v8 fed by the latch. The
architecture note (Ports) calls clk a buffered rail-to-rail clock but gives
it no load, and the transient benches load the taps while clk stays open.
Frequency and duty are both taken from crossings of vdd/2 (the architecture
note, Verification, Benches), and no figure looks at the clk levels.

Review case 2 (clk load and rail-to-rail swing) claims that an inverter sized
on the unloaded bench need not drive a user's clock net to the rails at a slow
corner, and that the planned rows would not notice. We checked three things:

* how far an output inverter of a given size drives 0 to 100 fF at every
  corner and at 0, 27 and 120 °C
* what the load costs in supply current, against C·vdd·f and against the
  1.2 µA limit at ff and 27 °C
* whether a clock that swings only from 0.3 to 0.6 V passes the frequency and
  duty measurements at vdd/2


Hand figures
------------

The mean supply current of a load C switched at frequency f with a full swing
is C·vdd·f. At 7.5 MHz the half period is 66.7 ns. These figures are
arithmetic only.

=================================================  ==========
figure                                             value
=================================================  ==========
capacitance covered by 60 nA at 7.5 MHz and 0.9 V  8.9 fF
40 fF at 7.5 MHz                                   270 nA
50 fF at 7.5 MHz                                   337.5 nA
50 fF at 10 MHz                                    450 nA
50 fF charged by 0.9 V within 66.7 ns, mean        0.675 µA
=================================================  ==========

The last line is only a lower bound on drive. The pfet current falls as clk
approaches vdd, and the level has to be reached early in the phase, not at
its end.


Testbench
---------

``study/clk_load/inverter_load.spice`` holds four inverters side by side, each
with its own supply and its own input source so that supply current and input
charge can be read per size. Widths and lengths are in micrometres, which is
how the kit's subcircuits take them. We confirmed this before the transients
with a one-off operating point of a 0.42/0.15 pair, which is not kept in the
study.

========  ============  ============
size      nfet W/L      pfet W/L
========  ============  ============
n042p042  0.42/0.15     0.42/0.15
n042p084  0.42/0.15     0.84/0.15
n042p168  0.42/0.15     1.68/0.15
n063p252  0.63/0.15     2.52/0.15
========  ============  ============

Each input is an ideal 7.5 MHz pulse from 0 to 0.9 V with 8 ns edges (6.4 ns
from 10 to 90 %), which stands in for the latch. Each output carries an ideal
capacitor to ground that the control block sets to 0, 10, 40, 50 and 100 fF
with ``alter``. The makefile writes one copy of the deck per corner and
temperature (tt, ss, ff, sf and fs at 0, 27 and 120 °C, plus ff at 27 °C with
a 10 MHz input) and runs each copy in its own ngspice process, one at a time.

Every figure is taken over six periods that follow two periods of settling.

==============  ==============================================================
figure          definition
==============  ==============================================================
clk_high_v      the row figure defined under Rule, from the high phases
clk_low_v       the row figure defined under Rule, from the low phases
clk_high_end_v  v(clk) at the end of the last high phase (the settled level)
clk_rise_ns     10 to 90 % of vdd on the first rising edge in the window
clk_fall_ns     90 to 10 % of vdd on the first falling edge in the window
freq, duty      from vdd/2 crossings, as the tran bench takes them
idd_na          mean current from the inverter's own supply
cin_ff          charge from the input source over one high input half period,
                divided by vdd
==============  ==============================================================

A figure prints as ``none`` where clk never reaches the level it needs.


Results
-------

Minimum inverter
~~~~~~~~~~~~~~~~

In these runs sf is the corner with the weakest pfet (the slowest clk rise)
and fs the one with the weakest nfet (the slowest fall). The table shows the
minimum inverter at the two corners named in the case (tt at 27 °C and ss at
0 °C), at both skewed corners at 0 °C and at ff at 27 °C.

=========  =====  ==========  =========  =======  =======  ======  =======
point      load   clk_high_v  clk_low_v  rise     fall     duty    idd
           fF     V           V          ns       ns       %       nA
=========  =====  ==========  =========  =======  =======  ======  =======
tt 27 °C   0      0.900       0.000      1.1      0.8      49.9    2.2
tt 27 °C   10     0.900       0.000      2.8      1.5      49.3    70.6
tt 27 °C   40     0.900       0.000      9.8      3.2      47.4    273.5
tt 27 °C   50     0.900       0.000      12.3     3.9      46.7    341.0
tt 27 °C   100    0.886       0.000      24.4     7.6      43.4    678.6
ss 0 °C    0      0.900       0.000      0.8      0.7      49.5    2.5
ss 0 °C    10     0.900       0.000      9.5      2.4      46.9    70.8
ss 0 °C    40     0.833       0.000      37.3     8.8      38.0    273.0
ss 0 °C    50     0.770       0.003      46.5     11.0     34.9    331.5
ss 0 °C    100    0.513       0.039      none     none     13.7    394.7
sf 0 °C    0      0.900       0.000      1.0      0.7      47.8    2.2
sf 0 °C    10     0.856       0.000      30.8     1.5      37.5    70.4
sf 0 °C    40     0.441       -0.003     none     none     none    133.9
sf 0 °C    50     0.365       -0.002     none     none     none    138.2
sf 0 °C    100    0.196       -0.001     none     none     none    147.9
fs 0 °C    0      0.900       0.000      0.9      0.7      51.4    2.3
fs 0 °C    10     0.900       0.000      2.2      4.0      51.4    70.7
fs 0 °C    40     0.900       0.000      5.3      15.4     54.0    273.6
fs 0 °C    50     0.900       0.002      6.5      19.3     54.9    341.1
fs 0 °C    100    0.900       0.072      12.8     38.4     59.3    677.3
ff 27 °C   0      0.900       0.000      1.2      0.8      50.1    2.3
ff 27 °C   10     0.900       0.000      2.2      1.5      49.6    70.4
ff 27 °C   40     0.900       0.000      5.5      2.3      48.8    273.4
ff 27 °C   50     0.900       0.000      6.7      2.6      48.4    341.0
ff 27 °C   100    0.899       0.000      13.2     4.5      46.8    678.7
=========  =====  ==========  =========  =======  =======  ======  =======

run: ``make -C study/clk_load`` (rows ``n042p042`` of the printed table)

Unloaded, the minimum inverter is clean at all 15 points, with edges under
1.3 ns and a duty within 47.8 to 52.6 %. An unloaded bench therefore says
nothing about drive.

At ss and 0 °C with 50 fF, the minimum inverter settles to 0.872 V by the end
of the high phase, but its rise takes 46.5 ns of the 66.7 ns, clk_high_v is
0.770 V (40 mV under 0.81 V) and the duty is 34.9 %. With 40 fF, clk_high_v is
0.833 V, 23 mV over the threshold, while the duty is 38.0 %. At sf and 0 °C it
fails the duty row with 10 fF and never crosses vdd/2 with 40 fF, where it
peaks at 0.44 V.

All sizes, worst point
~~~~~~~~~~~~~~~~~~~~~~

The worst value of each figure over all 15 corner and temperature points. The
duty range is the lowest and highest duty over the points that cross vdd/2.

========  =====  ==========  =========  ============  =====  =====  ======
size      load   clk_high_v  clk_low_v  duty          rise   fall   cin
          fF     V           V          %             ns     ns     fF
========  =====  ==========  =========  ============  =====  =====  ======
n042p042  40     0.441       0.001      30.6 to 54.0  none   15.4   0.90
n042p084  40     0.865       0.000      41.7 to 54.8  27.9   15.5   1.31
n042p168  40     0.898       0.001      45.6 to 55.2  16.1   15.6   2.04
n063p252  40     0.900       0.000      46.8 to 52.5  11.8   5.8    3.02
n042p042  50     0.365       0.009      25.8 to 54.9  none   19.3   0.90
n042p084  50     0.827       0.003      39.8 to 55.9  34.8   19.3   1.31
n042p168  50     0.892       0.003      44.7 to 56.4  20.1   19.4   2.04
n063p252  50     0.899       0.000      46.1 to 52.6  14.7   7.3    3.02
n042p168  100    0.795       0.087      39.7 to 62.4  40.0   38.6   2.04
n063p252  100    0.859       0.000      42.6 to 54.3  29.1   14.4   3.02
========  =====  ==========  =========  ============  =====  =====  ======

run: ``make -C study/clk_load`` (cin is the tt 27 °C value with 0 fF)

Wherever clk_high_v falls below 0.9 V, its worst point is sf at 0 °C, and so
is the lowest duty (the minimum inverter does not cross vdd/2 there, so its
lowest printed duty comes from sf at 27 °C). The highest duty of the sizes
with the 0.42 µm nfet comes from fs at 0 °C, where the fall is slowest.

These points fail a level row or the duty row (40 to 60 %):

* n042p042 at sf 0 °C from 10 fF, at ss 0 °C and sf 27 °C from 40 fF, and at
  tt 0 °C and ss 27 °C with 100 fF
* n042p084 at sf 0 °C from 50 fF, and at fs 0 °C with 100 fF
* n042p168 at sf 0 °C and fs 0 °C with 100 fF

n063p252 passes both level rows and the duty row at every point up to 100 fF.
Its clk_high_v is 0.900 V and its clk_low_v 0.000 V at every point with 40 fF.

Supply current against C·vdd·f
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=====  ========  =============  =============  =============
load   C·vdd·f   n042p042       n063p252       n063p252
fF     nA        tt 27 °C, nA   tt 27 °C, nA   ff 27 °C, nA
=====  ========  =============  =============  =============
0      0         2.2            7.2            7.5
10     67.5      70.6           76.3           76.0
40     270.0     273.5          280.0          279.8
50     337.5     341.0          347.8          347.6
100    675.0     678.6          685.9          685.8
=====  ========  =============  =============  =============

run: ``make -C study/clk_load`` (columns ``idd_na`` and ``hand_na``)

At 27 °C, wherever clk swings fully, the simulated current lies above C·vdd·f by a
nearly constant 2 to 11 nA, which is the inverter's own drain charge and
crowbar current. At 50 fF that is 1 to 3 %, well inside the 20 % we allowed
for the hand figure. At 120 °C leakage adds up to 50 nA (n063p252 at ff), but
the supply limit applies at 27 °C only. Where clk does not swing fully, the
current falls below the hand figure (138 nA for the minimum inverter at sf
0 °C and 50 fF), so the supply row cannot flag a weak inverter either.


Limited swing
-------------

``study/clk_load/limited_swing.spice`` drives two ideal clocks around vdd/2
and measures them with the same crossing code as the inverter deck. One is a
7.5 MHz pulse from 0.3 to 0.6 V with 8 ns edges, the other a 7.5 MHz sine of
0.15 V amplitude on 0.45 V.

=============  ====  =====  ==========  =========  =======  ===========
clock          freq  duty   clk_high_v  clk_low_v  freq_tt  duty_cycle
               MHz   %      V           V          row      row
=============  ====  =====  ==========  =========  =======  ===========
pulse          7.50  50.0   0.600       0.300      pass     pass
sine           7.50  50.0   0.585       0.315      pass     pass
=============  ====  =====  ==========  =========  =======  ===========

run: ``ngspice -b study/clk_load/limited_swing.spice`` (also part of
``make -C study/clk_load``)

Both clocks pass the frequency and duty rows and fail both proposed level rows
by more than 200 mV. In the inverter runs every point that failed a level row
also failed the duty row, because weak drive slows one edge and moves its
vdd/2 crossing. A loss of swing that is symmetric about vdd/2 moves neither
crossing, and only a level row catches it.


Supply budget at ff and 27 °C
-----------------------------

The architecture note (Budgets) estimates 780 nA at ff and 27 °C, with
150 nA for the unloaded latch and inverter. We add the load as simulated for
n063p252 at ff and 27 °C (its current at the load less its current at 0 fF),
the extra current of n063p252 over the minimum inverter at 0 fF, and the gate
charge of its extra 2.2 fF of input, which the latch has to supply
(2.2 fF·vdd·f, by hand).

==========================================  =======  =======  =======  =======
item, nA                                    40 fF    50 fF    40 fF    50 fF
                                            7.5 MHz  7.5 MHz  10 MHz   10 MHz
==========================================  =======  =======  =======  =======
plan, ff and 27 °C                          780.0    780.0    780.0    780.0
load on clk                                 272.3    340.1    363.1    453.5
larger inverter at 0 fF                     5.2      5.2      6.8      6.8
larger inverter input, latch side           14.9     14.9     19.8     19.8
total                                       1072.4   1140.2   1169.7   1260.1
margin to 1200 nA                           127.6    59.8     30.3     -60.1
==========================================  =======  =======  =======  =======

run: ``make -C study/clk_load`` (runs ``ff_27`` and ``ff_27_10meg``)

With 50 fF the limit closes at 7.5 MHz with 60 nA to spare and fails at
10 MHz. The break-even clock at ff and 27 °C is 8.7 MHz for 50 fF and
10.8 MHz for 40 fF if the plan's 780 nA is taken as fixed. If the 150 nA
latch and inverter share grows in proportion to frequency, the break-even
points fall to 8.4 MHz for 50 fF and 9.7 MHz for 40 fF. The clock at ff is
not known until the ring is built, and only the freq_tt row bounds the
frequency (at tt).


Conclusion
----------

Case 2 holds.

* The unloaded bench hides the drive. The minimum inverter is clean at 0 fF
  at every point and fails with 40 fF at ss and sf at 0 °C.
* The load current follows C·vdd·f within 3 % at 50 fF, so 50 fF costs about
  340 nA at 7.5 MHz, nearly six times the 60 nA that the plan gives the latch
  and inverter at tt.
* A clock that swings from 0.3 to 0.6 V passes the frequency and duty rows.
  Only rows on the clk levels catch it.


Rule for the oscillator description
-----------------------------------

We propose a maximum clk load of 40 fF. It closes the supply limit at ff and
27 °C up to a clock of about 9.7 MHz even when the latch share scales with
frequency, where 50 fF would need the ff clock to stay under 8.4 to 8.7 MHz.
If the built ring shows an ff clock under 8.4 MHz, the limit can be raised to
50 fF, which n063p252 also drives at every point.

==========  ==========  =========================================================
pin         direction   description
==========  ==========  =========================================================
clk         output      buffered rail-to-rail clock, at most 40 fF to vss
                        (gate and wire)
==========  ==========  =========================================================

* Every transient bench that contains the oscillator places 40 fF from clk to
  vss.
* The output inverter is at least nfet_01v8 0.63/0.15 with pfet_01v8 2.52/0.15
  (n063p252), or larger. The latch then drives about 3 fF of input.
* Two project rows are added, measured in the tran bench at every corner and
  at 0, 27 and 120 °C, with 40 fF on clk:

=========  ================  =====================  ==============================
row        figure            limit                  reason
=========  ================  =====================  ==============================
clk_high   tran.clk_high_v   min 0.81 V (0.9 vdd)   rail-to-rail clock, high level
clk_low    tran.clk_low_v    max 0.09 V (0.1 vdd)   rail-to-rail clock, low level
=========  ================  =====================  ==============================

The figures are defined as follows:

* A high phase runs from a rising crossing of vdd/2 by clk to the next falling
  crossing, and a low phase from a falling crossing to the next rising one.
  Only complete phases inside the tran bench's measurement window count.
* clk_high_v is the least, over the high phases, of the mean of v(clk) from
  25 % to 75 % of the phase. clk_low_v is the greatest such mean over the low
  phases.
* If the window holds no complete cycle, clk_high_v is the maximum and
  clk_low_v the minimum of v(clk) over the window. A clk that never crosses
  vdd/2 then gives a failing figure instead of a void run.

Because the mean covers the middle half of the phase, a slow edge lowers it
before the settled level moves. The minimum inverter at ss and 0 °C with
50 fF settles to 0.872 V, but its clk_high_v is 0.770 V. With n063p252 at
40 fF both figures sit at the rails at all 15 points, 90 mV inside the
limits. The weak sizes that fail the high row reach at most 0.795 V, and the
limited-swing clocks sit at 0.60 and 0.30 V.


Not run
-------

* The latch, the gain stages and the ring. The inverter input is an ideal
  pulse with 8 ns edges at every point. A slower latch edge at ss or sf and
  0 °C would lengthen the clk edges and add crowbar current.
* Any supply other than 0.9 V.
* A real load. The load is an ideal capacitor to ground, with no wire
  resistance, no coupling and no layout parasitics.
* Monte Carlo and mismatch.
* The latch current for the larger inverter's gate. It is a hand figure from
  cin_ff.
* The supply row of the oscillator itself. The plan's 780 nA at ff is taken as
  given.
* The inverter's share of the 5 % duty budget in the architecture note
  (Budgets). From an ideal 50 % input, n063p252 at 40 fF gives 46.8 to 52.5 %,
  which leaves under 2 points for the edge paths. This stays open.
