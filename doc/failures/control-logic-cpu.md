# Control logic: CPU time of the whole-circuit runs

## 1 What failed

Synthesised to sg13g2_stdcell, the control logic is about 110 cells (41 flops in the joined netlist against 17 in the loop logic alone). The 23 cells of the first loop logic already took about half of the CPU time of each whole-circuit run, so the control logic as transistors would have about doubled every `idle`, `wake` and `dc` run, which already take 15 to 55 minutes each in CI.

The first co-simulated `wake` run at tt still took 57 % more CPU than the same deck without the control logic (707 s against 449 s, run side by side), with 27,329 time points against 17,904.

## 2 Cause

The control logic acts only on slow events (READY, a re-arm), and its timing does not enter the loop, so it does not need transistors in these runs. The extra CPU of the co-simulated run came from ngspice itself: it cuts its step-error tolerance trtol from 7 to 1 in any deck that holds an XSPICE A-device ("Reducing trtol to 1 for xspice 'A' devices"), which a deck with one digital pull-up reproduces.

## 3 Fix

The loop logic stays a transistor netlist, and the control logic runs as its RTL through d_cosim (a Verilator library that `make` builds), with adc_bridge inputs at VDD/2 and dac_bridge outputs 300 ps after the clock edge. Every whole-circuit deck sets `xtrtol=7`, which keeps the usual tolerance. The `wake` run at tt then took 497 s against 516 s without the control logic (17,901 against 17,904 time points), and gave the same wake-up time, 0.6885 us.

The co-simulated logic draws no supply current, so its leakage in PD and its switching power are not in the `pd` and `idle` figures. Its gate netlist goes through the Icarus reset test and the OpenROAD flow instead.
