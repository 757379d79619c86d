Phase generator in the benches
==============================

The benches run the phase generator in one of two forms. The ``phases`` and
``power`` benches simulate the routed design at transistor level. The long
benches (``tone``, ``settle``, ``offset`` and the model's ramp through the
whole SHA) run its RTL in Icarus inside ngspice, which takes a ninth of the
CPU time, and drive the switch block through the same port buffer at
transistor level. The ``timing`` bench drives the switch block from kit
inverters, and the ``startup`` bench runs the core without phases. Both forms feed the same analog netlist. ``spice/arasha.spice`` holds
``arasha_frontend`` (the input buffers, the switch block, Cs and Co),
``arasha_sha``, which is the front end and ``arasha_core`` without the phase
generator, and ``arasha``, which is ``arasha_sha`` with ``arasha_phases`` on
its ph1 to ph4. The hold benches of ``bench/hold.spice`` use the same front
end.

=======================  ==========================================  =====================================
bench                    phase generator                             level above it
=======================  ==========================================  =====================================
``phases``               ``arasha_phases``, routed, transistors      none
``power``                ``arasha_phases``, routed, transistors      ``arasha``
``tone``, ``offset``     ``arasha_phases_cosim``, RTL in Icarus      ``arasha_sha``
``settle``               ``arasha_phases_cosim_pair``, two counters  two ``arasha_sha``
model ``ramp``           ``arasha_phases_cosim``, RTL in Icarus      ``arasha_sha``
model ``track``          phases held by four kit inverters           ``arasha_sha``
=======================  ==========================================  =====================================

Routed generator
----------------

``make phases`` runs the flow of ``doc/flow.rst`` and keeps its final
netlist, DEF and SPEF in ``build/phases``. Yosys reads the netlist against the
kit's Liberty, and ``scripts/phases_spice.py`` writes the subcircuit
``arasha_phases`` (ports clk rst_n en ph1 ph2 ph3 ph4 vddd vssd) of kit cells
into ``build/phases/arasha_phases.spice``, with the list of the cells it uses
in ``build/phases/arasha_phases.cells``. Each cell's power and body pins go to
vddd and vssd, and each net gets its total wire capacitance from the SPEF as
one capacitor to vssd. The script checks every cell of the DEF against the
netlist. Cells that the netlist leaves out must hold no device in the kit's
SPICE, and it stops on any other difference.

The routed design holds 33 cells with 512 transistors and 37 nets with
67.7 fF of wire capacitance in all. Its 106 fill cells (``fill_1`` to
``fill_8``) and 14 tap cells (``tapvpwrvgnd_1``) hold no devices and are left
out, and the flow places no decap cells. ``[library] cells`` of
``signoff/arasha.toml`` names the 15 kit cells that the netlist uses, so
signoff supplies their transistor-level SPICE.

==============================  =====  ============================
cell                            count  use
==============================  =====  ============================
``dfrtp_1``, ``dfstp_1``        8      phase and state registers
``buf_2``                       7      port buffers and a rebuffer
``clkbuf_4``, ``clkbuf_1``      4      clock tree and its load
``dlygate4sd3_1``               1      hold repair on rst_n
logic (9 kinds)                 13     next state and phase decode
==============================  =====  ============================

The ``phases`` bench runs this netlist alone and compares its outputs with the
state table at every clock. At each corner it printed ``phase_errors = 0`` and
``ph_overlap = 0`` (``signoff sim signoff/arasha.toml phases --corner C``,
folders ``build/sim-phases-tt`` and ``build/sim-phases-C``).

Co-simulated generator
----------------------

``make cosim`` compiles ``rtl/arasha_phases.sv`` with the wrapper
``bench/cosim/arasha_phases_cosim.sv`` (``iverilog -g2012``) into
``build/cosim/arasha_phases_cosim.vvp``, and with ``COPIES = 2`` into
``build/cosim/arasha_phases_cosim_pair.vvp``. ``make phases`` and so the
default build make both. The wrapper has a timescale of 1 ps, one input
vector and one output vector. d_cosim gives the first node of a port list the
most significant bit, so the inputs are {clk of each copy, rst_n, en} and the
outputs {ph1, ph2, ph3, ph4} of each copy, first copy first. All copies share
rst_n and en.

