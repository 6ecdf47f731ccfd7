# Comparator: decision follows the previous one

## 1 Design

The comparator is a StrongARM latch with an NMOS input pair. The first cut hung a NAND set-reset latch directly on the two latch nodes, as the plan shows.

## 2 Failure

In `benches/comparator_decision.sp` at tt the input flips between +1 mV and -1 mV every clock. The latch repeated its previous decision on every edge, so the 1 mV figure was never met. The 15 mV case toggled correctly (0.34 ns).

## 3 Cause

The NAND input that a latch node drives sees a gate capacitance that depends on the state that the NAND pair holds. The NMOS gated by the latch node is in strong inversion when the other NAND input is high and has a floating source when it is low. The node on the side of the last decision is therefore lighter and falls first, which acts as a hysteresis of more than 1 mV.

## 4 Fix

Each latch node now drives one inverter of equal size (NMOS 2 um, PMOS 1 um, threshold near 0.45 V), and the inverters drive a NOR set-reset latch. The inverters' input capacitance does not depend on the stored state, and their low threshold ignores the common-mode dip of both latch nodes before they split. With the fix the comparator toggles correctly with 0.1 mV alternating input at tt (0.61 ns). The latch is a NOR pair because the buffered set inputs are active high.

The table below gives the decision times with the fix, from `benches/comparator_decision.sp`.

| corner | 1 mV (ns) | 15 mV (ns) | limit 1 mV / 15 mV (ns) |
|---|---|---|---|
| tt | 0.52 | 0.41 | |
| ss_cold | 0.95 | 0.67 | 1.56 / 0.94 |
| ff_hot | 0.37 | 0.30 | |
