# neper-quad

neper-quad is a 10.7 MHz FM IF limiter and bridge phase-shift quadrature
discriminator, a hard macro on SKY130 for the broadcast receiver of a
wearable radio. It takes the IF after the ceramic filter and returns the
recovered audio around a mid-supply reference. It draws at most 270 uA from
1.8 V, limits fully at 2 mV peak, and runs from 1.62 to 1.98 V and from
-20 to 70 C.

A five-stage capacitor-coupled limiter drives a push-pull source follower
through two RC ladders, one from each limiter output. The follower's gate
is fed from lim_p's ladder. The 60 uA sink's gate is fed from lim_n
through a limiting delay stage, which lags by 66 to 75 degrees, and a
ladder of its own, so that the third harmonics of the two paths nearly
cancel at the bridge top. The follower drives a resistor bridge: R1 = R2 form one arm, and the trimmed
R3 with an off-chip ceramic resonator forms the other. Where the
resonator's reactance equals R3, tap B minus tap A lies at 90 degrees to
the top minus tap A. Two identical port amplifiers re-limit those two
differences, a Gilbert cell compares their phase, and an OTA buffer
low-pass filters the product into audio. The bridge, the trim array, both
port amplifiers and the Gilbert cell form one drawn cell, nq_core, which
every whole-macro bench simulates from its extracted netlist.

```
 if_in -C-[ limiter, 5 NMOS pairs ]- lim_p -[ RC ladder ]-C- follower gate ------+
                                     lim_n -[ delay ]-[ RC ladder ]-C- sink gate -+-[ push-pull, 60 uA ]-Cd-+- top -R1- tapA -R2- vss
                                                                                                            +-[ R3 trim ]- res -resonator- board
   top - tapA  -Cc-[ port amplifier ]-> quad gates      -+
   res - tapA  -Cc-[ port amplifier ]-> lower pair      -+-[ Gilbert cell ]-[ RC, OTA buffer ]- audio, audio_ref
 code[4:0] -[ trim decoder ]- 7 thermometer + 2 binary lines -> R3 trim
 iref 1 uA -[ bias, two RC-filtered gate lines ]- limiter tails | all other blocks
```

## 1. Results

