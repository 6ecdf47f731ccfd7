# Comparator: offset referred through Rg

## 1 What failed

The offset bench was changed to refer the comparator's offset to the input through its real path. Its threshold on X2 is found first, and then the input that balances integrator 1 with X2 held there. With the first-cut comparator (input pair 8u/0.25u, 2 um2 a side) the 30 samples at tt gave a comparator sigma of 6.0 mV, twice the 3 mV that the offset budget allows it, and 4.1 mV for the row.

## 2 Cause

Through Rin/Rg (0.14) the comparator adds 0.84 mV of input sigma, as much as opamp 1 contributes through its noise gain. The first cut's bench put the comparator straight after integrator 1, where the integrator's gain hid it.

## 3 Fix

The input pair is now 24u/0.5u in six fingers (12 um2 a side) over a 12u tail, and the latch NMOS pair 6u/0.25u. The same 30 samples give 2.9 mV of comparator sigma and 3.56 mV for the row (schematic, tt). The decision at 1 mV and ss_cold went from 0.96 to 0.80 ns, because the larger pair has more gain.
