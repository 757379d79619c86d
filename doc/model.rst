Real-number model
=================

``model/arasha_model.sv`` computes each held sample from the sampled input,
channel by channel, in real numbers. Its parameters are fitted at each run to
short transistor runs of the same netlists at the same corner, so the model
follows the circuit rather than a hand-kept table. It carries the records that
are too long for the transistors, such as the 1024-point record with noise.

Equations
---------

A sample is taken as ph1 falls, on the channel whose switch is closed. With
x the differential input and x' its slope at that instant, the held sample of
channel k is

.. code-block:: text

   u    = x - (tau0 + tau2 x^2) x'                   tracking of buffers and S_in
   y    = offset_k + gain_k u + cubic_k u^3          whole SHA, slow ramp
   r    = gain_k x' lag                              precharge residue
   e    = r settled for t_hold at tau_loop, slew-limited
   held = y + e + sigma n,    n ~ N(0, 1), fixed seed

where ``tau_loop = T0 / (1 + T0) / (2 pi f_u)`` is the closed-loop time
constant of a loop with DC gain T0 and unity-gain frequency f_u. A residue
larger than ``SR tau_loop`` first slews at SR and then settles
exponentially. The noise term is off in the 64-point record.

The phases come from ``rtl/arasha_phases.sv`` itself, clocked at 320 MHz in
``model/arasha_model_tb.sv``, so the model sees the same state table as the
transistors.

Parameters
----------

``scripts/model_bench.py`` runs five decks of ``bench/model/`` through the
corner's ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` (the extracted core, the
other blocks as schematics), fits the parameters with ``scripts/model_fit.py``
and writes them to ``model_parameters.txt`` in the run's folder. The values
below are from the model bench of the clean-clone run on commit a834fc6
(README).

.. list-table::
   :header-rows: 1

   * - parameter
     - source
     - tt
   * - offset, gain and cubic term of channel 1
     - ``ramp``: whole SHA with its phase generator, 6 levels from -0.55 V
       to 0.55 V, each held for one period of each channel, after one warm-up
       period each
     - -0.113 mV, 0.95565, -1.464e-3 /V²
   * - the same for channel 2
     - ``ramp``
     - -0.106 mV, 0.95563, -1.244e-3 /V²
   * - tau0, tau2
     - ``track``: buffers, switches, core and loads with ph1 and ph3 held
       high, one period of the 9.375 MHz tone
     - 407.5 ps, 0.7 ps/V²
   * - precharge lag (S_top gate to S_pre gate at half supply)
     - ``ramp``, third period
     - 0.703 ns
   * - hold time (S_fb gate rising to the channel gate falling)
     - ``ramp``, third period
     - 9.263 ns
   * - loop unity-gain frequency, DC loop gain
     - ``loop``: the differential return ratio of the loop bench's hold
       configuration
     - 139.5 MHz, 41.9 dB
   * - slew rate, differential
     - ``slew``: the core in open loop with Co and a channel load on each
       output, inputs stepped by 0.4 V through 50 ohm
     - 526 V/us
   * - output noise, differential rms
     - ``noise`` and ``loop``, see below
     - 175.3 uV

The ramp's six levels are fitted with an offset, a gain and a cubic term.
Each level moves in mid-hold, while S_in is open, so every sample sees a
settled input, and each channel's sample is read from its load mid-way
through the other channel's period, as the tone bench reads it. The tracking
run is fitted over the tone's period with a constant, a gain, third- and
fifth-order terms and the two delay terms. Only tau0 and tau2 are kept, since
the static terms of the whole SHA come from the ramp.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the model's noise is an estimate from ``.noise``. It adds in
power the noise frozen on Cs as S_top opens and the noise held on the channel
load as the channel switch opens:

.. list-table::
   :header-rows: 1

   * - term
     - how
     - tt (uV rms)
   * - kT/C of both sampling capacitors
     - 2kT/Cs, with Cs = 1.017 pF read from the kit's model in ``loop``
     - 90.3
   * - buffers' noise on Cs
     - differential density at the buffer outputs at 10 MHz from ``.noise``
       (2.62 nV/rtHz), over the tracking bandwidth 1/(4 tau0)
     - 64.9
   * - sampled on Cs, at the output
     - the two above in power, times the gain
     - 106
   * - held on the channel load
     - ``.noise`` of the hold configuration, differential output of channel 1
       integrated from 1 kHz to 100 GHz
     - 139.4
   * - total
     -
     - 175.3

