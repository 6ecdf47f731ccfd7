# Opamp: second operating point with the reset switches closed

## 1 Design

The reset switch of each integrator sits across its capacitor, from the summing node to the opamp output. With RST high the opamp is therefore in unity feedback for the differential mode, and its outputs also drive its own input common mode through the switches.

## 2 Failure

In the first cut the sinks of the second stage were mirrored straight from IBIAS. The operating point of a sign-check testbench with RST high returned the outputs of integrator 1 at 0.09 to 0.17 V and of integrator 2 at 0.01 V at every corner, with the summing nodes near 0.23 V and the input pair off. The stability benches were not affected, because they run with RST low. Transient runs from PD release and from all nodes at 0 V reached the normal state (0.605 to 0.606 V) on that cut, so the state was found only by the operating-point solver.

## 3 Cause

Through the closed switches a low output pulls the summing nodes down against the 1.5 kohm of the input and DAC resistors. The input pair then starves, the fixed loads pull both stage-2 gates to VDD and the output devices turn off, while the sinks keep drawing their full current and hold the outputs low. The common-mode loop through the switches has positive gain once the pair leaves saturation, so the CMFB cannot recover it, and the low state is a stable equilibrium.

## 4 Fix

The load diode is now fed by one tail unit through a replica of the input pair whose gates are the opamp inputs, and the sink diode is mirrored from the same current. When the input common mode falls, the replica starves with the pair and the sinks turn off, so the resistor network pulls the outputs back to 0.6 V and the low state no longer exists. In normal operation the replica sees 0.6 V and the bias is unchanged.

The table below gives the outputs of integrators 1 and 2 at the operating point with RST high, before and after the fix, and the outputs at 0.7 us in a transient from all nodes at 0 V with the switches closed. These are scratch benches, not part of CI.

| corner | first cut (V) | with the fix (V) | from 0 V, with the fix (V) |
|---|---|---|---|
| tt | 0.119 and 0.011 | 0.600 and 0.600 | 0.600 |
| ss_cold | 0.166 and 0.012 | 0.602 and 0.602 | 0.602 |
| ff_hot | 0.090 and 0.012 | 0.599 and 0.599 | 0.599 |
