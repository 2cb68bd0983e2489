# neper-quad

neper-quad is a 10.7 MHz FM IF limiter and bridge phase-shift quadrature
discriminator, a hard macro on SKY130 for the broadcast receiver of a
wearable radio. It takes the IF after the ceramic filter and returns the
recovered audio around a mid-supply reference. It draws at most 270 uA from
1.8 V, limits fully at 2 mV peak, and runs from 1.62 to 1.98 V and from
-20 to 70 C.

A five-stage capacitor-coupled limiter drives a class-A source follower
through a low-pass ladder. The follower drives a resistor bridge: R1 = R2
form one arm, and the trimmed R3 with an off-chip ceramic resonator forms
the other. Where the resonator's reactance equals R3, tap B minus tap A
lies at 90 degrees to the top minus tap A. Two identical port amplifiers
re-limit those two differences, a Gilbert cell compares their phase, and an
OTA buffer low-pass filters the product into audio.

```
 if_in -C-[ limiter, 5 NMOS pairs ]- lim_p -[ RC ladder ]-[ follower 60 uA ]-Cd-+- top -R1- tapA -R2- vss
                                                                                  +-[ R3 trim ]- res -resonator- board
   top - tapA  -Cc-[ port amplifier ]-> quad gates      -+
   res - tapA  -Cc-[ port amplifier ]-> lower pair      -+-[ Gilbert cell ]-[ RC, OTA buffer ]- audio, audio_ref
 code[4:0] -[ trim decoder, kit cells ]- 7 thermometer + 2 binary lines -> R3 trim
 iref 1 uA -[ bias, two RC-filtered gate lines ]- limiter tails | all other blocks
```

## 1. Results

The table below is `spec/table.md` of the whole sign-off run
`signoff run signoff/neper_quad.toml` on commit 21cf667, copied as the tool
wrote it. Every figure comes from the schematic (kind models, no layout
yet), at the corners tt (1.80 V, 27 C), slow (ss, 1.62 V, -20 C, passives
high) and fast (ff, 1.98 V, 70 C, passives low), with six fixed-seed
mismatch samples a corner for the centre rows. The run ended in SIGNOFF
OPEN. Rows that are not measured yet stand in `signoff/pending`, which CI
prints.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current at 1.8 V, 27 C, typical | at most 270 | 210.33 | uA | tt | 210.33 | 210.33 | met on the schematic |
| Limiter output for 2 mV peak at 10.7 MHz, relative to its large-signal level | at least -3 | -0.64192 | dB | fast | -0.64192 | -0.06678 | met on the schematic |
| Audio buffer phase margin | at least 55 | 105.26 | deg | slow | 105.26 | 112.5 | met on the schematic |
| Discriminator DC output from a best-fit line over 10.625 to 10.775 MHz, after trim, as a share of span | at most 3 | 2.6115 | % | slow | 1.5278 | 2.6115 | met on the schematic |
| Centre error after one trim at 27 C and 1.8 V, with mismatch | at most 15 | 5.659 | kHz | fast sample 3 | 0.0086491 | 5.659 | met on the schematic |
| Centre error before trim, at the nominal code 15, reported only | no limit | 4.7806 | kHz | tt sample 1 | 0.64005 | 20.344 | measured on the schematic (stretch) |
| Recovered-audio THD at 31 mV input, 75 kHz deviation, 1 kHz | at most 3 |  | % |  |  |  | not measured |
| AM rejection at 10 mV input with 30% AM | at least 30 |  | dB |  |  |  | not measured |
| Model against transistors on discriminator slope | at most 10 |  | % |  |  |  | not measured |
| Static sweep of IF frequency over 10.625 to 10.775 MHz gives a monotonic DC output, typical | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Static sweep of IF frequency over 10.625 to 10.775 MHz gives a monotonic DC output, every corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| S/N at 10 mV input and 22.5 kHz deviation, noise estimated from .noise | at least 50 |  | dB |  |  |  | not measured (stretch) |
| Limiter output for 1 mV peak at 10.7 MHz, relative to its large-signal level | at least -3 | -2.4064 | dB | fast | -2.4064 | -0.15738 | met on the schematic (stretch) |
| Self-checking bench of the trim decoder against its model | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs of the trim decoder in the Icarus reset test | at most 0 |  |  |  |  |  | not measured |
| Routing and DRC violations of the decoder after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst slack of the decoder at the slow corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst slack of the decoder at the fast corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Port amplifier output, peak differential, as a multiple of 2nUT | at least 3 | 3.7706 |  | fast | 3.7706 | 7.3316 | met on the schematic |
| Third harmonic at the bridge top, share of the fundamental | at most 2 | 1.8419 | % | fast | 1.3795 | 1.8419 | met on the schematic |
| Limiter output, peak, with the input terminated and kicked, through a real supply | at most 1 | 0.034036 | mV | tt | 0.034036 | 0.034036 | met on the schematic |

