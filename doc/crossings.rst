Crossings
=========

The four sign-off corners pair slow transistors with a low supply and fast
transistors with a high supply. ``make crossings`` runs each block's short
bench once, outside CI, at the crossings that the specification's ranges
also allow. They are corners of ``bench/crossings.toml``, a configuration
that includes ``signoff/arasha.toml`` and adds nothing but corners.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply (V)
     - temperature (C)
     - resistors and capacitors
   * - ff_hot
     - ff
     - 1.71
     - 85
     - low
   * - ss_cold_plow
     - ss
     - 1.71
     - -40
     - low
   * - ss_hot_plow
     - ss
     - 1.71
     - 85
     - low
   * - ff_cold_phigh
     - ff
     - 1.89
     - -40
     - high
   * - ff_hot_phigh
     - ff
     - 1.71
     - 85
     - high
   * - sf_cold, sf_hot
     - sf
     - 1.71
     - -40, 85
     - typical
   * - fs_cold, fs_hot
     - fs
     - 1.71
     - -40, 85
     - typical
   * - fs_hot_plow
     - fs
     - 1.71
     - 85
     - low

The headroom bench adds its own temperature and supply ends (-40 C and 85 C,
1.71 V and 1.89 V) at each crossing. Slow and cold at 1.71 V is the
``ss_cold`` sign-off corner itself.

Results
-------

One ``make crossings JOBS=3`` run on the design with the drawn core, the
350 uA opamp and the bootstrap cells, on a machine that was running other
simulations beside it. Every bench of the models configuration simulates the
extracted core, except the headroom bench, which reads the schematic cells.

.. list-table::
   :header-rows: 1

   * - crossing
     - phase margin (deg)
     - CM margin (deg)
     - headroom (V)
     - buffer Vsd (V)
     - buffer gain
     - channel release (ps)
     - largest Vgs, Vds, Vgd (V)
   * - ff_hot
     - 82.5
     - 71.9
     - 0.080
     - 0.639
     - 0.938
     - 485
     - 1.76
   * - ss_cold_plow
     - 84.5
     - 69.5
     - 0.066
     - 0.341
     - 0.956
     - 500
     - 1.79
   * - ss_hot_plow
     - 83.8
     - 69.7
     - 0.066
     - 0.457
     - 0.948
     - 667
     - 1.79
   * - ff_cold_phigh
     - 84.8
     - 73.6
     - 0.075
     - 0.732
     - 0.954
     - 269
     - 1.94
   * - ff_hot_phigh
     - 84.0
     - 74.7
     - 0.075
     - 0.704
     - 0.939
     - 484
     - 1.80
   * - sf_cold
     - 85.0
     - 71.1
     - 0.067
     - 0.320
     - 0.958
     - 412
     - 1.78
   * - sf_hot
     - 84.2
     - 71.3
     - 0.067
     - 0.462
     - 0.952
     - 541
     - 1.80
   * - fs_cold
     - 84.0
     - 73.3
     - 0.072
     - 0.585
     - 0.954
     - 434
     - 1.79
   * - fs_hot
     - 83.4
     - 74.4
     - 0.072
     - 0.711
     - 0.930
     - 576
     - 1.81
   * - fs_hot_plow
     -
     -
     - 0.064
     -
     -
     -
     -

The headroom column is the worst of the four temperature and supply ends at
that crossing, so ss_cold_plow and ss_hot_plow share their worst run (-40 C,
1.71 V, the tail), and so do each pair of sf, fs and ff_phigh crossings. It
comes from a later run, on commit 80255e1, with the replica sinks on their own
mirror and the wider PMOS cascodes (``signoff sim bench/crossings.toml
headroom --corner`` with fs_hot_plow and every crossing above but
ff_hot_phigh, ``-j 2``, and the same command for ff_hot_phigh alone). The
other columns come from the earlier circuit, whose bias sinks used ``vn``, and
were not run again. fs_hot_plow was added later and has only its headroom. At every crossing the switch
on-resistances stay under half their rows (at most 69 ohm for S_in and
143 ohm for the channel switches), the phase generator makes no error at
transistor level, and the bias settles to below 1.3e-8 % after enable and
after the supply ramp.

Misses and gaps
---------------

- The ``settle`` bench gave no value at any crossing in that run. Each run
  passed the 20-minute time-out of that configuration while the machine ran
  the whole sign-off beside it. It was run again on its own (below).
- The ``offset`` bench with mismatch at ss_cold and ff_cold was stopped
  before it ran, for machine time. It was run on its own (below).
