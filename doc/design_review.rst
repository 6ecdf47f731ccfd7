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
       the preset and the integrator switches together.
     - Loop model idle gate from the preset, both first decisions
       (``doc/loop_gates.md``); ``idle`` and ``wake`` benches at every corner.
   * - R2
     - Clock-to-Q, the DAC driver, opamp2 and the comparator add about 0.45 T
       of lag at ss_cold, so a half-period register lag locks into runs of 6.
     - high
     - One rising-edge chain, q0 one full clock after the decision. The loop
       model holds runs of 4 for every extra lag from 0.1 to 0.6 T.
     - Loop model lag sweep; comparator decision-time bench at 1 mV and 15 mV
       (ss_cold); ``idle`` at every corner.
   * - R3
     - Coefficients taken as c = 0.05 fs without the 2 pi give 50 to 55 dB and
       put the resonator zero at 0.17 MHz.
     - high
     - k1 = 0.14, k2 = 0.0616, a = f = 1.5, g = 0.0182 from the loop model
       (zero at 0.64 MHz).
     - Loop model SNDR gates (``make model-gates``). They are not met
       (55.8 dB nominal), see the failure note on the loop model. The
       ``model`` bench is not built yet.
   * - R4
     - Without a feed-in, integrator 1 holds the input as DC and clips at
       +/-0.45 V.
     - high
     - Rff feed-in into integrator 2, ratioed to the DAC2 resistor, with the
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
     - Every row at ss_cold and ff_hot; loop model at 0.71 and 1.56 times
       nominal R C.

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
     - Not built yet: the control logic and READY do not exist (READY is
       tied low).
   * - R11
     - After a large input the loop returns to zero input in the fs/6 or
       fs/10 cycle and stays there until the next PD, because only the PD
       preset sets the start state.
     - high
     - The control logic presets the loop when a sustained 3/3 or 5/5
       pattern is seen. Idle runs return to zero from +/-0.45 V and from
       overload at several clock phases.
     - Shown by the ideal loop model (``sizing/loop_model.py --recovery``):
       after 203 clocks at +/-0.45 or +/-0.72 V, 52 of 132 cases (lag 0.1
       to 0.6 T, R C 0.71 to 1.56 times nominal) still hold runs of 3 (lag
       0.3 T or less) or of 5 (lag 0.5 T or more) 3000 clocks later. The
       model does not clip its integrators, so the overload case is only
       approximated. The fix and the transistor runs are not built yet.
