# Generated against Magic's netlist of integrator 1

Written by `make extracted-equivalence` (layout/equivalence.py) at tt. Both
netlists come from the same drawn layout. The offset bench runs once with
mismatch off and then with the 30 mismatch samples of the offset row. The
whole-modulator run lasts 0.6 us from the PD preset with mismatch off.

## 1 Offset bench, mismatch off

The figures below are printed by the offset bench on each netlist.

| figure | Magic | generated |
|---|---|---|
| v_coarse | -6.90005e-07 | -6.90003e-07 |
| v_opamp | 4.13889e-12 | -5.04272e-13 |
| comparator_mv | -0.00488281 | -0.00488281 |
| integrator_mv | 4.13889e-09 | -5.04272e-10 |
| input_mv | -0.000682879 | -0.000682895 |

## 2 Offset row, 30 mismatch samples

The table below gives the input-referred offset over the samples (mV).

| netlist | mean | sigma | &#124;mean&#124; + 3 sigma | lowest | highest |
|---|---|---|---|---|---|
| magic | -0.014 | 1.429 | 4.301 | -3.536 | 2.868 |
| generated | 0.047 | 1.170 | 3.558 | -2.336 | 2.625 |

The variance ratio is 1.49, against 2.10 for a two-sided 5 % F test with 29 and 29 degrees of freedom.

## 3 Whole modulator, mismatch off

The table below compares the output bits and the integrator peaks after the release.

| netlist | bits | bits equal to Magic's | int1 peak (V) | int2 peak (V) | CPU (s) |
|---|---|---|---|---|---|
| magic | 192 | 192 | 0.02116 | 0.02666 | 283 |
| generated | 192 | 192 | 0.02112 | 0.02666 | 223 |
| schematic | 192 | 192 | 0.02204 | 0.02631 | 221 |
