# Loop model: SNDR and DC gates not met

## 1 What failed

The ideal loop model (`sizing/loop_model.py`, whose table is Loop model gates) meets the idle gate over the whole lag and R C sweep, and both integrator swing gates, but misses two of its own gates. SNDR at -6 dBFS is 55.8 dB at nominal R C against 64 dB, and 58.2 and 50.3 dB at 0.71 and 1.56 times nominal against 60 dB. The DC code error at +/-0.45 V is 0.21% FS against 0.1%.

## 2 Cause

The coefficients that hold the fs/8 cycle from the PD preset at short extra lag (0.1 to 0.25 T) need a strong inner loop (a k2 of about 0.84 in the k1 = k2 = 0.28 form). A strong inner loop leaves less of the outer loop's second-order shaping in the band. Every point with 64 dB or more at nominal R C fell into runs of 3 at short lag, or into runs of 5 at 0.6 T, from at least one start state. The SNDR also falls by 5 to 8 dB from the shortest to the longest R C, because the loop gains scale with 1/RC and nothing in the loop tracks them.

The DC error is the resonator. With the loop settled, the FIR DAC mean equals u - g x2avg, and x2 carries an average at large inputs because its waveform is no longer symmetric. The error is odd in the input, so it appears as a gain error of -0.27%.

## 3 Attempts

Each attempt was run with the ideal model, at lag 0.35 T for SNDR, and recorded here.

| attempt | space searched | best minimum SNDR with idle met | idle |
|---|---|---|---|
| 1 | k1 = k2 from 0.2 to 0.36, a from 1.0 to 2.0, g from 0.004 to 0.024, first tap q0 or q1, preset 11100 | 63.4 dB (k = 0.32, a = 1.75, g = 0.004, q1 to q4) | 99 of 99 cases fail |
| 2 | all 32 chain presets and both first decisions, for k = 0.16 and 0.24, a from 1.0 to 3.0, both tap sets | idle met only with preset 00110 (q0 first) and a k2 of 0.28 or more | 0 failures |
| 3 | k1 from 0.24 to 0.42, inner loop a k2 from 0.3 to 0.6, resonator g k1 k2 from 5e-5 to 4e-4, four presets, both tap sets | 52.8 dB at R C 1.56 (k = 0.28, a = 3.0, g = 0.002, q0 to q3) | 0 failures |

## 4 Fix

The point of attempt 3 was taken, scaled so that integrator 1 peaks at 0.19 V and integrator 2 at 0.14 V a side (k1 = 0.14, k2 = 0.0616, a = f = 1.5, g = 0.0182, taps q0 to q3, preset q0..q4 = 0, 0, 1, 1, 0). The idle behaviour is held at every lag and R C, which the transistor rows need first. The SNDR row of the specification (58 dB, model) is not met by this ideal loop at nominal R C or at the long-R C corner, and stays pending. A loop that tracks R C (a trimmed C1 and C2) or a higher oscillation mode would be the next steps to study.
