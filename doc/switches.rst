Switches
========

``arasha_switches`` holds every switch of the SHA with its bootstrap circuits and its drivers. The signal
switches (S_in, S_pre, S_fb, S_ch1 and S_ch2 on each side) are nfet_01v8_lvt devices whose gates are
bootstrapped to about one supply above the signal, so their on-resistance barely moves over the 0.55 to
1.45 V signal range. The top-plate switches S_top are plain nfet_01v8_lvt devices at vcmi. The drivers
run from vddd and vssd and set the order of the edges from their own gate delays.

Each bootstrap circuit is an instance of one of two leaf cells with the same devices.
``arasha_bootstrap_in`` drives S_in and S_pre together, and ``arasha_bootstrap`` drives S_fb, S_ch1 and
S_ch2. The cells differ only in size.

Bootstrap circuit
-----------------

The cell charges its capacitor Cboot (cap_mim_m3_1) to vddd through Mcharge while the switch is open,
with the bottom plate held at vssd by Mreset. To close the switch, the driver first releases the bottom
plate (``on_b`` falls) and then raises ``on``. Mstart pulls the gate of Mpass down to the bottom plate,
Mpass connects the top plate to the switch gate, and Mtrack ties the bottom plate to the ``track`` port,
so the gate settles at the track level plus the capacitor voltage. Mfollow keeps the Mpass gate on the
bottom plate while the signal moves. Mdrain is a cascode with its gate at vddd and its source on ``on``,
which sits at vddd while the switch is on, so its drain-source voltage stays below the signal level.

The switch is opened in the reverse order. ``on_b`` rises first and Mreset pulls the bottom plate to
vssd, which lowers the top plate and the gate by the signal level while Mpass still conducts. About one
driver delay later ``on`` falls, Mrelease turns Mpass off and Mdrain discharges the gate from about one
supply. This order keeps the gate from being discharged while the top plate still sits at the signal
plus the supply, which would put that whole voltage across Mdrain and Mcharge.

Mtrack is gated by the boosted gate, so it is still on when Mreset pulls the plate down. Whatever node
the ``track`` port reaches at that moment is pulled down with the plate. The three kinds of switch
therefore differ in how the track port reaches the signal.

* S_in and S_pre take the plate straight from bufp. Their release comes after the sampling instant and
  pulls on the buffer output, which carries no held charge.
* S_fb takes the plate from ``mid_fb``, which reaches vo through Mlink1 or Mlink2. These are gated by
  the channel gates, so the plate follows vo through the active channel's link while S_fb is on in
  hold. At the end of hold the channel gate falls first and opens the link, so the plate floats when it
  is released and draws no charge from vo, xp, the Cs top plates or the opamp outputs.
* S_ch1 and S_ch2 take the plate from ``mid_ch1`` and ``mid_ch2``, loaded from bufp through Mload,
  gated by the S_in gate. The plate follows bufp during sampling and floats in hold at the value that
  vo was precharged to. Mtrack of a channel stays open while the other channel samples.

The S_fb plate must not be released before its link has opened. The ``channel_release`` row holds the
lead of the release over the channel gate at 150 ps or more.

Drivers and edge order
----------------------

Each phase input drives one 0.84/1.68 um inverter. ``eq`` drives the S_top gates and M10 of the opamp
two gate delays after ph1, and sets the sampling instant. The sampling circuit follows ph1 through two
further inverters of 0.35 um length. The channel circuits follow ph3 and ph4 directly. ch1 and ch2 are
taken from the inverted phase in parallel with the channel drivers, so each falls at least one stage
before its channel switch opens.

The feedback circuit follows ph2 through two delay inverters whose slow device (L = 1.2 um) acts only
on the edge that opens S_fb, the pull-down of the first and the pull-up of the second. S_fb therefore
opens after the channel switch although ph2 and the channel phase fall at the same clock edge, while it
closes within about 0.6 ns of ph2 rising at tt.

A bootstrapped gate falls in two steps, first by the signal level when the bottom plate is released
and then to vssd when the gate is discharged. Its half-swing crossing lies in the second step. A switch
that carries a level near the top of the range already opens in the first step. The release lead of
S_fb is therefore taken at its plate, which is the earlier of the two.

Sizes
-----

All lengths are 0.15 um unless given. Widths are in um, and every device is drawn as one instance.

=====================  ==================  ==========  ======================================
Device                 Model               W (nf)      Note
=====================  ==================  ==========  ======================================
Min, Mpre              nfet_01v8_lvt       16 (4)      S_in and S_pre
Mfb, Mch1, Mch2        nfet_01v8_lvt       8 (2)       S_fb and channel switches
Mtop                   nfet_01v8_lvt       16 (4)      S_top
Mlink1, Mlink2         nfet_01v8_lvt       4 (2)       S_fb plate to vo, gated by a channel
Mload                  nfet_01v8_lvt       4 (2)       channel plate to bufp, gated by S_in
Cboot                  cap_mim_m3_1        22 x 22     about 1 pF, 16 x 16 (0.5 pF) in
                                                       ``arasha_bootstrap``
