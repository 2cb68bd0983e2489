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

## Results

The table below holds the figures of the last whole sign-off run on the
schematic (`signoff run signoff/neper_quad.toml`, kind models). Rows
that are not met, or whose bench is not built yet, are listed in
`signoff/pending` and printed by CI.

RESULTS_TABLE

## Sign-off

The project needs the `signoff` command of its machine, which runs every
bench at the corners of `signoff/neper_quad.limits.toml` and judges each
figure. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## Commands

The main job runs the whole macro at typical: the trim search at 27 C and
1.8 V, then the static sweep of the IF over 10.625 to 10.775 MHz, printed.

    make main

The tests (known-answer tests of the trim search, the sweep measurements,
the harmonic estimate, the ngspice runner and the decoder netlist) run with

    make test

`.ci/run` installs the Python packages into a venv under `build/`, builds
the decoder, runs `make test`, runs `signoff run` on each configuration in
`signoff/` and prints `signoff/pending`.

## Measurements

MEASUREMENTS

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level neper_quad |
| rtl/ | the trim decoder in SystemVerilog and its Yosys script |
| benches/ | ngspice decks and the resonator's bench model |
| python/nq/ | trim search, sweep measurements, whole-macro decks, decoder netlist generator |
| tests/ | known-answer tests, with their inputs in tests/cases/ |
| doc/ | design review table and design failures |
| signoff/ | configuration, the copy of the locked limits, and the pending list |
