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

1.11 Buffer offset against supply and temperature
-------------------------------------------------

audio_ref was a divider of vdd while the OTA's mirror node sits one PMOS
gate-source voltage below vdd, so the drain voltages of the two OTA sides
moved apart with supply and temperature, and the 926 kOhm bleed did not
track the inverting arm's standing current. In operating points of the
buffer bench's circuit at each process, the offset at balance moved by
-3.9 mV from 27 C and 1.8 V to -20 C and 1.62 V at ss, and by +3.9 mV to
70 C and 1.98 V at ff, about 3.4 kHz each against 1.5 kHz allocated. Shunt
resistors at the OTA inputs, sized so that the inputs sit at audio_ref,
removed the standing current but left the drain-voltage offset, 2 to 3 mV
at the input. audio_ref now hangs a fixed IR drop below vdd (80 kOhm and a
twelve-finger sink on vbn), like the Gilbert common mode, and one reference
finger bleeds the standing current. The input pair is 4 um long and the
mirror 2 um. The same operating points give -1.0 mV and +1.0 mV, and the
buffer bench prints the offset at both supply ends. The first version of
this reference used 820 kOhm and two fingers, which gave the same offsets,
but with its 15 pF of bypass and pin load it settled in about 8 us, and
each frequency step of the sweep left a tail of up to 1 mV (section 2.4).

1.12 Gilbert tail at the slow corner
------------------------------------

With the lower pair biased at 0.45 vdd, the tail sat near 50 mV at ss,
-20 C and 1.62 V. The bias divider now sets 0.55 vdd, and the centre runs
with mismatch read 0.23 to 0.26 V of tail at balance at that corner (.ci/run
on commit 7800a01, centre bench, slow).

1.13 Third harmonic at the band edge
------------------------------------

Read at 10.625 MHz as well as 10.700 MHz, the top's third harmonic reached
2.07% at the fast corner (sweep bench, fast), where the resistor and
capacitor corners raise the ladder's poles. A fourth ladder section took it
to 1.7% but cost 23% of the top amplitude, and at the fast corner the port
amplifiers do not limit fully, so their margin would have fallen from 3.6
to about 2.8 times 2nUT. A wider follower lowered the gate amplitude,
because its gate loads the ladder. A 10 pF shunt at the top tunes out part
of the resonator arm's inductance and keeps the amplitude, and the third
harmonic falls to 1.23% (hand runs of the limiter, follower and extracted
core at 10.625 MHz and the fast corner).

1.14 Trim centring on the extracted core
----------------------------------------

With the new buffer and the extracted core, the trim chose code 13 at
typical, and the fast corner's mismatch samples codes 2 to 8, two codes
from the end of the span (first whole sign-off run of the drawn core). The
units are 84 um long instead of 81.3 um, which raises R3 by 3.3%, about
2.5 codes, to R3n = 1100 Ohm. In .ci/run on commit 7800a01 the mismatch
samples chose codes 13 to 18 at typical, 5 to 9 at the fast corner and 20
to 26 at the slow one.

1.15 Push-pull drive with the landed ladders
-------------------------------------------

The first push-pull drive doubled the landed three-section ladder on lim_n
and coupled its end to a short-channel sink through 1 pF. In AC runs of the
limiter, drive and drawn core at each corner (the last stage's output
current driven as a square), the top reached 33 mV at 10.700 MHz and tt,
twice the class-A figure, but the port inputs only 10 to 16 mV at
10.625 MHz. The sink's gate loaded the ladder's 196 kOhm last node and got
half of the follower's swing, and the ladders themselves lose 14 dB of
fundamental between the limiter and the gates.

1.16 Current drive from an undegenerated sink
---------------------------------------------

A weak follower (W/L of 4) and an undegenerated sink in weak inversion made
the top a current-driven node, which its own capacitance filters. The AC
runs predicted port inputs of 22 mV at the slow corner with the top's third
harmonic at 1.7% at the fast one, but whole-macro transients at each
corner and band edge read 2.49% of third harmonic at fast and 10.625 MHz,
6 to 9% of second harmonic, and 243 uA of supply at tt. The sink's gate
swung 50 mV, more than its nUT, and its exponential law distorted and
rectified. The sink is now degenerated and the follower is again a
full-size device, so the drive stays nearly linear.

1.17 Ladder poles spread by the passive corners
-----------------------------------------------

With MIM shunts the ladders' poles move with the resistors and the MIM
together, 27% slower at the slow corner and 25% faster at the fast one.
Over a dozen ladder and top-shunt variants (whole-macro transients at
10.625 MHz, slow and fast), the lesser port input at the slow corner and
the top's third harmonic at the fast corner traded along one line, 14.5 mV
with 1.86% and 16.2 mV with 2.15%, short of the 20 mV that the port-input
row needs. The shunts are now NMOS gate capacitors, whose oxide thickness
is thicker at ss and thinner at ff, against the resistors' corners, so the
poles spread about 10%. The same transients then gave 22.1 mV at slow with
1.69% at fast. The limiter's last load capacitors are NMOS gates for the
same reason. At the crossings, where the resistors and the transistors
take opposite corners, the spread is about 18% again (section 2.7).

1.18 IF current in the vss return
---------------------------------

