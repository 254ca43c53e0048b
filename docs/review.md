# Review table

One row for each finding of the design review of the plan (DR1-DR9): what covers it now, or "open" with
what will. The second review's cases are in doc/design_review.rst. "Run" names the command; figures are
in the documents it points to, each naming its own run.

| ID | finding | covered by | status |
|---|---|---|---|
| DR1 | gate leakage breaks the droop row | a cap_cmim hold capacitance on G (XCH, 24 x 24 um, about 0.9 pF, as `hoard-bias size` makes it; 26 x 26 um in the hand-sized cell) and a memory of small gate area (4/1 um); the droop bench (blocks/si_cell/benches/droop.sp) at -10, 0 and +10 uA at all nine points: on the schematic (`make prelayout`, docs/si_cell/prelayout.md) and on the extracted netlist (`signoff run signoff/si_cell.toml`, docs/si_cell/datasheet.md); the hand calculation in docs/si_cell/design-notes.md. Tables part: the gate current per gate area is a column of every gm/ID table (ig_per_area, `hoard-bias gmid`, README); from `make gmid` at b0d9a84, sg13_lv_nmos at fast, 85 C, L = 1 um, VGS = 0.45 V, VDS 0.2-0.5 V: 8.0-9.4 pA/um2, which over M1's 4 um2 is 32-38 pA, beside the 41 pA that the design notes (section 4) read from M1 in the held cell (W = 2 um, m = 2, so more gate edge per area); at VGS = 0.8 V, VDS = 0.3 V it is 130 pA/um2 (fast, 85 C) and 23 pA/um2 (typ, 27 C); sizing part: `hoard-bias size si-cell` holds droop from the gate currents on the held G (M1's and XMM1's, less what S1's dummy returns; gm ig t_hold / C_G, ig from the tables) as a constraint at every point and prints it as an estimate (hoard_bias/si_cell.py, design notes section 10; tests/test_size.py holds the equation against the design notes' hand figure, 3.1 nA, and the gate current against the probe blocks/si_cell/probes/droop_window.sh, 54.7 pA at fast, 85 C); the droop bench reads from 2.80 us since b31b9a1, after the load cell has settled (design notes, section 10.3) | covered for the cell, the tables and the sizing; the droop estimate is 0.99 of the row's worst figure (docs/si_cell/estimates.md), 0.7-0.9 of the bench at the other points, and of the wrong sign at 10 uA on fast, where it is under 0.3 nA (design notes, section 10.3) |
| DR2 | the Miller amplifier must not switch while G floats | A2 is enabled by its own phase phimb (active low), low 10-160 ns into each sampling phase, and its output m is clamped to vss while off (to vdd before the review of the five cases below), so it switches only while S1 drives G (blocks/si_cell/benches/common.inc, the schematic, docs/si_cell/design-notes.md section 6); its current is inside the supply row (supply bench). The settle bench (blocks/si_cell/benches/settle.sp) times the memory current from the start of phi1 to its last exit from the 10 nA band, both steps, over the whole 480 ns phase, so the turn-off kick at 160 ns is inside the figure: the settling row on the extracted netlist and on the schematic (docs/si_cell/datasheet.md, docs/si_cell/prelayout.md) | covered |
| DR3 | faults aimed at rows the design protects | every layout fault simulated on the schematic at the nine points before it was planted (docs/si_cell/prelayout.md: nodummy, m1_short_l, a1_to_gate), then planted in the layout as a [[fault]] of signoff/si_cell.toml: dummy_open (fails spec:offset; at the present layout caught at one point, -220 nA at fast, -40 C, 20 nA past the limit) and a1_to_gate (fails spec:gain) are caught; m1_short_l, the largest legal fault (M1 at 0.13 um), leaves nonlinearity met on the schematic and on the extracted netlist, and stands in signoff/pending (`si_cell:faults:m1_short_l`) with its margin; no design weakened, no limit invented | covered; m1_short_l uncaught, listed with its margin |
| DR4 | a dead cell passes the nonlinearity row; a void is no catch | every bench presets its figure to a failing value before its measure, and keeps it when the run stopped short of the read (a window past the end would read 0): tests/test_bench_presets.py runs every bench with its reads finding nothing and puts each printed figure through its rows' limits (supply.sp's old preset, -1e6 uA, met the lone max and is mended; transfer.sp's presets alternate +-1 A, so a run whose reads all fail is no flat line); the post script (hoard_bias/measure.py) prints failing figures for a missing or garbled log and the whole 480 ns window for a settle step that does not happen or never settles (tests/test_measure.py); the gain row gates the slope: a flat transfer reads -100 % (test), and the dead-cell fault a1_to_gate is caught by the gain row at all nine points of the extracted netlist, where the nonlinearity row alone would catch it at only 4 of the 9 schematic points | covered |
| DR5 | the PTAT sign flip can vanish in a two-point fit | open: `hoard-bias trim` and ref are not built (pending `plan:command:trim`, `plan:fault:ptat_sign`, `plan:cell:ref`) | open |
| DR6 | trim on R1 has no switch headroom and is not linear | open: ref is not built; its rules are in docs/ref/requirements.md (with the second review's case 3) | open |
| DR7 | xschem's plain netlist is not a cell netlist | `hoard-bias size si-cell` netlists the sized schematic with `xschem -n -s -q -x`, the kit's xschemrc and `set top_is_subckt 1` in a private HOME, the sch_path line dropped, a generated-file header (hoard_bias/xschem.py); signoff's [[rebuilt]] holds blocks/si_cell/si_cell.spice and si_cell.sch equal to build/si_cell.spice and build/si_cell.sch, rebuilt in every CI run from an empty HOME; tests/test_size.py holds them equal too | covered |
| DR8 | the RSD study runs on half the cell's range | open: `hoard-bias rsd` is not built (pending `plan:study:rsd`) | open |
| DR9 | the noise bench against the budget and the 15 % rule | open: no noise bench yet (pending `si_cell:spec:noise`); the 300-sample comparison belongs to `hoard-bias check` (not built) | open |

## The circuit review of the signed-off cell: five cases

A circuit review of the cell signed off at dbe79c2 (runs on its extracted netlist, offset bench, fast
corner, -40 C) found five cases in which a row passed in the project's benches while a chip, or the cell
in a chain, would fail. docs/si_cell/design-notes.md, section 9, gives the repairs and their runs; the
figures below are from the sign-off run at f606ca6 (extracted netlist, nine points) unless named.

| case | what failed | what holds it now | status |
|---|---|---|---|
| 1. S1 and the input switch open on the same edge | phi1b 0.1 / 0.3 / 0.7 ns early: offset 153 / 331 / 674 nA against +-200 nA | S1 and S1d on their own advanced phase pair phi1a/phi1ab, 5 ns ahead of phi1 (the advance from the run in section 9.1: at 1 ns and more a 0.5 ns skew of phi1 moves the offset by under 1 nA); the bench offset_skew (each pair's complement skewed by -0.5 and +0.5 ns) and its row offset_skew in signoff/si_cell.toml, +-200 nA at the nine points: worst -22.9 nA | covered |
| 2. The Miller plate tied to vdd in hold | +1 mV of supply during hold: 16.9 nA of held output | C_M's plate clamped to vss in hold by the NMOS XMMC, and the bias mirror's vbp leg cascoded (wide-swing, own gate bias), since J itself followed the supply; the bench supply_step (+10 mV mid-hold) and its row supply_step, +-10 nA at the nine points: -3.5 to -0.5 nA. Since 974ebe3 the bench also steps vdd, and the cell's own vss (row ground_step), 40 and 10 ns before S1 opens, at S1's edge and in the gap, with both signs (design review DR23; design notes, section 11): the mid-hold step of vdd still moves the held output by at most 3.4 nA (extracted, nine points, the sign-off in the 2-core CI run at 21a7e42), but 10 ns before S1 opens both rows miss at every point (-41.1 and -47.9 nA at worst) | covered in the hold; the late instants missed, in signoff/pending |
| 3. G coupled to phi2 and not to phi2b | g-phi2 0.18 fF, g-phi2b 0.003 fF: 40-60 nA of offset | layout: g's devices together, far from the transmission gates, vss shield tracks and plane, a TopMetal2 vss shield over g; extracted g-phi2 and g-phi2b now 0 and 0 fF (section 9.3, before/after table); the offset row on the extracted netlist: -15.5 to +0.2 nA (was 41.4 to 74.5 nA) | covered |
| 4. The held output remembers the previous sample when its node floats | out parked at 0.45 V in the benches; floating, 21 nA peak to peak through 0.46 fF g-out | the benches leave out floating (blocks/si_cell/benches/common.inc), so every row is measured with it floating; extracted g-out 0.001 fF; the chain itself is for the pattern test (signoff/pending, plan:bench:pattern) | covered for the cell; the chain is open |
| 5. Settling read on a cell driven by an ideal current step | xload, driven by the held output of xdut through two transmission gates, never measured | the settle bench reads xload's V(G) too and prints the slowest of its four steps (hoard_bias/measure.py; tests/test_measure.py, both orders; tests/test_settle_second_sim.py, both cells against their drain currents); the settling row: 235.6 ns, set by xload's down step | covered |

The cell signed off now is the one `hoard-bias size si-cell` makes (design notes, section 10): the same sizes
but a hold capacitance of 24 x 24 um in place of 26 x 26. Its sign-off run at 747397d (extracted netlist, nine
points) meets the rows that hold the five cases: offset_skew worst -27.5 nA, supply_step -3.85 to -0.34 nA, offset -17.9
to +0.24 nA, settling 228.2 ns (design notes, section 10.4, beside the hand-sized cell's figures).
