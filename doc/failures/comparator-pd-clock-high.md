# Comparator evaluating in PD with the clock stopped high

## 1 What failed

The specification holds the PD current with the clock stopped, at either level. The `pd` bench held the clock at 0 V only. Once it also raised the clock once after the operating point, at -0.3, 0 and +0.3 V differential input, it read 596.3 uA at ff_hot (1.32 V, 105 C) with the clock high at -0.3 V, against 2 uA. The clock-low cases and the clock-high cases at 0 and +0.3 V stayed at 1.21 to 1.32 uA. The run was `signoff sim signoff/modulator.toml pd --corner ff_hot`, on the generated netlist of the drawn integrator 1 with the other blocks as schematics.

## 2 Cause

The comparator's tail was switched by the clock alone, so with the clock high the StrongARM evaluated although PD was asserted. The integrators are shorted in PD, but the input still reaches X2 through Rff, so X2P - X2N follows the input (about +12 mV at -0.3 V), and at zero input the part's own offset decides. A decision that sets OUTP high makes the NOR set-reset stage pull OUTP up through its 4 um PMOS pair against the 2 um PD pull-down, which was sized for a latch that only holds while the clock is low. OUTP rested near 0.25 V, and the set-reset stage and the inverters behind it conducted from rail to rail.

## 3 Fix

PD now holds the comparator in its reset state at either clock level. An inverter inside the cell makes PDB from PD, which drives three devices:
- an NMOS footer under the tail switch, opened by PDB, so no tail current flows in PD;
- two 0.5 um PMOS pull-ups that hold both latch nodes at VDD, so both set inputs stay low and the PD pull-down keeps OUTP low, as with the clock low.

The footer's width was set from the 1 mV decision time of the `comparator_decision` bench at ss_cold (0.801 ns without a footer): 12 um added 38 ps, 24 um 20 ps, 48 um 11 ps and 96 um 6.6 ps. The footer is 48 um wide. Its gate is static while the loop runs, so only its series resistance is felt.

After the fix the `pd` bench reads 1.345 uA at ff_hot, 0.372 uA at tt and 0.136 uA at ss_cold (each at 1.32 V, 105 C, worst of the six cases, the clock-high cases about 0.14 uA over the clock-low ones at ff_hot). The model's comparator delay grew by 9 to 11 ps at the three corners (906.5 ps at ss_cold), still well inside one clock, and its input-edge times moved by under 0.5 ps. The worst-tone SNDR of the `model` bench moved from 57.94 to 59.77 dB at tt and from 58.37 to 58.21 dB at ff_hot, and stayed at 55.63 dB at ss_cold. The worst of five tones scatters about 2 dB under the loop's floor near 60 dB (failure note on the SNDR margin of the sine-fit measure), so this move is no gain of the fix. The offset bench gives 3.63 mV at tt (30 samples) against 3.56 mV before, and the `logic` bench at the new parameters has no failure in 7482 checks.

The bench does not run mismatch samples. With the footer open, no tail current flows whatever the offset, and the +/-0.3 V cases put about 12 mV across the comparator in each direction, which is more than its offset.
