# Rail monitor modulator

## 1 Design

`modulator` is a hard macro on IHP SG13G2 (sg13_lv devices, sg13g2_stdcell logic) that digitises a processor's divided core-rail sense node over a 2 MHz band. It is a second-order continuous-time sigma-delta modulator clocked at 320 MHz and held in a limit cycle at fs/8 (40 MHz). One clock of register delay in the loop makes it oscillate, so at zero input DOUT is four ones and four zeros, and the only idle tone lies twenty times above the band. The input pulse-width modulates that cycle, and a 4-tap FIR feedback DAC returns the delayed bits to the first integrator. A lock detector raises READY 300 clocks after the release and presets the loop again if it falls into the fs/6 or fs/10 cycle or stops, and once if a large input leaves it in a mixed cycle of runs 3, 4 and 5.

```
 INP,INN --Rin------+--[OPAMP1, C1]--R2--+--[OPAMP2, C2]--> COMPARATOR --> q0 --> q1 --> q2 --> q3 --> q4
 DAC1, 4 taps x 4R -+                    +-- DAC2 <-- a0 q0 + a1 q1       (every register on CLK rise)
 Rg from int2 ------+ (resonator)        +-- Rff <-- INP,INN (feed-in)     DOUT = q0, DAC1 = q1..q4
                                                     control_logic --> READY, re-arm of the preset
```

The datasheet, `doc/datasheet.rst`, gives the components, pins, electrical characteristics at each corner, the main curves, power-down and wake-up, the real-number model, the logic and the layout. The design review and its covers are in `doc/design_review.rst`, and every design failure met on the way has a note in `doc/failures/`.

## 2 Results

The table below gives every row of the specification with the figure of the CI run of the version that locked the model to the clock and added the one-shot re-arm (`.ci/run` on a clean clone, eight cores). Its verdict was SIGNOFF PASS on the modulator and SIGNOFF OPEN on integrator 1. An earlier run of the same circuits and logic, with four transistor runs of `make recovery` sharing the machine, gave the same figures. Transistor figures come from ngspice on the schematic, whose integrator 1 holds the drawn unit chain. The offset of the drawn integrator runs its extracted netlist. Model figures come from the real-number model with the parameters of the same corner's block benches.

| row | limit | tt | ss_cold | ff_hot | bench, source | status |
|---|---|---|---|---|---|---|
| idle_typical, idle: runs not 4 clocks long | 0 | 0 | 0 | 0 | `idle`, schematic | met |
| convert_typical, convert: worst code error at -0.45, 0, +0.45 V | <= 1 % FS | 0.261 | 0.532 | 0.392 | `dc`, schematic | met |
| gain_error | -1 to 1 % | 0.349 | -0.687 | 0.511 | `dc`, schematic | met |
| offset (modulator): &#124;mean&#124; + 3 sigma, 30 samples | <= 6 mV | 3.56 | | | `offset`, schematic | met |
| offset (integrator1): the same bench | <= 6 mV | 4.30 | | | `offset`, extracted integrator 1, comparator schematic | met on that netlist, open because the comparator has no layout (pending) |
| sndr at -6 dBFS | >= 58 dB | 63.59 | 63.09 | 62.50 | `model`, model | met |
| sndr_stretch | >= 64 dB | 63.59 | 63.09 | 62.50 | `model`, model | stretch, not met |
| agreement: model against transistors at -0.45, 0, +0.45 V | <= 0.5 % FS | 0.046 | 0.106 | 0.006 | `dc`, model and schematic | met |
| power, zero input | <= 6 mW | 4.28 | (3.45) | (5.92) | `idle`, schematic | met |
| wake_up | <= 2 us | 0.689 | 0.689 | 0.689 | `wake`, schematic | met, but the figure is the length of the record (pending) |
| pd_current at 1.32 V, 105 C | <= 2 uA | 0.291 | 0.129 | 0.939 | `pd`, schematic | met |
| stability_int1, stability_int1_cm | >= 45 deg | 59.9, 73.5 | 58.4, 69.2 | 62.0, 76.6 | `stab1`, schematic | met |
| stability_int2, stability_int2_cm | >= 45 deg | 67.1, 74.3 | 69.6, 69.9 | 67.6, 77.3 | `stab2`, schematic | met |
| startup | <= 2 us | 0.220 | 0.271 | 0.204 | `startup`, schematic | met |
| logic_bench: failures | 0 | 0 of 7482 | | | `logic`, RTL around the model at each corner's parameters | met |
| logic_reset: unknown outputs | 0 | 0 | | | `logic`, cell netlist in Icarus | met |
| flow_route: route violations | 0 | 0 | | | `flow`, stock OpenROAD flow | met |
| flow setup and hold slack, slow and fast, 5 % derate | >= 0 ns | 0.417, 0.236 (slow); 0.892, 0.072 (fast) | | | `flow` | met |

The three planted faults were caught in the same run: the opamp without its nulling resistor by stability_int1 (6.3 deg at tt), the lock detector that takes runs of 4 for runs of 5 by logic_bench (502 failures), and R2 at twice its length by sndr (53.0 dB at tt).

The corners are tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, 0 C, bcs passives) and ff_hot (ff, 1.32 V, 105 C, wcs passives). The power row is held at tt alone, and every process corner of `pd` runs at 1.32 V and 105 C. The rows that are not met, and the parts that are not built, are listed with their reasons in `signoff/pending`, which CI prints.

