Bench measurements
==================

Each bench deck turns its waveforms into figures in its ``.control`` section,
with ``meas`` statements, worst-of loops, thresholds and checks that a
measure found its point. These lines are tested on their own by
``tests/test_bench_*.py``. A test takes the deck's control section exactly as
it stands, puts it in place of the ``MEASURES`` line of a small circuit under
``tests/cases/<deck>/`` and runs it with ``ngspice -b``. Where a deck has
blocks between ``* begin measure NAME`` and ``* end measure NAME``, a test
takes such a block alone: the loop deck's conduction check and its worst of
the three levels (the return ratio is covered by
``tests/test_return_ratio.py``), and the enable deck's settling and interface
blocks. The control section of ``bench/hold_levels.spice`` is tested whole.
The deck of the phase generator (``bench/phases.sp``) has no such tests.

The test circuits are made of PWL and pulse sources, resistors and
behavioural sources, with subcircuit instances named as in the benches
(``xdut.ph3``, ``xcore_en.xbias.rs``, ``xopamp.xm5.msky130_fd_pr__nfet_01v8_lvt``)
so that the deck's code finds every node and device it reads. Each figure then
has a value that is known in advance. The headroom case uses level 1 MOSFETs,
whose Vdsat is Vgs minus the threshold, and the loop case uses BSIM4 with
``vth0 = 0.5``, whose threshold is 0.5188 V at zero Vds and Vbs. A run takes
well under a second, and the whole set about 20 s.

Checks
------

Every deck is checked in three ways. A known answer is tight enough to catch a
factor of 2, a swapped sign or the wrong edge. Where the code picks a worst
(over levels, sides, switches, traces, gaps or holds), unequal values are
placed in both orders. A missing or garbled input must make the deck exit
non-zero or print no figure. A line that ngspice prints for an undefined value
(a name and an equals sign with nothing after it) counts as no figure.

