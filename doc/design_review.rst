Design review
=============

The plan was reviewed before design by reviewers who had no part in it and
were given only the requirements and the plan. They worked concrete cases
through it and reported faults that they could show. A second reading of the
plan added the start-up case SR1. The table keeps each failing case, the fix,
and the bench or run that covers it. A bench named here is a deck under
``bench/`` registered in ``signoff/arasha.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - At ss, -40 C and 1.71 V, plain transmission gates on the signal nodes
       have a dead band in mid-swing, and S_in's resistance varies about 5:1
       over the swing (HD3 near -60 dBc from the sampling path alone).
     - serious
     - Every signal switch is a bootstrapped NMOS switch. The opamp has a
       PMOS input, so vcmi and vcmo sit low enough for single
       nfet_01v8_lvt switches.
     - ``switches`` bench (on-resistance of each switch over 0.55 to 1.45 V,
       rows ``switch_ron_*``) at every corner, and the ``tone`` bench.
   * - DR2
     - A pfet_01v8 follower at 0.45 V input common mode leaves its current
       source 0.1 V at the positive peak, so the follower's current follows
       the signal.
     - serious
     - pfet_01v8_lvt follower in its own n-well, 0.30 V input common mode.
     - ``buffer`` bench (rows ``buffer_headroom`` and ``buffer_gain``) at
       every corner.
   * - DR3
     - A settled full-scale step leaves a residue of about 2 mV, so a step
       bench would pass a loop three times slower than planned.
     - serious
     - The ``settle`` bench drives a 63 mV/ns differential edge that crosses
       mid-scale at the sampling instant.
     - ``settle`` bench at every corner. A copy with the opamp tail cut is
       recorded in ``doc/hold_error.rst``.
   * - DR4
     - 1.05 Vpp into a follower gain of 0.95 gives under 1.0 Vpp.
     - serious
     - 1.1 Vpp differential drive, out_vppd from the fitted fundamental.
     - ``tone`` bench, row ``output_swing``.
   * - DR5
     - The CPU budget left out the planted faults.
     - serious
     - Faults aim at short benches (start-up, loop, model, logic, layout).
     - Whole ``signoff run`` timed bench by bench, times in the README.
   * - DR6
     - Transmission-gate channel switches leave a signal-dependent charge
       on the load, with HD3 near -65 dBc at ss_cold.
     - serious
     - Bootstrapped channel switches. ch1 and ch2 fall first for
       bottom-plate sampling in the sub-ADC.
     - ``switches`` bench prints the injected charge and its span, the
       ``tone`` bench prints HD3 and the charge at the corner.
   * - DR7
     - A model with the buffer's cubic term alone misses the SFDR of the
       transistors by 3.9 dB.
     - serious
     - Gain, offset and cubic term of each channel come from a slow ramp
       through the whole SHA, and the buffers' and S_in's delay terms from
       a tracking run of the tone (``doc/model.rst``).
     - ``model_sfdr`` and the goal ``model_sfdr_error_db`` at tt: the model
       read 79.4 dB against the tone bench's 81.2 dB, 1.75 dB apart, in the
       clean-clone run on commit a834fc6, and the model fault moves both.
   * - DR8
     - A start-up bench with the clock running costs about 70 CPU minutes.
     - serious
     - The ``startup`` bench holds the phases static.
     - ``startup`` bench CPU time in the README.
   * - DR9
     - A re-enable could resume in a hold state on drifted charge.
     - minor
     - The counter is held at the idle state while en is low or rst_n is
       asserted. The plan named state 7 for it, but the state after 7 is 8,
       the first state of channel 2, so the idle state is 15, the last step
       of channel 2, where every phase is low too.
     - ``phases`` bench at transistor level, and the ``logic`` bench, which
       lets en fall in each of the 16 states and rise again and checks that
       ph1 and ph3 come first (``doc/logic.rst``).
   * - SR1
     - A start-up circuit that leaves the reference dead, or starts it after
       15 us, reads the same at 1 us and at 10 us, so a bench that takes its
       final value at 10 us passes it.
     - serious
     - The ``startup`` bench takes its final values from the biased operating
       point at the same corner and supply, and refuses to run when that
       operating point's reference current is outside 50 % to 150 % of the
       constant-gm design value. Its error figures are the worst over 1 us to
       10 us after each event, and rows of the project's own hold the 10 us
       values within 1 % of the operating point.
     - ``startup`` bench at every corner (rows ``bias_enable``,
       ``bias_ramp``, ``bias_enable_final``, ``bias_ramp_final``), and the
       planted fault ``tests/faults/bias_startup.patch``, whose dead reference
       reads 416 % at tt.

