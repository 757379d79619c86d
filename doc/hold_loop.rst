Hold loop
=========

In hold the opamp output drives Co, the output node vop, S_fb and Cs back to
the opamp input, and vop also carries the active channel's load CL through its
channel switch. The CMFB closes a second loop from the opamp outputs to the
gates of the NMOS loads. Both loops are single-stage, so the opamp's output
node sets the dominant pole and the CMFB diode node ``vcmfb`` sets the
non-dominant pole of the common-mode loop.

Loop bench
----------

``bench/loop.sp`` builds the hold configuration of ``bench/hold.spice`` once:
``arasha_core``, the switch block with the phases held in hold and channel 1
on, the input buffers through 50 ohm, Cs, Co and both channels' loads. The
copy has the opamp outputs (``outp``, ``outn``) apart from the CMFB inputs and
the tops of Co (``cmp``, ``cmn``), so both loops are opened ahead of the CMFB
and Co. Four AC runs of the same copy take a differential voltage injection, a
differential current injection and the common-mode pair of each. The return
ratio comes from the two injections, so the loading of the break point is kept
on both sides.

In hold the Cs top plates, the output nodes and the bootstrapped gates carry
only charge, and a DC operating point leaves every bootstrap capacitor open.
The bench therefore takes the hold from a transient first.
``bench/hold_levels.spice`` runs a second copy with its phases from kit
inverters and its real bootstraps for six 25 ns periods. After one period of
channel 2, three channel 1 periods sample the input at the bottom of its
range, at mid-scale and at the top (0.3 V and 0.3 V plus or minus 0.275 V on
each side, the drive of the tone bench), with a channel 2 period between them
so that the channel 1 bootstrap recharges as it does in the SHA. Late in each
hold it reads vop and von, the S_fb and S_ch1 gates and the top and bottom
plates of their bootstrap capacitors. Each of these nodes of the AC copy is
then tied to its value through a 1 MH inductor, as are the top plates to
``vcmi``. The inductor makes the operating point exact whatever the leakage
and is open at every frequency of the sweep, where the bootstraps follow the
signal. The loop runs at each of the three levels (the p output node at
0.60 V, 0.86 V and 1.13 V at tt), and the rows take the worst.

The bench stops without figures when the transient did not read every node at
every level, when a gate was lifted by less than half the supply above its
output node, when the core is not biased, when the p output node spans less
than 0.4 V over the three levels, or when S_fb or S_ch1 has less than 0.1 V of
overdrive at a level.

.. list-table::
   :header-rows: 1

   * - figure
     - reads
   * - ``pm_deg``
     - 180 degrees plus the phase of the differential return ratio at its
       unity-gain frequency, the worst of the three levels
   * - ``cm_pm_deg``
     - the same for the common-mode return ratio
   * - ``ugf_mhz``, ``cm_ugf_mhz``
     - unity-gain frequencies of the two return ratios at mid-scale
   * - ``dc_gain_db``
     - differential return ratio at 10 kHz, at mid-scale

The model's loop run (``bench/model/loop.sp``) and its noise run
(``bench/model/noise.sp``) take the same hold at mid-scale.

Levels
------

``signoff sim signoff/arasha.toml loop --corner tt,ss_cold,ss_hot,ff_cold`` on
the extracted core, commit efa68b6 with the bench of this section. The margins
change by less than 0.1 degree from level to level, because the bootstrapped
switches keep about 1 V of overdrive over the range.

.. list-table::
   :header-rows: 1

   * - corner
     - p output node at the three levels (V)
     - ``pm_deg``
     - ``cm_pm_deg``
     - ``ugf_mhz``
     - ``dc_gain_db``
   * - tt
     - 0.599, 0.860, 1.125
     - 83.47
     - 72.45
     - 140.6
     - 41.96
   * - ss_cold
     - 0.725, 1.002, 1.268
     - 84.92
     - 74.21
     - 116.4
     - 42.60
   * - ss_hot
     - 0.609, 0.872, 1.136
     - 84.63
     - 74.22
     - 117.2
     - 42.00
   * - ff_cold
     - 0.591, 0.853, 1.118
     - 83.06
     - 70.45
     - 169.9
     - 41.93

The bench before it held vop and von at vssa with the gates at vddd, the
switches' best point, and read 83.2, 84.9, 84.1 and 83.1 degrees and 72.3,
74.2, 74.0 and 70.5 degrees of common-mode margin (clean-clone run on commit
a834fc6).

