arasha datasheet
================

arasha is a fully differential, precharged, capacitor-coupled sample-and-hold
amplifier (SHA) for SKY130 at 1.8 V. It samples a 1.1 Vpp differential input at
40 MS/s and delivers each held sample as 1.0 Vpp differential to one of two
channel outputs, which feed the two paths of a time-interleaved ADC. Both paths
take their samples at the same sampling instant, so they have no sampling skew
between them.

In sampling, the input buffers charge the sampling capacitor Cs and precharge
the output node, the coupling capacitor Co and the active channel's load to the
new input. In hold, the telescopic opamp closes the loop through Co and Cs and
corrects only the residue of the precharge, so its output moves by tens of
millivolts and it never slews. Every switch that carries signal is a
bootstrapped NMOS switch. A 4-bit state counter makes the switch phases from a
320 MHz clock.

::

                   S_in (ph1)                   S_top (ph1e) to vcmi
   inp ------- B1 --o/o------ xp --||Cs-------- opamp inverting input
                |              |
                |          S_fb (ph2)
                |              |
                +--o/o-------- vop --+-- S_ch1 (ph3) -- out1p --||CL  path 1
                  S_pre (ph1)   |    +-- S_ch2 (ph4) -- out2p --||CL  path 2
                                |
   opamp output ------||Co------+       (M10 shorts the opamp outputs in sampling)

   The n side is the mirror image.

Cs and Co are 1 pF cap_mim_m3_1 devices on each side. The blocks and their
sources are listed in the README.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - domain
     - function
   * - ``inp``, ``inn``
     - input
     - vdda
     - differential input, 0.3 V common mode
   * - ``clk``
     - input
     - vddd
     - 320 MHz clock, rising edge active
   * - ``rst_n``
     - input
     - vddd
     - asynchronous reset of the phase generator, active low
   * - ``en``
     - input
     - vddd
     - enable, high for operation. Low holds the phase generator idle and
       turns every bias current off
   * - ``out1p``, ``out1n``
     - output
     - vdda
     - channel 1 output, driven while ph3 is high and held on the load of
       path 1 while it is low
   * - ``out2p``, ``out2n``
     - output
     - vdda
     - channel 2 output, the same for ph4 and path 2
   * - ``ch1``, ``ch2``
     - output
     - vddd
     - channel phases for the sub-ADCs, high while the channel is connected
       and falling before its channel switch opens
   * - ``vdda``, ``vssa``
     - supply
     - analog
     - input buffers, opamp, CMFB and bias
   * - ``vddd``, ``vssd``
     - supply
     - digital
     - phase generator, switch drivers and bootstrap circuits

vdda and vddd may be tied together outside the block. Every bench drives them
from separate sources at the same level so that each current can be read.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - supply, vdda and vddd
     - 1.71 V to 1.89 V, 1.80 V typical
   * - temperature
     - -40 C to 85 C
   * - input common mode
     - 0.3 V
   * - input swing for 1.0 Vpp differential output
     - 1.1 Vpp differential (0.55 Vpp on each side)
   * - output swing
     - 1.0 Vpp differential (0.5 Vpp on each side)
   * - sampling rate
     - 40 MS/s, 20 MS/s on each channel
   * - clock
     - 320 MHz
   * - load
     - 1 pF from each channel output to vssa, on every output pin
   * - source impedance in the benches
     - 50 ohm on each input, and 50 ohm on the clock

The output common mode is the input common mode plus the level shift of the
buffers' source followers, 0.55 V at tt and up to 0.82 V at ss and -40 C, so at
the four sign-off corners it lies between about 0.85 V and 1.12 V. With fast
transistors at 85 C and 1.71 V, which the supply and temperature ranges allow,
the shift is smallest and the output common mode sits below 0.85 V; this
datasheet gives no figure for it there. The followers' gain of about 0.95 is
the reason for the 1.1 Vpp input swing.

The sign-off corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot
(1.71 V, 85 C) and ff_cold (1.89 V, -40 C). Resistors and capacitors are at
their high corner with ss and at their low corner with ff.

Timing
------