- At ff_cold_phigh the bootstrap devices reach 1.94 V for tens of
  picoseconds, as at the ff_cold sign-off corner, and at the 1.71 V crossings
  they reach up to 1.81 V, about 0.1 V above that supply (``switch_stress``
  in ``signoff/pending``).

The first run of these crossings found the opamp tail at ss, 85 C and 1.71 V
with the passives low (ss_hot_plow) only 0.034 V above its Vdsat, against
the 0.05 V row, because the bias replica sinks MC2, MQ2 and MC6 were up to
0.057 V into triode there and the replica drops came out short. The sinks
now have a mirror of their own at half the density of M1 (``doc/bias.rst``,
commit 293d2d4). One attempt was made, with its density taken from three
scratch netlists of the same mirror run through the same bench.

.. list-table::
   :header-rows: 1

   * - sink density
     - ss_hot_plow, ss_cold_plow (V)
     - worst at those crossings
     - four sign-off corners (V)
   * - as M1, on ``vn`` (before)
     - 0.034
     - tail, 85 C, 1.71 V
     - 0.076
   * - a quarter of M1, scratch netlist
     - 0.051
     - PMOS cascode, 85 C, 1.71 V
     - 0.080
   * - a third of M1, scratch netlist
     - 0.059
     - PMOS cascode, 85 C, 1.71 V
     - 0.080
   * - half of M1, kept (commit 293d2d4)
     - 0.066
     - tail, -40 C, 1.71 V
     - 0.080

The kept figures come from ``signoff sim bench/crossings.toml headroom
--corner ss_hot_plow,ss_cold_plow,ff_hot`` and ``signoff sim
signoff/arasha.toml headroom --corner tt,ss_cold,ss_hot,ff_cold``, both on
commit 293d2d4. At the four corners the worst is now the NMOS load (ss,
-40 C, 1.71 V) and the tail rose from 0.076 V to 0.084 V. The same two
commands on commit 5865be5, before the change, gave 0.034 V and 0.076 V. In the same
scratch configuration as the fs crossing above, sf at 1.71 V with the
passives low rose from 0.036 V to 0.054 V and tt from 0.067 V to 0.077 V.

An earlier run of the same crossings, on the first circuit, found the buffer's
current source at 0.289 V at sf_cold against the 0.3 V row, which the wider
follower mended (``doc/design_failures.rst``), and found the loop bench's
open loop at ff_hot, which the repairs of RV2 and RV6 removed.

PMOS cascode at fs with the passives low
----------------------------------------

With the sinks on their own mirror, the PMOS cascode M3, M4 read -0.021 V
above its Vdsat at fs, 85 C and 1.71 V with the resistors and capacitors low
(-0.007 V before the mirror), against the 0.05 V row. The reference runs at
38 uA there, so the drops on R3 and R4 are at their largest and put the
cascode sources at 0.905 V, while the output common mode sits at 0.681 V.
The cascode kept 0.224 V against a Vdsat of 0.245 V. The crossing is now
``fs_hot_plow`` of ``bench/crossings.toml`` and of ``make crossings``.

The input pair has 0.19 V to spare at that point but only 0.082 V at ss,
-40 C and 1.89 V, so a shorter R4 alone cannot close the gap. Widening the
cascode together with MQ1 keeps the replica's density and lowers the
cascode's Vdsat, and costs the pair nothing. The sizes were first tried in
scratch copies of the ``headroom`` decks of the two runs on commit 8f8561c
below, with the devices edited in the copied netlists and run with ngspice
in the same compatibility mode. Each scratch row gives the worst margin at
fs_hot_plow and the input pair at ss_cold, -40 C and 1.89 V, which is the
worst of the four corners whenever it falls under 0.08 V.

.. list-table::
   :header-rows: 1

   * - change
     - fs_hot_plow (V)
     - input pair, ss, -40 C, 1.89 V (V)
     - four sign-off corners (V)
     - ss_hot_plow, ss_cold_plow (V)
   * - none (commit 8f8561c)
     - -0.021
     - 0.082
     - 0.080
     - 0.066
   * - R4 at 6 um, scratch
     - 0.006
     - 0.065
     - 0.065
     - 0.066
   * - MQ1 at 1.5 times its width, scratch
     - 0.009
     - 0.063
     - 0.063
     - 0.066
   * - cascodes and MQ1 at 1.5 times, scratch
     - 0.008
     - 0.084
     - 0.080
     - 0.067
   * - cascodes and MQ1 at 2 times, scratch
     - 0.025
     - 0.085
     - 0.080
     - 0.067
   * - cascodes and MQ1 at 3 times, scratch
     - 0.046
     - 0.087
     - 0.080
     - 0.067
   * - 2 times, R4 at 6 um, scratch
     - 0.052
     - 0.068
     - 0.068
     - 0.066
   * - 2.5 times, R4 at 6.3 um, scratch
     - 0.056
     - 0.074
     - 0.074
     - 0.066
   * - 3 times, R4 at 6.8 um, scratch
     - 0.052
     - 0.083
     - 0.080
     - 0.067
   * - 2 times, R4 at 5.6 um, attempt 1, kept (commit 80255e1)
     - 0.064
     - 0.061
     - 0.061
     - 0.066

