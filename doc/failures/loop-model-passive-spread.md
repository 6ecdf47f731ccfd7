# Loop model: SNDR and DC gates over the passive spread

## 1 What failed

The rewired loop (Rdac2 and Rff in rsil, R2 and Rg in rppd, DAC2 on q0 and q1, DAC1 on q1 to q4) was run in the ideal loop model (`sizing/loop_model.py`, table Loop model gates) over the 81 passive cases, with the DAC1 tap lag that a kit step of the drawn unit chain gives (`benches/dac1_lag.sp`). The swing gates are met. Three gates are missed at the chosen point:

| gate | limit | model |
|---|---|---|
| runs of exactly 4 from the PD preset | 0 of 3888 cases fail | 1 fails (rsil, rppd and cap bcs, 27 C, lag 0.35 T, -10 uV) |
| SNDR at -6 dBFS, worst case, lag 0.15 T | >= 60 dB | 59.9 dB (rsil bcs, rppd wcs, cap wcs, 0 C) |
| SNDR at -6 dBFS, worst case, lag 0.35 T | >= 60 dB | 59.4 dB |
| DC code error at +/-0.45 V after the gain correction | <= 0.25 % FS | 0.81 % FS |

At nominal passives the loop gives 65.3 and 62.4 dB at the two lags.

## 2 Cause

The wiring removes rsil from the in-band gain and from the DC error: with a fixed DAC1 lag every figure of the model is the same at rsil bcs, typ and wcs, and rsil now enters only through the lag of the DAC1 unit chain. What is left follows the rppd and cap_cmim product, because R2 C2 and Rg C1 set the outer integrator gain and the resonator. Over that product (0.81 to 1.23 times nominal) the slope of the DC transfer moves by 0.5 to 0.9%, and it also moves with the loop lag. At exactly +/-0.45 V the loop can lock to a rational pattern (12 ones in 16 clocks at nominal passives), so the code there sits on a step of the transfer and not on its slope.

## 3 Attempts

Each attempt was run in the ideal model with the gain correction that zeroes the nominal slope.

| attempt | space searched | best worst-case SNDR with idle met | DC slope spread |
|---|---|---|---|
| 1 | the point of the plan (k1 = 0.2865, k2 = 0.2977, g = 0.0084, f = 2.708, a0 = 2.047, a1 = 0.382), scaled s1 = 0.24, s2 = 0.060, DAC1 chain lag 0.15 T | 58.4 dB over 81 cases (16384 clocks) | 0.71 % FS worst code error |
| 2 | 54 points: g 0.005 to 0.0084, a0 1.8 to 2.3, a1 0.25 to 0.5, k1 0.2865 and 0.33, on the 8 hull cases and nominal (8192 clocks) | 62.2 dB on the hull, the plan's point; 18 of 54 points hold runs of 4 | 0.41 to 1.05 %, 0.69 % at the plan's point |
| 3 | feed-in f from 2.0 to 3.2 with g 0.0065 and 0.0084 | 62.5 dB on the hull (f = 2.0), 60.4 dB at f = 2.429 | 0.66 to 0.94 % |
| 4 | the DAC1 lag measured on the drawn chain (0.51 T with 1 um units, 0.18 T with 0.5 um units), then a0 2.047 to 2.4, a1 0.3 to 0.45, g 0.007 and 0.0084 on the 81 cases at lag 0.05, 0.1 and 0.4 T | 60.6 dB on the hull with no idle failure (a1 = 0.45); over all 81 cases 59.9 dB and 1 idle failure in 3888 | 0.81 % FS worst code error |

## 4 Fix

The unit chain first lagged 0.51 T at tt, because the kit's rsil model puts each unit's body capacitance on its heads, and a chain of units then behaves as a distributed RC line while one long piece lags only 2 ps. Units of 0.5 um by 109.1 um (a quarter of the body area) brought the lag to 0.18 T. The point of the plan was then kept with a1 raised from 0.382 to 0.45, the best of attempt 4. No point of attempts 2 to 4 brings the DC spread under 0.25%. The gain correction is a fixed Rin/Rdac1 ratio (G = 0.99127, the trim piece of each DAC1 tap) taken from the model's nominal slope, which leaves up to 0.8% at the passive extremes against the 1% rows. The `dc` bench at every corner checks it on transistors. The model gates that are not met stay in the table as not met. The SNDR row of the specification (58 dB, model) is judged by the real-number model, which is not built yet.

## 5 With the DAC2 tap lags

The DAC2 taps, first drawn as chains of units, lagged 0.38 T (tap q0) and 6.75 T (tap q1) at tt, which broke the transistor loop's runs of 4 at the corners (failure note on idle at the corners). They are now T networks of 0.5 um units, and the model carries their lags, scaled with rsil: lag20 = 0.014 T for tap q0 and lag21 = 0.067 T for tap q1 (`benches/dac2_lag.sp` at tt). With the same coefficients the table gives 0 idle failures in 3888, a worst-case SNDR of 57.8 dB at lag 0.15 T and 58.1 dB at 0.35 T (63.6 and 63.9 dB at nominal passives), and 0.87 % FS of DC code error after the gain correction. The designed gain G moves from 0.99127 to 0.99131, which moves the DAC1 tap from 24.132 to 24.131 kohm (0.004 %), so the drawn integrator is left as it is. No new search of the coefficients was made with the tap lags in; the SNDR and DC gates stay not met.
