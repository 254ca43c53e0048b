Design review table
===================

The project's one review table: every finding of its reviews, one row each, with its severity, the failing
case, the fix (or the reason for none), what covers it and its state. Each cell is kept short; the detail is
in the document the row names: the si_cell design notes (docs/si_cell/design-notes.md) by section, the
datasheet (docs/si_cell/datasheet.md) by row, a test as tests/FILE.py::test_name.

ID groups:

- **DR1-DR24**: 'Design review of the plan', its first four rounds, held on 'hoard-bias: architecture'.
  Their figures come from the reviewers' own short probes of single devices or stand-in circuits, not from
  the cell.
- **DR25-DR28**: the same review's fifth round, "the si_cell template for rail steps" ('hoard-bias:
  architecture', section 2.1). One reviewer worked its cases on the project's own benches and post scripts,
  on copies of the signed schematic, at single points; its figures are from those runs, which no commit of
  this repository holds. The review gives no severity; the severities of these rows are this table's.
- **R2-1 to R2-5**: the second list of review cases of the plan, cases 1-5 in its order (read from the plan
  and the specification; nothing simulated by the reviewer). The si_cell figures in those rows are from
  ``sh blocks/si_cell/probes/second_review.sh`` (schematic netlist, 2026-12-22).
- **C1-C5**: the circuit review of the cell signed off at dbe79c2 (runs on its extracted netlist, offset
  bench, fast, -40 C). The mends are in the design notes, section 9.

Severity. **high**: a signed-off row can pass on a chip or bench that fails, or (fifth round) a mend of the
plan, built as first written, would miss a signed-off row; **medium**: a figure or check can mislead but a
row would still catch it; **low**: cost, clarity or process.

State. **fixed**: the design, a bench or the flow was changed, and what the row names under "covered by"
checks it; **held**: nothing had to change in the repository, and what the row names checks it; **listed in
pending**: built and measured, not met, with its key in signoff/pending; **not built**: the block, command,
bench or run does not exist yet, with its pending key.

