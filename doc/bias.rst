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

R2 (0.35 um by 17.5 um) carries 25 uA from ``vdda`` and sets the replica tail
node. MC1 is one opamp input device at the same current density
(pfet_01v8_lvt, W = 12.8 um, L = 0.5 um, nf = 2), diode connected, with its
body on ``vdda`` as in the opamp. Its drain ``vcmr`` is the level that keeps
the opamp tail at the drop of R2, 0.44 V at tt and 0.31 V at ss and -40 C.
The follower MC5 (nfet_01v8_lvt, W = 16 um, 100 uA) drives ``vcmi`` from
``vcmr``. MC4 has a quarter of its width at a quarter of its current, so its
gate-source voltage lifts ``vcmr`` by the drop of the follower. The
output resistance is 0.63 kohm to 0.81 kohm. With the decoupling the node
settles a top-plate kick with a time constant of 3 ns to 5 ns, well inside the
25 ns sampling period.

vcasp and vcasn
~~~~~~~~~~~~~~~

R3 is a copy of R2, and R4 (12 um) adds the source-drain voltage of the input
pair, about vdsat + 0.1 V. MQ1 is a diode-connected copy of the PMOS cascode at
its density, so ``vcasp`` is one cascode gate-source voltage below the replica
pair drain.

For ``vcasn``, one unit feeds MN2, a diode-connected copy of the NMOS cascode
at its density (nfet_01v8_lvt, W = 4.8 um, L = 0.5 um), stacked on R5
(11 um). The drop of R5 is the drain-source voltage that the NMOS load keeps,
again about vdsat + 0.1 V.

vcmo
~~~~

One unit feeds MO2, a cascode-type device at a fifth of the cascode density
(W = 24 um, nf = 6), stacked on R6 (1 um). The gate-source voltage of MO2 falls
with temperature while the drop of R6 rises, so ``vcmo`` stays between 0.60 V
and 0.64 V at every corner. That is near the middle of the opamp output range,
which is narrowest at ss and 85 C.

Power-down
~~~~~~~~~~

An inverter makes ``enb`` from ``en``. With ``en`` low, MP1, MB3 and MQ3 pull
``vbp``, ``vbuf`` and ``vcasp`` to ``vdda``, and MP2, MN3, MC7, MC8 and MO3
pull ``vn``, ``vcasn``, the follower gate, ``vcmi`` and ``vcmo`` to ``vssa``.
MS1 is off and MS4 holds the start node low, so no start-up current flows
while the block is disabled.

Testbenches
-----------

``bench/startup.sp`` runs enable and supply-ramp transients of the block with
its real loads: the opamp, the CMFB and both input buffers. The opamp sits in
the sampling phase, with its outputs equalized, and an S_top device on each
side connects a 1 pF MIM sampling capacitor to ``vcmi``.

The operating-point table below was made during design by a deck that loaded
the block with copies of the opamp, CMFB and buffer devices at their sizes
(the follower was a smaller copy). That deck is not part of the project.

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
than 1 % away at 10 us stops the run with an error, so a dead or late
reference fails both rows. ``enable_settle_ns`` and ``ramp_settle_ns`` give
the time after which every quantity stays within 5 %.

The start-up deck uses gear integration. With the trapezoidal rule the load
currents ring by a few percent on a settled circuit, which reads as a false
start-up error.

Results
-------

Schematic netlist, figures from ``signoff sim`` of the two benches at each
corner. Voltages are in V.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - reference current (uA)
     - 25.1
     - 17.3
     - 24.9
     - 24.1
   * - ``vbp``
     - 0.550
     - 0.405
     - 0.519
     - 0.579
   * - ``vbuf``
     - 0.554
     - 0.408
     - 0.523
     - 0.582
   * - ``vcasp``
     - 0.350
     - 0.326
     - 0.224
     - 0.560
   * - ``vcasn``
     - 0.982
     - 0.923
     - 1.027
     - 0.921
   * - ``vcmi``
     - 0.670
     - 0.569
     - 0.532
     - 0.830
   * - ``vcmo``
     - 0.602
     - 0.636
     - 0.601
     - 0.607
   * - opamp tail current (uA)
     - 243
     - 166
     - 242
     - 230
   * - buffer source current (uA)
     - 1442
     - 974
     - 1427
     - 1373
   * - ``tail_vsd_v``
     - 0.443
     - 0.309
     - 0.482
     - 0.373
   * - ``pair_vsd_margin_v``
     - 0.105
     - 0.102
     - 0.065
     - 0.101
   * - PMOS cascode margin
     - 0.289
     - 0.426
     - 0.151
     - 0.516
   * - NMOS cascode margin
     - 0.188
     - 0.339
     - 0.126
     - 0.275
   * - ``load_vds_margin_v``
     - 0.123
     - 0.099
     - 0.128
     - 0.110
   * - ``stop_overdrive_v``
     - 0.446
     - 0.348
     - 0.520
     - 0.340
   * - ``bias_power_mw``
     - 0.667
     - 0.434
     - 0.622
     - 0.672
   * - start-up current (nA)
     - 545
     - 409
     - 372
     - 797
   * - ``vcmi`` output resistance (ohm)
     - 721
     - 795
     - 812
     - 628
   * - ``vcmi`` time constant (ns)
     - 4.1
     - 5.1
     - 5.3
     - 3.1
   * - ``enable_error_pct``
     - 1.8e-10
     - 9.1e-11
     - 4.9e-7
     - 9.6e-11
   * - ``ramp_error_pct``
     - 1.9e-10
     - 1.1e-10
     - 4.9e-7
     - 8.3e-11
   * - ``enable_settle_ns``
     - 120
     - 140
     - 130
     - 90
   * - ``ramp_settle_ns``
     - 0
     - 0
     - 0
     - 0

Each margin is the source-drain or drain-source voltage minus the vdsat that
the model reports for that opamp device. ``stop_overdrive_v`` is vddd minus
``vcmi`` minus the threshold of S_top with its body effect. A ramp settling
time of 0 means that every quantity was already within 5 % when the supply
reached its final value.

One run of the start-up bench takes about 3 s of CPU time and one run of the
levels bench about 2 s.

Planted fault
-------------

``tests/faults/bias_startup.patch`` moves the gate of MS1 from ``enb`` to
``en``. MS1 is then off whenever the block is enabled and the reference stays
in its zero-current state. The start-up bench stops with an error at all four
corners, because the enable copy is still more than 200 % away from its
operating point 10 us after ``en`` rises.
