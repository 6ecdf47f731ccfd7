# Opamp: power-down leakage of the long-L current sources

## 1 Design

PD pulls the NMOS bias line to VSS and the PMOS gates to VDD. The plan asks for long-L gated devices, and the analog blocks share about 1 uA of the 2 uA PD budget at ff, 1.32 V, 105 C.

## 2 Failure

A single sg13_lv_nmos with its gate at 0 V and 0.6 V on the drain leaks 4.3 nA/um at L = 0.13 um but about 30 nA/um at L = 0.5 to 1 um and 21 nA/um at L = 2 um at ff_hot. The long-L tail and sinks alone would have drawn several uA. With short-L footers added, one integrator still drew 370 nA from VDD at ff_hot. Of this, 250 nA came from the two stage-2 PMOS (128 um at gm/ID 12, off with 0.72 V across them) and 128 nA ran from the sink footer node through the sink diode and its PD pull-down, around the footer.

## 3 Cause

The kit's long NMOS have a lower threshold than the short ones, so a long device is the leakier one when off. The off current of a PMOS at a given gm/ID is a fixed fraction of its on current (about 3e-4 at gm/ID 12), so a wide output stage leaks in proportion to its width. The pull-down on the sink diode gave the leakage a path that bypassed the footer.

## 4 Fix

Every NMOS current source sits over a 0.13 um footer sized 2 um per 25 uA unit, so the footers drop the same 9 mV and the mirrors stay exact. The output devices run at gm/ID 8.6 (56 um instead of 128 um), and the cross-coupled load was raised to 20 uA to keep A0 above 55 dB at tt and ss_cold. The sink diode has no pull-down of its own. The PD inverter and the reset inverters use 0.5 um PMOS.

The table below gives the current from VDD with PD and RST high, from scratch benches at ff_hot (1.32 V, 105 C).

| case | current (nA) |
|---|---|
| integrator 1, first cut with footers | 370 |
| integrator 1, with the fix | 206 |
| integrators 1 and 2, with the fix | 410 |
