# Integrator 1: resistor bodies extracted as floating nodes

## 1 What failed

With the extracted integrator in the loop, a 150 ns idle run at tt took 305 s of CPU against 106 s on the schematic. A tt `wake` run on the extracted integrator (0.7 us) had not finished after 29 minutes of CPU, and the full CI set of fifteen whole-circuit runs would have passed the 120-minute limit of CI.

## 2 Cause

The capacitance-only extraction gives every rsil and rppd body a node of its own: 156 nodes that carry 949 capacitors and 4.9 pF in all, tied to ground by 1e15 ohm. In the kit's Magic technology the resistor body types belong to the poly class that every capacitance rule uses, and the extraction device keeps only the two heads and the substrate, so the body node connects to nothing. The kit's own comment beside those rules says that resistor types should be left out of them. Removing those capacitors from the netlist brought the same run to 143 s, and the rest of the gap is the extracted opamp, in which every finger is a device of its own (207 MOS against 43 instances in the schematic). Drawing the resistors in any other legal way kept the body type, so the layout cannot avoid it.

## 3 Fix

None in the project yet. The whole-circuit rows keep the schematic of integrator 1, which holds the same unit chain as the layout, and the drawn integrator is held to DRC, LVS, extraction and the offset row in its own configuration. The item is listed in `signoff/pending` with a reason that starts with `tool:`. A netlist with the body capacitance folded onto the two heads (half on each) would keep 7942 of the 7951 fF and remove the floating nodes.
