.. ---------------------------------------------------------------------------
.. datasheet.rst : limit-cycle sigma-delta modulator on IHP SG13G2
.. ---------------------------------------------------------------------------

=======================================
Rail monitor modulator (``modulator``)
=======================================

1 Design
========

``modulator`` is a hard macro on IHP SG13G2 that digitises a divided
core-rail sense node over a 2 MHz band. It is a second-order
continuous-time sigma-delta modulator clocked at 320 MHz and held in a limit
cycle at fs/8 (40 MHz). One clock of register delay in the loop makes it
oscillate, so at zero input DOUT is four ones and four zeros and the only
idle tone lies twenty times above the band. The input pulse-width modulates
that cycle, and the loop filter shapes the timing error of the modulation
out of the band. Slow rail droops are therefore read with no idle tones
near DC.

.. code-block:: text

    INP,INN --Rin------+--[OPAMP1, C1]--R2--+--[OPAMP2, C2]--> COMPARATOR --> q0 --> q1 --> q2 --> q3 --> q4
    DAC1, 4 taps x 4R -+                    +-- DAC2 <-- a0 q0 + a1 q1       (every register on CLK rise)
    Rg from int2 ------+ (resonator)        +-- Rff <-- INP,INN (feed-in)     DOUT = q0, DAC1 = q1..q4
                                                        control_logic --> READY, re-arm of the preset

Integrator 1 is active-RC with rsil input and DAC1 resistors, an rppd
resonator resistor Rg from integrator 2 and cap_cmim capacitors. Integrator
2 is active-RC with an rppd input resistor R2, two rsil DAC2 taps and an
rsil feed-in Rff, which takes the input straight to integrator 2, so
integrator 1 carries no DC. Because Rin, the DAC taps and Rff are all rsil,
the in-band loop gain follows C1 R2 and not the rsil spread. A clocked
StrongARM comparator drives one rising-edge register chain on
sg13g2_stdcell. Each DAC half has its own flop, so every differential DAC
edge averages one rising and one falling flop edge.

The components of one side are listed below.

============================  ==========================================  =======================
component                     device                                      value
============================  ==========================================  =======================
Rin                           rsil, 4 units of 1486.5 ohm (0.5 x 109.1)   5.95 kohm
DAC1 tap (q1 to q4)           rsil, 16 units and a trim                   24.11 kohm
Rg                            rppd                                        42.7 kohm
C1                            cap_cmim, 6 units                           7.60 pF
R2                            rppd                                        10.5 kohm
DAC2 taps q0, q1              rsil T networks of 0.5 um units             18.6 and 97.2 kohm
Rff                           rsil, 4 units                               16.06 kohm
C2                            cap_cmim, 2 units                           4.0 pF
============================  ==========================================  =======================

The loop coefficients come from the ideal loop model of the sizing scripts
(k1 = 0.2865, k2 = 0.2977, g = 0.0084, f = 2.708, a1 = 0.45, preset q0 to
q4 = 0 0 1 1 0), with a0 raised from 2.047 to 2.354 by the search on the
real-number model (``sizing/loop_search.py``), which holds the bursts of
error that the reviewed point gave at ss_cold (failure note on the SNDR
margin of the sine-fit measure). The DAC1 ratio carries the designed gain
correction of the resonator's DC error and the reference drop, and is not
a trim.

2 Pins
======

The macro has the following pins. The bench supplies CLK, VREFP, VREFN and
the input common mode.

============  ===========  ======================================================================
pin           direction    function
============  ===========  ======================================================================
VDD, VSS      supply       1.08 to 1.32 V, 0 to 105 C
INP, INN      analog in    common mode 0.6 V, full scale 1.2 V peak-to-peak differential, 25 ohm a side
VREFP, VREFN  analog in    DAC reference 0.9 and 0.3 V, 10 ohm source a pin, decoupled inside
CLK           digital in   320 MHz, 50 ohm source, 50 ps edges
PD            digital in   high: bias, reference path, DAC drivers and logic rail off, integrators
                           shorted, registers preset
