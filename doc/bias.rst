Bias
====

``arasha_bias`` derives every bias current and reference level of the core
from one constant-gm reference. The unit current is 25 uA at tt, which the
opamp, the CMFB and the input buffers mirror from ``vbp`` and ``vbuf`` through
the same pfet_01v8 device at W = 12 um, L = 1 um. The levels ``vcasp``,
``vcasn``, ``vcmi`` and ``vcmo`` come from replicas of the opamp devices they
serve. Each replica carries a multiple of the unit current at the current
density of the device it copies, with the same finger width and length, and is
drawn beside that device (``doc/layout.rst``), so the levels follow process,
supply and temperature together with the opamp and match it locally.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``en``
     - input
     - high enables the block, low turns every current off (vddd levels)
   * - ``vbp``
     - output
     - gate of the 25 uA units, for the opamp tail and the CMFB tails
   * - ``vcasp``
     - output
     - gate of the opamp PMOS cascodes
   * - ``vcasn``
     - output
     - gate of the opamp NMOS cascodes
   * - ``vbuf``
     - output
     - gate of the input buffer current sources, same unit as ``vbp``
   * - ``vcmi``
     - output
     - opamp input common mode, 4 pF of MIM decoupling inside
   * - ``vcmo``
     - output
     - opamp output common mode for the CMFB, 2 pF of MIM decoupling inside
   * - ``vdda``
     - supply
     - 1.71 V to 1.89 V
   * - ``vssa``
     - supply
     - ground

With ``en`` low, ``vbp``, ``vbuf`` and ``vcasp`` are pulled to ``vdda`` and
``vcasn``, ``vcmi`` and ``vcmo`` are pulled to ``vssa``.

Circuit
-------

Reference
~~~~~~~~~

M1 (nfet_01v8, four fingers of W = 4 um, L = 1 um) is diode connected. M2 is
16 such fingers with R1 in its source, and M3 and M4 form the PMOS mirror. M3
and M4 are four 25 uA units each (pfet_01v8, W = 48 um, L = 1 um, nf = 4), so
``vbp`` is the gate of the unit itself and every load gives the unit current
times its number of units. With K = 4 the loop sets the transconductance of
M1 to 1/R1. R1 is two res_high_po segments of 1.41 um by 7.175 um in
parallel, 0.94 kohm at tt, which gives 100 uA in each branch at tt. The current
falls at ss and -40 C, where the mobility is higher, because the loop holds
the transconductance rather than the current.

Because the reference fixes I x R1 to a set fraction of the overdrive of M1,
any voltage drop of the same current on another res_high_po resistor tracks
the saturation voltage of the devices. The replicas below use this for every
margin. For the same reason every margin moves with the mismatch of the
reference, and the reference runs at four units with the wide R1 to halve that
mismatch against a single unit.

Start-up
~~~~~~~~

MS1 (pfet_01v8, W = 0.42 um, L = 20 um) charges the start node while ``en``
is high. In the zero-current state ``vn`` is low, MS2 is off and MS3 pulls
``vbp`` toward ground, which turns on the PMOS mirror. Once the reference
runs, MS2 holds the start node near ground and MS3 is off, and MS1 draws its
remaining current of under 1 uA. MS3 discharges ``vbp`` to ground and not to
``vn``. A start-up device from ``vbp`` to ``vn`` shorts the two mirror gates,
and at ss and -40 C the block then has a second operating point near 1 uA
in which MS2 never turns on.

vbuf
~~~~

MB1 is four units in parallel (W = 48 um, nf = 4) and carries 100 uA from MB2,
the same device as M1. The line is separate from ``vbp`` so that the Cgd
kicks of the buffer current sources, whose drains swing at the input
frequency, do not reach the opamp tail. The gates of the two buffer sources
load it with several picofarads.

Replica sinks
~~~~~~~~~~~~~

The replica chains are sunk by a mirror of their own. MR1, four units, feeds
the diode MR2 (nfet_01v8, eight fingers of 8 um by 2 um, 100 uA), and each
sink is made of the same fingers at 12.5 uA each: MC2 (four, 50 uA), MQ2 and
MC6 (eight each, 100 uA). The fingers run at half the density of M1, so the
sinks keep their drain-source voltage above saturation at 85 C with the
resistors low. At the W/L of the earlier 4 um by 1 um fingers they have four
times the area, which halves their threshold mismatch.

vcmi
~~~~

