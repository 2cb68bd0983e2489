==============================================================================
failures.rst  design failures met, with cause and fix
==============================================================================

1. Circuits
===========

The figures below come from the runs named in each note. A run named by
its bench alone is `signoff sim signoff/neper_quad.toml BENCH --corner C`
on the cells as they stood then. The figures after each fix come from the
whole sign-off run on commit 21cf667, whose table is in README.md.

1.1 Mirror ratio of fingered tails
----------------------------------

In an operating point at tt with the nq_bias reference, a tail of 16
fingers of 2 um on the 1 uA reference gave 20 uA, not 16, and
60 fingers gave 75 uA. The fingered devices run at a higher drain voltage
than the reference diode and differ from it in the kit's finger model. Every
tail is now sized from its simulated current, not from the finger count.

1.2 Limiter gain
----------------

In an AC run of the limiter alone at tt, the first limiter, with 25 kOhm
loads, gave 55 dB at 10.7 MHz, not the planned 70 dB. The pairs run at gm/Id near 19, not
in deep weak inversion. The loads were raised to 32 kOhm (0.5 V of swing),
which gave 63 dB. At the fast corner 1 mV still came out 5.4 dB below the
large-signal level, so the loads are now 40 kOhm, and the same bench gives
-2.4 dB there (limiter bench, fast).

1.3 Drive from a tap near vdd
-----------------------------

A tap near vdd - 0.1 V on the last limiter load carries about a quarter of
the stage's swing, and the low-pass ladder that takes the third harmonic to
1% also takes the fundamental down by five or more. The gate then got a few
millivolts (a whole-macro transient at tt, 10 mV input). The last limiter stage now has 50 kOhm loads (a 0.8 V square)
with a 0.3 pF pole near 10 MHz, and the ladder takes its input from the
drain itself. The gate sits 0.4 V below vdd, which still leaves the
follower's sink about 0.5 V at ss, -20 C, 1.62 V.

1.4 Ladder loading the limiter
------------------------------

The first ladder started with 21 kOhm against the stage's 50 kOhm load, so
it loaded the drain and the top node reached only 7 mV peak in the same
whole-macro transient. The ladder now
starts at 50 kOhm and doubles its impedance at each section.

1.5 Port amplifier gain
-----------------------

Two stages at 4 uA a side gave 24 dB, so 10 to 12 mV at the port inputs
came out at about 90 mV, short of hard limiting (whole-macro transient
and AC run at tt). The port amplifier has
three stages.

1.6 Buffer headroom
-------------------

With a difference-amplifier gain of 1 the OTA input pair kept only 115 mV
of Vds - Vdsat at the fast corner (operating points of the buffer bench).
The gain is 0.75.

1.7 Port amplifier swing at the fast corner
-------------------------------------------

In the sweep bench, with 78 kOhm loads the port amplifiers gave 264 mV peak at ff, 70 C and
resistors low, 2.5 times 2nUT against the 3 that the Gilbert ports need.
The loads are 90 kOhm, and the same run gives 3.8 times.

1.8 Third harmonic at the fast corner
-------------------------------------

With resistors and capacitors low, the drive filter's poles move up, and the
top node's third harmonic reached 2.04% against 2% (sweep bench, fast). The last limiter load
carries 0.5 pF instead of 0.3 pF, which gives 1.84% at fast and costs a
quarter of the top amplitude at slow.

1.9 Buffer standing current
---------------------------

The difference amplifier's inverting arm carries about 1 uA from the
Gilbert common mode into audio, which the OTA had to sink. Its output
offset of 10 to 19 mV moved with supply, so the centre error after trim
reached 10.9 kHz at the fast corner (centre bench, first whole sign-off
run). A 926 kOhm bleed from audio to vss
now draws that current at balance.

1.10 Balance resistance
-----------------------

The phasor model puts the balance at R3 = 969 Ohm. With the trim array,
the port couplings and the buffer in place, the trim search at typical
chose code 19 and then code 13 (sweep bench, tt), so R3n was moved to 1068 Ohm, where it
chooses code 15.

2. Benches
==========

2.1 Harmonics from a partial period
-----------------------------------

The first harmonic estimate integrated a window of 21.4 periods, so the DC
level of a node leaked into every order and the follower gate showed 29%
of third harmonic that it did not have. The estimate now takes whole periods
and removes the mean (python/nq/spectrum.py).

2.2 Vectors of an earlier analysis
----------------------------------

The limiter bench first computed its levels with `alterparam` taking a
vector element, which ngspice refuses, and then with plain names after
`reset`, which a later transient no longer sees. It now writes each run
out in full and names the earlier analyses' vectors by plot (tran1.large).

2.3 Time step and centre error
------------------------------

The discriminator output is a pulse-width average, so its DC level depends
on how finely the switching edges are resolved. At code 19 and typical, a
1 ns maximum step moved the output (hand runs of the sweep bench's
trim_code19 deck) at 10.700 MHz by 3.5 mV (3.4 kHz)
against 0.5 ns, and 0.5 ns lies 0.8 mV from 0.25 ns. Every whole-macro
bench uses 0.5 ns, so trim and measurement share the same small bias.
