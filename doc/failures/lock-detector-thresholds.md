# Lock detector: stuck and pattern thresholds

## 1 What failed

The control logic was first written with the thresholds of the plan: the preset re-armed on an output stuck for more than 16 clocks or on nine consecutive runs of exactly 3 (or of exactly 5), and READY 64 clocks after the release. In the real-number model with the design's nominal parameters (model/logic_bench.sv, RTL of the loop and control logic, Icarus) two cases broke:

- At -0.45 V the output re-armed every 25 clocks and never left the preset's first run, so the code read -0.84 instead of -0.75. At +0.45 V it read 0.65.
- At a part's own offset of +1 mV and -1 mV the detector re-armed once and three times in 2000 clocks.

## 2 Cause

After the preset the loop needs one long run to charge integrator 1 to its operating point. At +/-0.45 V the first run is 37 to 41 clocks long (model, and the same in the ideal loop model of the sizing scripts at lag 0.15 to 0.35 T), and later runs reach 23 clocks at -0.45 V and lag 0.35 T. A 16-clock stuck rule therefore fires on every start with a large input, and the re-arm starts the same run again.

With about 1 mV at the input the loop does not hold runs of 4 on average by alternating 3 and 5. It drifts between stretches of 4/4 and stretches of 3/3, with up to ten runs of 3 in a row, so nine equal runs of 3 is not a sustained pattern.

## 3 Fix

The stuck limit is 256 clocks, the pattern limit 33 equal runs of 3 or of 5 (99 or 165 clocks), and READY rises 128 clocks after the release. With these the logic testbench passes every case: release at -0.45, 0 and +0.45 V, +/-1 mV, the return from +/-0.45 V and +/-0.72 V at four clock phases, forced 3/3, 5/5 and stuck patterns, and PD in the middle of a run.

A 64-clock stuck limit was tried next. It bounds the input range, because near full scale the runs of the pulse-width modulated cycle grow as the period does: from +0.52 V on the model re-armed every 67 clocks and read 0.889 for every input up to +0.59 V. With 256 clocks the longest run up to +/-0.59 V is 124 clocks (model, nominal parameters), and the code follows the input there.

## 4 READY on a dead loop

With READY at 128 clocks and the stuck limit at 256, READY rose before a dead loop was re-armed: with the comparator forced high from the release, READY was high for 1441 of 3000 clocks with 11 rising edges (model). READY now counts 300 clocks, more than the stuck limit, and only a re-arm restarts the count, so a loop stuck from the release is re-armed at its 257th clock and READY never rises. A shorter restart, such as a run of over 128 clocks, would have stopped READY for legal inputs, because +/-0.595 V at ff_hot passives gives runs of up to 136 clocks. The `logic` bench holds both cases at each corner's parameters: the comparator stuck from the release (READY low for 1024 clocks, a re-arm every 260) and inputs held from -0.595 to +0.595 V (READY high).
