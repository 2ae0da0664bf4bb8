Margins of the whole oscillator
===============================

This note covers the whole oscillator (ring, bias and buffer) on the tran bench with
what part 3 will add: wiring on every tap, wiring on the buffer's gain stage outputs,
and the supply that each consumer draws. ``study/margins/oscillator.py`` runs the
committed tran bench on candidate size tables (change-sets against
``design/osc_sizes.toml`` in ``study/margins/candidates/``) and can add a capacitance
from every tap to ground (``tap_ff``), from oa3 and ob3 to ground (``output_ff``), and
split the supply by consumer (``consumers=1``). Every figure is read over the bench's
settled window after its kick, as the tran bench reads it.

Supply by consumer
------------------

With ``consumers=1`` every device that connects to vdd draws from its own node, which
a 0 V source joins to vdd, and the mean of each source's current over the window is
that consumer's share. The current that the bench delivers into iref is the last line.
The shares add up to the bench's idd_ua within 0.01 nA at every point run. The table
for the design as it stands is in ``doc/osc.rst`` (Supply by consumer). On the design
of commit 7e0d9e2 (2.5 µm tails, the buffer of commit 75021d4) it read 1017.6 nA at tt
and 1053.4 nA at ff and 27 °C, of which the output inverter drew 209.8 and 215.6 nA and
the load copies of the gain stages on stages 1 and 2 104.9 and 112.5 nA
(``python3 oscillator.py candidates/chosen.toml tt:27:1,ff:27:1 consumers=1`` at that
commit).

The output inverter charges the 40 fF clk load, 36 nA per MHz at 0.9 V, and draws
38 nA per MHz in all. With the inverters and the C-element, the part of the supply
that follows the frequency is about 55 nA per MHz. The load copies take a tenth of the
supply and do no work except to load their taps as stage 3's gain stages load tap2
and tap5. Copies with a lighter tail moved the tap error to 3.2 to 3.7°
(``doc/studies/buffer_margins.rst``, Attempts), so they keep the real tail.

Wiring on the taps
------------------

.. list-table:: Frequency at tt and 27 °C with a capacitance added from every tap to ground, design of commit 7e0d9e2 (``python3 oscillator.py candidates/chosen.toml tt:27:1 tap_ff=N`` at that commit, and ``candidates/wiring.toml``, commit_7e0d9e2)
   :header-rows: 1

   * - added to each tap
     - 0 fF
     - 2 fF
     - 4 fF
     - 6 fF
   * - frequency (MHz)
     - 5.459
     - 4.457
     - 3.705
     - 3.127
   * - supply (µA)
     - 1.018
     - 0.954
     - 0.899
     - 0.858

The frequency follows f = K/(C + C_w) with an own capacitance C of about 8.4 fF per
tap, so 4 fF takes away a third. Each tap drives two pair devices of the next stage,
two buffer input devices and two interpolator-slice input devices, all 0.42/0.5, and
carries MP's drain. One MD a side instead of two, or buffer input devices at
0.42/0.15, raised the frequency by 10 to 11% with 0 and with 4 fF alike
(``candidates/tap_parts.toml``), so in the fit they move K more than C. A quarter of
MP (one 3.2/4 device a side, MPR scaled alike) fits 7.2 fF, but it also needs a larger
gate drive, so the taps sit lower and the tails fall into triode (the ring stages then
draw 259 nA instead of 352 nA; ``candidates/load_size.toml``, load_one). The fit's
8.4 fF lies under the 10.1 to 11.8 fF that the small-signal admittance of tap0 gives
at the ring frequency (``doc/osc.rst``, Temperature law). We have not traced the
difference further.

Tails, frequency and supply
---------------------------

The frequency rises about twice as fast as the tails. With MT, MSR and MSJ widened
together, so that the load limit keeps its share of the tail, 12% more tail current
gives 21% more frequency at tt and 27 °C, because the tail node and the balanced
level rise (tail node 152 mV against 127 mV) and the swing falls from 488 to 440 mV
(``probe.py`` in ``study/stage_lock`` at tt and 27 °C, tails 2.5 and 2.8 µm).

