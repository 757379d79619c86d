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

Magic extracts each finger of a drawn array as a transistor of its own, so that
netlist holds 274 transistors where the three schematics hold 53 (on commit
80255e1), and a whole-SHA transient cost about 1.45 times as much as on the
schematic core (a 200 ns slice of the tone bench at tt, 229 s against 158 s,
both runs side by side on a loaded machine, with the core as it was drawn on
commit 233d7a1). ``make extract`` therefore also writes
``build/extracted/arasha_core.merged.spice`` with ``scripts/merge_fingers.py``,
and the benches of ``signoff/arasha.toml`` simulate that one (its ``extracted``
key). It is the same netlist with the parallel fingers of each device (same
model, W, L, gate, bulk and pair of diffusion nets) written as one instance with
``m`` and ``mult`` equal to the number of fingers, each net's drain and source
area and perimeter summed and shared out again, and the dummies whose four
terminals are one net left out, which leaves 53 transistors. Every capacitor
is kept. ``mult`` makes the
kit's mismatch scale with the merged area, as for separate fingers. The loop
bench at tt reads the same figures from both netlists (phase margin 83.9614 deg,
common-mode margin 71.5756 deg), and the same slice of the tone bench took
160 s, as long as on the schematic core. The merge has its own unit tests
(``tests/test_merge_fingers.py``).

.. image:: arasha_core.png

Floor plan
----------

From left to right the core holds the decoupling capacitors, the bias, the
CMFB and the opamp. Under them runs a bus of metal 2 lines for the nets that
join blocks: ``vssa``, ``vdda``, ``vcmi``, ``vcasp``, ``vcasn``, ``vbp``,
``vcmo`` and ``vcmfb``, the last nearest the blocks so that its drops are the
shortest.

Each block is a stack of lines of device cells. Every line sits in its own
guard ring (p+ taps on ``vssa`` around NMOS devices and resistors, n+ taps in
the n-well on ``vdda`` around PMOS devices), which keeps every diffusion well
inside the latch-up distance to a tap. The wiring keeps one direction per
layer:

* metal 1 runs vertically: the source and drain stripes of the generators,
  extended down to their tracks, and one riser from each cell's gate strap up
  to its track;
* metal 2 runs horizontally: source and drain tracks under each line, gate
  tracks over it, and the bus;
* metal 3 runs vertically: one column for each net at the left of its block,
  which every track of that net meets, and which drops to the bus where the
  net leaves the block;
* metal 4 joins the top plates of the MIM capacitors.

The capacitors are one column of cap_mim_m3_1 cells. The bottom plates of
each device are joined in metal 3, and the top plates (``vssa``) by a metal 4
strap along the column.

Matching
--------

Each device is drawn as ``units`` equal cells, and a line lists the cells in
the order that matching asks for. The orders are built from the unit counts,
so they follow the table.

.. list-table::
   :header-rows: 1

   * - devices
     - arrangement
   * - input pair M1, M2
     - two lines crossed (ABBA over BAAB), dummies at both ends, one guard ring around both lines
   * - PMOS cascodes M3, M4; NMOS cascodes M5, M6; NMOS loads M7, M8
     - interdigitated ABBA, dummies at both ends
   * - opamp tail MT
     - five two-finger cells in a line, dummies at both ends
   * - CMFB pairs MA1, MA2 and MB1, MB2; tails MTA, MTB; diodes MDA, MDB
     - interdigitated pair by pair, dummies at both ends
   * - bias PMOS mirror on ``vbp`` and ``vbuf`` (M3, M4, MB1, MN1, MC3, MO1, MR1)
     - one array, halves mirrored about its centre, dummies at both ends
   * - bias NMOS mirror on ``vn`` (M1, M2, MB2)
     - one array, halves mirrored about its centre, dummies at both ends
   * - bias replica sink mirror on ``vsink`` (MR2, MC2, MC6, MQ2)
     - one array, halves mirrored about its centre, dummies at both ends
   * - resistors R1 to R6
     - one line of straight res_high_po segments, joined in metal

