Phase generator layout
======================

``arasha_phases`` is placed and routed by the stock OpenROAD flow scripts
(ORFS, in ``$FLOW_HOME``, by default ``/opt/orfs/flow``) on the sky130hd
platform. ``flow/run.sh`` runs the flow from synthesis to the final report on
one thread, with every result, report and log in ``build/flow``, and then
prints the figures of the ``flow`` bench of ``signoff/arasha.toml``.
``make flow`` runs the same script. The flow's own folder is only read.

Configuration
-------------

The settings are in ``flow/config.mk`` and the constraints in
``flow/arasha_phases.sdc``.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - platform
     - sky130hd, with the RTL read by the slang frontend of Yosys
   * - clock
     - ``clk``, 3.125 ns (320 MHz), uncertainty 0.1 ns for setup and 0.05 ns for hold
   * - derate
     - 0.95 early and 1.05 late, on cell and net delays
   * - timing corners
     - slow (``sky130_fd_sc_hd__ss_100C_1v60``) and fast (``sky130_fd_sc_hd__ff_n40C_1v95``), with the platform's one RC set
   * - repair margins
     - 0.1 ns for setup and for hold
   * - port buffers
     - ``sky130_fd_sc_hd__buf_2``
   * - die
     - 44 x 44 um, with a core of 35.42 x 32.64 um (12 rows)
   * - placement density
     - 0.5
   * - threads and seeds
     - one thread, detailed router seed 1

Both corners lie outside the supply range of 1.71 to 1.89 V, the slow one at
1.60 V and 100 C and the fast one at 1.95 V and -40 C.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - constraint
   * - ``clk``
     - input
     - the clock, driven by ``sky130_fd_sc_hd__buf_4``
   * - ``rst_n``, ``en``
     - input
     - input delay 0.1 ns (min) to 1.0 ns (max), driven by ``sky130_fd_sc_hd__buf_4``
   * - ``ph1`` to ``ph4``
     - output
     - output delay 0 ns (min) to 1.0 ns (max), load 5 fF

The port delays count from the mean clock arrival at the registers
(``at_mean_arrival`` of ``/opt/signoff/sdc.tcl``). That is the clock port
before the tree is built and the clock pin of the register nearest the mean
after it. ``rst_n`` and ``en`` are taken to come from registers on ``clk``
outside the SHA, which use a third of the period. The phases feed the switch
drivers, which are not clocked, and the same third of the period is kept for
the wire to them and their first gate. ``rst_n`` is asserted asynchronously,
and its release is timed by the recovery and removal checks of the registers.

ORFS repairs timing right after clock tree synthesis, before the port delays
can follow the tree. ``SKIP_CTS_REPAIR_TIMING`` is therefore set, and
``flow/post_cts.tcl`` (``POST_CTS_TCL``) reads the SDC again with the tree
built, repairs setup and hold at both corners and legalises the placement.
The flow's own choice of port buffer is a delay cell
(``sky130_fd_sc_hd__clkdlybuf4s15_1``), whose slow edges would reach the switch
drivers, so ``buf_2`` is given instead. The netlist holds no tie cell
(``sky130_fd_sc_hd__conb_1``), so no placement padding is set for one.

Figures
-------

``flow/corners.tcl`` (``POST_FINAL_REPORT_TCL``) runs in the flow's final
session, after extraction, and writes the worst slack of each path group at
each corner to ``6_corners.rpt``. ``scripts/flow_figures.py`` reads the flow's
reports and prints three figures.

.. list-table::
   :header-rows: 1

   * - figure
     - source
   * - ``setup_slack_ns``
     - worst setup or recovery slack of the slow and fast corners, from ``6_corners.rpt``
   * - ``hold_slack_ns``
     - worst hold or removal slack of the two corners, from ``6_corners.rpt``
   * - ``route_violations``
     - ``detailedroute__route__drc_errors`` of ``5_2_route.json``, which must equal the number of violations listed in ``5_route_drc.rpt``

The bench exits non-zero and prints no figure when a step of the flow fails, a
report or a corner's section is missing, a number cannot be read, or the
router's count and its report disagree. The reading has unit tests in
``tests/test_flow_figures.py``.

Netlist for the benches
-----------------------

The benches simulate the routed design. ``make phases`` runs ``flow/run.sh``
and keeps the final netlist, DEF and SPEF in ``build/phases``, because the
``flow`` bench deletes ``build/flow`` when it runs the flow again under
signoff. ``doc/phases.rst`` describes how the kept views become the
transistor-level cell. The ``flow`` bench runs ``flow/run.sh --compare
build/phases``, which compares its own ``6_final.v``, ``6_final.def`` and
``6_final.spef`` (without the SPEF's date line) with the kept copies and exits
non-zero before printing a figure when any of them differs. A change to the
RTL or to the flow's settings must therefore be followed by ``make phases``,
which the build does whenever one of them is newer than the kept netlist.

On the files of commit d302c82 a second run of ``make phases`` wrote the same netlist and
DEF as the first and a SPEF that differed only in its date line, and
``signoff sim signoff/arasha.toml flow --out build/sim-flow`` passed the
comparison and printed the figures below in 170 s of CPU time. The same script
with one instance renamed in a copy of the kept netlist stopped with
``arasha_phases.v differs from this run's 6_final.v`` and exit code 1.

Results
-------

The run was ``signoff sim signoff/arasha.toml flow --out build/sim-flow-flow``
on commit 8775565. It took 162 s of wall time and 163 s of CPU time. A second
run (``make flow``) wrote the same database at every step of the flow (the
checksum of each ``.odb`` in ``flow.log``).

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - value
     - worst path
   * - setup slack (ns)
     - at least 0
     - 0.1812
     - slow corner, ``state[0]`` to the ``ph4`` register
   * - hold slack (ns)
     - at least 0
     - 0.1923
     - fast corner, the ``ph4`` register to the port ``ph4``
   * - routing violations
     - at most 0
     - 0
     -

The router's first pass left one violation, and its second pass cleared it.

.. list-table::
   :header-rows: 1

   * - cells
     - count
     - area (um²)
   * - registers (``dfrtp_1``, ``dfstp_1``)
     - 8
     - 205.2
   * - logic
     - 13
     - 147.6
   * - clock tree buffers
     - 4
     - 26.3
   * - port, hold and repair buffers
     - 8
     - 45.0
   * - tap cells
     - 14
     - 17.5
   * - total
     - 47
     - 441.7

The cells fill 38.2% of the 1156 um² core, and 106 fill cells take the rest.
The die is 1936 um². The flow's KLayout DRC and LVS of the GDS were not run.
