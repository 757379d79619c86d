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

Results
-------

Every figure below comes from ``signoff sim signoff/arasha.toml BENCH --corner CORNER --out
build/sim-sw-BENCH-CORNER`` on the schematic netlists, one run per bench and corner.

RESULTS

Known limits
------------

LIMITS

A 10 ps time step stalled both switch benches at 48.875 ns, so they run with a 25 ps largest step, on
whose grid every source edge lies.