With the push-pull drive the quiet bench read 0.91 mV at tt, against
0.0017 mV for the class-A drive, and one of six mismatch samples
oscillated at 135 mV. At the slow corner every run oscillated at 0.6 to
0.8 V. Hand runs of the quiet deck with the supply impedance in one rail
at a time located it: 0.88 mV with 5 Ohm and 2 nH in vss alone and
0.0006 mV in vdd alone at tt. The sink's IF current and the top shunt's
returned through the vss pin, and the limiter input, referred to vss,
took their drop across that pin's impedance back into 90 dB of gain.
Returning the sink's current to the board ground in a diagnostic copy
gave 0.011 mV at the slow corner. The top shunt now returns to vdd, and
the sink's IF current returns to vdd through a 40 pF PMOS capacitor from
its source node, which a 62-finger mirror holds at 60 uA. The quiet bench
then read 0.0099 mV at the slow corner and 0.013 mV worst of six mismatch
samples (signoff sim of the quiet bench at the slow corner).

1.19 Bias resistors at the gate couplings
-----------------------------------------

The gates are AC-coupled through 2 pF so that the follower's gate sits at
vdd and the sink's at its replica level. With 300 kOhm bias resistors the
ladders' last nodes lost a quarter of their swing (whole-macro transients
at 10.625 MHz, slow and fast). They are 1.1 MOhm.

1.20 Third harmonic cancelled in the drive
------------------------------------------

The top's third harmonic (1.35 to 1.86% of the fundamental over the
corners and band) set the transistors' static-S-curve THD, 2.17% at tt and
3.03% at fast (the design review, finding 33). The sink's ladder is now fed
from a delay stage in nq_follower, a limiting pair that re-limits the first
node of the follower's ladder (n1p) and of a matching section from lim_n
(n1d). A limiter turns the RC lag of those nodes into a time delay, and a
time delay turns the third harmonic by three times the fundamental's angle,
which no filter does. The sink's path then lags the follower's, and the
two paths' third harmonics meet nearly in antiphase at the top. The
stage's output late_n lags lim_n by 66 to 75 degrees at the fundamental,
and the sink's gate sits 140 to 143 degrees from the follower's gate
instead of 182. Each side of the pair has its own 4 uA tail, with 2 pF
between the two sources, so that the stage has gain at the IF only
(section 1.26).

Three decks were used for the study, all run by hand under the sign-off
tool's .spiceinit, with the extracted core of commit 6fd7afc:

* The drive deck holds the bias, limiter, follower and extracted core on
  the resonator, with the trim lines held at the corner's trimmed code (17
  at tt, 24 at slow, 7 at fast) through 1 kOhm, and no decoder or buffer.
  A 10 mV source behind 1 kOhm steps from 10.625 MHz (9 us) to 10.700 and
  10.775 MHz (5 us each), and the harmonics are read over the last 20
  periods of each step.
* The AC deck holds the bias, follower and extracted core, with each
  limiter output driven by an AC current into the last stage's 80 kOhm and
  0.23 pF.
* The hand sweep is the sweep bench's own corner deck (the 60 us staircase
  of seven points) at the same fixed codes, with the candidate's cells,
  read as the bench reads it.

The landed drive gave the figures below in the drive deck.

.. list-table::
   :header-rows: 1

   * - Corner
     - Top, least (mV)
     - Top's third harmonic (%)
     - Port input, least (mV)
   * - fast
     - 64.4
     - 1.44 to 1.89
     - 26.48
   * - slow
     - 58.1
     - 1.12 to 1.36
     - 24.09

In the AC deck at fast, 1 A into lim_p gave 5233 V at the top at
10.7 MHz and 231 V at 32.1 MHz, and 1 A out of lim_n, the sink's path,
gave 4879 V and 269 V. The two contributions lie 29.5 degrees apart at
10.7 MHz and 17 degrees apart at 32.1 MHz, so both harmonics add. A delay
of about 66 degrees in the sink's path alone puts the third harmonics
180 degrees apart and the fundamentals 36 degrees apart, for 0.14 dB of
fundamental, where paths in phase would lose 1.25 dB. The two paths carry
nearly equal third harmonic at the top (231 and 269 V), so most of it can
cancel.

1.21 Sink ladder from the stage ahead of the last
-------------------------------------------------

The sink's ladder was fed from xs4's output o4n, brought out of the
limiter in a copy of the cells (drive deck, fast). The top's third
harmonic rose to 2.04% at 10.625 MHz, the top fell from 64.4 to 48.5 mV
and the lesser port input from 26.48 to 19.93 mV. o4p leads lim_p by
41 degrees at the fundamental, but that lead is mostly the last stage's RC
pole, not a delay, and the third harmonic's phase against the fundamental
differs by 64 degrees between the two nodes instead of the 123 degrees of
a delay. The square at o4 also carries more third harmonic, 24.5% of its
fundamental against 16.2% at lim_p. It was dropped.

1.22 Harmonic placed against the bridge law's curvature
-------------------------------------------------------

Placing the top's third harmonic at the phase where its term cancels the
bridge law's curvature was not built on its own. With the ladders'
minimum-phase filters, the harmonic's phase against the fundamental moves
only with its level. Each added pole turns it by 3 atan(x) - atan(3x) and
filters it, so a large turn needs further poles at about 5 dB of
fundamental each (finding 34). An all-pass section, a capacitor from lim_n
into the follower's ladder in place of a shunt, turns it without that
loss but also without the shunt's filtering. The delay stage places the
residual as well as cancelling most of it. Tapping the split-tail delay stage of
section 1.26 at the second ladder nodes instead of the first (hand sweep,
fast) took the THD to 0.57% with 0.61% of third harmonic at the top, below the 1.73% that a
pure sine at the top gives, but the lesser port input fell to 22.84 mV,
which would leave the crossing with fast transistors and slow passives
near 18 mV. The chosen design keeps the port inputs at the landed level.

