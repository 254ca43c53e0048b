# Review table

One row for each finding of the design review of the plan (DR1-DR9): what covers it now, or "open" with
what will. The second review's cases are in doc/design_review.rst. "Run" names the command; figures are
in the documents it points to, each naming its own run.

| ID | finding | covered by | status |
|---|---|---|---|
| DR1 | gate leakage breaks the droop row | a 1 pF cap_cmim hold capacitance on G (XCH, 26 x 26 um) and a memory of small gate area (4/1 um); the droop bench (blocks/si_cell/benches/droop.sp) at -10, 0 and +10 uA at all nine points: on the schematic (`make prelayout`, docs/si_cell/prelayout.md) and on the extracted netlist (`signoff run signoff/si_cell.toml`, docs/si_cell/datasheet.md); the hand calculation in docs/si_cell/design-notes.md. Tables part: the gate current per gate area is a column of every gm/ID table (ig_per_area, `hoard-bias gmid`, README); from `make gmid` at b0d9a84, sg13_lv_nmos at fast, 85 C, L = 1 um, VGS = 0.45 V, VDS 0.2-0.5 V: 8.0-9.4 pA/um2, which over M1's 4 um2 is 32-38 pA, beside the 41 pA that the design notes (section 4) read from M1 in the held cell (W = 2 um, m = 2, so more gate edge per area); at VGS = 0.8 V, VDS = 0.3 V it is 130 pA/um2 (fast, 85 C) and 23 pA/um2 (typ, 27 C) | covered for the cell and the tables; open: droop as a sizing constraint and estimate (`hoard-bias size`, not built) |
| DR2 | the Miller amplifier must not switch while G floats | A2 is enabled by its own phase phim, high 10-160 ns into each 480 ns sampling phase, and its output is clamped to vdd while off, so it switches only while S1 drives G (blocks/si_cell/benches/common.inc, the schematic, docs/si_cell/design-notes.md section 6); its current is inside the supply row (supply bench). The settle bench (blocks/si_cell/benches/settle.sp) times the memory current from the start of phi1 to its last exit from the 10 nA band, both steps, over the whole 480 ns phase, so the turn-off kick at 160 ns is inside the figure: the settling row on the extracted netlist and on the schematic (docs/si_cell/datasheet.md, docs/si_cell/prelayout.md) | covered |
| DR3 | faults aimed at rows the design protects | every layout fault simulated on the schematic at the nine points before it was planted (docs/si_cell/prelayout.md: nodummy, m1_short_l, a1_to_gate), then planted in the layout as a [[fault]] of signoff/si_cell.toml: dummy_open (fails spec:offset) and a1_to_gate (fails spec:gain) are caught; m1_short_l, the largest legal fault (M1 at 0.13 um), leaves nonlinearity met on the schematic and on the extracted netlist, and stands in signoff/pending (`si_cell:faults:m1_short_l`) with its margin; no design weakened, no limit invented | covered; m1_short_l uncaught, listed with its margin |
| DR4 | a dead cell passes the nonlinearity row; a void is no catch | every bench presets its figure to a failing value before its measure (offset.sp, droop.sp, supply.sp; transfer.sp presets each read to 1 A); the post script (hoard_bias/measure.py) prints failing figures for a missing or garbled log and the whole 480 ns window for a settle step that does not happen or never settles (tests/test_measure.py); the gain row gates the slope: a flat transfer reads -100 % (test), and the dead-cell fault a1_to_gate is caught by the gain row at all nine points of the extracted netlist, where the nonlinearity row alone would catch it at only 4 of the 9 schematic points | covered |
| DR5 | the PTAT sign flip can vanish in a two-point fit | open: `hoard-bias trim` and ref are not built (pending `plan:command:trim`, `plan:fault:ptat_sign`, `plan:cell:ref`) | open |
| DR6 | trim on R1 has no switch headroom and is not linear | open: ref is not built; its rules are in docs/ref/requirements.md (with the second review's case 3) | open |
| DR7 | xschem's plain netlist is not a cell netlist | `make netlist`: `xschem -n -s -q -x` with the kit's xschemrc and `set top_is_subckt 1`, the sch_path line dropped, a generated-file header; signoff's [[rebuilt]] holds blocks/si_cell/si_cell.spice equal to build/netlist/si_cell.spice, rebuilt in every CI run from an empty HOME | covered |
| DR8 | the RSD study runs on half the cell's range | open: `hoard-bias rsd` is not built (pending `plan:study:rsd`) | open |
| DR9 | the noise bench against the budget and the 15 % rule | open: no noise bench yet (pending `si_cell:spec:noise`); the 300-sample comparison belongs to `hoard-bias check` (not built) | open |
