Bias
====

``arasha_bias`` derives every bias current and reference level of the core
from one constant-gm reference. The reference current is 25 uA, which is the
unit that the opamp, the CMFB and the input buffers mirror from ``vbp`` and
``vbuf`` through the same pfet_01v8 device at L = 1 um. The levels ``vcasp``,
``vcasn``, ``vcmi`` and ``vcmo`` come from scaled replicas of the opamp
devices they serve. Each replica carries a multiple of the reference current
at the current density of the device it copies, so the levels follow process,
supply and temperature together with the opamp.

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

M1 (nfet_01v8, W = 4 um, L = 1 um) is diode connected. M2 is four fingers of
the same size with R1 in its source, and M3 and M4 form the PMOS mirror. M3 and
M4 are the 25 uA unit itself (pfet_01v8, W = 12 um, L = 1 um), so ``vbp`` is
the gate of M3 and every load gives the unit current times its width ratio.
With K = 4 the loop sets the transconductance of M1 to 1/R1. R1 is one
res_high_po segment of 0.35 um by 2.9 um, 3.85 kohm at tt, which gives 25 uA
at tt. The current falls to 17 uA at ss and -40 C, where the mobility is
higher, because the loop holds the transconductance rather than the current.

Because the reference fixes I x R1 to a set fraction of the overdrive of M1,
any voltage drop of the same current on another res_high_po resistor tracks
the saturation voltage of the devices. The replicas below use this for every
margin.

Start-up
~~~~~~~~

MS1 (pfet_01v8, W = 0.42 um, L = 20 um) charges the start node while ``en``
is high. In the zero-current state ``vn`` is low, MS2 is off and MS3 pulls
``vbp`` toward ground, which turns on the PMOS mirror. Once the reference
runs, MS2 holds the start node near ground and MS3 is off, and MS1 draws its
remaining 0.37 uA to 0.80 uA. MS3 discharges ``vbp`` to ground and not to
``vn``. A start-up device from ``vbp`` to ``vn`` shorts the two mirror gates,
and at ss and -40 C the block then has a second operating point near 1 uA
in which MS2 never turns on.

vbuf
~~~~

MB1 is four units in parallel (W = 48 um, nf = 4) and carries 100 uA from MB2,
four fingers of M1. The line is separate from ``vbp`` so that the Cgd kicks of
the buffer current sources, whose drains swing at the input frequency, do not
reach the opamp tail. The gates of the two buffer sources load it with several
picofarads.

vcmi
~~~~

R2 (0.35 um by 17 um) carries 25 uA from ``vdda`` and sets the replica tail
node. MC1 is one opamp input device at the same current density
(pfet_01v8, W = 13.72 um, L = 0.35 um, nf = 2), diode connected, with its
body on ``vdda`` as in the opamp. Its drain ``vcmr`` is the level that keeps
the opamp tail at the drop of R2. The follower MC5 (nfet_01v8_lvt, W = 16 um,
100 uA) drives ``vcmi`` from ``vcmr``. MC4 has a quarter of its width at a
quarter of its current, so its gate-source voltage lifts ``vcmr`` by the drop
of the follower. The input pair is standard-Vt so that ``vcmi`` sits near
0.3 V. An lvt pair put ``vcmi`` near 0.75 V at -40 C, where S_top, gated at
vddd, kept only 0.2 V of overdrive, and left no room to shorten the tail drop.

vcasp and vcasn
~~~~~~~~~~~~~~~

R3 is a copy of R2 and must change with it. R4 (5.6 um) adds the source-drain
voltage of the input pair. MQ1 is a diode-connected copy of the PMOS cascode at
its density (pfet_01v8_lvt, W = 36.56 um, L = 0.5 um, nf = 4), so ``vcasp`` is
one cascode gate-source voltage below the replica pair drain. The PMOS cascode
takes what is left of the supply above the output common mode, so its margin
is smallest at 1.71 V and 85 C.

