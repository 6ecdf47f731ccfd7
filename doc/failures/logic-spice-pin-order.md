# write_spice pin order and aliases

## 1 What failed

The first SPICE netlist from write_spice listed each cell's pins in the Liberty order (for sg13g2_sdfbbp_1: CLK D Q Q_N RESET_B SCD SCE SET_B), had no supply pins on any instance or on the subcircuit, printed no `.SUBCKT` line for the top module, and joined internal names to output ports with zero-volt sources (`V0 run sync.1 DC 0`). The kit's SPICE order is Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS, and a source between blocks is not allowed.

## 2 Fix

Before write_spice the script replaces the Liberty cells with blackboxes whose ports are read from the kit's SPICE subcircuits, adds VDD and VSS ports to the top module, ties every instance's supply pins to constants that write_spice prints as VDD and VSS, and clears the top attribute so that a subcircuit is written. Internal wires are split and renamed private before the last clean-up, so every output port is driven directly. `synth/check_netlist.py` compares every SPICE instance with the Verilog netlist in the kit's pin order and fails on any other element than a cell instance.
