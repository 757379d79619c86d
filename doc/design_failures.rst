Design failures
===============

Each note gives what failed, its cause and the fix. Figures name the run that
showed them.

Opamp gain of 33 dB
-------------------

The first opamp, with the input pair and the PMOS cascodes at L = 0.35 um,
gave 33 dB of DC gain in an AC run at tt with ideal bias sources. The PMOS
devices sat at a source-drain voltage of 0.25 V to 0.3 V, barely above their
0.18 V saturation voltage, where their output conductance is high, and the
PMOS side set the output resistance. Both were lengthened to L = 0.5 um at
W = 64 um, and the output common mode was lowered to about 0.6 V to give the
PMOS cascode more room. The gain rose to 45 dB.

Common-mode loop phase margin of 17 degrees
-------------------------------------------

With the NMOS loads at W = 30 um, L = 1 um, the ``loop`` bench gave a
common-mode phase margin of 17 degrees at tt. The CMFB output node, a diode at
25 uA driving the gates of both loads, had its pole near 100 MHz, below the
common-mode loop's unity-gain frequency. The loads were shortened to
W = 15 um, L = 0.5 um, which quarters their gate area, and the CMFB diode
kept a fifth of a load's width. The margin became 63 to 73 degrees over the
four corners.

Loop bench opened after the CMFB input
--------------------------------------

The first ``loop`` bench broke the loop between ``arasha_core`` and Co. The
CMFB senses the opamp outputs inside the core, so its loop stayed closed and
the common-mode return ratio read -59 dB. The bench now instantiates the
core's three cells and opens both loops at the opamp outputs, ahead of the
CMFB inputs and Co.

Loop bench without a hold-state operating point
-----------------------------------------------

In hold, the Cs top plates and the output nodes hold only charge, and a
static phase cannot bootstrap a switch gate. With 1 Tohm from the top plates
to vcmi, junction leakage pulled them to 0.33 V, the input pair went into
triode and the differential loop gain fell to 12 dB. With the output nodes
left at the level that leakage gave them (1.1 V to 1.2 V) and the S_fb gate
at vddd, S_fb was nearly off at ss_cold, and the loop gain fell below 0 dB at
1 MHz. The bench now uses 1 Gohm paths, transparent above 1 kHz, and holds
the output nodes at vcmi, where a gate at vddd gives S_fb and S_ch an overdrive
near their bootstrapped one.

Idle state of the phase generator
---------------------------------

The plan held the counter at state 7 while disabled. The state after 7 is 8,
the first state of channel 2, so the first synthesised netlist started with
channel 2 and the ``phases`` bench counted 21 phase errors. The idle state is
15, the last step of channel 2, where every phase is low too.

Bootstrapped channel switch dragged the output
----------------------------------------------

In the first bootstrap circuit, opening a channel switch discharged its
bootstrap capacitor through the device that ties the capacitor to vop. vop
fell by 0.27 V and about 12 mV was left on the channel load. The channel
switches' bootstrap capacitors now take their bottom plate from bufp while
sampling and float in hold, and every bootstrap releases its bottom plate
before it discharges the gate.

Bootstrap gate stuck high at power-up
-------------------------------------

The operating point of an early switch block settled with a bootstrapped
gate high in its off state, which discharged vop in hold. A 3 um PMOS now
holds each pass gate at vddd while its switch is off.

Bootstrap discharge cascode overstressed
----------------------------------------

Discharging a gate before the bottom plate had fallen put 2.2 V across the
discharge cascode. A slower stage between the release of the bottom plate and
the gate discharge now orders the two.

Simulator stall in the switch benches
-------------------------------------

ngspice stopped with "timestep too small" at 48.9 ns with a 10 ps largest
step. The switch benches use a 25 ps largest step with every source edge on
that grid.

False operating point of the bias
---------------------------------

A start-up device that pulled ``vbp`` to ``vn`` shorted the two mirror gates.
At ss and -40 C the block then had a second operating point near 1 uA in which
the start-up sense device never turned on. The start-up device now pulls
``vbp`` to ground.

Opamp tail below 0.3 V at ss_cold
---------------------------------

The tail of the opamp kept 0.293 V at ss_cold. The replica resistors that set
vcmi were lengthened from 16.5 um to 17.5 um, giving 0.309 V.

False start-up error from trapezoidal ringing
---------------------------------------------

With trapezoidal integration the load currents in the start-up bench rang by
about 2 % on an already settled circuit, which read as start-up error. The
bench uses gear integration.

