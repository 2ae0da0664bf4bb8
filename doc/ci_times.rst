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

Command: ``git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) bash .ci/run``,
with ``taskset -c 0,1`` in front of ``bash`` for the 2-core row.

The time is spent almost wholly in signoff's drc, lvs and pex of the device cells.
The first extracted tran and tempco runs of the oscillator are timed as soon as its
layout exists (part 3), because the plan's 200 transients are the figure that can
break the 60-minute limit.
