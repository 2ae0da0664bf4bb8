MOS devices
===========

Every transistor in goolip is drawn by ``goolip.mos``, because the kit's KLayout
PCells do not load here. A device is a row of vertical poly fingers across one
diffusion, with the source and drain regions alternating between them. The gates
join in a poly bar above the diffusion, which is contacted once at the left end on
a first-metal pad. Source columns run down to a source strap below the device and
drain columns run up, across the gate bar, to a drain strap above it. All four
terminals end on first metal, so a later primitive wires to the boxes that the
generator returns.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - ``device``
     - ``nfet_01v8``, ``nfet_01v8_lvt``, ``pfet_01v8`` or ``pfet_01v8_lvt``
   * - ``width``, ``length``
     - W per finger and L in um, on the 5 nm grid
   * - ``fingers``
     - number of active fingers
   * - ``columns``
     - contact columns in each source and drain region
   * - ``tap``
     - ``ring`` (closed on four sides), ``strip`` (below the device), ``single`` (one contact) or none
   * - ``dummies``
     - 0 or 1 dummy finger at each end

A size is refused unless one of the kit's model bins covers it. The bins are read
from the combined model file under ``$PDK_ROOT``, so the limits are those of the kit
(W 0.42 um to 1010 um for all four devices, L 0.15 um to 20.2 um, and L at least
0.35 um for ``pfet_01v8_lvt``). An unknown device, another kit name, a value that is
zero, negative, not a number or off the grid, and a fractional finger count are
refused with an error that names the limit.

Rules
-----

``goolip.tech`` reads every rule value that the generator uses from the kit's decks
at import and fails when one is missing or has two values. The reduced KLayout deck
(``sky130A_mr.drc``), which signoff runs, carries only part of the front-end rules.
Rules such as poly.7, licon.11 and difftap.8 are therefore taken from the full
KLayout deck in the same folder, and licon.5c and the tap area (psd.10b, nsd.10b)
from the Magic tech file, because neither KLayout deck states them. The source of
each value is kept in ``Rules.sources``.

Note that the full KLayout deck applies poly.1b (lvtn gate length at least 0.35 um)
to every lvtn gate, while Magic applies it to ``pfet_01v8_lvt`` only and the reduced
deck not at all. An ``nfet_01v8_lvt`` under L 0.35 um therefore passes sign-off,
and the oscillator keeps its lvt gates at 0.35 um or more anyway.

Dummies and taps
----------------

A dummy finger takes the net of its outer neighbour region on both sides, and its
gate is tied on local interconnect to the same region. The dummy is then off, adds
no load to the gate net, and drops out of LVS as a shorted device. The gate bar is
raised by one poly spacing when dummies are drawn, so that it clears their endcaps.

The ring and the strip carry first metal only along the bottom side, which is the
body terminal. The other three sides of a ring are tap and local interconnect, so
first-metal wires can leave the device across them.

Test cells
----------

Each test cell is listed in ``design/devices.toml``. ``layout/devices.py`` writes its
GDS into ``build/gds/`` with the ports ``d``, ``g``, ``s`` and ``b`` labelled on first
metal, and ``netlist/devices.py`` writes its schematic, one kit instance per finger.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - W / L (um)
     - fingers
     - tap
     - area (um²)
   * - mos_nlvt_w0p84_l0p5_f2
     - nfet_01v8_lvt
     - 0.84 / 0.5
     - 2
     - ring
     - 11.751
   * - mos_nlvt_w1_l10
     - nfet_01v8_lvt
     - 1 / 10
     - 1
     - strip
     - 35.828
   * - mos_plvt_w0p84_l0p35
     - pfet_01v8_lvt
     - 0.84 / 0.35
     - 1
     - ring
     - 9.3366
   * - mos_plvt_w1_l10
     - pfet_01v8_lvt
     - 1 / 10
     - 1
     - strip
     - 36.831
   * - mos_n_w0p42_l0p15
     - nfet_01v8
     - 0.42 / 0.15
     - 1
     - ring
     - 6.9938
   * - mos_n_w1_l0p5_f4_dummy
     - nfet_01v8
     - 1 / 0.5
     - 4, one dummy at each end
     - single
     - 17.593
   * - mos_p_w0p42_l0p15
     - pfet_01v8
     - 0.42 / 0.15
     - 1
     - ring
     - 7.59
   * - mos_p_w2_l0p15_f2_c2
     - pfet_01v8
     - 2 / 0.15
     - 2, two contact columns
     - ring
     - 18.288
   * - mos_nlvt_w0p42_l0p15_f3_dummy
     - nfet_01v8_lvt
     - 0.42 / 0.15
     - 3, one dummy at each end
     - strip
     - 10.785
   * - mos_plvt_w5_l1_f4_c2_dummy
     - pfet_01v8_lvt
     - 5 / 1
     - 4, two contact columns, one dummy at each end
     - ring
     - 95.456
   * - mos_p_w0p55_l0p18_f3_single
     - pfet_01v8
     - 0.55 / 0.18
     - 3
     - single
     - 5.7204
   * - mos_n_w7_l20_f2
     - nfet_01v8
     - 7 / 20
     - 2
     - ring
     - 402.95

All twelve pass drc (the kit's KLayout deck and Magic's full rules), lvs and pex in
``signoff run signoff/osc.toml``, run by ``.ci/run`` on a fresh clone at commit
616be45. The areas are signoff's ``CELL.area_um2`` figures of that run. The cell
``mos_p_w0p55_l0p18_f3_single`` was added after a W of 0.55 um showed that the
contact rows were fitted before the licon.5c margin was taken off, which left no
contact at all, and the generator now fits them inside that margin.