Tone bench past its time-out
----------------------------

The first ``tone`` run at tt had not finished after 20 minutes. Profiling a
40 ns slice showed that the transistor-level phase generator (22 kit cells,
334 transistors) takes about 80 % of the CPU time: 27.8 s with it against
4.9 s with the phases from sources. The logic must stay at transistor level
in the whole-circuit benches, so the tone bench has a time-out of 40 minutes.

First DRC of the drawn core
---------------------------

The first layout of ``arasha_core`` matched in LVS, but
``signoff run signoff/arasha_core.toml --only drc,lvs`` counted 2752 via.5a
errors, mcon spacing errors at the corners of the guard rings, n-well spacing
errors between stacked PMOS rings, and latch-up distance errors (LU.2, LU.3)
in rings that held several lines. Each via1 sat on a 0.23 um source or drain
stripe, narrower than the via, so metal 1 did not reach past the via on two
opposite sides. Each via1 now gets a metal 1 pad of its own width, the rings
bring their taps up to metal 1 on the left and right sides only, the rings
stand 2 um apart, and every line has its own ring except the input pair.

Metal 3 area of a single-track column
-------------------------------------

After the ports moved from the bus to their blocks' columns, the same run
found met3.6 errors. A net with one track in its block had a column of only
0.4 um by 0.4 um. Every column now reaches 0.4 um beyond its outermost track.

Wire load of the first floor plan
---------------------------------

The first layout took every port down to the bus under the blocks. Extraction
(``make extract``) gave 28.5 fF and 29.1 fF of wiring on ``inp`` and ``inn``
and 33.5 fF and 39.5 fF on ``outp`` and ``outn``, against the 5 fF and 10 fF
that the schematics had carried, because the opamp columns ran from the bus
up past every line to the input pair. Only the nets that join blocks now use
the bus, and the other ports are labelled on their own columns, which brought
the inputs to 16.6 fF and 17.2 fF and the outputs to 29.4 fF and 34.3 fF.

Inner net probed through a wrapper subcircuit
---------------------------------------------

The first core start-up bench built each copy inside a subcircuit and read
the reference node as ``v(xen.xdut.xbias.rs)``.
``signoff sim signoff/arasha_core.toml startup --corner tt --out build/sim-lay-corestartup-tt``
stopped with ``RHS "v(xen.xdut.xbias.rs) / rref" invalid``, because signoff
renames an inner net of the extracted netlist (``xbias_rs``) only where the
core is instantiated at the top level of the deck. Both start-up benches now
instantiate each copy of the core at the top level and copy the reference
node into a plain vector before the loop that reads it.

Buffer source headroom at sf and -40 C
--------------------------------------

The crossings run (``make crossings`` on the first drawn-core branch) gave a
current-source Vsd of 0.289 V at sf, -40 C, 1.71 V and 0.298 V at ss, -40 C
with the passives low, under the 0.3 V of the ``buffer_headroom`` row. The
follower's Vsg is largest where the PMOS threshold is high and the mobility
low. The follower was widened from W = 320 um (nf = 40) to W = 480 um
(nf = 60) at the same length. A shorter length lowers Vsg more but costs
gain (0.86 at fs, 85 C with L = 0.35 um, against the 0.91 row). The ``buffer``
bench then gave 0.325 V at sf, -40 C and 0.340 V at ss, -40 C with the
passives low, and the ``tone`` bench at tt gave 84.9 dB SFDR (78.9 dB
before), because the lower overdrive also lowers the follower's third
harmonic.

Loop bench held by 10 Mohm
--------------------------

With 10 Mohm from vop and von to vcmi, ``signoff sim signoff/arasha.toml loop
--corner ff_cold --at temp=85 --at vdd=1.71`` left vop 0.16 V above vcmi and
stopped at its operating-point check. The reset device of the S_fb bootstrap
leaks 16 nA at that crossing, and the track device passes it to vop. A
resistor low enough to hold that current within 20 mV (1.2 Mohm) would shape
the loop gain up to about 100 kHz, where the DC loop gain is read. The hold nodes are now tied by
1 MH inductors, which set the operating point exactly and are open above a
few hundred Hz.

Loop bench switches off at -40 C
--------------------------------

With vop held at vcmi and the S_fb and S_ch gates at vddd, the loop bench at
tt, -40 C and 1.71 V stopped because S_fb had 0.05 V of overdrive. A first
redesign of the core had raised vcmi to 0.74 V there. vop and von are now
held at vssa, where a gate at vddd is exactly the bootstrapped gate of a 0 V
signal. That drive is higher than at the real signal level, so the bench
reads the switches' on-resistance low (76 ohm at ss_cold).

