Switches
========

``arasha_switches`` holds every switch of the SHA with its bootstrap circuit and its drivers. The signal
switches (S_in, S_pre, S_fb, S_ch1 and S_ch2 on each side) are nfet_01v8_lvt devices whose gates are
bootstrapped to about one supply above the signal, so their on-resistance barely moves over the 0.55 to
1.45 V signal range. The top-plate switches S_top are plain nfet_01v8_lvt devices at vcmi. The drivers
run from vddd and vssd and set the order of the edges from their own gate delays.

Bootstrap circuit
-----------------

Each bootstrap circuit charges its capacitor Cboot (cap_mim_m3_1) to vddd through Mcharge while the
switch is open, with the bottom plate held at vssd by Mreset. To close the switch, the driver first
releases the bottom plate (``onN_b`` falls) and then raises ``onN``. Mstart pulls the gate of Mpass
down to the bottom plate, Mpass connects the top plate to the switch gate, and Mtrack ties the bottom
plate to the signal, so the gate settles at the signal plus the capacitor voltage. Mfollow keeps the
Mpass gate on the bottom plate while the signal moves. Mdrain is a cascode with its gate at vddd and
its source on ``onN``, which sits at vddd while the switch is on, so its drain-source voltage stays
below the signal level.

The switch is opened in the reverse order. ``onN_b`` rises first and Mreset pulls the bottom plate to
vssd, which lowers the top plate and the gate by the signal level while Mpass still conducts. About one
driver delay later ``onN`` falls, Mrelease turns Mpass off and Mdrain discharges the gate from about
one supply. This order keeps the gate from being discharged while the top plate still sits at the
signal plus the supply, which would put that whole voltage across Mdrain and Mcharge.

The three kinds of circuit differ only in how the bottom plate reaches the signal.

* The sampling circuit (S_in and S_pre share it) ties the bottom plate to bufp.
* The feedback circuit ties it to vop. Its opening at the end of hold comes after the channel switch
  has opened, so the charge it draws from vop is harmless.
* The channel circuits load the bottom plate from bufp through Mtrack, gated by the S_in gate, in
  series with Mselect, gated by the channel gate. The bottom plate therefore follows bufp during
  sampling and floats in hold at the value that vop was precharged to. When the channel switch opens,
  Mreset pulls a floating plate, so no charge is taken from vop and the gate falls along the same
  path at every signal level. Mselect stays open while the other channel samples.

Drivers and edge order
----------------------

Each phase input drives one 0.84/1.68 um inverter. ``eq`` drives the S_top gates and M10 of the opamp
two gate delays after ph1, and sets the sampling instant. The sampling circuit follows ph1 through two
further inverters of 0.35 um length. The feedback circuit follows ph2 through two inverters of 0.8 um
length, so S_fb opens after the channel switch even though ph2 and the channel phase fall at the same
clock edge. The channel circuits follow ph3 and ph4 directly. ch1 and ch2 are taken from the inverted
phase in parallel with the channel drivers, so each falls at least one stage before its channel switch
opens.

A bootstrapped gate falls in two steps, first by the signal level when the bottom plate is released
and then to vssd when the gate is discharged. Its half-swing crossing lies in the second step. A switch
that carries a level near the top of the range already opens in the first step, so the benches also
report the leads taken at the release edge of the later switch against the discharge edge of the
earlier one, which is the conservative measure.

Sizes
-----

All lengths are 0.15 um unless given. Widths are in um, and every device is drawn as one instance.