DOUT          digital out  modulator bit (q0), changes after the rising CLK edge, low in PD
READY         digital out  high 300 clocks after the release while the loop runs, low in PD
============  ===========  ======================================================================

3 Electrical characteristics
============================

The table below gives every row of the specification at each corner. The
corners are tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, 0 C, bcs passives) and
ff_hot (ff, 1.32 V, 105 C, wcs passives). A code is the sinc2-weighted
average of 512 clocks after 64 clocks of settling, scaled to +/-1, and a
code error in % FS is 100 times the code difference. Transistor figures of
``dc``, ``offset``, ``wake`` and ``pd`` come from ngspice on the
drawn integrator 1, simulated as the netlist generated from its extraction
(Section 8), with the rest of the macro as schematic. ``stab1``, ``stab2``
and ``startup`` run schematics. Model figures come from the real-number model with parameters from
the block benches of the same corner. Every figure is from the CI run named
in Section 9.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 28

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - bench, source
   * - zero input: runs not 4 clocks long
     - 0
     - 0
     - 0
     - 0
     - ``dc`` at 0 V, drawn integrator 1
   * - worst code error at -0.45, 0, +0.45 V (% FS)
     - <= 1
     - 0.265
     - 0.195
     - 0.395
     - ``dc``, drawn integrator 1
   * - gain error (%)
     - -1 to 1
     - +0.351
     - -0.205
     - +0.523
     - ``dc``, drawn integrator 1
   * - offset, abs(mean) + 3 sigma, 30 samples (mV)
     - <= 6
     - 3.63
     -
     -
     - ``offset``, drawn integrator 1 with the comparator's schematic, in
       both configurations
   * - SNDR over 2 MHz at -6 dBFS, worst of five tones, sine fit (dB)
     - >= 58
     - 59.77
     - 55.63
     - 58.21
     - ``model``, model; missed at ss_cold (pending)
   * - SNDR stretch (dB)
     - >= 64
     - 59.77
     - 55.63
     - 58.21
     - ``model``, model, gates nothing
   * - model against transistors at -0.45, 0, +0.45 V (% FS)
     - <= 0.5
     - 0.079
     - 0.413
     - 0.088
     - ``dc``, model and drawn integrator 1
   * - wake-up to bias currents within 2 % and runs of 4 (us)
     - <= 2
     - 0.250
     - 0.307
     - 0.216
     - ``wake``, drawn integrator 1; bias currents at 0.224, 0.276 and
       0.206 us
   * - PD current, clock stopped low or high, 1.32 V, 105 C (uA)
     - <= 2
     - 0.372
     - 0.136
     - 1.345
     - ``pd``, drawn integrator 1; worst of both clock levels at -0.3, 0
       and +0.3 V (Section 5)
   * - active power at zero input (mW)
     - <= 6 at tt
     - 4.83
     - (3.85)
     - (6.63)
     - ``dc`` at 0 V, drawn integrator 1
   * - phase margin of integrator 1, differential and CM (deg)
     - >= 45
     - 59.9, 73.5
     - 58.4, 69.2
     - 62.0, 76.6
     - ``stab1``, schematic
   * - phase margin of integrator 2, differential and CM (deg)
     - >= 45
     - 67.1, 74.3
     - 69.6, 69.9
     - 67.6, 77.3
     - ``stab2``, schematic
   * - bias start-up from all nodes at 0 V (us)
     - <= 2
     - 0.220
     - 0.271
     - 0.204
     - ``startup``, schematic
   * - logic testbench failures and unknown outputs after reset
     - 0
     - 0 of 7482 checks, 0 unknown
     -
     -
     - ``logic``, RTL around the model at each corner's parameters, and
       the cell netlist
   * - route violations, setup and hold slack at slow and fast (ns)
     - 0, >= 0
     - 0; 0.417, 0.236 slow; 0.892, 0.072 fast
     -
     -
     - ``flow``, stock OpenROAD flow

