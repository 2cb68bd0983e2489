==============================================================================
datasheet.rst  neper-quad FM IF limiter and quadrature discriminator
==============================================================================

neper-quad
==========

10.7 MHz FM IF limiter and bridge phase-shift quadrature discriminator, a
hard macro on SKY130 for the broadcast receiver of a wearable radio.

1. Description
==============

neper-quad takes the IF after the ceramic filter and returns the recovered
audio around a reference near the supply. A five-stage capacitor-coupled
NMOS limiter drives a push-pull source follower through two RC ladders,
one from each limiter output, that take out the square wave's harmonics.
The follower's gate takes lim_p's ladder. Its 60 uA sink's gate takes a
ladder fed from lim_n through a limiting delay stage, which lags by 66 to
75 degrees, so that the third harmonics of the two paths nearly cancel at
the bridge top. The follower drives a resistor bridge. Two equal resistors, R1 and R2, form one arm, and the trimmed R3
with an off-chip ceramic resonator forms the other. Where the resonator's
reactance equals R3, the difference between the bridge taps lies at 90
degrees to the drive, and a frequency deviation turns it along a circle of
constant amplitude. Two identical port amplifiers re-limit both
differences, a Gilbert cell compares their phase, and an OTA buffer
low-pass filters the product into audio. R3 is a 5-bit segmented trim
array that spans plus and minus 20%, set once per die at 27 C and 1.8 V
by the production trim (section 5).

The macro draws 243 uA at 1.8 V and 27 C, limits within 0.8 dB of its
large-signal level at 2 mV peak at the corners of section 3 (section 4),
and runs from 1.62 to 1.98 V and from -20 to 70 C. The bridge, the trim
array, both port amplifiers and the Gilbert cell are one drawn cell,
nq_core, which every whole-macro figure below simulates from its
extraction.

2. Pins
=======

The macro's pins are listed below, with the connection that every bench
uses.

=========  =========  ====================================  ==========================================
Pin        Direction  Function                              Bench connection
=========  =========  ====================================  ==========================================
vdd, vss   supply     1.62 to 1.98 V                        through 5 Ohm and 2 nH each in the quiet
                                                            bench, directly elsewhere
iref       input      1 uA bias current into the macro      1 uA source from vdd
if_in      input      IF after the ceramic filter           1 kOhm source, 1 mV to 100 mV peak
res        analog     bridge tap B, to the resonator        resonator model to vss: fs 10.45 MHz,
                                                            fp 10.95 MHz, C0 15 pF with pad, Q 300
code[4:0]  input      trim code, static, CMOS levels        through 1 kOhm
audio      output     recovered audio around audio_ref      10 pF to vss and 1 MOhm to audio_ref
audio_ref  output     audio reference                       10 pF to vss
=========  =========  ====================================  ==========================================

3. Operating conditions
=======================

The figures are given over the conditions below. The three corners that
the sign-off runs are the typical one and the two extremes of process,
supply, temperature and passives.

======  =======  ========  =========  ======================
Corner  Process  vdd (V)   Temp (C)   Resistors, capacitors
======  =======  ========  =========  ======================
tt      tt       1.80      27         nominal
slow    ss       1.62      -20        high
fast    ff       1.98      70         low
======  =======  ========  =========  ======================

4. Electrical characteristics
=============================

The table below was written by python/nq/characteristics.py from
spec/values.csv of `signoff run signoff/neper_quad.toml`, run by .ci/run
with CI=true and an empty HOME on a fresh clone of commit a1e2bf4. Its
Source column tells the model's figures, the decoder's RTL and routed
gates, and the transistor runs apart.

