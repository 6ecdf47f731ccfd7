# Integrator 2: C2 released holding the DAC2 current times the switch

## 1 What failed

With the DAC2 taps drawn as T networks (failure note on idle at the corners), the `wake` bench at ss_cold still gave no value: after the release the runs were 7, 8, 3, 4, 5 and then wandered between runs of 4 and pairs of 3, 3 and 5, 5, so the fs/8 cycle did not hold for the 16 runs the bench needs. tt and ff_hot held runs of 4.

## 2 Cause

A probe of the same wake deck at ss_cold (x1, x2, RST and BIAS_OK saved; schematic, run by hand outside CI) showed x2 at +155 mV differential all through the reset, against a cycle swing of about +/-60 mV. In reset the switch across each C2 closes the loop of integrator 2 around the switch alone, while the DAC2 taps keep driving their preset: about 17 uA a side (14 uA from tap q0, 3 uA from tap q1, both of the same sign in the preset). That current flows through the switch, so C2 is released holding 2 I Rsw. The switches were 8 um transmission gates, whose gates have only 0.48 V over the 0.6 V common mode at ss, 1.08 V, 0 C: about 4.5 kohm there, against about 1 kohm at tt. The loop therefore starts far off its cycle at ss_cold, and the model's recovery table already shows that a loop started off its cycle can stay out of runs of 4.

## 3 Fix

The four switches of integrator 2 are now 64 um (eight fingers) and their inverter 4/2 um; RST comes from an sg13g2_inv_4 instead of an inv_1. When off, each gate sits 0.6 V beyond its source, so the wider switches add no leakage across C2 worth counting. The same probe gave x2 = +22 mV at release, and the runs after it were 4, 5 and then 4 to the end of the 0.7 us record. `stab2` (schematic) gives 69.6, 67.1 and 67.6 degrees of phase margin at ss_cold, tt and ff_hot after the change (70.3, 68.2 and 68.7 before), and 69.9, 74.3 and 77.3 degrees for the common mode.