The phase that the harmonic wants was measured once on an ideal top: the
extracted core, buffer and resonator driven at the top through 1 Ohm by
68 mV of fundamental plus 1.6% of third harmonic at a set phase, on the
sweep's seven-step staircase at the corner's trimmed code (hand decks
under the tool's .spiceinit, cells of commit 6fd7afc). The phase is that
of the harmonic against three times the fundamental's, both as sines.
The results are given below.

==========  ===========  ==========  ==========  ==========
Corner      H3 phase     S-curve H2  S-curve H3  THD
==========  ===========  ==========  ==========  ==========
fast        no H3        1.58%       0.70%       1.73%
fast        0 deg        0.50%       0.71%       0.87%
fast        45 deg       0.84%       0.48%       0.96%
fast        90 deg       1.59%       0.37%       1.64%
fast        135 deg      2.34%       0.44%       2.39%
fast        180 deg      2.66%       0.65%       2.75%
fast        225 deg      2.35%       0.91%       2.53%
fast        270 deg      1.58%       1.05%       1.89%
tt          no H3        1.04%       0.72%       1.26%
tt          0 deg        0.04%       0.59%       0.60%
tt          180 deg      2.05%       0.81%       2.21%
slow        no H3        0.83%       0.78%       1.14%
slow        0 deg        0.06%       0.59%       0.60%
slow        180 deg      1.74%       0.94%       1.98%
==========  ===========  ==========  ==========  ==========

The S-curve's second harmonic goes as about 1.58 - 1.08 cos(phase) at
fast, so the landed drive, which read 3.03%, had its harmonic near
180 degrees, the worst phase. A harmonic of the same size near 0 degrees
would halve the pure sine's figure at every corner, but the
minimum-phase ladders cannot turn it there within the port-input row.

1.23 Delay stage fed from the limiter outputs
---------------------------------------------

The first delay stage took lim_p and lim_n through a 110 kOhm section with
a 2 um NMOS shunt of its own and 0.2 pF of coupling, into a pair with a
6-finger tail from vbn and 130 kOhm loads, its gates at 0.5 vdd (drive
deck, fast and slow). The top's third harmonic fell to 0.15 to 0.26% at
fast and 0.19 to 0.41% at slow, but the lesser port input fell to 19.65 mV
at fast and 17.22 mV at slow. The extra section loaded the limiter outputs
(lim_p fell from 337 to 283 mV at slow), and 6 uA into 130 kOhm gave the
sink's ladder 0.78 V where lim_n gives 1 V, so the sink's gate fell from
79 to 49 mV at slow. It was dropped.

1.24 Delay stage from the first ladder nodes
--------------------------------------------

The stage was then fed from n1p and a matching section from lim_n (n1d),
so that both limiter outputs keep the landed load, with 0.4 pF of coupling
and an 8-finger tail. With its gates at 0.4 vdd (drive deck), the tail
fell to 0.02 to 0.13 V at slow and the sink's gate carried 7.2% of second
harmonic. The lesser port input read 19.05 mV at slow with the sink
ladder's first section at 60 kOhm and 17.30 mV with it at 110 kOhm. At
0.5 vdd with a first section of 40 kOhm, the hand sweep gave the figures
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - THD (%)
     - H2 (%)
     - Top's third harmonic (%)
     - Port input (mV)
     - Linearity (%)
   * - tt
     - 1.21
     - 1.20
     - 0.47
     - 22.73
     - 0.75
   * - slow
     - 1.36
     - 1.33
     - 0.47
     - 21.56
     - 0.84
   * - fast
     - 1.34
     - 1.31
     - 0.57
     - 23.98
     - 0.90

The port input stayed about 2.2 mV below the landed at slow and fast,
which would cost about 0.8 dB of S/N at fast and take the crossing with
fast transistors and slow passives (20.6 mV landed) below 20 mV. The
stage's coupling loaded n1p, and the follower's gate fell from 95.5 to
86.0 mV at fast. It was dropped.

1.25 First shunt narrowed
-------------------------

The follower's first shunt (xc1p) and the n1d shunt were narrowed from 4
to 2.2 um, so that n1p keeps its landed capacitance with the stage's
coupling on it. The hand sweep gave the figures below for two first
sections of the sink's ladder, with the gates at 0.5 vdd.

.. list-table::
   :header-rows: 1

   * - Sink ladder's first section
     - Corner
     - THD (%)
     - Top's third harmonic (%)
     - Port input (mV)
   * - 40 kOhm
     - slow
     - 1.31
     - 0.48
     - 23.09
   * - 40 kOhm
     - fast
     - 1.35
     - 0.71
     - 25.63
   * - 20 kOhm
     - slow
     - 1.49
     - 0.56
     - 24.13
   * - 20 kOhm
     - fast
     - 1.51
     - 0.88
     - 26.64

With 20 kOhm every port input is back at or above the landed, for
0.15 points of THD and 0.2 points of third harmonic. The tail still fell
to 0.12 V at slow (drive deck), so the gates were raised to 0.55 vdd, from
a divider of 4.4 MOhm (0.4 uA). That design (commit f8dce8a) gave the
figures below on the sweep bench (signoff sim at each corner, trimmed as
the bench trims).

.. list-table::
   :header-rows: 1

   * - Corner
     - THD (%)
     - Top's third harmonic (%)
     - Port input (mV)
     - Linearity (%)
   * - tt
     - 1.51
     - 0.66
     - 25.32
     - 0.90
   * - slow
     - 1.49
     - 0.58
     - 24.06
     - 0.90
   * - fast
     - 1.49
     - 0.86
     - 26.55
     - 0.95

The supply bench read 242.6 uA at tt, the model bench 51.45 dB of S/N at
fast, and the crossings (sweep bench, no mismatch) 1.96% of THD and
20.68 mV of port input with fast transistors and slow passives, 1.60%
and 29.55 mV with slow transistors and fast passives, and 1.58% and
26.18 mV at ff, 70 C and 1.62 V with passives low. It failed the quiet
bench (section 1.26).

1.26 Quiet input with one shared tail
-------------------------------------

With the delay stage of section 1.25, the quiet bench at the slow corner
read 518 mV, and 3.6 to 627 mV over six mismatch samples (signoff sim of
the quiet bench at slow with 6 samples). The kick grew into an oscillation
at 1.26 MHz with 36 uA peak-to-peak in the vss pin, and the same deck with
the vss pin's impedance removed read 0.0052 mV (hand runs of the bench's
deck). When the chain is not limiting, the stage gives the sink's path
about 23 dB of small-signal gain, and the interstage high-pass corners
near 0.8 MHz pass 1.26 MHz, so the top's swing into R1 and R2 closed the
loop through vss. Matching dummy sections on lim_n and on late_p read
518 mV again. Bias resistors of 110 kOhm at the stage's gates, a 3 MHz
high-pass, read 0.0117 mV, but the top's third harmonic returned to 1.70%
at fast and the port input fell to 23.65 mV (drive deck).