The power row is held at tt alone; the figures in parentheses are printed
by the same bench at the other corners. Section 5 gives the PD current at
each clock level. The control logic sits on a rail of its own (VDDC)
behind a PD-gated header, which the ``pd`` figure holds. Its cells run in
d_cosim and draw no current themselves, so two stand-ins on VDDC take their
place in the transistor figures. A buf_8 that charges 1 pF on every clock
edge draws the 0.39 mA of the cells' transistor netlist at tt, and an off
800 um NMOS leaks as the cells do (3.4 uA at ff, 1.32 V, 105 C). The flow's
power report (``6_finish.rpt`` of ``make flow``, vectorless default
activity) gives 0.284 mW of switching power for the whole of
``modulator_logic`` at the slow corner and 0.425 mW at the fast corner,
1.81 and 2.77 mW in all. That report is not part of the transistor
figures.

4 Typical performance curves
============================

The curves below are made by ``doc/curves.py`` from the records in
``doc/records``. The spectrum, the SNDR sweeps and the DC transfer come from
the real-number model with the parameters that each corner's and
crossing's ``model`` bench recorded (``make model-params model-records
datasheet-plots``), rounded to six digits in the record. SNDR is the
four-parameter sine fit of the ``model`` bench. Because the figure of one
record moves by about 2 dB with such small changes, a point of these
curves at -6 dBFS can differ from the ``model`` bench's own figure at the
same tone (58.21 dB at 605 kHz at ff_hot in both; 58.14 against 60.13 dB
at tt). The transistor codes and the wake-up come from the ``dc`` and
``wake`` runs of the CI run of Section 9 (``doc/curves.py codes`` and
``plots --wake``).

.. figure:: plots/spectrum.png

   Output spectrum of a 605 kHz tone at -6 dBFS, 16384 clocks, model at tt.
   The dashed line marks the 2 MHz band edge.

.. figure:: plots/sndr_sweep.png

   SNDR over 2 MHz against the input level of a 605 kHz tone, model, at
   each corner (lines) and crossing (dotted). The SNDR rises dB for dB up
   to about -6 dBFS. Above it the records scatter: 60.1 and 60.9 dB at -4
   dBFS at tt and ss_cold but 55.0 dB at ff_hot, and 49.5 dB at -1 dBFS
   at ss_cold. At -60 dBFS the measure refuses the records of ss_cold and
   ff_hot: a line of the error in the band holds more power than the
   tone (``doc/records/sndr_sweep.csv`` keeps the reason).

.. figure:: plots/sndr_tones.png

   SNDR over 2 MHz at -6 dBFS against the tone's frequency, every fourth
   odd bin from 59 kHz to 1.93 MHz, model, at each corner and crossing.
   The medians lie at 59.2 to 60.9 dB, and single tones fall to 55.6 dB
   (ss_cold, 215 kHz); the scatter from tone to tone is the margin
   problem of the SNDR row (failure note on the SNDR margin of the
   sine-fit measure).

.. figure:: plots/dc_error.png

   Code error against a DC input over the range, model (lines), with the
   codes of the ``dc`` bench on the drawn integrator 1 at -0.45, 0 and +0.45 V
   (squares, the CI run of Section 9). Beyond about +/-0.5 V the runs of
   the cycle grow past 60 clocks and the code compresses, most at ss_cold.

.. figure:: plots/wake.png

   Wake-up from PD release at tt, drawn integrator 1 with the control
   logic's gate netlist in d_cosim (``wake`` run of the CI run of Section 9): RUN releases the loop
   once the bias-ready flag is up. READY rises 300 clocks after RUN, at
   1.18 us, beyond this record (``wake_input`` runs of Section 9).

5 Power-down and wake-up
========================

PD high turns off the bias, which starves every opamp, the CMFB and the
comparator, disconnects the CM divider, opens the DAC driver headers and
footers, switches off the logic rail, closes the integrator switches and
holds the registers in the preset. Always-on AND2 gates hold DOUT, RUN and
READY low. On PD release the logic rail and the bias come up with the
registers held. Once the bias-ready flag rises, the preset and both
integrator switches are released on one rising CLK edge after a two-flop
synchroniser, and the loop starts in the middle of its 4/4 cycle.