The table below is `spec/table.md` of the whole sign-off run
`signoff run signoff/neper_quad.toml` made by .ci/run on a fresh clone of
commit a1e2bf4, copied as the tool wrote it. The drawn core is simulated
from its extraction with capacitance only, and the other blocks from their
schematics with estimated wire loads. The tool's status column says "on
the schematic" for every row of this configuration, while the cells that
each of its runs simulates begin with "nq_core, extracted by the
project". The model rows come from the Python model (python/nq/model.py),
whose parameters the model bench simulates at each corner, and the
decoder's rows from its RTL in Icarus and its routed gates.
The corners are tt (1.80 V, 27 C), slow (ss, 1.62 V, -20 C, passives high)
and fast (ff, 1.98 V, 70 C, passives low), with six fixed-seed mismatch
samples a corner for the centre rows and at the slow corner for the
quiet-input row. The run ended in SIGNOFF PASS, with every row met,
the stretch rows included.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current at 1.8 V, 27 C, typical | at most 270 | 242.58 | uA | tt | 242.58 | 242.58 | met on the schematic |
| Limiter output for 2 mV peak at 10.7 MHz, relative to its large-signal level | at least -3 | -0.73565 | dB | fast | -0.73565 | -0.085141 | met on the schematic |
| Audio buffer phase margin | at least 55 | 93.174 | deg | slow | 93.174 | 96.032 | met on the schematic |
| Discriminator DC output from a best-fit line over 10.625 to 10.775 MHz, after trim, as a share of span | at most 3 | 1.1078 | % | fast | 0.97412 | 1.1078 | met on the schematic |
| Centre error after one trim at 27 C and 1.8 V, with mismatch | at most 15 | 4.5701 | kHz | fast sample 1 | 0.062074 | 4.5701 | met on the schematic |
| Centre error before trim, at the nominal code 15, reported only | no limit | 5.7466 | kHz | tt sample 1 | 0.59871 | 15.52 | measured on the schematic (stretch) |
| Recovered-audio THD at 31 mV input, 75 kHz deviation, 1 kHz | at most 3 | 1.9867 | % | tt | 1.6955 | 1.9867 | met on the schematic |
| AM rejection at 10 mV input with 30% AM | at least 30 | 75.352 | dB | slow | 75.352 | 88.991 | met on the schematic |
| Model against transistors on discriminator slope | at most 10 | 1.1236 | % | slow | 0.041829 | 1.1236 | met on the schematic |
| Static sweep of IF frequency over 10.625 to 10.775 MHz gives a monotonic DC output, typical | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Static sweep of IF frequency over 10.625 to 10.775 MHz gives a monotonic DC output, every corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| S/N at 10 mV input and 22.5 kHz deviation, noise estimated from .noise | at least 50 | 51.521 | dB | fast | 51.521 | 53.345 | met on the schematic (stretch) |
| Limiter output for 1 mV peak at 10.7 MHz, relative to its large-signal level | at least -3 | -2.6879 | dB | fast | -2.6879 | -0.21114 | met on the schematic (stretch) |
| Self-checking bench of the trim decoder against its model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs of the trim decoder in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the decoder after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst slack of the decoder at the slow corner with 5% derate | at least 0 | 1.3228 | ns | tt | 1.3228 | 1.3228 | met |
| Worst slack of the decoder at the fast corner with 5% derate | at least 0 | 0.4752 | ns | tt | 0.4752 | 0.4752 | met |
| Port amplifier output, peak differential, as a multiple of 2nUT | at least 3 | 5.0324 |  | fast | 5.0324 | 7.7866 | met on the schematic |
| Port amplifier input, peak differential, the lesser of both ports | at least 20 | 24.49 | mV | slow | 24.49 | 27.169 | met on the schematic |
| Third harmonic at the bridge top, share of the fundamental | at most 1.5 | 1.1179 | % | fast | 0.63572 | 1.1179 | met on the schematic |
| THD of the static S-curve, fitted to degree 4 and driven by a 75 kHz sine, on the transistors | at most 2.5 | 1.8092 | % | fast | 1.5839 | 1.8092 | met on the schematic |
| Model THD against the transistors' static S-curve THD at 31 mV, at the trimmed code | at most 0.5 | 0.25453 | points | tt | 0.10677 | 0.25453 | met on the schematic |
| Limiter output, peak, with the input terminated and kicked, through a real supply | at most 1 | 0.0012102 | mV | tt | 0.0012102 | 0.0012102 | met on the schematic |
| Limiter output, peak, with the input terminated and kicked, through a real supply, with mismatch | at most 1 | 0.020185 | mV | slow sample 5 | 0.0069385 | 0.020185 | met on the schematic |

The last seven rows are the project's own: the port amplifiers' output as a
multiple of 2nUT at the corner's temperature, the lesser of the two port
amplifiers' inputs and the third harmonic at the bridge top, each the
worst of 10.625, 10.700 and 10.775 MHz, the THD of the transistors' own
static S-curve and the model's distance from it, and the quiet-input run
through a real supply at typical and, with mismatch, at the slow corner
(section 5).

The static S-curve's THD is read by fitting the sweep's seven points with a
polynomial of degree 4 and driving it with a 75 kHz sine about
10.700 MHz (python/nq/measure.py). The sweep bench reads it at 10 mV,
and the model bench at 31 mV from a seven-point whole-macro sweep of its
own at the trimmed code, which also gives the transistor slope that the
model is compared on. A 1 kHz tone is slow against every settling time of
the discriminator, so the audio follows the static S-curve, and the FM
transients of section 4 agree with it. The model carries the top's second
and third harmonics, which the drive's block run reads at the band centre
and edges, into its comparator run.

