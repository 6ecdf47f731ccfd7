# Loop: a mixed cycle after a large input

## 1 What failed

The `logic` bench of the first CI run with the control logic reported one failure in 139 checks. Back at zero input after +0.45 V held for 400 clocks, with the step at clock phase 0, the loop did not return to runs of 4 within 2000 clocks. The model (design-value parameters, RTL of the loop and control logic, Icarus) settled into a cycle of 24 clocks with the runs 4, 4, 4, 3, 4, 5 and held it to the end, with no re-arm. The same bench had passed before the DAC driver delays of the model's defaults were set to the tt figures of the block benches (0.58 and 0.59 ns for 0.25 ns).

## 2 Cause

The cycle has twelve ones and twelve zeros, so its mean is zero, and its tones sit at 13.3 MHz and its harmonics, none of them in the 2 MHz band. It is one of the neighbouring modes of the loop that the start state selects, as the ideal loop model's recovery table already showed (252 of 1296 cases after +/-0.45 V stay out of runs of 4). A separate sweep of the model with the tt parameters of the `model` bench, stepping +/-0.45 V and +/-0.72 V at eight clock phases each, found it after 2 of the 16 steps of +/-0.45 V and after none of +/-0.72 V.

The lock detector does not act on it. A part with about 1 mV of its own offset runs 4, 4, 3, 4, 5, 4 and similar patterns (model), so a rule that re-armed on mixed runs of 3, 4 and 5 would also re-arm such a part for ever (the failure note on the lock-detector thresholds).

## 3 Sizing

The one-shot rule of the plan was sized with the model (`make model-steps`: steps of +/-0.45 V and +/-0.72 V held for 400 clocks at eight clock phases and two start times, each corner's recorded parameters, 2048 clocks recorded after the return). Without the rule, 4 of the 192 cases stayed off runs of 4 to the end, all after -0.45 V at ss_cold, and the slowest return that did settle took 1243 clocks (ff_hot, +0.72 V).

The arming run had to be shorter than expected. Held at -0.45 V the loop runs 14 to 16 clocks at tt but 17 to 25 at ss_cold, and the last run above 24 clocks could end hundreds of clocks before the return, so a window opened there was not zero-mean and did not fire. Held inputs within +/-0.3 V give no run longer than 11 clocks at any corner, so a run longer than 12 arms the check and each one restarts its window, which then opens within a few clocks of the return (within 160 clocks after an overload). Over the 1024 clocks that follow, every case was zero-mean within 10 in its first 256 clocks and within 4 in each later 256, while the runs other than 4 in the last 256 clocks numbered 0 for the cases that had settled, 20 and 30 for the four that never did, and 2 to 34 for those still settling. A large slow sine that passes through zero is zero-mean over a window but not over its quarters.

## 4 Fix

A run longer than 12 clocks arms the check and restarts its window. The preset is re-armed once if each 256-clock quarter of the next 1024 clocks is zero-mean within 16 and the last quarter holds at least 4 runs other than 4; either way the check then disarms. With the rule and the recorded parameters of `make model-params`, all 192 cases of `make model-steps` return to runs of 4 (record in `doc/records/model_steps.csv`), the longest after 1190 clocks, with the same result from both start times. The `logic` bench passes at every corner's parameters and both start times, including the +0.45 V step at phase 0 of the first miss, a long run forced before the 24-clock and 16-clock cycles (one re-arm each), -0.3 mV from the preset (no re-arm) and inputs held from -0.595 to +0.595 V (at most one re-arm). No re-arm followed a -0.4 dBFS sine from 20 to 200 kHz at any corner (model, 24000 clocks each). `make recovery` on transistors at tt, with a record of 1600 clocks after the return, returned to runs of 4 after every step without the check firing: after 739 clocks from -0.45 V, 16 from +0.45 V, 187 from -0.72 V and 311 from +0.72 V (one stuck re-arm during each overload). The mixed pattern after -0.45 V, which the earlier 416-clock record had ended inside, decays on transistors before the last quarter of the window.
