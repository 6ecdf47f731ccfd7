# Bias-ready flag and late release at the crossings

## 1 What failed

In the crossing runs (`make crossings`, schematic, Crossing runs) the `idle` bench gave no figures at two crossings. At ff_cold_bcs (ff, 1.32 V, 0 C, bcs passives) the bias-ready flag never rose, so the loop was never released; the `startup` bench there prints 99 us for the bias-ready time, the value it gives for a signal that never settles, while the mirror currents settle in 0.17 us. At ss_cold_wcs (ss, 1.08 V, 0 C, wcs passives) the release came so late that only 510 of the 512 window clocks fit in the 2.2 us record.

## 2 Cause

Not investigated yet. The flag is the bias block's comparison of its own currents, and at the fast and cold crossing with the shortest rppd it stays low, so its threshold does not hold over the crossed corners.

## 3 Fix

None yet. Both cases stay in `signoff/pending` under the crossing row.