The figures below were printed by the same run's sweep and model benches.

| Figure | tt | slow | fast |
|---|---|---|---|
| Trim code from the search at 27 C and 1.8 V | 16 | 24 | 7 |
| Static S-curve THD at 10 mV, sweep bench (%) | 1.73 | 1.58 | 1.81 |
| its second and third harmonics (%) | 1.72, 0.19 | 1.55, 0.33 | 1.80, 0.18 |
| Static S-curve THD at 31 mV, model bench (%) | 1.73 | 1.59 | 1.82 |
| Model THD at 31 mV (%) | 1.99 | 1.70 | 1.96 |
| Top's third harmonic at 10.700 MHz, model bench's block run (%) | 0.72 | 0.59 | 0.97 |
| Top's second harmonic at 10.700 MHz, sweep bench, worst of three frequencies (%) | 8.99 | 8.38 | 9.51 |
| Model S/N (dB) | 52.50 | 53.34 | 51.52 |

The drawn core has its own configuration, `signoff/nq_core.toml`, of kind
analog. In the same CI run it ended in SIGNOFF PASS with zero DRC errors
in the kit's KLayout deck and in Magic's full rules, an LVS match, an area
of 47829 um2, and its own row: R3 of the drawn core at codes 0 and 31
against the trim law, relative to code 15, at most 0.6% (worst 0.094008% at
the fast corner).

The datasheet, doc/datasheet.rst, gives the same figures as minimum,
typical and maximum, with the trim, the application data and the curves.

## 2. Sign-off

The project needs the `signoff` command of its machine, which runs every
bench at the corners of `signoff/neper_quad.limits.toml` and judges each
figure, and checks the drawn core's DRC, LVS and extraction. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

Four planted faults, each a patch applied to a copy of the project, must be
caught. The table lists them.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/limiter_load_decimal.patch | the limiter's gain-stage loads typed 3.92 um long instead of 39.2 um | row limiting_2mv, limiter bench |
| tests/faults/buffer_feedback_decade.patch | the audio buffer's feedback arms typed 3000 um long instead of 300 um, a gain of 7.5 that clips the audio | row thd, model bench (21.8 to 27.1% over the corners) |
| tests/faults/decoder_segment_early.patch | the thermometer compares code[4:2] >= k instead of > k, so each segment turns on one step early | row logic_bench, logic bench (56 failures) |
| tests/faults/core_channel_squeezed.patch | the routing channel under the Gilbert cell squeezed from 8 um to 2 um | LVS of the drawn core |

## 3. Commands

Both commands set up what they need first: the Python packages of
`requirements.txt` in a venv under `build/`, the decoder's RTL compiled by
Icarus, and the drawn core with its extraction. The main job runs the whole
macro at typical, the trim search at 27 C and 1.8 V and then the static
sweep of the IF over 10.625 to 10.775 MHz, and prints the sweep.

    make main

The tests are the known-answer tests of the trim search, the production
trim and its Monte Carlo readback, the sweep, distortion, drive and settling
measurements, the FM tone's distortion, the harmonic, phase and edge-rate estimates, the block
readback, the model's parameter extraction and figures, the noise check's
sources and spectra, the decoder's report parsers and benches,
the datasheet table and plots, the deck builder and the ngspice runner.

    make test

`.ci/run` runs `make test`, then `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`. numpy, scipy, pytest and
matplotlib come from PyPI, and ngspice, Icarus, Magic, netgen, KLayout,
OpenROAD with its flow scripts, Yosys and the kit from the machine. Other
targets are listed below.

