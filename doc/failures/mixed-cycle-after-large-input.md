# Loop: a mixed cycle after a large input

## 1 What failed

The `logic` bench of the first CI run with the control logic reported one failure in 139 checks. Back at zero input after +0.45 V held for 400 clocks, with the step at clock phase 0, the loop did not return to runs of 4 within 2000 clocks. The model (design-value parameters, RTL of the loop and control logic, Icarus) settled into a cycle of 24 clocks with the runs 4, 4, 4, 3, 4, 5 and held it to the end, with no re-arm. The same bench had passed before the DAC driver delays of the model's defaults were set to the tt figures of the block benches (0.58 and 0.59 ns for 0.25 ns).

## 2 Cause

The cycle has twelve ones and twelve zeros, so its mean is zero, and its tones sit at 13.3 MHz and its harmonics, none of them in the 2 MHz band. It is one of the neighbouring modes of the loop that the start state selects, as the ideal loop model's recovery table already showed (252 of 1296 cases after +/-0.45 V stay out of runs of 4). A separate sweep of the model with the tt parameters of the `model` bench, stepping +/-0.45 V and +/-0.72 V at eight clock phases each, found it after 2 of the 16 steps of +/-0.45 V and after none of +/-0.72 V.

The lock detector does not act on it. A part with about 1 mV of its own offset runs 4, 4, 3, 4, 5, 4 and similar patterns (model), so a rule that re-armed on mixed runs of 3, 4 and 5 would also re-arm such a part for ever (the failure note on the lock-detector thresholds).

## 3 Status

Not fixed. The case stays in the bench and the `logic_bench` row stays in the pending list as not met. A fix must tell this zero-mean cycle from an offset's pattern, and was not attempted in this version. One candidate is the period: the cycle repeats exactly every 24 clocks with twelve ones, while an input of a few millivolts cannot hold an exactly periodic pattern of zero mean, because integrator 1 integrates the difference and moves the pattern within a few hundred clocks. A rule that re-arms when DOUT equals itself 24 clocks earlier for more than 1024 clocks, with twelve ones in the 24 and a run other than 4 among them, would not act on such an input, nor on an input of exactly k/24 of full scale, whose pattern has a non-zero mean. `make recovery` ran the same return on transistors at tt: after -0.45 V the loop held a zero-mean cycle of runs 3, 4 and 5 to the end of the record (416 clocks) with no re-arm, after +0.72 V pairs of runs of 3 remained, and after +0.45 V and -0.72 V it returned to runs of 4 (datasheet, Section 9).
