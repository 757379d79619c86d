Drawn core
==========

``arasha_core`` (the opamp, the CMFB and the bias) is drawn by one Magic Tcl
script, ``layout/arasha_core.tcl``. Every device is a cell made by the kit's
own Magic generator (``sky130::sky130_fd_pr__*_draw``), and the script places
these cells and draws every wire itself. ``make layout`` writes
``build/layout/arasha_core.gds``, and ``make extract`` runs the match and
writes the flat extracted netlist to ``build/extracted/arasha_core.spice``
(``signoff extract``, capacitance only). The benches of
``signoff/arasha_core.toml`` simulate that netlist as it is.

Magic extracts each finger of a drawn array as a transistor of its own, so the
extracted netlist holds 371 transistors where the three schematics hold 53.
``make extract`` therefore also writes
``build/extracted/arasha_core.merged.spice`` with ``scripts/merge_fingers.py``,
and the benches of ``signoff/arasha.toml`` simulate that one (its ``extracted``
key). It is the same netlist with the parallel fingers of each device (same
model, W, L, gate, bulk and pair of diffusion nets) written as one instance with
``m`` and ``mult`` equal to the number of fingers, each net's drain and source
area and perimeter summed and shared out again, and the dummies whose four
terminals are one net left out, which leaves the 53 transistors of the
schematics. Every capacitor is kept. ``mult`` makes the kit's mismatch scale
with the merged area, as for separate fingers. The merge has its own unit tests
(``tests/test_merge_fingers.py``).

.. image:: arasha_core.png

Floor plan
----------

From left to right the core holds the decoupling capacitors, the bias, the
CMFB and the opamp. Under them runs a bus of metal 2 lines for the nets that
join blocks: ``vssa``, ``vdda``, ``vcmi``, ``vcasp``, ``vcasn``, ``vbp``,
``vcmo``, the bias nodes ``ctop``, ``ptop`` and ``shift``, and ``vcmfb``, the
last nearest the blocks so that its drops are the shortest.

Each block is a stack of groups, and each group is one or two lines of device
cells inside a guard ring (p+ taps on ``vssa`` around NMOS devices and
resistors, n+ taps in the n-well on ``vdda`` around PMOS devices). The rail
track of every line meets both sides of its ring. The two PMOS cascode lines
of the opamp have a ring each, because two lines of 9.14 um fingers in one
ring put their inner diffusion more than 15 um from a tap (LU.3). The wiring
keeps one direction per layer:

* metal 1 runs vertically: the source and drain stripes of the generators,
  extended down to their tracks, and one riser from each cell's gate strap up
  to its track;
* metal 2 runs horizontally: source and drain tracks under each line, gate
  tracks over it, and the bus;
* metal 3 runs vertically: one column for each net of a block, which every
  track of that net meets, and which drops to the bus where the net leaves the
  block;
* metal 4 joins the top plates of the MIM capacitors.

In the bias and the CMFB the columns form a spine at the left of the block and
the lines start at the spine. The opamp is drawn about a vertical axis: every
line is centred on it, the columns of ``outn``, ``d1``, ``s5`` and ``inp``
stand outside the rings on the left, those of ``outp``, ``d2``, ``s6`` and
``inn`` at the same distances on the right, and the columns of every other
net stand side by side on the axis, over the devices.

The capacitors are one column of cap_mim_m3_1 cells, two for C2 on ``vcmo``
and four for C1 on ``vcmi``. The bottom plates of each device are joined in
metal 3, and the top plates (``vssa``) by a metal 4 strap along the column.

Matching
--------

Each device is drawn as ``units`` equal cells, and a line lists the cells in
the order that matching asks for. The orders are built from the unit counts
by the procedures ``interleave``, ``centroid``, ``spread`` and ``mirrored`` of
the script, so they follow the table. Dummies take the cell of their
neighbour, with gate, source and drain on the rail of their ring, and LVS
drops them.

