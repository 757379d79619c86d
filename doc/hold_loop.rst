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

``bench/loop.sp`` builds the hold configuration of ``bench/hold.spice`` four
times: ``arasha_core``, both switch blocks with the phases held in hold and
channel 1 on, the input buffers at the input common mode through 50 ohm, Cs,
Co and both channels' loads. Each copy has the opamp outputs (``outp``,
``outn``) apart from the CMFB inputs and the tops of Co (``cmp``, ``cmn``), so
both loops are opened ahead of the CMFB and Co. Two copies take a
differential voltage and current injection, and two take a common-mode pair.
The return ratio comes from the two injections, so the loading of the break
point is kept on both sides.

In hold the Cs top plates and the output nodes hold only charge. A 1 MH
inductor to a fixed level stands for it in the operating point and is open at
every frequency of the sweep. The top plates are tied to ``vcmi``. vop and von
are tied to vssa, because a static phase cannot bootstrap. With vop at 0 V a
gate at vddd is exactly the bootstrapped gate of a 0 V signal. The body
effect at the real signal level (0.6 V to 1.35 V) raises the on-resistance in
the SHA above the bench's value, so the bench reads the lower margin (see the
section on the channel switch zero below).

The bench stops without figures when the core is not biased, when vop or von
is more than 20 mV from vssa, or when S_fb or S_ch1 has less than 0.1 V of
overdrive in the operating point.

.. list-table::
   :header-rows: 1

   * - figure
     - reads
   * - ``pm_deg``
     - 180 degrees plus the phase of the differential return ratio at its
       unity-gain frequency
   * - ``ugf_mhz``
     - unity-gain frequency of the differential return ratio
   * - ``dc_gain_db``
     - differential return ratio at 10 kHz
   * - ``cm_pm_deg``, ``cm_ugf_mhz``, ``cm_dc_gain_db``
     - the same for the common-mode return ratio

The model takes ``ugf_mhz`` and ``dc_gain_db`` from this bench.

Results
-------

Schematic netlist, ``signoff sim signoff/arasha.toml loop --corner CORNER``
and the same for the ``settle`` bench. The last column is ff_cold run with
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
   * - present core and bench
     - -19.7
     - 87.2
   * - present core and bench, S_ch1 bypassed
     - -20.1
     - 84.2

Bypassing S_ch1 alone removes the flattening and 18 degrees of margin.
Bypassing S_fb alone removes a third of it. The present bench drives the
switches to 76 ohm at ss_cold, so the zero lies near 2.1 GHz and adds about
3 degrees. In the SHA the bootstrapped switches sit at the signal level, and
the ``switches`` bench holds S_fb and S_ch below 300 ohm (rows
``switch_ron_fb`` and ``switch_ron_ch``), so the zero of the real loop lies
between about 530 MHz and the bench's 2.1 GHz, and the real margin is at least
the bench's. The ``settle`` bench, not the margin, shows how the loop settles.
