# Idle: runs of 5 and 6 at the extreme corners

## 1 What failed

With the rewired loop the `idle` bench on the schematic gave 0 bad runs at tt, but 42 at ss_cold and 54 at ff_hot over 512 clocks. The runs of 4 are broken by bursts of 5, 6, 6, 5 (and 5, 6, 5) every few tens of clocks, with the code within 0.0003 of zero. The crossing runs show the same at ff_hot_low (45) and ss_hot_wcs (67).

## 2 Cause

Two causes, found one after the other.

The first is the lag of the DAC2 taps, which the loop model did not carry. Integrator 2 drew its DAC2 taps and Rff as chains of 1 um wide rsil units, and the kit model puts each unit's body capacitance on its heads, so a chain lags like an RC line, about R C / 6, which goes as w^2 R^2. A step bench of the integrator 2 network with its summing nodes held (the deck that became `benches/dac2_lag.sp`, schematic, kit corners) gave:

| path | tt | ss_cold (bcs) | ff_hot (wcs) |
|---|---|---|---|
| DAC2 tap q0, 4 x 1 um units | 0.38 T | 0.30 T | 0.54 T |
| DAC2 tap q1, 8 x 1 um units | 6.75 T | 5.83 T | 7.97 T |
| Rff, 4 x 1 um units | 0.21 T | 0.17 T | 0.30 T |

With the 0.09 to 0.20 T of circuit delay that puts the inner loop's lag near 0.55 to 0.7 T. The loop model, run past its gate range, reproduces the failure: at zero input it holds runs of 4 at tt up to 0.55 T of lag, and gives bursts of 5, 6, 5 and 5, 6, 6, 5 at 0.6 to 0.7 T (43 bad runs in 600 clocks at the bcs passives and 0.6 T), close to the 42 and 54 of the transistor runs.

The second, at ss_cold only, is the state in which integrator 2 is released: C2 held the DAC2 preset current times the reset switch, 155 mV of x2 (failure note on the reset residual of integrator 2).

## 3 Attempts

Each attempt ran `idle` at ss_cold and ff_hot on the schematic, in a copy of the project.

| attempt | change | ss_cold | ff_hot |
|---|---|---|---|
| 1 | the first-cut comparator (2 um2 pair, less kickback) | 46 | 55 |
| 2 | a1 = 0.382 (the plan's point) | 40 | stopped, time step too small at 1.44 us |
| 3 | both | 40 | 64 |
| 4 | DAC2 taps and Rff in 0.5 um units, both taps T networks (the fix below, without the wider reset switches) | 10 | 0 |

## 4 Fix

Every DAC2 and Rff unit is now 0.5 um wide, and both DAC2 taps are T networks of rsil units: two series arms a side and a shunt between the two sides' middle nodes, R = Ra + Rb + Ra Rb / (Rs / 2). Tap q0 has arms of 5.0 kohm and a 4.39 kohm shunt (21.37 kohm), tap q1 arms of 10 kohm and a 2.59 kohm shunt (97.17 kohm); Rff is four 4.01 kohm units. `benches/dac2_lag.sp` (schematic) gives:

| path | ss_cold | tt | ff_hot |
|---|---|---|---|
| DAC2 tap q0 | 0.011 T, 16.86 kohm | 0.014 T, 21.37 kohm | 0.019 T, 30.29 kohm |
| DAC2 tap q1 | 0.053 T, 76.60 kohm | 0.067 T, 97.17 kohm | 0.094 T, 137.7 kohm |
| Rff | 0.059 T | 0.074 T | 0.105 T |

The T networks draw more steady current from the reference, 46 uA a side for tap q0 and 27 uA for tap q1 (14 and 3 uA as chains), the same in either state of the tap, and a driver's on-resistance counts 3.3 and 8.7 times into the two taps. The loop model now carries both tap lags, scaled with rsil (Loop model gates). With the reset switches of integrator 2 widened as well, the `idle` bench (schematic, `signoff sim`, one corner at a time) gives 0 bad runs at ss_cold and ff_hot (codes 0, integrator peaks 0.030 and 0.033 V a side at ss_cold), and the `wake` bench gives 0.689 us at tt, ss_cold and ff_hot. The CI run of this version (with the DAC1 trim of the failure note on the gain correction) gives 0 bad runs at tt, ss_cold and ff_hot, and the crossing runs, made before that trim, 0 at all four crossings.
