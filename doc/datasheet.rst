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
NMOS limiter drives a class-A source follower through an RC ladder that
takes out the square wave's harmonics. The follower drives a resistor
bridge. Two equal resistors, R1 and R2, form one arm, and the trimmed R3
with an off-chip ceramic resonator forms the other. Where the resonator's
reactance equals R3, the difference between the bridge taps lies at 90
degrees to the drive, and a frequency deviation turns it along a circle of
constant amplitude. Two identical port amplifiers re-limit both
differences, a Gilbert cell compares their phase, and an OTA buffer
low-pass filters the product into audio. R3 is a 5-bit segmented trim
array that spans plus and minus 20%, set once per die at 27 C and 1.8 V
by the production trim (section 5).

The macro draws 206 uA at 1.8 V and 27 C, limits fully at 2 mV peak, and
runs from 1.62 to 1.98 V and from -20 to 70 C. The bridge, the trim array,
both port amplifiers and the Gilbert cell are one drawn cell, nq_core,
which every whole-macro figure below simulates from its extraction.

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

Every figure holds over the conditions below. The three corners that the
sign-off runs are the typical one and the two extremes of process, supply,
temperature and passives.

======  =======  ========  =========  ======================
Corner  Process  vdd (V)   Temp (C)   Resistors, capacitors
======  =======  ========  =========  ======================
tt      tt       1.80      27         nominal
slow    ss       1.62      -20        high
fast    ff       1.98      70         low
======  =======  ========  =========  ======================

4. Electrical characteristics
=============================

RUNNAME

TABLE

Every transistor figure simulates the drawn core from its extraction
(capacitance only) and the other blocks from their schematics with
estimated wire loads. Typ is the tt corner, or the median of its mismatch
samples, and Min and Max span all three corners and every sample. The
centre-error rows hold six fixed-seed mismatch samples a corner, and the
quiet-input row with mismatch six samples at the slow corner.

The model figures come from a Python model of the whole macro
(python/nq/model.py) whose parameters are simulated at each corner by the
model bench: the limiter's compression and AM-to-PM, the bridge's
resistors and tap loads, the port amplifiers' delay against level, the
Gilbert cell's output against port phase, the buffer's static transfer
and poles, and noise densities from .noise. THD is read at 31 mV, 75 kHz
deviation and 1 kHz. AM rejection compares the tone of 30% AM at 1 kHz with
the tone of a 75 kHz deviation at 1 kHz, both at 10 mV at 10.700 MHz with
the model trimmed. S/N compares the tone of a 22.5 kHz deviation at 10 mV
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

The model and the transistors agree on the discriminator's slope: the
model bench runs one settled whole-macro staircase at code 15 (10.675 and
10.725 MHz) at each corner and compares the two slopes.

MODELTABLE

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

MCTEXT

6. Application information
==========================

6.1 Source impedance
--------------------

INPUTTEXT

6.2 Supply and ground impedance
-------------------------------

The macro allows at most 5 Ohm and 2 nH in each of vdd and vss between its
pins and the board's decoupling, with the IF source and the resonator
returned to the board ground. The quiet bench holds this case at typical
and, with six mismatch samples, at the slow corner (section 4, limiter
output with the input terminated and kicked). Hand runs of the same bench
at tt with 1 nH gave 0.0098 mV at 10 Ohm and 31 mV at 30 Ohm, far over the
row's 1 mV.

6.3 Resonator tolerance
-----------------------

REACHTEXT

7. Typical curves
=================

CURVES

8. Layout
=========

The drawn core, nq_core, is 160 um by 298 um (47,829 um2). The trim array,
R1 and R2 and the four bridge couplings lie at the bottom, the two port
amplifiers above them as mirror images, and the Gilbert cell on top.
doc/nq_core.png is written by `make picture`.

.. image:: nq_core.png

9. Open items
=============

PENDING
