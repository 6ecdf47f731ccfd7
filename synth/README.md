# Loop logic and logic rail

## 1 Design

`loop_logic` holds the modulator's register chain. The comparator's latch output `cmp` is taken on every rising CLK edge into q0, one full clock after the decision, and shifts on through q1 to q4. DOUT is driven from q0, the two inner DAC taps from q0 and q1, and four consecutive stages (q1 to q4, or q0 to q3) drive the FIR DAC taps. A second chain shifts the complement of every bit, so each DAC half has a flop of its own and every differential DAC edge averages one rising and one falling flop edge. Each DAC output, DOUT included, comes from its own flop, so no two output ports share a net and the two flops of a pair carry equal loads.

While `run` is low every chain flop loads its preset value on each rising CLK edge, and the complement flop loads its inverse. The preset is synchronous so that every flop, preset to 1 or to 0, is the same plain cell `sg13g2_dfrbpq_1` driving from Q with RESET_B tied high, and a pair differs only in the gate in front of its D input. The clock must run during wake-up for the preset to load, which the release needs anyway. `run` comes from a two-flop synchroniser whose input is tied high and whose flops are reset asynchronously while `bias_ok & ~pd` is low. It rises on the second rising CLK edge after the release request, and the chain first moves on the edge after that. `run` also opens the integrator reset switches, so the preset and the switches are released on the same edge.

The logic runs on VDDL, a rail switched by `logic_rail`. One PMOS header gated by PD connects VDDL to VDD, and a cap_cmim of about 1 pF decouples it. Always-on AND2 gates on VDD pass DOUT and RUN while PD is low and hold them low while PD is high. The PD input of each AND2 drives the NMOS next to VSS, so an input that floats with the dead rail draws no crowbar current. The DAC drivers are supplied from VDDL too, so their inputs come straight from `loop_logic` with no clamp.

## 2 Parameters

The system model sets the following parameters of `loop_logic`. `make logic` takes them as plain integers in LOGIC_PARAMS (for example `LOGIC_PARAMS="TAP_FIRST=0 PRESET=6"`).

| parameter | default | meaning |
|---|---|---|
| TAP_FIRST | 1 | first chain stage on the FIR taps: 1 for q1 to q4, 0 for q0 to q3 |
| PRESET | 5'b01100 (q2 = q3 = 1, the middle of a 4/4 cycle with DAC1 at zero) | value of q0 to q4 (bit 0 is q0) while `run` is low; the complement chain holds its inverse |

## 3 Pins

The synthesised subcircuit `loop_logic` in `build/logic/loop_logic.sp` has its ports in the following order. Bus bits are named `tap_p.0` to `tap_p.3` by write_spice. VDD must be connected to VDDL.

| order | port | direction | function |
|---|---|---|---|
| 1 | clk | in | 320 MHz clock, rising edges only |
| 2 | pd | in | PD pin, active high, asynchronous |
| 3 | bias_ok | in | bias-ready flag |
| 4 | cmp | in | comparator latch, high when integrator 2 is positive |
| 5, 6 | dac2_p.0, dac2_p.1 | out | q0 and q1 for the two DAC2 taps |
| 7, 8 | dac2_n.0, dac2_n.1 | out | their complements |
| 9 to 12 | tap_p.0 to tap_p.3 | out | FIR taps, stage TAP_FIRST + k on bit k |
| 13 to 16 | tap_n.0 to tap_n.3 | out | complements of the taps |
| 17 | dout | out | q0 |
| 18 | run | out | high once released |
| 19, 20 | VDD, VSS | supply | switched rail VDDL, ground |

The hand-written subcircuit `logic_rail` in `circuits/logic_rail.sp` has the following ports, in this order. Every `*_IN` port is wired to the `loop_logic` output of the same name.

| order | port | function |
|---|---|---|
| 1, 2, 3 | VDD, VSS, PD | always-on supply, ground, PD pin |
| 4 | VDDL | switched rail for `loop_logic` |
| 5, 6 | DOUT_IN, DOUT | DOUT pin |
| 7, 8 | RUN_IN, RUN | integrator switch release |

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

The DAC predrivers were later moved onto VDDL as well, which adds their switching current to the header and was not simulated here. The header cannot hold the drop under 20 mV at 0.25 mA within its 20 um limit (see the failure notes). The logic itself draws about 0.1 mA, so the drop in operation stays near 13 to 15 mV. `loop_logic` has no clock buffer, so its CLK port loads 13 flop clock inputs.

## 5 Build and test

The netlists and the testbench are built from the project root by the targets below.

| command | result |
|---|---|
| `make logic` | `build/logic/loop_logic.v` and `build/logic/loop_logic.sp`, checked by `synth/check_netlist.py` |
| `make logic-test` | Icarus testbench on the RTL with both tap choices and on the synthesised netlist with the kit's cell models |
| `python3 -m pytest -q tests` | tests of the measurement tools |

The netlist check fails unless every instance in the SPICE netlist has its pins in the kit's SPICE order, the subcircuit ports are as in Section 3, no jumper source aliases two nets, and each DAC pair is driven from the same pin of the same flop cell clocked by `clk`. The testbench prints `N passed, N failed` and `unknown_outputs = N` and exits non-zero on any failure.