The clock may be stopped at either level in PD. PD opens a footer under the
comparator's clocked tail and holds both of its latch nodes high, so the
comparator stays in its reset state and its output latch holds OUTP low
whatever the clock does. The table below gives the PD current at both
clock levels, from VDD and both reference pins, with each corner's process
and passives at 1.32 V and 105 C. Each
figure is the worst of -0.3, 0 and +0.3 V differential input. The clock is
low at the operating point and is raised by one edge, and the clock-high
current is averaged from 250 to 300 ns after that edge (``pd`` bench, drawn
integrator 1, the CI run of Section 9).

=========  ===================  ====================
corner     clock low (uA)       clock high (uA)
=========  ===================  ====================
tt         0.327                0.372
ss_cold    0.124                0.136
ff_hot     1.204                1.345
=========  ===================  ====================

The control logic raises READY a fixed number of clocks after the release
and re-arms the preset only on the patterns below. It never acts on runs
that are merely not 4 long, because with an input or a part's own offset
the runs vary. A re-arm is a one-clock pulse from a flop that clears the
release synchroniser, so the chain is preset and the integrators are
shorted for three clocks. Only a re-arm or PD restarts the READY count.

=====================  ===============================================  ==================
event                  condition                                        action
=====================  ===============================================  ==================
READY                  300 clocks after the release                     READY high
sustained fs/6 cycle   33 consecutive runs of 3                         re-arm, READY low
sustained fs/10 cycle  33 consecutive runs of 5                         re-arm, READY low
stuck output           a run longer than 256 clocks                     re-arm, READY low
mixed cycle after a    a run longer than 12 clocks, then 1024 clocks    re-arm once,
large input            with every quarter zero-mean within 16 and at    READY low
                       least 4 runs other than 4 in the last quarter
=====================  ===============================================  ==================

READY counts longer than the stuck limit, so a loop that is stuck from the
release is re-armed before READY can rise. The stuck and pattern limits are
larger than the plan's 16 clocks and nine equal runs. After the preset a
+/-0.45 V input starts with one run of 37 to 41 clocks, and with about 1 mV
at the input the loop passes through stretches of up to ten runs of 3. Both
would have re-armed the loop for ever (see the failure note on the
lock-detector thresholds). With a 256-clock limit the longest run up to
+/-0.595 V is 136 clocks at ff_hot passives (ideal loop model), so the
whole input range runs free.

The last rule catches the zero-mean cycles of runs 3, 4 and 5 that a large
input can leave behind (16, 24 and 26 clocks long in the model). Held
inputs within +/-0.3 V give no run longer than 11 clocks, and +/-0.45 V
gives runs of up to 15 to 24 clocks (model, every corner). Each run longer
than 12 clocks restarts the 1024-clock window, so the check only decides
once the input has come back near zero. It looks at one window and
disarms, so it fires at most once a large input. A part's own offset gave
no re-arm (``logic`` bench at +/-1 mV and -0.3 mV, 2000 clocks each), and
inputs held from -0.595 to +0.595 V gave one re-arm at the most (ten
levels). Each quarter of the window must be zero-mean on its own, so that
a large slow sine through zero does not fire it (a -0.4 dBFS sine from 20
to 200 kHz gave no re-arm at any corner in the model). The thresholds were
sized with the model by ``make model-steps`` (``doc/records/model_steps.csv``
and the failure note on the mixed cycle after a large input).

The wake-up row counts from PD release until every bias is within 2 % of
final and the runs are 4 long again. Wake-up with a steady input and the
return to runs of 4 after a large input are run on transistors at tt by
``make recovery`` (Section 9).

6 Real-number model
===================

