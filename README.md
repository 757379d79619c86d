# arasha

arasha is a fully differential sample-and-hold amplifier (SHA) for SKY130 at
1.8 V. One SHA samples the input at 40 MS/s and feeds both paths of a two-path
time-interleaved ADC, so the paths share one sampling instant and have no
sampling skew. It drives 1 Vpp differential into each path's sampling
capacitor.

The SHA precharges through its output coupling capacitors. While it samples,
the input buffers charge the sampling capacitor Cs and also precharge the
output node, the coupling capacitor Co and the active channel's load to the
new input. In hold, the telescopic opamp closes the loop through Co and Cs and
only corrects the small residue left by the precharge, so it never slews and
its output moves by tens of millivolts.

```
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
```

## Blocks

| cell | source | function |
|---|---|---|
| `arasha_buffer` | `xschem/arasha_buffer.sch` | B1 and B2, pfet_01v8_lvt source follower in its own n-well, 1.5 mA |
| `arasha_opamp` | `xschem/arasha_opamp.sch` | PMOS-input telescopic cascode, 350 uA, output equalizer M10 |
| `arasha_cmfb` | `xschem/arasha_cmfb.sch` | continuous-time CMFB, two source-coupled pairs against vcmo |
| `arasha_bias` | `xschem/arasha_bias.sch` | constant-gm reference with start-up and enable, cascode biases, vcmi and vcmo |
| `arasha_bootstrap_in` | `xschem/arasha_bootstrap_in.sch` | bootstrap circuit of S_in and S_pre |
| `arasha_bootstrap` | `xschem/arasha_bootstrap.sch` | bootstrap circuit of S_fb, S_ch1 and S_ch2 |
| `arasha_switches` | `xschem/arasha_switches.sch` | bootstrapped S_in, S_pre, S_fb, S_ch1, S_ch2, plain S_top, drivers |
| `arasha_phases` | `rtl/arasha_phases.sv` | 4-bit registered state counter on sky130_fd_sc_hd, 320 MHz |
| `arasha_core` | `spice/arasha_core.spice`, `layout/arasha_core.tcl` | opamp, CMFB and bias, drawn in Magic |
| `arasha` | `spice/arasha.spice` | the SHA, with Cs and Co as cap_mim_m3_1 |

Ports of `arasha`: inp inn clk rst_n en out1p out1n out2p out2n ch1 ch2 vdda
vssa vddd vssd. ch1 and ch2 are the channel phases for the sub-ADCs, each
falling before its channel switch opens.

Ports of `arasha_core`: inp inn outp outn cmp cmn eq en vcmi vbuf vdda vssa.
cmp and cmn are the CMFB sense inputs, joined to outp and outn in `arasha`, so
that the loop bench can open both loops outside the drawn core.

## Results

The datasheet, with pins, timing, power and plots, is `doc/datasheet.rst`.

Figures of one clean-clone `.ci/run` on 2026-12-21, on commit a834fc6. The
tables below are of that commit. After it the bias cell, the opamp, the drawn
core and the top level changed, the loop bench came to run at three held
levels and the long benches to co-simulate the phase generator, and the
tables were not rerun on the present circuit. The core's vdda current at tt
rose from 0.831 mA (`doc/bias.rst` on commit a834fc6) to 1.132 mA
(`doc/bias.rst` now), so the supply power below is low by about 0.5 mW at tt,
and the vdda current of the datasheet by about 0.3 mA.
`signoff run signoff/arasha.toml` ended in `SIGNOFF PASS` and
`signoff run signoff/arasha_core.toml` in `SIGNOFF PASS` (DRC, LVS,
extraction, the core's start-up rows at the four corners, and the layout
fault caught). Every row of both configurations is met at every corner, with
the goal that the model agrees with the transistors within 3 dB, and the
start-up, model and logic faults were caught. What stays open is listed in
`signoff/pending`: the device stress at the switch edges and the CI time,
each after three recorded attempts, and the front end and the macro, not
drawn yet. signoff judges neither the stress nor the CI time, so neither
shows in its verdict.

