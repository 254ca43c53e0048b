# si_cell benches

The sign-off decks of si_cell (signoff/si_cell.toml names each as a `[[bench]]`). Each prints its figures as
`name = number`; signoff supplies the models, the temperature, the seed and the extracted cell, with the
options of the `[spice]` table (reltol = 1e-5 and the KLU solver, the project's deck head). The cell under test
drives a second si_cell as its load, as in a chain; phases and the input switch are ideal bench sources
(clocks.inc, input.inc; dut.inc holds the two cells, common.inc ties the cell under test's rails, which
supply_step.sp steps instead).

Every read window, every guard that keeps a read's failing preset, every instant that a bench prints (settle's
T0 and TEND), every step of an input and every transient's length is written from clocks.inc's parameters: the
period per and the edge tedge, and the phase plan that clocks.inc writes from them as fractions of the period
(t1f = 0.479 per, t2r = per/2, t2f = 0.98 per, tmil = 0.01 per, wmil = 0.15 per, as the sizing tool's
hoard_bias/si_cell.py class Timing models it; each written as its time at 1 us times per / 1 us, so that at
1 MHz it is the very number written before), with the 5 ns advance adv. clocks.inc passes them to the control
scripts with `.csparam`; a control script writes e.g. `let t_to = (j + 1) * per + t2f - 0.03 * per` and reads
`from=$&t_from to=$&t_to` (`$&` prints 6 digits, enough for every instant at 1 MHz). No bench writes a time
such as 1.472u: tests/test_bench_presets.py reads the benches for one, and runs each control script dry in
ngspice at 1 MHz with 1 ns edges, with 4x slower edges and at 2 MHz (every read lies strictly before its
transient's end; at 1 MHz each read and length is the time written before, and clocks.inc's phase plan and the
input steps' expressions evaluate, bit for bit, to the numbers written before; ngspice writes a pwl's brace
back into the line with 16 digits, a rounding that moved the transfer and pattern figures within their
numerical floor, design notes section 12). So a bench run at another period or with other edges keeps the same plan, e.g. `signoff sim
signoff/si_cell.toml settle --schematic --corner slow --at temp=85 --at tedge=4n` or `--at per=500n` (ngspice
takes the last `.param` of a name). What stays absolute: the edges (tedge), the advance (adv), the skews
(sk_*), the operating-point guard sources' 5 ns (vph2i and its likes), the transients' maximum steps, and
supply_step's instants s1m40 and s1m10, 40 and 10 ns before S1's edge (distances against the loop's settling,
design notes section 11.3). The times in the table are those at 1 MHz and 1 ns edges; design notes section 12
gives the figures before and after, at 4 ns edges and at 2 MHz.

| bench | figure | rows it feeds | transient, maximum step | reads |
|---|---|---|---|---|
| offset.sp | offset_na | offset, offset_mc (40 mismatch samples) | 1 us, 10 ns | held output, 0.80-0.95 us (first hold) |
| offset_skew.sp | offset_na (post: the worst of six skews) | offset_skew | 6 x 1 us, 10 ns | as offset, each pair's complement skewed by -0.5 or +0.5 ns |
| droop.sp | droop_na at -10, 0, +10 uA | droop | 3 x 3 us, 2 ns | 2.795-2.805 and 2.965-2.975 us, scaled to half a period (500 ns) |
| supply.sp | idd_ua at -10, 0, +10 uA | supply | 3 x 3.01 us, 10 ns | mean supply current, 2-3 us |
| supply_step.sp | vdd_na, vss_na (post: the worst of 30 cases each) | supply_step, ground_step | 3 x 24 us, 2 ns | one rail step a period (vdd, then the cell's own vss; +10 and -10 mV; in the hold, 40 and 10 ns before S1 opens, S1's edge, the gap), each instant from clocks.inc's period and edges; 10 ns means before the step and at the end of the hold |
| transfer.sp | nonlinearity_pct, gain_err_pct (post: best line) | nonlinearity, gain | 22 us, 10 ns | 21 held samples, -10..+10 uA |
| settle.sp | settle_ns (post: the slowest of four steps) | settling | 8 us, 1 ns | V(G) of both cells against time |
| pattern.sp | history_na, gain_err_pct, error_na (post) | pattern, pattern_gain, pattern_error | 18.5 us, 10 ns | 16 reads of a four-cell chain, two periods after each write |

The steps and lengths were cut with the KLU solver from 2 ns (and 3 us for offset and offset_skew); the figures
before and after at every point, and the minutes of each bench, are in docs/si_cell/cost.md.
supply_step keeps a 2 ns step in its 24 us: its reads are 10 ns means, and at a 10 ns maximum step ngspice
found no point inside some of those windows ("out of interval": the bench with its tran line at 10 ns, on the
schematic at typ, 27 C, 0 uA, while it was written; that copy was not kept; such a read keeps its failing preset).