``arasha_phases`` counts 16 states of one clock period (3.125 ns). States 0
to 7 serve channel 1 and states 8 to 15 serve channel 2, so each channel
takes every other sample. The full state table, the idle state and the reset
behaviour are in ``doc/logic.rst``.

.. list-table::
   :header-rows: 1

   * - step (state mod 8)
     - 0 to 2
     - 3
     - 4 to 6
     - 7
   * - ph1, sampling
     - 1
     - 0
     - 0
     - 0
   * - ph2, hold
     - 0
     - 0
     - 1
     - 0
   * - ph3 (channel 1) or ph4 (channel 2)
     - 1
     - 1
     - 1
     - 0

Sampling and hold last 9.375 ns each. The sample is taken at the rising clock
edge that enters step 3, when the early phase ph1e (``eq``) opens S_top two
gate delays after ph1 falls. S_in and S_pre open after it. The held value is
on the channel load when the channel switch opens at the edge that enters
step 7, four clock periods after the sampling edge, and stays there until the
channel's next step 0, 28.125 ns later. ch1 and ch2 fall ahead of their
channel switches, so a sub-ADC can take its sample on the falling edge of its
channel phase with the loop still holding the output.

While ``en`` is low or ``rst_n`` is asserted, the counter sits in state 15 and
every phase is low. The first state after enable is step 0 of channel 1.

The switch block makes the edges that must come in a set order from its own
gate delays. The figures below come from the ``timing`` bench, which drives
the switch block alone (schematic) from inv_2 cells, in the clean-clone run on
commit a834fc6.

.. list-table::
   :header-rows: 1

   * - edge lead (ps)
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - S_top gate ahead of the S_in and S_pre gates
     - at least 150
     - 647
     - 827
     - 824
     - 495
   * - channel switch gate ahead of the S_fb gate
     - at least 150
     - 811
     - 970
     - 1124
     - 559
   * - ch1 and ch2 ahead of their channel switch gate
     -
     - 303
     - 376
     - 354
     - 246

The lead of ch1 and ch2 is printed by the bench (``clock_lead_ps``) and has no
row of its own. The release of the S_fb bootstrap plate after the channel gate
is in the performance table.

Performance
-----------

Each figure is the worst that its bench reports at the corner. The source
column tells which netlist made it. "Extracted core" means that the
opamp, CMFB and bias are the merged extraction of the drawn core and the
buffers, switches and phase generator are schematics. "Schematic" means that
every block is a schematic. "Model" is the real-number model fitted at tt
(``doc/model.rst``), "RTL" the logic bench in Icarus and "flow" the OpenROAD
flow of the phase generator (``doc/flow.rst``). Every figure comes from the
clean-clone ``.ci/run`` on commit a834fc6 (``signoff run
signoff/arasha.toml``, the run of the README).

