# Loop logic, control logic and logic rail

## 1 Design

`loop_logic` holds the modulator's register chain. The comparator's latch output `cmp` is taken on every rising CLK edge into q0, one full clock after the decision, and shifts on through q1 to q4. DOUT is driven from q0, the two inner DAC taps from q0 and q1, and four consecutive stages (q1 to q4, or q0 to q3) drive the FIR DAC taps. A second chain shifts the complement of every bit, so each DAC half has a flop of its own and every differential DAC edge averages one rising and one falling flop edge. Each DAC output, DOUT included, comes from its own flop, so no two output ports share a net and the two flops of a pair carry equal loads.

While `run` is low every chain flop loads its preset value on each rising CLK edge, and the complement flop loads its inverse. The preset is synchronous so that every flop, preset to 1 or to 0, is the same plain cell `sg13g2_dfrbpq_1` driving from Q with RESET_B tied high, and a pair differs only in the gate in front of its D input. The clock must run during wake-up for the preset to load, which the release needs anyway. `run` comes from a two-flop synchroniser whose input is tied high and whose flops are reset asynchronously while `bias_ok & ~pd` is low. It rises on the second rising CLK edge after the release request, and the chain first moves on the edge after that. `run` also opens the integrator reset switches, so the preset and the switches are released on the same edge.

`control_logic` drives READY and re-arms the preset when the loop has left the fs/8 cycle. It takes q0 (DOUT) on every rising CLK edge while `run` is high and measures the length of each run of equal bits. READY rises READY_CLOCKS clocks after the chain's first move and falls on the first edge with `run` low. The lock detector sends a one-clock `rearm` pulse from a flop on a sustained pure pattern, PURE_RUNS + 1 runs in a row of exactly 3 or of exactly 5 clocks, or when the output holds for more than STUCK_CLOCKS clocks. Runs that merely differ from 4, as an input or an offset makes them, never re-arm. The first run after a release counts from the preset q0, which belongs to it. `rearm` clears the release synchroniser of `loop_logic`, so `run` drops at once, the chain takes its preset on the next edge and `run` rises again two edges later, which holds the integrator switches closed for three clocks. Every flop of `control_logic` is reset asynchronously while `alive` (`bias_ok & ~pd`) is low. `modulator_logic` joins the two blocks and is the top of the logic flow and of the reset test.

In the whole-circuit runs `loop_logic` is simulated as transistors, because its timing sets the loop. `control_logic` synthesises to 275 cells, 55 of them sg13g2_dfrbpq_1 on CLKB, which as transistors would more than double the CPU time of every whole-circuit run, so its gate netlist runs in the XSPICE model d_cosim. Verilator refuses the UDPs of the kit's cell models, so `synth/cell_models.py` writes a plain model of each cell used from the function and ff attributes of the typical Liberty. `make logic` builds the Verilator library `build/logic/control_logic.so` with `ngspice vlnggen` from the gate netlist, these models and the wrapper `synth/control_cosim.v`, which packs the ports into one input and one output vector because vlnggen takes them in Verilator's order. Every deck that includes `circuits/modulator.sp` gives the model `control_logic_cosim` its path and an output delay of 300 ps, close to a flop's clock-to-Q. The library is two-state, and it can hold one instance only, because the ngspice shim that vlnggen compiles in keeps the output state in static storage.

The electrical side of the absent cells is put back around the model. `synth/pin_loads.py` sums the Liberty input capacitance (typical corner) of every cell pin on each input of the gate netlist, and `build/logic/control_loads.sp` holds one capacitor a net: 152 fF on CLKB, 280 fF on ALIVE, 53 fF on RUN_L and 26 fF on DOUT_L. adc_bridge inputs read these nets at VDD/2. A kit sg13g2_nor2b_2 forms ALIVE from BIAS_OK and PD, and the model's outputs drive two sg13g2_buf_1 through dac_bridges (0 to VDD, 50 ps edges), which drive REARM and READY_IN. Two stand-ins draw the current of the cells: a buf_8 that charges 1 pF on every rising clock edge, and an off NMOS of 800 um that leaks as the cells do (Section 4).

`loop_logic` runs on VDDL, a rail switched by `logic_rail`. One PMOS header gated by PD connects VDDL to VDD, and a cap_cmim of about 1 pF decouples it. Always-on AND2 gates on VDD pass DOUT, RUN and READY while PD is low and hold them low while PD is high. The PD input of each AND2 drives the NMOS next to VSS, so an input that floats with the dead rail draws no crowbar current. The DAC drivers are supplied from VDDL too, so their inputs come straight from `loop_logic` with no clamp.