Every bench of `signoff/arasha.toml` simulates the extracted netlist of the
drawn core (capacitance only, with each device's fingers merged, see
`doc/layout.rst`) and the other blocks as schematics; the headroom bench alone
reads the core's three schematic cells, because device parameters such as
Vdsat cannot be reached in the extraction. signoff prints "met on the
schematic" for every row, because the buffers, switches and phase generator
are not drawn. The corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C),
ss_hot (1.71 V, 85 C) and ff_cold (1.89 V, -40 C).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|
| SFDR, 9.375 MHz at 40 MS/s (dB) | at least 60 | 81.2 | 73.4 | 73.1 | 99.0 | extracted core |
| output, differential (Vpp) | at least 1.0 | 1.050 | 1.057 | 1.050 | 1.051 | extracted core |
| hold error (% of 1 V) | at most 0.1 | 0.0013 | 0.0072 | 0.0086 | 0.0005 | extracted core |
| hold-loop phase margin (deg) | at least 55 | 83.2 | 84.9 | 84.1 | 83.1 | extracted core |
| common-mode loop phase margin (deg) | at least 55 | 72.3 | 74.2 | 74.0 | 70.5 | extracted core |
| hold-loop unity-gain frequency (MHz) | | 139 | 115 | 116 | 168 | extracted core |
| headroom, worst of -40 C, 85 C, 1.71 V, 1.89 V (V) | at least 0.05 | 0.070 | 0.061 | 0.061 | 0.080 | schematic cells |
| channel offset, worst of 16 mismatch samples (mV) | at most 3 | 0.17 | | | | extracted core |
| bias error 1 us after enable or a 10 us ramp (%) | at most 5 | below 2.6e-9 | below 2.3e-9 | below 2.4e-9 | below 2.5e-9 | extracted core |
| S_fb plate release after the channel gate (ps) | at least 150 | 442 | 498 | 666 | 271 | schematic |
| opamp outputs against vcmo between holds (V) | at most 0.2 | 0.093 | 0.083 | 0.092 | 0.095 | extracted core |
| lowest hold node between holds (V) | at least 0 | 0.137 | 0.101 | 0.113 | 0.188 | extracted core |
| drift of a held sample on CL (mV) | at most 0.2 | 0.0086 | 0.0036 | 0.0060 | 0.0106 | extracted core |
| supply power (mW) | at most 28 | 6.96 | 4.41 | 6.43 | 7.13 | extracted core |
| model SFDR, 64 points, noise off (dB) | at least 57 | 79.4 | | | | model |
| model against transistors, SFDR (dB) | at most 3 | 1.75 | | | | model, extracted core |
| model SNDR, 1024 points, kT/C noise on (dB) | at least 58 (stretch) | 66.4 | | | | model |
| logic bench failures, reset test unknown outputs | 0 | 0, 0 | | | | RTL |
| flow setup and hold slack, slow and fast, 5% derate (ns) | at least 0 | 0.181, 0.192 | | | | flow |
| flow route violations | 0 | 0 | | | | flow |

The power, model, logic and flow rows stand at tt alone; the other corners'
power is printed by the same tone runs. The switch, timing, buffer and
phase-generator rows are all met at every corner (`doc/datasheet.rst` and
`build/signoff/arasha/spec/table.md` of a run hold them all). The crossings of
`make crossings` are in `doc/crossings.rst`, the model in `doc/model.rst`, the
logic bench in `doc/logic.rst` and the flow in `doc/flow.rst`.

## Drawn core

`arasha_core` is drawn by `layout/arasha_core.tcl` from the kit's Magic device
generators, and the benches of `signoff/arasha.toml` simulate its extracted
netlist in place of its three schematics. The headroom bench alone reads the
three schematic cells, because device parameters such as Vdsat cannot be
reached in the extraction. `signoff/arasha_core.toml` judges DRC, LVS,
extraction, the start-up bench of the core alone with its loads as kit
devices, and the layout fault. The drawn core takes 37941 um² (commit
17c2163). The floor plan, the matching, the labelled nets and the extracted
wire loads are in `doc/layout.rst`, and a picture is in `doc/arasha_core.png`.

![arasha_core](doc/arasha_core.png)

CI time, from one clean-clone `.ci/run` on commit cfb7ea5 (8 cores, nothing
else running, timed by `/usr/bin/time`): 1074 s (17.9 minutes) of wall time
and 83.8 CPU minutes for the whole run, build included. The build and the
unit tests took about 2.3 minutes, `signoff/arasha_core.toml` about 1 minute,
and `signoff/arasha.toml`, with eight single-threaded simulations side by
side, 14.6 minutes: 740 s for the spec stage and 136 s for the fault stage.
That is within the specification's aim of 30 minutes and the budget of 20
minutes and 90 CPU minutes. The run before it, on commit ee8e044 with the
same circuits and benches, took 20.2 minutes and 98.9 CPU minutes, over that
budget; the `ci_time` row of `signoff/pending` holds both. The times of each
bench below are read from the first and last files of each run's folder in
the run on commit cfb7ea5.

