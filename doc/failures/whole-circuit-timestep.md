# Time-step collapse in the whole-circuit runs

## 1 What failed

The `dc` point at -0.45 V stopped with "timestep too small ... trouble with node vrefp", at 114 ns at tt with Gear integration and at 145 ns at ff_hot with trapezoidal integration, both with a 200 ps step cap. Every rsil and rppd resistor then warned that its body voltage passed vmax.

## 2 Cause

Both stops fall on a rising clock edge (50 ps edges, first rise at 1 ns, period 3.125 ns) in the held phase after PD release, while the input current of -0.45 V flows through the integrator reset switches. With a 200 ps cap a step can straddle the whole edge, and Newton fails to converge on the step that follows; the resistor warnings come from the diverging iterations, not from a real node voltage (the rerun shows every node within its rails at that time).

## 3 Fix

The step cap of `idle`, `wake` and `dc` is now 50 ps, the clock's edge time. A 250 ns run of the failing ff_hot -0.45 V deck ran through with trapezoidal integration at 50 ps (100 s) and with Gear at 50 ps (125 s); Gear at 200 ps still stopped, at 227 ns. The `dc` command reads each point's log and fails on "too small" or "aborted", so a collapse can never read as a code.

The cap was later raised to 60 ps together with the solver options of the note on whole-circuit CPU time, and the failing -0.45 V deck then ran through 250 ns at tt and at ff_hot. An ff_hot idle run of a loop variant stopped again under those settings ("trouble with node vrefp" at 1.44 us), so the 50 ps cap with default floors is back.