======================================================================================================  ========  =======  ========  ========  ======  ============
Parameter                                                                                               Min       Typ      Max       Limit     Unit    Source
======================================================================================================  ========  =======  ========  ========  ======  ============
Supply current at 1.8 V, 27 C, typical                                                                  242.6     242.6    242.6     <= 270    uA      transistors
Limiter output for 2 mV peak at 10.7 MHz, relative to its large-signal level                            -0.7356   -0.1762  -0.08514  >= -3     dB      transistors
Audio buffer phase margin                                                                               93.17     95.29    96.03     >= 55     deg     transistors
Discriminator DC output from a best-fit line over 10.625 to 10.775 MHz, after trim, as a share of span  0.9741    1.032    1.108     <= 3      %       transistors
Centre error after one trim at 27 C and 1.8 V, with mismatch                                            0.06207   0.4727   4.57      <= 15     kHz     transistors
Centre error before trim, at the nominal code 15, reported only (stretch)                               0.5987    2.982    15.52     reported  kHz     transistors
Recovered-audio THD at 31 mV input, 75 kHz deviation, 1 kHz                                             1.695     1.987    1.987     <= 3      %       model
AM rejection at 10 mV input with 30% AM                                                                 75.35     80       88.99     >= 30     dB      model
Model against transistors on discriminator slope                                                        0.04183   0.328    1.124     <= 10     %       model
Static sweep of IF frequency over 10.625 to 10.775 MHz gives a monotonic DC output, typical             1         1        1         >= 1              transistors
Static sweep of IF frequency over 10.625 to 10.775 MHz gives a monotonic DC output, every corner        1         1        1         >= 1              transistors
S/N at 10 mV input and 22.5 kHz deviation, noise estimated from .noise (stretch)                        51.52     52.5     53.34     >= 50     dB      model
Limiter output for 1 mV peak at 10.7 MHz, relative to its large-signal level (stretch)                  -2.688    -0.5492  -0.2111   >= -3     dB      transistors
Self-checking bench of the trim decoder against its model                                               0         0        0         <= 0              RTL
Unknown outputs of the trim decoder in the Icarus reset test                                            0         0        0         <= 0              RTL
Routing and DRC violations of the decoder after the stock OpenROAD flow                                 0         0        0         <= 0              routed gates
Worst slack of the decoder at the slow corner with 5% derate                                            1.323     1.323    1.323     >= 0      ns      routed gates
Worst slack of the decoder at the fast corner with 5% derate                                            0.4752    0.4752   0.4752    >= 0      ns      routed gates
Port amplifier output, peak differential, as a multiple of 2nUT                                         5.032     6.244    7.787     >= 3              transistors
Port amplifier input, peak differential, the lesser of both ports                                       24.49     25.85    27.17     >= 20     mV      transistors
Third harmonic at the bridge top, share of the fundamental                                              0.6357    0.7764   1.118     <= 1.5    %       transistors
THD of the static S-curve, fitted to degree 4 and driven by a 75 kHz sine, on the transistors           1.584     1.731    1.809     <= 2.5    %       transistors
Model THD against the transistors' static S-curve THD at 31 mV, at the trimmed code                     0.1068    0.2545   0.2545    <= 0.5    points  model
Limiter output, peak, with the input terminated and kicked, through a real supply                       0.00121   0.00121  0.00121   <= 1      mV      transistors
Limiter output, peak, with the input terminated and kicked, through a real supply, with mismatch        0.006939           0.02019   <= 1      mV      transistors
======================================================================================================  ========  =======  ========  ========  ======  ============

Where a transistor run includes the drawn core, it is simulated from its
extraction (capacitance only), and the other blocks from their schematics
with estimated wire loads. Typ is the tt corner, or the median of its mismatch
samples, and Min and Max span all three corners and every sample. The
centre-error rows hold six fixed-seed mismatch samples a corner, and the
quiet-input row with mismatch six samples at the slow corner.

The model figures come from a Python model of the whole macro
(python/nq/model.py) whose parameters are simulated at each corner by the
model bench: the limiter's compression and AM-to-PM, the bridge's
resistors and tap loads, the port amplifiers' delay against level, the
Gilbert cell's output against port phase with the top's second and third
harmonics carried through the bridge to both ports, the buffer's static
transfer and poles, and noise densities from .noise. THD is read at 31 mV, 75 kHz
deviation and 1 kHz. AM rejection compares the tone of 30% AM at 1 kHz with
the tone of a 75 kHz deviation at 1 kHz, both at 10 mV at 10.700 MHz. Both
are read at the code that the product's own search chooses at 27 C and
1.8 V on that corner's process and passives, which the model bench runs
as whole-macro simulations before the model. S/N compares the tone of a 22.5 kHz deviation at 10 mV
with the noise in 20 Hz to 15 kHz, unweighted and without de-emphasis.

