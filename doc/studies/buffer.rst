Buffer
======

The buffer turns the crossings of tap2 and tap5 into a rail-to-rail clk. The
architecture note allows two forms: two identical gain stages with swapped inputs
that set and reset a latch, or one gain stage with a regenerative load. We built the
first and compared two latches and several sizes on the oscillator, because the
gain stages are slow at these currents and their two edges are not alike.

Each gain stage is an NMOS pair with a PMOS mirror load and a tail on vbn of about
24 nA. Its output rises through the mirror and falls through the pair. The mirror's
diode node recovers slowly in weak inversion once the pair lets go, so the output
falls later and more slowly than it rises, and at fs and 120 °C, where the taps sit
between 0.5 and 0.76 V, it does not fall far. The first inverter after each gain
stage must see the output cross its threshold at every corner, and the latch must
not let the slow edge of one path set a clock edge.

Candidates
----------

``study/buffer/probe.py`` builds each candidate around the ring core of
``design/osc_sizes.toml`` and runs it at tt, ss, ff, sf and fs at 0, 27 and 120 °C,
one ngspice process a corner. The circuit is that of the mc bench: the operating
point at full supply, a kick at 55 ns, a 6 µs transient, 40 fF on clk and two slice
loads on every tap pair. Each run is measured with ``goolip.measure.tran`` and, for
comparison, the differential duty of tap2 − tap5 over the same window.

.. list-table::
   :header-rows: 1

   * - candidate
     - buffer
   * - nand
     - nfet_01v8_lvt pairs, pfet_01v8_lvt mirror 1/1, one inverter each, NAND latch
   * - nand_small_mirror
     - the same with a 0.42/1 mirror
   * - celement
     - the buffer of ``design/osc_sizes.toml``: nfet_01v8 pairs, 0.42/1 mirror, tail
       3.5/4, one inverter on one path and two on the other, C-element
   * - celement_lvt_pair
     - the same with nfet_01v8_lvt pairs
   * - celement_mirror_1x1
     - the same with a 1/1 mirror
   * - celement_mirror_half
     - the same with two diode devices to one output device
   * - celement_tail_3, celement_tail_4
     - the same with tails of 3/4 and 4/4
   * - celement_wired_2f
     - the chosen buffer with 2 fF from each gain stage output of stage 3 to vss
       (design review, finding 27)
   * - celement_strong_light_copies
     - three tail units on stage 3's gain stages; stages 1 and 2 carry only the
       input devices, drains on vdd, on a 0.42/4 tail

Results
-------

.. list-table:: Buffer candidates at 15 points (run: ``make -C study/buffer`` at commit 5ee77ae with the study files of the next commit; the last two candidates with ``python3 probe.py celement_wired_2f celement_strong_light_copies`` at commit d9b3abb with the study files of the commit after it)
   :header-rows: 1

   * - candidate
     - clk stopped at
     - duty (%)
     - duty where the halves lock (%)
     - supply at 27 °C, worst (µA)
     - gain stage low level, worst (V)
   * - nand
     - fs 120 °C
     - 6.3 to 53.8
     - 49.7, 6.3
     - 1.123
     - 0.829
   * - nand_small_mirror
     - none
     - 24.1 to 53.4
     - 48.1, 42.8, 24.1
     - 1.110
     - 0.581
   * - celement
     - fs 120 °C
     - 39.9 to 54.4
     - 50.1, 51.4
     - 1.169
     - 0.621
   * - celement_lvt_pair
     - sf 0 °C
     - 48.1 to 73.1
     - 51.6, 51.6, 54.8
     - 1.176
     - 0.606
   * - celement_mirror_1x1
     - 7 of 15 points
     - 50.6 to 79.0
     - 50.8
     - 1.142
     - 0.827
   * - celement_mirror_half
     - ss 0 °C, fs 0 and 27 °C
     - 35.0 to 54.5
     - 49.0, 50.3, 54.5
     - 1.178
     - 0.601
   * - celement_tail_3
     - sf 0 °C, fs 120 °C
     - 47.5 to 85.1
     - 49.7, 51.4
     - 1.158
     - 0.679
   * - celement_tail_4
     - none
     - 37.3 to 53.6
     - 50.9, 51.1, 53.6
     - 1.192
     - 0.543
   * - celement_wired_2f
     - 13 of 15 points
     - 53.3 to 74.9
     - 53.3
     - 0.828
     - 0.726
   * - celement_strong_light_copies
     - none
     - 32.9 to 52.2
     - 50.6, 50.7, 52.2
     - 1.148
     - 0.211

The halves lock at tt, ff and fs at 120 °C, where stage 3's differential duty is
50.0%. There the NAND latch gives 24.1 to 49.7%, because the slow falling edge of
one path decides when the latch lets go. The C-element gives 49.0 to 54.8%. At the
other points stage 3's own duty is 51 to 64%, and the buffer's duty follows it or
not according to the point, so the rows there say little about the buffer.

Choice
------

We took the C-element with nfet_01v8 pairs, a 0.42/1 mirror and a 3.5/4 tail. On
the tran bench, which starts from a supply ramp and kicks the ring at 20 µs, it runs
at all 15 points with at most 1.190 µA at ff and 27 °C (run: ``signoff run
signoff/osc.toml`` at commit 5ee77ae). With a 4/4 tail the same bench gave
1.213 µA at ff and 27 °C, over the 1.2 µA row, on the working tree before that
commit.

The choice is not robust, and this stays open:

* From the operating point (this study) the chosen buffer stops at fs and 120 °C,
  where the gain stage's output falls only to 0.62 V, above the first inverter's
  threshold. The tran bench, from a ramp, reaches a lock state at that point in
  which it runs. The 4/4 tail runs at all 15 points here, at up to 1.192 µA.
* In the mc bench the clk stops in 2 of 40 samples for the same reason
  (``doc/osc.rst``, Monte Carlo).
* 2 fF of wiring on each gain stage output of stage 3 stops clk at 13 of 15 points.
  Three tail units on stage 3 with light copies run at all 15 points and, in a probe
  outside the study, with that wiring at tt 27 °C, ff 27 °C, fs 120 °C and ss 0 °C.
  Their tap error at tt and ff at 120 °C is 3.07° and 3.08°, over the 3° row, where
  the chosen buffer gives 0.5° and 0.3° here.
* The margin between the gain stage's low level and the inverter's threshold is
  set by the tap levels, which move with the lock state of the ring's halves. The
  stage change for finding 17 of the design review sets those levels again, and the
  buffer is sized again with it.

The study's ngspice runs set HSPICE compatibility in a ``.spiceinit`` of each run
folder, as signoff does.
