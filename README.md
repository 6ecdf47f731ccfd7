# Rail monitor modulator

## 1 Design

`modulator` is a hard macro on IHP SG13G2 (sg13_lv devices, sg13g2_stdcell logic) that digitises a processor's divided core-rail sense node over a 2 MHz band. It is a second-order continuous-time sigma-delta modulator clocked at 320 MHz and held in a limit cycle at fs/8 (40 MHz). One clock of register delay in the loop makes it oscillate, so at zero input DOUT is four ones and four zeros, and the only idle tone lies twenty times above the band. The input pulse-width modulates that cycle, and a 4-tap FIR feedback DAC returns the delayed bits to the first integrator. The datasheet is not written yet; this page holds the design's figures.

The loop is built as shown below. Integrator 1 is active-RC with rsil input and DAC1 resistors, an rppd resonator resistor Rg from integrator 2, and cap_cmim capacitors. Integrator 2 is active-RC with an rppd input resistor R2, two rsil DAC2 taps and an rsil feed-in Rff, which takes the input straight to integrator 2, so integrator 1 carries no DC. Because Rin, the DAC taps and Rff are all rsil, the in-band loop gain follows C1 R2 and not the rsil spread. A clocked StrongARM comparator drives one rising-edge register chain. q0 drives DOUT, q0 and q1 drive the two DAC2 taps, and q1 to q4 drive the four DAC1 taps.

```
 INP,INN --Rin------+--[OPAMP1, C1]--R2--+--[OPAMP2, C2]--> COMPARATOR --> SR --> q0 --> q1 --> q2 --> q3 --> q4
 DAC1, 4 taps x 4R -+                    +-- DAC2 <-- a0 q0 + a1 q1     (CLK rise)      (every register on CLK rise)
 Rg from int2 ------+ (resonator)        +-- Rff <-- INP,INN (feed-in)                  DOUT = q0, DAC1 = q1..q4
```

The loop coefficients come from the ideal loop model in `sizing/` (k1 = 0.2865, k2 = 0.2977, g = 0.0084, f = 2.708, a0 = 2.047, a1 = 0.45, preset q0 to q4 = 0 0 1 1 0), scaled so that both integrators stay within 0.2 V a side. The components per side are listed below.