.. list-table::
   :header-rows: 1

   * - devices
     - arrangement
   * - input pair M1, M2
     - two lines, M1 then M2 and M2 then M1, each cell of seven fingers, so
       that the two lines cross
   * - PMOS cascodes M3, M4
     - two lines, M3 M4 M3 M4 and M4 M3 M4 M3, cells of seven fingers, one
       ring each
   * - NMOS cascodes M5, M6
     - two lines, M5 then M6 and M6 then M5, cells of seven fingers
   * - NMOS loads M7, M8
     - one line M7 M8 M8 M7 M8 M7 M7 M8, cells of two fingers
   * - opamp tail MT
     - seven two-finger cells in one line
   * - output equalizer M10
     - the centre of the second NMOS cascode line
   * - CMFB sensing pairs MA1, MA2, MB1, MB2
     - one line MA1 MA2 MB1 MB2 MB2 MB1 MA2 MA1, so that all four share one
       centroid
   * - CMFB tails MTA, MTB and diodes MDA, MDB
     - each an ABBA line
   * - bias PMOS mirror on ``vbp`` and ``vbuf`` (M3, M4, MR1, MB1, MN1, MO1)
     - one line, each device's units spread evenly over the left half and
       mirrored into the right
   * - bias NMOS mirror on ``vn`` (M1, M2, MB2)
     - one line, spread and mirrored in the same way
   * - replica sink mirror on ``vsink`` (MR2, MQ2, MC6, MC2)
     - one line, spread and mirrored in the same way
   * - resistors R1A, R1B, R6A, R6B and the replica resistors R2A, R2B, R3, R5
     - straight res_high_po segments joined in metal, the replica resistors
       in a line of their own at the foot of the opamp

Every transistor line of the opamp is its own mirror image about the axis,
with each device of a pair in the place of its partner. A cell with an odd number of
fingers begins with a source stripe and ends with a drain stripe, so its
partner is drawn with its stripes swapped (the ``'`` of a token in the
script). The track rows under a line hold the rail farthest from the devices,
then the nets without a partner, then the pairs with ``outn`` and ``outp``
innermost. A net whose row lies farther down has longer risers, so the second
line of each pair of lines takes the pairs the other way round (``<>``), and
both nets of a pair see the same riser lengths over the two lines.

The bias replicas are drawn beside the devices they copy, with the same
finger width and length, and they are bias devices in the opamp's lines:

.. list-table::
   :header-rows: 1

   * - replica
     - copies
     - finger
     - place
   * - MC1
     - input pair
     - 6.86 um by 0.35 um
     - centre of both input pair lines
   * - MQ1
     - PMOS cascodes
     - 9.14 um by 0.5 um
     - both ends of both cascode lines
   * - MN2
     - NMOS cascodes
     - 3.43 um by 0.5 um
     - centre of the first NMOS cascode line

Device sizes
------------

The table at the top of the script holds every device's model, total width W,
length L, fingers nf and unit count, with its drain, gate and source nets, as
in the schematics. Each cell is drawn with W / nf per finger (rounded to the
5 nm grid) and nf / units fingers, and the placement of each line follows from
the cells' bounding boxes, so a change of W, L or nf is an edit of that one
row. A change of the unit count must still divide nf, and the script stops
with an error when the lines do not place exactly the table's number of units
of each device. A net that the blocks share keeps its name, and any other net
is named by its block (``bias:shift``).

Ports and labels
----------------

Ports are labelled on metal in the top cell. Every bus line is labelled
(metal 2), and any other port on its column (metal 3). Under a layout fault a
bench can probe only labelled nets, so the inner nets that benches read are
labelled too.

.. list-table::
   :header-rows: 1

   * - label
     - layer
     - net
   * - ``vdda``, ``vssa``, ``vcmi``
     - metal 2, bus
     - ports
   * - ``inp``, ``inn``, ``outp``, ``outn``, ``eq``
     - metal 3, opamp columns
     - ports
   * - ``cmp``, ``cmn``
     - metal 3, CMFB column
     - ports, the CMFB sense inputs
   * - ``en``, ``vbuf``
     - metal 3, bias column
     - ports
   * - ``vbp``, ``vcasp``, ``vcasn``, ``vcmo``, ``vcmfb``
     - metal 2, bus
     - inner nets of the core
   * - ``xbias_shift``
     - metal 2, bus
     - the ``vcmi`` loop node, ``xbias/shift`` in the schematic
   * - ``xbias_ctop``, ``xbias_ptop``
     - metal 2, bus
     - the top of the ``vcmo`` stack and of R2
   * - ``xbias_rs``
     - metal 3, bias column
     - the reference node, ``xbias/rs`` in the schematic

