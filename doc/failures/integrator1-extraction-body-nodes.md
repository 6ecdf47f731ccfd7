# Integrator 1: resistor bodies extracted as floating nodes

## 1 What failed

With the extracted integrator in the loop, a 150 ns idle run at tt took 305 s of CPU against 106 s on the schematic. A tt `wake` run on the extracted integrator (0.7 us) had not finished after 29 minutes of CPU, and the full CI set of fifteen whole-circuit runs would have passed the 120-minute limit of CI.

## 2 Cause

The capacitance-only extraction gives every rsil and rppd body a node of its own: 156 nodes that carry 949 capacitors and 4.9 pF in all, tied to ground by 1e15 ohm. In the kit's Magic technology the resistor body types belong to the poly class that every capacitance rule uses, and the extraction device keeps only the two heads and the substrate, so the body node connects to nothing. The kit's own comment beside those rules says that resistor types should be left out of them. Removing those capacitors from the netlist brought the same run to 143 s, and the rest of the gap is the extracted opamp, in which every finger is a device of its own (207 MOS against 43 instances in the schematic). Drawing the resistors in any other legal way kept the body type, so the layout cannot avoid it.

## 3 Fix

The project writes its own simulation netlist from Magic's (`layout/extracted.py`, run by `make layout`). Magic's netlist is taken through a configuration that gives the cell no netlist of its own (`layout/magic.toml`). The 156 body nodes are tied to VSS, which drops their 1.84 pF to VSS and keeps their coupling to the signal nets as a load to VSS, 3767 of Magic's 5727 fF (66 %). The 10 shorted dummies are dropped. Every other drawn device is merged back into the schematic instance that it belongs to. The match starts from the nets that carry schematic names, fills parallel fingers into the schematic's instances by width (four 50 um instances of the input pair from twenty 10 um fingers), and walks the resistor chains from their named ends, one unit at a time. The drawn junction areas and perimeters are summed in the schematic's drain and source order, and pre_layout=0 is kept. The result has the schematic's 223 instances, so the kit draws its mismatch exactly as often as in the schematic, and both configurations take it as the cell's extracted netlist. signoff's own extraction check finds it equal to the schematic and holding more than half of Magic's capacitance.

The equivalence runs (`make extracted-equivalence`, at tt) are recorded in the design review and in the records folder. With mismatch off the offset bench gave the same decision threshold on both netlists. A 0.6 us whole-modulator run from the PD release gave the same 192 output bits with integrator peaks within 0.04 mV, at 223 s of CPU against 283 s on Magic's netlist and 221 s on the schematic. The 30-sample offset row took 3.8 CPU-minutes against 58 on Magic's netlist.

The lag benches of the model need the passive network alone, so the generator also writes the drawn network as `integrator1_network`, with its coupling to the opamp's nets put to VSS.