After that commit the bias cell, the opamp, the drawn core and the top level
changed, the loop bench came to run at three held levels and the long benches
to co-simulate the phase generator. Neither this table nor the power and noise
tables and the plots below were rerun on the present circuit. The core's
``vdda`` current at tt rose from 0.831 mA (``doc/bias.rst`` on commit a834fc6)
to 1.132 mA (``doc/bias.rst`` now), so the supply power rows are low by about
0.5 mW at tt and the ``vdda`` current rows by about 0.3 mA.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - source
   * - SFDR, 9.375 MHz at 40 MS/s (dB)
     - at least 60
     - 81.2
     - 73.4
     - 73.1
     - 99.0
     - extracted core
   * - output, differential (Vpp)
     - at least 1.0
     - 1.050
     - 1.057
     - 1.050
     - 1.051
     - extracted core
   * - hold error (% of 1 V)
     - at most 0.1
     - 0.0013
     - 0.0072
     - 0.0086
     - 0.0005
     - extracted core
   * - hold-loop phase margin (deg)
     - at least 55
     - 83.2
     - 84.9
     - 84.1
     - 83.1
     - extracted core
   * - common-mode loop phase margin (deg)
     - at least 55
     - 72.3
     - 74.2
     - 74.0
     - 70.5
     - extracted core
   * - hold-loop unity-gain frequency (MHz)
     -
     - 139
     - 115
     - 116
     - 168
     - extracted core
   * - headroom, worst of -40 C, 85 C, 1.71 V, 1.89 V (V)
     - at least 0.05
     - 0.070
     - 0.061
     - 0.061
     - 0.080
     - schematic
   * - channel offset, worst of 16 mismatch samples (mV)
     - at most 3
     - 0.17
     -
     -
     -
     - extracted core
   * - bias error 1 us after enable or a 10 us ramp (%)
     - at most 5
     - below 2.6e-9
     - below 2.3e-9
     - below 2.4e-9
     - below 2.5e-9
     - extracted core
   * - S_fb plate release after the channel gate (ps)
     - at least 150
     - 442
     - 498
     - 666
     - 271
     - schematic
   * - opamp outputs against vcmo between holds (V)
     - at most 0.2
     - 0.093
     - 0.083
     - 0.092
     - 0.095
     - extracted core
   * - lowest hold node between holds (V)
     - at least 0
     - 0.137
     - 0.101
     - 0.113
     - 0.188
     - extracted core
   * - drift of a held sample on CL (mV)
     - at most 0.2
     - 0.0086
     - 0.0036
     - 0.0060
     - 0.0106
     - extracted core
   * - supply power (mW)
     - at most 28 at tt
     - 6.96
     - 4.41
     - 6.43
     - 7.13
     - extracted core
   * - S_in on-resistance over 0.55 V to 1.45 V (ohm)
     - at most 150
     - 45
     - 41
     - 67
     - 29
     - schematic
   * - channel switch on-resistance (ohm)
     - at most 300
     - 92
     - 85
     - 140
     - 58
     - schematic
   * - buffer gain, lowest over the input range
     - at least 0.91
     - 0.953
     - 0.959
     - 0.953
     - 0.954
     - schematic
   * - phase errors of the phase generator at transistor level
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - logic bench failures and unknown outputs
     - at most 0
     - 0 and 0
     -
     -
     -
     - RTL
   * - model SFDR, 64 points, noise off (dB)
     - at least 57
     - 79.4
     -
     -
     -
     - model
   * - model SNDR, 1024 points, noise on (dB)
     - at least 58 (stretch)
     - 66.4
     -
     -
     -
     - model
   * - model against transistor SFDR (dB)
     - at most 3
     - 1.75
     -
     -
     -
     - model and extracted core
   * - flow setup slack, slow and fast corners (ns)
     - at least 0
     - 0.181
     -
     -
     -
     - flow
   * - flow hold slack, slow and fast corners (ns)
     - at least 0
     - 0.192
     -
     -
     -
     - flow
   * - flow route violations
     - at most 0
     - 0
     -
     -
     -
     - flow

The power limit and the model and flow rows hold at tt alone. The power at the
other corners is printed by the same tone runs. The offset row runs 16
fixed-seed mismatch samples at tt. The switch on-resistances are the largest
over the signal range, and the S_pre and S_fb switches are within the same
limits (``doc/switches.rst``).

The plots are drawn by ``scripts/datasheet_plots.py`` from the folder that a
run leaves (``make plots RUN=build/signoff/arasha``). Every plot below comes
from the run on commit a834fc6.

Spectrum
~~~~~~~~

The tone bench records 64 coherent samples of a 9.375 MHz tone (bin 15),
taking each channel's samples while it holds. SFDR leaves out DC and the fs/2
bin, which holds the offset between the channels (grey in the plot). The
upper plot is tt and the lower one is the corner of the lowest SFDR in the
run.

.. image:: tone_spectrum.png

The model's 1024-point record at tt (bin 239), which includes its noise
estimate, is plotted below. Its SNDR is 66.4 dB.

.. image:: model_spectrum.png

Hold settling
~~~~~~~~~~~~~