The extracted netlist names an inner net of a subcircuit as ``x1_n`` for
``x1/n``, which is the label used for ``rs`` and ``shift``. A bench probes
such a net as in the schematic, ``v(xcore.xbias.rs)``, with the core
instantiated at the top level of the deck, because signoff rewrites the name
only there.

Results
-------

Figures of ``signoff run signoff/arasha_core.toml -j 2`` after ``make layout
extract`` on commit 17c2163, which ended in SIGNOFF PASS, and of each net's
total extracted capacitance to every other net in
``build/extracted/arasha_core.spice`` of the same build.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - DRC, KLayout deck and Magic's full rules
     - no errors
   * - LVS
     - match
   * - area
     - 37941 um²
   * - extracted wiring capacitance, all nets
     - 2446 fF
   * - ``outp``, ``outn``
     - 81.36 fF, 81.37 fF
   * - ``inp``, ``inn``
     - 15.85 fF, 16.20 fF
   * - ``xopamp/d1``, ``xopamp/d2``
     - 86.02 fF, 86.52 fF
   * - ``xopamp/s5``, ``xopamp/s6``
     - 29.80 fF, 29.02 fF
   * - ``vcmfb``
     - 48.27 fF
   * - bias error 1 us after enable, worst of the four corners
     - 1.8e-8 % (tt)
   * - bias error 1 us after a 10 us supply ramp, worst of the four corners
     - 1.7e-8 % (tt)

The wiring capacitances include the coupling between the source and drain
stripes of multi-finger devices. Of the 81 fF on each output, 34 fF is to its
PMOS cascode source (``d1`` or ``d2``), 10 fF to its NMOS cascode source and
10 fF to ``vcasp``. The drawing of commit 9ac24fc, with MC3 beside MQ1 in the
cascode lines, had 85.16 fF and 85.39 fF, and the earlier drawing with the
opamp's columns on one side had 66.0 fF on ``outp`` and 74.7 fF on ``outn``.

The start-up bench of this configuration (``bench/core_startup.sp``) runs the
core alone, loaded with kit devices: the current sources of both input
buffers on ``vbuf``, the two S_top devices and Cs on ``vcmi``, and Co on each
output. It prints its figures only when it has read all 18 traces, as
``bench/startup.sp`` does, and ``tests/test_bench_core_startup.py`` tests its
control code.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - patch
     - slip
     - caught by
   * - ``tests/faults/layout_cmfb_gate.patch``
     - the gates of the CMFB diodes MDA and MDB swapped in the layout table
     - LVS, in ``signoff/arasha_core.toml``
   * - ``tests/faults/bias_startup.patch``
     - MS1's gate on ``en`` in the bias schematic and the layout table alike
     - the ``bias_enable_final`` row, in ``signoff/arasha.toml``
   * - ``tests/faults/bias_slow_start.patch``
     - a 2.5 pF PMOS capacitor on the start node, in both alike
     - the ``bias_enable`` row, in ``signoff/arasha.toml``

With the layout fault every port keeps its drawn shapes, and LVS refuses the
layout on the device comparison. Its text in the fault stage of ``signoff run
signoff/arasha_core.toml`` on commit 17c2163 names the two diodes:
the layout's two nfet_01v8_lvt devices on each other's drain and the
schematic's ``xcmfb/XMDA`` on ``xcmfb/na xcmfb/na vssa`` and ``xcmfb/XMDB`` on
``vcmfb vcmfb vssa``.

Because the benches simulate the extracted GDS, a circuit fault inside the
core patches the schematic and the layout script together, so that LVS still
matches, and its build redraws and extracts the layout (``make netlists
layout extract``).

The picture above is drawn from the built GDS by
``scripts/layout_png.py`` (``make layout-png``).
