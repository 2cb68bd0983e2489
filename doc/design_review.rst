==============================================================================
design_review.rst  findings of the plan's design review
==============================================================================

1. Review
=========

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand and with a phasor model of the bridge, and
no circuit was simulated then. A second reading of the plan added the cases
of section 3, a review of the first cut as built added the findings of
section 4, a review of the built specification and of the second phase's
plan those of section 5, and a review of the push-pull drive those of
section 6. Each row below gives the failing case, its severity, the fix
that the design took, and the bench or test that now covers it. A cover that
is not built yet is listed in ``signoff/pending``. Figures in the fixes of
sections 2 and 3 come from the whole sign-off run on commit 21cf667, on the
schematic, and those of section 4 from the runs named in doc/failures.rst.

2. Findings of the first review
===============================

The findings and their covers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A 60 uA follower into the bridge reaches only 45 to 70 mV at the top in
       class A, so the Gilbert ports stay near linear and linearity and THD
       reach 8 to 16%.
     - high
     - Class-A follower, R1 = R2 = 5 kOhm, and two identical port
       amplifiers that re-limit top minus tap A and tap B minus tap A. The
       top reaches 13 to 21 mV peak over the corners, below the planned 30
       to 50 mV because the drive filter costs amplitude, so the port
       amplifiers have three stages, not two, and still give 3.8 times 2nUT
       or more.
     - rows function, linearity, port_level; sweep bench prints top_mv and
       port_lo_mv; thd row (pending, model not built)
   * - 2
     - The trim span was centred off R3n, so at res low code 0 reached only
       2.8 kHz beyond balance.
     - medium
     - R_base 1.242 R3n, units of 77.0 R3n, code 15 at R3n.
     - row centre_error with 6 samples a corner; trim search tests with
       targets beyond both ends (tests/test_trim.py)
   * - 3
     - The untrimmed error was reported at code 16, which is not R3n.
     - low
     - Untrimmed error at code 15.
     - row centre_error_untrimmed
   * - 4
     - The follower sink left saturation at ss, -20 C, 1.62 V.
     - medium
     - The follower gate sits 0.4 V below vdd on the last limiter stage's
       filtered drain, which leaves the sink about 0.5 V at that corner.
     - limiter bench loads the limiter with the follower and bridge at the
       slow corner; the crossings run (pending)
   * - 5
     - A shared bias line couples the follower's sink back into stage 1's
       tail and can close a loop of gain 5 to 20.
     - medium
     - The limiter tails have their own RC-filtered gate line in nq_bias.
     - row quiet_input (tt now, slow corner with mismatch pending)
   * - 6
     - A secant trim search fails when the target lies beyond the span.
     - medium
     - Two codes predict on the known trim law, a third confirms, and a
       pinned end is reported.
     - tests/test_trim.py
   * - 7
     - CI time passes 30 minutes.
     - medium
     - Three-run trim search, frequency staircases in one transient, locked
       rows judged once.
     - wall time of .ci/run, recorded in README.md
   * - 8
     - Harmonics of the bridge drive move the zero crossings, up to 3.8%
       of linearity for a 5% third harmonic at the top.
     - high
     - Low-pass drive: a 0.5 pF pole on the last limiter load and a
       three-section ladder to the follower gate. The top's third harmonic
       is 1.4 to 1.8% over the corners.
     - row top_harmonic; sweep bench prints top_h2_pct, top_h3_pct and
       gate_h3_pct

3. Cases of the second reading
==============================

The case below was found by reading the plan, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 9
     - The quiet-input run had ideal supply and ground, so it could not find
       an oscillation through the shared vss return, whose loop gain reaches
       about one at 5 Ohm.
     - high
     - The quiet bench feeds vdd and vss through 5 Ohm and 2 nH each, and
       returns the IF source and the resonator to the board ground.
     - row quiet_input

4. Findings of the review of the first cut
==========================================