The model (``model/modulator_model.sv``) wraps the RTL of the loop and
control logic in Icarus Verilog. It integrates in 32 steps a clock, which
restart at every rising clock edge, and each step is split at any DAC edge
that falls inside it, so every edge acts at its own time. With vin the
differential input, vd1 the sum of the four DAC1 tap voltages and vd20,
vd21 the DAC2 tap voltages, each taken at the driver outputs, the
integrators are

.. code-block:: text

    ds1/dt = w_in1 vin - w_d1 vd1 - w_g x2 - s1 / tau_leak1,        x1 = s1 through a pole tau_bw1
    ds2/dt = w_x1 x1 - w_d20 vd20 - w_d21 vd21 + w_ff vin - s2 / tau_leak2,   x2 likewise

with s1 and s2 clipped at x1_clip and x2_clip. Each DAC half moves its
driver's rise or fall delay after the clock edge, plus its tap's rsil lag,
so the halves of a tap can meet during an edge. The comparator samples x2
against its offset and hysteresis on every rising edge and settles
cmp_delay later. The model has no parameters of its own: every run reads
a corner's set, and it stops if one is missing or if the comparator delay
is not within one clock. The parameters below come from the block benches of
``tools/model_params.py`` (AC transfers of each integrator with its bias
and loads, the DC operating point of the reference network, the
flop-and-driver delay, the tap lags and the comparator's ramps).

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 18

   * - parameter
     - tt
     - ss_cold
     - ff_hot
   * - w_in1, w_d1, w_g (1/us)
     - 21.2, -5.27, 2.98
     - 29.6, -7.35, 3.66
     - 13.7, -3.40, 2.44
   * - tau_leak1, tau_bw1
     - 15.5 us, 0.614 ns
     - 8.66 us, 0.590 ns
     - 24.6 us, 0.656 ns
   * - w_x1, w_d20, w_d21, w_ff (1/us)
     - 22.9, -12.9, -2.47, 14.9
     - 28.1, -18.0, -3.45, 20.7
     - 18.8, -8.37, -1.60, 9.65
   * - tau_leak2, tau_bw2
     - 7.85 us, 0.478 ns
     - 4.62 us, 0.467 ns
     - 11.8 us, 0.502 ns
   * - x1_clip, x2_clip (V)
     - 1.14, 1.14
     - 1.01, 1.02
     - 1.25, 1.25
   * - vd1_level, vd2_level (V)
     - 0.5965, 0.5952
     - 0.5953, 0.5928
     - 0.5975, 0.5967
   * - t_rise, t_fall (ns)
     - 0.579, 0.593
     - 0.912, 0.965
     - 0.419, 0.416
   * - lag1, lag20, lag21 (ns)
     - 0.741, 0.054, 0.209
     - 0.585, 0.043, 0.165
     - 1.049, 0.075, 0.295
   * - cmp_hysteresis, cmp_delay (ns)
     - 0, 0.556
     - 0, 0.906
     - 0, 0.435

The comparator's offset is zero at every corner with no mismatch. Its
hysteresis lies below the 15.6 uV resolution of the ramp bench (1.3 to
2.2 uV between the flip points), so it is no figure and is taken as zero.
The parameters are recorded in ``doc/records/model_params.csv`` by ``make
model-params``, from the generated netlist of the drawn integrator 1, at
the three corners and the four crossings. The ``model`` runs that recorded
them gave 59.77, 55.63 and 58.21 dB at tt, ss_cold and ff_hot (worst of
five tones, four-parameter sine fit), the same figures as the CI run of
Section 9. The integrator
gains come out 2 to 5 % below the ideal loop model's coefficients at the
same passives, because of the opamps' finite gain-bandwidth.

7 Logic
=======

``loop_logic`` holds the register chain, the DAC flops and the release
synchroniser, and ``control_logic`` the lock detector and READY. Both are
SystemVerilog, synthesised to sg13g2_stdcell by Yosys. In the whole-circuit
ngspice runs the loop logic is its transistor netlist, because its timing
sets the loop. The control logic, 275 cells with 55 flops, runs there as
its synthesised gate netlist through ngspice's d_cosim with Verilator, from
cell models that ``synth/cell_models.py`` writes from the Liberty's
functions. Its input pin capacitance from the typical Liberty loads each
input net (152 fF on CLKB), a kit nor2b_2 forms ALIVE, and kit buf_1 cells
drive REARM and READY from its own rail. As transistors it would more than
double the CPU time of every whole-circuit run. The control logic's
testbench passes on the RTL and on the gate netlist, with the kit's cell
models and with the generated ones.

The joined top ``modulator_logic`` goes through the kit's stock OpenROAD
flow (``flow/``) at 320 MHz with the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) libraries and a 5 % derate. The stock synthesis of that flow merges
equal flops (DOUT with the DAC2 q0 flop, for example), which the project's
own synthesis keeps apart for the DAC pairing, so the flow's netlist is
timed but is not the one in the whole-circuit runs. The core is 104.2 um
by 105.8 um. The flow bench fails on a route violation, on any finding of
the timing setup check (unconstrained endpoints, unclocked pins, missing
delays, loops), on an unannotated driver and on a slew, capacitance or
fanout violator, besides the slacks. The results are given in Section 3.