The control logic has a rail of its own, VDDC, switched by `control_rail` in `circuits/control_rail.sp`, so that its clock-edge current never moves the DAC predrivers on VDDL. A 40 um PMOS header gated by PD connects VDDC to VDD, and 2 pF of cap_cmim decouple it. The ALIVE gate, the output buffers and both stand-ins sit on VDDC. READY_IN leaves through the READY clamp of `logic_rail`, and REARM goes to `loop_logic` on VDDL. While PD is high the cells pull VDDC down to a few millivolts, so the header leaks its whole off current.

## 2 Parameters

The system model sets the following parameters of `loop_logic`. `make logic` takes them as plain integers in LOGIC_PARAMS (for example `LOGIC_PARAMS="TAP_FIRST=0 PRESET=6"`).

| parameter | default | meaning |
|---|---|---|
| TAP_FIRST | 1 | first chain stage on the FIR taps: 1 for q1 to q4, 0 for q0 to q3 |
| PRESET | 5'b01100 (q2 = q3 = 1, the middle of a 4/4 cycle with DAC1 at zero) | value of q0 to q4 (bit 0 is q0) while `run` is low; the complement chain holds its inverse |

The lock rules are set by the parameters of `control_logic` below. `modulator_logic` and the co-simulation library take the defaults.

| parameter | default | meaning |
|---|---|---|
| READY_CLOCKS | 300 | clocks from the chain's first move to READY |
| STUCK_CLOCKS | 256 | longest run that does not re-arm |
| PURE_RUNS | 32 | equal runs of 3 or of 5 after the first that re-arm |
| LONG_RUN | 12 | run length above which the one-shot check is armed |
| CHECK_CLOCKS | 1024 | window of the one-shot check, a power of two |
| MEAN_LIMIT | 16 | largest imbalance of ones and zeros in a quarter of the window |
| MIXED_RUNS | 4 | runs other than 4 in the last quarter that fire the check |

## 3 Pins

The synthesised subcircuit `loop_logic` in `build/logic/loop_logic.sp` has its ports in the following order. Bus bits are named `tap_p.0` to `tap_p.3` by write_spice. VDD must be connected to VDDL.

| order | port | direction | function |
|---|---|---|---|
| 1 | clk | in | 320 MHz clock, rising edges only |
| 2 | pd | in | PD pin, active high, asynchronous |
| 3 | bias_ok | in | bias-ready flag |
| 4 | cmp | in | comparator latch, high when integrator 2 is positive |
| 5 | rearm | in | one-clock pulse from `control_logic`, clears the release synchroniser |
| 6, 7 | dac2_p.0, dac2_p.1 | out | q0 and q1 for the two DAC2 taps |
| 8, 9 | dac2_n.0, dac2_n.1 | out | their complements |
| 10 to 13 | tap_p.0 to tap_p.3 | out | FIR taps, stage TAP_FIRST + k on bit k |
| 14 to 17 | tap_n.0 to tap_n.3 | out | complements of the taps |
| 18 | dout | out | q0 |
| 19 | run | out | high once released |
| 20, 21 | VDD, VSS | supply | switched rail VDDL, ground |

The ports of `control_logic` are listed below in the order of the d_cosim instance, inputs first. The wrapper carries them as bits 3 to 0 of `pins_in` and bits 1 and 0 of `pins_out`.

| order | port | direction | function |
|---|---|---|---|
| 1 | clk | in | 320 MHz clock, rising edges only |
| 2 | alive | in | ALIVE, `bias_ok & ~pd`, low resets every flop asynchronously |
| 3 | run | in | `run` of `loop_logic` |
| 4 | bit_q0 | in | `dout` of `loop_logic` |
| 5 | rearm | out | one-clock pulse that presets the loop again |
| 6 | ready | out | READY before its clamp |

`modulator_logic` has the ports of `loop_logic` without `rearm` and without the supplies, and adds `ready` as its last output.

The hand-written subcircuit `logic_rail` in `circuits/logic_rail.sp` has the following ports, in this order. Every `*_IN` port is wired to the logic output of the same name.

| order | port | function |
|---|---|---|
| 1, 2, 3 | VDD, VSS, PD | always-on supply, ground, PD pin |
| 4 | VDDL | switched rail for the logic |
| 5, 6 | DOUT_IN, DOUT | DOUT pin |
| 7, 8 | RUN_IN, RUN | integrator switch release |
| 9, 10 | READY_IN, READY | READY pin |

The hand-written subcircuit `control_rail` in `circuits/control_rail.sp` has the following ports, in this order. REARM_IN and READY_IN come from the dac_bridges of the model.

