## The two runs below

Both are `.ci/run` on clean clones, empty HOME, started together on this host (AMD EPYC, 8 cores, one thread
each), 2026-12-24 at 10:47 UTC: before, commit 5f254c4, pinned to cores 2 and 3; after, the commit that the after
line names (issue "Sizing in seconds and CI with room for the reference"), pinned to cores 4 and 5. A third CI
run, of the after commit on cores 0 and 1, started at 10:34 and ended at 11:02, so it ran beside the pair for
its first 15 minutes; nothing else ran. No bench, deck head or netlist differs between them, so every figure should be the same to the
last digit; the table at the end shows whether it is. Their CPU minutes as a whole are in the README's section
on CI.

## supply_step: not cut to half its cost (issue "Sizing in seconds and CI with room for the reference", item 3)

The issue asks for supply_step at half its cost or less, with the same cases, rails, signs, instants, inputs
and points, by its time step, saved vectors, read windows or the way the windows are read, and its figures
within the numerical floor of the first cut, below (0.5 nA). No candidate met both, and the bench is unchanged: it keeps its
2 ns step. The study ran on 2026-12-24, on copies of the decks of `signoff sim signoff/si_cell.toml supply_step`
on the extraction at 0447a8c, whose benches, netlist and deck head are those of both runs above. Where the time
goes (ngspice's `rusage all` in those copies): 98.7 % of a run is the transient, so the reads cost
nothing; only the time and the branch current of vmeas are saved, so there is no vector to drop; and about
45 % of the time points lie in the clusters around the 20 clock edges of each period, where the truncation
error sets the step whatever the maximum. The held value itself carries a numerical error of up to about
0.5 nA a period at reltol 1e-5 (V(G) rings from step to step by 0.5 to 1 uV while S1 samples, from the
trapezoidal rule, and the value S1 leaves on it depends on the whole sequence of steps; the drift line of the
bench as it is shows 0.38 nA between two periods without a step), and any change of the steps draws that error
anew.

Each candidate at all nine points (corners typ, slow and fast at -40, 27 and 85 C), the sign-off's extracted
decks run with `ngspice -b` (the sign-off's own .spiceinit; the bench as it is reproduced signoff's printed
lines bit for bit). Iterations: Newton iterations over the nine points, as a share of the bench's 1,748,114;
they do not move with the machine's load, the seconds do (by 20 % between three runs of the bench as it is).
Changes: the largest over the nine points of the row figures vdd_na and vss_na (supply_step and ground_step)
and of any of the 60 case lines a point.

| candidate | iterations | CPU minutes, nine runs | rows' largest change (nA) | cases' largest change (nA) |
|---|---:|---:|---:|---:|
| the bench: `tran 2n` | 1.000 | 13.4 to 16.7 (three runs) | - | - |
| `tran 5n` | 0.799 | 12.0 | 0.64 | 0.98 |
| `tran 10n` | about 0.76 | 11.5 | reads fail | reads fail |
| `tran 10n`, the read windows' edges as breakpoints | 0.745 | 10.8 | 0.86; sign of the worst case flips at typ 27 and 85 C | 1.43 |
| `tran 2n` with a 10 ns maximum, windows as breakpoints | 0.746 | 11.9 | 0.86 | 1.26 |
| `tran 2n` with a 100 ns maximum, windows as breakpoints | 0.703 | 11.2 | 1.23 | 2.33 |
| `tran 2n`, windows as breakpoints | 1.008 | 14.7 | 0.33 | 0.77 |
| `tran 2n`, stopped after the last read | about 0.99 | - | 0 | 0 |

The nine points of the best of them (`tran 10n`, the windows as breakpoints; `signoff sim signoff/si_cell.toml
supply_step -j 2` on the extraction at 0447a8c, as it is and with the change) and of trtol 50 with it (the decks of
the run before, with the option added, `ngspice -b`), vdd_na and vss_na in nA:

| point | vdd_na, the bench | 10 ns, windows | trtol 50 | vss_na, the bench | 10 ns, windows | trtol 50 |
|---|---:|---:|---:|---:|---:|---:|
| typ -40 C | -39.3661 | -39.496 | -39.7131 | -43.133 | -42.5731 | -42.901 |
| typ 27 C | -37.4616 | 37.3312 | -37.2949 | -41.877 | 41.018 | -41.49 |
| typ 85 C | -34.1048 | 33.4389 | -33.7967 | -41.373 | -40.916 | -41.146 |
| slow -40 C | -41.11 | -41.106 | -41.4328 | -47.893 | -47.565 | -46.5 |
| slow 27 C | -39.041 | -38.893 | -39.183 | -45.099 | -44.868 | -44.801 |
| slow 85 C | -37.242 | -37.211 | -37.266 | -44.46 | -44.367 | -44.262 |
| fast -40 C | -38.1926 | -38.8147 | -38.6629 | -41.28 | -41.75 | -41.13 |
| fast 27 C | -36.175 | -36.8919 | -36.557 | -40.612 | -40.31 | -40.291 |
| fast 85 C | -30.8938 | -31.4246 | -31.5371 | -41.615 | -40.987 | -41.097 |

`tran 10n` with reads unchanged: at a 10 ns step some 10 ns windows hold one time point, and meas reports
"out of interval", so those figures fail (as they must); the breakpoints on the windows' edges mend it. The
transient stopped after the last read cuts 1 % and the tests hold the transient's 24 periods.

Outside the levers the issue names, the truncation-error tolerance of ngspice's step control (trtol, 7 by
default) was tried on one point (typ, 27 C; CPU seconds of one run, the runs side by side on other cores):
the bench 119.8 s; trtol 20: 95.1 s, cases 0.57 nA; trtol 50: 77.5 s, 0.61 nA; trtol 100: 70.8 s, 0.88 nA;
Gear in place of the trapezoidal rule: 135.0 s, 0.65 nA. With `tran 10n` and the windows as breakpoints, at
all nine points, six runs at a time: trtol 50, 43.0 to 51.3 s a run (the bench 85 to 92 s two at a time), rows
1.39 nA (ground_step at slow, -40 C: -47.893 to -46.5 nA), cases 1.69 nA; trtol 20, 54.1 to 63.4 s, and
ground_step's worst case flips sign at fast, -40 C.