The ``logic`` bench runs the self-checking testbench
``model/logic_bench.sv`` around the model at each corner's recorded
parameters, from clock 0 and 6000 clocks later, and the Icarus reset test
of the gate netlist. The testbench covers the release at -0.45, 0 and
+0.45 V, a part's own offset of +/-1 mV and -0.3 mV, inputs held from the
release between -0.595 and +0.595 V, the return from +/-0.45 V and
+/-0.72 V at four clock phases, forced 3/3, 5/5 and stuck patterns, a long
run followed by the 24-clock and 16-clock mixed cycles (one re-arm each) or
by runs of 4 (none), the comparator stuck from the release (READY never
high), and PD in the middle of a run.

8 Layout
========

Integrator 1 is drawn by ``layout/integrator1.py`` (gdstk with the kit's
PCells): a common-centroid input pair in ABBA order with dummies, the Rin
and DAC1 units of both sides interleaved, C1 as an ABBAAB array and
mirrored routing. It passes the kit's DRC, LVS (223 devices, 20 ports) and
extraction in its own configuration. The cell is 330.6 um by 391.7 um.

Magic's extraction gives every rsil and rppd body a node of its own that
carries only capacitance, which the kit's resistor model already holds.
``layout/extracted.py`` therefore writes the netlist that both
configurations simulate from Magic's: those nodes are tied to VSS (3767 of
5727 fF kept), shorted dummies are dropped, and the 369 drawn devices are
merged back into the schematic's 223 instances, so the kit draws its
mismatch as often as in the schematic. Every whole-circuit row, the model's
block benches and the offset row run this netlist. ``make
extracted-equivalence`` compared it with Magic's at tt: with mismatch off
the offset bench gave the same threshold, and a 0.6 us whole-modulator run
gave the same 192 bits with the int1 peak within 0.04 mV at 223 s of CPU
against 283 s. The 30 offset samples gave 3.56 mV against 4.30 mV on
Magic's netlist, whose fingers draw their mismatch one by one
(``doc/records/extracted_equivalence.md``).

.. figure:: integrator1_layout.png

   Integrator 1 as drawn.

9 Verification status
=====================