=====================  ==================  ========  ======================================
Device                 Model               W (nf)    Note
=====================  ==================  ========  ======================================
Min, Mpre              nfet_01v8_lvt       16 (4)    S_in and S_pre
Mfb, Mch1, Mch2        nfet_01v8_lvt       8 (2)     S_fb and channel switches
Mtop                   nfet_01v8_lvt       16 (4)    S_top
Cboot (sampling)       cap_mim_m3_1        22 x 22   about 1 pF
Cboot (others)         cap_mim_m3_1        16 x 16   about 0.5 pF
Mcharge                pfet_01v8           1         body on the top plate
Mpass                  pfet_01v8           8 (2)     4 (2) outside the sampling circuit
Mtrack                 nfet_01v8_lvt       2         4 (2) in the channel circuits
Mselect                nfet_01v8_lvt       4 (2)     channel circuits only
Mreset                 nfet_01v8           3         2 in feedback, 1 in channel circuits
Mfollow                nfet_01v8_lvt       0.42      length 0.5
Mstart                 nfet_01v8           0.42
Mrelease               pfet_01v8           3
Mdrain                 nfet_01v8           2         gate at vddd
=====================  ==================  ========  ======================================

The schematic carries the junction areas of every device, a bottom-plate load of 10% on each Cboot,
and wire loads of 2 to 10 fF on the nets that leave a row.

Ports
-----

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
``vgs_max_v`` is the largest gate-source or gate-drain voltage of any bootstrap device over the run,
``vds_max_v`` the largest drain-source voltage, and ``switch_vgd_max_v`` the largest voltage between a
signal switch gate and its far terminal. ``power_mw`` is the vddd power over one period of each channel.

Results
-------

Every figure below comes from ``signoff sim`` on the schematic netlist, with a local configuration that
lists ``arasha_switches``, ``sky130_fd_sc_hd__inv_2`` and the two benches, one run per corner
(``--corner tt``, ``ss_cold``, ``ss_hot`` and ``ff_cold``).

======================  ======  =======  ======  =======  =========
Figure                  tt      ss_cold  ss_hot  ff_cold  Limit
======================  ======  =======  ======  =======  =========
ron_in_max_ohm          44.9    40.9     67.2    28.6     150 max
ron_pre_max_ohm         44.9    40.9     67.2    28.6     150 max
ron_fb_max_ohm          87.4    79.5     130.8   55.8     300 max
ron_ch_max_ohm          90.6    84.0     137.9   57.1     300 max
ron_in_ratio            1.072   1.085    1.095   1.048    1.5 max
ch_charge_fc            7.43    7.07     7.48    7.17
ch_charge_span_fc       2.50    2.72     2.32    2.35
ph1e_lead_ps            647     828      824     495      150 min
ch_lead_ps              552     659      752     388      150 min
ph1e_release_lead_ps    232     304      307     171
ch_release_lead_ps      267     284      396     174
clock_lead_ps           293     367      340     238
vgs_max_v               1.844   1.783    1.784   1.923
vds_max_v               1.850   1.786    1.765   1.945
switch_vgd_max_v        1.930   1.879    1.905   1.963
power_mw                0.090   0.078    0.081   0.100
======================  ======  =======  ======  =======  =========

A run of ``switches_ron`` took 17 to 19 s of CPU time and a run of ``switches_timing`` 5 to 7 s,
including the start of signoff.

Known limits
------------

At ff_cold (1.89 V) the bootstrap devices see up to 1.92 V between gate and source and 1.95 V between
drain and source. The excess over the supply comes from edges, not from a steady state. The gate
figure is the Miller overshoot of the ``on2_b`` driver on the Mreset gates. The drain figure is across
Mfollow and Mstart of the sampling circuit, whose drain returns to vddd while the bottom plate dips
about 50 mV below vssd as the gate discharges.

``switch_vgd_max_v`` exceeds the supply while a far terminal settles after the switch closes. The
gate is referred to the near terminal, so a switch that closes onto a node still holding an earlier
sample (CL, or xp before S_fb closes) sees the difference between the two levels added to its gate
voltage until the node has followed, for a few hundred picoseconds.

The half-swing lead of S_in over eq reaches 0.83 ns at ss. For a low level on bufp, S_pre tracks the
input for that long after the sampling instant, which adds to the precharge residue that the hold loop
removes. The residue row of the settle bench judges it.

A 10 ps time step stalled both benches at 48.875 ns, so they run with a 25 ps largest step, on whose
grid every source edge lies.