| component | device | value |
|---|---|---|
| Rin | rsil, 4 units of 1486.5 ohm (0.5 um by 109.1 um) | 5.95 kohm drawn, 5.98 kohm with the source |
| DAC1 tap | rsil, 16 units and a trim | 24.07 kohm (the loop model's gain correction G = 0.99131, less 0.255 % to centre the transistor gain error over the corners) |
| Rg | rppd | 42.7 kohm |
| C1 | cap_cmim, 6 units | 7.60 pF |
| R2 | rppd | 10.5 kohm |
| DAC2 taps q0, q1 | rsil, each a T network of 0.5 um units (two series arms a side and a shunt between the sides) | 21.4 and 97.2 kohm, step lag 0.014 and 0.067 T at tt |
| Rff | rsil, 4 units of 4.01 kohm (0.5 um by 296.9 um) | 16.06 kohm drawn |
| C2 | cap_cmim, 2 units | 4.0 pF |

PD turns off the bias, the CM reference divider, the DAC drivers and the switched logic rail, shorts both integrators and presets the register chain to the middle of a 4/4 cycle. On PD release the bias-ready flag and a two-flop synchroniser release the preset and the integrator switches on one rising CLK edge.

Integrator 1 is drawn by `layout/integrator1.py` (gdstk with the kit's PCells): a common-centroid input pair in ABBA order with dummies, the Rin and DAC1 units of both sides interleaved, C1 as an ABBAAB array, and mirrored routing that matches every differential pair of nets to within 0.3 fF in the extraction. The cell is 330.6 um by 391.7 um.

![integrator 1 layout](doc/integrator1_layout.png)

## 2 Pins

The macro has the following pins. The bench supplies CLK, VREFP, VREFN and the input common mode.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, 0 to 105 C |
| INP, INN | analog in | common mode 0.6 V, full scale 1.2 V peak-to-peak differential, 25 ohm source a side |
| VREFP, VREFN | analog in | DAC reference 0.9 and 0.3 V, 10 ohm source a pin, decoupled inside the macro |
| CLK | digital in | 320 MHz, 50 ohm source, 50 ps edges |
| PD | digital in | high: bias, reference path, DAC drivers and logic rail off, integrators shorted, registers preset |
| DOUT | digital out | modulator bit (q0), changes after the rising CLK edge, held low in PD |
| READY | digital out | high 128 clocks after the release while the loop runs; low in PD and after a re-arm of the preset |

## 3 Results

The table below gives every row of the specification with the figure of the CI run of this version (`.ci/run` on a clean clone, eight shared cores, 54 minutes in all). Transistor figures come from ngspice on the schematic, with integrator 1's schematic holding the drawn unit chain, except the offset row of the drawn integrator, which runs its extracted netlist. A code is the sinc2-weighted average of 512 clocks after 64 clocks of settling.

| row | limit | tt | ss_cold | ff_hot | bench, source | status |
|---|---|---|---|---|---|---|
| idle_typical, idle: runs not 4 clocks long | 0 | 0 | 0 | 0 | `idle`, schematic | met |
| convert_typical, convert: worst code error at -0.45, 0, +0.45 V | <= 1 % FS | 0.268 | 0.526 | 0.392 | `dc`, schematic | met |
| gain_error | -1 to 1 % | 0.353 | -0.669 | 0.511 | `dc`, schematic | met |
| offset (modulator): &#124;mean&#124; + 3 sigma, 30 samples | <= 6 mV | 3.55 | | | `offset`, schematic | met |
| offset (integrator1): the same bench | <= 6 mV | 4.30 | | | `offset`, extracted integrator 1, comparator schematic | met on that netlist, open because the comparator has no layout (pending, tool) |
| power, zero input | <= 6 mW | 4.28 | (3.45) | (5.92) | `idle`, schematic | met |
| wake_up | <= 2 us | 0.689 | 0.689 | 0.689 | `wake`, schematic | met |
| pd_current at 1.32 V, 105 C | <= 2 uA | 0.289 | 0.129 | 0.930 | `pd`, schematic | met |
| stability_int1: phase margin | >= 45 deg | 59.9 | 58.4 | 62.0 | `stab1`, schematic pieces with the extracted wiring | met |
| stability_int1_cm | >= 45 deg | 73.5 | 69.2 | 76.6 | `stab1` | met |
| stability_int2 | >= 45 deg | 67.1 | 69.6 | 67.6 | `stab2`, schematic | met |
| stability_int2_cm | >= 45 deg | 74.3 | 69.9 | 77.3 | `stab2`, schematic | met |
| startup | <= 2 us | 0.220 | 0.271 | 0.204 | `startup`, schematic | met |
| sndr at -6 dBFS | >= 58 dB | | | | `model`, not built | pending |
| sndr_stretch | >= 64 dB | | | | `model`, not built | stretch, not measured |
| agreement | <= 0.5 % FS | | | | `dc` with the model, not built | pending |
| logic_bench, logic_reset | 0 | | | | `logic`, not built | pending |
| flow_route, flow setup and hold slack | 0 violations, >= 0 ns | | | | `flow`, not built | pending |

The power row is held at tt alone, and the figures in parentheses are printed by the same bench at the other corners. The corners are tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, 0 C, bcs passives) and ff_hot (ff, 1.32 V, 105 C, wcs passives). Every process corner of `pd` runs at 1.32 V and 105 C. At zero input the code is 0 at every corner, and the integrator peaks are 0.022 V (int1) and 0.026 V (int2) a side at tt. The runs of 4 at ss_cold and ff_hot needed two fixes, recorded in the failure notes on idle at the corners and on the reset residual of integrator 2: DAC2 taps drawn as T networks of 0.5 um rsil units (the 1 um unit chains lagged up to 6.75 T), and wider reset switches in integrator 2.

The drawn integrator passes the kit's DRC, LVS (223 devices, 20 ports) and extraction in `signoff/integrator1.toml`. The whole-circuit rows do not run its extracted netlist yet, because the kit's extraction puts every resistor body on a floating node, which more than doubles their CPU time (failure note on the extraction). The crossing runs of `make crossings` are recorded in Crossing runs (`doc/crossings.md`): the idle, stability and start-up rows hold at all four crossings. They were made before the DAC1 trim moved by 0.255 % (failure note on the gain correction) and were not run again after it. The bias-ready flag, which never rose at ff_cold_bcs before, now compares the whole branch current with its sink (failure note on the bias-ready flag and late release at the crossings).

The rows that are not met, and the parts that are not built, are listed with their reasons in `signoff/pending`, which CI prints.

The ideal loop model in `sizing/` sets the loop coefficients (table Loop model gates). It carries the step lags of the DAC1 and DAC2 taps as drawn. Over the 81 passive cases it holds runs of 4 from the preset in all 3888 cases, gives 63.6 dB at -6 dBFS at nominal passives and 57.8 dB in the worst case, and leaves up to 0.87% of DC code error at the passive extremes. After a large input (+/-0.45 V for 203 clocks) 252 of 1296 cases stay in runs other than 4. The control logic that would preset the loop again is not built yet, so the idle rows hold only from the PD preset.

## 4 Setup and run

The EDA tools (ngspice 45, Yosys, Icarus Verilog, OpenROAD, Magic, Netgen, KLayout) and the IHP SG13G2 PDK under `$PDK_ROOT` must be installed, together with `signoff`, the sign-off command of the project. Python needs the packages of `requirements.txt`.

```
bash .ci/run
make all test && signoff run signoff/modulator.toml
```

The first command is the whole CI run: packages, build, tests, the pending list and `signoff run` on every configuration, with the run time of each bench. The second builds the gm/ID and delay tables and the synthesised loop logic, runs the tests (`make test`: pytest on the measurement code and the RTL testbench of the loop logic in Icarus) and signs off. `signoff` is required. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 5 Run time

A whole-circuit transient holds about 1100 devices, the standard cells included, and takes 1.7 to 2.2 s of CPU a clock in one ngspice thread on a shared eight-core machine, against a budget of about 1.1 s. KLU with looser node and charge floors and a 60 ps step cap brought a clock to 1.1 s, but one ff_hot run stopped with "timestep too small" under them, so the decks keep the 50 ps cap and default floors (see the failure notes on whole-circuit CPU time and time steps). In the CI run of this version the fifteen whole-circuit runs shared eight cores: each `idle` run took 42 to 44 minutes of wall time, `wake` 14 to 16, and each corner's three `dc` points 42 to 44 minutes (4330 to 4763 s of CPU together at a corner, the most at ff_hot). `signoff run` took 9 minutes on integrator 1 and 44 on the modulator, and the whole CI run 54 minutes against the 30 that it aims at. The time limits of `idle` (110 minutes), `dc` (145) and `wake` (40) are about twice those times.

The dc bench runs its three points as three single-thread ngspice runs side by side. It stops them five minutes before the time limit of its bench in `signoff/modulator.toml` (`minutes` times `patience`), so that a stuck point is named. CI prints the wall and CPU time of every run, and a run that signoff stopped at its time limit is shown as stopped, with no time.

## 6 Files

The project is organised as follows.

| folder | contents |
|---|---|
| `sizing/` | loop model, gm/ID and delay table generators, opamp sizing |
| `circuits/` | one SPICE subcircuit a block: bias, opamp, integrator1, integrator2, comparator, dac_driver, logic_rail, modulator |
| `layout/` | gdstk layout script of integrator 1 and its picture script |
| `rtl/`, `synth/` | loop logic in SystemVerilog, its testbench, Yosys synthesis to sg13g2_stdcell and the SPICE netlist |
| `benches/` | ngspice decks of the specification's rows and the block benches |
| `tools/` | measurement code of the whole-circuit benches (sinc2 code, run lengths, power, bench times) |
| `crossings/` | configuration and report of the crossing runs (`make crossings`, outside CI) |
| `tests/` | pytest tests of the measurement code, with their cases, and the planted faults |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | design review, loop model gates, crossing runs, the layout picture and the design failure notes |
