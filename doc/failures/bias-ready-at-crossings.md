# Bias-ready flag and late release at the crossings

## 1 What failed

In the crossing runs (`make crossings`, schematic, Crossing runs) the `idle` bench gave no figures at two crossings. At ff_cold_bcs (ff, 1.32 V, 0 C, bcs passives) the bias-ready flag never rose, so the loop was never released; the `startup` bench there prints 99 us for the bias-ready time, the value it gives for a signal that never settles, while the mirror currents settle in 0.17 us. At ss_cold_wcs (ss, 1.08 V, 0 C, wcs passives) the release came so late that only 510 of the 512 window clocks fit in the 2.2 us record.

## 2 Cause

The flag's first step, LIVE, compared half the branch current (a 2/1 um copy of the 4/1 um diode) with a fixed sink, an sg13_lv_nmos of 0.15/10 um whose gate sits on the inverse of PD. That sink's current grows with VDD and at low temperature. At ff, 1.32 V and 0 C it takes about as much as half the 5.5 uA branch: a probe of the `startup` deck there left LIVE at 0.63 V after 4 us, so the inverter after it never switched. At ss, 1.08 V, 0 C with wcs passives (3.6 uA a branch) LIVE rose late, BIAS_OK at 0.38 us, and the `idle` bench then had 510 of the 512 clocks it needs in its 2.2 us record.

## 3 Fix

The LIVE source is now a full copy of the branch (4/1 um), twice the largest sink. The `startup` bench at the three sign-off corners and the four crossings (schematic, run with `signoff sim` one corner at a time) gives BIAS_OK at 0.19 to 0.34 us, and the bias current at the flag's rise within 0.5 to 6.7 % of final:

| corner | bias settled (us) | BIAS_OK (us), before | BIAS_OK (us), after | current at the flag, after |
|---|---|---|---|---|
| tt | 0.220 | 0.262 | 0.231 | -1.5 % |
| ss_cold | 0.271 | 0.286 | 0.267 | -2.3 % |
| ff_hot | 0.204 | 0.216 | 0.199 | -2.3 % |
| ff_cold_bcs | 0.179 | never | 0.186 | -1.6 % |
| ss_cold_wcs | 0.286 | 0.383 | 0.340 | -0.5 % |
| ff_hot_low | 0.232 | 0.194 | 0.186 | -6.7 % |
| ss_hot_wcs | 0.232 | 0.251 | 0.239 | -1.7 % |

The loop is released after a two-flop synchroniser, so at ff_hot_low it starts with the opamps' bias 6.7 % short of final; the wake-up row still counts until every bias is within 2 % and the runs are four long again.
