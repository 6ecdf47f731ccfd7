# Integrator 1: LVS refused the estimated wire loads

## 1 What failed

The first LVS run of the drawn integrator failed before any device was compared. The schematic held fifteen estimated wire-load capacitors (five in the integrator network, ten in the opamp), and ideal capacitors have no layout to match.

## 2 Cause

The estimates were written into the cells that are now drawn. Once the layout exists, its extracted wiring takes their place, so they only stand in the way of the match.

## 3 Fix

The integrator network lost its estimates, and the opamp's estimates moved into the wrapper `opamp`, which integrator 2 uses. Integrator 1 takes `opamp_bare`, which holds the same core and CMFB without them. Because the sign-off command finds a subcircuit only through a listed cell of that name, `opamp_bare`, `opamp_core` and `opamp_cmfb` are listed cells of `circuits/opamp.sp`. The stability bench of integrator 1, which must open the loop and so runs the schematic pieces, carries the extracted wiring as capacitors to ground (about 0.42 pF on each summing node, 0.40 pF on each output and 0.16 pF on each compensation node). LVS then matched 223 devices and 20 ports.
