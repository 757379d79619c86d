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
supply and temperature together with the opamp and match it locally. The tail
and ``vcmi`` are set down from ``vdda`` and the PMOS cascodes up from
``vcmo``, and the input pair takes the rest of the supply.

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

With ``en`` low, ``vbp`` and ``vbuf`` are pulled to ``vdda`` and ``vcasp``,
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
sink is made of the same fingers at 12.5 uA each: MC2 and MQ2 (four each,
50 uA) and MC6 (eight, 100 uA). The fingers run at half the density of M1, so
the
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
``ptail``, its gate on ``vcmi`` and its drain on ``shift``. MC2 sinks exactly
MC1's current at ``shift``, and the follower MC5 (nfet_01v8_lvt, W = 16 um,
L = 0.5 um, 100 uA from MC6) drives ``vcmi`` from ``shift``. The loop through
MC1 and MC5 sets ``vcmi`` so that MC1 carries what MC2 sinks. MC4, an
nfet_01v8_lvt of 20 um by 10 um on ``shift``, gives the loop its dominant
pole. The follower keeps ``vcmi`` under 1 kohm for the top-plate kicks, which
are far above the loop's bandwidth.

MC9 (pfet_01v8, W = 32 um, L = 0.15 um) sits between ``vdda`` and R2 with its
gate on ``enb``. It adds 2 mV to 8 mV to the drop of R2, and it cuts the path
through R2, MC1 and the ``shift`` clamp MC7 when the block is disabled.

MC1's drain sits on ``shift``, 0.82 V to 1.21 V above ground, and not at the
input pair's drain, which lies lower (see ``vcasp``). MC1 stays in saturation
with 0.11 V to 0.51 V of margin, and the difference in source-drain voltage
moves ``vcmi`` by a few millivolts through the output conductance. An AC run
of a scratch deck of the bias cell alone, with the S_top devices and Cs on
``vcmi`` and the loop broken at MC5's gate by an inductor and a capacitor,
gave 21.8 dB to 25.5 dB of DC loop gain and 77 deg to 85 deg of phase margin
at 7.4 MHz to 10.7 MHz. It was run at tt (27 C, 1.8 V), ss (-40 C and 85 C,
1.71 V), ff (-40 C, 1.89 V), ff (85 C, 1.71 V) and fs with the passives low
(85 C, 1.71 V).

The sink sits at ``shift``, where it stays in saturation. In an earlier design
the replica MC1 was a diode on ``vcmr``, 0.2 V to 0.35 V above ground, whose
sink fell into triode at 1.71 V, and the current in R2 was the difference of
two mirrored currents.

vcasp
~~~~~

The PMOS cascodes stand on ``vcmo``. MO1 (four units, 100 uA) feeds the node
``ctop``. Half of its current goes down R3 (1.41 um by 19.7 um) into the
``vcmo`` stack, and half through MQ1 into the sink MQ2. MQ1 is a
diode-connected copy of the cascode at its density (pfet_01v8_lvt, eight
fingers of 9.14 um by 0.5 um, 50 uA), so ``vcasp`` lies one cascode
gate-source voltage below ``ctop`` and the cascode sources ``d1`` and ``d2``
sit at ``ctop``. The cascode's source-drain voltage is therefore the drop on
R3 plus ``vcmo`` less the output common mode. It does not depend on the
supply, and it grows with the saturation voltage of the devices, as every
drop that R1 sets does. The input pair takes what remains between the tail
and ``ctop``, which grows with the supply and is least at 85 C and 1.71 V.

R3 carries the difference of MO1's and MQ2's currents at a ratio of 2 to 1,
so the mismatch of the two mirrors moves its drop by a few millivolts. The
output common mode sits 25 mV to 30 mV above ``vcmo``, because the CMFB
diode MDB works at a higher drain-source voltage than the loads it mirrors
into. That offset and its mismatch come off the cascode's margin, and the
length of R3 allows for both.