| Target | Does |
|---|---|
| make layout | draws the core (layout/nq_core.tcl) and extracts it (layout/extract.tcl) under build/layout |
| make signoff | both sign-off configurations |
| make flow | the trim decoder through the stock OpenROAD flow (flow/run.sh) under build/decoder/flow |
| make montecarlo | the production trim on 100 fixed-seed mismatch samples at tt (signoff/macro/montecarlo.toml), with its table and summary in build/montecarlo |
| make plots | the datasheet's curves in doc/ (python/nq/plots.py, signoff/macro/plots.toml) and the input impedance |
| make settling | the sweep bench at every corner as in CI and with steps three times as long, and their comparison |
| make crossings | each block's shortest bench and the model bench at the crossings of the specification's ranges (signoff/macro/crossings.toml) |
| make thd | the whole-macro FM tone at 31 mV, 75 kHz deviation and 1 kHz, 1.15 ms at the trimmed code, at tt and fast (signoff/macro/thd.toml, python/nq/tone.py) |
| make picture | writes doc/nq_core.png from the drawn core (layout/render.py) |
| make noisecheck | the model's port noise against whole-macro transients at tt and fast with seeded noise at both port inputs (signoff/macro/noisecheck.toml, python/nq/noisecheck.py), in build/noisecheck; it fails where the two differ by more than 1 dB plus twice the transient's spread |

The production trim is `python3 -m nq.production`, run from a file of
measured outputs or under signoff from the whole-macro simulation
(doc/datasheet.rst, section 5).

## 4. Measurements

The figures below were measured once, and are not timed tests.

| Quantity | Value | Run |
|---|---|---|
| CPU time of .ci/run, user plus sys | 3373 s | `/usr/bin/time bash .ci/run` with CI=true and an empty HOME on a fresh clone of commit 9df9458 beside the project, 8 cores, with the machine otherwise idle; its wall time was 943 s, and it ended in SIGNOFF PASS on both configurations with 610 tests passed |
| CPU time of the supply bench's tt deck (4 us whole-macro transient, 0.5 ns maximum step) | 6.97 s | `/usr/bin/time ngspice -b run.sp` with the sign-off tool's .spiceinit, in a copy of the supply tt folder of `signoff sim` on the cells of that commit, on the same machine on the same day, just before the CI run with the machine otherwise idle, the least of two |
| Their ratio | 484 | |
| CPU time of the decoder's flow bench | 49.3 s | printed by the flow bench in the same CI run |

The CI run costs 484 supply decks. Its cells and decks are those of
commit a1e2bf4, whose fresh-clone run cost 441 supply decks on a slower
machine (8,941 s of CPU against a 20.3 s deck), so the ratio moves by
about a tenth between machines. On a 2-core machine whose supply deck
takes 20.3 s, 484 decks are about 82 minutes of CI's 120.

The Monte Carlo of the production trim, `make montecarlo`, ran the
production command on 100 fixed-seed mismatch samples at tt (seeds 1 to
100), each a whole-macro simulation of the three-run search at 27 C and
1.8 V, on the cells and layout of commit 70825c2 with python/nq/production.py
as committed in 8d93432, with the class-A drive. It was not run again on
the push-pull drive. Every sample passed and none was pinned at an end of
the span. The figures are given below.

| Quantity | Value |
|---|---|
| samples | 100, none failed |
| mean centre error after trim | +0.042 kHz |
| standard deviation | 0.459 kHz |
| worst | -0.839 kHz (sample 59), against 15 kHz |
| codes chosen (code: samples) | 12: 3, 13: 6, 14: 16, 15: 23, 16: 27, 17: 17, 18: 7, 20: 1 |

The settling run, `make settling`, ran the sweep bench at every corner as
CI does and then again at the code that it chose, with every step three
times as long, and compared the outputs. The largest difference at each
corner, as a share of the span, is given below, against the 0.1% that is
allowed. The run was made on commit 1d1cad8, whose cells are those of the
CI run above. Its slow corner's long sweep first passed the runner's
900 s time-out, which now stretches with the steps (python/nq/macro.py),
and that corner was run again alone.

| Corner | Trim code | Largest difference (% of span) |
|---|---|---|
| tt | 17 | 0.0765 |
| slow | 24 | 0.0769 |
| fast | 7 | 0.0360 |