The ``settle`` bench drives a full-scale edge of 63 mV/ns differential that
crosses mid-scale at the sampling instant, the steepest slope of a
full-scale tone at fs/2. Two copies of the SHA take the same sample, and the
clock of the second stops for 27 periods in hold. The hold error is the
difference between the first copy's sample on its load and the second
copy's after the tenfold hold. The upper plot shows both channel 1 outputs
from just before the sampling edge to the reading of the first copy, 8 ns
after its channel switch opens. The lower plot shows the second copy against
its level at the end of that window. The first copy is left out of it,
because its channel switch moves its load by about 0.5 mV as it opens, and
the second copy's switch moves its load by nearly the same amount later.

.. image:: settle_hold.png

Hold loop
~~~~~~~~~

The ``loop`` bench opens the differential and common-mode loops at the opamp
outputs in the hold configuration and takes the return ratio from a voltage
and a current injection (``doc/hold_loop.rst``).

.. image:: loop_gain.png

Power
-----

The runs give the total supply power and the analog supply current. They do
not split the power by block.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - supply power over the tone record, vdda and vddd (mW)
     - 6.96
     - 4.41
     - 6.43
     - 7.13
   * - vdda current at the operating point of the tone bench (mA)
     - 3.77
     - 2.49
     - 3.67
     - 3.67
   * - vddd power of the switch block alone, ``timing`` bench (mW)
     - 0.090
     - 0.078
     - 0.080
     - 0.100

The vdda current is read in the operating point, before the clock starts, and
carries the buffers, the opamp, the CMFB and the bias. All three rows come
from the clean-clone run on commit a834fc6. The split below is the design
budget, not a measurement.

.. list-table::
   :header-rows: 1

   * - block
     - design target at tt (mW)
   * - input buffers, 1.5 mA each
     - 5.4
   * - opamp
     - 1
   * - CMFB
     - 0.5
   * - bias and references
     - 1
   * - bootstrap circuits and drivers
     - 2
   * - phase generator
     - 1
   * - total
     - 12

Area
----

The drawn core (opamp, CMFB and bias, with the 4 pF and 2 pF decoupling of
``vcmi`` and ``vcmo``) takes 37941 um² (``doc/layout.rst``, from
``signoff run signoff/arasha_core.toml`` on commit 17c2163). The buffers,
switches, phase generator, Cs and Co are not drawn yet, so the block has no
total area.

.. image:: arasha_core.png

Noise
-----

ngspice has no periodic steady-state or periodic noise analysis, and its
devices are silent in a transient, so the noise of the switched circuit is an
estimate from ``.noise``. The model bench adds in power the noise frozen on
Cs as S_top opens (kT/C of both sampling capacitors, and the buffers' white
noise from ``.noise`` over the tracking bandwidth) and the noise held on the
channel load as the channel switch opens (``.noise`` of the hold
configuration, integrated). ``doc/model.rst`` gives each term. The
real-number model draws its noise from this estimate with a fixed seed.

.. list-table::
   :header-rows: 1

   * - figure
     - design target
     - estimate at tt
   * - sampled on Cs, at the output, differential (uV rms)
     -
     - 106
   * - held on the channel load, differential (uV rms)
     -
     - 139
   * - output noise, differential (uV rms)
     - 160
     - 175
   * - SNR for a 1.0 Vpp differential output (dB)
     - about 67
     - 66.5

The estimate comes from the model bench at tt in the clean-clone run on
commit a834fc6. The SNR is that of the estimate alone, 20 log of the output's
rms (0.371 V) over the noise. The model's 1024-point SNDR, with the
estimate drawn as noise, is 66.4 dB.

Crossings
---------

