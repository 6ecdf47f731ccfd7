# CPU time of the whole-circuit transients

## 1 What failed

The whole-modulator transients (`idle`, `wake` and the three points of `dc`) needed about 1.6 s of CPU a 3.125 ns clock in one ngspice thread, against a budget of about 1.1 s.

## 2 Where the time goes

The idle deck at tt was profiled with perf over its first 600 ns. The table below gives the shares of the whole run, and the solver times are ngspice's own accounting.

| part | share of CPU |
|---|---|
| PSP evaluation (psp103.osdi, model code 46 % of it) | 55 % |
| libm (pow, log and exp called by the PSP code) | 11 % |
| ngspice itself, SPARSE LU factor 12 % and solve 3 % included | 31 % |
| rsil and rppd (r3_cmc.osdi) | 2 % |
| other | 1 % |

ngspice bypasses no OSDI instance, so every one is evaluated at every Newton iteration and the device time follows the instance count. The loop logic holds 472 of the 779 PSP instances and so takes about 60 % of the device time.

Over 300 to 600 ns the run made 80 accepted and 6.6 rejected time points a clock with 3.7 Newton iterations each, 324 iterations a clock. The 50 ps step cap set 44 of the 80 points. Each clock edge added about eight more, because every corner of the CLK pulse is a breakpoint after which ngspice restarts at a tenth of the step and at first order. The rejections came from the charge floor (chgtol) of the truncation error test on small device charges, not from Newton failures, since raising itl4 to 25 changed nothing.

## 3 Fix

The three whole-circuit decks were first given `.option klu vntol=1e-4 chgtol=1e-13` beside `reltol=1e-3`, and a 60 ps step cap (`tran 50p STOP 0 60p`). KLU takes the LU factor and solve from 15 % to 6 % of the CPU. The 0.1 mV node floor and the 0.1 pC charge floor remove the rejections and a few iterations a point, and both stay below what reltol already allows on a 0.6 V node (0.6 mV). The cap removes 10 points a clock. On the rewired loop one of six ff_hot idle runs under these options stopped with "timestep too small" at 1.44 us, so the decks went back to the proven 50 ps cap with default floors and no KLU, and the CPU budget of about 1.1 s a clock is not met (about 1.7 to 2.2 s, with the machine shared). The bench time limits were raised to match.

The variants were run from the deck that `signoff sim` writes for idle at tt, from 0 to 600 ns with one ngspice thread each, and measured over 300 to 600 ns (96 clocks). The machine was shared, so the CPU time of the same deck moved by up to 20 % with the load, while the iteration count is exact. The table below therefore gives iterations for every variant, with its DOUT bits and its integrator 2 peak, the figure that moved most.

| variant | iterations a clock | points a clock | rejected a clock | DOUT bits | int2 peak (mV) |
|---|---|---|---|---|---|
| as released | 324 | 79.9 | 6.55 | reference | 50.995 |
| klu | 324 | 79.9 | 6.55 | same | 50.995 |
| klu vntol=1e-5 | 319 | 79.9 | 6.55 | same | 50.995 |
| klu vntol=1e-4 | 307 | 79.9 | 6.55 | same | 50.995 |
| klu itl4=25 | 324 | 79.9 | 6.55 | same | 50.995 |
| klu trtol=14 | 289 | 76.0 | 0.26 | same | 51.110 |
| klu chgtol=1e-13 | 290 | 76.0 | 0.24 | same | 51.117 |
| klu vntol=1e-4 chgtol=1e-13 | 273 | 76.0 | 0.24 | same | 51.116 |
| the same, trtol=14 | 272 | 76.0 | 0.00 | same | 51.110 |
| the same, vntol=1e-3 | 270 | 76.0 | 0.24 | same | 51.117 |
| the same, cap 60 ps (adopted) | 251 | 66.0 | 1.38 | same | 51.109 |
| the same, cap 75 ps | 259 | 57.0 | 1.98 | same | 50.995 |
| the same, cap 100 ps | 247 | 48.9 | 2.03 | differ from 293 ns | 50.278 |
| cap 100 ps alone | 286 | 60.6 | 8.41 | same | 50.794 |
| klu vntol=1e-4, cap 100 ps | 280 | 60.6 | 8.35 | same | 50.803 |
| klu method=gear | 392 | 95.5 | 13.93 | same | 51.142 |
| klu, CLK as a B source without breakpoints | 279 | 66.3 | 5.02 | same | 52.535 |

The CPU time was compared on runs made side by side, as given in the table below.

| pair | as released (s a clock) | klu vntol chgtol (s a clock) | adopted (s a clock) |
|---|---|---|---|
| lightly loaded machine | 1.76 | 1.22 | 1.09 |
| loaded machine | 1.92 | | 1.33 |
| loaded machine | 2.23 | 1.42 | 1.31 |

