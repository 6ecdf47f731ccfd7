.. ---------------------------------------------------------------------------
.. design_review.rst : review findings of the architecture and their cover
.. ---------------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

Reviewers who had no part in the plan worked concrete cases through it by
reading and with idealised Python loop models. The plan was fixed before any
circuit was sized. The table below gives each finding, its severity, the fix
and the test or run that covers it. A cover marked *not built yet* has no
test in the project yet, and its row stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Zero input from a PD state with every register at 0 (both DACs at -1)
       settles into fs/10 or mixed 3, 4 and 5 clock runs and stays there.
     - high
     - PD presets the chain to the middle of a 4/4 cycle (q0..q4 = 0 0 1 1 0,
       DAC1 at zero) with both integrators shorted, and one CLK edge releases
       the preset and the integrator switches together. The DAC2 preset
       current flows through integrator 2's switches, so they are 64 um
       wide: C2 is released holding 22 mV of x2 at ss_cold, against 155 mV
       with 8 um switches, which started the loop off its cycle.
     - Loop model idle gate from the preset, both first decisions
       (``doc/loop_gates.md``); ``idle`` and ``wake`` benches at every corner.
   * - R2
     - Clock-to-Q, the DAC driver, opamp2 and the comparator add about 0.45 T
       of lag at ss_cold, so a half-period register lag locks into runs of 6.
     - high
     - One rising-edge chain, q0 one full clock after the decision. The loop
       model holds runs of 4 for every extra lag from 0.05 to 0.40 T over the
       81 passive cases.
     - Loop model lag sweep; comparator decision-time bench at 1 mV and 15 mV
       (ss_cold); ``idle`` at every corner.
   * - R3
     - Coefficients taken as c = 0.05 fs without the 2 pi give 50 to 55 dB and
       put the resonator zero at 0.17 MHz.
     - high
     - k1 = 0.2865, k2 = 0.2977, g = 0.0084, f = 2.708, a0 = 2.047,
       a1 = 0.45 from the loop model (zero at 1.36 MHz), see R12.
     - Loop model SNDR gates (``make model-gates``): 63.6 dB at nominal
       passives, 57.8 dB worst over the spread against the 60 dB gate (failure
       note on the loop model over the passive spread). ``model`` bench at
       every corner: 64.6, 62.3 and 63.7 dB at tt, ss_cold and ff_hot
       (real-number model, parameters from the block benches).
   * - R4
     - Without a feed-in, integrator 1 holds the input as DC and clips at
       +/-0.45 V.
     - high
     - Rff feed-in into integrator 2 (rsil, like the DAC2 taps), with the
       25 ohm source folded into the drawn Rin and Rff.
     - Loop model swing gate (0.19 V a side); ``dc`` bench gain error;
       integrator peaks printed by ``idle``.
   * - R5
     - About fourteen flops leak 1.4 to 2.3 uA at 1.32 V and 105 C.
     - high
     - The logic and the DAC drivers sit on a PD-switched rail (one 20 um
       PMOS header); always-on AND2 clamps hold DOUT and RUN low in PD.
     - ``pd`` bench at 1.32 V and 105 C at every process corner.
   * - R6
     - An opamp1 offset sigma of 1 mV fills the 6 mV offset budget.
     - high
     - Opamp1 sigma of 0.7 mV or less, systematic part 0.5 mV or less.
     - ``offset`` bench, 30 fixed-seed samples.
   * - R7
     - A skew between Q and Q_N of one flop offsets the idle code and breaks
       the idle pattern.
     - high
     - Every DAC tap and DAC2 has two identical flops, one for the bit and one
       for its complement, checked in the synthesised netlist.
     - Netlist check in ``make logic``; loop model idle case with +/-10 uV;
       ``idle`` at every corner.
   * - R8
     - Three 700-clock whole-circuit runs in a row take about 29 minutes.
     - medium
     - The ``dc`` command bench runs its three points as three parallel
       single-thread ngspice runs with its own time limit.
     - CI log, with the time of every bench.
   * - R9
     - No corner held the loop at either extreme of the R C product.
     - high
     - ss_cold takes bcs passives and ff_hot wcs passives.
     - Every row at ss_cold and ff_hot; loop model over the 81 passive
       cases.

2 Second review
===============