The push-pull drive settles more slowly than the class-A drive did (0.019
to 0.039% on commit 2d54d99), but within the limit at every corner. The settling run was not made again on the delay stage's
drive.

The crossing run, `make crossings` (`signoff run
signoff/macro/crossings.toml -j 4`), ran the limiter, buffer, quiet, sweep,
centre and model benches without mismatch at five corners: slow_high (ss,
-20 C, 1.98 V, passives high), fast_low (ff, 70 C, 1.62 V, passives low),
slow_passives_low (ss, -20 C, 1.62 V, passives low), fast_passives_high
(ff, 70 C, 1.98 V, passives high) and slow_hot (ss, 70 C, 1.62 V, passives
low), and every bench but the model's at slow_hot again with six
fixed-seed mismatch samples, on commit a1e2bf4, that of the CI run above
(the change of commit 966dd61 to python/nq/spectrum.py, which shares its
input checks and leaves its results alone, was made while it ran). Its
table is copied below.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Limiter output for 2 mV peak at 10.7 MHz, relative to its large-signal level | at least -3 | -1.0807 | dB | slow_hot | -1.0807 | -0.067984 | met on the schematic |
| Audio buffer phase margin | at least 55 | 92.78 | deg | slow_high | 92.78 | 96.101 | met on the schematic |
| Static sweep of IF frequency over 10.625 to 10.775 MHz gives a monotonic DC output | at least 1 | 1 |  | slow_high | 1 | 1 | met on the schematic |
| Discriminator DC output from a best-fit line over 10.625 to 10.775 MHz, after trim, as a share of span | at most 3 | 1.276 | % | fast_passives_high | 1.0063 | 1.276 | met on the schematic |
| Centre error after one trim at 27 C and 1.8 V, nominal devices | at most 15 | 4.0365 | kHz | slow_hot | 2.0027 | 4.0365 | met on the schematic |
| Port amplifier output, peak differential, as a multiple of 2nUT | at least 3 | 4.5784 |  | slow_hot | 4.5784 | 7.9606 | met on the schematic |
| Port amplifier input, peak differential, the lesser of both ports | at least 20 | 21.19 | mV | fast_passives_high | 21.19 | 30.052 | met on the schematic |
| Third harmonic at the bridge top, share of the fundamental | at most 2 | 1.5179 | % | slow_passives_low | 0.49914 | 1.5179 | met on the schematic |
| Limiter output, peak, with the input terminated and kicked, through a real supply | at most 1 | 0.015193 | mV | slow_high | 7.905e-05 | 0.015193 | met on the schematic |
| THD of the transistors' static S-curve at 75 kHz deviation about 10.700 MHz | at most 3 | 1.9915 | % | fast_passives_high | 1.6849 | 1.9915 | met on the schematic |
| Recovered-audio THD at 31 mV input, 75 kHz deviation, 1 kHz | at most 3 | 2.1321 | % | fast_passives_high | 1.711 | 2.1321 | met on the schematic |
| S/N at 10 mV input and 22.5 kHz deviation, noise estimated from .noise | at least 50 | 50.803 | dB | fast_passives_high | 50.803 | 53.574 | met on the schematic (stretch) |
| Limiter output for 2 mV peak at 10.7 MHz, relative to its large-signal level, with mismatch | at least -3 | -1.6177 | dB | slow_hot sample 2 | -1.6177 | -0.89412 | met on the schematic |
| Audio buffer phase margin, with mismatch | at least 55 | 95.925 | deg | slow_hot sample 2 | 95.925 | 96.053 | met on the schematic |
| Static sweep of IF frequency over 10.625 to 10.775 MHz gives a monotonic DC output, with mismatch | at least 1 | 1 |  | slow_hot sample 1 | 1 | 1 | met on the schematic |
| Discriminator DC output from a best-fit line, after trim, as a share of span, with mismatch | at most 3 | 1.3423 | % | slow_hot sample 6 | 1.0102 | 1.3423 | met on the schematic |
| Centre error after one trim at 27 C and 1.8 V, with mismatch | at most 15 | 4.2059 | kHz | slow_hot sample 3 | 2.5917 | 4.2059 | met on the schematic |
| Port amplifier output, peak differential, as a multiple of 2nUT, with mismatch | at least 3 | 4.1944 |  | slow_hot sample 1 | 4.1944 | 4.6427 | met on the schematic |
| Port amplifier input, peak differential, the lesser of both ports, with mismatch | at least 20 | 26.685 | mV | slow_hot sample 1 | 26.685 | 30.083 | met on the schematic |
| Third harmonic at the bridge top, share of the fundamental, with mismatch | at most 2 | 1.2845 | % | slow_hot sample 5 | 1.1254 | 1.2845 | met on the schematic |
| Limiter output, peak, with the input terminated and kicked, through a real supply, with mismatch | at most 1 | 9.5e-05 | mV | slow_hot sample 5 | 5.07e-05 | 9.5e-05 | met on the schematic |
| THD of the transistors' static S-curve at 75 kHz deviation about 10.700 MHz, with mismatch | at most 3 | 2.1828 | % | slow_hot sample 6 | 1.5862 | 2.1828 | met on the schematic |