The adopted options take 59 to 69 % of the CPU time of the released decks, so the 1.6 s of a quiet machine becomes 0.95 to 1.1 s.

The whole 2.2 us idle run at tt through `signoff sim` gave the same 704 DOUT bits as before. At tt `wake` gave 0.3004 us, and `dc` gave a worst code error of 0.2918 % FS and a gain error of 0.3851 %, against 0.300 us, 0.286 % FS and 0.377 % in the results table of the README. The idle figures are given in the table below.

| figure | as released | adopted |
|---|---|---|
| bad_runs | 0 | 0 |
| code | 0 | 0 |
| power_mw | 4.13144 | 4.13337 |
| int1_peak_v | 0.044406 | 0.044596 |
| int2_peak_v | 0.050832 | 0.051491 |
| wall time on the shared machine | 22.9 min | 16.6 min |

The peaks are the largest value over 512 clocks of a cycle that is not exactly periodic. In the released run the int2 peak of each 200 ns stretch lies between 50.0 and 51.0 mV and the int1 peak between 44.26 and 44.40 mV, and the adopted run lies within 0.3 mV of those spreads. Without the cap change (klu vntol chgtol at 50 ps) the whole run gave the same bits with 4.13137 mW, 0.044420 V and 0.051033 V, which is the choice where the figures must not move at all, at about 1.2 s a clock. The failing -0.45 V `dc` deck of the note on whole-circuit time steps ran through 250 ns at tt and at ff_hot with the adopted options. KLU reports a singular matrix at the first operating point try, and the gmin stepping that follows, which the released decks needed as well, converges.

## 4 Changes not taken

A longer step cap saves the most points, but 100 ps together with the charge floor changed the first runs after the PD release (4 and 5 clocks in place of 3, 3 and 3) and left integrator 1 in a cycle of twice the swing. The release of the loop is the marginal event of idle, so any change to the time steps must be checked on the DOUT bits of a whole run. A clock written as a behavioural source has no breakpoints and saves 14 % of the iterations, but the int2 peak moved by 1.5 mV, far more than with any solver option. Gear integration needs more points than the trapezoidal rule.

The remaining large saving lies in the design and is not made here. Five of the thirteen flops of the loop logic hold copies of two bits (DOUT, DAC2P and tap 0 hold q0, DAC2N and tap 0 of the other side its inverse), kept on purpose by the synthesis script. Merging them would remove 96 of the 779 PSP instances, about 8 % of the CPU time by the profile above. A behavioural model of the register chain would remove all 472 logic instances, about 40 %.

## 5 KLU with the drawn integrator

Once the drawn integrator entered the loop, the whole-circuit decks took `.option klu vntol=1e-4 chgtol=1e-13` at the 50 ps cap, without the 60 ps cap of Section 3. With the schematic integrator 1 the tt `wake` run stopped with "timestep too small" at 648 ns under these options, on the same step whether or not the bias currents were saved, and Gear integration ran through with the same bits up to that point. With the generated netlist of the drawn integrator the trapezoidal runs went through: `wake` at tt, ss_cold and ff_hot (0.250, 0.307 and 0.216 us, 257 to 264 s of CPU for 0.69 us) and `idle` at tt, ss_cold and ff_hot. The decks keep the trapezoidal rule, so a stop under these options is a failure of the run, and no bench retries it with other options.

The decks print ngspice's `rusage time`, first taken for their CPU time. In the CI run of this version it equalled each run's wall time within 4 s while the machine ran about fourteen processes on eight cores (idle 1637 to 1687 s), against 828 to 835 s of CPU for the same runs made alone, so this ngspice build takes it from the wall clock. The bench-time report shows it apart as analysis time, and only the command benches' own CPU counts (cpu_s from the operating system's count of their children).

## 6 A slower machine

On a machine with 2 GHz cores the same whole-circuit decks ran about 2.2 times slower than the figures above. A 0.6 us zero-input run at tt took 554 s of CPU alone, and a `wake` run 576 s (analysis time, tt) against 257 to 264 s before. In the CI run of the version with the comparator's PD footer, each `dc` point took about 51 minutes against its 70-minute limit and `wake` 20 to 22 minutes against 25. The model bench failed at every corner: its comparator deck, 1.6 minutes alone at ss_cold, passed the 5-minute limit of each parameter deck while the `dc` points shared the cores. The comparator's footer, pull-ups and PD inverter add 2 % to the CPU time of a whole-circuit run (554 against 544 s, the same time points) and 17 % to that of its own parameter deck (96 against 82 s).

The parameter decks now have 10 minutes each and `wake` 40 minutes, four times its run alone on that machine. In the next CI run `wake` took 25.2 minutes at tt, which the old limit would have stopped. The `dc` limit is left at 75 minutes, because four times a point's CPU there would pass CI's own 120 minutes.
