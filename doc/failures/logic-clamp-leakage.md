# PD leakage of NOR2 clamps

## 1 What failed

The first `logic_rail` clamped each DAC driver input with an sg13g2_nor2_2 of PD and the complement flop's bit, the fastest single-stage gate that holds its output low (about 100 ps into 30 fF at tt). With the loop_logic netlist and the 20 um header, the PD current at ff, 1.32 V, 105 C was 0.327 uA, above the 0.3 uA that the architecture gives the logic and its header.

## 2 Cause

In PD the switched rail settles near 60 mV, so every clamp input sits low and turns on the lower PMOS of the NOR stack. The PD-gated PMOS above it then sees the full supply across it, and the stack effect is lost. Each NOR2_2 leaked about 16 nA through its 2.24 um PMOS, 160 nA for the ten DAC lines, on top of the header's 146 nA.

## 3 Fix

Every clamp is now an sg13g2_and2_1 with the inverted PD on the NMOS next to VSS. In PD only the 1.12 um output PMOS leaks, and the PD current is 0.271 uA. The clamp delay rose to 160 ps rise and 130 ps fall at tt into 30 fF (253 and 205 ps at ss_cold), which the system model must carry as loop delay.

## 4 Later change

The DAC drivers were then moved onto the switched rail, because their predrivers leaked about 0.2 uA each in PD on VDD. Their inputs no longer need holding in PD, so the ten DAC clamps were removed with their leakage and their delay. Only DOUT and RUN keep an AND2 clamp.
