# Model: time grid drifting against the clock

## 1 What failed

The real-number model stepped its integrators with `#(T / STEPS)` from half a step after time zero. At a 1 fs precision T/32 rounds to 97.656 ps, so the grid lost 8 fs a clock against a clock of exactly 3125 ps. The first step after a clock edge moved from 48.8 ps at clock 0 to 0.8 ps at clock 6000, the steps came to land on the edges where the comparator samples x2, and every DAC edge snapped to a grid point that moved a whole step within one SNDR record. The same +0.45 V step returned to runs of 4 in 8 of 8 clock phases from the start and in 7 of 8 when it came 6000 clocks later.

## 2 Cause

The grid was an accumulated delay, not a time derived from the clock, and each DAC edge was taken at the first grid point after it.

## 3 Fix

The steps restart at every rising clock edge, at the edge time plus k T/32 computed as one product, so no rounding accumulates. The comparator takes x2 integrated up to the edge itself. Each step is split at every DAC half's edge time (driver delay plus tap lag) that falls inside it, so an edge acts at its own time. The model also stops when a parameter is missing, since it has no defaults of its own any more, and when the comparator delay is not within one clock.

A test runs a +0.45 V step from clock 0 and from 6000 clocks later and requires the same bits. Run on the earlier model, with only the input's time origin added, the same case gave records that differ from clock 340 on. The `model-steps` sweep gives identical records for both start times at every corner and phase.

The SNDR at -6 dBFS with the recorded parameters of each corner (measure of the `model` bench unchanged, 16384 clocks) moved as follows.

| corner  | drifting grid | locked grid | locked grid, hysteresis taken as zero |
|---------|---------------|-------------|---------------------------------------|
| tt      | 64.60 dB      | 63.88 dB    | 63.59 dB                              |
| ss_cold | 62.26 dB      | 62.87 dB    | 63.09 dB                              |
| ff_hot  | 63.66 dB      | 62.76 dB    | 62.50 dB                              |

The last column is the `model` bench of `make model-params` on the schematic. The comparator's hysteresis lay below the 15.6 uV resolution of its ramp bench at every corner (1.3 to 2.2 uV), so it is no figure and is now taken as zero.