The first circuit was reviewed in the same way once it had landed. The rows
below are its findings on the switches, the core and their benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - RV1
     - At the end of every hold the S_fb bootstrap grounded its bottom plate
       while its track device, gated by the boosted gate, still tied the plate
       to vop. vop fell from 1.15 V to 0.40 V, and xp, the Cs top plates and
       the opamp outputs followed to -0.03 V, about 0.2 ns after the channel
       switch had opened.
     - serious
     - The bootstrap circuits are cells of their own (``arasha_bootstrap_in``
       for S_in and S_pre, ``arasha_bootstrap`` for S_fb and the channel
       switches). The S_fb plate reaches vop only through two links gated by
       the channel gates, so it floats before it is pulled down. Every
       bootstrap was checked for the same path (``doc/switches.rst``).
     - ``timing`` bench, row ``channel_release`` (at least 150 ps), and
       ``tone`` bench rows ``gap_output_range`` (opamp outputs within vcmo
       plus or minus 0.2 V), ``gap_node_floor`` (vop, xp and the top plates
       above vssa) and ``held_drift`` (at most 0.2 mV), at every corner.
   * - RV2
     - At ff, 85 C and 1.71 V the PMOS cascode kept 0.27 V against a Vdsat
       of 0.25 V, the input pair 0.29 V against 0.26 V, and a CMFB pair
       device was in triode, because ``vcasp`` hangs from ``vdda`` while the
       output common mode is pinned.
     - thin margin
     - Standard-Vt input pair and replica, wider cascodes, lvt loads and
       CMFB diodes, and the replica drops of the tail, the pair and the loads
       set again for the new current.
     - ``headroom`` bench, row ``headroom`` (at least 0.05 V) at every corner
       at -40 C and 85 C and at 1.71 V and 1.89 V.
   * - RV3
     - Hold error 0.077 % at ss_hot, which the extracted core's capacitance
       would raise to about 0.1 %.
     - thin margin
     - Opamp tail from ten to fourteen units (350 uA), with the loop
       bandwidth at ss_hot up from 83 MHz to 134 MHz.
     - ``settle`` bench at every corner, at most 0.05 % on the schematic.
       On the extracted core the clean-clone run on commit 233d7a1 read at
       most 0.0070 % (ss_hot), and the crossings at most 0.0046 %.
   * - RV4
     - Common-mode margin 63 degrees at ff_cold, falling about 0.12 degrees
       for each fF on ``vcmfb``.
     - thin margin
     - CMFB tails at two units and its diodes at 3.5:1 to the loads
       instead of 5:1, which moves the ``vcmfb`` pole up.
     - ``loop`` bench at every corner, at least 65 degrees on the schematic.
       On the extracted core the clean-clone run on commit 233d7a1 read at
       least 69.6 degrees (ff_cold), and the crossings at least 69.5 degrees.
   * - RV5
     - At ss_cold the differential return ratio flattened between 100 MHz and
       500 MHz and the margin read 104 degrees.
     - minor
     - The zero is the channel switch's on-resistance with CL, documented in
       ``doc/hold_loop.rst``. The loop bench prints ``ugf_mhz`` and
       ``dc_gain_db``.
     - Bypass runs in ``doc/hold_loop.rst``, ``settle`` bench.
   * - RV6
     - The loop bench held vop through 1 Gohm, leakage set it, and at ff,
       85 C and 1.71 V S_fb and S_ch were off.
     - untrue figure
     - Inductors set the hold nodes exactly, vop at vssa gives the switches
       their bootstrapped drive, and the bench stops when S_fb or S_ch1 does
       not conduct.
     - ``loop`` bench at every corner and at the crossings.

The plan for the drawn core was reviewed in the same way before it was drawn.
The rows below are its findings that this design answers so far.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - PR1
     - A start-up fault that patches only the bias schematic changes nothing
       that is simulated once the benches use the extraction of the drawn
       core, so the fault check would fail.
     - serious
     - ``tests/faults/bias_startup.patch`` moves the start-up gate in the
       bias schematic and in the layout table of ``layout/arasha_core.tcl``
       together, and its build is ``make netlists layout extract``, which
       also writes the merged extraction that the benches simulate. The nets
       that benches probe are labelled in the core's top cell.
     - The ``[[fault]]`` of ``signoff/arasha.toml`` caught on the extracted
       core in the whole run.
   * - PR2
     - A row on vop's first 1 mV movement after the channel switch opens reads
       zero, because the switch's own charge moves vop at once.
     - serious
     - The rows time the release of the S_fb plate after the channel gate,
       bound the opamp outputs and the hold nodes in the gap, and bound the
       drift of the held sample on CL.
     - ``channel_release``, ``gap_output_range``, ``gap_node_floor`` and
       ``held_drift`` at every corner.
   * - PR3
     - Halving the buffer current moves the model's SFDR by a few dB, so a
       fault of that size cannot pull it below the 57 dB row.
     - serious
     - ``tests/faults/model_sin_gate.patch`` wires S_in's gates to the plain
       phase, in the switches schematic outside the drawn core.
     - The ``[[fault]]`` on ``spec:model_sfdr``, caught in the run on commit
       a834fc6. On a patched copy the model
       bench read 32.1 dB at tt and the tone bench 29.3 dB (``doc/model.rst``).
   * - PR4
     - A 64-point model record with kT/C noise puts its largest noise bin
       near -76 dBc, above the transistors' HD3, so the 3 dB agreement would
       fail for about one seed in three.
     - serious
     - The 64-point record runs with the noise off. The noise goes into the
       1024-point record alone.
     - ``model.sfdr_db`` against ``tone.sfdr_db`` at tt, and ``model.sndr_db``
       from the 1024-point record (66.4 dB in the run on commit a834fc6).
   * - PR5
     - The CPU budget assumed 8 minutes a tone run and 3 a settle run, and
       left out the drawn core's runs and the fault stage.
     - serious
     - The two configurations run side by side in ``make check`` (the
       drawn core's on one core), the benches simulate the drawn core with
       its fingers merged, and the budget is taken from the measured times
       of the whole run.
     - The clean-clone ``.ci/run`` on commit a834fc6, timed bench by bench
       with the fault stage in the README: 39.5 minutes with the model, logic
       and flow benches and three faults, over the 30-minute aim, listed as
       ``ci_time`` in ``signoff/pending`` with its attempts (36.6 minutes on
       commit 233d7a1 before those were added).
