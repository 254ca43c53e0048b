## What was cut

The plan's section 8 asks for the sign-off run inside its budget on two cores, by the benches' time step,
saved vectors and length, never by fewer corners, temperatures, samples or rows. Between the two runs below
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

## What moved, and why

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