With the PMOS slow at -40 C, the cascode's gate-source voltage reaches 0.85 V
with its body effect, and ``ctop`` is then too low for MQ2 to stay in
saturation. ``vcasp`` rests near 0.07 V (ss, -40 C, 1.71 V), MQ1 carries
about 70 % of its share, and ``d1`` sits above ``ctop``. The cascode then
has 0.15 V of margin and the input pair more than 0.4 V, so this error is on
the safe side. At tt and -40 C MQ2 is at the edge of saturation.

vcasn
~~~~~

Two units feed MN2, a diode-connected copy of the NMOS cascode at its density
(nfet_01v8_lvt, four fingers of 3.43 um by 0.5 um), stacked on R5 (1.41 um by
21 um). The drop of R5 is the drain-source voltage that the NMOS load keeps.

Every drop on a res_high_po resistor scales with the saturation voltage of the
devices, so each margin set by one grows from cold to hot. The length of R2
was chosen for the tail's margin at -40 C and 1.71 V, where it is smallest,
and that of R5 gives the NMOS load somewhat more. The length of R3 balances
the cascode at -40 C against the input pair at 85 C and 1.71 V with the
passives low, which both keep about 0.095 V without mismatch.

vcmo
~~~~

The 50 uA that comes down R3 flows through MO2, a cascode-type device at under
a third of the cascode density (W = 48 um, nf = 12), stacked on R6A and R6B
in parallel (each 0.35 um by 1 um). The gate-source voltage of MO2 falls with
temperature while the drop of R6A and R6B rises, so ``vcmo`` stays between
0.60 V and 0.65 V at the four corners. That is near the middle of the opamp
output range, which is narrowest at ss and 85 C. ``vcmo`` is highest at ss
and -40 C, where MQ1 carries less and more of MO1's current comes down R3.

Power-down
~~~~~~~~~~

An inverter makes ``enb`` from ``en``. With ``en`` low, MP1 and MB3 pull
``vbp`` and ``vbuf`` to ``vdda``, and MP2, MR3, MN3, MC7, MC8, MO3 and MQ3
pull ``vn``, ``vsink``, ``vcasn``, ``shift``, ``vcmi``, ``vcmo`` and
``vcasp`` to ``vssa``. MC9 cuts the path through R2. ``vcasp`` is pulled low
and not to ``vdda``, because MQ1 would then hold the whole supply between
``vcasp`` and ``ctop`` and leak about 1 uA at ff, 85 C and 1.89 V. MS1 is off
and MS4 holds the start node low, so no start-up current flows while the
block is disabled. In scratch operating points of the bias cell alone, the disabled
block drew 0.19 uA at ff, 85 C and 1.89 V, and the enabled block 0.69 mA at
tt.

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
apart by about twice the offset, which moves the margins of the cascodes and
the CMFB pairs by about as much. On the design before attempt 1 (Headroom
below), a transient that released M10 and read the margins 30 ns into hold
agreed with the end of sampling within 1.9 mV in all 64 runs at ss_cold, and
found the worst margin in the same device group in each (in four runs on the
other device of the input pair). It was not repeated on the present design,
and it was not kept, because at ff and 85 C its first step failed to converge
or left a false differential kick on the floating hold nodes. The bench also
requires the top plates to sit on ``vcmi``, where the inductors of the hold
environment hold them, because an operating point that fails to converge
falls back to a transient one that leaves them apart.

Results
-------

