# Comparator latch at its metastable point in PD

## 1 What failed

The `pd` bench at tt, 1.32 V, 105 C read 148 uA from VDD, against 2 uA. Both comparator outputs sat near 0.71 V, and the always-on inverter that loads CMPN conducted from rail to rail.

## 2 Cause

In PD the clock is stopped low, so both set inputs of the NOR latch are low and the latch only holds. The latch is symmetric, so the DC solution that starts the transient is its metastable point, and nothing in a noiseless transient moves it. A real latch would fall to one side, but the macro must not rely on that for its PD current. A first fix with a 0.5 um pull-down on OUTP lost against the 4 um PMOS pair in series and left the outputs at 0.73 and 0.40 V (265 uA).

## 3 Fix

The comparator has a PD input that drives a 2 um NMOS from OUTP to VSS, with an equal dummy on OUTN so the drain loads stay matched. In PD the latch now rests with OUTP low and OUTN high. The `pd` bench reads 0.258 uA at tt, 0.852 uA at ff and 0.110 uA at ss (1.32 V, 105 C, schematic).
