# si_cell benches

The sign-off decks of si_cell (signoff/si_cell.toml names each as a `[[bench]]`). Each prints its figures as
`name = number`; signoff supplies the models, the temperature, the seed and the extracted cell, with the
options of the `[spice]` table (reltol = 1e-5 and the KLU solver, the project's deck head). The cell under test
drives a second si_cell as its load, as in a chain; phases and the input switch are ideal bench sources
(clocks.inc, input.inc, common.inc).

| bench | figure | rows it feeds | transient, maximum step | reads |
|---|---|---|---|---|
| offset.sp | offset_na | offset, offset_mc (40 mismatch samples) | 1 us, 10 ns | held output, 0.80-0.95 us (first hold) |
| offset_skew.sp | offset_na (post: the worst of six skews) | offset_skew | 6 x 1 us, 10 ns | as offset, each pair's complement skewed by -0.5 or +0.5 ns |
| droop.sp | droop_na at -10, 0, +10 uA | droop | 3 x 3 us, 2 ns | 2.795-2.805 and 2.965-2.975 us, scaled to 500 ns |
| supply.sp | idd_ua at -10, 0, +10 uA | supply | 3 x 3 us, 10 ns | mean supply current, 2-3 us |
| supply_step.sp | change_na at -10, 0, +10 uA | supply_step | 3 x 3 us, 2 ns | 2.74 and 2.97 us, supply stepped by 10 mV at 2.75 us |
| transfer.sp | nonlinearity_pct, gain_err_pct (post: best line) | nonlinearity, gain | 22 us, 10 ns | 21 held samples, -10..+10 uA |
| settle.sp | settle_ns (post: the slowest of four steps) | settling | 8 us, 1 ns | V(G) of both cells against time |
| pattern.sp | history_na, gain_err_pct, error_na (post) | pattern, pattern_gain, pattern_error | 18.5 us, 10 ns | 16 reads of a four-cell chain, two periods after each write |

The steps and lengths were cut with the KLU solver from 2 ns (and 3 us for offset and offset_skew); the figures
before and after at every point, and the minutes of each bench, are in docs/si_cell/cost.md.