| order | port | function |
|---|---|---|
| 1, 2, 3 | VDD, VSS, PD | always-on supply, ground, PD pin |
| 4 | BIAS_OK | bias-ready flag |
| 5 | VDDC | switched rail for the control logic |
| 6 | ALIVE | `alive` input of the control logic |
| 7, 8 | REARM_IN, REARM | re-arm pulse to `loop_logic` |
| 9, 10 | READY_IN, READY | READY to the clamp of `logic_rail` |

## 4 Measured figures

The figures below come from ngspice runs of the first synthesised netlist, on the set/reset scan flop sg13g2_sdfbbp_1 with an asynchronous preset, and the first `logic_rail`, which still clamped every DAC driver input with an AND2, made with `signoff sim` on a scratch configuration that is not committed and not run in CI. The clock came through 50 ohm with 50 ps edges, each DAC output was loaded by 30 fF in place of the DAC driver, DOUT by 20 fF and one inverter. Delays are from the CLK pin at VDD/2 to the output at VDD/2.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| clock to Q of the DAC flops, rise / fall | 318 / 265 ps | 516 / 427 ps | not run |
| AND2 clamp delay into 30 fF, rise / fall (DAC clamps since removed) | 160 / 130 ps | 253 / 205 ps | not run |
| CLK to DAC2P at the clamp output, rise / fall | 478 / 395 ps | 770 / 633 ps | not run |
| difference between the P and N paths, same direction | under 1.5 ps | under 1.5 ps | not run |
| loop_logic current, idle pattern, ideal rail | 94 uA | not run | not run |
| header drop at a 0.25 mA load | 25.0 mV | 33.5 mV | 19.3 mV |
| header drop while running random data | 12.7 mV | 14.9 mV | not run |
| lowest VDDL on clock edges, 1 pF | 1.127 V | 1.023 V | not run |
| PD current of loop_logic, header and clamps, 1.32 V, 105 C | 0.048 uA | not run | 0.271 uA |
| clamp current in PD with every input at VDD/2 | 0.001 uA | not run | 0.136 uA |

In the same runs the chain held its preset from PD release until `run` rose on the second edge after `bias_ok`, shifted the comparator pattern with no mismatch over 51 edges at tt and ss_cold, and every output went low when PD was asserted again. That netlist had 13 sg13g2_sdfbbp_1 and 855 um2 of cells. It was replaced by the synchronous preset on sg13g2_dfrbpq_1 to cut the transistor count of the whole-circuit runs by about a fifth and to gain about 100 ps of clock-to-Q, and the figures above were not run again on it.

The DAC predrivers were later moved onto VDDL as well, which adds their switching current to the header and was not simulated here. The header cannot hold the drop under 20 mV at 0.25 mA within its 20 um limit (see the failure notes). The logic itself draws about 0.1 mA, so the drop in operation stays near 13 to 15 mV. `loop_logic` has no clock buffer, so its CLK port loads 17 flop clock inputs.

The figures of the control logic below come from ngspice runs of `build/logic/control_logic.sp` made by hand and not committed. The clock came through 50 ohm with 50 ps edges, `bit_q0` carried a 4/4 pattern and `run` rose on the tenth clock, and currents are averaged from 50 to 150 ns while READY counts. Leakage was taken with every input low.

| figure | tt | ss | ff |
|---|---|---|---|
| current from an ideal 1.2 V rail, mean and highest | 0.395 mA, 7.2 mA | not run | not run |
| VDDC through the 40 um header with 2 pF, mean and lowest | 1.180 V, 1.107 V | not run | not run |
| the same with 4 pF | 1.180 V, 1.127 V | not run | not run |
| leakage at 1.32 V, 105 C | 0.65 uA | 0.09 uA | 3.50 uA |
| off NMOS of 800 um (the stand-in) at 1.32 V, 105 C | 0.79 uA | 0.09 uA | 3.43 uA |
| off 40 um header at 1.32 V, 105 C | 0.051 uA | 0.007 uA | 0.292 uA |

The whole circuit was run through `signoff sim` with the gate netlist, its loads, rail and stand-ins, against the RTL model with ideal bridges and no rail of its own. The READY run is the `wake` deck with a 1.3 us record on a scratch configuration that is not committed, and times are from the CLK pin edge at VDD/2.