``bench/cosim/arasha_phases_cosim.spice`` holds the two subcircuits that the
decks include, ``arasha_phases_cosim`` with the ports of ``arasha_phases`` and
``arasha_phases_cosim_pair`` with a clock and four phases for each of two
copies. In each, one XSPICE ``d_cosim`` instance (``simulation="ivlng"``) runs
the ``.vvp`` that its model names from ``$ROOT``. Two instances in one run
fail, so the settle bench runs both of its counters in the pair's one
instance.

=====================  ================================================
element                setting
=====================  ================================================
``adc_bridge``         ``in_low = in_high = vdd/2``, delays of 1 ps
``d_cosim``            output delay 1 ps (the default is 1 ns)
``dac_bridge``         0 V and vdd, 100 ps rise and fall, undefined at vdd/2
port buffer            kit ``sky130_fd_sc_hd__buf_2`` on vddd and vssd
=====================  ================================================

A band between the ``adc_bridge`` thresholds would read a clock edge as 'x'
on its way, and Verilog counts 0 to x to 1 as two rising edges. The bridges
and the d_cosim instance are the only ideal elements between the generator
and the switch block. The port buffer, the switch block and everything after it are
transistors. The co-simulated generator draws no supply current, so the power
figure comes from the ``power`` bench alone.

An Icarus d_cosim instance runs for one analysis only. A deck that uses one
therefore runs no ``op`` and reads the biased state from the first point of
its transient, which is the transient's own operating point: the reference
gate and the opamp outputs in range, vdda drawing current, and every phase
low, as reset leaves them. Each of these decks, and the ``power`` deck,
deselects ngspice's transient operating point (``optran 1 1 1 0 10u 0``)
before the transient. A failed operating point then stops the transient with
no data, in place of starting it from the end of a pseudo-transient, and the
deck prints no figure.

Under signoff each deck runs in its own folder, and signoff links the
``.vvp`` that a model names from ``$ROOT`` into it. ``scripts/model_bench.py``
writes and runs its decks itself, so it inlines each relative include of a
deck and makes ``$ROOT`` absolute in both.

Power bench
-----------

``bench/power.sp`` runs ``arasha`` as it is, every block and the routed phase
generator at transistor level, with the full-scale 9.375 MHz tone, loads and
sources of the ``tone`` bench. It averages the power drawn from vdda and vddd
over eight sample periods (200 ns), from 50 ns after channel 1's first turn.
A co-simulated run of the same circuit over 360 ns, with the average vdda power
printed for each 25 ns period (a scratch deck, ``build/sim-scratch-settle``),
read 6.621 mW in the first period, 6.757 mW in the second and 6.771 mW to
6.783 mW in each of the twelve after it, so the window starts at the third
period.

==============  ===================================  =====  ====================
figure          meaning                              limit  row
==============  ===================================  =====  ====================
``power_mw``    vdda and vddd power                  28 mW  ``power``, tt alone
``vdda_mw``     vdda power                           none
``vddd_mw``     vddd power                           none
==============  ===================================  =====  ====================

The deck prints no figure unless the run started biased, channel 1 turned,
the window ends inside the run and both supplies drew current.

Comparison of the two generators
--------------------------------

``make tone-transistor`` writes ``build/compare/tone_transistor.sp``, which is
``bench/tone.sp`` with ``arasha_phases`` in place of its one
``arasha_phases_cosim`` instance, and runs it at tt as the bench
``tone_transistor`` of ``bench/compare.toml``, outside CI
(``COMPARE_CORNER`` picks another corner). The two SFDR figures must agree
within 1 dB.

Results
-------

Each run was ``signoff sim signoff/arasha.toml BENCH --corner CORNER --out
FOLDER`` on the files of commit d302c82, with ``--samples 2`` for the offset
bench. One or two ran at a time, on a machine that other work shared. CPU time
is the user time of ``signoff sim`` and its children.

==========  =======  ==============================================  ========  ==========================
bench       corner   figures                                         CPU (s)   folder
==========  =======  ==============================================  ========  ==========================
``tone``    tt       SFDR 81.478 dB, 1.0504 Vpp, gap 0.0936 V,       440       ``build/sim-tone-tt``
                     floor 0.1375 V, drift 0.0086 mV