The noise deck runs with the sparse solver, because KLU breaks ``.noise``,
and with a 1e12 ohm shunt on every node, without which its operating points
fall back to a transient one. The opamp's noise in the sampling phase is left
out, since the equalizer M10 shorts its outputs then.

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
   * - model SFDR, 64 points of bin 15, noise off (dB)
     - at least 57
     - 79.4
   * - model HD3 (dBc)
     -
     - -79.4
   * - transistors' SFDR, tone bench, extracted core (dB)
     - at least 60
     - 81.2
   * - model against transistors (dB)
     - at most 3
     - 1.75
   * - model SNDR, 1024 points of bin 239, noise on (dB)
     - at least 58 (stretch)
     - 66.4

Both sets of figures are from the clean-clone run on commit a834fc6. Both
spectra are limited by HD3. The model takes its cubic term from the static
ramp, and its HD3 is 1.75 dB above the tone bench's (2.4 dB on commit
3577092, before the bias and cascode changes, with 80.9 against 83.3 dB). The tracking run's delay terms add no
measurable HD3 (tau2 alone gives -110 dBc). Its in-phase third-order terms
changed by 3 dB between a run in which the tone starts at the operating point
and one in which it starts after a staircase, because the tracking run holds
the bootstraps on without refresh, so no in-phase dynamic term is taken from
it.

The 64-point record is compared with its noise off, because the transient
is noiseless and a noisy 64-point record would put its largest noise bin near
-76 dBc, above the transistors' HD3.

Corners
-------

``make model-long CORNER=... TEMP=... VDD=...`` runs the same bench at any
corner of the configuration, or at a process with a temperature and supply,
and prints the SNDR of the 1024-point record with the noise estimate. An
unknown corner stops before the build. Each row below is one such run, at the
corner's own temperature and supply. The first row is the model bench of the
run on commit a834fc6. The others ran before the bias and cascode changes, and
their transistors' SFDR is the tone bench's on commit 233d7a1, the same
circuit.

.. list-table::
   :header-rows: 1

   * - run
     - commit
     - model SFDR (dB)
     - transistors' SFDR (dB)
     - SNDR (dB)
     - noise (uV rms)
   * - tt, 27 C, 1.80 V
     - a834fc6
     - 79.4
     - 81.2
     - 66.4
     - 175.3
   * - ss_cold, -40 C, 1.71 V
     - 737350f
     - 71.9
     - 73.4
     - 66.7
     - 143.7
   * - ss_hot, 85 C, 1.71 V
     - 737350f
     - 72.9
     - 73.7
     - 65.3
     - 184.4
   * - ff_cold, -40 C, 1.89 V
     - 3577092
     - 90.3
     - 101.2
     - 67.3
     - 162.9

At ss the model is within 1.5 dB of the transistors. At ff_cold both are far
above the limit, and the model's HD3 (-93.0 dBc) is the static ramp's cubic
term, which at that level is set by a few microvolts in each held sample.

Planted faults
--------------

``tests/faults/model_sin_gate.patch`` wires the gates of S_in to the plain
phase ``on1`` instead of their bootstrap outputs. With a gate at vddd, S_in
nearly turns off at the top of the input range. On a patched copy, the model
bench at tt read 32.1 dB of SFDR, with tau2 at 4.66 ns/V² and the ramp's
cubic term at -0.29 /V² (channel 1), and the tone bench read 29.3 dB, both
far below the 57 dB and 60 dB rows. The runs were ``signoff sim`` of the
``model`` and ``tone`` benches at tt on a clone of commit 3577092 with the
patch applied and ``make`` run.

The first fault moves the transistors and the model together, so it shows the
57 dB row catching a broken model, not the 3 dB agreement catching an
optimistic one. ``tests/faults/model_fit_cubic.patch`` makes each channel's
static fit keep only its offset and gain, with a cubic term of zero. Its
parameter table from the model bench at tt on commit efa68b6
(``build/sim-model-levels``), with CUBIC1 and CUBIC2 set to zero and run again
through ``scripts/model_bench.py --parameters``, gave 99.8 dB of SFDR against
79.4 dB with the fitted terms (-1.46e-3 and -1.24e-3 /V²). The model's row
still holds there, and only its agreement with the transistors fails. A fault
that reruns the model and the tone is too long for CI, so the fault is judged
by the fit's own tests (``tests/test_model_fit.py``), whose known-cubic case
fails under the patch.