``vcmi`` is the gate voltage at which an input pair device carries its share
with its source at the tail voltage that the tail needs. R2 (R2A and R2B in
series, each 1.41 um by 12.75 um) drops the tail's source-drain voltage at
50 uA below ``vdda`` to ``ptail``. MC1 (pfet_01v8, four fingers of 6.86 um by
0.35 um, the input pair's fingers at its density) has its source on
``ptail`` and its gate on ``vcmi``. MC3 (pfet_01v8_lvt, eight fingers of
9.14 um by 0.5 um, the PMOS cascode's fingers at its density) has its gate on
``vcasp``, so that MC1's drain sits where the pair's drain does. MC2 sinks
exactly MC1's current at the node ``shift``, and the follower MC5
(nfet_01v8_lvt, W = 16 um, L = 0.5 um, 100 uA from MC6) drives ``vcmi`` from
``shift``. The loop through MC1, MC3 and MC5 sets ``vcmi`` so that MC1
carries what MC2 sinks. MC4, an nfet_01v8_lvt of 20 um by 10 um on ``shift``,
gives the loop its dominant pole. In a scratch AC run of the bias cell alone,
with the S_top devices and Cs on ``vcmi`` and the loop broken at MC5's gate,
the loop had 25 dB to 29 dB of DC gain and a phase margin of 77 deg to 84 deg
at 7 MHz to 10 MHz at tt, at ss (-40 C and 85 C, 1.71 V) and at ff (-40 C and
1.89 V, 85 C and 1.71 V). With half of MC4 the margin fell to 67 deg to
71 deg. The follower keeps ``vcmi`` under 1 kohm for the top-plate kicks, which are far
above the loop's bandwidth.

The sink sits at ``shift``, 0.8 V to 1 V above ground, where it stays in
saturation. In the earlier design the replica MC1 was a diode on ``vcmr``,
0.2 V to 0.35 V above ground, whose sink fell into triode at 1.71 V, and the
current in R2 was the difference of two mirrored currents.

At 85 C MC3 falls into triode, by 0.02 V to 0.12 V in scratch copies of the
``headroom`` runs below at the four corners, so MC1's drain then follows
``shift`` rather than the pair's drain (0.09 V above it at fs_hot_plow, 85 C
and 1.71 V). MC1 stays in saturation and the loop keeps its margin. The pair has more than 0.1 V of headroom at 85 C, so this costs
nothing where it matters. At -40 C, where the pair is tightest, MC3 has 0.2 V
to 0.28 V of margin.

vcasp and vcasn
~~~~~~~~~~~~~~~

R3 (1.41 um by 18.19 um) and R4 (1.41 um by 5.88 um) carry 100 uA from
``vdda``. R3 sets the tail and R4 adds the source-drain voltage of the input
pair. MQ1 is a diode-connected copy of the PMOS cascode at its density
(pfet_01v8_lvt, 16 fingers of 9.14 um by 0.5 um), so ``vcasp`` is one cascode
gate-source voltage below the replica pair drain. The PMOS cascode takes what
is left of the supply above the output common mode, so its margin is
smallest at 1.71 V and 85 C.

For ``vcasn``, two units feed MN2, a diode-connected copy of the NMOS cascode
at its density (nfet_01v8_lvt, four fingers of 3.43 um by 0.5 um), stacked on
R5 (1.41 um by 21 um). The drop of R5 is the drain-source voltage that the
NMOS load keeps.

Every drop on a res_high_po resistor scales with the saturation voltage of the
devices, so each margin grows from cold to hot. The lengths of R2, R4 and R5
were chosen so that the tail and the input pair come out about equal at
-40 C and 1.71 V, where both are smallest, and the NMOS load above them.

vcmo
~~~~

One unit feeds MO2, a cascode-type device at under a third of the cascode
density (W = 24 um, nf = 6), stacked on R6 (1 um). The gate-source voltage of
MO2 falls with temperature while the drop of R6 rises, so ``vcmo`` stays
between 0.59 V and 0.64 V at every corner. That is near the middle of the
opamp output range, which is narrowest at ss and 85 C.

Power-down
~~~~~~~~~~

An inverter makes ``enb`` from ``en``. With ``en`` low, MP1, MB3 and MQ3 pull
``vbp``, ``vbuf`` and ``vcasp`` to ``vdda``, and MP2, MR3, MN3, MC7, MC8 and
MO3 pull ``vn``, ``vsink``, ``vcasn``, ``shift``, ``vcmi`` and ``vcmo`` to
``vssa``. MC3 is then off, so no current flows through R2. MS1 is off and MS4
holds the start node low, so no start-up current flows while the block is
disabled. In scratch operating points of the bias cell alone, the disabled block
drew 0.9 uA at ff, 85 C and 1.89 V, and the enabled block 0.72 mA at tt.

Testbenches
-----------

``bench/startup.sp`` runs enable and supply-ramp transients of the block with
its real loads: the opamp, the CMFB and both input buffers. The opamp sits in
the sampling phase, with its outputs equalized, and an S_top device on each
side connects a 1 pF MIM sampling capacitor to ``vcmi``.

The start-up bench checks the reference current of the operating point against the
constant-gm design value, 25 uA scaled by (3.85 kohm / R1)^2 with R1 read from
a copy of the resistor at the corner. A current outside 50 % to 150 % of that
value stops the run with an error, so no figure is printed.

The start-up bench holds two copies of the block and its loads. The first has
the supply up and ``en`` rising at 0.5 us through 1 kohm with 200 ps edges.
The second has ``vdda``, vddd and ``en`` ramping together from zero to the
corner supply in 10 us. Their DC values give the biased operating point, and the
transient starts from the powered-down state. The bench reads the reference
current, the six output levels, the opamp tail current and one buffer source
current 1 us and 10 us after each event. ``enable_error_pct`` and
``ramp_error_pct`` are the worst relative errors at 1 us. Any value still more
than 1 % away at 10 us misses ``enable_final_error_pct`` or
``ramp_final_error_pct``, so a dead or late reference fails those rows.
``enable_settle_ns`` and ``ramp_settle_ns`` give the time after which every
quantity stays within 5 %.

The start-up deck uses gear integration. With the trapezoidal rule the load
currents ring by a few percent on a settled circuit, which reads as a false
start-up error.

``bench/headroom.sp`` reads the magnitude of Vds less that of Vdsat for the
opamp's signal path and the CMFB pairs, on the core's three schematic cells
in the hold environment of ``bench/hold.spice``. The bench drives M10 on
through 1 kohm, so that its operating point is the end of sampling, with the
outputs equalized. Without mismatch that is the hold point itself. With
mismatch a static hold point leaves the loop open at DC, because Co and Cs
carry no DC, and the opamp then rails on its offset. In hold the outputs move
apart by about twice the offset, which moves the cascodes and the CMFB pairs,
whose margins are the largest. On the design before this one, a transient
that released M10 and read the margins 30 ns into hold agreed with the end of
sampling within 1.9 mV in all 64 runs at ss_cold, and found the worst margin
in the same device group in each (in four runs on the other device of the
input pair). That transient was not kept, because at ff and 85 C its first step
failed to converge or left a false differential kick on the floating hold
nodes. The bench also requires the top plates to sit on ``vcmi``, where the
inductors of the hold environment hold them, because an operating point that
fails to converge falls back to a transient one that leaves them apart.

Results
-------

Netlists of commit 9ac24fc. The levels come from the operating point
of the ``loop`` bench (hold configuration, ``signoff sim signoff/arasha.toml
loop --schematic --corner CORNER``) and the start-up figures from the
``startup`` bench on the extracted core (``signoff sim signoff/arasha.toml
startup --corner tt,ss_cold,ss_hot,ff_cold``).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``vbp`` (V)
     - 0.551
     - 0.409
     - 0.527
     - 0.573
   * - ``vcasp`` (V)
     - 0.591
     - 0.522
     - 0.455
     - 0.753
   * - ``vcasn`` (V)
     - 0.912
     - 0.863
     - 0.937
     - 0.873
   * - ``vcmi`` (V)
     - 0.321
     - 0.241
     - 0.275
     - 0.380
   * - ``vcmo`` (V)
     - 0.602
     - 0.631
     - 0.595
     - 0.612
   * - opamp output common mode (V)
     - 0.629
     - 0.661
     - 0.621
     - 0.640
   * - opamp tail current (uA)
     - 336
     - 219
     - 317
     - 337
   * - S_top overdrive (V)
     - 0.83
     - 0.72
     - 0.81
     - 0.82
   * - ``enable_error_pct``
     - 1.6e-9
     - 2.7e-9
     - 1.7e-9
     - 1.4e-9
   * - ``ramp_error_pct``
     - 1.7e-9
     - 2.0e-9
     - 3.0e-9
     - 1.9e-9
   * - ``enable_settle_ns``
     - 200
     - 260
     - 260
     - 150
   * - ``ramp_settle_ns``
     - 0
     - 0
     - 0
     - 0

The S_top overdrive is vddd less ``vcmi`` less the threshold of S_top with its
body effect. A ramp settling time of 0 means that every quantity was already
within 5 % when the supply reached its final value. The core's ``vdda``
current at tt is 1.156 mA, read from the operating point of the ``startup``
deck on the extracted core, against 0.831 mA before the reference, the sinks
and the replicas were enlarged.

Headroom
~~~~~~~~

The smallest margin of each row over the four temperature and supply ends
(-40 C and 85 C, 1.71 V and 1.89 V) at each corner, and the worst of the 16
fixed mismatch seeds of ``headroom_mismatch``, from ``signoff sim
signoff/arasha.toml headroom --corner tt,ss_cold,ss_hot,ff_cold --samples 0``
and ``signoff sim signoff/arasha.toml headroom --corner ss_cold,ff_cold``:

.. list-table::
   :header-rows: 1

   * - figure
     - worst (V)
     - where
   * - ``headroom``, four corners
     - 0.078
     - ss, -40 C, 1.71 V, the tail
   * - ``headroom_mismatch``, ss_cold and ff_cold
     - 0.069
     - ss, -40 C, 1.71 V, seed 7, the input pair

On the design before, the same deck gave 0.061 V without mismatch and 0.029 V
with it (ss, -40 C, 1.89 V, seed 14, the input pair). Scratch copies of that
run at ss, -40 C and 1.89 V, with each gate shifted by 1 mV and each resistor
lengthened by 1 % in turn, weighted by the threshold and resistance spread of
80 kit devices of each geometry, put most of the spread on the replica sinks
(9 mV each from MC2 and MQ2 on the pair, 12 mV each from MR1 and MR2 on the
tail), on MC3, whose current the old ``vcmi`` chain subtracted from its sink
(7 mV), and on the reference (3 mV to 8 mV each from M1 to M4 and R1 on
the tail). Over
the 16 seeds at ss_cold and -40 C the changes take the standard deviation of
the pair's margin from 15 mV to 16 mV down to 5.2 mV to 5.5 mV, and the
tail's from 11 mV to 14 mV down to under 4 mV.

At the crossings of ``bench/crossings.toml`` with the same 16 seeds
(``signoff sim bench/crossings.toml headroom --corner fs_hot_plow,ss_cold_plow
--samples 16``), ss_cold_plow keeps 0.072 V. At fs_hot_plow, 85 C and 1.71 V,
the PMOS cascode has 0.076 V without mismatch and 0.027 V in the worst seed,
and six seeds fall under 0.05 V (``signoff/pending``). There the margin moves
with the reference current through the drop on R3 and R4, and with the output
common mode through the CMFB diode MDB. Scratch runs of the same deck on the
schematics of the design before gave 0.064 V and -0.011 V at that point.

Planted faults
--------------

``tests/faults/bias_startup.patch`` moves the gate of MS1 from ``enb`` to
``en``. MS1 is then off whenever the block is enabled and the reference stays
in its zero-current state. ``tests/faults/bias_slow_start.patch`` puts a PMOS
capacitor of 20 um by 15 um (about 2.5 pF) between the start node and
``vdda``, which MS1 charges with under 1 uA, so the reference starts late.
Both patch the schematic and the layout script together.

Runs of ``signoff sim signoff/arasha.toml startup`` on copies with each patch
applied and the core redrawn and extracted, on the tree of commit 9ac24fc:

.. list-table::
   :header-rows: 1

   * - patch
     - corner
     - ``enable_error_pct``
     - ``enable_final_error_pct``
     - ``enable_settle_ns``
   * - ``bias_slow_start``
     - tt
     - 227
     - 1.1e-9
     - 3290
   * - ``bias_slow_start``
     - ss_cold
     - 318
     - 2.2e-9
     - 4010
   * - ``bias_slow_start``
     - ss_hot
     - 287
     - 1.0e-9
     - 4460
   * - ``bias_slow_start``
     - ff_cold
     - 230
     - 2.0e-9
     - 2430
   * - ``bias_startup``
     - tt
     - 227
     - 227
     - 19510

The slow start misses ``bias_enable`` at every corner and meets
``bias_enable_final``, so only the 1 us row catches it. The dead reference
misses both, and both supply-ramp rows as well. Its fault entry aims at
``bias_enable_final``, which no other fault tests. In ``signoff run
signoff/arasha.toml --only faults -j 2`` on the same tree, the fault copies
missed ``bias_enable`` (slow start) and ``bias_enable_final`` (dead
reference) at all four corners with 227 % to 318 %. That run was stopped
during its pass over the clean copy, which reruns every row, so it gave no
verdict of the fault check.