``make crossings`` runs the short benches outside CI at the process, supply,
temperature and passive crossings that the four sign-off corners leave out
(``doc/crossings.rst``, which names the runs). The benches simulate the
extracted core, and the headroom bench reads the schematic cells.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
     - phase margin (deg)
     - CM margin (deg)
     - headroom (V)
     - hold error (%)
   * - ff_hot
     - ff, 1.71 V, 85 C, low
     - 82.5
     - 71.9
     - 0.080
     - 0.0007
   * - ss_cold_plow
     - ss, 1.71 V, -40 C, low
     - 84.5
     - 69.5
     - 0.066
     - 0.0005
   * - ss_hot_plow
     - ss, 1.71 V, 85 C, low
     - 83.8
     - 69.7
     - 0.066
     - 0.0003
   * - ff_cold_phigh
     - ff, 1.89 V, -40 C, high
     - 84.8
     - 73.6
     - 0.075
     - 0.0013
   * - ff_hot_phigh
     - ff, 1.71 V, 85 C, high
     - 84.0
     - 74.7
     - 0.075
     - 0.0046
   * - sf_cold
     - sf, 1.71 V, -40 C, typical
     - 85.0
     - 71.1
     - 0.067
     - 0.0014
   * - sf_hot
     - sf, 1.71 V, 85 C, typical
     - 84.2
     - 71.3
     - 0.067
     - 0.0013
   * - fs_cold
     - fs, 1.71 V, -40 C, typical
     - 84.0
     - 73.3
     - 0.072
     - 0.0011
   * - fs_hot
     - fs, 1.71 V, 85 C, typical
     - 83.4
     - 74.4
     - 0.072
     - 0.0016
   * - fs_hot_plow
     - fs, 1.71 V, 85 C, low
     -
     -
     - 0.064
     -

The channel offset, worst of 16 mismatch samples, is 0.42 mV at ss_cold and
0.31 mV at ff_cold. Every crossing meets its rows. The headroom column comes
from runs on commit 80255e1, after the bias replica sinks got a mirror of
their own and the PMOS cascodes were widened, which raised ss_hot_plow from
0.034 V to 0.066 V and fs_hot_plow from -0.021 V to 0.064 V. The other
columns come from the earlier run of ``make crossings`` that
``doc/crossings.rst`` names, on the circuit before those two changes, and
fs_hot_plow was added after it. At the 1.71 V crossings some bootstrap
devices see up to 1.84 V for tens of picoseconds at switch edges, and up to
1.94 V at ff_cold_phigh (``switch_stress`` in ``signoff/pending``).

Changes from the 2.5 V original
-------------------------------

arasha takes its technique from section III.B of *High-Performance
Analog-Digital Interface ICs*, the interim report (1/3) of subproject 4 of a
National Science Council integrated project, National Chiao Tung University,
2003. The original SHA was made in 0.25 um CMOS at 2.5 V.

.. list-table::
   :header-rows: 1

   * - item
     - original
     - arasha
     - reason
   * - process and supply
     - 0.25 um CMOS, 2.5 V
     - SKY130, 1.71 V to 1.89 V
     - the target process
   * - sampling rate
     - 100 MS/s
     - 40 MS/s
     - a 320 MHz counter gives a 3.125 ns non-overlap state and a hold in
       which the loop settles within the power budget
   * - output swing
     - up to 2.7 Vpp (over 72 dB SFDR), 80 dB SFDR at 1.8 Vpp
     - 1.0 Vpp differential
     - the lvt PMOS follower and its current source fit 0.5 Vpp on each side
       at 1.71 V
   * - input common mode
     - not stated in section III.B
     - 0.3 V
     - the follower lifts the signal by 0.55 V to 0.82 V, and the output must
       stay below the current source's limit
   * - opamp input and levels
     - NMOS-input telescopic opamp
     - PMOS-input telescopic opamp, ``vcmi`` 0.29 V and ``vcmo`` 0.60 V at tt
     - low common-mode levels let single NMOS devices serve S_top and M10
   * - opamp stack
     - five-device telescopic stack on 2.5 V
     - the same stack on 1.71 V, each bias from a replica that tracks its
       device
     - the smallest margin above Vdsat is 0.061 V against a 0.05 V limit
   * - signal switches
     - plain CMOS switches
     - bootstrapped NMOS switches
     - at 1.71 V and -40 C the NMOS and PMOS thresholds add up to more than
       the supply in mid-swing, which leaves transmission gates a dead band
   * - power
     - 33 mW
     - 6.96 mW at tt
     -
   * - area
     - 0.35 mm², the whole SHA
     - 0.037 mm², the drawn core alone
     -

The channel switches, their demultiplexing phases, the output coupling
capacitors, the equalizing switch M10 and the CMFB of two source-coupled pairs
are kept from the original.
