# SNDR margin under the sine-fit measure

## 1 What failed

The SNDR row was judged on a measure that took bins bin_in +/- 4 as signal at one tone. The model bench now fits a four-parameter sine to each record and takes the in-band power of the residual, from the first bin to 2 MHz, as noise and distortion. Its figure is the worst of five coherent tones (bins 11, 31, 51, 71 and 97: 215, 605, 996, 1387 and 1895 kHz) at -6 dBFS.

On the model parameters of the CI run of the drawn first integrator, the reviewed loop point (k1 = 0.2865, k2 = 0.2977, g = 0.0084, f = 2.708, a0 = 2.047, a1 = 0.45) gives 58.12, 56.45 and 58.88 dB at tt, ss_cold and ff_hot. The old measure gave 63.56, 64.88 and 60.99 dB on the same parameters.

At ss_cold, the same point gives 41.1 dB at -5.95 dBFS and 49.3 dB at -6.05 dBFS. A burst of error then sits near a peak of the tone: the cycle slips and runs reach 13 clocks.

## 2 Cause

Two effects, each found in the runs below.

- **Floor.** The loop's in-band error floor lies near 60 dB. It is the median of the fifteen records a corner, five tones at -6.1, -6.0 and -5.9 dBFS. The worst of the five tones at one level falls about 2 dB under that median.
  - It moves by that much with a change of level of 0.05 dB, or with the rounding of the model parameters to six digits. The error sits mostly in lines beside the tone, not in a smooth floor.
  - The ideal loop model (`sizing/loop_model.py`, no opamp pole, no edge delay) gives the same floor. At nominal passives, the reviewed point gives a mean of 60.0 dB over five tones and three lags. No point that holds runs of 4 in all 3888 idle cases gave more than 62 dB there.
- **Bursts at ss_cold.** The bcs passives give the most loop gain there. The clock-to-DAC delay is the longest there: 0.91 to 0.97 ns (0.29 to 0.31 T), against 0.58 ns at tt.
  - With the tt edge delays, or with the tt integrator weights, the bursts at -5.95 dBFS vanish in the real-number model.
  - The ideal model shows no bursts, even at a lag of 0.65 T.

## 3 Attempts

| attempt | what was run | best | outcome |
|---|---|---|---|
| 1 | Ideal model: 240 and 429 random points over k1, k2, g, f, a0 and a1, then 120 points near the best ten. Each point passed the idle gate, then took five tones at lags 0.15 and 0.35 T, at nominal passives and four corners of the passive hull. | worst 58.6 dB, mean 61.5 dB over the hull (k1 = 0.40, a0 = 2.45 to 2.62) | These points raise k1/a0. In the real-number model they burst at ss_cold: 34.0 and 40.1 dB at -6 dBFS. Rejected. |
| 2 | Real-number model: single steps of each coefficient at ss_cold, tt and ff_hot. Then a pattern search (`sizing/loop_search.py`, record `doc/records/loop_search.csv`) over the coefficients that integrator 2 and the resistor bank set. Each candidate ran 45 records (three corners, five tones, three levels), with the weights scaled from the recorded parameters. | k1 = 0.3094, k2 = 0.3156, a0 = 2.354, a1 = 0.36: score 58.66 dB. Rebuilt (R2, C2, DAC2 taps, DAC1 trim), the model bench gave 61.00, 59.96 and 59.54 dB. The crossings gave 58.35, 56.08, 57.60 and 57.47 dB. | With k1 raised 8 %, a 3-4-5-4 mixed cycle holds itself at zero input at ss_cold. The logic bench then fails twice ("no 16 runs of 4 within 2000 clocks after a long run and the 16-clock cycle"): the lock detector is armed by a long run only and has already fired. Rejected for the idle behaviour. |
| 3 | k1 kept at 0.2865 (C1, R2 and the lock behaviour of the reviewed loop). Eight points over k2, a0, a1 and f ran the logic bench at three corners and the 45 records. | a0 = 2.354 with the reviewed k2, a1 and f: no logic failure, worst of 15 at 59.11, 56.87 and 57.38 dB before it was built | Built (DAC2 tap q0 18.58 kohm, DAC1 trim 321 ohm), the model bench gives 57.94, 55.63 and 58.37 dB at tt, ss_cold and ff_hot. The crossings give 56.26, 57.56, 57.13 and 56.84 dB. |

Raising a0 by 15 % removes the bursts that the reviewed point has at ss_cold. Over 15 records there, the worst moves from 41.2 dB to 58.9 dB. The floor does not move.

## 4 Result

- The loop is built at the point of attempt 3. The sndr row is missed at tt and ss_cold and is listed in the pending list with its figures. The planted fault aimed at that row can no longer be judged, and is listed there too: with it, the bench gives 50.34, 55.93 and 51.44 dB.
- The 60 dB design target, at every corner and crossing, was met by no point that holds the logic bench. Meeting it needs an in-band floor about 3 dB lower than this loop structure gives with runs of 4 held. A change of structure is not built.
- The stretch row (64 dB) is met nowhere.

## 5 The fit at -60 dBFS

- **What failed.** The first `make model-records` stopped at a -60 dBFS record. The measure refused it: "the fit left bin 31 for 31.089".
- **Cause.** The measure refused any fit that moved more than 0.01 bin. At -60 dBFS the in-band error near the tone is as strong as the tone, and it moves the fitted frequency by about 0.1 bin.
- **Fix.**
  - The fit may now move by up to half a bin. A tone in a neighbouring bin still takes it a whole bin away and fails, as the tests for bins 27, 30 and 47 show. A test of a tone at 0 dB SNDR was added.
  - `doc/curves.py` keeps a refused record in the CSV with its reason instead of stopping.
  - The -6 dBFS figures do not change, since the fit there moves by about 1e-4 bin.