The first cut was reviewed again as built, from its netlists, benches and
one whole-macro waveform. The findings and their covers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - Each 4 us staircase step was averaged while the audio output still
       settled, so a straight discriminator read 0.8 to 1% of linearity and
       the centre runs' slope read 9 to 13% low.
     - high
     - Steps of 9 us from power-on, 8.5 us after a step of the static
       sweep, 7 us after the centre runs' 25 kHz step and 6 us after a code
       step, averaged over their last 1 us.
     - make settling, which compares the sweep with one of steps three
       times as long (README.md, section 4); row linearity
   * - 11
     - .ci/run took 6,460 s of CPU and would not fit a 2-core machine once
       the core was extracted.
     - high
     - The core is simulated from the project's own extraction, with
       parallel fingers merged and couplings under 0.25 fF dropped. The
       decoder runs as its RTL under d_cosim. The trim search runs its
       first two codes in one transient and shares its confirmation with
       the corner run at typical; the centre bench leaves the confirmation
       out at the other corners, where no row reads it. The untrimmed error
       takes one more step of the corner run.
     - CPU time of .ci/run on a fresh clone, recorded in README.md
   * - 12
     - The buffer's offset at balance moved 11 mV/V with supply and 2.5 mV
       from 27 C to -20 C, up to 3.5 kHz of centre error.
     - medium
     - audio_ref hangs a fixed IR drop below vdd, one reference finger
       bleeds the standing current, and the input pair and mirror are
       longer. The drift from the trim conditions to each corner is about
       1 mV.
     - buffer bench figures offset_low_mv and offset_high_mv; row
       centre_error
   * - 13
     - top_harmonic and port_level were read at 10.700 MHz only, and the
       third harmonic rises at the lower band edge.
     - low
     - Both rows are read at 10.625, 10.700 and 10.775 MHz and the worst is
       judged. The read found 2.07% at the fast corner, and a 10 pF shunt
       at the top now holds it below the limit.
     - rows top_harmonic and port_level; tests/test_drive.py
   * - 14
     - The Gilbert tail sat near 50 mV at ss, -20 C and 1.62 V.
     - medium
     - The lower pair is biased at 0.55 vdd.
     - sweep and centre benches print gilbert_tail_v
   * - 15
     - No wire loads on the schematics; code 7 where code 15 was meant in
       the supply and quiet benches; the quiet run's impedance misquoted
       here; the port input range misquoted in nq_portamp; R1 and R2 in a
       width that the generator does not draw.
     - low
     - Wire loads on every block that is not drawn, the drawn core
       extracted; code 15 in both benches; the quiet row above corrected;
       the comment corrected; R1 and R2 2.85 um wide.
     - the cells and benches; LVS of the drawn core in signoff/nq_core.toml
   * - 16
     - Checked and found sound: the follower sink's 0.46 V, the limiter
       tails' 0.27 V and the OTA pair's 0.25 V at the slow corner, the port
       amplifiers' skew drift, the trim's reach and switch resistance, one
       mismatch draw for every run of a search, and the supply current.
     - none
     - No change was needed. The OTA was changed for finding 12 and keeps
       0.24 V of tail at ss, -20 C and 1.62 V (operating point of the
       buffer bench's circuit).
     - rows limiting_2mv, buffer_phase_margin, centre_error and
       supply_current; the crossing run of README.md, section 4

5. Findings of the review of the built specification
====================================================

The macro that met every binding row was reviewed again, from a
fresh-clone CI run, its netlists, benches, layout script and model, and
its second phase was reviewed as a plan before it was built. The findings
that the push-pull drive and the model's trim answer are listed below.
Figures in the fixes come from the runs named in doc/failures.rst,
sections 1.15 to 1.19, and from README.md, section 1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 17
     - The model judged THD and AM rejection at its own best code for each
       corner's supply and temperature, not at the code that the one trim
       at 27 C and 1.8 V gives the product. At the fast corner THD moved
       from 1.90% to 2.10% between the two codes.
     - medium
     - The model bench runs the same three-run search at 27 C and 1.8 V on
       its corner's process and passives and reads THD and AM rejection at
       that code. It also prints THD with the carrier 5 kHz either side of
       the trimmed centre, and computes the trim's reach from the search's
       balance at 27 C and 1.8 V.
     - rows thd and am_rejection; model bench figures thd_above_pct,
       thd_below_pct, trim_code and trim_reach_low_khz; tests/test_model.py
       (code hand-over, reach from the balance, off-centre THD) and
       tests/test_trim.py (balance handed on by the search)
   * - 18
     - Eight one-line changes to the model's parameter extraction, among
       them both signs of AM-to-PM and the drive level read from the wrong
       step, left every test passing.
     - medium
     - Known-answer tests of the limiter, comparator and buffer readers on
       synthetic waveform files, of from_blocks on a synthetic record with
       AM-to-PM in both signs, and of the limiter noise term and the group
       delay against hand values. Each of the eight changes, run on a copy,
       fails at least one of them.
     - tests/test_model.py, tests/test_blocks.py, tests/cases/blocks/readback
   * - 19
     - Comments gave currents from runs without the sign-off tool's
       settings: the follower at 60 uA where the sign-off simulated 50 uA,
       limiter tails of 16 uA where it simulated 12.8 uA.
     - low
     - The sink is now sixty-two reference fingers and carries 60 uA in the
       sign-off's runs, which the follower carries too. Every current,
       swing and gain in the cells' comments was restated from a whole-macro
       run at tt under the tool's settings.
     - row supply_current; the sweep bench's printed port inputs
   * - 20
     - The crossing of slow transistors at 70 C and 1.62 V with passives
       low, which holds the tightest port margin, was never run.
     - medium
     - The crossing joins make crossings with six mismatch samples on every
       row.
     - make crossings, recorded in README.md, section 4
   * - 21
     - The bridge drive lost 26 dB between the limiter and the port
       amplifiers, so the model's S/N was 40.5 to 42.3 dB against 50 dB.
     - high, for the stretch row
     - Push-pull drive (finding 25), NMOS-gate ladder shunts, the last
       limiter stage's swing raised, and the top shunt and the sink's IF
       current returned to vdd.
     - row snr at every corner; row port_input
   * - 25
     - A class-A follower held within half its bias gives about 33 mV at
       the band edge, and 20 mV of port input would give only 48.9 dB.
     - high
     - The sink's gate is driven in antiphase from lim_n through a ladder
       like the follower's. The undegenerated sink of the first cut
       distorted, the first ladders could not give both the level and the
       harmonic over the corners, and the sink's current in the vss return
       made the chain oscillate (doc/failures.rst, 1.15 to 1.18).
     - rows snr, port_input, top_harmonic, port_level, quiet_input and
       quiet_input_slow; make noisecheck, recorded in README.md, section 4

6. Findings of the review of the push-pull drive
=================================================

The push-pull drive, the model trimmed by the product's own search and the
transient noise check were reviewed after they had landed, from the change,
its notes, a fresh-clone CI run and short operating-point and noise runs.
The findings are listed below. Figures in the fixes come from the runs
named in doc/failures.rst, sections 1.20 to 1.26, 4.5 to 4.7, and from
README.md, sections 1 and 4.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 30
     - The noise check printed whether the transient and the model agreed
       but could not fail, and ran at tt alone, while S/N is least at fast.
     - medium
     - The bench exits with an error, after printing its figures, where the
       two differ by more than 1 dB plus twice the transient figure's
       spread, and a row of its configuration holds the same margin. It
       runs at tt and fast.
     - tests/test_noisecheck.py (a disagreeing pair fails the bench);
       make noisecheck at tt and fast, recorded in README.md, section 4
   * - 31
     - At fast the model's port terms scale with the port input and the
       limiter's and buffer's do not, so 20 mV of port input gives about
       49.6 dB, and the crossings ran no model bench.
     - medium
     - The crossings run the model bench at every crossing, with S/N and
       the model's THD as rows there.
     - make crossings, recorded in README.md, section 4
   * - 32
     - The sink's return capacitor had 10 um fingers, whose channel
       resistance (about 113 Ohm at slow) no simulation sees, and its
       comments gave 60 uA and 40 pF at every corner.
     - medium
     - 240 fingers of 2 um at the same gate area, about 5 Ohm by the same
       estimate. The comments give the sink's current and the capacitor's
       value at tt, slow and fast from runs under the tool's settings.
     - row port_input at every corner; cells/nq_follower.spice
   * - 33
     - The transistors' static S-curve read 2.17% of THD at tt and 3.03% at
       fast, where the model read 1.8%, because the top's third harmonic
       moves the RF port's crossings by an even function of frequency and
       the model's top was a pure sine.
     - high
     - The drive's block run records the top's second and third harmonics
       at the band centre and edges, and the comparator run carries them
       at the top and, through the bridge's 2f and 3f transfer, at the
       resonator tap. The drive cancels most of the third harmonic
       (finding 34).
     - rows thd_transistors and thd_model_gap at every corner; the
       crossings' static_thd rows; make thd, recorded in README.md,
       section 4
   * - 34
     - One more ladder section takes the top's third harmonic from 1.90 to
       1.22% at fast for 4.9 dB of fundamental, and the S/N and port-input
       rows allow under 2 dB.
     - high
     - The harmonic is cancelled, not filtered. The sink's ladder is fed
       from a limiting delay stage, whose output lags lim_n by 73 to 80
       degrees, so that the two paths' third harmonics meet nearly in
       antiphase at the top.
     - rows thd_transistors, top_harmonic, port_input and snr at every
       corner; doc/failures.rst, sections 1.20 to 1.26
   * - 35
     - The datasheet claimed the 1 mV row at every crossing, 0.8 dB at 2 mV
       everywhere, and a resonator tolerance silent on THD.
     - low
     - Datasheet sections 1, 6.3 and 9 narrowed; no circuit changed.
     - README.md, section 4

7. Checked and found sound
==========================

The review also recomputed the limiter gain, the 2 mV limiting margin, the
stack headroom, the bridge sensitivities (2.2 kHz a degree, 1.27 kHz a
percent of R3) and the decoder mapping, and found them close. The decoder
mapping is exercised by every whole-macro run, whose trim search relies on
it, and the decoder's self-checking bench is listed in ``signoff/pending``.
The limiting margin is covered by the limiter bench. A linear lower pair's offset is no longer a centre error
term, because both Gilbert ports are hard-limited.