The last three rows are the project's own: the port amplifiers' output as
a multiple of 2nUT at the corner's temperature, the third harmonic at the
bridge top, and the quiet-input run through a real supply (section 5 of this page).
The linearity and centre rows are held on the schematic until the core is
drawn and extracted.

## 2. Sign-off

The project needs the `signoff` command of its machine, which runs every
bench at the corners of `signoff/neper_quad.limits.toml` and judges each
figure. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## 3. Commands

Both commands set up what they need first: the Python packages of
`requirements.txt` in a venv under `build/`, and the decoder's gate
netlist, synthesised from the RTL. The main job runs the whole macro at
typical, the trim search at 27 C and 1.8 V and then the static sweep of
the IF over 10.625 to 10.775 MHz, and prints the sweep.

    make main

The tests are the known-answer tests of the trim search, the sweep
measurements, the harmonic estimate, the deck builder, the ngspice runner
and the decoder netlist.

    make test

`.ci/run` runs `make test`, then `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`. numpy, scipy, pytest and
matplotlib come from PyPI, and ngspice, Yosys and the kit from the machine.

## 4. Measurements

The figures below were measured once, and are not timed tests.

| Quantity | Value | Run |
|---|---|---|
| CPU time of one whole-macro transient at tt (11 us, 0.5 ns maximum step) | 60 s | `/usr/bin/time ngspice -b trim_code15.sp` in the sweep bench's tt folder of the run above, machine otherwise idle |
| Wall time of the spec check, 8 cores | 955 s | the run above |
| Wall time of .ci/run, 8 cores | 1083 s | `HOME=$(mktemp -d) CI=true bash .ci/run` on a fresh clone of commit d730b4d; its spec check took 1014 s and ended in SIGNOFF OPEN with the figures of the table in section 1 |

The CPU time is twice the 30 s for 8 us that was planned, because the
discriminator output needs the 0.5 ns step (doc/failures.rst, section 2.3).

## 5. Supply and ground impedance

The macro allows at most 5 Ohm and 2 nH in each of vdd and vss between its
pins and the board's decoupling, with the IF source and the resonator
returned to the board ground. The quiet bench holds this case at typical
(0.034 mV of residual limiter output in the run above). Hand runs of the
same bench at tt with 1 nH gave 0.016 mV at 10 Ohm and 0.23 mV at 30 Ohm.

## 6. Layout of the repository

The sources are placed as follows.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level neper_quad |
| rtl/ | the trim decoder in SystemVerilog and its Yosys script |
| benches/ | ngspice decks and the resonator's bench model |
| python/nq/ | trim search, sweep measurements, whole-macro decks, decoder netlist generator |
| tests/ | known-answer tests, with their inputs in tests/cases/ |
| doc/ | design review table and design failures |
| signoff/ | configuration, the copy of the locked limits, and the pending list |