Runs. "Sign-off at X" is ``signoff run signoff/si_cell.toml`` at commit X (extracted netlist, nine points;
``make signoff-si_cell`` runs it). The one at 21a7e42 is the sign-off of the 2-core CI run at that commit;
docs/si_cell/datasheet.md now holds the one at a804f3a. "ref sign-off at X" is ``signoff run signoff/ref.toml``
at commit X (the schematic's netlist, nine points; ``make signoff-ref``). Every other figure names its run
beside it.

How this table was made. The rows DR1-DR24, R2-1 to R2-5 and C1-C5 were condensed from the earlier table,
docs/review.md at commit 5f254c4 (which this file replaces), keeping its figures and the runs it names for
them; DR14, DR19 and DR20 also give the CI figures of the README's run at a804f3a. The rows DR25-DR28 were
written from 'Design review of the plan', fifth round, and 'hoard-bias: architecture', section 2.1. Each
path named below was checked to exist in the working tree on 2026-12-24 (at 5f254c4), each make target
given as built was found in the Makefile (``make check`` and ``make targets`` are the plan's, not built),
each named test was found by name in its file, and each pending key was found in signoff/pending. No
simulation was run for this table. The rows that concern ref (DR5, DR6, DR10, DR11, DR15, DR16, DR19, R2-1,
R2-3, R2-5) were rewritten at e8042e6, when the reference was first built, with the figures of the runs they
name. tests/test_review_table.py parses it with docutils and holds its form:
the IDs in order, each severity and state one of those above, and every pending key that a state names a row
of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 7 29 29 20 9

   * - id
     - severity
     - failing case
     - fix, or why none
     - covered by
     - state
   * - DR1
     - medium
     - A bare M1 gate droops 39-470 nA over 500 ns at ff/85 C and 11-170 nA at tt (the review's probe) against
       ±10 nA; more MOS gate area leaks in the same ratio.
     - A cap_cmim hold capacitance on G (XCH 24 x 24 um, about 0.9 pF, as ``hoard-bias size`` makes it), M1 4/1
       um; gate current per area a column of every gm/ID table; the droop a sizing constraint and estimate
       (design notes, sections 4 and 10.3).
     - ``make signoff-si_cell``, droop row: -4.93 nA worst at fast, 85 C (sign-off at 21a7e42);
       tests/test_size.py::test_droop_sign_and_size_by_hand, ::test_gate_leak_against_the_probe;
       tests/test_gmid.py::test_table_rows_by_hand.
     - fixed
   * - DR2
     - medium
     - The Miller amplifier A2 turned off while G floats leaves its turn-off charge on G (the droop limit is
       about 50 uV on G; design notes, section 6).
     - A2 enabled by its own phase phimb, low 10-160 ns into each sampling phase, so it switches only while S1
       drives G; m clamped to vss while A2 is off (blocks/si_cell/benches/clocks.inc; design notes, section 6).
     - ``make signoff-si_cell``: settling 228.2 ns, supply 40.42 uA, and the droop and offset rows, which a kick
       on the floating G would break (sign-off at 21a7e42);
       tests/test_measure.py::test_a_kick_late_in_the_phase_sets_the_time.
     - fixed
   * - DR3
     - medium
     - Faults aimed at rows the design protects: an open dummy moves the offset 137 nA with M1 16/4 and 20-26 nA
       with 16/10, inside ±200 nA (the review's probe); the regulated cascode hides a short M1.
     - Each layout fault simulated on the schematic at the nine points first (``make prelayout``), then planted
       as a [[fault]] of signoff/si_cell.toml (tests/faults/); no design weakened, no limit invented (design
       notes, section 8).
     - ``make signoff-si_cell``, faults: dummy_open caught by the offset row, -251.7 nA at fast, -40 C, and
       a1_to_gate by the gain row (sign-off at 21a7e42); m1_short_l not caught, nonlinearity at most 0.038 %
       against 0.5 % (CI run at 14aa0ef).
     - fixed; m1_short_l listed in pending (si_cell:faults:m1_short_l)
   * - DR4
     - high
     - A dead cell (A1's output shorted to G) gives a flat transfer that the nonlinearity row's free straight
       line fits exactly, and no row gated the slope; a measure that finds nothing voids the run, and a void is
       no catch.
     - A gain row (±2 %) in the locked specification; every bench presets its figures to failing values, and the
       post script (hoard_bias/measure.py) prints failing figures for a missing log or a step that never settles
       (design notes, section 8).
     - tests/test_bench_presets.py; tests/test_measure.py (a flat transfer, never-settling steps);
       ``make signoff-si_cell``: a1_to_gate caught by the gain row at all nine points, -101.99 to -75.14 %
       (sign-off at 21a7e42).
     - fixed
   * - DR5
     - high
     - A two-point fit of I_CTAT with a signed PTAT coefficient flips the coefficient with the sign, so the code
       comes out the same; at typ, 27 C even a mirrored code lands within 1 %.
     - In the plan: the PTAT sign a constant of the circuit, magnitudes fitted ≥ 0, the own test where the
       untrimmed error is largest, against a hand-solved code (revised by DR12).
     - nothing yet (the trim solver is not built).
     - not built (plan:command:trim, plan:fault:ptat_sign)
   * - DR6
     - medium
     - Trim on R1: R1's ends sit at V_BE (0.59-0.76 V), where an NMOS switch 1/0.13 um is 34 MOhm at ss/-40 C
       against about 0.34 kOhm per 1 % step; a one-term trim tilts the drift by about ±2 % for a 10 % correction
       (the review's probe).
     - The trim scales the summed current in one common mirror after the core, no switch near R1: a fixed leg
       of 82 units and legs of 1-16 units, G = (82 + code) / 95 (blocks/ref/ref.sch; docs/ref/design-notes.md,
       section 5).
     - ``make ref-op`` at e8042e6 (design notes, table D): G(0) 0.8629-0.8633, G(31) 1.1896-1.1904 and a step of
       0.92-1.12 % of 10 uA at the nine points, linear in code.
     - fixed
   * - DR7
     - low
     - ``xschem -n`` comments out ``.subckt`` and writes the absolute schematic path, so benches, LVS and
       ``rsd --cell-netlist`` can't use it, and a committed netlist never equals one built elsewhere.
     - hoard_bias/xschem.py: ``xschem -n -s -q -x`` with the kit's xschemrc and ``set top_is_subckt 1`` in a
       private HOME, the sch_path line dropped, a generated-file header.
     - signoff's [[rebuilt]] (signoff/si_cell.toml) holds blocks/si_cell/si_cell.spice and si_cell.sch equal to
       a fresh build in every CI run; tests/test_size.py::test_size_writes_the_committed_design.
     - fixed
   * - DR8
     - medium
     - With Iref = 10 uA a 10-bit LSB is 9.8 nA while the cell spans ±10 uA; a cell at its limits carries 10-20
       LSB, so "missing codes at 10 bits" alone says nothing of the cell.
     - In the plan: the study also reports the largest bit count with no missing code and the cell errors that
       10 bits need.
     - nothing yet (``hoard-bias rsd`` not built).
     - not built (plan:study:rsd, plan:command:rsd)
   * - DR9
     - low
     - A noise bench with 150-300 held samples at a step of 1 ns or less at nine points is 7-22 min on 2 cores
       and over 1 GB a run; 40 samples leave an 11 % spread.
     - In the plan: the row takes 40 samples at 2 ns and saves only the output; the 300-sample comparison runs
       once at typ, 27 C inside ``check``.
     - no noise bench. The estimate is held within 15 % of a .noise analysis by
       tests/test_size.py::test_noise_estimate_against_the_noise_analysis: 31.2 against 30.3 nA (2-core CI run
       at a804f3a; design notes, section 13.3).
     - not built (plan:bench:noise, plan:command:check)
   * - DR10
     - high
     - A core 15 % low (8.5 uA) needs G = 1.176; a ±16 % span reaches 1.16 and leaves Iref at 9.86 uA (-1.4 %);
       post_trim is measured without mismatch, so a core brought low by mismatch escapes it.
     - In the plan: G from 1/(1 + s) to 1/(1 - s), 0.870 to 1.176; the step sized at the highest core current
       (1.14 % of 10 uA at 11.5 uA). Built: G from 0.863 to 1.190, a step of 1/95 of the core-equivalent current,
       1.21 % of 10 uA at 11.5 uA (half a step 0.61 % plus 0.33 % within 1 %; design notes, section 5).
     - ``make ref-op`` at e8042e6 (design notes, table D); untrimmed_mc in the ref sign-off at e8042e6: -13.99 to
       +14.42 % (mean ± 3 sigma, 40 samples) inside the span's reach. post_trim needs the solver.
     - fixed (span and step); not built (plan:row:ref:post_trim, plan:command:trim)
   * - DR11
     - medium
     - Uncascoded mirror legs at V_SD 0.44-0.61 V move about 6 % per volt; a trim leg 0.06 V off the core's
       drain uses the solver's whole 0.33 %; a switch in a leg's source costs 0.19 % per mV on the MSB leg.
     - Every leg cascoded (core, trim, bias copies, fold, outputs), trim legs steered at their cascodes' drains
       to s or to a dump held at V(s) by a follower, no switch in a source (design notes, sections 5 and 6).
     - ``make ref-op`` at e8042e6 (design notes, table C: margins of the stacked devices); the ratios row in the
       ref sign-off at e8042e6: -0.431 to +0.422 % (mean ± 3 sigma) with each output at both ends of its range.
     - fixed
   * - DR12
     - high
     - With the PTAT sign flipped the model sees 0.24-0.30 of the core current and asks for code 31 everywhere;
       for a core 15 % low the right code is 31 too, so post_trim and the own test both pass with the fault in.
     - In the plan: the solver holds its model against the measured core current and stops past its 0.33 %
       budget; the own test also runs at typ, 27 C.
     - nothing yet (trim not built).
     - not built (plan:fault:ptat_sign, plan:command:trim)
   * - DR13
     - high
     - A chain whose third cell never closes its output switch reads a constant: two equal reads score 0 nA
       against the 40 nA history limit; half gain or a 2 uA offset pass too.
     - Rows pattern_gain (-7.7 to +8.2 %) and pattern_error (1800 nA) beside pattern (signoff/si_cell.toml); the
       fault dead_chain (tests/faults/dead_chain.patch).
     - ``make signoff-si_cell``: dead_chain caught by pattern_error, 10015.8 nA at fast, 27 C (sign-off at
       21a7e42); tests/test_measure.py::test_a_dead_chain_fails_gain_and_error_not_history.
     - fixed
   * - DR14
     - low
     - 19 us of five extracted cells at about 6 s per us is 17 CPU-minutes at nine points, 9 minutes on 2 cores
       on top of a run already at 29 minutes against 25.
     - The sign-off holds the pattern rows at the three corners at 27 C; ``make pattern`` runs the nine points
       outside CI (docs/si_cell/pattern.md).
     - signoff/si_cell.toml (pattern rows at 27 C); ``make pattern``; the pattern bench took 2.2 CPU-minutes of
       the 2-core CI run at a804f3a (README).
     - fixed
   * - DR15
     - medium
     - Every ref row is stretch and signoff counts a fault only where a gating item turns from pass to fail, so
       ``fails = "spec:drift"`` reads "no item went from pass to fail" on every run.
     - In the plan: each ref fault a [[fault]] with ``command`` and ``says``, and an own test that fails when
       the faulted copy's figure leaves the locked limit.
     - nothing yet (ref's layout, which the faults are planted in, is not built).
     - not built (plan:fault:ref_layout)
   * - DR16
     - medium
     - On the extracted netlist and under a layout fault devices are renumbered and only nets labelled in the
       top cell can be probed; the R1 node is split and the core leg's current has no probe.
     - In the plan: every net the solver reads labelled; the core leg's current brought to a test port by a
       cascoded unit copy; one ``signoff sim`` under a fault proves the probes first.
     - nothing yet (ref's layout is not built).
     - not built (plan:cell:ref:layout, plan:fault:ref_layout)
   * - DR17
     - medium
     - An open emitter (N from 8 to 7) lowers the PTAT term 6.4 %, which the 27 C trim takes out, leaving
       -0.45 % at 85 C against ±1 %; an open trim MSB is absorbed where the core is above 9.72 uA.
     - In the plan: one R1 segment shorted by metal (a tilt of about 2 % at 85 C); the open MSB held at a point
       whose code is at least 17.
     - nothing yet (ref's layout not built).
     - not built (plan:fault:ref_layout)
   * - DR18
     - medium
     - corners.py loaded the MOS, HBT and resistor sections but not the capacitor section that signoff's decks
       load (the 1 pF hold capacitance moves about 10 % between cap_wcs and cap_bcs).
     - hoard_bias/corners.py loads all four sections, and the one deck head uses them. In the plan: check's
       model lines held line by line against signoff's run.sp at every corner.
     - tests/test_ngspice.py::test_corners_are_the_specifications; tests/test_deckhead.py; check's own holds:
       nothing yet (``check`` not built).
     - fixed (corners.py); not built (plan:command:check)
   * - DR19
     - low
     - The budget did not add up: 30 minutes then, 6 for the pattern rows, 4.5 for noise, 10 for each block's
       check, 6.5 for ref's layout faults: about 67 minutes before ref's own rows.
     - In the plan: a table of minutes per item ('hoard-bias: architecture', section 8); ``check``'s full sweep
       and the 300-sample noise run are ``make check``, outside CI.
     - the 2-core CI run on a clean clone: 27 min 13 s at a804f3a, 27 min 27 s at 21a7e42 (README), without ref,
       ``check`` or the noise row.
     - held for what is built; not built (plan:cell:ref:layout, plan:command:check, plan:bench:noise)
   * - DR20
     - low
     - The plan read the CI limit as 120 minutes, and its cut did not reach 60: two thirds of 37 minutes halved
       saves 12, not 18, about 70 minutes on 2 cores.
     - In the plan: 60 minutes is the limit; a measured clean-clone 2-core run of 54 minutes or less counts; the
       source-impedance case run once outside CI and recorded, not a row.
     - the 2-core CI run: 27 min 13 s at a804f3a, 27 min 48 s at edde5fc (README); the source-impedance run: not
       run yet.
     - held (CI time); not built (plan:run:source_impedance)
   * - DR21
     - high
     - At 5 uA the fixed pattern limits (40 nA, 1.8 uA) and the ±10 nA supply-step limit pass a chain with twice
       the error per cell that the target allows; at 20 uA a good cell misses them; -7.8 % was rounded outward.
     - Chain gain -7.7 to +8.2 %, rounded inward (signoff/si_cell.toml, pattern_gain); ``size si-cell`` scales
       every row by the plan's table (hoard_bias/si_cell.py ROW_SCALES) into its CACE datasheet (design notes,
       section 13.1).
     - tests/test_size.py::test_limits_scale_with_the_target_and_round_inward,
       ::test_another_clock_or_band_is_sized_and_says_what_it_moved,
       ::test_a_row_without_a_scale_stops_the_sizing.
     - fixed (chain gain, the scaled table); the targets' benches not built (plan:command:targets)
   * - DR22
     - medium
     - At the specification's target the derived limits were not the locked ones: R/512 gives 19.53 nA for the
       19.5 nA noise row, and 0.02 x 10 uA is 200.00000000000003 nA.
     - Each scaled limit is the locked one times a ratio exactly 1 at the specification's target, where the
       locked value is used as written; others rounded inward to four digits (hoard_bias/si_cell.py
       scale_ratios).
     - tests/test_size.py::test_at_the_specification_s_target_every_limit_is_the_locked_one,
       ::test_the_datasheet_holds_every_judged_row_with_the_locked_limits, ::test_limits_are_read_not_typed;
       tests/test_limits.py::test_locked_rows_are_kept_as_written.
     - fixed
   * - DR23
     - high
     - A step late in sampling is frozen into the held value and the latest is the worst: a step 5 ns early
       freezes only about 92 % of one at S1's edge; the non-overlap gap was never stepped.
     - blocks/si_cell/benches/supply_step.sp (since 974ebe3) steps vdd, and the cell's own vss, by ±10 mV in the
       hold, 40 and 10 ns before S1 opens, at S1's edge and in the gap (design notes, section 11).
     - ``make signoff-si_cell``, rows supply_step and ground_step: -41.11 and -47.89 nA worst at slow, -40 C,
       against ±10 nA (sign-off at 21a7e42);
       tests/test_measure.py::test_the_supply_step_bench_steps_each_rail_at_every_instant_from_the_clock.
     - listed in pending (si_cell:spec:supply_step, si_cell:spec:ground_step)
   * - DR24
     - medium
     - ``make targets`` runs outside CI, so a template change that breaks the 20 uA cell passes CI, and a mended
       miss blocks a release until someone reruns it.
     - In the plan: target misses stand in pending as plan:target:NAME with their run; pytest sizes the 20 uA
       target and runs its shortest bench at typ, 27 C in every CI run.
     - tests/test_size.py sizes 2 MHz, 500 kHz, 4 MHz and 0.05 % and refuses 5 and 7 uA, but runs no bench of
       them; blocks/si_cell/probes/targets.sh, run once (design notes, section 13.1). No 20 uA bench case.
     - not built (plan:command:targets)
   * - DR25
     - high
     - A filtered J gate (1 MOhm, 32 um² of PMOS gate to vdd) stores the gap's kick: at typ, 27 C and -10 uA, X
       floats to 1.13 V, the gates jump 18.7 and 45 mV, moving the held output 46 nA by hand, 47 nA simulated;
       droop +46 to +54 nA at four points (limit ±10 nA), settling not within 475 ns (400 ns), pattern history
       87-91 nA (40 nA) ('Design review of the plan', fifth round).
     - A filtered J gate only once X is parked in the gap, its kick per period a sizing constraint, or a stiffer
       bias line instead; a variant counts by the droop, settle, pattern and rail-step benches at the nine
       points ('hoard-bias: architecture', section 2.1, part 1).
     - the issue "si_cell template v2".
     - not built (plan:cell:si_cell:template_v2)
   * - DR26
     - high
     - NMOS-only input and output switches: in phi2 the held cell's X sits at 0.45-0.67 V, where a 0.13 um NMOS
       has V_T = 0.58 V; at slow, -40 C J goes into triode: nonlinearity 9.0 % (limit 0.5 %), pattern gain
       -8.5 % (limit -7.7 %) ('Design review of the plan', fifth round).
     - The switches stay transmission gates, their PMOS halves made small by size, with the node's range at the
       nine points as the bound ('hoard-bias: architecture', section 2.1, part 2).
     - the issue "si_cell template v2".
     - not built (plan:cell:si_cell:template_v2)
   * - DR27
     - high
     - The probe's 9.1 nA for the filtered gate was not a reading of the row: supply_step refuses that variant
       at typ, 27 C and slow, 85 C (two quiet periods differ by 2.61 nA against its 1 nA check), and the short
       benches start 0.3-1.15 mV (about 60 nA of J) from where four periods leave the gates ('Design review of
       the plan', fifth round).
     - The plan drops the probe's 9.1 nA; a bench of a cell with a node slower than the period clocks for five
       of its time constants first and checks two equal periods, its cost in section 8 ('hoard-bias:
       architecture', section 2.1).
     - the issue "si_cell template v2".
     - not built (plan:cell:si_cell:template_v2)
   * - DR28
     - medium
     - rhigh is 1360 Ohm/sq at 0.5 um minimum width: 1 MOhm is 735 squares, about 250 um², and two of them with
       64 um² of capacitor take the cell from 1283 to about 1850 um² (stretch row 1500) ('Design review of the
       plan', fifth round).
     - R, where used, is a long-channel MOS in triode, and the new parts enter the area estimate ('hoard-bias:
       architecture', section 2.1, part 1).
     - the issue "si_cell template v2".
     - not built (plan:cell:si_cell:template_v2)
   * - R2-1
     - high
     - A start-up that releases once current flows can leave the Banba core near 3.7 uA with the diodes off,
       decided by the op-amp's offset (by reading; nothing simulated).
     - The start-up holds the mirror gate down until QS, a unit copy of QN's diode, carries current: it senses
       the diodes, not the branch current (design notes, section 4); the startup bench with ±5 mV on the op-amp's
       input and 10 us and 1 ms ramps, startup_mc with mismatch.
     - ref sign-off at e8042e6: startup 9.875-10.050 uA at nine points (six cases each), startup_mc 9.925-10.067 uA
       (30 samples); blocks/ref/probes/rest_states.sh at e8042e6: without the start-up both rest states stay at
       zero current, with it both reach the working point (design notes, section 4).
     - fixed
   * - R2-2
     - high
     - The held output was read into a 0.5 V source, not the next cell: the gain error reads -0.61 % against
       -0.87 % with a second si_cell as load at fast, 85 C, and the +10 uA output is 54 nA lower with it
       (second_review.sh).
     - Every si_cell bench reads the held output into a second si_cell that samples in phi2 (xload in
       blocks/si_cell/benches/dut.inc); the phi2 headroom case in design notes, section 1.
     - blocks/si_cell/benches/dut.inc, read by every bench but pattern (a chain of its own); every row of
       ``make signoff-si_cell`` is judged with it; no test checks that a bench keeps that load.
     - fixed
   * - R2-3
     - medium
     - A trim on the PTAT part alone tilts the temperature coefficient, misses the drift row and misses 10 uA
       when cold (by the arithmetic of the case; not simulated).
     - The trim scales the summed current in one common mirror ahead of all three outputs; span and step sized
       at the highest core current (design notes, section 5). The drift row waits for the solver's 27 C code.
     - ``make ref-op`` at e8042e6 (design notes, table D); drift runs at the mid code until the solver exists.
     - fixed (the trim); not built (plan:row:ref:drift, plan:command:trim)
   * - R2-4
     - high
     - The settling bench timed only the faster step: after +10 to -10 uA the memory current settles to 10 nA
       more slowly, 217 against 196 ns at typ, 27 C (second_review.sh; design notes, section 3).
     - blocks/si_cell/benches/settle.sp runs both steps in one run and the post script prints the slower
       (hoard_bias/measure.py).
     - ``make signoff-si_cell``, settling: 228.2 ns worst at slow, 85 C (sign-off at 21a7e42);
       tests/test_measure.py::test_settle_main_prints_the_slower_step_in_either_order.
     - fixed
   * - R2-5
     - high
     - The reference's outputs had no stated voltage range: a ratio bench that holds all three at one voltage
       hides the output-conductance error against the 0.5 % ratio limit (by reading; not simulated).
     - Outputs are cascoded PMOS sources after the trim mirror, held over 0.316-0.671 V (the sized si_cell's
       V(G) plus two transmission gates' drop; design notes, section 7); the ratios bench moves each output to
       both ends while the other two sit mid-range.
     - ratios row in the ref sign-off at e8042e6: -0.431 to +0.422 % (mean ± 3 sigma, 40 samples, nine points).
     - fixed
   * - C1
     - high
     - S1 and the input switch opened on the same edge: phi1b 0.1 / 0.3 / 0.7 ns early gave 153 / 331 / 674 nA
       of offset against ±200 nA.
     - S1 and S1d on their own advanced pair phi1a/phi1ab, 5 ns ahead of phi1; the bench offset_skew skews each
       pair's complement by -0.5 and +0.5 ns (design notes, section 9.1).
     - ``make signoff-si_cell``, row offset_skew (±200 nA, nine points): -27.52 nA worst (sign-off at 21a7e42);
       tests/test_measure.py (the offset_skew cases).
     - fixed
   * - C2
     - high
     - The Miller plate was tied to vdd in the hold: +1 mV of supply during the hold moved the held output by
       16.9 nA.
     - C_M's plate clamped to vss in the hold by XMMC; the bias mirror's vbp leg cascoded, since J itself
       followed the supply (design notes, section 9.2); the bench supply_step.
     - ``make signoff-si_cell``, supply_step and ground_step: the mid-hold vdd step at most 3.4 nA (sign-off at
       21a7e42). While the rows stand missed late in sampling (DR23), only the post script's line for each
       instant would show this case coming back.
     - listed in pending (si_cell:spec:supply_step, si_cell:spec:ground_step)
   * - C3
     - medium
     - G coupled to phi2 (0.18 fF) and not to phi2b (0.003 fF); phi2 rises while G floats: 40-60 nA of the
       extracted offset.
     - Layout (blocks/si_cell/layout.py): G's devices together, far from the transmission gates, vss shields, a
       Metal5 vss plane, a TopMetal2 vss plate over G; g-phi2 and g-phi2b 0 fF extracted at f606ca6 (design
       notes, section 9.3).
     - ``make signoff-si_cell``, offset row on the extracted netlist: -17.45 nA (sign-off at 21a7e42). It holds
       ±200 nA only, so a coupling of the old size would pass; no test holds G's coupling itself.
     - fixed
   * - C4
     - high
     - The benches parked out at 0.45 V; in a chain it floats, and the old cell's zero-input read then moved by
       up to 21 nA peak to peak with the previous sample, through 0.46 fF from g to out.
     - The benches leave out floating while the cell samples (blocks/si_cell/benches/dut.inc); g to out 0.001 fF
       extracted (f606ca6); the chain measured by the pattern test (design notes, section 9.4).
     - every row of ``make signoff-si_cell``; rows pattern, pattern_gain and pattern_error: history 0.69 nA
       worst against 40 nA (sign-off at 21a7e42); ``make pattern`` (nine points).
     - fixed
   * - C5
     - high
     - Settling was read on a cell driven by an ideal current step; xload, driven by xdut's held output through
       two transmission gates, was never measured.
     - The settle bench reads xload's V(G) too, and the post script prints the slowest of the four steps
       (hoard_bias/measure.py; design notes, section 9.5).
     - ``make signoff-si_cell``, settling: 228.2 ns (sign-off at 21a7e42);
       tests/test_measure.py::test_settle_main_prints_the_slower_cell_in_either_order;
       tests/test_settle_second_sim.py.
     - fixed

Not covered by the fifth round: the reviewer reported no fault in parts 3, 4 and 5 of 'hoard-bias:
architecture', section 2.1, and simulated none of them. It noted that part 5's fallback (X held above V(G))
would have made DR26 worse, which the transmission gates of part 2 now avoid.

DR25-DR28, which the issue "si_cell template v2" is to cover, stand in signoff/pending as
plan:cell:si_cell:template_v2 (with the step-residue estimate of part 4, plan:estimate:step_residue), beside
the rail-step rows that their mends are for: si_cell:spec:supply_step and si_cell:spec:ground_step (DR23, C2).