.. list-table::
   :header-rows: 1
   :widths: 12 18 35 35

   * - deck
     - figures
     - known answers
     - refused
   * - ``settle``
     - ``hold_error_pct``
     - Held samples of 0.30 V and 0.28 V, read 8 ns after each copy's channel
       opens, with 0.5 V outside 6 ns to 10 ns, give 2.0 % in either order.
       A channel lag of 85.0 ns and a sampling edge at 113.9 ns are accepted.
     - Channel lag of 85.6 ns or 83.2 ns (84.375 ns planned, 1 ns allowed),
       sampling edge at 114.5 ns or 111.2 ns (112.85 ns planned, 1.5 ns
       allowed), a channel that never opens a third time, no ``xa.ph1``,
       no held sample, an unbiased first point, a phase of the second copy
       high at the first point, a failed operating point.
   * - ``offset``
     - ``channel_offset_mv``
     - Channel 1 holds 1, 2 and 6 mV and channel 2 holds 0.5, 1 and 1.5 mV,
       each for 4 ns around its reading and 50 mV elsewhere, which gives
       2.0 mV with the channels either way round.
     - A run that ends before the last reading, a ph3 that never rises or is
       missing, a missing channel output, an unbiased first point, a phase
       high at the first point, a failed operating point.
   * - ``startup``
     - ``enable_error_pct``, ``ramp_error_pct``, ``enable_final_error_pct``,
       ``ramp_final_error_pct``, ``enable_settle_ns``, ``ramp_settle_ns``
     - Every trace reaches its operating point 400 ns after enable and 300 ns
       after the ramp. A 3 % bump on ``vcasn``, a 0.4 % drift of the ``vbuf``
       current, a 2.5 % bump on the reference and a -0.6 % drift of ``vcmi``
       give 3.0 %, 0.4 %, 2.5 % and 0.6 %. The worst error and the latest
       trace are found on the first trace of the loop (the reference) and on
       the last (the ``vbuf`` current). A trace that settles 0.9 us after
       enable gives 900 ns and no error inside the window.
     - A run that starts enabled, a reference at a fifth of the design
       current, a missing ``vcmi`` of the ramp copy, a missing ``vcasn``
       in both cores.
   * - ``core_startup``
     - the same as ``startup``
     - The same control section as ``startup``, on the drawn core alone, with
       the same known traces.
     - A missing trace, a run that starts enabled, a reference far from its
       design current.
   * - ``headroom``
     - ``headroom_min_v``
     - Margins of 0.3 V with one device at 0.17 V give 0.17 V and that
       device's name. 0.12 V on the first or the last of the 13 devices gives
       0.12 V, and a device in triode at -0.05 V gives -0.05 V.
     - An unbiased operating point, one device missing, the nfet devices
       renamed, opamp outputs more than 5 mV apart, a top plate more than
       1 mV off ``vcmi`` (a transient operating point).
   * - ``buffer``
     - ``gain_min``, ``cs_vsd_min_v``
     - A follower with a gain of 0.95 gives 0.95 and 0.33875 V. A gain that
       falls to 0.73 at either end of the input range gives 0.73 (within
       0.005, the error of ``deriv`` at the ends). An output that peaks in the
       middle of the range gives 0.6 V and -1.1.
     - An unbiased operating point, a missing output, a missing input source
       (the sweep fails and ngspice exits with 1).
   * - ``loop``
     - ``pm_deg``, ``cm_pm_deg``, the conduction check
     - Each of the four switches passes at 0.11 V of overdrive, and the held
       output node is read as 0.86 V. Margins of 83, 84 and 85 degrees and
       72, 73 and 74 degrees give 83 and 72 degrees, and 61 and 58 degrees
       are found at whichever of the three levels they stand.
     - Overdrive of 0.09 V on any switch, a missing output node, a missing
       first or last switch, levels whose p output node spans 0.32 V or runs
       backwards, a level with no margin.
   * - ``hold_levels``
     - the held levels as parameters
     - Nodes at 0.60 V, 0.86 V and 1.12 V with gates 1.7 V above them, read
       at 48 ns, 98 ns and 148 ns, become ``hold1_vop`` = 0.60 V,
       ``hold2_gfb_p`` = 2.56 V and the rest, and the holds return to 1 MH.
       A gate 0.95 V above its node is accepted.
     - A gate 0.85 V above its node at the first or last level or on the
       channel switch, a missing output node or bottom plate.
   * - ``enable``
     - ``enable_valid_ns``, ``enable_valid_samples``,
       ``enable_first_sample_ns``, ``enable_first_error_mv``
     - Samples 5, 4, 2, 1.5, 0.5 and 0.2 mV off their channel's settled
       value give sample 4, taken 119.4 ns after en, and 5 mV on the first.
       A 1.1 mV error sets the start and a 0.9 mV one does not, either sign.
       A late error on either channel moves the start past it.
     - The last samples spread by 1 mV, a run that starts enabled, a
       missing ph1 or channel output, an en that never rises.
   * - ``enable`` (interface)
     - ``aperture_ps``, ``aperture_spread_ps``, ``ch_delay_ps``,
       ``ch_fall_ps``
     - The S_top gate 600 ps after each clock edge that enters step 3 gives
       600 ps with no spread, and 1.4 ns in the first or the last of the
       eight periods read gives 700 ps and 800 ps. 3.3 ns is read as it is,
       because the edges are counted from the first period. ch1 falling
       500 ps after its edge over a 200 ps ramp gives 500 ps and 160 ps.
     - A gate that does not fall within 12.5 ns of its edge, a missing clock,
       S_top gate or ch1.
   * - ``power``
     - ``power_mw``, ``vdda_mw``, ``vddd_mw``
     - 2 mA and 1 mA at 1.8 V give 3.6 mW each, and a 4 mA burst over a
       quarter of the window adds 1.8 mW. A burst that overlaps the window by
       10 ns at either end adds a fifth of its power, and bursts outside the
       window count nothing.
     - A window that ends after the run, a channel that never turns, a
       missing supply current, an unbiased first point, a phase high at the
       first point, a failed operating point.
   * - ``switches``
     - ``ron_in_max_ohm``, ``ron_pre_max_ohm``, ``ron_fb_max_ohm``,
       ``ron_ch_max_ohm``, ``ron_in_ratio``, ``ch_charge_fc``,
       ``ch_charge_span_fc``
     - Resistors of r plus a slope times (level - 1 V) stand in for the
       switches and give 118, 94, 173.5 and 222.5 ohm and a ratio of 118/72.
       Channel charges of 2 fC and -3 fC at mid-scale, with slopes of
       -1 fC/V and 2 fC/V, give 0.5 fC and a span of 1.8 fC. The highest
       resistance and span are found on the p side at the last level and on
       the n side at the first. A lowest gate 1.10 V above its level is
       accepted.
     - A gate 1.05 V above its level (0.6 of the supply is 1.08 V), a
       bootstrap capacitor not charged at the start, a missing ``svop``, a
       missing charge sense source.
   * - ``timing``
     - ``ph1e_lead_ps``, ``ch_lead_ps``, ``ph1e_release_lead_ps``,
       ``ch_release_lead_ps``, ``clock_lead_ps``, ``vgs_max_v``,
       ``vds_max_v``, ``switch_vgd_max_v``, ``power_mw``
     - Edges placed to give 250, 250, 400, 350 and 150 ps, with the earliest
       edge on either side. Every stress term is at most 1.8 V (1.6 V for the
       far terminals), and a spike of 1.95 V on one of two early controls,
       two link nodes or two far terminals is found in either place and in
       its own figure alone. 1 mA from 1.8 V gives 1.8 mW, and 2 mA more for
       10 ns of the 50 ns window gives 2.52 mW, while 5 mA before the window
       is left out. A gate 0.91 V above its level is accepted.
     - A gate 0.89 V above its level (half the supply is 0.9 V), a run that
       does not start idle, a plate that never releases (its figure alone),
       an eq that falls once (the two ph1e figures), a missing gate, link or
       far-terminal node.
   * - ``tone``
     - ``gap_out_dev_max_v``, ``gap_node_min_v``, ``held_drift_max_mv``
     - Outputs 50 mV off vcmo in every gap, hold nodes at 0.3 V and above,
       and flat holds give 0.05 V, 0.3 V and 0 mV, although the outputs swing
       300 mV and xp dips to -0.2 V outside the gaps and each held sample
       moves by 1 mV before the 2 ns mark. Bumps of 0.15 V and 0.12 V on the
       outputs, lows of -0.03 V and 0.1 V on ``vop`` and ``topn``, and held
       steps of 0.15 mV and -0.1 mV give 0.15 V, -0.03 V and 0.15 mV in
       either order. The first and the last gap of the record count, and the
       gaps before it do not.
     - A ph2 that stays high over a period end, a ph1 that rises more than
       5 ns after ph2 falls, a channel gate that stays on in hold 0, 7 or 31,
       a missing ``vcmo``, ``topn``, channel gate or channel output, an
       unbiased first point, a phase high at the first point, a failed
       operating point, and for the record a last sample past the end of the
       run or a channel that never turns.