More tail current without new levels
------------------------------------

Raising the opamp tail from ten to fourteen units with every other size kept
cut the headroom at ff, 85 C and 1.71 V to -0.10 V (PMOS cascode, 0.21 V
against a Vdsat of 0.31 V), and the loop gain there fell to 12 dB, in the
``loop`` and ``headroom`` runs at that crossing. The cascodes and loads were
widened for the new current, and the resistor drops of the replicas were set
again.

Input-pair replica without its lvt
----------------------------------

With the lvt input pair at W = 96 um, L = 0.35 um, vcmi rose to 0.78 V at
ff, -40 C and 1.71 V and left S_top 0.21 V of overdrive. Shortening the tail
drop to give the cascode room would have raised vcmi further and taken S_top
below the 0.2 V that it needs. The pair and
its replica MC1 are now pfet_01v8, which puts vcmi near 0.3 V and leaves
S_top 0.69 V to 0.91 V of overdrive over the corners.

Replica resistor left behind
----------------------------

R3 is a copy of R2 and was left at 17.5 um when R2 was shortened, so the
pair took 0.54 V and the PMOS cascode kept 0 V above its Vdsat at ff, 85 C
and 1.71 V (``headroom`` run of that design). R2 and R3 now change together.

Feedback bootstrap dragged the hold nodes
-----------------------------------------

At the end of every hold the S_fb bootstrap grounded its bottom plate while
its track device, gated by the boosted gate, still tied that plate to vop. The
reset device pulled vop down through it, and xp, the Cs top plates and the
opamp outputs followed. The ``tone`` bench with its end-of-hold rows, run on
that circuit at tt (``--out build/sim-sw-tone-base-tt``), read
``gap_out_dev_max_v`` = 0.645 V and ``gap_node_min_v`` = -0.022 V. The S_fb
plate now reaches vop only through two links gated by the channel gates. The
channel gate falls before the release, so the plate floats when it is pulled
down, and the ``channel_release`` row holds that lead at 150 ps or more.

Feedback links overstressed at turn-on
--------------------------------------

With links as narrow as the track device (2 um), the ``timing`` bench at tt
on the first netlist of the floating plate showed 1.95 V between a link's
gate and ``mid_fb``. When S_fb closes, its empty plate draws charge through
the link and pulled ``mid_fb`` 0.25 V below vop, while the channel gate sat
one supply above vop. The links are now 4 um, which keeps ``mid_fb`` close to
vop.

Feedback gate behind its released plate
---------------------------------------

Once the S_fb plate floats, nothing opposes its reset device, and with a 2 um
reset the plate fell faster than Mpass could bring the switch gate down after
it. The same ``timing`` run showed the gate 1.87 V above the plate at tt. The
reset device of ``arasha_bootstrap`` is 1 um.

Feedback release too early at ff_cold
-------------------------------------

Measured at the plate, the S_fb release came 154 ps after the channel gate's
half swing at tt and 80 ps after it at ff_cold in the ``timing`` bench with
the first links, against the 150 ps row. The two delay inverters of the hold
driver now have their slow device (L = 1.2 um) on the opening edge alone,
which gives 270 ps at ff_cold and closes S_fb about 0.3 ns sooner than before.

Extracted core too slow for CI
------------------------------

The first whole run with the drawn core took about 63 minutes, and the tone
runs passed their 60-minute time-out. Magic extracts each finger of a drawn
array as a transistor of its own, so the core reached ngspice as 225 BSIM
instances where its schematics hold 50: a 200 ns slice of the tone bench at
tt took 229 s against 158 s on the schematic core, side by side. The benches
of ``signoff/arasha.toml`` now simulate the same extraction with each
device's parallel fingers merged into one instance with ``m`` and ``mult``
(``scripts/merge_fingers.py``, ``doc/layout.rst``); the slice took 160 s, and
the loop bench reads the same margins from both netlists. The whole
clean-clone run then took 36.6 minutes; the rest of the gap to 30 is in
``signoff/pending`` (``ci_time``).

Replica sinks in triode with the passives low
---------------------------------------------

