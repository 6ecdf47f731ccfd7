# Bias: ready flag from a current ratio

## 1 Design

The bias block is a beta multiplier (K = 4, rppd degeneration) whose flag BIAS_OK must rise once the bias current is within a few percent of its final value and stay low in PD.

## 2 Failure

The first flag compared a PMOS copy of the degenerated branch current with an NMOS copy of the plain branch current, scaled by 1.1 and then by 1.25. The degenerated branch carries more current than the plain one below the operating point and the same current at it. In `benches/startup.sp` the flag never rose at ss_cold and rose during the supply ramp at ff_hot. At tt it rose with the current still 22% low.

## 3 Cause

The compared node settled between the rails (0.38 to 0.62 V). A 10 to 25% current difference is not enough against the output conductance of a long sg13_lv_nmos (gds/ID about 0.45 /V at L = 2 um). During start-up the injection from the start-up device also lifts the plain branch above the degenerated one, so the ratio read as settled while the current was still small. In the zero-current state left by the supply ramp every input of the output gate was low, which read as ready.

## 4 Fix

The flag now has two steps. LIVE rises once half the branch current beats a fixed sink (sg13_lv_nmos 0.15/10 um with its gate on the inverse of PD), which draws 1.5 to 1.9 uA at the three sign-off corners, so LIVE rises at 50 to 70% of the final current there. (At ff, 1.32 V, 0 C the sink takes about half the branch, and the source is now the whole branch: failure note on the bias-ready flag and late release at the crossings.) Only then does a one-eighth copy of the bias current charge 150 fF, and BIAS_OK follows about 0.1 us later. The delay scales with the bias current, so it is longest where settling is slowest.

The table below gives the results of `benches/startup.sp` with the fix. The last column is the bias current's error at the flag's rise.

| corner | time_us | bias_ok_us | error at flag (%) |
|---|---|---|---|
| tt | 0.22 | 0.26 | 0.55 |
| ss_cold | 0.26 | 0.29 | 1.1 |
| ff_hot | 0.20 | 0.22 | 1.2 |