The pair's tail was then split into one 4-finger tail a side, with a MIM
capacitor between the sources, so that the pair has no differential gain
at low frequencies. The capacitor's lead at the IF shortens the delay,
and the figures below were read at fast (drive deck) and at slow (quiet
deck, nominal devices).

.. list-table::
   :header-rows: 1

   * - Source capacitor
     - Load capacitor (um wide)
     - Sink ladder's first section
     - Top's third harmonic, fast (%)
     - Port input, fast (mV)
     - Quiet, slow (mV)
   * - 1 pF
     - 6.2
     - 20 kOhm
     - 1.40
     - 27.78
     - 0.0083
   * - 2 pF
     - 6.2
     - 20 kOhm
     - 1.14
     - 27.34
     - 0.0109
   * - 4 pF
     - 6.2
     - 20 kOhm
     - 1.01
     - 27.07
     - 0.251
   * - 2 pF
     - 9.2
     - 20 kOhm
     - 0.91
     - 25.51
     - not run
   * - 2 pF
     - 7.7
     - 20 kOhm
     - 1.00
     - 26.22 (hand sweep)
     - not run

At 4 pF the quiet figure rose 23 times, too close to a loop, and a slower
load took the port input at fast below the landed 26.19 mV. The hand
sweep of the 7.7 um load gave 1.72% of THD at fast and 1.45% at slow, and
of the 6.2 um load 1.81% at fast, 1.58% at slow and 1.59% at tt (code 17).
The 2 pF capacitor with the 6.2 um load was kept, because its port input
at fast, 27.17 mV, holds the crossing with fast transistors and slow
passives above 20 mV.

1.27 Sink's return capacitor
----------------------------

xcg was 48 PMOS fingers of 10 um by 10 um. The models hold no channel
resistance (acnqsmod and trnqsmod are zero), and the design review,
finding 32, estimates about 113 Ohm of it at slow in series with the
sink's degeneration. It is now 240 fingers of 10 um by 2 um, the same gate
area, for which the same estimate gives about 5 Ohm. AC runs of the
capacitor alone at its gate level under the tool's settings read 35.6 pF
at tt, 33.6 pF at slow and 36.2 pF at fast (35.2, 33.1 and 35.8 pF for
the landed fingers). The sink's current, read through a 0 V source in
series with its mirror in the drive deck, is 59.6 uA at tt, 61.7 uA at
slow and 57.8 uA at fast. The landed cell read 61.6 uA at slow in the
same deck, not the 72 uA that finding 32 gives. In the drive deck at
fast, the new fingers moved the top by 0.02 mV against the landed ones.

1.28 Sign-off runs of the chosen drive
--------------------------------------