The S/N figure is an estimate from .noise at the quiescent operating point,
as ngspice has no periodic noise analysis. The port amplifiers, the
limiter and the Gilbert cell act on zero crossings, so noise anywhere in
their bandwidth moves the crossings. The model turns the output noise of
each port amplifier and of the limiter's first stage into timing jitter at
the crossings, with the crossing slope of the signal through the
small-signal gain, and folds it into the audio band from every odd
harmonic of the carrier, from both sides: noise near an even harmonic or
near DC moves the rising and falling crossings apart, which changes the
duty cycle and not the phase. The limiter's jitter is common to both ports
and reaches the audio only through the bridge's delay difference. The
buffer's own noise behind the Gilbert loads is added directly.

The model and the transistors are compared on two figures. The model
bench runs a settled seven-point whole-macro sweep at 31 mV at the
searched code at each corner. Its secant over 10.675 to 10.725 MHz is
compared with the model's slope, and the THD of its static S-curve (the
seven points fitted by a polynomial of degree 4 and driven by a 75 kHz
sine) with the model's THD. A 1 kHz tone is slow against every settling
time of the discriminator, so the audio follows the static S-curve
(the whole-macro FM transients below agree with it).

The model bench also prints the figures below at each corner, from the
same CI run. THD either side is read with the carrier 5 kHz above and
below the centre that the searched code gives at the corner, the size of
the largest centre error after trim measured so far. The noise rows are
the audio-band output noise, in 20 Hz to 15 kHz, of each source that the
S/N figure adds. The model bench stops with an error unless a lone poly
resistor's .noise density lies within 0.8 to 1.25 of 4kTR at the corner,
and every run of the CI run passed that check.

=============================================  ==========  ==========  ==========
Figure                                         tt          slow        fast
=============================================  ==========  ==========  ==========
Trim code from the search at 27 C and 1.8 V    16          24          7
Code that centres the model at the corner      17          23          9
Trimmed centre against 10.700 MHz (kHz)        +1.20       -1.45       +2.96
THD, transistors' static S-curve (%)           1.73        1.59        1.82
THD, model's static S-curve (%)                1.99        1.70        1.96
THD 5 kHz above the trimmed centre (%)         1.78        1.57        1.75
THD 5 kHz below the trimmed centre (%)         2.10        1.91        2.01
Top's third harmonic at 10.700 MHz (%)         0.72        0.59        0.97
Top's second harmonic at 10.700 MHz (%)        7.97        8.06        7.67
Slope, model (mV/kHz)                          -1.203      -1.288      -1.083
Slope, transistors (mV/kHz)                    -1.207      -1.302      -1.082
AM rejection 15 kHz off centre (dB)            80.0        75.3        90.4
Noise, LO port jitter (uV rms)                 25.7        25.0        25.8
Noise, RF port jitter (uV rms)                 27.2        26.6        27.1
Noise, limiter jitter (uV rms)                 8.1         7.0         9.0
Noise, buffer and Gilbert loads (uV rms)       24.4        23.7        24.8
=============================================  ==========  ==========  ==========

Whole-macro FM transients of 1.15 ms at 31 mV, 75 kHz deviation and
1 kHz, at the searched code (`make thd` on commit a1e2bf4), read 1.83% of
THD at tt and 1.88% at fast, against 1.73% and 1.82% from the
transistors' static S-curve and 1.99% and 1.96% from the model.

