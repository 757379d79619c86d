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

Figures of one clean-clone `.ci/run` on 2026-12-21, on the commit that gave
the settle bench its 40-minute time-out. The commits after it restore the
tone deck's end-of-hold measurements, give the tone bench 90 minutes and add
documents (see below). Every bench of
`signoff/arasha.toml` simulates the extracted netlist of the drawn core
(capacitance only) with the other blocks as schematics, except the headroom
bench, which reads the core's three schematic cells. The corners are tt
(1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_cold
(1.89 V, -40 C).

| figure | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| SFDR, 9.375 MHz at 40 MS/s (dB) | at least 60 | no value | no value | 73.6 | no value |
| output, differential (Vpp) | at least 1.0 | no value | no value | 1.050 | no value |
| hold error (% of 1 V) | at most 0.1 | 0.0008 | 0.0048 | 0.0070 | 0.0004 |
| hold-loop phase margin (deg) | at least 55 | 84.0 | 85.7 | 85.2 | 83.5 |
| common-mode loop phase margin (deg) | at least 55 | 71.6 | 73.6 | 73.3 | 69.6 |
| hold-loop unity-gain frequency (MHz) | | 150 | 123 | 124 | 181 |
| headroom, worst of -40 C, 85 C, 1.71 V, 1.89 V (V) | at least 0.05 | 0.082 | 0.080 | 0.080 | 0.076 |
| channel offset, worst of 16 mismatch samples (mV) | at most 3 | 0.23 | | | |
| bias error 1 us after enable or a 10 us ramp (%) | at most 5 | below 1.1e-8 | below 1.1e-8 | below 1.1e-8 | below 1.1e-8 |
| S_fb plate release after the channel gate (ps) | at least 150 | 442 | 498 | 666 | 271 |
| supply power at ss_hot (mW) | | | | 6.38 | |

That run ended in `SIGNOFF FAIL` for `signoff/arasha.toml` and in
`SIGNOFF PASS` for `signoff/arasha_core.toml` (DRC, LVS, extraction, the
core's start-up rows at the four corners, and the layout fault caught). The
start-up fault was caught on the extracted core. Two causes made the models
configuration fail, and neither is a missed limit:

- The tone runs at tt, ss_cold and ff_cold passed their 60-minute time-out.
  The machine ran other simulations beside CI, and a tone run on the
  extracted core took about 48 CPU minutes in that run (about 13 on the
  schematic core in the previous landing). The time-out is now 90 minutes. Only ss_hot
  finished, and its SFDR of 73.6 dB is above the 70.2 dB that the schematic
  core gave at ss_hot.
- The tone deck of that commit lacked the end-of-hold measurements
  (`gap_out_dev_max_v`, `gap_node_min_v`, `held_drift_max_mv`), which had
  been left out of the merge of the switch cells. They are restored. On the
  schematic core those rows read, at tt, ss_cold, ss_hot and ff_cold, 0.113,
  0.107, 0.089 and 0.126 V of output excursion, at least 0.40 V on the hold
  nodes, and at most 0.010 mV of drift on the held sample
  (`signoff sim signoff/arasha.toml tone` at each corner, before the core
  was drawn).

The tone figures at tt, ss_cold and ff_cold on the extracted core are
therefore not measured in a whole run yet. Single runs of the tone bench on
the schematic core gave 78.4 dB at tt, 73.5 dB at ss_cold and 91.5 dB at
ff_cold, and 84.9 dB at tt with the wider input follower and the first
switches.

The crossings of `make crossings` are in `doc/crossings.rst`. The
real-number model, the logic bench and the flow are not built yet, so their
rows stand in `signoff/pending`, with the crossing gaps.

## Drawn core

`arasha_core` is drawn by `layout/arasha_core.tcl` from the kit's Magic device
generators, and the benches of `signoff/arasha.toml` simulate its extracted
netlist in place of its three schematics. The headroom bench alone reads the
three schematic cells, because device parameters such as Vdsat cannot be
reached in the extraction. `signoff/arasha_core.toml` judges DRC, LVS,
extraction, the start-up bench of the core alone with its loads as kit
devices, and the layout fault. The drawn core takes 29663 um². The floor
plan, the matching, the labelled nets and the extracted wire loads are in
`doc/layout.rst`, and a picture is in `doc/arasha_core.png`.

![arasha_core](doc/arasha_core.png)

Time of one run of each bench in the clean-clone run above, eight
single-threaded runs side by side on eight cores, with other simulations
beside it for part of the time (the whole `.ci/run` took about 63 minutes of
wall time, against an aim of 30):

| bench | what it runs | one run |
|---|---|---|
| tone | 64 samples after 150 ns, whole SHA, extracted core | about 48 CPU min (ss_hot), the others stopped at 60 min |
| settle | two whole SHAs, 232 ns, extracted core | under 25 CPU min |
| offset | whole SHA, 170 ns, 16 mismatch samples at tt | about 5 min each |
| loop, headroom, startup, switches, timing, buffer, phases | short benches | under a minute each |
| drawn core | DRC, LVS, extraction, start-up at four corners, layout fault | about 4 min in all |

In a profile of a 40 ns slice of the tone bench on the schematic core, about
four fifths of the time went into the 334 transistors of the phase generator.
The extracted core has not been profiled yet.

## Use

Set-up, once in a fresh clone (netlists from xschem and the synthesised phase
generator):

    make

Settling step and tone at a corner (process tt, ss or ff, or a corner name of
`signoff/arasha.toml`), then the SFDR of the tone record:

    make bench CORNER=ss TEMP=-40 VDD=1.71
    make fft

The drawn core (after `make`), its extracted netlist in
`build/extracted/arasha_core.spice`, and the picture in `doc/`:

    make layout extract
    make layout-png

The short benches at the crossings that the sign-off corners leave out, with
results in `build/crossings/` (outside CI, about 40 minutes on 8 cores):

    make crossings

Tests, then the whole sign-off:

    make check

`make check` is the test command that CI runs (`.ci/run`). It runs the unit
tests under `tests/`, then `signoff run signoff/arasha.toml` and, beside it,
`signoff run signoff/arasha_core.toml`, whose log follows. Only SIGNOFF PASS,
the last line of each run, is signed off. Rows that are not met
yet, and parts of the specification not built yet, are listed with their
reasons in `signoff/pending`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to its limit |
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells |
| Yosys | synthesis of the phase generator onto sky130_fd_sc_hd |
| Magic | the drawn core, from the kit's device generators; extraction and DRC under signoff |
| Netgen | LVS of the drawn core, run by signoff |
| KLayout (Python module) | DRC under signoff, and the picture of the layout |
| SKY130 (sky130A) under `$PDK_ROOT` | device models and standard cells |
| Python 3 with numpy and pytest | FFT, netlist conversion, the finger merge of the extracted core, unit tests |

`.ci/run` installs the Python packages and checks that the other tools, which
come with the machine's image, are present.