The figures of Section 3 come from one CI run (``.ci/run`` on a clean
clone of the version that brought the comparator's PD footer and the PD
bench at both clock levels, eight cores, nothing else running). The
modulator's verdict was SIGNOFF OPEN: the sndr row is missed at ss_cold and
the planted fault aimed at it cannot be judged, both on the pending list,
and the other two faults were caught. Integrator 1's verdict was SIGNOFF
OPEN (offset). The transistor codes at -0.45, 0 and +0.45 V, the wake-up,
the power and the stability and start-up figures are the same, to the
digits shown, as in the run of the version before the footer. The rows and
parts that are not met or not built are listed below with their state.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - item
     - state
   * - ``offset`` of integrator 1
     - Met on the drawn integrator's generated netlist (3.63 mV), open because the
       comparator in its bench has no layout yet, which a configuration of
       kind analog requires.
   * - SNDR (58 dB)
     - Missed at ss_cold: 59.77, 55.63 and 58.21 dB at tt, ss_cold and
       ff_hot, worst of five tones by the four-parameter sine fit. The loop's in-band
       floor lies near 60 dB and the worst tone scatters about 2 dB under
       it; three attempts are in the failure note on the SNDR margin of the
       sine-fit measure. The planted fault aimed at this row cannot be
       judged while the row is missed (51.21 to 55.93 dB with it).
   * - common-centroid resistor bank
     - Integrator 1's resistor bank is interleaved A B A B, not drawn
       common-centroid yet.
   * - ideal loop model gates
     - Not met (55.4 and 54.9 dB at lags 0.15 and 0.35 T, worst of 81
       passive cases and five tones, against the model's own 60 dB gate;
       0.84 % DC error against 0.25 %); runs of 4 hold in all 3888 idle
       cases.
   * - SNDR stretch (64 dB)
     - Met nowhere; it gates nothing.

The ``model`` bench was also run at the four crossings by ``make
model-crossings`` (``doc/model_crossings.md``) on the drawn integrator 1:
56.26, 59.52, 57.13 and 56.13 dB at ss_cold_wcs, ff_hot_low, ff_cold_bcs
and ss_hot_wcs, with no bad idle run. The block benches and ``idle`` at the
crossings (``doc/crossings.md``) were run on the schematic integrator 1
with the reviewed a0 and were not run again at the built point.

Wake-up with a steady input was run on transistors at tt by ``make
recovery`` (``benches/wake_input.sp``, schematic with the co-simulated
control logic, 1.5 us from PD release). The results are given below.

=========  ============  ==========  =======  ===========  =====================
input (V)  release (us)  READY (us)  re-arms  longest run  code, last 256 clocks
=========  ============  ==========  =======  ===========  =====================
-0.45      0.239         1.179       0        42           -0.7527
0          0.239         1.179       0        4            0.0000
+0.45      0.239         1.179       0        32           +0.7524
=========  ============  ==========  =======  ===========  =====================

READY rises 301 clock edges after RUN at every input. The first run after
the preset at +/-0.45 V (42 and 32 clocks) arms the one-shot check, whose
window is far from zero-mean there, so it does not fire.

The return to zero input after a large input was run on transistors at tt
by ``make recovery`` (``benches/recovery.sp``, schematic with the
co-simulated control logic). The input steps to the level below 1.25 us
after PD release, holds it for 1.25 us (400 clocks) and returns to 0 V. The
record ends 5 us (1600 clocks) after the return, so that the one-shot check
and any re-arm it makes fall inside.

==========  =======  =====================  ===============================
step (V)    re-arms  bad runs, last 256     clocks after the return until
                     clocks                 the last run that is not 4
==========  =======  =====================  ===============================
-0.45       0        0                      739
+0.45       0        0                      16
-0.72       1        0                      187
+0.72       1        0                      311
==========  =======  =====================  ===============================

Every step returns to runs of 4. The one re-arm after each overload comes
from the stuck rule while the input is beyond full scale. After -0.45 V the
loop passes through a mixed pattern of runs 3, 4 and 5 for 739 clocks, which
a shorter record of the earlier version (416 clocks after the return) had
taken for a lasting cycle. It settles before the last quarter of the
one-shot check's window, so the check does not fire. In the model the
same steps at eight clock phases and every corner all return to runs of 4
(``make model-steps``, ``doc/records/model_steps.csv``), the longest after
1190 clocks, and the one-shot check fires in 32 of the 192 cases. These
step runs, the transistor runs of ``make recovery`` above and the slow-sine
study of Section 5 were made at the reviewed a0 = 2.047 and were not run
again at the built point. The ``logic`` bench, with its large-input, forced
and mixed-cycle cases, passed at the built point at every corner.