Mcharge                pfet_01v8           1           body on the top plate
Mpass                  pfet_01v8           8 (2)       4 (2) in ``arasha_bootstrap``
Mtrack                 nfet_01v8_lvt       2
Mreset                 nfet_01v8           3           1 in ``arasha_bootstrap``
Mfollow                nfet_01v8_lvt       0.42        length 0.5
Mstart                 nfet_01v8           0.42
Mrelease               pfet_01v8           3
Mdrain                 nfet_01v8           2           gate at vddd
=====================  ==================  ==========  ======================================

Mreset of ``arasha_bootstrap`` is 1 um because its plate falls unopposed. A faster fall leaves the
switch gate behind the top plate, and at 2 um the gate stood 1.88 V above the plate at tt. Mlink is
twice the width of Mtrack so that the plate, charged from vo when S_fb closes, does not pull ``mid_fb``
far below vo while the channel gate sits one supply above vo.

Each cell carries the junction areas of every device, a bottom-plate load of 10 % on Cboot and wire
loads of 2 to 3 fF on its inner nets. ``arasha_switches`` carries wire loads of 3 to 10 fF on the nets
that leave a row.

Ports
-----

Ports of ``arasha_switches``:

===========================  =========  ==============================================
Port                         Direction  Function
===========================  =========  ==============================================
ph1, ph2, ph3, ph4           in         phases from the state counter
bufp, bufn                   inout      buffer outputs
xp, xn                       inout      bottom plates of Cs
vop, von                     inout      SHA output nodes
topp, topn                   inout      top plates of Cs (opamp inputs)
vcmi                         in         input common-mode reference
eq                           out        gate of M10, same edge as the S_top gates (ph1e)
out1p, out1n, out2p, out2n   inout      channel outputs (sub-ADC capacitors)
ch1, ch2                     out        buffered channel phases for the sub-ADCs
vddd, vssd                   supply     drivers and bootstrap circuits
vssa                         supply     body of the signal switches
===========================  =========  ==============================================

Ports of ``arasha_bootstrap`` and ``arasha_bootstrap_in``:

===========  =========  ==============================================
Port         Direction  Function
===========  =========  ==============================================
on           in         high while the switch is closed
on_b         in         low while the switch is closed, rises first to open it
gate         out        switch gate
track        inout      node that the bottom plate follows while the switch is closed
vddd, vssd   supply     supply of the circuit
===========  =========  ==============================================

Benches
-------

``bench/switches_ron.sp`` runs two copies of the block from inv_2 edges. In one, bufp and bufn are held
at five levels from 0.55 to 1.45 V, one per 25 ns period, and about 100 uA is forced through S_in and
S_pre. In the other, vop and von are held at the same levels as the loop would hold them, and the
current is forced through S_fb and one channel switch per side while the other channel switch charges
a 1 pF cap_mim_m3_1 through a sensing source. Resistance is read near the end of each on-time and the
charge is integrated over the channel switch opening. ``ch_charge_fc`` is the magnitude of the mid-scale
charge (the switch removes charge from CL), and ``ch_charge_span_fc`` its change between 0.55 and 1.45 V.
The bench prints nothing when a bootstrap capacitor is not charged at the start or a gate is lifted by
less than 0.6 of the supply.

``bench/switches_timing.sp`` drives the phases through inv_2 cells, with bufp at 1.45 V and bufn at
0.55 V behind 80 ohm, Cs, Co and CL as cap_mim_m3_1, vcmi behind 500 ohm on 4 pF, and M10 on eq.
``ch_release_lead_ps`` is the least time, over both sides at both channel ends, from the channel gate
crossing half its on-level to the S_fb bottom plate falling 50 mV below its level at that instant.
``vgs_max_v`` is the largest gate-source or gate-drain voltage of any bootstrap, link or load device
over the run, ``vds_max_v`` the largest drain-source voltage, and ``switch_vgd_max_v`` the largest
voltage between a signal switch gate and its far terminal. ``power_mw`` is the vddd power over one period
of each channel.

The ``tone`` bench reads every end-of-hold gap of its 64-sample record, from ph2 falling to the next ph1
rising. ``gap_out_dev_max_v`` is the largest distance of either opamp output from vcmo, and
``gap_node_min_v`` the lowest level of vop, von, xp, xn, topp and topn. ``held_drift_max_mv`` is the
largest movement of a held differential sample on CL from 2 ns after its channel gate falls through half
supply to the channel's next turn, over every hold of the record whose next turn falls inside the run.

Device stress
-------------