A transient check of the port terms, with seeded noise sources sized from
the port amplifiers' .noise density at both port inputs, read 41.1 uV in
the audio band at tt and 42.0 uV at fast against the model's 37.4 uV for
the same densities, 0.82 and 1.00 dB apart with a spread of 0.64 dB,
within the check's allowance of 1 dB plus twice the spread (`make
noisecheck` on commit 3bccd19, doc/failures.rst, section 4.5). With the
transient's port noise the S/N at fast would read about 50.8 dB.

5. Trim
=======

5.1 Search
----------

The trim is one search per die at 27 C and 1.8 V with an unmodulated
10.700 MHz input. The output at codes 15 and 23 gives a secant on the
logarithm of R3, the code nearest its zero is chosen, and a third
measurement at that code confirms it and gives the residual. A zero beyond
either end of the span stops at that end and says so. The production
command is given below, from a file of measured outputs or from the
whole-macro simulation.

.. code-block:: text

    PYTHONPATH=python python3 -m nq.production measured FILE --out TRIM
    signoff sim signoff/macro/montecarlo.toml production --corner tt

FILE holds one row per measurement, "code,freq_hz,output_v", with a header
line. The search needs codes 15 and 23 at 10.700 MHz, then the code that it
names, at 10.700 and 10.725 MHz for the residual in kHz. A missing, garbled
or out-of-range measurement stops it with an error, and nothing is
written.

5.2 Centre error after trim
---------------------------

The production command was run on 100 fixed-seed mismatch samples at tt
(seeds 1 to 100) by `make montecarlo`, each a whole-macro simulation of the
three-run search at 27 C and 1.8 V, on the cells and layout of commit
70825c2 with the trim and production code of commit 8d93432. Every sample
passed and none was pinned at an end of the span. The results are given
below, and the histogram is in section 7.

==================================  ============================================
Quantity                            Value
==================================  ============================================
Samples                             100, none failed
Mean centre error after trim        +0.042 kHz
Standard deviation                  0.459 kHz
Worst                               -0.839 kHz (sample 59), against 15 kHz
Codes chosen (code: samples)        12: 3, 13: 6, 14: 16, 15: 23, 16: 27, 17: 17,
                                    18: 7, 20: 1
==================================  ============================================

The Monte Carlo was made on the class-A drive and was not run again on
the push-pull drive. At every corner the centre error after the same
trim, with six mismatch samples a corner on the push-pull drive, is the
centre-error row of section 4.

6. Application information
==========================

6.1 Source impedance
--------------------

The IF input is a gate behind a coupling capacitor and 200 kOhm of bias, so
its impedance at 10.7 MHz is high. The run `signoff sim
signoff/macro/plots.toml input` (benches/input.sp, the limiter loaded by
the follower, on the cells of commit 53a6fbd) gave the values below.

======  =================  ===========  ============================
Corner  Impedance (kOhm)   Angle (deg)  Parallel form
======  =================  ===========  ============================
tt      174.2              -36.5        216.7 kOhm with 51 fF
slow    185.6              -37.4        233.6 kOhm with 49 fF
fast    162.4              -34.7        197.5 kOhm with 52 fF
======  =================  ===========  ============================

The input does not terminate the ceramic filter, so the filter's own
termination must be placed on the board. Every bench drives the input
from 1 kOhm. Computed from the impedance above, a 10 kOhm source would
lose 0.39 dB more than the 1 kOhm one at the fast corner, well inside the
limiter's 2.3 dB of margin at 2 mV there. Sources above 1 kOhm were not
simulated.

6.2 Supply and ground impedance
-------------------------------

The macro allows at most 5 Ohm and 2 nH in each of vdd and vss between its
pins and the board's decoupling, with the IF source and the resonator
returned to the board ground. The quiet bench holds this case at typical
and, with six mismatch samples, at the slow corner (section 4, limiter
output with the input terminated and kicked). Hand runs of the same bench
at tt with 1 nH, on the cells of commit 53a6fbd, gave 0.0017 mV at 10 Ohm
and 0.090 mV at 30 Ohm, against the row's 1 mV. The drive returns its IF
currents to vdd, because the limiter input is referred to vss, so the vss
pin's impedance matters more than vdd's.

6.3 Resonator tolerance
-----------------------

The trim absorbs an error of the resonator's frequency as long as a code
brings the bridge back to balance at 10.700 MHz when the die is trimmed,
at 27 C and 1.8 V. The model bench runs the product's search at those
conditions on each corner's process and passives, and carries the centre
from the balance that the search finds to codes 0 and 31 with the
model's shift per neper of R3, in the CI run of section 4. A resonator
whose reactance curve lies shifted by the amounts below, to first order,
is still centred by some code. A larger shift pins the code at an end and
leaves the excess as centre error.

======  ===============================  ==============================
Corner  Centre at codes 31 and 0 (kHz)   Resonator shift absorbed (kHz)
======  ===============================  ==============================
tt      -20.9 and +29.0                  -29.0 to +20.9
slow    -9.3 and +40.2                   -40.2 to +9.3
fast    -36.7 and +13.4                  -13.4 to +36.7
======  ===============================  ==============================

Over all three corners the trim absorbs a resonator shift from -13.4 to
+9.3 kHz. The passive corners use most of the span: the untrimmed centre
error at code 15 reached 15.1 kHz with mismatch (section 4), and the
crossing of ff with passives high chose code 30 (README.md, section 4).

The trim restores the centre alone. The THD, linearity and AM-rejection
figures of section 4 are for the nominal resonator. A resonator that lies
low costs THD even when it is trimmed, because the S-curve bends more as
10.700 MHz moves towards the resonator's parallel resonance. With every
inductance and capacitance of the bench resonator multiplied by 1.00187
(both resonances about 20 kHz low, Q kept), the sweep bench at tt chose
code 5 and centred the output within 0.11 mV. The THD of the transistors'
static S-curve at 75 kHz deviation then read 2.94%, above the 2.5% of the
project's transistor row and within 0.06 points of the specification's
3%, and the linearity 1.66%. With the nominal resonator the CI run of
section 4 read 1.73% and 1.03% at tt. The shifted run was `signoff sim
signoff/neper_quad.toml sweep --corner tt` on commit 9df9458, in a copy
whose benches/models/bvd_resonator.spice was scaled.

7. Typical curves
=================

The curves below are written by python/nq/plots.py through `make plots`.
The S-curve and the limiter's output come from whole-macro and limiter
runs at the three corners (signoff/macro/plots.toml, code 15), made on the
cells of commit 53a6fbd. The THD and S/N curves come from the model at tt
in the CI run of section 4, and the histogram from the Monte Carlo of
section 5.2, which was made on the class-A drive and was not run again.

The discriminator's S-curve over the band and beyond, at code 15 without
trim, is shown first. The dotted lines mark 10.625 and 10.775 MHz.

.. image:: scurve.png

The limiter's output, the peak fundamental of lim_p - lim_n, against the
input level from a 1 kOhm source is shown next.

.. image:: limiter.png

THD at 75 kHz deviation and S/N at 22.5 kHz deviation against input level,
from the model, are flat above 2 mV because the chain limits there.

.. image:: model_curves.png

The centre error after trim of the 100 Monte Carlo samples is shown last.

.. image:: centre_histogram.png

8. Layout
=========

The drawn core, nq_core, is 160 um by 298 um (47,829 um2, from the sign-off
run of signoff/nq_core.toml in the CI run of section 4). The trim array,
R1 and R2 and the four bridge couplings lie at the bottom, the two port
amplifiers above them as mirror images, and the Gilbert cell on top.
doc/nq_core.png is written by `make picture`.

.. image:: nq_core.png

9. Open items
=============

Every row of the specification and every project row is met at the three
corners, so signoff/pending holds no row. At the crossings that `make
crossings` runs outside CI (README.md, section 4), every row that the
crossings hold is met. The 1 mV stretch row, which the crossings do not
hold, is met at the three corners and fails at the crossing of fast
process, 1.62 V and 70 C with passives low. The Monte Carlo of the
production trim (section 5.2) was made on the class-A drive and has not
been run again on the present one, and the curves of section 7, but for
the model's, come from the cells of commit 53a6fbd.
