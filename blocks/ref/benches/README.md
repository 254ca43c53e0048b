# ref benches

The sign-off decks of ref (signoff/ref.toml names each as a `[[bench]]`). Each runs the reference (xref) on
its schematic's netlist; signoff supplies the models, the temperature, the seed and the cell, with the options
of the `[spice]` table (reltol = 1e-5, ngspice's own solver, rshunt and gmin: docs/ref/design-notes.md, section
10). core.inc holds the supply, the trim bits (each at the supply or at ground, from the parameter `code`,
16 by default) and xref, with a nodeset of the mirror gate that keeps an operating point off the zero-current
state; common.inc adds the loads: each output sources into a voltage source at vmid = 0.4935 V, the middle of the
outputs' range vlo..vhi = 0.316-0.671 V (design notes, section 7). In a transient every source ramps from 0 V
with the supply over `tramp`.

Three benches search the code nearest 10 uA at the operating point (bit by bit from the most significant, then
that code or the next): a stand-in for the trim solver, which is not built yet (signoff/pending:
plan:row:ref:trimmed_code). Every analysis of a search follows `destroy all`, so one that fails stops the run.

| bench | figure | rows it feeds | analysis | what it runs |
|---|---|---|---|---|
| untrimmed.sp | iref_err_pct | untrimmed, untrimmed_mc (40 samples) | one operating point | Iref at the mid code against 10 uA |
| drift.sp | iref_err_pct | drift | one operating point | Iref at the code given as `code` (the solver's 27 C code once it exists; 16 until then) |
| ratios.sp | ratio_err_pct (post: the largest in magnitude) | ratios (40 samples) | a dc sweep of the case number, 7 points | Iref/2 and Iref/4 against half and a quarter of Iref, all at vmid, then each output at vlo and at vhi while the other two sit at vmid |
| startup.sp | iref_ua (post: the farthest from 10 uA) | startup | per offset: the search, then two transients | offsets of -5, 0 and +5 mV on the op-amp's b input (a threshold shift of XNI1); a 10 us and a 1 ms ramp; Iref 20 us after the ramp's end; maximum step a 500th of the ramp, at least 200 ns |
| startup_mc.sp | iref_ua (post: the farther from 10 uA) | startup_mc (10 samples, the project's row) | the search, then two transients | startup.sp with no added offset: the sample's mismatch is the offset |
| line.sp | iref_change_pct | line | the search, then operating points at 1.08 and 1.32 V | (Iref at 1.32 V - Iref at 1.08 V) / Iref at the corner's supply |
| supply.sp | idd_ua | supply | one operating point | the supply current at the mid code with the outputs loaded; a failing value if Iref is under 5 uA |

A figure that a bench can't make is never a pass: a failed analysis is an ngspice error, which voids the run;
the post scripts (hoard_bias/measure_ref.py) print a failing figure for a missing, repeated or garbled case.
