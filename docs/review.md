# Review table

Every finding of the project's three reviews, one row each, with what holds it now:
- **DR1-DR24**: 'Design review of the plan', four rounds held on 'hoard-bias: architecture'. Its figures
  come from the reviewers' own short probes of single devices or stand-in circuits, not from the cell.
- **R2-1 to R2-5**: the second list of review cases of the plan, cases 1-5 in its order (read from the plan
  and the specification; nothing simulated by the reviewer). The si_cell figures in those rows are from
  `sh blocks/si_cell/probes/second_review.sh` (schematic netlist, 2026-12-22).
- **C1-C5**: the circuit review of the cell signed off at dbe79c2 (runs on its extracted netlist, offset
  bench, fast, -40 C). The mends are in the design notes (docs/si_cell/design-notes.md), section 9.

Severity. **high**: a signed-off row can pass on a chip or bench that fails; **medium**: a figure or check
can mislead but a row would still catch it; **low**: cost, clarity or process.

State. **fixed**: the design, a bench or the flow was changed, and what the row names under "held by"
checks it; **held**: nothing had to change in the repository, and what the row names checks it; **listed
in pending**: built and measured, not met, with its key in signoff/pending; **not built**: the block,
command, bench or run does not exist yet, with its pending key (or "not in pending").

Runs. "Sign-off at X" is `signoff run signoff/si_cell.toml` at commit X (extracted netlist, nine points;
`make signoff-si_cell` runs it); at 21a7e42 it is the sign-off of the 2-core CI run that
docs/si_cell/datasheet.md is made from. How this table was made: each path under "held by" was listed and
each make target found in the Makefile, at a379bca on 2026-12-23; each named test was read, not run; no
simulation was run for it. Its figures are copied from the documents named beside them.