A second reading of the plan and the specification, with nothing simulated,
gave two more cases. Each was then run in the shortest simulation that shows
it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R10
     - PD is released with a steady +0.3 V input. The output is high for six
       clocks in eight, so runs of 4 never persist, and a lock detector that
       waits for them times out, re-arms the preset and repeats while the
       input stays. READY never rises, and a detector that stays armed after
       lock would reset the loop on a later droop.
     - high
     - The lock detector re-arms the preset only on a sustained equal
       pattern of the wrong length (3/3 or 5/5) and otherwise raises READY a
       fixed number of clocks after the release. Wake-up is run at -0.45, 0
       and +0.45 V.
     - ``logic`` bench: release at -0.45, 0 and +0.45 V, each held 2000
       clocks, READY 300 clocks after the release and no re-arm, and inputs
       held from -0.595 to +0.595 V with READY up (model around the RTL, at
       each corner's parameters). ``make recovery``: wake-up with -0.45, 0
       and +0.45 V on transistors at tt, recorded in the datasheet.
   * - R11
     - After a large input the loop returns to zero input in the fs/6 or
       fs/10 cycle and stays there until the next PD, because only the PD
       preset sets the start state.
     - high
     - The control logic presets the loop when a sustained 3/3 or 5/5
       pattern is seen. Idle runs return to zero from +/-0.45 V and from
       overload at several clock phases.
     - Shown by the ideal loop model (Loop model gates, recovery table):
       after 203 clocks at +/-0.45 V, 252 of 1296 cases (81 passive cases,
       lag 0.05 to 0.40 T), and after +/-0.72 V 287 of 1296, still hold runs
       other than 4 3000 clocks later. The zero-mean mixed cycles that
       remain are caught by the one-shot rule of R34. ``make model-steps``
       (model, 192 steps of +/-0.45 V and +/-0.72 V at eight phases, two
       start times, three corners) returns to runs of 4 in every case; the
       ``logic`` bench returns from the same steps at four phases and
       re-arms on forced 3/3, 5/5 and stuck patterns. ``make recovery`` runs
       the return from +/-0.45 V and +/-0.72 V on transistors at tt, all
       back to runs of 4 within 739 clocks (datasheet).

3 Review of the first cut
=========================

The first cut was read as netlists and run as CI runs it, and its loop was
studied with idealised loop models over the passive spread. The fixes below
are in the loop, the circuits, the benches and the layout of this version.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R12
     - With every integrator 2 resistor in rppd the in-band gain follows
       Rin C1 (0.71 to 1.56 times nominal), and the ideal loop gives 50.3 dB
       at 1.56.
     - high
     - Rdac2 (two taps, q0 and q1) and Rff in rsil, R2 in rppd, so the
       in-band gain follows C1 R2. DAC1 on q1 to q4.
     - Loop model over 81 passive cases (``make model-gates``): rsil enters
       only through the DAC1 and DAC2 tap lags; 63.6 dB nominal, 57.8 dB
       worst case against the 60 dB gate, which stays not met. ``model``
       bench at every corner: 64.6, 62.3 and 63.7 dB at tt, ss_cold and
       ff_hot against the specification's 58 dB.
   * - R13
     - The resonator's DC error g x2avg spreads with rsil and passes the 1%
       rows.
     - high
     - Rg in rppd, and the gain correction in the Rin/Rdac1 ratio (the DAC1
       trim piece of each tap). After the DAC2 taps became T networks the
       ``dc`` bench gave +0.62, -0.26 and +0.77 % of gain error at tt,
       ss_cold and ff_hot with the model's ratio, so the trim takes 0.255 %
       off the tap to centre the corners (failure note on the gain
       correction).
     - Loop model DC gate: rsil enters only through the tap lags, but the
       error moves with rppd, cap_cmim and the lag, up to 0.87% after the correction, so
       the 0.25% gate is not met (failure note). ``dc`` at every corner,
       with the real-number model at the same points (agreement row).
   * - R14
     - Fast transistors with bcs passives at 0 C give under 0.09 T of lag
       with the shortest time constants.
     - medium
     - Loop gates from 0.05 T of lag; crossing runs with fast transistors
       and bcs passives.
     - Loop model idle gate (0 of 3888 fail); ``make crossings`` at
       ff_cold_bcs, recorded in Crossing runs.
   * - R15
     - 1.6 s of CPU a clock, twice the plan, fills eight cores for 28 minutes.
     - medium
     - See R18.
     - CI's bench-time report.
   * - R16
     - Runs stay exactly 4 only within tens to hundreds of microvolts of
       input, so a detector that waits for runs of 4 never raises READY.
     - high
     - READY a fixed count after release while the output oscillates, re-arm
       only on a sustained 3/3 or 5/5 or a stuck output. The model reports
       the idle window at each lag.
     - Idle window in Loop model gates (100 to 200 uV up to lag 0.30 T, 400
       and 300 uV at 0.35 and 0.40 T). ``logic`` bench with the model at
       +/-1 mV and +/-0.45 V: READY at 300 clocks and no re-arm in 2000
       clocks. The plan's limits (16 clocks stuck, nine equal runs)
       re-armed every +/-0.45 V start and the +/-1 mV cases in the model,
       so the limits are 256 clocks and 33 runs (failure note on the
       lock-detector thresholds).
   * - R17
     - The reference current drops 0.56 to 0.83% over the 10 ohm pin sources.
     - high
     - DAC1 taps of 24.1 kohm and DAC2 taps of 21.4 and 97.2 kohm cut the
       reference current; the nominal drops go into the Rin/Rdac1 ratio.
       The DAC2 taps are now T networks (R20) and draw 46 and 27 uA a side,
       the same in either state, which adds about 0.6 mV of steady drop
       over each 10 ohm pin source; the ratio was not moved for it.
     - ``dc`` at every corner, on the schematic integrator (the extracted
       one is not in the whole-circuit rows yet, see ``signoff/pending``).
   * - R18
     - Fifteen whole-circuit runs need more CPU than eight cores give in
       30 minutes, and a slower machine passed the time limits.
     - high
     - A CPU budget a clock for the whole-circuit netlist, each bench's
       time limit at least twice its measured time, and stopped runs shown
       as stopped.
     - CI's bench-time report.
   * - R19
     - The comparator's offset reaches the input through Rg, and an offset
       bench with the comparator after integrator 1 cannot see it.
     - high
     - The offset bench finds the comparator's threshold on X2 and then the
       input that balances integrator 1 with X2 held there. The comparator
       input pair is 12 um2 a side (2.9 mV sigma).
     - ``offset`` bench, 30 samples, on the schematic in the modulator's
       configuration and on the extracted integrator in its own.
   * - R20
     - A schematic with one rsil a tap and a layout of units disagree on the
       loop's timing.
     - medium
     - The schematic holds the drawn unit chain (16 units and a trim a
       tap). Units of 0.5 um width cut the tap's step delay from 0.51 to
       0.18 T at tt, and the loop model carries it, scaled with rsil. The
       DAC2 taps, whose 1 um unit chains lagged 0.38 and 6.75 T at tt and
       broke the runs of 4 at the corners, are T networks of 0.5 um units
       (0.014 and 0.067 T), and the model carries those lags too.
     - ``benches/dac1_lag.sp`` (0.14, 0.18 and 0.26 T at ss_cold, tt and
       ff_hot); ``benches/dac2_lag.sp`` in the crossing runs; LVS of the
       drawn integrator against the schematic; loop model gates; ``idle``
       at every corner; the ``model`` bench takes lag1, lag20 and lag21
       from the same method at its corner.

4 Review of the model, the logic and the drawn integrator
=========================================================

The landed model, control logic, flow and drawn integrator were read as
netlists, RTL and scripts and run, by readers who had no part in them. The
findings below are covered in this version where the cover names a run.
Those marked *not run yet* belong to later work, and their state stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R21
     - The ``wake`` figure is the length of its record (0.689 us at every
       corner), because the bias is compared with its own last sample.
     - high
     - Final as the mean of the last 64 clocks of a record twice the
       wake-up, a 2 % band, a drift check, bias and cycle times apart.
     - ``wake`` at tt, ss_cold and ff_hot on the drawn integrator
       (``signoff sim``): 0.250, 0.307 and 0.216 us, the cycle later than
       the bias currents (0.224, 0.276 and 0.207 us), drift 0.12 % at tt;
       ``tests/test_benches.py`` with a known settling, a late drift, a
       short record and missing or garbled records.
   * - R22
     - Every whole-circuit and model row runs a bare first integrator about
       1.6 times faster than the drawn one.
     - high
     - The generated extracted netlist in every whole-circuit and model
       bench (R24).
     - ``idle``, ``wake`` and ``model`` at tt, ss_cold and ff_hot on the
       drawn integrator (``signoff sim``): 0 bad runs at every corner,
       4.28 mW at tt, SNDR 63.56, 64.88 and 60.99 dB; every row of the CI
       run of this version. ``stab1`` keeps the schematic network, because
       it breaks the loop at the opamp pins, which the flat netlist has not.
   * - R23
     - The control logic runs as RTL with ideal bridges, so its pin loads,
       supply current and drivers are missing.
     - medium
     - The gate netlist in d_cosim, library pin loads, real drivers for
       REARM and READY, a header of its own.
     - The control logic's testbench on the gate netlist (477123 checks,
       with the kit's cell models and with the generated ones); ``pd`` at
       ff_hot 1.23 uA with the new header and the leakage stand-in; the
       ``wake`` and ``idle`` rows of the CI run of this version with the
       pin loads (152 fF on CLKB) and the supply stand-in; the flow's
       power report beside the power row in the datasheet.
   * - R24
     - Magic's resistor-body islands double the body capacitance and break
       the solver's pivoting.
     - high
     - A generated extracted netlist, islands tied to VSS, fingers merged
       back to the schematic's instances.
     - ``layout/extracted.py`` (``tests/test_extracted.py``), 223 instances
       from 369 drawn devices, 66 % of Magic's capacitance; ``make
       extracted-equivalence`` (``doc/records/extracted_equivalence.md``):
       with mismatch off the same offset threshold and the same 192 bits
       of a 0.6 us whole-modulator run, int1 peak within 0.04 mV, 223 s of
       CPU against 283 s on Magic's netlist and 221 s on the schematic.
   * - R25
     - The resistor bank is interleaved A B A B, not common-centroid.
     - low
     - ABBA over the bank, dummy columns, Rg in the middle.
     - Not run yet.
   * - R26
     - The SNDR measure takes bins bin_in +/- 4 as signal at one tone.
     - high
     - A four-parameter sine fit over at least five tones (R33).
     - ``measure.sndr_db`` fits four parameters (IEEE 1057) and takes the
       residual's in-band Blackman-Harris power from bin 1 to 2 MHz
       (``tests/test_sndr.py``: error lines of known power within 0.2 dB,
       3.01 dB for twice the noise, a tone in another bin, missing and
       garbled records fail). The ``model`` bench prints the worst of bins
       11, 31, 51, 71 and 97 (215 to 1895 kHz) and each tone by name.
   * - R27
     - The model's grid drifts 8 fs a clock against the clock, and DAC edges
       snap to a grid that moves.
     - high
     - Steps restart at every rising edge at exact multiples of T/32, and
       each step is split at the DAC edges that fall inside it.
     - Test of the same bits from clock 0 and 6000 clocks later
       (``tests/test_model_run.py``); ``make model-steps`` gives the same
       records from both start times; the ``logic`` bench runs at both.
       The ``model`` figures before and after are in the failure note on
       the model's time grid.
   * - R28
     - READY rises on a loop stuck from the release.
     - high
     - READY counts 300 clocks, longer than the 256-clock stuck limit, and
       only a re-arm restarts it.
     - ``logic`` bench: comparator stuck from the release, READY never high
       and a re-arm every 260 clocks, at each corner's parameters; the
       control logic's unit testbench.
   * - R29
     - The logic bench runs default parameters that match no corner.
     - medium
     - The model has no defaults and stops on a missing parameter; the
       bench runs each corner's recorded parameters.
     - ``logic`` bench at tt, ss_cold and ff_hot parameters, two start
       times each; a test that the model stops without a parameter.
   * - R30
     - The zero-mean 24-clock cycle after a large input is real on
       transistors.
     - medium
     - The one-shot rule of R34.
     - ``logic`` bench with the cycle forced after a long run; ``make
       recovery`` on transistors at tt: back to runs of 4 739 clocks after
       -0.45 V, with no re-arm.
   * - R31
     - The flow bench reads only the figures of the timing reports.
     - medium
     - Every report section required; unannotated drivers, check-setup
       findings and slew, capacitance or fanout violators fail.
     - ``tests/test_flow_bench.py`` with garbled, incomplete and violating
       reports; the ``flow`` bench on the real flow.
   * - R32
     - CI takes about 440 CPU-minutes and may not land on two cores.
     - high
     - KLU with looser floors at the 50 ps cap, the generated extracted
       netlist, the idle figures from the ``dc`` bench.
     - Every whole-circuit deck runs KLU with vntol = 1e-4 and chgtol =
       1e-13 at the 50 ps cap. ``idle`` at all three corners and ``wake``
       at all three ran through on the drawn integrator at 1.17 to 1.19 s
       of CPU a clock; on the schematic integrator a tt ``wake`` stopped
       at 648 ns (failure note on whole-circuit CPU time). The offset row
       takes 3.8 CPU-minutes on the generated netlist against 58 on
       Magic's. The ``dc`` 0 V point prints ``bad_runs``, ``power_mw`` and
       the integrator peaks; ``idle`` stays in CI until the locked rows
       name them. Idle and dc records end at 2.15 us.
   * - R33
     - The sine-fit measure landed alone turns the met SNDR row into a miss.
     - high
     - The measure lands with the loop point searched for it.
     - Landed together. The reviewed point gave 58.12, 56.45 and 58.88 dB
       (and bursts to 41 dB at -5.95 dBFS at ss_cold). Three attempts (ideal
       model search; ``sizing/loop_search.py`` on the real-number model,
       ``doc/records/loop_search.csv``; points at the reviewed k1 through
       the logic bench) are in the failure note on the SNDR margin of the
       sine-fit measure. The built point (a0 = 2.354) gives 59.77, 55.63
       and 58.21 dB by the ``model`` bench, and 56.13 to 59.52 dB at the
       crossings (``make model-crossings``); the row and the sndr fault
       are on the pending list. The best point of the search (61.00,
       59.96, 59.54 dB) holds a mixed cycle at ss_cold that the logic
       bench fails, so it was not kept.
   * - R34
     - A fixed-period re-arm misses the real cycles or fires on a part's
       own offset for ever.
     - high
     - A run longer than 12 clocks arms a one-shot check of the next 1024
       clocks: every quarter zero-mean within 16 and at least 4 runs other
       than 4 in the last quarter re-arm once, and the check disarms.
     - ``logic`` bench: -0.3 mV from the preset (no re-arm), the 24-clock
       and 16-clock cycles forced after a long run (one re-arm), inputs
       held from -0.595 to +0.595 V (at most one re-arm); ``make
       model-steps`` (192 of 192 back to runs of 4, the check firing in
       32); ``make recovery`` at +/-0.45 and +/-0.72 V on transistors at
       tt (all back to runs of 4 within 739 clocks).
   * - R35
     - A READY count that restarts on a run over 128 clocks never rises at
       +/-0.595 V.
     - medium
     - READY restarts only on a re-arm.
     - ``logic`` bench: +/-0.595 V held from the release at each corner's
       parameters, READY high.
   * - R36
     - The 200 CPU-minute budget cannot be met with today's decks.
     - high
     - CPU a clock measured with KLU, time limits from CPU under
       contention, the cores CI needs stated.
     - CPU a clock from the runs of R32, made alone; time limits four
       times the CPU time of the slowest corner; the command benches print
       their CPU time and CI's bench-time report sums it. ngspice's
       ``rusage time`` follows the wall clock on this build, so the decks'
       figure is printed apart as analysis time. The README gives the
       figures of the CI run and the cores CI needs. The bias start-up
       stays in the records, because a loop released from an operating
       point would start from flops and latches that no clock has set.
   * - R37
     - Merging fingers into fewer instances changes the mismatch draws.
     - medium
     - Merge back to the schematic's instances only; equivalence by bits
       and a 30-sample statistic.
     - ``make extracted-equivalence``: 30 samples give 3.56 mV (sigma 1.17
       mV) on the generated netlist and 4.30 mV (sigma 1.43 mV) on Magic's,
       a variance ratio of 1.49 against 2.10 for a 5 % F test. Magic's
       netlist draws once per finger, which widens its scatter.
   * - R45
     - Clock stopped high in PD: the comparator evaluated, and its
       set-reset stage fought the PD pull-down (596 uA, ff_hot).
     - high
     - PD opens a tail footer and holds the latch nodes high.
     - ``pd`` at both clock levels and three inputs.

The minor findings are covered as follows. The comparator bench reports a
hysteresis below its ramp resolution (15.6 uV) as such, and the model
takes it as zero (``tests/test_model_params.py``). The model stops when the
comparator delay is not within one clock (``tests/test_model_run.py``).
The drain and source perimeters of the comparator's input pair are not
corrected yet.