The chosen drive is that of commit a8c4799. Its cells gave the figures
below on the sweep bench (signoff sim signoff/neper_quad.toml sweep at each
corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - THD (%)
     - H2 (%)
     - H3 (%)
     - Top's third harmonic (%)
     - Port input (mV)
     - Port margin
     - Linearity (%)
     - Trim code
   * - tt
     - 1.73
     - 1.72
     - 0.19
     - 0.78
     - 25.85
     - 6.24
     - 1.03
     - 16
   * - slow
     - 1.58
     - 1.55
     - 0.33
     - 0.64
     - 24.49
     - 7.79
     - 0.97
     - 24
   * - fast
     - 1.81
     - 1.80
     - 0.18
     - 1.12
     - 27.17
     - 5.03
     - 1.11
     - 7

The sweep was monotonic at every corner. The crossings gave the figures
below (signoff sim signoff/macro/crossings.toml sweep, no mismatch).

.. list-table::
   :header-rows: 1

   * - Crossing
     - THD (%)
     - Top's third harmonic (%)
     - Port input (mV)
     - Port margin
     - Linearity (%)
   * - fast_low
     - 1.87
     - 1.09
     - 26.77
     - 4.93
     - 1.15
   * - slow_passives_low
     - 1.90
     - 1.52
     - 30.05
     - 5.90
     - 1.10
   * - fast_passives_high
     - 1.99
     - 0.50
     - 21.19
     - 6.61
     - 1.28
   * - slow_hot
     - 1.96
     - 1.22
     - 29.10
     - 4.58
     - 1.20
   * - slow_high
     - 1.69
     - 0.70
     - 24.85
     - 7.96
     - 1.01

The other benches gave the figures below, each from signoff sim
signoff/neper_quad.toml at the corners named.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Corners
     - Result
   * - supply
     - idd_ua
     - tt
     - 242.6 uA
   * - model
     - snr_db
     - tt, slow, fast
     - 52.56, 53.37, 51.58 dB
   * - quiet
     - quiet_mv
     - tt, and 6 mismatch samples
     - 0.0012 mV, 0.0008 to 0.0014 mV
   * - quiet
     - quiet_mv
     - slow, and 6 mismatch samples
     - 0.0109 mV, 0.0069 to 0.0202 mV
   * - limiter
     - level_2mv_db
     - tt, slow, fast
     - -0.09 to -0.74 dB, worst at fast
   * - buffer
     - phase_margin_deg
     - tt
     - 95.3 degrees
   * - centre
     - error_khz, 6 mismatch samples
     - tt, slow, fast
     - at most 0.80, 3.42 and 4.57 kHz

In these runs the buffer bench ran at tt alone and the crossings ran the
sweep bench alone, without mismatch. The whole sign-off run of .ci/run on
commit a1e2bf4, whose table is in README.md, section 1, then met every row
at tt, slow and fast with this drive. The Monte Carlo of the trim was not
run on it.

The top's second harmonic rose from 3.8 to 4.5% to 8.4 to 9.5% (sweep
bench), because the push-pull cancels even harmonics only with its gates
in antiphase, and they now sit 140 degrees apart. The static THD stays
below the landed at every corner and crossing.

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

2.4 Unsettled steps
-------------------

Each 4 us step of the old staircases was averaged over its last 1.5 us
while the audio output still settled, so a straight discriminator read 0.8
to 1% of linearity. A 400 kHz buffer input pole was tried to shorten the
steps, but its response overshot and still held 0.09 mV after 6 us, so the
pole stays near 200 kHz. The first settling run, with steps of 8.5 us from
power-on and 6 us after a step, differed from one of steps three times as
long by 0.29% of span at typical and 0.56% at the slow corner, against
0.1%, because the 820 kOhm reference of the buffer settled in about 8 us
(section 1.11), and at the fast corner by 1.49%, because the trim landed
one code away. With the 80 kOhm reference, a hand run of the whole macro
at typical settled to 0.03 mV in 9 to 10 us from power-on, and to 0.06 mV
in 7 us after a code step or a 25 kHz step. With steps of 10 us and 7 us,
the settling run agreed within 0.099% at typical and 0.082% at the fast
corner, but differed by 0.22% at the slow corner, where the last steps,
closest to the resonator's parallel resonance, settle more slowly: 0.42 mV
was still missing after 7 us at 10.775 MHz and 0.035 mV after 9 us (the
slow corner's long sweep with its output written out). The steps are
now 9 us from power-on, 6 us after a code step, 7 us after the centre
runs' 25 kHz step and 8.5 us after a step of the sweep, each averaged over
its last 1 us, and make settling runs the long sweep at the code that the
usual sweep chose.

2.5 Quiet-input kick
--------------------

The first slow-corner quiet runs with mismatch read 1.5 to 11.6 mV (whole
sign-off run of the drawn core). A 1 mV kick drives every stage into
limiting, and the coupling capacitors then take about 9 us to recover, so
the window caught the recovery rather than any oscillation. The kick is
now 10 uV, in the chain's linear range, and the six samples read 0.005 to
0.024 mV from 5.5 to 7.5 us after it (signoff sim of the quiet bench at
the slow corner). A shorter run that read 2.5 to 4.5 us after the kick,
tried to save CPU time, read up to 0.86 mV of the start-up's own tail at
the slow corner with mismatch (.ci/run on commit 1abbc56), so the bench
keeps the longer run.

2.6 Audio in the comparator run
-------------------------------

The comparator run of the model bench steps the port phase every 1.5 us.
The Gilbert output settles within 0.3% of its range in that time, but the
buffer's low-pass and output load need about 4 us, and against steps twice
as long its audio output was off by up to 29 mV at tt and 36 mV at slow
(block runs of the comparator at every corner, steps of 1.5 and 3 us). The
model reads the Gilbert output only, and takes the buffer from its own
block runs (a DC sweep and an AC run against the voltage at its pins), so
the comparator run stays short.

2.7 Third harmonic at the crossings
-----------------------------------

The crossing run on commit 53a6fbd (make crossings, README.md, section 4)
met every binding row at every crossing, and port_level and port_input
with mismatch at ss, 70 C and 1.62 V with passives low, but the top's
third harmonic read 2.20% at ss, -20 C, 1.62 V with passives low and
2.02% on one of six mismatch samples at ss and 70 C. The NMOS-gate shunts
follow the transistors' corner and the ladder resistors the passives', so
where the crossings set the two against each other the ladders' poles move
by about 18%, as the MIM shunts did at the main corners (section 1.17).
The same run read the lesser port input at 20.6 mV at ff with passives
high, so a larger top shunt or a fourth section, which would take the
harmonic under 2% there, would take that input under the 20 mV row. The
discriminator's linearity, which the harmonic row stands for, stayed
within 1.8% at every crossing. Both rows are listed in signoff/pending.

2.8 Runner time-out in the settling check
-----------------------------------------

The settling check stretches every step of the sweep three times. On the
push-pull drive its slow corner's long sweep passed the ngspice runner's
fixed 900 s time-out and the check stopped without a figure (make settling
on commit 1d1cad8). The time-out now scales with the same stretch factor,
and the corner, run again alone, agreed within 0.0769% of span.

2.9 Start of the FM tone's record
---------------------------------

The tone bench (python/nq/tone.py) reads the last whole period of the
tone from a record that tran starts writing after the settling time. A
shortened run of its deck at tt (a 20 kHz tone after 30 us, on the cells
of commit 6fd7afc) stopped with "record spans 4.99999e-05 s, less than one
period", because the first saved point falls just after the start given
to tran. The deck now starts the record 2 us early. The same record, read
again, gave 2.29% of THD at that tone (H2 2.09%, H3 0.92%).

2.10 Noise check without the trim code
--------------------------------------

The first make noisecheck on commit a1e2bf4 ran its six transients at tt
and fast and then stopped with "simulate() missing 1 required positional
argument: 'code'". The block runs had begun to take the trim code, for
which the comparator run carries the top's harmonics, while the noise
check still called them without it, and no test covered that call. The
noise check now runs its trim search first and builds the model for the
code that its transients run at (commit 3bccd19), with a test that the
code is passed through. The run again on that commit is in README.md,
section 4.

3. Run time
===========

3.1 Extracted core
------------------

Simulated from the sign-off tool's own capacitance extraction (605 devices
and 1652 capacitors, most under 0.1 fF), the supply bench's 4 us
whole-macro transient at typical took 35.6 s of CPU against 19 s with the
schematic core (signoff sim of that bench). Most of the increase came from
the small coupling capacitors, which fill in the matrix: in hand runs of
the same deck shortened to 2 us, ngspice alone took 8.5 s without them and
14.7 s with them. The project's own extraction (layout/extract.tcl) merges
parallel fingers and drops couplings under 0.25 fF, which keeps 97% of the
wiring capacitance (sum of the extracted capacitors), and ngspice alone
then took 16.3 s for the 4 us run.