The PMOS cascodes (W = 256 um, nf = 32) and MQ1 have twice their first width,
and R4 was shortened from 7 um. At fs, 85 C and 1.71 V with the resistors and
capacitors low the replica drops are at their largest and the output common
mode is high, and the first sizes left the cascode below its Vdsat there. The
wider cascode lowers its Vdsat and takes no margin from another device. The
shorter R4 gives the cascode the rest and takes the same room from the input
pair, whose margin is smallest at -40 C and 1.89 V. R4 was chosen so that the
two margins come out about equal (``doc/crossings.rst``).

For ``vcasn``, one unit feeds MN2, a diode-connected copy of the NMOS cascode
at its density (nfet_01v8_lvt, W = 6.86 um, L = 0.5 um), stacked on R5
(8.5 um). The drop of R5 is the drain-source voltage that the NMOS load keeps.

Every drop on a res_high_po resistor scales with the saturation voltage of the
devices, so each margin grows from cold to hot. R2 and R5 are set so that
the smallest margin of each device group, taken over the four corners at
-40 C and 85 C and at 1.71 V and 1.89 V, is about 0.08 V (``headroom``
bench, table below). R4 is shorter, which leaves the input pair 0.061 V and
gives the room to the PMOS cascode at fs with the passives low.

vcmo
~~~~

One unit feeds MO2, a cascode-type device at under a third of the cascode density
(W = 24 um, nf = 6), stacked on R6 (1 um). The gate-source voltage of MO2 falls
with temperature while the drop of R6 rises, so ``vcmo`` stays between 0.60 V
and 0.64 V at every corner. That is near the middle of the opamp output range,
which is narrowest at ss and 85 C.

Replica sinks
~~~~~~~~~~~~~

The sinks of the replicas, MC2 (50 uA), MQ2 (25 uA) and MC6 (100 uA), sit at
``vcmr``, ``vcasp`` and ``vcmi``, 0.15 V to 0.6 V above ground. They have a
mirror of their own rather than ``vn``. MR1, one more unit, feeds the diode
MR2 (nfet_01v8, W = 8 um, L = 1 um, nf = 2), twice the width of M1 at the same
current, and each sink has the density of MR2 (W = 16 um, 8 um and 32 um). At
ss, 85 C and 1.71 V with the resistors and capacitors low, where the reference
runs at 40 uA, this lowers their saturation voltage from 0.28 V to 0.21 V.
On ``vn`` the three sinks went up to 0.057 V into triode there and carried
14 % to 17 % less than their share, so the replica drops came out short and
the opamp tail kept only 0.034 V above its saturation voltage.

The density trades the tail against the PMOS cascode, because a sink that
carries its full share also lowers ``vcasp``. At that crossing, a quarter of
M1's density leaves the tail 0.091 V and the PMOS cascode 0.051 V, a third
leaves the cascode 0.059 V, and half leaves 0.067 V and 0.072 V. Half is
used. The sinks there are still slightly in triode (MC2 by 0.027 V). Their
drains sit 0.15 V to 0.6 V below that of MR2, so the drop on R2 stays 11 % to
17 % below that on R3 at 1.71 V at each of the four corners, and 20 % below at
that crossing. MR1 costs one more unit. At tt the core's vdda current went
from 0.804 mA to 0.831 mA (49 uW at 1.8 V), read from the operating point of
a copy of the ``startup`` deck with a print added, on the merged extraction.

Power-down
~~~~~~~~~~

An inverter makes ``enb`` from ``en``. With ``en`` low, MP1, MB3 and MQ3 pull
``vbp``, ``vbuf`` and ``vcasp`` to ``vdda``, and MP2, MR3, MN3, MC7, MC8 and
MO3 pull ``vn``, ``vsink``, ``vcasn``, the follower gate, ``vcmi`` and ``vcmo``
to ``vssa``.
MS1 is off and MS4 holds the start node low, so no start-up current flows
while the block is disabled.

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