Netlists of commit 17c2163. The levels come from the operating point of the
``headroom`` deck (the hold environment of ``bench/hold.spice`` with the
outputs equalized, on the schematic cells) at each corner's own temperature
and supply, read by a scratch copy of the deck, and the start-up figures from
the ``startup`` bench on the extracted core (``signoff sim
signoff/arasha.toml startup``, run folder ``build/sim-startup-f``).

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
     - 0.206
     - 0.066
     - 0.241
     - 0.150
   * - ``ctop`` (V)
     - 0.859
     - 0.871
     - 0.871
     - 0.838
   * - ``vcasn`` (V)
     - 0.912
     - 0.863
     - 0.937
     - 0.873
   * - ``vcmi`` (V)
     - 0.321
     - 0.244
     - 0.273
     - 0.382
   * - ``vcmo`` (V)
     - 0.607
     - 0.652
     - 0.599
     - 0.619
   * - opamp output common mode (V)
     - 0.634
     - 0.681
     - 0.625
     - 0.647
   * - PMOS cascode source-drain voltage (V)
     - 0.246
     - 0.228
     - 0.265
     - 0.216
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
     - 1.5e-9
     - 2.4e-9
     - 2.3e-9
     - 1.4e-9
   * - ``ramp_error_pct``
     - 2.7e-9
     - 2.1e-9
     - 3.1e-9
     - 2.3e-9
   * - ``enable_settle_ns``
     - 220
     - 270
     - 310
     - 160
   * - ``ramp_settle_ns``
     - 0
     - 0
     - 0
     - 0

The S_top overdrive is vddd less ``vcmi`` less the threshold of S_top with its
body effect. A ramp settling time of 0 means that every quantity was already
within 5 % when the supply reached its final value. The core's ``vdda``
current at tt is 1.132 mA, read from the operating point of the ``startup``
deck on the extracted core, against 1.156 mA with the cascode bias hung from
``vdda``.

Headroom
~~~~~~~~

The smallest margin of each row over the four temperature and supply ends
(-40 C and 85 C, 1.71 V and 1.89 V) at each corner, and the worst of the 16
fixed mismatch seeds, on commit 17c2163:

.. list-table::
   :header-rows: 1

   * - figure
     - worst (V)
     - where
   * - ``headroom``, four corners
     - 0.082
     - ss, -40 C, 1.71 V, the tail
   * - ``headroom_mismatch``, ss_cold and ff_cold
     - 0.080
     - ss, -40 C, 1.71 V, seed 14, the tail
   * - crossings without mismatch
     - 0.078
     - sf, -40 C, 1.71 V, the tail
   * - fs_hot_plow, 16 seeds
     - 0.066
     - 85 C, 1.71 V, seed 2, the CMFB pair device on ``vcmo``
   * - ss_cold_plow and ss_hot_plow, 16 seeds
     - 0.062
     - 85 C, 1.71 V, seed 11, the input pair
   * - ff_hot, 16 seeds
     - 0.082
     - -40 C, 1.71 V, seed 14, the tail
   * - PMOS cascode alone, fs_hot_plow, 16 seeds
     - 0.080
     - -40 C, 1.71 V, seed 2

The rows of ``signoff/arasha.toml`` come from ``signoff sim
signoff/arasha.toml headroom`` (run folder ``build/sim-headroom-a2f``), the
crossings without mismatch from ``signoff sim bench/crossings.toml headroom
--samples 0`` at every crossing, and the seeds at the crossings from
``signoff sim bench/crossings.toml headroom --corner
fs_hot_plow,ss_cold_plow,ff_hot,ss_hot_plow --samples 16`` (run folder
``build/sim-hr-cross-a2f``). ss_cold_plow and ss_hot_plow differ only in
their own temperature, which the row's four ends replace, so they give the
same figures. ``make crossings`` runs ``headroom_mismatch`` at every
crossing.

At fs_hot_plow, 85 C and 1.71 V the PMOS cascode has 0.122 V without
mismatch and 0.106 V in the worst seed. The input pair, which now takes what
the supply leaves, is smallest at 85 C and 1.71 V with the passives low
(0.095 V without mismatch at ss_cold_plow), and it carries the mismatch of
the reference current twice, because a larger current lowers the tail node
through R2 and raises ``ctop`` through R3.

Attempts at fs_hot_plow, each the worst of the 16 seeds of ``signoff sim
bench/crossings.toml headroom --corner fs_hot_plow,ss_cold_plow --samples 16``:

.. list-table::
   :header-rows: 1

   * - attempt
     - bias
     - without mismatch (V)
     - worst seed (V)
   * - before 1
     - ``vcasp`` from R3 and R4 below ``vdda``, single-unit reference
     - 0.064
     - -0.011
   * - 1, commit 9ac24fc
     - as before, with a four-unit reference, larger sinks and replicas with
       the opamp's fingers
     - 0.076
     - 0.027
   * - 2, commit 17c2163
     - ``vcasp`` from a cascode replica standing on ``vcmo``
     - 0.085
     - 0.066

The figures of attempt 2 are the smallest margin of any device, which at
fs_hot_plow is the CMFB pair device on ``vcmo``. A scratch step of attempt 2,
with MQ1 at 25 uA and MC3 kept, gave 0.071 V at fs_hot_plow, and showed MC3
in triode at every corner.

Before attempt 1, the same deck gave 0.061 V without mismatch and 0.029 V
with it at ss_cold (ss, -40 C, 1.89 V, seed 14, the input pair). Scratch
copies of that run at ss, -40 C and 1.89 V, with each gate shifted by 1 mV
and each resistor lengthened by 1 % in turn, weighted by the threshold and
resistance spread of 80 kit devices of each geometry, put most of the spread
on the replica sinks (9 mV each from MC2 and MQ2 on the pair, 12 mV each from
MR1 and MR2 on the tail), on the old MC3, whose current the ``vcmi`` chain of
that design subtracted from its sink (7 mV), and on the reference (3 mV to
8 mV each from M1 to M4 and R1 on the tail). Over the 16 seeds at ss_cold
and -40 C, attempt 1 took the standard deviation of the pair's margin from
15 mV to 16 mV down to 5.2 mV to 5.5 mV, and the tail's from 11 mV to 14 mV
down to under 4 mV.

Planted faults
--------------

``tests/faults/bias_startup.patch`` moves the gate of MS1 from ``enb`` to
``en``. MS1 is then off whenever the block is enabled and the reference stays
in its zero-current state. ``tests/faults/bias_slow_start.patch`` puts a PMOS
capacitor of 20 um by 15 um (about 2.5 pF) between the start node and
``vdda``, which MS1 charges with under 1 uA, so the reference starts late.
Both patch the schematic and the layout script together.

Runs of ``signoff sim signoff/arasha.toml startup`` on copies of the tree of
commit 17c2163 with each patch applied and ``make netlists layout extract``
run:

.. list-table::
   :header-rows: 1

   * - patch
     - corner
     - ``enable_error_pct``
     - ``enable_final_error_pct``
     - ``enable_settle_ns``
   * - ``bias_slow_start``
     - tt
     - 282
     - 1.1e-9
     - 3360
   * - ``bias_slow_start``
     - ss_cold
     - 320
     - 3.1e-9
     - 4080
   * - ``bias_slow_start``
     - ss_hot
     - 357
     - 1.5e-9
     - 4560
   * - ``bias_slow_start``
     - ff_cold
     - 233
     - 7.8e-10
     - 2460
   * - ``bias_startup``
     - tt
     - 297
     - 297
     - 19510
   * - ``bias_startup``
     - ss_cold
     - 320
     - 320
     - 19510
   * - ``bias_startup``
     - ss_hot
     - 367
     - 367
     - 19510
   * - ``bias_startup``
     - ff_cold
     - 233
     - 233
     - 19510

The slow start misses ``bias_enable`` at every corner and meets
``bias_enable_final``, so only the 1 us row catches it. The dead reference
misses both at every corner. Its fault entry aims at ``bias_enable_final``,
which no other fault tests. In these runs the dead reference also missed
``bias_ramp`` at ss_cold (2231 %) and met both supply-ramp rows elsewhere,
because the supply ramp with ``en`` high started the reference. The whole
fault check of ``signoff run signoff/arasha.toml`` was not run.