| id | severity | failing case | fix | held by | state |
|---|---|---|---|---|---|
| DR1 | medium | A bare M1 gate droops 39-470 nA over 500 ns at ff/85 C and 11-170 nA at tt (the review's probe, W/L 16/4, 4/1, 2/4) against ±10 nA; more MOS gate area leaks in the same ratio | A cap_cmim hold capacitance on G: XCH 24 x 24 um (about 0.9 pF) as `hoard-bias size` makes it (26 x 26 um in the hand-sized cell), M1 4/1 um. Gate current per gate area in every gm/ID table (ig_per_area; `make gmid` at b0d9a84, sg13_lv_nmos, fast, 85 C, L 1 um, VGS 0.45 V, VDS 0.2-0.5 V: 8.0-9.4 pA/um2, 32-38 pA over M1's 4 um2 beside the 41 pA that design notes section 4 read from M1; at VGS 0.8 V, VDS 0.3 V: 130 pA/um2 at fast, 85 C and 23 pA/um2 at typ, 27 C). Droop from the gate currents on G (M1's and XMM1's, less S1d's) a sizing constraint and estimate (hoard_bias/si_cell.py): -4.86 nA, 0.99 of the row's worst (docs/si_cell/estimates.md, sign-off at b31b9a1); elsewhere 0.7-0.9 of the bench, and of the wrong sign (under 0.3 nA) at 10 uA on fast (design notes 10.3). The droop bench reads from 2.80 us since b31b9a1 | `make signoff-si_cell`, droop row (-10, 0, +10 uA, nine points): -4.93 nA worst at fast, 85 C (sign-off at 21a7e42); `make prelayout` (schematic); tests/test_size.py::test_droop_sign_and_size_by_hand (3.1 nA, design notes section 4) and ::test_gate_leak_against_the_probe (54.7 pA at fast, 85 C, blocks/si_cell/probes/droop_window.sh); tests/test_gmid.py::test_table_rows_by_hand (ig_per_area) | fixed |
| DR2 | medium | The Miller amplifier A2 turned off while G floats leaves its turn-off charge on G (the droop limit is about 50 uV on G, the offset limit about 1 mV; held, 7-30 uA by hand, design notes section 6) | A2 enabled by its own phase phimb (active low), low 10-160 ns into each sampling phase, so it switches only while S1 drives G; m clamped to vss while A2 is off (to vdd before C2) (blocks/si_cell/benches/clocks.inc; design notes section 6). The settle bench times the whole 480 ns phase, so the turn-off kick at 160 ns is inside its figure; A2's current is inside the supply row | `make signoff-si_cell`: settling 228.2 ns, supply 40.42 uA, and the droop and offset rows, which a kick on the floating G would break (sign-off at 21a7e42); tests/test_measure.py::test_a_kick_late_in_the_phase_sets_the_time | fixed |
| DR3 | medium | Faults aimed at rows the design protects: an open dummy moves the offset 137 nA with M1 16/4 and 20-26 nA with 16/10, both inside ±200 nA (the review's probe); the regulated cascode hides a short M1 | Every layout fault simulated on the schematic at the nine points first (`make prelayout`: nodummy, m1_short_l, a1_to_gate), then planted as a [[fault]] of signoff/si_cell.toml (tests/faults/); no design weakened, no limit invented | `make signoff-si_cell`, faults check: dummy_open caught by spec:offset, -251.7 nA at fast, -40 C, 3 of 9 points outside (sign-off at 21a7e42; at f606ca6 one point, -220.4 nA); a1_to_gate caught by spec:gain; m1_short_l not caught, nonlinearity at most 0.038 % against 0.5 % (sign-off in the CI run at 14aa0ef) | fixed; m1_short_l listed in pending (si_cell:faults:m1_short_l) |
| DR4 | high | A dead cell (A1's output shorted to G) gives a flat transfer that the nonlinearity row's free straight line fits exactly, and no row gated the slope; a measure that finds no crossing voids the run, and a void is no catch | A gain row (±2 %) in the locked specification. Every bench presets its figure to a failing value and keeps it when its read finds nothing (supply.sp's old preset, -1e6 uA, met the lone max and was mended; transfer.sp's presets alternate ±1 A); the post script (hoard_bias/measure.py) prints failing figures for a missing or garbled log, and the whole 480 ns window for a step that does not happen or never settles | tests/test_bench_presets.py (every bench with its reads finding nothing, each figure through its rows' limits); tests/test_measure.py (a flat transfer reads -100 %; never-settling steps); `make signoff-si_cell`: a1_to_gate caught by the gain row at all nine points, -101.99 to -75.14 % (sign-off at 21a7e42), where the nonlinearity row alone misses at only 4 of 9 schematic points (prelayout at 7d2d3af, design notes section 8) | fixed |
| DR5 | high | A two-point fit of I_CTAT and a signed PTAT coefficient flips the fitted coefficient with the sign, so the code comes out the same; at typ, 27 C even a mirrored code lands within 1 % | In the plan: the PTAT sign a constant of the circuit, magnitudes fitted ≥ 0, the own test where the untrimmed error is largest against a hand-solved code (revised by DR12) | no test or run holds it (trim and ref not built) | not built (plan:command:trim, plan:fault:ptat_sign, plan:cell:ref) |
| DR6 | medium | Trim on R1: R1's ends sit at V_BE (0.59-0.76 V), where an NMOS switch 1/0.13 um is 34 MOhm at ss/-40 C and a PMOS one 8.5-31 kOhm against about 0.34 kOhm per 1 % step; series segments give steps of 0.45-2.1 %; a one-term trim tilts the drift by about ±2 % for a 10 % correction (the review's probe) | In the plan: the trim scales the summed current in one common mirror, linear in code (revised by DR10, DR11, R2-3); ref's rules in docs/ref/requirements.md | no test or run holds it (ref not built) | not built (plan:cell:ref) |
| DR7 | low | `xschem -n` comments out `.subckt` and writes the absolute schematic path, so benches, LVS and `rsd --cell-netlist` can't use it and a committed netlist never equals one built elsewhere | hoard_bias/xschem.py: `xschem -n -s -q -x` with the kit's xschemrc and `set top_is_subckt 1` in a private HOME, the sch_path line dropped, a generated-file header | signoff's [[rebuilt]] (signoff/si_cell.toml) holds blocks/si_cell/si_cell.spice and si_cell.sch equal to build/si_cell.spice and build/si_cell.sch, rebuilt in every CI run from an empty HOME; tests/test_size.py::test_size_writes_the_committed_design | fixed |
| DR8 | medium | With Iref = 10 uA a 10-bit LSB is 9.8 nA while the cell spans ±10 uA; a cell at its limits carries 10-20 LSB, so "missing codes at 10 bits" alone says nothing of the cell | In the plan: the study also reports the largest bit count with no missing code and the cell errors that 10 bits need | no test or run holds it (`hoard-bias rsd` not built) | not built (plan:study:rsd, plan:command:rsd) |
| DR9 | low | A noise bench with 150-300 held samples at a ≤ 1 ns step at nine points is 7-22 min on 2 cores and over 1 GB a run; 40 samples leave an 11 % spread, so a right estimate would miss the 15 % rule one time in five | In the plan: the sign-off row takes 40 samples at 2 ns and saves only the output; the 300-sample comparison runs once at typ, 27 C inside `check` | no test or run holds the bench (no noise bench; `check` not built). The noise estimate (channel noise of M1, J and J's bias mirror through the sampling loop, design notes section 13.3) is held within 15 % of a .noise analysis at the nine points by tests/test_size.py::test_noise_estimate_against_the_noise_analysis: 31.2 against 30.3 nA (docs/si_cell/estimates.md, the 2-core CI run at a804f3a), both over the row's 19.5 nA | not built (plan:bench:noise, plan:command:check) |
| DR10 | high | A core 15 % low (8.5 uA) needs G = 1.176; a symmetric ±16 % span reaches 1.16 and leaves Iref at 9.86 uA (-1.4 %); post_trim is measured at the corners without mismatch (signoff/ref.limits.toml), so a core brought low by mismatch escapes it | In the plan: G from 1/(1 + s) to 1/(1 − s), 0.870 to 1.176; the step sized at the highest core current (1.14 % of 10 uA at 11.5 uA), which leaves the solver 0.33 %. docs/ref/requirements.md, rule 2, still gives the earlier "span at least ±16 %, step at most 1.05 %" | no test or run holds it (ref not built) | not built (plan:cell:ref, plan:command:trim) |
| DR11 | medium | Uncascoded mirror legs at V_SD 0.44-0.61 V move about 6 % per volt (1.0-1.1 % over that range, sweep at mos_ss); a trim leg 0.06 V off the core's drain uses the solver's whole 0.33 %; a switch in a leg's source costs 0.19 % per mV on the MSB leg | In the plan: every leg cascoded, trim legs steered to a dump node at the summing node's voltage, no switch in a source; the mid-code ratio measured, only the steps between codes designed | no test or run holds it (ref not built) | not built (plan:cell:ref) |
| DR12 | high | With the PTAT sign flipped the model sees 0.24-0.30 of the core current and asks for code 31 everywhere; for a core 15 % low the right code is 31 too, so the post-trim figure and a test at the largest untrimmed error both pass with the fault in | In the plan: the solver holds its model against the measured core current and stops past its 0.33 % budget; the own test also runs at typ, 27 C | no test or run holds it (trim not built) | not built (plan:fault:ptat_sign, plan:command:trim) |
| DR13 | high | A chain whose third cell never closes its output switch reads a constant: two equal reads score 0 nA against the 40 nA history limit; half gain or a 2 uA offset pass too | Rows pattern_gain (-7.7 to +8.2 %) and pattern_error (1800 nA) beside pattern (signoff/si_cell.toml); the fault dead_chain (tests/faults/dead_chain.patch); repeated values follow predecessors at least 10 uA apart | `make signoff-si_cell`: dead_chain caught by spec:pattern_error, 10015.8 nA at fast, 27 C (sign-off at 21a7e42); tests/test_measure.py::test_a_dead_chain_fails_gain_and_error_not_history and ::test_the_pattern_bench_writes_what_it_reads | fixed |
| DR14 | low | 19 us of five extracted cells at about 6 s per us is 17 CPU-minutes at nine points, 9 minutes on 2 cores on top of a run already at 29 minutes against 25 | The sign-off holds the pattern rows at the three corners at 27 C; `make pattern` runs the nine points outside CI (docs/si_cell/pattern.md) | signoff/si_cell.toml (pattern rows, at temp 27); `make pattern`; the pattern bench took 2.6 CPU-minutes of the 2-core CI run at 21a7e42, 27 min 27 s in all (README) | fixed |
| DR15 | medium | Every ref row is stretch and signoff counts a fault only where a gating item turns from pass to fail, so `fails = "spec:drift"` reads "no item went from pass to fail" on every run | In the plan: each ref fault a [[fault]] with `command` and `says`, an own test that fails when the faulted copy's figure leaves the locked limit | no test or run holds it (ref not built) | not built (plan:fault:ref_layout, plan:cell:ref) |
| DR16 | medium | On the extracted netlist and under a layout fault, devices are renumbered and only nets labelled in the top cell can be probed; the R1 node is split and the core leg's current has no probe, so post_trim and drift runs are voided | In the plan: every net the solver reads labelled; the core leg's current brought to a test port by a cascoded unit copy; one `signoff sim` under a fault proves the probes first | no test or run holds it (ref not built) | not built (plan:cell:ref, plan:fault:ref_layout) |
| DR17 | medium | An open emitter (N from 8 to 7) lowers the PTAT term 6.4 %, 2.3 % of Iref, which the 27 C trim takes out, leaving -0.45 % at 85 C against ±1 %; signoff also mends an npn13G2 emitter that Magic finds unconnected; an open trim MSB is absorbed where the core is above 9.72 uA | In the plan: one R1 segment shorted by metal (PTAT share 37 % towards 44 %, a tilt of about 2 % at 85 C); the open MSB held at a point whose code is at least 17 | no test or run holds it (ref's layout not built) | not built (plan:fault:ref_layout) |
| DR18 | medium | corners.py loaded the MOS, HBT and resistor sections while signoff's decks also load the capacitor section (the 1 pF hold capacitance moves about 10 % between cap_wcs and cap_bcs), and a check held only at typ cannot see the difference | hoard_bias/corners.py loads all four sections (the capacitor section of cornerCAP too), and the one deck head uses them. In the plan: check's model lines held line by line against signoff's run.sp at every corner, its figures held at typ/27 C and slow/85 C | tests/test_ngspice.py::test_corners_are_the_specifications (four sections, each the locked limits'); tests/test_deckhead.py; check's own holds: no test or run holds them (`check` not built) | fixed (corners.py); not built (plan:command:check) |
| DR19 | low | The budget did not add up: 30 minutes then, 6 for the pattern rows, 4.5 for the noise row, 10 for each block's check, 6.5 for ref's layout faults: about 67 minutes before ref's own rows | In the plan: a table of minutes per item ('hoard-bias: architecture', section 8); in CI `check` runs only its holds and the estimates, its full sweep and the 300-sample noise run are `make check`, outside CI | the 2-core CI run, `taskset -c 0,1 bash .ci/run` on a clean clone: 27 min 27 s at 21a7e42 (README), without ref, `check` or the noise row | held for what is built; not built (plan:cell:ref, plan:command:check, plan:bench:noise) |
| DR20 | low | The plan read the CI limit as 120 minutes, and its cut did not reach 60: two thirds of 37 minutes halved saves 12, not 18, about 70 minutes on 2 cores | In the plan: 60 minutes is the limit (120 only where the machinery stops a run); the time step cut too; a measured clean-clone 2-core run of 54 minutes or less is the figure that counts; the source-impedance case run once outside CI and recorded, not a row | the 2-core CI run: 27 min 27 s at 21a7e42 and 27 min 48 s at edde5fc (README); the source-impedance run: no run yet | held (CI time); not built (plan:run:source_impedance) |
| DR21 | high | At 5 uA the fixed pattern limits (40 nA, 1.8 uA) and the ±10 nA supply-step limit pass a chain with twice the error per cell that the target allows; at 20 uA a good cell misses them; the chain-gain bound -7.8 % was rounded outward from -7.76 % | The chain gain is -7.7 to +8.2 %, rounded inward (signoff/si_cell.toml, pattern_gain). `size si-cell` scales every row of the cell, the pattern's and the rail steps' included, by the plan's table (hoard_bias/si_cell.py ROW_SCALES), prints the table and writes it into its CACE datasheet | chain gain: signoff/si_cell.toml, row pattern_gain. Target table: tests/test_size.py::test_limits_scale_with_the_target_and_round_inward, ::test_another_clock_or_band_is_sized_and_says_what_it_moved, ::test_a_row_without_a_scale_stops_the_sizing | fixed (chain gain, the scaled table in `size`); the targets' benches not built (plan:command:targets) |
| DR22 | medium | At the specification's target the derived limits were not the locked ones: R/512 gives 19.53 nA for the 19.5 nA noise row, and 0.02 x 10 uA is 200.00000000000003 nA, so `check` could call met a figure that the specification has unmet | Each scaled limit is the locked limit times a ratio that is exactly 1 at the specification's target (hoard_bias/si_cell.py scale_ratios, 10u as the command line parses it), where the locked value is used as it is; a scaled one is rounded inward to four digits | tests/test_size.py::test_at_the_specification_s_target_every_limit_is_the_locked_one, ::test_the_datasheet_holds_every_judged_row_with_the_locked_limits, ::test_limits_are_read_not_typed; tests/test_limits.py::test_locked_rows_are_kept_as_written | fixed |
| DR23 | high | A step late in sampling is frozen into the held value and the latest is the worst: a step 5 ns early freezes only about 92 % of one at S1's edge, so a cell reading 9 nA at 5 ns can read 10 nA at the edge unseen; the non-overlap gap was never stepped | blocks/si_cell/benches/supply_step.sp (since 974ebe3) steps the cell's vdd, and its own vss against the clocks' ground, by ±10 mV in the hold, 40 and 10 ns before S1 opens, at S1's edge and in the gap, one period each in one transient; rows supply_step and ground_step | `make signoff-si_cell`, rows supply_step and ground_step: -41.11 and -47.89 nA worst (slow, -40 C), 10 ns before S1 opens binding at every point (sign-off at 21a7e42; design notes section 11); tests/test_measure.py (the supply_step cases, ::test_the_supply_step_bench_steps_each_rail_at_every_instant_from_the_clock) | listed in pending (si_cell:spec:supply_step, si_cell:spec:ground_step) |
| DR24 | medium | `make targets` runs outside CI, so a template change that breaks the 20 uA cell passes CI, and a mended miss blocks a release until someone reruns it | In the plan: target misses stand in pending as plan:target:NAME with their run; pytest sizes the 20 uA target and runs its shortest bench at typ, 27 C in every CI run | tests/test_size.py sizes 2 MHz, 500 kHz, 4 MHz and 0.05 % and refuses 5 and 7 uA in every CI run, but runs no bench of those cells; blocks/si_cell/probes/targets.sh ran settle and droop at 2 MHz, 500 kHz and 4 MHz once (design notes, section 13.1: 4 MHz and 500 kHz miss on the schematic). No `targets` target, no 20 uA bench case | not built (plan:command:targets) |
| R2-1 | high | A start-up that releases once current flows can leave the Banba core near 3.7 uA with the diodes off, decided by the op-amp's offset (by reading; nothing simulated) | docs/ref/requirements.md, rule 1: start-up drives until the diodes conduct; the startup bench with mismatch, both offset signs and a slow ramp | no test or run holds it (ref not built) | not built (plan:cell:ref) |
| R2-2 | high | The held output was read into a 0.5 V source, not the next cell: the gain error then reads -0.61 % against -0.87 % with a second si_cell as load (fast, 85 C), -0.13 against -0.18 % (typ, 27 C), -0.07 against -0.13 % (slow, -40 C); the +10 uA output is 54 nA lower with the cell load at fast, 85 C (second_review.sh) | Every si_cell bench reads the held output into a second si_cell that samples in phi2 (xload in blocks/si_cell/benches/dut.inc); the phi2 headroom case (the held cell's X at the next cell's lowest V(G)) in the design notes, section 1 | blocks/si_cell/benches/dut.inc, read by every bench but pattern (a chain of its own) through common.inc, and directly by supply_step.sp; every row of `make signoff-si_cell` is judged with it; no test checks that a bench keeps that load | fixed |
| R2-3 | medium | A trim on the PTAT part alone tilts the temperature coefficient and misses the drift row, and misses 10 uA when cold (by the arithmetic of the case; not simulated) | docs/ref/requirements.md, rule 2: trim the summed current in one common mirror, span and step sized at the worst corner, the solver's model to match | no test or run holds it (ref not built) | not built (plan:cell:ref) |
| R2-4 | high | The settling bench timed only the faster step: after +10 to -10 uA the memory current settles to 10 nA more slowly, 217 against 196 ns (typ, 27 C), 215 against 190 ns (slow, -40 C), 220 against 204 ns (fast, 85 C) (second_review.sh) | blocks/si_cell/benches/settle.sp runs both steps in one run and the post script prints the slower (hoard_bias/measure.py) | `make signoff-si_cell`, settling: 228.2 ns worst at slow, 85 C (sign-off at 21a7e42); tests/test_measure.py::test_settle_main_prints_the_slower_step_in_either_order | fixed |
| R2-5 | high | The reference's outputs had no stated voltage range: a ratio bench that holds all three at one voltage hides the output-conductance error against the 0.5 % ratio limit (by reading; not simulated) | docs/ref/requirements.md, rule 3: the output range is the si_cell's input range plus the switch drops; ratios and post_trim at both ends, each output moved separately. The plan takes the range from the sized cell (0.29-0.83 V over its section 2.1's geometries) | no test or run holds it (ref not built) | not built (plan:cell:ref) |
| C1 | high | S1 and the input switch opened on the same edge: phi1b 0.1 / 0.3 / 0.7 ns early gave 153 / 331 / 674 nA of offset against ±200 nA | S1 and S1d on their own advanced pair phi1a/phi1ab, 5 ns ahead of phi1 (from 1 ns on, a 0.5 ns skew of phi1 moves the offset by under 1 nA: `signoff sim signoff/si_cell.toml offset --schematic` at f0815b6, design notes 9.1); the bench offset_skew (each pair's complement skewed by -0.5 and +0.5 ns) | `make signoff-si_cell`, row offset_skew (±200 nA, nine points): worst -22.9 nA (sign-off at f606ca6), -27.5 nA (747397d), -27.52 nA (21a7e42); tests/test_measure.py (the offset_skew cases) | fixed |
| C2 | high | The Miller plate was tied to vdd in the hold: +1 mV of supply during the hold moved the held output by 16.9 nA | C_M's plate clamped to vss in the hold by the NMOS XMMC; the bias mirror's vbp leg cascoded (wide-swing, its own gate bias), since J itself followed the supply (design notes 9.2); the bench supply_step | `make signoff-si_cell`, rows supply_step and ground_step. The mid-hold vdd step: -3.5 to -0.5 nA (f606ca6), -3.85 to -0.34 nA (747397d), at most 3.4 nA (21a7e42). Since 974ebe3 the rows also step late in sampling (DR23) and miss there at every point, so while they stand missed no verdict would see this case come back; only the post script's line for each instant shows it | listed in pending (si_cell:spec:supply_step, si_cell:spec:ground_step) |
| C3 | medium | G coupled to phi2 (0.18 fF) and not to phi2b (0.003 fF); phi2 rises while G floats: 40-60 nA of the extracted offset | Layout (blocks/si_cell/layout.py): G's devices together, far from the transmission gates, vss shield tracks and a Metal5 vss plane, a TopMetal2 vss plate over G; extracted g-phi2 and g-phi2b 0 and 0 fF (sign-off at f606ca6, design notes 9.3) | `make signoff-si_cell`, offset row on the extracted netlist: -15.5 to +0.2 nA at f606ca6 (41.4 to 74.5 nA at 7d2d3af), -17.9 nA worst at 747397d, -17.45 nA at 21a7e42. The row holds the offset to ±200 nA only, so a coupling of the old size would pass it; no test holds G's coupling itself | fixed |
| C4 | high | The benches parked out at 0.45 V; in a chain it floats, and the old cell's zero-input read then moved by up to 21 nA peak to peak with the previous sample, through 0.46 fF from g to out | The benches leave out floating while the cell samples (blocks/si_cell/benches/dut.inc); g to out 0.001 fF extracted (f606ca6); the chain itself measured by the pattern test (since 14aa0ef) | every row of `make signoff-si_cell` (out floating); rows pattern, pattern_gain and pattern_error: history 0.69 nA worst against 40 nA (sign-off at 21a7e42); `make pattern` (nine points) | fixed |
| C5 | high | Settling was read on a cell driven by an ideal current step; xload, driven by xdut's held output through two transmission gates, was never measured | The settle bench reads xload's V(G) too, and the post script prints the slowest of the four steps (hoard_bias/measure.py) | `make signoff-si_cell`, settling: 235.6 ns (f606ca6, set by xload's down step), 228.2 ns (747397d, 21a7e42); tests/test_measure.py::test_settle_main_prints_the_slower_cell_in_either_order; tests/test_settle_second_sim.py (both cells against their drain currents) | fixed |

Not in signoff/pending, though not built: the targets of DR21, DR22 and DR24 (`size si-cell` for a target other
than the specification's, the scaled limits, `make targets` and the 20 uA case in pytest).
