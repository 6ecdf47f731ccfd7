# Integrator 2: loop bandwidth with a large input pair

## 1 Design

One opamp serves both integrators. The first cut used an input pair of 120 um by 1 um for offset, with 0.45 mA in the tail and a 1.5 pF Miller capacitor.

## 2 Failure

`benches/stab2.sp` gave a crossover of 215 MHz at ff_hot (233 MHz with the tail at 0.45 mA), against the 250 MHz target. The phase margin was 87 degrees.

## 3 Cause

C2 is only 1 pF, and the pair's gate capacitance of about 0.7 pF at L = 1 um takes a large share of the feedback, so the loop of integrator 2 sees about 0.55 of the opamp's unity-gain frequency. Integrator 1, with 7.44 pF, is not limited this way.

## 4 Fix

The pair is now 200 um by 0.5 um. It keeps about the same area for offset, runs at gm/ID 20 instead of 16 and has about half the gate capacitance. The lower output resistance of the shorter pair is made up by the cross-coupled load. With the final opamp `benches/stab2.sp` gives a crossover of 403 to 489 MHz and a phase margin of 81 to 84 degrees over the three corners.