Schematic core
--------------

Schematic netlist before the core was drawn, with the earlier bench (vop and
von at vssa), ``signoff sim signoff/arasha.toml loop --corner CORNER`` and the
same for the ``settle`` bench. The last column is ff_cold run with
``--at temp=85 --at vdd=1.71``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff, 85 C, 1.71 V
   * - ``dc_gain_db``
     - 43.6
     - 44.5
     - 43.2
     - 43.5
     - 32.0
   * - ``ugf_mhz``
     - 162
     - 134
     - 134
     - 194
     - 190
   * - ``pm_deg``
     - 85.4
     - 87.2
     - 86.7
     - 85.0
     - 83.8
   * - ``cm_ugf_mhz``
     - 153
     - 124
     - 126
     - 187
     - 173
   * - ``cm_pm_deg``
     - 74.5
     - 75.8
     - 75.9
     - 73.1
     - 75.0
   * - ``hold_error_pct``
     - 0.0009
     - 0.0062
     - 0.0096
     - 0.0003
     - 

The first circuit read 91 to 104 degrees of margin, 65 to 73 degrees of
common-mode margin and 0.004 % to 0.077 % of hold error. The opamp tail now
carries fourteen units (350 uA at tt). The CMFB tails carry two units each
and its diode has two sevenths of a load's width, against one unit and a fifth
before, so the ``vcmfb`` pole sits higher against a faster common-mode loop.

Channel switch zero
-------------------

In the first circuit the loop bench read 98 to 104 degrees of margin, and at
ss_cold the differential return ratio fell at about -12 dB per decade from
100 MHz to 500 MHz. The phase lead comes from the channel switch's
on-resistance R_ch in series with the channel load CL.

The opamp's output current passes through Co into vop and divides between the
channel branch (R_ch in series with CL) and the feedback branch (R_fb of S_fb,
then Cs in series with the input capacitance at the top plate). The top-plate
voltage is the feedback branch current on the input capacitance, so the return
ratio falls at -20 dB per decade times the share of the current that takes the
feedback branch. Below 1/(2 pi R_ch CL) both branches are capacitive and the
share is a ratio of capacitances. Above it the channel branch stops falling in
impedance, more of the current takes the feedback branch, and the return
ratio falls more slowly. This is a left-half-plane zero at 1/(2 pi R_ch CL).
The matching pole comes where the feedback branch turns resistive too, near
1/(2 pi (R_ch + R_fb) C), with C the series capacitance of the two branches.
S_fb adds a smaller pair of the same kind through R_fb and the top-plate
capacitance.

The first loop bench gated S_ch1 at vddd with vop near 0.6 V, which gave
R_ch = 341 ohm at ss_cold and a zero at 1/(2 pi x 341 ohm x 1 pF) = 470 MHz,
about 12 degrees of lead at the 94 MHz crossover. The runs below confirm it.
Each is a copy of the project, not kept, with a 1 ohm resistor across a switch
on each side in the loop bench and the slope (the gain at 500 MHz less the
gain at 100 MHz, over log10(5)) added, run with ``signoff sim
signoff/arasha.toml loop --corner ss_cold``.

.. list-table::
   :header-rows: 1

   * - netlist and bench
     - slope, 100 MHz to 500 MHz (dB/decade)
     - ``pm_deg``
   * - first circuit and first bench
     - -12.0
     - 103.9
   * - the same, S_ch1 bypassed
     - -20.4
     - 85.8
   * - the same, S_fb bypassed
     - -15.5
     - 97.4
   * - the same, S_ch1 and S_fb bypassed
     - -20.0
     - 87.7
   * - schematic core, vop at vssa
     - -19.7
     - 87.2
   * - schematic core, vop at vssa, S_ch1 bypassed
     - -20.1
     - 84.2

Bypassing S_ch1 alone removes the flattening and 18 degrees of margin.
Bypassing S_fb alone removes a third of it. With vop at vssa the earlier
bench drove the switches to 76 ohm at ss_cold, which put the zero near
2.1 GHz. The bench now holds the bootstrapped gates at the levels of a real
hold, where S_fb and S_ch1 read 82 ohm to 88 ohm at tt over the three levels
(from the bench's log), so the zero lies near 1.9 GHz and adds about 4 degrees
at the 141 MHz crossover. The ``settle`` bench, not the margin, shows how the loop settles.
