# Idle: runs of 5 and 6 at the extreme corners

## 1 What failed

With the rewired loop the `idle` bench on the schematic gave 0 bad runs at tt, but 42 at ss_cold and 54 at ff_hot over 512 clocks. The runs of 4 are broken by bursts of 5, 6, 6, 5 (and 5, 6, 5) every few tens of clocks, with the code within 0.0003 of zero. The crossing runs show the same at ff_hot_low (45) and ss_hot_wcs (67).

## 2 Cause

Not found yet. The ideal loop model holds runs of 4 in 3887 of 3888 cases over the passive spread and lags from 0.05 to 0.40 T, so the transistor loop adds something the model leaves out. Candidates are the opamps' finite bandwidth in integrator 2 with its 4 pF C2, the comparator's kickback on X2 (5 to 17 mV differential into 200 ohm with the larger input pair, against 2 to 7 mV before) and the slower DAC1 taps at wcs rsil.

## 3 Attempts

Each attempt ran `idle` at ss_cold and ff_hot on the schematic, in a copy of the project.

| attempt | change | ss_cold | ff_hot |
|---|---|---|---|
| 1 | the first-cut comparator (2 um2 pair, less kickback) | 46 | 55 |
| 2 | a1 = 0.382 (the plan's point) | 40 | stopped, time step too small at 1.44 us |
| 3 | both | 40 | 64 |

## 4 Fix

None yet. The idle and wake_up rows stay in `signoff/pending` with these figures. The next step is to put the opamp poles and the comparator's kickback into the loop model, so that the point can be chosen against them.