Dummies take the cell of their neighbour, with gate, source and drain on the
rail of their ring, and LVS drops them. R1 is a single straight segment of
2.9 um, because splitting it would add the end resistance of every further
pair of contacts to the reference. R3 and R4 are two segments joined in metal
at ``ptail2``.

Device sizes
------------

The table at the top of the script holds every device's model, total width W,
length L, fingers nf and unit count, with its drain, gate and source nets, as
in the schematics. Each cell is drawn with W / nf per finger and nf / units
fingers, and the placement of each line follows from the cells' bounding
boxes, so a change of W, L or nf is an edit of that one row. A change of the
unit count must still divide nf, and the script stops with an error when a
line does not place exactly the table's number of units of each device. A new
device is a new row, named in the pattern of the line that holds it.

Ports and labels
----------------

Ports are labelled on metal in the top cell. A net that joins blocks is
labelled on its bus line (metal 2), and any other port on its block's column
(metal 3). Under a layout fault a bench can probe only labelled nets, so the
inner nets that benches read are labelled too.

.. list-table::
   :header-rows: 1

   * - label
     - layer
     - net
   * - ``vdda``, ``vssa``, ``vcmi``
     - metal 2, bus
     - ports
   * - ``inp``, ``inn``, ``outp``, ``outn``, ``eq``
     - metal 3, opamp column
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
   * - ``xbias_rs``
     - metal 3, bias column
     - the reference node, ``xbias/rs`` in the schematic

The extracted netlist names an inner net of a subcircuit as ``x1_n`` for
``x1/n``, which is the label used for ``rs``. A bench probes it as in the
schematic, ``v(xcore.xbias.rs)``, with the core instantiated at the top level
of the deck, because signoff rewrites the name only there.

Results
-------

Figures of ``signoff run signoff/arasha_core.toml`` after ``make layout
extract`` on commit 80255e1, with the PMOS cascodes at W = 256 um, which
ended in SIGNOFF PASS. The per-net wiring figures come from ``make extract`` on
the first drawing, before the opamp and CMFB devices were resized, and were not
taken again.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - DRC, KLayout deck and Magic's full rules
     - no errors
   * - LVS
     - match
   * - area
     - 37252 um²
   * - extracted wiring capacitance, all nets
     - 1961 fF
   * - ``outp``, ``outn``
     - 29.4 fF, 34.3 fF
   * - ``inp``, ``inn``
     - 16.6 fF, 17.2 fF
   * - ``vcmfb``
     - 33.9 fF
   * - ``xopamp/d1``, ``xopamp/d2``
     - 45.8 fF, 42.7 fF
   * - bias error 1 us after enable, worst of the four corners
     - 1.6e-8 %
   * - bias error 1 us after a 10 us supply ramp, worst of the four corners
     - 1.1e-8 %

The wiring capacitances are each net's total extracted capacitance to every
other net, and include the coupling between the source and drain stripes of
multi-finger devices. They are well above the estimates that the schematics
carried (10 fF on each output, 5 fF on each input and on ``vcmfb``). The
outputs differ by 4.9 fF, because the tracks take the order in which their
nets first appear in a line. In both cascode lines the ``outn`` track lies
between the two source tracks (``d1`` and ``d2``, ``s5`` and ``s6``), while
the ``outp`` track lies at the edge next to one of them.

The start-up bench of this configuration (``bench/core_startup.sp``) runs the
core alone, loaded with kit devices: the current sources of both input
buffers on ``vbuf``, the two S_top devices and Cs on ``vcmi``, and Co on each
output.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - patch
     - slip
     - caught by
   * - ``tests/faults/layout_cmfb_gate.patch``
     - MB1's gate typed ``cmp`` in the layout table
     - LVS, in ``signoff/arasha_core.toml``
   * - ``tests/faults/bias_startup.patch``
     - MS1's gate on ``en`` in the bias schematic and the layout table alike
     - the ``bias_enable`` row, in ``signoff/arasha.toml``

Because the benches simulate the extracted GDS, a circuit fault inside the
core patches the schematic and the layout script together, so that LVS still
matches, and its build redraws the layout (``make netlists layout``).

The picture above is drawn from the built GDS by
``scripts/layout_png.py`` (``make layout-png``).