3.2 Decoder in the whole-macro runs
-----------------------------------

The decoder's kit-cell netlist held half of the macro's MOSFETs. In hand
runs of the supply bench's deck shortened to 2 us at typical, ngspice took
8.6 s with it and 5.6 s with its lines held by the pins, so about a third
of a whole-macro transient. The code is static or steps once in a run, so
the decoder now runs as its RTL in Icarus under ngspice's d_cosim, and its
lines leave through 1 kOhm. Later repeats of these runs on this machine
scattered by up to a third, and they put the RTL between the two, at 5.9
to 8.7 s, mostly the cost of XSPICE's event handling and input bridge. The
synthesised gates are left to the decoder's own bench and flow, which
signoff/pending lists.

3.3 CPU time of CI
------------------

The first .ci/run on a fresh clone with the drawn core (commit 05f398f)
took 4808 s of CPU, user plus sys, against 4500 s. Each staircase step now
has the length that its kind needs (section 2.4) instead of the longest,
the centre bench leaves out the search's confirmation run at the slow and
fast corners, where no row reads its residual (the code does not depend
on it), and the limiter bench's runs are 4 us instead of 5 us. The next
fresh-clone run took 3620 s (commit 1abbc56), and 3845 s once the quiet
bench went back to its longer run (commit 7800a01). The last run, on
commit 3be7aff with the same benches, took 4027 s, which shows how far the
same work scatters on this machine.


3.4 CPU time with the model
---------------------------

The first fresh-clone .ci/run with the model, the decoder's benches and
their faults (commit 8d93432) took 5851 s of CPU, user plus sys, against
6000 s: the model bench cost about 200 s a corner, and its fault reruns it
at every corner. The model's slope is now read on two steps 50 kHz apart
instead of three 25 kHz apart, and its limiter run starts at 2 mV instead
of 1 mV, where the longest settling step was. The next run is recorded in
README.md, section 4.

3.5 CPU time with the push-pull drive
-------------------------------------

The fresh-clone .ci/run on commit 24caf75 took 7,791 s of CPU, user plus
sys, on a machine on which the class-A drive's supply deck took 19.1 s
and the push-pull drive's 22.0 s (README.md, section 4). A hand run of the
push-pull supply deck with the NMOS-gate capacitors of the ladders and
the last limiter load replaced by linear capacitors of the same value
took 18.2 s against 21.3 s, so those devices cost about 15% of every
whole-macro microsecond. They stay, because they halve the ladders'
corner spread (section 1.17). The model bench now runs the product's
trim search, one 15 us transient a corner, and the buffer fault reruns
it. Measured against the earlier machine through the class-A deck, the
run corresponds to about 4,700 s there.

4. Model
========

The figures below come from the model bench, `signoff sim
signoff/neper_quad.toml model --corner C`, on the cells as they stood then.

4.1 Quiescent Gilbert cell in the audio noise
---------------------------------------------