In the first run of ``make crossings`` the ``headroom`` bench read 0.034 V on
the opamp tail at ss, 85 C and 1.71 V with the resistors and capacitors low,
against the 0.05 V row. The reference runs at 40 uA there, and the replica
sinks MC2, MQ2 and MC6, unit fingers on ``vn`` at 0.2 V to 0.25 V, were up to
0.057 V into triode. They sank 14 % to 17 % less than their share, so the
drops on R2 and R3 came out short and ``vcmi`` sat too high for the tail. The
sinks now have a mirror of their own (MR1, MR2) at half the density of M1,
which gives 0.066 V at that crossing and 0.080 V over the four corners
(``doc/bias.rst``). A quarter of M1's density left the PMOS cascode only
0.051 V there, because a full sink current on MQ2 also lowers ``vcasp``.

Plate release after on
----------------------

To keep the channel plates from dipping below vssd as their switches close,
each ``on_b`` inverter was made a NAND of ``go`` and ``on`` in a scratch copy
of the ``timing`` deck at ff_cold, so that the plate would be released only
after ``on`` had risen. ``vgs_max_v`` rose from 1.93 V to 1.97 V and
``vds_max_v`` from 1.95 V to 1.97 V. ``pg`` falls slowly through the minimum
Mstart, so Cboot still charged the gate after the NAND had released the plate,
and ``on_b``, held high only by the PMOS that ``on`` turns off, rose 72 mV
above vddd. The plates are released as before. A slower rise of ``on``
halves the dip (attempt 1 in ``doc/switches.rst``).

Device stress left above the supply
-----------------------------------

Three attempts (``doc/switches.rst``, Device stress) brought ``vgs_max_v`` and
``vds_max_v`` of the ``timing`` bench at ff_cold from 1.93 V and 1.95 V down
to 1.907 V and 1.908 V, short of the 1.89 V supply. What is left is the
overshoot of the driver lines beyond the rails at their own edges, which
every CMOS edge at this supply shows. The two attempts that went furthest
gave the half-size bootstrap cells a 0.4 pF Cboot and put 34 fF to 64 fF of
MIM capacitance on every driver line, and the ``tone`` bench at tt then read
HD3 at -80.8 and -78.3 dBc (``build/sim-st-tone-2`` and ``-3``) against
-93.5 dBc with the slower edges alone (``build/sim-st-tone-1``). Larger line
capacitors also slow ``on_b``, and at 7 x 7 um (about 100 fF) ``on`` fell at
ss_cold while the channel plate was still high, which put 2.02 V across
Mdrain in a scratch copy of the deck.

The slower edges alone were not kept either. With them the noise deck of the
``model`` bench found no operating point at tt and fell back to a transient
one, so ``signoff sim signoff/arasha.toml model --corner tt --out
build/sim-st-model-1`` stopped without a value. The deck converges on the
circuit without the change (``build/sim-st-model-0``). In scratch runs it
failed with the longer Mreset alone and passed with the longer ``on`` PMOS
alone, so its operating point is sensitive to small changes in the switches.
``switch_stress`` stays in ``signoff/pending``.

Loop transient stopped by the hold inductors
--------------------------------------------

The first loop bench with held levels ran the transient that finds the levels
with the AC copy's 1 MH hold inductors in the circuit. At ss_hot and ff_cold
ngspice stopped at the first time step ("Timestep too small; initial
timepoint", ``signoff sim signoff/arasha.toml loop --corner
tt,ss_cold,ss_hot,ff_cold``), while the same deck with 1 Mohm in place of the
inductors ran. The holds are now at 1 nH during the transient and at 1 MH for
the operating point and the AC runs (``hold_inductance``).

First hold after the operating point
------------------------------------

The first transient of the held levels sampled the bottom level in the first
channel 1 period after the operating point. Its vop came out 15 mV (tt) and
133 mV (ss_cold) away from the mirror image of the top level's von, which a
settled SHA gives. The run now starts with a channel 2 period, and the three
levels are mirror images within 1.3 mV at every corner.

Worst of three levels read 1 degree
-----------------------------------

The first worst-of-levels code of the loop bench defined its minimum as
``lower(a, b)``. On the test case, whose circuit has a node named ``a``, it
returned 1 degree for every margin, because ngspice took the node's vector for
the argument. The arguments are now ``first`` and ``second``.

Co-simulated phases a nanosecond late
-------------------------------------