.. list-table:: Tail width against frequency and supply (``candidates/tails.toml`` and ``candidates/wiring.toml``; the tempco figures from ``signoff sim signoff/osc.toml tempco --schematic`` on a copy with the sizes changed)
   :header-rows: 1

   * - MT (µm)
     - f at tt, 0 fF (MHz)
     - f at tt, 4 fF (MHz)
     - supply at ff and 27 °C (µA)
     - box coefficient at tt, ss, ff (ppm/°C)
   * - 2.5
     - 5.459
     - 3.705
     - 1.056
     - 542, 664, 515
   * - 2.6
     - 5.870
     - 4.009
     - 1.101
     - 554, 552, 470
   * - 2.7
     - 6.302
     - 4.354
     - 1.141
     - 491, 402, 418
   * - 2.8
     - 6.687
     - 4.676
     - 1.185
     - 437, 335, 431
   * - 2.9
     - 7.147
     - 5.079
     - 1.235
     - 449, 600, 462

The box coefficient improves with the wider tails at ss. The branch was sized for
2.9 µm tails (``doc/studies/stage_lock.rst``, Branch), and from 2.6 µm on its rise
fits the ring's law at ss as well as at tt and ff. At 2.9 µm the ss frequency at 0 °C
climbs above its 27 °C value and the ss figure returns to the edge. Read at the end of
a 24 µs run, after the replica loop has settled, 2.8 µm tails give 472, 418 and
479 ppm/°C (``settling.py`` in ``study/stage_lock`` on tails_2p8 of
``candidates/tails.toml``). At 2.6 µm the bench gave 553.9, 551.5 and 470.2 ppm/°C
but the settled reading 596.3, 601.5 and 484.6 (commit 95b8947), just over the row at
ss, so the design takes 2.65 µm, with MSR and MSJ at 3.66 µm (commit 06f54fb). There
the bench gives 527.2, 498.3 and 442.4 ppm/°C and the settled reading 558.9, 552.3 and 460.3 (``settling.py``
on ``candidates/chosen.toml`` at commit 06f54fb).

Buffer and tails together
-------------------------

The buffer study's first proposal (``doc/studies/buffer_margins.rst``) adds about
70 nA at 27 °C, and the wider tails add about 45 nA per 0.1 µm at ff. Together they
leave no room under 1.14 µA:

.. list-table:: Supply at ff and 27 °C with the buffer's first proposal and with its low-threshold rows on the committed tail (``candidates/combined.toml`` and ``candidates/buffer_tails.toml``, at tt:27:1 and ff:27:1)
   :header-rows: 1

   * - tails (µm)
     - buffer
     - f at tt (MHz)
     - supply at ff (µA)
   * - 2.6
     - first proposal (lvt pair, 4.5/4 tail, lvt inverter and C-element nfets)
     - 5.878
     - 1.179
   * - 2.7
     - first proposal
     - 6.319
     - 1.228
   * - 2.8
     - first proposal
     - 6.698
     - 1.264
   * - 2.6
     - lvt pair, inverter and C-element nfets on the 3.5/4 tail (tail_3p5)
     - 5.939
     - 1.124
   * - 2.6
     - the same on a 4/4 tail (tail_4)
     - 5.915
     - 1.149

tail_3p5 met the tran bench at the 15 points and ran with 2 fF on oa3 and ob3 at all
of them (duty up to 59.6% at sf and 0 °C). But the tempco bench loads every tap with
the buffer's input devices, and with the lvt pair there the box coefficient rose to
719, 790 and 589 ppm/°C at tt, ss and ff (``signoff run signoff/osc.toml`` at commit
bb0bfd3). The design therefore keeps the nfet_01v8 pair and takes only the
low-threshold inverter and C-element nfets (commit 95b8947). With the regular pair, 2 fF
on oa3 and ob3 stops clk at ss and fs at 0 °C (``make -C study/buffer_margins wired
CANDIDATE=chosen`` at commit 06f54fb).

Start-up and lock time
----------------------

