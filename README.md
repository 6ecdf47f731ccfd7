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

The table below gives every row of the specification with the figure of the CI run of the version that brought the comparator's PD footer and the PD bench at both clock levels (`.ci/run` on a clean clone with an empty HOME, eight cores, nothing else running). Its verdict was SIGNOFF OPEN on the modulator (the sndr row, missed at ss_cold, and the fault aimed at it, both on the pending list) and SIGNOFF OPEN on integrator 1 (offset, pending until the comparator is drawn). Transistor figures of `dc`, `wake`, `pd` and `offset` come from ngspice on the drawn integrator 1, simulated as the netlist generated from its layout's extraction, with the rest of the macro as schematic and the control logic as its gate netlist in d_cosim. `stab1`, `stab2` and `startup` run schematics. Model figures come from the real-number model with the parameters of the same corner's block benches, which take the drawn integrator too.

| row | limit | tt | ss_cold | ff_hot | bench, source | status |
|---|---|---|---|---|---|---|
| idle_typical, idle: runs not 4 clocks long | 0 | 0 | 0 | 0 | `dc` at 0 V, drawn integrator 1 | met |
| convert_typical, convert: worst code error at -0.45, 0, +0.45 V | <= 1 % FS | 0.265 | 0.195 | 0.395 | `dc`, drawn integrator 1 | met |
| gain_error | -1 to 1 % | 0.351 | -0.205 | 0.523 | `dc`, drawn integrator 1 | met |
| offset (modulator): &#124;mean&#124; + 3 sigma, 30 samples | <= 6 mV | 3.63 | | | `offset`, drawn integrator 1, comparator schematic | met |
| offset (integrator1): the same bench | <= 6 mV | 3.63 | | | `offset`, the same | met on that netlist, open because the comparator has no layout (pending) |
| sndr at -6 dBFS, worst of five tones, sine fit | >= 58 dB | 59.77 | 55.63 | 58.21 | `model`, model | missed at ss_cold (pending, three attempts) |
| sndr_stretch | >= 64 dB | 59.77 | 55.63 | 58.21 | `model`, model | stretch, met nowhere |
| agreement: model against transistors at -0.45, 0, +0.45 V | <= 0.5 % FS | 0.079 | 0.413 | 0.088 | `dc`, model and drawn integrator 1 | met |
| power, zero input | <= 6 mW | 4.83 | (3.85) | (6.63) | `dc` at 0 V, drawn integrator 1 | met |
| wake_up | <= 2 us | 0.250 | 0.307 | 0.216 | `wake`, drawn integrator 1 | met |
| pd_current at 1.32 V, 105 C, clock stopped low or high | <= 2 uA | 0.372 | 0.136 | 1.345 | `pd`, drawn integrator 1 | met |
| stability_int1, stability_int1_cm | >= 45 deg | 59.9, 73.5 | 58.4, 69.2 | 62.0, 76.6 | `stab1`, schematic | met |
| stability_int2, stability_int2_cm | >= 45 deg | 67.1, 74.3 | 69.6, 69.9 | 67.6, 77.3 | `stab2`, schematic | met |
| startup | <= 2 us | 0.220 | 0.271 | 0.204 | `startup`, schematic | met |
| logic_bench: failures | 0 | 0 of 7482 | | | `logic`, RTL around the model at each corner's parameters | met |
| logic_reset: unknown outputs | 0 | 0 | | | `logic`, cell netlist in Icarus | met |
| flow_route: route violations | 0 | 0 | | | `flow`, stock OpenROAD flow | met |
| flow setup and hold slack, slow and fast, 5 % derate | >= 0 ns | 0.417, 0.236 (slow); 0.892, 0.072 (fast) | | | `flow` | met |

The wake-up is the later of the bias currents within 2 % of their final value (0.224, 0.276 and 0.206 us) and the start of the last stretch of runs of 4 (0.250, 0.307 and 0.216 us), from a 0.69 us record. The power at tt holds 0.39 mA on the control logic's rail from a stand-in for its cells, which run in d_cosim. The flow's power report gives the logic's own switching power (datasheet, Section 3). At ff_hot the active power is 6.63 mW, over the 6 mW that the specification holds at tt only.

Two of the three planted faults were caught in the same run: the opamp without its nulling resistor by stability_int1, and the lock detector that takes runs of 4 for runs of 5 by logic_bench. R2 at twice its length gives 51.21, 55.93 and 51.93 dB (`model` bench, `signoff sim` on a patched copy), but the sndr row that it aims at is missed without it, so signoff cannot judge it; it is on the pending list.

The SNDR is the worst of five coherent tones (215, 605, 996, 1387 and 1895 kHz) at -6 dBFS, each measured by a four-parameter sine fit and the in-band power of the residual. The loop's in-band floor lies near 60 dB, and the worst tone scatters about 2 dB under it. At ss_cold the model's code at +/-0.45 V moved by 0.4 % with a0, so the agreement row there is 0.413 % FS against 0.5. The failure note on the SNDR margin of the sine-fit measure holds the three attempts at a loop point with margin. The model bench gives 56.13 to 59.52 dB at the four crossings (`doc/model_crossings.md`). The comparator's PD footer moved the model's comparator delay by 9 to 11 ps and its edge times by under 0.5 ps, and with them the worst tone at tt from 57.94 to 59.77 dB. That is the scatter of the worst tone, not a gain of the footer.