The first run of the co-simulated counter, a scratch deck with the bridges,
the wrapper and 10 fF on each phase, put the first rise of ph1 at 4.231 ns,
1.05 ns after the clock edge that made it. d_cosim delays its outputs by 1 ns
unless told otherwise, which is a third of a state. The model in
``bench/cosim/arasha_phases_cosim.spice`` sets ``delay=1p``. With it, and the
kit ``buf_2`` after the bridge, ph3 first rises at 3.348 ns in the ``tone``
bench at tt (``build/sim-tone-tt``), against 3.669 ns from the routed
generator in the ``power`` bench (``build/sim-power-tt``), so the
co-simulated phases lead by the flops' clock-to-output delay, 0.32 ns.

Clock load cell read as an input
--------------------------------

The first ``make phases`` on the routed netlist stopped with ``input X of
clkload0 (sky130_fd_sc_hd__clkbuf_1) is not connected``. The flow places that
cell as a load on one branch of the clock tree and leaves its output open, and
Yosys gives the directions of the connected pins alone. ``scripts/phases_spice.py``
now takes a pin's direction from the cell's blackbox in the same JSON, and the
open output gets a net of its own.

Power bench over its time
-------------------------

The first ``power`` run at tt averaged from 150 ns after channel 1's first
turn, where the tone record starts, and ran 360 ns. It printed 7.063 mW and
took 853 s of CPU time (``build/sim-power-tt-360``). A co-simulated scratch
run of the same circuit (``build/sim-scratch-settle``) gave each sample
period's vdda power within 0.2 % of its final value from the third period on.
The window now starts 50 ns after the first turn and the run ends at 260 ns,
which printed 7.065 mW in 579 s (``build/sim-power-tt``).

Headroom with mismatch read from an open loop
---------------------------------------------

With 16 mismatch seeds, ``signoff sim signoff/arasha.toml headroom --corner
ss_cold --samples 16`` on commit 961eeb8 gave margins down to -0.15 V, and one
seed found no figure because its output common mode sat at 1.0 V. The deck
took a static operating point of the hold configuration, in which Co and Cs
carry no DC, so the differential loop was open and the opamp railed on its
offset. The deck now holds M10 on, so that the operating point is the end of
sampling with the outputs equalized. A transient that released M10 and read
the margins in hold was tried first. At ff and 85 C its first step stopped on
"Timestep too small", or with smaller steps left a 58 mV differential on the
outputs without any mismatch, a numerical kick that the floating hold nodes
kept. Where it ran cleanly (ss_cold, 64 runs) it agreed with the end of
sampling within 2 mV.

Headroom short with mismatch
----------------------------

With the bench above, ``signoff sim signoff/arasha.toml headroom --corner
ss_cold,ff_cold`` gave 0.029 V in the worst of 16 seeds at ss_cold (input
pair, -40 C, 1.89 V, seed 14) and 0.046 V at ff_cold, against the own 0.05 V
row, while the margins without mismatch were 0.061 V and 0.080 V. The replica
chains of the bias carried the mismatch of small sinks, of a sink current
from which another mirrored current was subtracted, and of a single-unit
reference, and the ``vcmi`` sink worked in triode at 1.71 V. The bias now has
a four-unit reference with a wide R1, sinks of 8 um by 2 um fingers on a
four-unit mirror, and a ``vcmi`` loop whose sink stands at 0.8 V and carries
the replica current alone, and the replicas have the fingers of the devices
they copy (``doc/bias.rst``). The same command on commit 9ac24fc gives
0.069 V at ss_cold and 0.077 V at ff_cold.

False operating point in a mismatch run
---------------------------------------

In scratch mismatch runs of an intermediate design, with the reference at two
units, one of 272 operating points found no DC solution by gmin and source
stepping and fell back to ngspice's transient operating point. That point left
the Cs top plates 0.37 V off ``vcmi``, across the inductors that hold them
there, and read the tail at -0.16 V, while ``vbp`` and the output common mode
looked biased. The ``headroom`` deck now refuses a figure when a top plate is
more than 1 mV off ``vcmi``. The kept design converged in all 272 runs of the
same set and in every run of the rows.

Latch-up distance in the cascode ring
-------------------------------------

With both PMOS cascode lines of the opamp in one guard ring, DRC of
``signoff run signoff/arasha_core.toml -j 2`` on the working tree before
commit 9ac24fc found 26
errors of LU.3 (p-diffusion more than 15 um from an n-tap), because lines of
9.14 um fingers with their tracks put the inner diffusion too far from the
ring. Each cascode line now has a ring of its own.

Outputs 3.2 fF apart in the mirrored drawing
--------------------------------------------