## 3 Setup and run

The EDA tools (ngspice 45 with XSPICE, Yosys, Icarus Verilog, Verilator, OpenROAD with its stock flow under `$FLOW_HOME`, Magic, Netgen, KLayout) and the IHP SG13G2 PDK under `$PDK_ROOT` must be installed, together with `signoff`, the sign-off command of the project, which is required. Python needs the packages of `requirements.txt`.

```
bash .ci/run
make all test && signoff run signoff/modulator.toml
```

The first command is the whole CI run: packages, build, tests, the pending list and `signoff run` on every configuration, with the run time of each bench. The second builds the gm/ID and delay tables, the synthesised logic and its co-simulation library and the layout, runs the tests (`make test`: pytest on the measurement and model code, and the Icarus testbenches of the loop and control logic) and signs off. The last line of `signoff run` decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The longer runs are make targets whose results are committed with the run that made them.

| target | runs | result |
|---|---|---|
| `make model-gates` | ideal loop model over the passive spread | `doc/loop_gates.md` |
| `make crossings` | block benches and `idle` at the four crossings | `doc/crossings.md` |
| `make model-params` | `model` bench at each corner | `doc/records/model_params.csv` |
| `make model-records` | SNDR against level and DC transfer, model | `doc/records/*.csv` |
| `make model-steps` | return from +/-0.45 V and +/-0.72 V at eight clock phases, two start times and three corners, model | `doc/records/model_steps.csv` |
| `make model-crossings` | `model` bench at the four crossings | `doc/model_crossings.md` |
| `make datasheet-plots` | the datasheet's plots (WAKE=run folder of a `wake` run) | `doc/plots/*.png` |
| `make recovery` | wake-up with an input and return from large inputs, tt | datasheet, Section 9 |
| `make flow` | the logic through the stock OpenROAD flow | `build/flow/flow_report.txt` |
| `make extracted-equivalence` | the generated netlist of integrator 1 against Magic's, tt | `doc/records/extracted_equivalence.md` |

## 4 Run time

A whole-circuit transient holds about 1100 devices, the standard cells included, and takes 1.7 to 2.2 s of CPU a clock in one ngspice thread on a shared eight-core machine, against a budget of about 1.1 s. KLU with looser node and charge floors and a 60 ps step cap brought a clock to 1.1 s, but one ff_hot run stopped with "timestep too small" under them, so the decks keep the 50 ps cap and default floors (see the failure notes on whole-circuit CPU time and time steps). In the CI run of this version the fifteen whole-circuit runs shared eight cores with nothing else. Each `idle` run took 39 to 40 minutes of wall time, `wake` 12 to 15, and each corner's three `dc` points 40 minutes (3861 to 4104 s of CPU together at a corner, the most at ff_hot), followed by block benches and model runs for the agreement row. The `model` bench took just over 2 minutes a corner, `flow` 3.5 minutes and `logic` 5.2 minutes (six model runs of about 2 CPU-minutes each, and the reset test). `signoff run` took 8 minutes on integrator 1 and 43 on the modulator, the faults included, and the whole CI run 54 minutes against the 30 that it aims at. With four transistor runs of `make recovery` sharing the machine the same run took 66 minutes (`idle` 47 to 48 minutes, `dc` 48 to 49). The time limits of `idle` (110 minutes), `dc` (145) and `wake` (40) are about twice the times of such shared runs. The nine `dc` points alone took 200 CPU-minutes, so two cores cannot finish CI inside its 120 minutes.

The dc bench runs its three points as three single-thread ngspice runs side by side. It stops them five minutes before the time limit of its bench in `signoff/modulator.toml` (`minutes` times `patience`), so that a stuck point is named. CI prints the wall and CPU time of every run, and a run that signoff stopped at its time limit is shown as stopped, with no time.

## 5 Files

The project is organised as follows.

| folder | contents |
|---|---|
| `sizing/` | loop model, gm/ID and delay table generators, opamp sizing |
| `circuits/` | one SPICE subcircuit a block: bias, opamp, integrator1, integrator2, comparator, dac_driver, logic_rail, modulator |
| `layout/` | gdstk layout script of integrator 1 and its picture script |
| `rtl/`, `synth/` | loop and control logic in SystemVerilog, their testbenches, Yosys synthesis to sg13g2_stdcell, the SPICE netlist and the co-simulation library |
| `model/` | real-number model of the loop, its record bench and the logic testbench around it, and the block benches of its parameters |
| `flow/` | the logic's stock OpenROAD flow at 320 MHz, slow and fast corners |
| `recovery/` | configuration of the wake-up and recovery runs (`make recovery`, outside CI) |
| `benches/` | ngspice decks of the specification's rows and the block benches |
| `tools/` | measurement code and command benches (sinc2 code, run lengths, power, SNDR, model runs and parameters, logic and flow benches, bench times) |
| `crossings/` | configuration and report of the crossing runs (`make crossings` and `make model-crossings`, outside CI) |
| `tests/` | pytest tests of the measurement code, with their cases, and the planted faults |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | datasheet with its plots, records and their script, design review, loop model gates, crossing runs and the design failure notes |