``tone``    ss_cold  SFDR 73.483 dB, 1.0574 Vpp, gap 0.0834 V,       417       ``build/sim-tone-ss_cold``
                     floor 0.1012 V, drift 0.0037 mV
``settle``  tt       hold error 0.00126 %                            225       ``build/sim-settle-tt``
``offset``  tt       0.112 mV and 0.024 mV in samples 1 and 2        132       ``build/sim-offset-tt``
``model``   tt       SFDR 79.55 dB, SNDR 66.41 dB                    144       ``build/sim-model-tt``
``power``   tt       7.065 mW (vdda 6.776 mW, vddd 0.289 mW)         579       ``build/sim-power-tt``
``phases``  tt       0 phase errors, 0 overlaps                      49        ``build/sim-phases-tt``
``phases``  ss_cold  0 phase errors, 0 overlaps                      47        ``build/sim-phases-ss_cold``
``phases``  ss_hot   0 phase errors, 0 overlaps                      44        ``build/sim-phases-ss_hot``
``phases``  ff_cold  0 phase errors, 0 overlaps                      55        ``build/sim-phases-ff_cold``
``flow``    none     slack 0.1812 ns and 0.1923 ns, 0 violations     170       ``build/sim-flow``
==========  =======  ==============================================  ========  ==========================

Every row that these benches feed is met at the corners run, the offset row
on 2 of the 16 samples that signoff runs. The model's SFDR
lies 1.93 dB from the tone's at tt, within the 3 dB of the goal
``model_sfdr_error_db``. The vddd power of the co-simulated circuit in the
scratch run above is 0.098 mW, so the routed generator draws about 0.19 mW.

``make tone-transistor`` ran once at tt on the same files
(``build/compare/tt``), beside one other simulation of this work. The two
SFDR figures differ by 0.77 dB, within the 1 dB required, and the
co-simulated run took 9.3 times less CPU time.

==========================  ===============  =====================
figure                      co-simulated     routed, transistors
==========================  ===============  =====================
SFDR (dB)                   81.478           80.708
HD3 (dBc)                   -81.478          -80.708
HD2 (dBc)                   -118.97          -111.74
output (Vpp differential)   1.0504           1.0504
gap output range (V)        0.0936           0.0937
gap node floor (V)          0.1375           0.1375
held drift (mV)             0.00858          0.00864
first ph3 rise (ns)         3.348            3.669
CPU time (s)                440              4092
==========================  ===============  =====================

Tests
-----

``tests/test_bench_tone.py``, ``test_bench_settle.py``, ``test_bench_offset.py``
and ``test_bench_power.py`` run the control sections of the four decks against
small circuits in ``tests/cases/``, in which the phases are top-level sources
as the co-simulated generator gives them. Each deck is refused when the
operating point fails (a loop with no DC solution), when a phase is high at
the first point, and when the reference is out of range. The tone deck resets
each sample to a sentinel of 10 V before it reads it and writes its record,
and prints any figure, only when all 64 samples were read. Samples of -0.4 V
and +0.4 V, each level held for two samples and 1 mV above it, are written
back exactly, and a run that ends 3 ns before the last reading writes no
record. ``scripts/fft.py --bin 15``, the
tone bench's post, takes the tone from bin 15 and fails when another bin is
larger. Its tests take a spur 1 dB under the tone (1.0 dB of SFDR) and 1 dB
over it (refused). The power deck's test puts 2 mA on vdda and 1 mA on vddd,
4 mA bursts for 50 ns inside the window and 10 mA ones before it, and gives
3.6 mW and 3.6 mW, with a burst that overlaps the window by 10 ns counting a
fifth. ``tests/test_phases_spice.py`` converts a small netlist with its DEF and
SPEF, and fails on a placed cell with devices that the netlist lacks, a cell
placed as another, a DEF or SPEF that cannot be read or parsed, and a port
list other than the generator's. ``tests/test_model_decks.py`` checks the
inlined includes and the absolute ``.vvp`` path of the model bench's decks.