The corners are tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, 0 C, bcs passives) and ff_hot (ff, 1.32 V, 105 C, wcs passives). The power row is held at tt alone, and every process corner of `pd` runs at 1.32 V and 105 C. Its figure is the worst of the clock stopped low and stopped high, each at -0.3, 0 and +0.3 V (datasheet, Section 5). The zero-input and power rows take the `dc` bench's 0 V point. The rows that are not met, and the parts that are not built, are listed with their reasons in `signoff/pending`, which CI prints.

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
| `make model-gates` | ideal loop model over the passive spread, five tones | `doc/loop_gates.md` |
| `make crossings` | block benches and `idle` at the four crossings | `doc/crossings.md` |
| `make model-params` | `model` bench at each corner and crossing | `doc/records/model_params.csv`, `doc/model_crossings.md` |
| `make model-records` | SNDR against level and against tone frequency at each corner and crossing, DC transfer at each corner, model | `doc/records/sndr_sweep.csv`, `sndr_tones.csv`, `dc_transfer.csv` |
| `make loop-search` | the loop point searched on the real-number model at the three corners | `doc/records/loop_search.csv` |
| `make model-steps` | return from +/-0.45 V and +/-0.72 V at eight clock phases, two start times and three corners, model | `doc/records/model_steps.csv` |
| `make model-crossings` | `model` bench at the four crossings | `doc/model_crossings.md` |
| `make datasheet-plots` | the datasheet's plots (WAKE=run folder of a `wake` run) | `doc/plots/*.png` |
| `make recovery` | wake-up with an input and return from large inputs, tt | datasheet, Section 9 |
| `make flow` | the logic through the stock OpenROAD flow | `build/flow/flow_report.txt` |
| `make extracted-equivalence` | the generated netlist of integrator 1 against Magic's, tt | `doc/records/extracted_equivalence.md` |

## 4 Run time

A whole-circuit transient holds about 1100 devices, the standard cells included, and took 1.17 to 1.19 s of CPU a clock in one ngspice thread with KLU, vntol = 1e-4 and chgtol = 1e-13 at the 50 ps step cap, on the drawn integrator at every corner, on the machines of earlier CI runs (runs made alone: `idle` 828 to 835 s, `wake` 257 to 264 s). On a machine with eight 2 GHz cores the same decks run about 2.2 times slower (a 0.6 us zero-input run 554 s alone at tt, `wake` 576 s), and a `dc` point takes about 33 CPU-minutes, alone or in CI. The bias start-up stays in every record, because a loop released from an operating point would start from flops and latches that no clock has set.

The idle bench has left CI, because the zero-input and power rows take the `dc` bench's 0 V point, which is the same circuit, stimulus and stop. The crossing runs (`make crossings`) still define it and read their zero-input row from it.

The CI run of 9b02d75, the version with the comparator's PD footer before the time limits below, had a machine of eight 2 GHz cores to itself. `.ci/run` took 65 minutes, `signoff run` 61 minutes on the modulator, the faults included, and 81 s on integrator 1. Each corner's `dc` bench took 51 to 52 minutes and 100 to 101 CPU-minutes (three points and the model), `wake` 20 to 22 minutes, `pd` 2.3 to 2.8 minutes, `logic` 9.6 minutes with 23 CPU-minutes, `flow` 8.5 minutes, and the 30 offset samples 25 to 62 s each. In that run the `model` bench stopped at every corner, because its comparator deck passed the 5 minutes that each parameter deck had. The parameter decks now have 10 minutes and `wake` 40, four times its run alone on that machine. In the CI run of this version (737ef41, 66 minutes) `wake` took 21.6 to 25.2 minutes, past its old 25-minute limit at tt, `model` 7.1 to 7.5 minutes, and each `dc` bench 52 to 53 minutes with 98 to 99 CPU-minutes. The `dc` limit stays at 75 minutes. The 200 CPU-minute aim is not met: the three `dc` benches alone took 303 and 295 CPU-minutes in these two runs. Eight such cores ended CI in 65 and 66 minutes, and fewer were not tried. Two cores give 240 CPU-minutes in CI's 120 minutes, less than the whole run needs.

The dc bench runs its three points as three single-thread ngspice runs side by side. It stops them five minutes before the time limit of its bench in `signoff/modulator.toml` (`minutes` times `patience`), so that a stuck point is named. CI prints the wall time of every run, the CPU time of the command benches, and ngspice's analysis time of every deck, which this build takes from the wall clock. A run that signoff stopped at its time limit is shown as stopped, with no time.

## 5 Files

The project is organised as follows.

| folder | contents |
|---|---|
| `sizing/` | loop model and the loop search on the real-number model, gm/ID and delay table generators, resistor lengths, opamp sizing |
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