One attempt was made. The cascodes are W = 256 um (nf = 32, eight cells of
four fingers each, as before), MQ1 is W = 36.56 um (nf = 4), and R4 is
5.6 um, which leaves the cascode at fs_hot_plow and the pair at ss_cold about
equal. Three times the width with a smaller cut of R4 keeps the four corners
at 0.080 V but leaves fs_hot_plow at 0.052 V and adds half as much area
again. Its figures come from ``signoff sim bench/crossings.toml headroom
--corner fs_hot_plow,ss_hot_plow,ss_cold_plow,ff_hot,fs_cold,fs_hot,sf_cold,sf_hot,ff_cold_phigh
-j 2`` and ``signoff sim signoff/arasha.toml headroom --corner
tt,ss_cold,ss_hot,ff_cold -j 2`` on that commit. The rows before it come from
the same two commands on commit 8f8561c, which are the figures of the design
of commit 293d2d4. At the four corners the tail keeps 0.083 V and the NMOS
loads 0.080 V, and at the crossings the worst besides fs_hot_plow is the tail
at ss, -40 C and 1.71 V with the passives low (0.066 V, 0.0659 V against
0.0664 V before).

On the drawn core of that commit, after ``make layout extract``, ``signoff
run signoff/arasha_core.toml`` ended in SIGNOFF PASS, and the ``loop`` and
``startup`` benches of ``signoff/arasha.toml`` met every row at the four
corners. The hold loop's unity-gain frequency fell from 150 MHz to 139 MHz at
tt and from 181 MHz to 168 MHz at ff_cold, against the extracted figures of
``doc/datasheet.rst``, because the cascode gates load the pair's drains. Its
phase margin stays at 83.1 deg to 84.9 deg and the common-mode margin at
70.5 deg to 74.2 deg. The ``settle`` bench at ss_hot (``signoff sim
signoff/arasha.toml settle --corner ss_hot``) read a hold error of
0.0086 %, against 0.0070 % before and the 0.05 % that RV3 asks of the
sign-off corners. The other corners of ``settle`` and the ``tone`` bench were
not run on this design.

Hold error and offset at the crossings
---------------------------------------

The ``settle`` bench at the nine crossings, run on its own on 2026-12-21
(``signoff sim bench/crossings.toml settle --corner`` with the nine crossings,
``-j 5``, on commit 95be4ea, which simulated the unmerged extraction
of the drawn core, 40-minute time-out; each run took 15 to 20 minutes with
five to eight simulations on the machine):

.. list-table::
   :header-rows: 1

   * - crossing
     - hold error (% of 1 V)
   * - ff_hot
     - 0.000684
   * - ss_cold_plow
     - 0.000461
   * - ss_hot_plow
     - 0.000265
   * - ff_cold_phigh
     - 0.001262
   * - ff_hot_phigh
     - 0.004595
   * - sf_cold
     - 0.00141
   * - sf_hot
     - 0.001269
   * - fs_cold
     - 0.001083
   * - fs_hot
     - 0.001605

Every crossing meets the ``hold_error`` row (at most 0.1 %), the worst being
ff_hot_phigh at 0.0046 %, within the 0.05 % that RV3 asks of the sign-off
corners.

The ``offset`` bench with mismatch, 16 fixed-seed samples at each of ss_cold
and ff_cold, run on its own on 2026-12-21 (``signoff sim bench/crossings.toml
offset --corner ss_cold,ff_cold -j 3``, on the commit that merges the drawn
core's fingers, so with ``mult`` on each merged device):

.. list-table::
   :header-rows: 1

   * - corner
     - channel offset, worst of 16 (mV)
     - sigma of 16 (mV)
   * - ss_cold
     - 0.419
     - 0.12
   * - ff_cold
     - 0.306
     - 0.089

Both meet the ``channel_offset`` row (at most 3 mV). Each channel's own
output offset spreads by about 3 mV (sigma of 16) at both corners; the two
channels share the opamp, the buffers, Cs and Co, so their difference
comes from what they do not share: the channel switches, their bootstrap
circuits and their sampling instants.