| figure | gate netlist | RTL model |
|---|---|---|
| `pd` at tt, ss_cold and ff_hot (1.32 V, 105 C) | 0.342, 0.136, 1.228 uA | 0.291, 0.129, 0.939 uA |
| `wake` at tt | 0.6888 us | 0.6885 us |
| RUN after PD release, tt | 248.85 ns (0.97 ns after the CLK edge) | 248.48 ns (0.60 ns) |
| READY, tt | 1189.35 ns, 301st edge after RUN's, 0.85 ns after it | 1189.15 ns, the same edge, 0.65 ns after it |
| VDD current from 0.4 to 1.3 us, tt | 3.91 mA | 3.46 mA |
| VDDC from 0.4 to 1.3 us, mean and lowest | 1.180 V, 1.130 V | no VDDC |
| VDDL from 0.4 to 1.3 us, mean and lowest | 1.158 V, 0.974 V | 1.158 V, 0.972 V |

No `rearm` pulse was sent in either run. RUN comes 0.37 ns later because CLKB carries 161 fF more, the 55 clock pins and the buf_8 stand-in, and RUN_L 53 fF. While VDDC comes up after PD release, REARM rises to 0.37 V for about 0.25 ns, because the inner node of its buffer lags the rail. The release synchroniser is still held by BIAS_OK then. VDDL is the same in both runs. On VDDL the 0.39 mA of the control cells would have added about 40 mV to the drop of its header (about 100 ohm at tt).

Any XSPICE A-device makes ngspice drop trtol from 7 to 1 for the whole deck, so the `idle`, `wake`, `pd` and `dc` decks set `xtrtol=7`. The table below gives the CPU time of the `wake` deck against the same deck with the A-devices replaced by tie cells, each pair run side by side in one ngspice thread on the shared machine.

| deck | trtol | time points | CPU time |
|---|---|---|---|
| without control logic | 7 | 17904 | 449 s |
| with control logic | 1 | 27329 | 707 s |
| without control logic | 7 | 17904 | 516 s |
| with control logic, `xtrtol=7` | 7 | 17901 | 497 s |

The gate netlist with its loads, rail and stand-ins costs about 1 % more CPU than the RTL model. The table below gives the READY run (416 clocks, default solver options, since the `wake` options stop the RTL run with "timestep too small" at 648 ns) for both, run side by side, and the `wake` bench itself (224 clocks) with the gate netlist.

| deck | control logic | time points | CPU time | a clock |
|---|---|---|---|---|
| READY run, default options | RTL model | 33563 | 626 s | 1.51 s |
| READY run, default options | gate netlist | 32898 | 634 s | 1.52 s |
| `wake`, KLU and looser floors | gate netlist | 17039 | 264 s | 1.18 s |

## 5 Build and test

The netlists, the co-simulation library and the testbenches are built from the project root by the targets below.

| command | result |
|---|---|
| `make logic` | `build/logic/loop_logic.v` and `build/logic/loop_logic.sp`, checked by `synth/check_netlist.py`, the gate netlist `build/logic/modulator_logic.v` with the default parameters, `build/logic/control_logic.v` and `.sp` with their cell models `control_cells.v` and pin loads `control_loads.sp`, and `build/logic/control_logic.so` |
| `make logic-test` | the Icarus testbenches listed below |
| `python3 -m pytest -q tests` | tests of the measurement tools and of the cell model and pin load generators |

The netlist check fails unless every instance in the SPICE netlist has its pins in the kit's SPICE order, the subcircuit ports are as in Section 3, no jumper source aliases two nets, and each DAC pair is driven from the same pin of the same flop cell clocked by `clk`. `make logic-test` runs the following testbenches, and the gate netlists run on the kit's Verilog cell models.

| testbench | design | checks |
|---|---|---|
| `rtl/tb_loop_logic.sv` | `loop_logic`, RTL with both tap choices and gates | preset, release on the second edge, shifting against a reference chain, PD and bias-ready drops, `rearm` pulses that hold `run` low for three clocks |
| `rtl/tb_control_logic.sv` | `control_logic`, RTL, and its gate netlist on the kit's models and on the models of `synth/cell_models.py` | READY time and every `rearm` pulse against a reference of the rules, for 4/4, 3/3, 5/5, mixed 3/4/5, 13/2, 14/2, 2/14, a long first run, 124/2 and stuck patterns, and `alive` dropped in a run |
| `rtl/tb_reset.sv` | `modulator_logic`, RTL and gates | every input and flop unknown at start, then PD with the clock running: outputs unknown in either clock phase from the fourth edge of PD on, through a release, a 3/3 re-arm and a second PD |

Every testbench prints `N passed, N failed` and `unknown_outputs = N` and exits non-zero on any failure. `tb_control_logic` holds the defaults of Section 2 as its own parameters and fails when the RTL's differ. The gate netlist has no parameters left, so it makes the same checks less these two (477123 against 477125).
