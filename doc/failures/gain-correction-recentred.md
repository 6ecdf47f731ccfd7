# Gain correction off centre after the DAC2 change

## 1 What failed

The DAC1 taps carried the loop model's gain correction (G = 0.99127, 24.13 kohm a tap), which gave a gain error of -0.002 % at tt in the first CI run of the rewired loop. After the DAC2 taps became T networks and the reset switches of integrator 2 were widened (failure notes on idle at the corners and on the reset residual of integrator 2), the CI run of that version gave, with the same taps, a gain error of +0.62 % at tt, -0.26 % at ss_cold and +0.77 % at ff_hot, and code errors up to 0.59 % FS: inside the 1 % rows, but no longer centred.

## 2 Cause

Not separated into its parts. Two changes bear on it: the T networks draw 56 uA more from each reference pin (46 and 27 uA a side against 14 and 3 uA), which lowers the reference by about 0.2 % over the 10 ohm pin sources, and the DAC2 taps now switch within 0.014 and 0.067 T where tap q1 lagged 6.75 T, which changes the waveform of x2 and so the resonator's DC term g x2avg. The model, which carries the new lags, moves G only to 0.99131, so most of the shift comes from what the model leaves out.

## 3 Fix

The trim piece of each DAC1 tap is now 19.94 um (286 ohm) instead of 24.51 um, which takes 0.255 % off the tap (24.07 kohm), chosen to centre the three corners on about +/-0.5 %. The drawn integrator was built again from the schematic and passes DRC and LVS in its own configuration. The CI run of this version gives a gain error of +0.35, -0.67 and +0.51 % at tt, ss_cold and ff_hot and code errors of 0.27, 0.53 and 0.39 % FS: ss_cold moved 0.41 % where tt and ff_hot moved 0.27 and 0.26 %, so the corners are inside +/-0.67 % rather than +/-0.5 %, against +/-0.77 % before. Why ss_cold moved more was not studied.