So half the cost is reached only with trtol 50, and then the figures move by up to 1.4 nA, nearly three times
the floor and 14 % of the rows' 10 nA limit. These two rows are missed by 21 to 38 nA today and are the
figures that the template's revision for rail steps is to bring inside +-10 nA ('hoard-bias: architecture',
section 2.1; signoff/pending, plan:cell:si_cell:template_v2); there they must be resolved well below 1 nA, so
the bench keeps its step and its cost, and signoff/pending lists the cut as not made
(plan:budget:supply_step_cost).

## The first cut (ea0a6aa to 14aa0ef)

This part was written for two earlier runs, at ea0a6aa and 14aa0ef; its tables of minutes and figures are
in this file as it stood at commit 0447a8c.

### What was cut

The plan's section 8 asks for the sign-off run inside its budget on two cores, by the benches' time step,
saved vectors and length, never by fewer corners, temperatures, samples or rows. Between the two runs
(before: commit ea0a6aa; after: commit 14aa0ef, which also adds the pattern bench and its fault):

- the solver: KLU in place of ngspice's Sparse 1.3 (`[spice] options = "reltol=1e-5 klu"`, the deck head's);
- offset and offset_skew: one clock period at a 10 ns maximum step, the held output read in the first hold
  (0.80-0.95 us), where it was three periods at 2 ns, read in the third;
- transfer, supply and the new pattern bench: a 10 ns maximum step (was 2 ns); the clock edges are breakpoints
  of ngspice's step control whatever the maximum step;
- droop and supply_step keep 2 ns and settle 1 ns (their figures are read from 10 ns windows and from V(G)'s
  waveform); they gain the solver only.

One extracted pattern run at typ, 27 C, timed alone on one core per setting (the same deck, only the
option line and the tran line changed): 132.5 s at 2 ns, 68.8 s with KLU, 99.0 s at 10 ns, 50.8 s with both;
history 0.40, 0.52, 1.17 and 0.66 nA, gain error -0.386, -0.387, -0.389 and -0.389 %, error 42.07, 42.24,
42.48 and 42.23 nA.

### What moved, and why

Every figure of the run before is set beside the run after's at every point below. The largest change of
each row: nonlinearity 0.0064 % of full scale, gain 0.0037 %, offset 0.55 nA, offset_mc 0.60 nA (a mean +- 3
sigma bound), settling 0.33 ns, droop 0.03 nA, supply 0.001 uA, offset_skew 0.45 nA, supply_step 0.01 nA.
The offset figures move by up to 0.6 nA, a little more than the 0.5 nA that the plan's section 8 calls the
numerical floor at reltol 1e-5. The largest, offset at typ, 85 C (-6.81 to -7.36 nA), was taken apart on its
extracted deck, each setting alone (one ngspice run each, the same deck): 2 ns and 3 us -6.807 nA; KLU alone
-7.393 nA; 10 ns alone -7.343 nA; KLU and 10 ns, read in the third hold -7.314 nA; KLU and 2 ns, read in the
first hold -6.873 nA; KLU and 10 ns, read in the first hold (as signed off now) -7.359 nA. The solver alone
moves it by 0.59 nA and the first-hold read by 0.05 nA: the spread is the figure's numerical floor at this
point (about 3e-5 of the 20 uA that M1 carries), not a change of what the bench measures. Every row keeps a
margin of 180 nA or more on the offset rows' 200 and 400 nA, so no verdict depends on it; the faults' catches
are the same (dummy_open -251.9 and -251.7 nA at fast, -40 C).

The sign-off's 2-core CI run went from 45 min 45 s to 19 min 05 s (`taskset -c 0,1 bash .ci/run` on a
clean clone, empty HOME; the README's section on CI names both runs).