The first drawing with the opamp mirrored about its axis gave 83.55 fF on
``outp`` and 86.72 fF on ``outn`` after ``make extract`` on the working tree
before commit 9ac24fc. ``outn`` coupled
2.2 fF more to ``d1`` than ``outp`` to ``d2``, because its track row lay
below that of ``outp`` and the risers of ``d1`` ran beside those of ``outn``
for longer. The cascodes, the input pair and the NMOS cascodes are now two
crossed lines each, the second with its pair rows swapped, and the outputs
come out 0.23 fF apart.

PMOS cascode at fs_hot_plow with mismatch
-----------------------------------------

Outside CI, ``signoff sim bench/crossings.toml headroom --corner
fs_hot_plow,ss_cold_plow --samples 16`` on commit 9ac24fc gives the PMOS
cascode 0.076 V without mismatch and 0.027 V in the worst of 16 seeds at fs,
85 C and 1.71 V with the passives low, and six seeds under 0.05 V. Scratch
runs of the same deck on the design before gave 0.064 V and -0.011 V. One
attempt was made, the bias changes above. The margin moves with the reference
current through the drop on R3 and R4, and with the output common mode
through the CMFB diode MDB, and a cascode bias referred to the output common
mode rather than to ``vdda`` would be needed to close it. The case is listed
in ``signoff/pending``.

PMOS cascode at fs_hot_plow, second attempt
-------------------------------------------

The note above left the PMOS cascode at 0.027 V in the worst of 16 seeds at
fs, 85 C and 1.71 V with the passives low. Its source-drain voltage was the
supply less the drop of the reference current on R3 and R4 less the output
common mode. That drop grows with temperature faster than the cascode's
saturation voltage at fs, and it carried the spread of the reference current.
``vcasp`` now comes from a replica of the cascode whose source stands one
drop of R3 above ``vcmo`` (``doc/bias.rst``, vcasp), and the input pair takes
what the supply leaves. On commit 17c2163 the same command with ``ff_hot``
and ``ss_hot_plow`` added gives at least 0.061 V in every seed, and the
cascode keeps 0.106 V at fs, 85 C and 1.71 V (``doc/bias.rst``, Headroom).

Replica path through R2 when disabled
-------------------------------------

With the cascode replica on ``vcmo``, MC3 sat in triode at every corner and
was taken out. With its gate on ``vcasp``, MC3 had also cut the path from
``vdda`` through R2, MC1 and the clamp MC7 when the block was disabled. The
first switch put in its place, a pfet_01v8_lvt of 32 um by 0.35 um between
MC1 and ``shift`` with its gate on ``enb``, leaked 3.8 uA, and MQ1, held
between ``vcasp`` pulled to ``vdda`` and ``ctop`` at ground, leaked 1.0 uA
more. That was a scratch operating point of the disabled bias cell at ff,
85 C and 1.89 V on the working tree before commit 17c2163. The low-threshold
switch with the whole supply across it leaked through its short channel. MC9
is now a pfet_01v8 at the top of R2, which has the whole supply as its gate
drive when on, and MQ3 pulls ``vcasp`` to ``vssa``. The disabled cell draws
0.19 uA at the same point.

Four-finger cell at L = 0.15 um
-------------------------------

On the working tree before commit 17c2163, ``make layout`` stopped with "no
m1 under -133 801 -131 900 in arasha_pfet_01v8_w8p0_l0p15_f4" when MC9 was
drawn as one cell of four fingers. The script finds each gate pad from the
finger pitch, and in that cell its probe met no metal 1. Every other cell at
L = 0.15 um has a single finger. MC9 is drawn as four cells of one finger.

Co-simulated counter lost in a checkout path with capitals
----------------------------------------------------------

A clean-clone ``.ci/run`` on commit e5a1796 in a folder that ``mktemp -d``
named ``/tmp/tmp.5na81idMAn`` failed ``model_sfdr``: the ramp deck of the
model bench printed "/tmp/tmp.5na81idman/main/build/cosim/arasha_phases_cosim.vvp:
Unable to open input file", the counter gave no phases and the first measure
failed. ngspice folds the ``sim_args`` string of a ``d_cosim`` model to lower
case, and ``scripts/model_bench.py`` wrote the absolute path of the build
there. The tone, settle and offset decks passed, because signoff links each
build into the run folder under a lower-case name. The model bench now does the
same: it links each ``.vvp`` into its run folder under its lower-case name and
names it relative to that folder, and it stops when the build is missing. In
the same folder, ``signoff sim signoff/arasha.toml model --corner tt`` then
gave 79.745 dB of model SFDR.
