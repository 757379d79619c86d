Phase generator
===============

``arasha_phases`` (``rtl/arasha_phases.sv``) makes the four switch phases of
the SHA from a 320 MHz clock (3.125 ns). It is a 4-bit registered state
counter, placed and routed on sky130_fd_sc_hd by the OpenROAD flow
(``doc/flow.rst``). ``make phases`` turns the routed netlist into the
transistor-level cell that the benches simulate (``doc/phases.rst``). The state is
{channel, step}, with eight steps for each channel. A channel period of 25 ns
holds one sample at 40 MS/s, and the two channels take every other sample. Each phase is the
output of a flop of its own and is decoded from the next state, so the phases
after a rising clock edge are the table entry of the state that the counter
enters at that edge.

=====  =========  ===================================================
port   direction  function
=====  =========  ===================================================
clk    in         320 MHz clock, rising edge active
rst_n  in         asynchronous reset, active low
en     in         enable, sampled at the rising edge
ph1    out        sampling (S_in, S_pre, and S_top through eq)
ph2    out        hold (S_fb)
ph3    out        channel 1 switch (S_ch1)
ph4    out        channel 2 switch (S_ch2)
=====  =========  ===================================================

State table
-----------

=====  =======  ====  ===  ===  ===  ===
state  channel  step  ph1  ph2  ph3  ph4
=====  =======  ====  ===  ===  ===  ===
0      1        0     1    0    1    0
1      1        1     1    0    1    0
2      1        2     1    0    1    0
3      1        3     0    0    1    0
4      1        4     0    1    1    0
5      1        5     0    1    1    0
6      1        6     0    1    1    0
7      1        7     0    0    0    0
8      2        0     1    0    0    1
9      2        1     1    0    0    1
10     2        2     1    0    0    1
11     2        3     0    0    0    1
12     2        4     0    1    0    1
13     2        5     0    1    0    1
14     2        6     0    1    0    1
15     2        7     0    0    0    0
=====  =======  ====  ===  ===  ===  ===

The counter steps from each state to the next, and from state 15 to state 0.
Steps 3 and 7 are the non-overlap states of ph1 and ph2, so the two are never
high together and exactly one state with both low lies between the fall of
either and the rise of the other. ph3 and ph4 are both low in states 7 and 15
alone, which gives them one state of non-overlap in both directions.

Idle and reset
--------------

While en is low, the counter loads state 15 (IDLE) at every rising edge, and
every phase is low there. Because state 15 is followed by state 0, the first
state after en rises is step 0 of channel 1, with ph1 and ph3 high.

rst_n clears the counter to state 15 and the four phase flops to low as soon
as it is asserted, without a clock, and holds them there whatever en is. The
first rising edge after rst_n is released with en high enters state 0. en and
the release of rst_n must be kept away from the rising edge, because the
counter's flops take both in at that edge.

Logic bench
-----------

The bench ``logic`` of ``signoff/arasha.toml`` runs ``bench/logic.sh``, which
compiles and runs two testbenches of the RTL in Icarus Verilog
(``iverilog -g2012``). It stops with a non-zero exit when Icarus is missing,
a compile or a run fails, or a figure line is missing. Both testbenches use a
timescale of 1 ps, with rising clock edges every 3125 ps. en and rst_n change
at the falling edge or later in the same cycle, and the outputs are sampled
781 ps after each rising edge. The routed netlist is checked at transistor
level by the separate ``phases`` bench (``bench/phases.sp``).

The self-checking testbench (``bench/logic/arasha_phases_tb.sv``) keeps a
reference counter of its own and takes the expected phases from the state
table above, written out as constants. It prints ``failures``, the number of
failed checks, with the details of the first 20 on other lines.

=====================  =====================================================
check                  what is required
=====================  =====================================================
state table            at every clock, ph1 to ph4 equal the table entry of
                       the reference state, and the RTL's counter equals it
overlap                ph1 and ph2 never high together, nor ph3 and ph4
non-overlap gap        a phase rises only after its partner has been low for
                       one clock, and after two enabled clocks in a row it
                       rises exactly one clock after its partner falls
idle                   state 15 under reset with en low and with en high,
                       then with rst_n released and en low
en falling             en falls in each of the 16 states and stays low for
                       one to three clocks, the counter idles, and the first
                       state after en rises again has ph1 and ph3 high
reset in a period      rst_n is asserted 390 ps after the falling edge in
                       each of the 16 states with en high, the counter and
                       outputs are idle 100 ps later, and the first state
                       after release has ph1 and ph3 high
complete run           the stimulus reaches its end before a time-out at
                       2000 clocks, and at least 4059 checks are made, each
                       shortfall counting as one more failure
=====================  =====================================================

The reset test (``bench/logic/arasha_phases_reset_tb.sv``) leaves en and
rst_n unknown for the first three clocks, asserts rst_n mid-cycle while en is
still unknown, drives en low during the reset and releases it. From the first
rising edge after rst_n is asserted, each of ph1 to ph4 is sampled at every
clock, and every X or Z is counted in ``unknown_outputs``. The run lasts 4016
clocks. In 4000 of them en follows a 16-bit LFSR with a fixed seed and is low
in about one clock in four, and a second reset is asserted in the middle of
them with en unknown while rst_n is held. A run that ends before its last
clock counts each clock it did not sample, and at least one, as four unknown
outputs.

===========================  =========  ===========
figure                       limit      row
===========================  =========  ===========
``logic.failures``           at most 0  logic_bench
``logic.unknown_outputs``    at most 0  logic_reset
===========================  =========  ===========

Results
-------

Figures of ``signoff sim signoff/arasha.toml logic --out
build/sim-logic-logic`` on commit dd8c307, with the RTL of that commit.

===================  ======
figure               value
===================  ======
failures             0
unknown_outputs      0
checks made          4059
clocks sampled       4016
===================  ======

The run took 1.7 s of wall time and 1.9 s of CPU time, of which the two
Icarus runs take about 0.2 s.

The planted fault ``tests/faults/logic_ph2_early.patch`` decodes ph2 in steps
3 to 5 in place of 4 to 6, so it rises at the edge at which ph1 falls. Its
build is ``make cosim``, which compiles the co-simulated counter of the long
benches from the patched RTL. The flow is not rerun, because the logic bench
compiles the RTL itself and no routed netlist bears on its row. On a clone of
commit dd8c307, with ``make phases`` as the build, ``bench/logic.sh`` printed
``failures = 307`` and ``unknown_outputs = 0``, and ``signoff sim`` reported
the row logic_bench as missed. The same clone without the patch printed
``failures = 0``. The patch was applied again with ``patch -p1`` to a copy of
the files of the co-simulation change, where ``make cosim`` and
``bench/logic.sh`` printed the same two figures. The faults check of
``signoff run`` was not run here.