Results
-------

Schematic netlist on commit 293d2d4. The levels come from the operating point
of the ``loop`` bench (hold configuration) and the start-up figures from the
``startup`` bench, each from ``signoff sim signoff/arasha.toml BENCH --schematic
--corner CORNER``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``vbp`` (V)
     - 0.550
     - 0.405
     - 0.519
     - 0.579
   * - ``vcasp`` (V)
     - 0.505
     - 0.446
     - 0.345
     - 0.698
   * - ``vcasn`` (V)
     - 0.880
     - 0.845
     - 0.914
     - 0.837
   * - ``vcmi`` (V)
     - 0.274
     - 0.220
     - 0.228
     - 0.352
   * - ``vcmo`` (V)
     - 0.602
     - 0.636
     - 0.601
     - 0.607
   * - opamp output common mode (V)
     - 0.633
     - 0.667
     - 0.631
     - 0.639
   * - opamp tail current (uA)
     - 339
     - 231
     - 337
     - 321
   * - S_top overdrive (V)
     - 0.88
     - 0.75
     - 0.86
     - 0.85
   * - ``enable_error_pct``
     - 3.1e-10
     - 0.012
     - 1.8e-10
     - 2.2e-10
   * - ``ramp_error_pct``
     - 2.7e-10
     - 0.012
     - 1.2e-10
     - 1.5e-10
   * - ``enable_settle_ns``
     - 130
     - 150
     - 160
     - 110
   * - ``ramp_settle_ns``
     - 0
     - 0
     - 0
     - 0

The S_top overdrive is vddd less ``vcmi`` less the threshold of S_top with its
body effect. A ramp settling time of 0 means that every quantity was already
within 5 % when the supply reached its final value. At ss_cold both start-up
errors read 0.012 % from 1 us to 10 us, a fixed offset between the transient
and the operating point rather than a slow start. ``vcasp`` has moved since,
with the wider MQ1 and the shorter R4, and was not read again.

The ``headroom`` bench reads the magnitude of Vds less that of Vdsat for the opamp's signal path and
the CMFB pairs in hold, with the model's Vdsat. The smallest margin of each
group over tt, ss and ff, each at -40 C and 85 C and at 1.71 V and 1.89 V
(``signoff sim signoff/arasha.toml headroom --corner tt,ss_cold,ss_hot,ff_cold``
on commit 80255e1, which runs the four conditions of the row at each corner):

.. list-table::
   :header-rows: 1

   * - devices
     - smallest margin (V)
     - where
   * - tail MT
     - 0.083
     - ff, -40 C, 1.71 V
   * - input pair M1, M2
     - 0.061
     - ss, -40 C, 1.89 V
   * - PMOS cascodes M3, M4
     - 0.202
     - ff, 85 C, 1.71 V
   * - NMOS cascodes M5, M6
     - 0.161
     - ff, 85 C, 1.89 V
   * - NMOS loads M7, M8
     - 0.080
     - ss, -40 C, 1.71 V
   * - CMFB pairs MA1 to MB2
     - 0.152
     - ff, 85 C, 1.71 V

With the resistors and capacitors low, the smallest margin at ss is 0.066 V,
on the tail at -40 C and 1.71 V, and at fs it is 0.064 V, on the PMOS cascode
at 85 C and 1.71 V (``doc/crossings.rst``).

Planted fault
-------------

``tests/faults/bias_startup.patch`` moves the gate of MS1 from ``enb`` to
``en``. MS1 is then off whenever the block is enabled and the reference stays
in its zero-current state. In a run at tt on commit 80255e1, with the patch
applied to a copy and the core redrawn and extracted, the enable copy was still
227 % away from its operating point 10 us after ``en`` rises, so
``bias_enable`` and ``bias_enable_final`` missed. The ramp copy started and met
its rows. The other corners were not run with the patch.