Every row was met, the static S-curve's THD at 2.18% at worst (slow_hot,
mismatch sample 6) and the model's S/N at 50.8 dB at worst (fast_passives_high,
21.2 mV of port input). The run ended in SIGNOFF FAIL only because the two
rows that signoff/pending still held for the crossings' third harmonic
had nothing failing under them, and the tool requires such rows to be
removed. They were removed after the run. The trim chose code 2 at
slow_passives_low and slow_hot and 30 at fast_passives_high, two codes
from the span's ends, where the typical corner chose code 16.

The 1 mV stretch row, which the crossings do not hold, is met at the
three corners and fails at the crossing of fast process, 1.62 V and 70 C
with passives low. The limiter bench at that crossing, `signoff sim
signoff/macro/crossings.toml limiter --corner fast_low` on commit 1b992b7,
printed level_1mv_db = -3.31 dB against the row's -3 dB, and
level_2mv_db = -0.96 dB against the 2 mV row's -3 dB.

The FM tone run, `make thd` (`signoff run signoff/macro/thd.toml -j 2`),
ran the trim search at 27 C and 1.8 V and then 1.15 ms of whole-macro
transient at 31 mV, 75 kHz deviation and a 1 kHz tone at the code found,
at tt and fast, on commit a1e2bf4, and read the last whole period of the
audio. It ended in SIGNOFF PASS. Its THD is compared below with the static
S-curve's and the model's from the CI run of section 1 at the same corner
and code.

| Corner | Code | FM transient THD (H2, H3) | Static S-curve THD, 10 mV sweep | Static S-curve THD, 31 mV | Model THD |
|---|---|---|---|---|---|
| tt | 16 | 1.83% (1.82%, 0.20%) | 1.73% | 1.73% | 1.99% |
| fast | 7 | 1.88% (1.87%, 0.18%) | 1.81% | 1.82% | 1.96% |

The transient reads 0.06 to 0.10 points above the static S-curve and 0.08
to 0.16 points below the model. Each run took about 90 minutes of CPU, and
both together 103 minutes on 8 cores that the CI run and the other runs
of this section shared. On the earlier drive, whose top carried 1.3 to
1.9% of third harmonic, a direct 1.15 ms transient of the design review
(finding 33) read 2.23% at tt and 3.08% at fast, against 2.17% and 3.03%
from its static S-curve.

The noise check, `make noisecheck`, ran the whole macro at tt and fast
with seeded noise sources at both port amplifiers' input couplings, five
runs with the sources and one without at each corner, on commit 3bccd19,
whose cells are those of the CI run above. The bench fails where the
transient and the model differ by more than 1 dB plus twice the
transient figure's spread. Its figures are given below.

