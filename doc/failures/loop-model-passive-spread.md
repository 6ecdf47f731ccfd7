# Loop model: SNDR and DC gates over the passive spread

## 1 What failed

The rewired loop (Rdac2 and Rff in rsil, R2 and Rg in rppd, DAC2 on q0 and q1, DAC1 on q1 to q4) was run in the ideal loop model (`sizing/loop_model.py`, table Loop model gates) over the 81 passive cases. The idle gate is met in all 3888 cases and both swing gates are met. Two gates are missed:

| gate | limit | model |
|---|---|---|
| SNDR at -6 dBFS, worst case, lag 0.15 T | >= 60 dB | 58.4 dB (rsil bcs, rppd wcs, cap wcs, 0 C) |
| SNDR at -6 dBFS, worst case, lag 0.35 T | >= 60 dB | 60.0 dB |
| DC code error at +/-0.45 V after the gain correction | <= 0.25 % FS | 0.71 % FS |

At nominal passives the loop gives 64.3 dB at both lags.

## 2 Cause

The wiring removes rsil from the in-band gain and from the DC error exactly: every figure of the model is the same at rsil bcs, typ and wcs. What is left follows the rppd and cap_cmim product, because R2 C2 and Rg C1 set the outer integrator gain and the resonator. Over that product (0.81 to 1.23 times nominal) the slope of the DC transfer moves by 0.5 to 0.9%, and it also moves with the loop lag. At exactly +/-0.45 V the loop can lock to a rational pattern (12 ones in 16 clocks at nominal passives), so the code there sits on a step of the transfer and not on its slope.

## 3 Attempts

Each attempt was run in the ideal model with the gain correction that zeroes the nominal slope.

| attempt | space searched | best worst-case SNDR with idle met | DC slope spread |
|---|---|---|---|
| 1 | the point of the plan (k1 = 0.2865, k2 = 0.2977, g = 0.0084, f = 2.708, a0 = 2.047, a1 = 0.382), scaled s1 = 0.24, s2 = 0.060, DAC1 chain lag 0.15 T | 58.4 dB over 81 cases (16384 clocks) | 0.71 % FS worst code error |
| 2 | 54 points: g 0.005 to 0.0084, a0 1.8 to 2.3, a1 0.25 to 0.5, k1 0.2865 and 0.33, on the 8 hull cases and nominal (8192 clocks) | 62.2 dB on the hull, the plan's point; 18 of 54 points hold runs of 4 | 0.41 to 1.05 %, 0.69 % at the plan's point |
| 3 | feed-in f from 2.0 to 3.2 with g 0.0065 and 0.0084 | 62.5 dB on the hull (f = 2.0), 60.4 dB at f = 2.429 | 0.66 to 0.94 % |

## 4 Fix

The point of the plan was kept, because no point of attempts 2 and 3 holds runs of 4 with a clearly better worst-case SNDR, and none brings the DC spread under 0.25%. The gain correction is a fixed Rin/Rdac1 ratio set from the transistor `dc` bench at tt, so that the remaining spread of about +/-0.35% is shared between ss_cold and ff_hot against the 1% rows. The model gates that are not met stay in the table as not met. The SNDR row of the specification (58 dB, model) is judged by the real-number model, which is not built yet.