Guards
------

When a ``meas`` finds nothing, or a ``let`` reads a vector that the run does
not have, ngspice leaves the result as it was and goes on with the script. The
decks therefore start each measured value where it fails the check that
follows, or count the vectors that they read before they print. The tests
found the results in the last column before these guards were in place. Each
changed bench was run at tt with ``signoff sim signoff/arasha.toml BENCH
--corner tt`` before and after its guard and printed the same figures, the
offset bench in all 16 of its mismatch samples and the headroom bench at its
four temperature and supply ends.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - deck
     - guard
     - result without it
   * - ``settle``
     - The three edges start at 0 s, so an edge that is not found misses the
       clock plan.
     - With no ``xa.ph1`` the plan check was skipped and 2.0 % was printed.
   * - ``offset``
     - The first ph3 rise starts at 0 s and each reading at 10 V. The figure
       is printed only when the rise and all three pairs of readings were
       found.
     - 0 mV without a ph3 rise, 3.0 mV (channel 1 alone) with a channel 2
       output missing, and 2.17 mV from a stale reading when the run ended
       before the last one.
   * - ``startup``
     - The 18 traces are counted before the figures are printed.
     - A missing ``vcmi`` took the ``vbuf`` trace's values and gave 267 %,
       and a missing ``vcasn`` was left out unnoticed.
   * - ``headroom``
     - Vds and Vdsat start at -1 V for each device, and the figure is printed
       only when all 13 devices were read.
     - A missing device took the margin of the device before it, and with
       the nfets renamed only the pfets were judged.
   * - ``loop``
     - The drift starts at 1 V and each overdrive at 0 V.
     - A missing output node or switch passed the check.
   * - ``switches``
     - The 23 vectors that the figures read are counted before they are
       printed.
     - A missing ``svop`` left the p side of S_pre out, and a missing sense
       source gave 3.5 fC and 8.0 fC.
   * - ``timing``
     - The 57 nodes of the stress loops are counted before any figure is
       printed.
     - A missing link node or far terminal was left out of its stress figure.
   * - ``tone``
     - The lowest hold node is taken in one expression, so a missing node
       leaves it undefined and the gaps uncounted.
     - A missing ``topn`` left ``topp`` and ``topn`` out and gave 0.4 V.