While a switch is open, several devices of its bootstrap circuit stand at exactly one supply: Mpass
and Mcharge between the charged top plate and the grounded gate, Mfollow and Mstart between ``pg`` at
vddd and the plate at vssd, and Mreset with ``on_b`` at vddd. An edge that carries one of these nodes
beyond a rail therefore adds in full to the stress figures of the ``timing`` bench. The aim is that no
1.8 V device sees more than the supply, which is 1.89 V at ff_cold.

At ff_cold the circuit, as of commit 5865be5, gives the peaks below. Their devices and edges were read
from a scratch copy of the bench deck that saves every node of the stress terms.

====================  =====  ==============================  =========================================
Figure                Volts  Devices and edge                Cause
====================  =====  ==============================  =========================================
``vds_max_v``         1.945  Mfollow and Mstart of           ``on1`` rises in about 0.1 ns and lifts
                             ``arasha_bootstrap_in``, S_in   ``pg`` 55 mV above vddd through the gate
                             closing                         capacitance of Mrelease
``vgs_max_v``         1.932  Mstart and Mrelease of a        The plate falls 44 mV below vssd while
                             channel cell, channel closing   Cboot lifts the gate, because ``mid_ch``
                                                             floats until the S_in gate turns Mload on
``vgs_max_v``         1.919  Mfollow and Mtrack of a         The plate falls faster than Mpass brings
                             channel cell, channel opening   the gate after it
``vgs_max_v``         1.919  Mreset, every closing           ``on_b`` overshoots vddd by 29 mV as ``go``
                                                             rises
``switch_vgd_max_v``  1.907  S_ch1 to ``out1p``, first       ``mid_ch1`` follows bufp ahead of
                             channel closing                 ``out1p``, which vop drags down from its
                                                             start-up level
====================  =====  ==============================  =========================================

Three changes were made in turn. Each was committed and checked with these runs, where N is the
number of the attempt::

    signoff sim signoff/arasha.toml timing --corner tt,ss_cold,ss_hot,ff_cold --out build/sim-st-timing-N
    signoff sim signoff/arasha.toml switches --corner tt,ss_cold,ss_hot,ff_cold --out build/sim-st-switches-N
    signoff sim bench/crossings.toml timing --corner ff_cold_phigh,ff_hot,sf_cold,fs_cold --out build/sim-st-cross-N
    signoff sim signoff/arasha.toml tone --corner tt --out build/sim-st-tone-N

1. Commit 59176da. The PMOS of the four ``on`` inverters is 0.3 um long, so ``on`` rises more slowly,
   and Mreset of ``arasha_bootstrap`` is 0.25 um long, so its plate falls more slowly at opening.
2. Commit 80f221f. As 1, with Cboot of ``arasha_bootstrap`` at 14 x 14 um (0.4 pF), which lifts the
   channel and feedback gates less, and a 4 x 4 um MIM capacitor (34 fF) from each driver line to vssd
   to damp its overshoot.
3. Commit d3b5895. As 2, with the line capacitors at 5 x 5 um (53 fF), and 5.5 x 5.5 um (64 fF) on
   ``on1`` and ``on1_b``.

Every row of the four benches was met in every run. ``channel_release`` is the timing row with the
least margin. The stress figures and the lead are at ff_cold, SFDR at tt, where HD3 sets it in every
run (``build/sim-st-tone-0`` for 5865be5).

============  =========  =========  ================  ==================  ========
Circuit       vgs_max_v  vds_max_v  switch_vgd_max_v  ch_release_lead_ps  SFDR, dB
============  =========  =========  ================  ==================  ========
5865be5       1.932      1.945      1.907             271                 83.3
Attempt 1     1.917      1.915      1.910             199                 93.5
Attempt 2     1.913      1.909      1.885             244                 80.8
Attempt 3     1.907      1.908      1.886             265                 78.3
============  =========  =========  ================  ==================  ========

Attempt 1 at every corner of the runs, against the supply of each:

=============  ======  =========  =========  ================
Corner         Supply  vgs_max_v  vds_max_v  switch_vgd_max_v
=============  ======  =========  =========  ================
tt             1.80    1.842      1.825      1.870
ss_cold        1.71    1.778      1.767      1.814
ss_hot         1.71    1.765      1.738      1.839
ff_cold        1.89    1.917      1.915      1.910
ff_cold_phigh  1.89    1.917      1.916      1.944
ff_hot         1.71    1.759      1.729      1.764
sf_cold        1.71    1.793      1.742      1.773
fs_cold        1.71    1.778      1.782      1.790
=============  ======  =========  =========  ================

Attempts 2 and 3 lower the stress figures by a further 4 to 25 mV but raise HD3 by 13 and 15 dB over
attempt 1. Attempts 1 and 3 were also run with ``signoff sim signoff/arasha.toml BENCH --corner CORNER
--out build/sim-st-BENCH-N``:

======  ======  ==================================  ===================  ===================
Bench   Corner  Figure                              Attempt 1            Attempt 3
======  ======  ==================================  ===================  ===================
loop    tt      ``pm_deg``, ``cm_pm_deg``           83.96, 71.58         83.91, 71.54
settle  ss_hot  ``hold_error_pct``                  0.0092               0.0125
tone    tt      ``out_vppd``                        1.050                1.050
tone    tt      ``gap_out_dev_max_v``               0.109                0.101
tone    tt      ``gap_node_min_v``                  0.143                0.147
tone    tt      ``held_drift_max_mv``               0.0096               0.0092
tone    tt      ``power_mw``                        6.91                 6.95
model   tt      ``sfdr_db``                         no value             not run
======  ======  ==================================  ===================  ===================

The hold error recorded for 5865be5 is 0.0070 %.

None of the attempts is kept, and commit 7568913 restores the circuit of 5865be5. With attempt 1 the
noise deck of the ``model`` bench falls back to a transient operating point at tt, which the bench
reports as a failure, so ``model_sfdr`` gets no value. The same deck converges on 5865be5
(``build/sim-st-model-0``). In scratch runs of that deck it also fell back with the longer Mreset
alone and with attempt 3, and converged with the longer ``on`` PMOS alone. Attempt 1 can be taken up
once the deck converges on it.

No attempt reaches 1.89 V. With attempt 1, what remains at ff_cold is the overshoot of the driver
lines at their own edges, 27 mV above vddd on ``on_b`` and up to 46 mV above vddd and 21 mV below
vssd on ``on``. As S_in closes, ``pg`` of the sampling cells still rises 34 mV above vddd while their
plates fall 20 mV below vssd. The channel plates dip 21 mV at most, against 44 mV before. Every CMOS
edge at this supply overshoots in this way. In a scratch copy of the bench at ff_cold, the outputs of
the kit's inv_2 cells that drive ph1 to ph4 reach 1.96 V, the inner nodes of the drivers up to 2.06 V,
and ``ph2_d2``, between the two delay inverters of the hold driver, 2.45 V (2.38 V at tt), the same
with and without the attempts. The bench reads none of these nodes.

The line capacitors of attempts 2 and 3 damp that overshoot, and larger ones damp it further but slow
``on_b``. At 7 x 7 um the channel plate was still high at ss_cold when ``on`` fell, with 2.02 V across
Mdrain. A NAND of ``go`` and ``on`` in place of each ``on_b`` inverter, which holds the plate until
``on`` has risen, read 1.97 V (``doc/design_failures.rst``).

The far-terminal figure comes from the start of the bench, where vop rises from near 0 V. At
ff_cold_phigh the gates are lifted further by the higher MIM capacitance, and it reads 1.94 V with
attempt 1, as in a scratch run of 5865be5. A scratch run at ff_cold that starts ``out2p`` at 0.55 V
instead of 1.0 V, a full-scale step for the second channel, read the same figure.

Results
-------

Every figure below comes from the ``switches`` and ``timing`` benches of the clean-clone ``.ci/run``
on commit a834fc6, on the schematic netlists.

==============================  =============  =======  =======  =======  =======
Figure                          Limit          tt       ss_cold  ss_hot   ff_cold
==============================  =============  =======  =======  =======  =======
S_in and S_pre (ohm)            at most 150    44.9     40.9     67.2     28.6
S_in, highest over lowest       at most 1.5    1.072    1.085    1.095    1.048
S_fb (ohm)                      at most 300    87.4     79.6     130.9    55.9
channel switch (ohm)            at most 300    91.8     85.3     140.1    57.7
charge on the load (fC)                        7.35     6.97     7.38     7.13
its span over the range (fC)                   2.37     2.66     2.23     2.23
ph1e lead (ps)                  at least 150   647      827      824      495
channel lead (ps)               at least 150   811      970      1124     559
S_fb plate release (ps)         at least 150   442      498      666      271
ch1 and ch2 lead (ps)                          303      376      354      246
vgs_max_v (V)                                  1.851    1.781    1.770    1.932
vds_max_v (V)                                  1.850    1.787    1.765    1.945
switch_vgd_max_v (V)                           1.869    1.814    1.838    1.907
vddd power (mW)                                0.090    0.078    0.080    0.100
==============================  =============  =======  =======  =======  =======

Known limits
------------

At every corner the stress figures stand above the supply for tens of picoseconds at switch edges,
by up to 0.06 V at ff_cold (Device stress above, and ``switch_stress`` in ``signoff/pending``).
Inner nodes of the drivers that the bench does not read go further, up to 2.45 V on ``ph2_d2`` of
the hold driver at ff_cold.

A 10 ps time step stalled both switch benches at 48.875 ns, so they run with a 25 ps largest step, on
whose grid every source edge lies.