The tran bench ramps vdd in 1 µs. While MRH's copy of MPR's current is under half of
MSJ's, the start-up aid pulls vbp down, and within about a microsecond of the ramp
vbp sits near 0 V at every point below. The aid lets go once MPR carries half the
sink, and vbp then rises through the replica loop to its level with a time constant
of a few microseconds. The balanced point of the ring turns unstable once the load
limit has fallen under the tail, and the ring starts. In the simulation it starts
from the solver's own small asymmetries; the bench's kick comes only at 25 µs. About
5 µs later the amplitude has settled and the halves have locked.

.. list-table:: Start-up, times from the end of the ramp in µs (run: ``make -C study/margins`` at commit 06f54fb, ``startup.txt``)
   :header-rows: 1

   * - point
     - vbp within 5% of its level
     - vbp within 1%
     - tap0 − tap3 swings 50 mV
     - lock_us
   * - tt 27 °C
     - 8.7
     - 13.4
     - 10.8
     - 17.0
   * - ss 0 °C
     - 11.5
     - 16.0
     - 12.0
     - 19.2
   * - fs 0 °C
     - 12.1
     - 17.1
     - 16.3
     - 23.2
   * - sf 0 °C
     - 9.3
     - 13.2
     - 8.0
     - 14.7
   * - ff 120 °C
     - 7.5
     - 13.0
     - 11.0
     - 17.6

The lock time is therefore set by the replica loop's settling, which the gate area of
the six MP loads on vbp and the loop's small currents make slow, and then by the
growth of the oscillation and the lock of the halves. fs and 0 °C is slowest, because
the ring starts only once vbp has come within about 1% of its level there. The project
row lock_time holds lock_us at 30 µs or less at every corner at 0, 27 and 120 °C, and
signoff's tran bench gives at most 23.1 µs (fs, 0 °C, commit 06f54fb). A loop four times larger in gate
area locked sooner at fs and 0 °C (17.1 µs, candidate larger_loop of
``study/stage_lock/candidates/loop_size.toml`` on the design of commit 7e0d9e2) but
overshot, and its tap error after the kick reached 3.7°.

Wiring margin against the supply row
------------------------------------

The tap wiring of part 3 lowers the frequency, and the frequency row is judged on the
extracted layout. We asked for at least 5.5 MHz at tt and 27 °C with 4 fF on every
tap. The supply row is judged on the schematic too, without that wiring, and there
the part of the supply that follows the frequency (about 55 nA per MHz, above) and the
wider tails add up. Each attempt below holds 5.5 MHz at 4 fF only where the schematic
draws more than the row allows at ff and 27 °C.

.. list-table:: Attempts at 5.5 MHz with 4 fF on every tap (``candidates/wiring.toml``, ``python3 oscillator.py candidates/wiring.toml tt:27:1,ff:27:1,fs:0:1`` and the same at tt:27:1 with ``tap_ff=4``, at commit 7e0d9e2)
   :header-rows: 1

   * - candidate
     - change
     - f at tt, 0 fF (MHz)
     - f at tt, 4 fF (MHz)
     - supply at ff, 0 fF (µA)
     - at fs and 0 °C
   * - commit_7e0d9e2
     - none (MT 2.5 µm)
     - 5.459
     - 3.705
     - 1.056
     - runs
   * - wide_tails
     - MT 2.9 µm, MSR and MSJ 4.0 µm
     - 7.147
     - 5.079
     - 1.235
     - duty 73.3%
   * - light_pair
     - one MD a side
     - 6.084
     - 4.126
     - 1.101
     - tap phase 2.0°
   * - light_pair_wide_tails
     - both
     - 7.834
     - 5.586
     - 1.286
     - clk stops

With 4 fF the supply falls by about 0.12 µA, so on the extracted layout the design
that holds 5.5 MHz would draw about as much as the chosen one does on the schematic.
On the schematic, though, 5.5 MHz at 4 fF needs about 7.8 MHz without the wiring, and
then the supply at ff and 27 °C is over the 1.2 µA row. The wiring margin is
therefore out of reach within the supply row on the schematic with this buffer and
clk load, and ``goolip:case:wiring_margin`` stays open. The design of commit
06f54fb holds 4.177 MHz with 4 fF at tt and 27 °C (``doc/osc.rst``, Wiring margin).
