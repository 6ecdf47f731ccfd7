# DAC driver: predriver leakage in PD

## 1 Design

The DAC driver is an inverter between VREFP and VREFN with a PMOS header and an NMOS footer that open in PD. Its output devices (PMOS 150 um, NMOS 90 um at L = 0.13 um) take about 0.3 pF of gate, so a two-stage predriver on VDD keeps the flop's load near 12 fF. The header and footer gates sit beyond the reference rails in PD (Vgs of +0.42 V and -0.3 V), so the reference path itself leaks only about 9 nA a driver at ff_hot.

## 2 Failure

In `benches/dac_driver_ron.sp` at ff_hot with PD asserted and VDD on, one driver draws 285 nA (IN held low) or 150 nA (IN held high). The macro has ten drivers (eight DAC1 halves and two DAC2 halves), which gives 1.5 to 2.8 uA against the whole 2 uA PD limit.

## 3 Cause

At ff, 1.32 V, 105 C an off sg13_lv_pmos at L = 0.13 um leaks about 8 nA/um and an off sg13_lv_nmos about 3.7 nA/um, and gate tunnelling adds more. The predriver holds 47 um of gate width, and about half of it is off with the full supply across it. Note that the NMOS off current grows with L in this kit (about 25 nA/um at L = 0.5 um), so a longer channel does not help there.

## 4 Attempts

A predriver gated by PD (NAND and NOR stages whose off paths are two-device stacks, PMOS at L = 0.2 um) was simulated. It leaked 60 to 90 nA a driver and slowed the driver from 0.33 ns to 0.43 ns at ss_cold. The stacks gain only about 2.7 times here, so this was dropped.

## 5 Fix

The cell is built to work with its VDD pin on the PD-switched logic rail. With that pin at 0 V in PD, the footer gate (from the internal inverse of PD) falls to 0 V, the header gate is PD itself, and the driver draws 9 nA at ff_hot from VREFP, VDD and the PD pin together. The bench prints both cases (`pd_leak_na` with VDD on, `pd_leak_rail_off_na` with the pin at 0 V). The top level must connect every dac_driver VDD pin to the switched rail (or to its own PD-switched rail) for the PD row to be met. The switched rail then also carries the predriver's switching current, about 25 uA a driver at the idle edge rate.
