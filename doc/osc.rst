Oscillator
==========

The oscillator is a three-stage differential ring in 0.9 V sky130, biased from the
150 nA that flows into iref. Each stage is an nfet_01v8_lvt pair on a mirror tail,
loaded on each side by a diode-connected nfet from vdd to node x and a
pfet_01v8_lvt from x to the output, with its gate on vbp. A replica half-stage sets
vbp, so that the load's current capacity is a fixed size ratio k of the branch
current. The compensation branch between iref and the mirror diode sets how the tail
current moves with temperature. A buffer takes both clock edges from matched
differential crossings of stage 3 and drives clk through a latch and an inverter.

None of it is built yet. The schematic, the size table and the benches come in
part 1, the layout in part 3. This note holds the rules that the design must meet
before it is sized, and grows into the design note as the parts land.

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
     - buffered rail-to-rail clock, for a load of at most 40 fF to vss
   * - vbn
     - output
     - mirror gate voltage for the interpolator's unit current cells

Compensation direction
----------------------

With the replica holding k fixed, the stage swing is not a fixed number of kT/q.
Every k that starts the ring also lets the loads clip, and the swing grows 2.7 times
from 0 to 120 °C at tt. At a constant tail reference the frequency therefore falls
from 1.100 to 0.491 of its 27 °C value over that range (5080 ppm/°C), and the
planned branch, whose diverted share grows with temperature, lowers the mirror input
by another 10%. The study and its figures are in ``doc/studies/compensation_direction.rst``
(run: ``make -C study/compensation`` at commit cbb5ea4).

The branch must therefore meet these rules:

* It makes the tail current rise with temperature. At the study sizing the tail
  reference must grow 2.05 times from 0 to 120 °C, along a curve that steepens at
  the hot end. A tail current proportional to absolute temperature still leaves
  2930 ppm/°C.
* The law is taken from a transient temperature sweep of the schematic with
  transistor tails, never from f ∝ I_T/(C_L·T) and never with ideal tails, which
  hide the clipping and reverse the sign of the drift.
* A branch that subtracts from the fixed iref diverts at least
  1 - I_T(0 °C)/I_T(120 °C) of it at 0 °C, 51% at the study sizing. The plan's rule
  that the diverted share stays small is dropped, and the branch's mismatch enters
  the Pelgrom estimate of the frequency spread as a term of its own.
* The stack on iref leaves at least 0.15 V to vdd at every corner and temperature.
  At tt and 0 °C neither the planned stack (-0.024 V) nor the study's sketch
  (0.066 V) does.
* The replica current comes from the same mirror as the tails, because k moves with
  the square of the replica current over the branch current.

Until part 1 sizes a branch that meets the tempco row, the case stands on the
pending list as ``goolip:case:compensation_direction``.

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

Until the tran bench lands in part 1 the case and both rows stand on the pending
list as ``goolip:case:clk_load``, ``goolip:row:clk_high`` and ``goolip:row:clk_low``.
