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

Figures of the whole `signoff run signoff/arasha.toml` that `.ci/run` made in
a clean clone of this landing on 2026-12-20. All are on the schematic
netlists (no layout is drawn yet), with every analog block as transistors and
the phase generator simulated from the kit's cell SPICE. The corners are tt
(1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_cold
(1.89 V, -40 C).

| figure | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| SFDR, 9.375 MHz at 40 MS/s (dB) | at least 60 | 78.9 | 75.1 | 71.5 | 89.0 |
| output, differential (Vpp) | at least 1.0 | 1.048 | 1.055 | 1.047 | 1.049 |
| hold error (% of 1 V) | at most 0.1 | 0.020 | 0.038 | 0.077 | 0.004 |
| hold-loop phase margin (deg) | at least 55 | 91 | 104 | 98 | 91 |
| common-mode loop phase margin (deg) | at least 55 | 65 | 73 | 72 | 63 |
| channel offset, worst of 16 mismatch samples (mV) | at most 3 | 0.24 | | | |
| bias error 1 us after enable (%) | at most 5 | below 1e-8 | below 1e-8 | below 1e-8 | below 1e-8 |
| bias error 1 us after a 10 us supply ramp (%) | at most 5 | below 1e-8 | below 1e-8 | below 1e-8 | below 1e-8 |
| supply power, vdda and vddd (mW) | at most 28 | 6.60 | | | |
| charge left on CL by the channel switch (fC) | | -11.6 | -9.3 | -9.5 | -14.0 |

At every corner the largest spur is the third harmonic (bin 19 of 64), and
the image of a channel gain difference (bin 17) stays below -100 dBc without
mismatch.

That run ended in `SIGNOFF OPEN`: every row that has a bench is met, and
what stays open is listed in `signoff/pending`.

The opamp, CMFB and bias were redesigned after that run for the review
findings RV2 to RV6 (`doc/hold_loop.rst`, `doc/bias.rst`), and the figures
above predate it. Single-bench runs of the redesigned core on the schematic,
each `signoff sim signoff/arasha.toml BENCH --corner CORNER`, gave:

| figure | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| SFDR, 9.375 MHz at 40 MS/s (dB) | at least 60 | 79.3 | | 72.3 | |
| output, differential (Vpp) | at least 1.0 | 1.048 | | 1.048 | |
| hold error (% of 1 V) | at most 0.1 | 0.0009 | 0.0062 | 0.0096 | 0.0003 |
| hold-loop phase margin (deg) | at least 55 | 85.4 | 87.2 | 86.7 | 85.0 |
| common-mode loop phase margin (deg) | at least 55 | 74.5 | 75.8 | 75.9 | 73.1 |
| headroom over -40 C, 85 C, 1.71 V and 1.89 V (V) | at least 0.05 | 0.082 | 0.080 | 0.080 | 0.076 |
| channel offset, worst of 16 mismatch samples (mV) | at most 3 | 0.25 | | | |
| supply power, vdda and vddd (mW) | at most 28 | 6.84 | | | |

The headroom row runs each corner's process at both temperature ends and both
supply ends, so ss_cold and ss_hot share their four runs. The startup bench
still meets its rows at the four corners.

The bias error is taken as the worst error from 1 us to 10 us after each
event against the biased operating point of the same corner. The real-number
model, the logic bench and the flow are not built yet, so their rows stand in
`signoff/pending`.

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

Time of one run of each bench in that run, eight single-threaded runs side
by side on eight cores (the whole `.ci/run` took 14.3 minutes of wall time,
and its simulations about 99 CPU minutes):

| bench | what it runs | one run |
|---|---|---|
| tone | 64 samples after 150 ns, whole SHA | 12.6 to 14.1 min |
| settle | two whole SHAs, 232 ns | 5.0 to 6.3 min |
| offset | whole SHA, 170 ns, 16 mismatch samples at tt | 1.0 to 1.7 min each |
| loop | AC of four copies of the hold configuration | 3 to 20 s |
| startup | enable and supply ramp, 20 us, phases static | 2 to 3 s |
| switches | on-resistance of every switch over its range | 16 to 18 s |
| timing | edge order of the switch drivers | 4 to 5 s |
| buffer | DC sweep of the input buffer | 1 s |
| phases | phase generator at transistor level, 92 ns | 12 to 15 s |

In a profile of a 40 ns slice of the tone bench, about four fifths of the
time went into the 334 transistors of the phase generator, which the
whole-circuit benches keep at transistor level.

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

Tests, then the whole sign-off:

    make check

`make check` is the test command that CI runs (`.ci/run`). It runs the unit
tests under `tests/` and then `signoff run signoff/arasha.toml`. Only
SIGNOFF PASS, the last line of that run, is signed off. Rows that are not met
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
| Python 3 with numpy and pytest | FFT, netlist conversion, unit tests |

`.ci/run` installs the Python packages and checks that the other tools, which
come with the machine's image, are present.