| bench | what it runs | one run | all runs, min |
|---|---|---|---|
| tone | 64 samples after 150 ns, whole SHA, extracted core, co-simulated phases | 6.8 to 7.5 min | 28.8 |
| settle | two whole SHAs, 232 ns, extracted core, co-simulated phases | 2.6 to 3.0 min | 11.3 |
| offset | whole SHA, 170 ns, 16 mismatch samples at tt, co-simulated phases | 0.6 to 1.0 min | 10.7 |
| power | whole SHA at tt with the phase generator at transistor level | 5.6 min | 5.6 |
| loop | the hold at three levels, then the AC runs | 1.2 to 1.4 min | 5.2 |
| model | ramp through the whole SHA, tracking, loop, noise and slew runs, then the model in Icarus | 3.3 min | 3.3 |
| headroom | schematic cells at four temperature and supply ends of each corner, 16 mismatch samples at ss_cold and ff_cold | under 0.1 min | 2.9 |
| flow | ORFS on the phase generator, slow and fast corners | 2.4 min | 2.4 |
| phases, switches, timing, buffer, startup, logic | short benches | under a minute | 5.5 |
| fault stage | the start-up, model and logic faults | 136 s in all | |

Before the long benches co-simulated the phase generator, a profile of a
40 ns slice of the tone bench on the schematic core put about four fifths of
the time into the 334 transistors of the phase generator, and the clean-clone
run on commit a834fc6 took 39.5 minutes.

The tone deck keeps `reltol=1e-4`: single tone runs at tt on commit 233d7a1
(before the bias and cascode changes) with 3e-4 and 1e-3 gave 81.2 and 73.5
dB of SFDR against 83.3 dB at 1e-4,
so a looser tolerance puts numerical error into the record. A run with 3e-5
gave 83.0 dB and took 48 minutes alone, so 1e-4 is within 0.3 dB of a
tolerance three times tighter.

## Use

Set-up, once in a fresh clone (netlists from xschem and the synthesised phase
generator):

    make

Settling step and tone at a corner (process tt, ss or ff, or a corner name of
`signoff/arasha.toml`), then the SFDR of the tone record:

    make bench CORNER=ss TEMP=-40 VDD=1.71
    make fft

The drawn core (after `make`), its extracted netlist in
`build/extracted/arasha_core.spice`, the same netlist with the fingers merged
in `build/extracted/arasha_core.merged.spice` (which the benches of
`signoff/arasha.toml` simulate), and the picture in `doc/`:

    make layout extract
    make layout-png

The real-number model at a corner (the same corner names as `make bench`),
fitted to block runs of the SHA at that corner, with the SFDR of its 64-point
record and the SNDR of its 1024-point record with the noise estimate (about 6
minutes, `doc/model.rst`):

    make model-long CORNER=ss TEMP=85 VDD=1.71

The phase generator placed and routed by the OpenROAD flow, in `build/flow`
(about 3 minutes on one core), with its slack and routing violations:

    make flow

The short benches at the crossings that the sign-off corners leave out, with
results in `build/crossings/` (outside CI, about 40 minutes on 8 cores):

    make crossings

The plots of the datasheet, from the folder of a run (outside CI; they need
matplotlib, `python3 -m pip install matplotlib`):

    make plots RUN=build/signoff/arasha

The logic bench runs a self-checking testbench and a reset test of the phase
generator's RTL in Icarus Verilog, which print `failures` and
`unknown_outputs` in a second or two (`doc/logic.rst`). The same script is the
bench `logic` of `signoff/arasha.toml`:

    make logic
    signoff sim signoff/arasha.toml logic --out build/sim-logic

Tests, then the whole sign-off:

    make check

`make check` is the test command that CI runs (`.ci/run`). It runs the unit
tests under `tests/`, then `signoff run signoff/arasha.toml` and, beside it,
`signoff run signoff/arasha_core.toml`, whose log follows. Only SIGNOFF PASS,
the last line of each run, is signed off. Rows that are not met
yet, and parts of the specification not built yet, are listed with their
reasons in `signoff/pending`.

`make test` runs the unit tests alone. Besides the FFT, the loop return ratio
and the finger merge, they run the control code of the bench decks that
`doc/measurements.rst` lists against small circuits with known answers.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to its limit |
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells |
| Yosys | synthesis of the phase generator onto sky130_fd_sc_hd |
| Icarus Verilog | the logic bench of the phase generator's RTL, and the real-number model |
| OpenROAD and its flow scripts (`$FLOW_HOME`) | layout of the phase generator on sky130hd |
| Magic | the drawn core, from the kit's device generators; extraction and DRC under signoff |
| Netgen | LVS of the drawn core, run by signoff |
| KLayout (Python module) | DRC under signoff, and the picture of the layout |
| SKY130 (sky130A) under `$PDK_ROOT` | device models and standard cells |
| Python 3 with numpy and pytest | FFT, netlist conversion, the finger merge of the extracted core, the model's fit, unit tests |
| matplotlib | the datasheet's plots (`make plots`), outside CI |

`.ci/run` installs the Python packages, and Icarus Verilog from apt where it
is missing, and checks that the other tools, which come with the machine's
image, are present.