| Corner | Code | Transient port noise | Model's LO and RF terms | Difference | Spread | Allowed | Margin | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 41.1 uV | 37.4 uV | 0.82 dB | 0.64 dB | 2.28 dB | 1.46 dB | 3,905 s |
| fast | 7 | 42.0 uV | 37.4 uV | 1.00 dB | 0.64 dB | 2.28 dB | 1.28 dB | 3,635 s |

Both corners agree within the allowance. The transient reads 0.8 to
1.0 dB more port noise than the model, where it read 0.45 dB more at tt
on the first push-pull drive (commit 53a6fbd). With the transient's port
noise in place of the model's, the S/N at fast would fall by about
0.7 dB, to 50.8 dB, and at the crossing fast_passives_high to about
50.1 dB. doc/failures.rst,
section 4.5, gives the method. The first run of the check on commit
a1e2bf4 stopped after its transients, because the noise check still
called the block runs without the trim code that the model's comparator
run now takes; commit 3bccd19 passes it and adds a test.

## 5. Supply and ground impedance

The macro allows at most 5 Ohm and 2 nH in each of vdd and vss between its
pins and the board's decoupling, with the IF source and the resonator
returned to the board ground. The quiet bench holds this case at typical
and, with mismatch, at the slow corner. Its input is terminated in 1 kOhm
and kicked by a 10 uV step at 0.5 us, and the limiter output is read from
6 to 8 us. Hand runs of the same bench at tt with 1 nH, on the cells of
commit 53a6fbd, gave 0.0017 mV at 10 Ohm and 0.090 mV at 30 Ohm. The
push-pull drive returns its IF currents to vdd (doc/failures.rst, section
1.18), because the limiter input is referred to vss.

## 6. Drawn core

The picture shows nq_core, 160 um by 298 um. The trim array, R1 and R2 and
the four bridge couplings lie at the bottom, the two port amplifiers above
them as mirror images about the core's centre line, and the Gilbert cell on
top. doc/nq_core.png is written by `make picture` from layout/render.py.

![nq_core](doc/nq_core.png)

The matched groups are placed as follows.

| Group | Arrangement |
|---|---|
| trim units and R_base | one row of 93 strips, 84 um by 0.35 um, symmetric about the single b0 unit, every group split evenly between the halves, a dummy at each end |
| R1 and R2 | two series segments each, placed A B B A, with end dummies |
| bridge couplings | one 2 x 2 array of 22 um MIM capacitors |
| port amplifiers | one cell placed twice, the second mirrored, with mirror-image routes from the bridge taps and to the Gilbert ports |
| Gilbert quad and lower pair | quad fingers A B C D D C B A, lower pair A B B A |

The benches simulate the project's own extraction (layout/extract.tcl):
capacitance only, parallel fingers merged into one device each, and
coupling capacitors under 0.25 fF dropped. It holds 97% of the wiring
capacitance that Magic finds, and the sign-off tool checks it against the
layout (doc/failures.rst, section 3.1).

## 7. Layout of the repository

The sources are placed as follows.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the drawn core nq_core and the top level neper_quad |
| rtl/ | the trim decoder in SystemVerilog and its wrapper for the mixed-signal runs |
| tb/ | the decoder's self-checking testbench and its reset test, for Icarus |
| flow/ | the decoder's configuration, constraints and slack script for the stock OpenROAD flow, and the script that runs it |
| layout/ | the Magic scripts of the drawn core and its extraction, and the picture script |
| benches/ | ngspice decks and the resonator's bench model |
| python/nq/ | trim search, production trim, sweep, drive and settling measurements, whole-macro decks, block simulations and the macro model, the transient noise check, decoder benches, datasheet table and plots |
| tests/ | known-answer tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design failures, the datasheet's curves and the core's picture |
| signoff/ | configurations, the copy of the locked limits, the shared cells and benches, the decoder's benches, the crossings, the Monte Carlo, the plots' runs, and the pending list |