The first noise estimate took the audio band's own noise from a .noise run
of the core and buffer with no signal. There the Gilbert quad sits
balanced and passes the 1/f noise of its four devices straight to the
output (a per-device noise summary at 1 kHz put them first, each about
five times the buffer's input pair), and the model read 37.8 dB of S/N at
tt. In use the quad and the lower pair switch, their low-frequency noise
is chopped to the carrier, and their noise at the crossings is counted as
the ports' jitter. The direct term now comes from the buffer driven through
the Gilbert cell's two 20 kOhm loads, which gave 24 uV in the audio band
at tt against 104 uV before.

4.2 Jitter from compressed edges
--------------------------------

The jitter of each zero-crossing stage was first taken as its output noise
over the slope of its output edge in the block transient. The limiter's
output edge (22.9 V/us at tt) is compressed by its later stages, so its
first stage's noise, amplified by the full small-signal gain, was counted
against a slope that the first stage never sees, and the ports' third
stages limit as well. The per-device summary of the port noise
at 10.7 MHz put the LO port's input pair at 78% of the output noise power.
The crossing slope is now the signal's own through the small-signal gain
that .noise reports, and the limiter's noise is read at its first stage's
output, which is still linear at 10 mV. The limiter's share fell from
110 uV to 8 uV in the audio band at tt.

4.3 S/N short of its stretch row
--------------------------------

The model estimated 41.5 dB of S/N at tt, 40.5 dB at slow and 42.3 dB at
fast (model bench in .ci/run on commit 8d93432), against the stretch row's
50 dB. The ports' jitter set it: the port amplifiers' inputs were 7.7 mV
peak at tt (5.8 mV at slow), where the plan expected 15 to 25 mV, because
the bridge top carried 17 mV rather than 30 to 50 mV, and their first
pairs (10 um by 0.5 um at 3.4 uA a side) are the largest noise source.
Each doubling of the port input level is worth 6 dB of the ports' share.
The push-pull drive (sections 1.15 to 1.19) raised the lesser port input
to 22 mV or more at every corner and band edge, and the row is now met at
every corner with at least 1 dB to spare (README.md, section 1).

4.4 Comparator range and the buffer fault
-----------------------------------------

The comparator run first covered a set phase of 42 to 138 degrees. With
the planted buffer fault (tests/faults/buffer_feedback_decade.patch) the
offset grows tenfold, the model trims the output to zero at code 9, and the
75 kHz deviation then swings the port phase from 63 to 130 degrees, past
the run's end, so the model stopped with an error instead of reading THD.
The run then covered 30 to 150 degrees in eleven steps. A model bench at
tt on a patched copy read 30.4% THD, and in .ci/run on commit 0680934 the
fault read 27.0 to 41.4% over the corners. Once the model also read THD
5 kHz either side of the trimmed centre, the fault's port phase at the
slow corner reached 143.7 degrees against the run's 142.0 (.ci/run on
commit eac00de), and the bench stopped there, so the fault run had no
value at that corner. The run now covers 18 to 162 degrees in thirteen
steps.

4.5 Transient check of the port noise
-------------------------------------

ngspice's devices are silent in transient, so the model's port terms were
checked once against whole-macro transients at tt (make noisecheck,
python/nq/noisecheck.py, on commit 53a6fbd). A seeded Gaussian source in
series with each port amplifier's input coupling carries the amplifiers'
input-referred density from their own .noise run (34.6 nV per root hertz
at 10.7 MHz for both ports) up to 104 MHz, where their output density has
fallen 30 dB, sampled every 4.8 ns. Five runs with the sources and one
without, each 125 us after 9 us of start-up at 10 mV and 10.700 MHz at the
searched code 17, were read as the output's mean density over 8 to 64 kHz,
40 independent bins with a spread of 0.64 dB. The audio band itself is too
narrow for records of this length, and the buffer's response over those
bins lies 0.2 dB below its audio-band level. The transients gave 41.1 uV
of port noise in the audio band and the model's LO and RF terms 39.0 uV
together, 0.45 dB apart. The quiet run's own floor was 1.2 uV. The check
took 4,034 s of CPU and 36 minutes on this machine with two runs at once.

That run only printed whether the two agreed, and its rows were printed
stretch rows, so a transient 3 dB above the model would have ended the
bench without an error. The check now fails where the two differ by more
than 1 dB plus twice the transient figure's spread, which came to 2.28 dB
for that run's spread of 0.64 dB, so the run on commit 53a6fbd lies
1.83 dB inside it (worked out from the figures that it printed, not
simulated again). The bench prints the allowance as allowed_db and the
margin as agree_margin_db, which a row of its configuration holds at 0 or
more, and exits with an error after printing its figures where the margin
is negative. It runs at tt and fast side by side, because S/N is least at
fast. There the port amplifiers' output density falls 30 dB by 127 MHz,
so the sources are sampled every 3.9 ns and carry 39.9 nV per root hertz
at 10.7 MHz for both ports (the two port noise runs alone at fast, on the
cells of commit 6fd7afc). On the drive of section 1.20 (make noisecheck on
commit 3bccd19) the transients read 41.1 uV at tt and 42.0 uV at fast
against the model's 37.4 uV, 0.82 and 1.00 dB apart within an allowance
of 2.28 dB.

The density had to be placed where .noise refers it. The model's port
terms refer their input noise to the bridge top, which drives both
ports, and at the top it reads 65 and 69 nV per root hertz. Placed at
each coupling instead, the top's figure would have injected 5.5 dB too
much, so the check takes the density of a second .noise run with the
series source as its input.

4.6 S/N at the crossings
------------------------

