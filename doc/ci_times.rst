CI times
========

CI must end within 60 minutes on a 2-core machine. We time ``.ci/run`` on a fresh
clone with an empty HOME whenever a bench or a layout is added, and keep the
figures here. The second run is held to two cores with ``taskset -c 0,1``, so
``nproc`` reports 2.

.. list-table::
   :header-rows: 1

   * - commit
     - contents
     - cores
     - wall time
   * - 7ae42a6
     - 50 Python tests, eight device test cells through drc, lvs and pex, no bench
     - 8
     - 7 s
   * - 7ae42a6
     - the same
     - 2
     - 7 s
   * - 616be45
     - 51 Python tests, twelve device test cells through drc, lvs and pex, no bench
     - 8
     - 6 s
   * - 616be45
     - the same
     - 2
     - 10 s
   * - 2e8800f
     - 106 Python tests, the device cells, the tempco bench at tt, ss and ff on the
       ring core's schematic, the comp_resized fault
     - 8
     - 657 s
   * - 2e8800f
     - the same, held to cores 6 and 7 while other simulations used three more cores
       (spec 646 s, faults 563 s, drc 344 s)
     - 2
     - 1213 s
   * - 52e7a2d
     - 116 Python tests, the device cells, the tempco bench with mirror-fed tap loads
       and junction areas, the comp_resized fault; held to cores 0 and 1 while the
       study's runs used the other six (drc 427 s, spec 657 s, faults 482 s, which
       overlap)
     - 2
     - 1144 s
   * - 83f82f3
     - the same, with a docstring and notes changed
     - 8
     - 473 s

   * - 91e9b55
     - 159 Python tests, the device cells, the tempco bench on the ring core, the
       tran bench (20 runs), the gain bench (15 runs) and 40 mc samples on the
       oscillator's schematic, the two faults (not simulated while their rows fail
       on the clean design)
     - 2
     - 812 s
   * - a0ce032
     - the same, with the buffer review's study candidates and notes
     - 8
     - 244 s
   * - efcc0c5
     - 179 Python tests, the device cells, the tempco bench on the tail-limited ring
       core, the tran bench (23 runs of 32 µs at a 2 ns step, with the second kick),
       the gain bench, 40 mc samples of 5 µs, and the load_pmos_2x fault simulated on
       the tap phase rows; held to cores 0 and 1 while the stage study's runs used
       the other six (spec 1680 s, faults 457 s)
     - 2
     - 2177 s
   * - e6fdc4e
     - the same, with 40 mc samples of 10 µs at a 2 ns step and the stage notes
       (spec 414 s, faults 142 s)
     - 8
     - 584 s

   * - a7ed06e
     - 225 Python tests, the device cells, the tempco bench, the tran bench (18 runs of
       32 µs from the supply ramp, now also giving lock_us for the lock_time row), the
       gain bench and 40 mc samples on the design with 2.65 µm tails, and both faults
       caught (comp_resized on the tempco row, load_pmos_2x on the tap phase row); held
       to cores 0 and 1 with no other simulation running (spec 704 s, faults 216 s)
     - 2
     - 954 s

Command: ``git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) bash .ci/run``,
with ``taskset -c 0,1`` in front of ``bash`` for the 2-core row.

Up to 616be45 the time went almost wholly into signoff's drc, lvs and pex of the
device cells. From 2e8800f the tempco bench dominates: eight 8 µs transients per
corner on a ring core of 576 devices take about 4.3 minutes of one core per corner,
and the comp_resized fault runs the row again at three corners. The 480 MN devices
made up most of the ring core. From 5ee77ae MN is drawn as 16 units of 20 µm, which
brings the ring core to 192 devices and a tempco corner to about a minute. signoff
runs the tran bench at each corner's own 27 °C and again at 0, 27 and 120 °C, 20
runs of 26 µs, because the frequency and supply rows take the corner's temperature
and the others list their temperatures. The mc bench starts from the operating point
with a 5 µs transient. The first extracted tran and tempco runs of the oscillator are
timed as soon as its layout exists (part 3).

From 75021d4 the oscillator has about 300 devices (the replica loop, the start-up
aid and a 16-unit MI1), and a tran run from the ramp took about three minutes at a
1 ns step. The tran bench therefore runs at a 2 ns step, and MN and MI1 are drawn
in fewer, wider units. The 23 tran runs take about half of the spec time. Since the
halves lock, the load_pmos_2x fault is simulated (the tap phase row's tran runs on the
patched copy). The 2-core figure of efcc0c5 was taken while six other
cores ran the study, so it is an upper bound; e6fdc4e lengthened the mc runs to
10 µs at a 2 ns step, which costs about the same as 5 µs at 1 ns, and was timed on
8 cores only. From commit 95b8947 the tempco row holds on the schematic, so signoff
runs the comp_resized fault's tempco bench as well; the 2-core run of a7ed06e ends in
16 minutes, well inside the hour. The margin and buffer studies of
``doc/studies/margins.rst`` and ``doc/studies/buffer_margins.rst`` are not part of CI.