At fast the model's port terms scale with the port input while the
limiter's and the buffer's do not, so the crossing with the least port
input can fall under the 50 dB of the stretch row while the three corners
meet it. The crossings now run the model bench without mismatch, with S/N
as a stretch row and the model's THD as a binding row, and the sweep
bench's static S-curve THD is held at 3% at every crossing and on the six
mismatch samples at slow_hot. The model bench was run at one crossing,
ff, 70 C, 1.98 V with passives high (`signoff sim
signoff/macro/crossings.toml model --corner fast_passives_high`, on the
cells of commit 6fd7afc). It took 315 s of CPU and 5.5 minutes on an
8-core machine that other jobs shared. Its figures are given below.

============================================  =========
Figure                                        Value
============================================  =========
S/N                                           50.71 dB
THD, model                                    1.72%
THD of the transistors' S-curve at 31 mV      1.84%
THD gap                                       0.12 points
slope error                                   3.76%
AM rejection                                  72.5 dB
LO port noise                                 42.8 uV
RF port noise                                 45.7 uV
limiter noise                                 10.5 uV
direct noise                                  26.9 uV
trim code                                     30
============================================  =========

The design review, finding 31, estimated about 49.8 dB for this crossing
by scaling the fast corner's port terms to its 20.6 mV of port input. The
model reads 50.7 dB, 0.7 dB above the row, on the cells of commit
6fd7afc. With the drive of section 1.20, make crossings on commit a1e2bf4
ran the model bench at all five crossings and read 50.8 dB at
fast_passives_high and 51.3 dB or more at the others (README.md,
section 4).

4.7 Pure sines in the comparator run
------------------------------------

The model's bridge top was a pure fundamental, and its comparator run
drove both ports with pure sines. The transistors' top carries the drive's
second and third harmonics (4.2% and 1.6% of the fundamental at 10.700 MHz
and the fast corner). The bridge passes the third to the RF port with a
nearly fixed transfer (0.48 at -149 degrees against the top at 32 MHz, in
the model's bridge from the bridge block run at fast, code 7), while the
port's fundamental turns across the band, so the RF crossings move by an
even function of frequency. The model bench
at fast on commit 6fd7afc read 1.83% of model THD against 3.05% from the
transistors' own S-curve at the trimmed code, a gap of 1.21 points, with
the slope within 1.4%.

The limiter block run now records the top's second and third harmonics as
complex shares of its fundamental at 10.625, 10.700 and 10.775 MHz and
31 mV. The centre is read on the staircase's own 31 mV step, and each band
edge on a frequency step of 3.5 us added after the staircase. The model
bench runs the trim search first, and the comparator run is then built for
the code it found. Each step of that run stands for the frequency at which
the trimmed bridge gives the step's port phase, predicted from the run's
sources through the 100 Ohm drive resistors into the core. At that
frequency the shares are set on the top's fundamental and carried to res
by tap B's transfer at 2f and 3f, and the sources are raised by the drop
across the drive resistors. The port amplifiers' partial limiting then
acts on the harmonics in the run itself. A run whose harmonics are zero is
the earlier pure-sine deck exactly.

The model bench then gave the figures below (`signoff sim
signoff/neper_quad.toml model --corner C` on commit dd17368, tt and slow
side by side, then fast).

==========  ==========  =================  ==========  ==============
Corner      Model THD   Transistor THD     Gap         Slope error
==========  ==========  =================  ==========  ==============
tt          2.21%       2.17%              0.04 pts    1.74%
slow        1.70%       1.66%              0.04 pts    1.26%
fast        2.99%       3.05%              0.06 pts    0.55%
==========  ==========  =================  ==========  ==============

S/N was 52.4, 53.3 and 51.3 dB and AM rejection 78.6, 74.7 and 83.2 dB at
tt, slow and fast. The binding THD row, judged on the model, then read
2.99% at fast against the specification's 3%, with almost no margin. On
the drive of section 1.20 it reads 1.70 to 1.99%, within 0.25 points of
the transistors' S-curve (.ci/run on commit a1e2bf4, README.md, section 1).

A frequency step sets the resonator ringing, and the top's shares take about
3 us to settle. In runs of the limiter block alone (cells of commit
6fd7afc), edge steps of 3.5 us agreed with steps of 9 us within 0.02% of the
fundamental and 0.5 degrees at fast and at slow, while steps of 1.5 us were
off by up to 0.15% and 5.4 degrees at fast. At fast the staircase's 31 mV
step agreed with a 9 us step at 10.700 MHz within 0.006% and 0.1 degrees, so
the centre needs no step of its own. The two edge steps add 7 us to the
limiter block run at every corner. Run by hand with the sign-off tool's
.spiceinit, that run's deck at fast took 63.8 s of CPU against 45.3 s
before, on a machine shared with other jobs, on which the supply bench's tt
deck took 17.3 s on the same day. The comparator run keeps its length,
and its deck at fast took 28.6 s of CPU against 26.4 s, the cost of the
harmonic terms in its two sources.

In the fast runs with and without the harmonics, the Gilbert output moved as
the harmonics' shift of the port inputs' zero crossings would move it
through ideal ports, times 0.60, with the same sign and shape across the
band. The model's known-answer test uses ports of that kind with the fast
corner's bridge and shares. There the measured third harmonic raises the THD
from 0.84% to 1.71%, and the same harmonic with its sign reversed lowers it
to 0.77%.

The model bench on a copy of commit dd17368 with the planted buffer fault
(tests/faults/buffer_feedback_decade.patch) read 29.6% of THD at slow, so
the comparator run built for the fault's trimmed code still reads THD and
the fault is caught there. Its other corners were not run with the fault.
