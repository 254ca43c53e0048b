# hoard-bias

hoard-bias carries a current-mode block on IHP SG13G2 at 1.2 V from a target to a sized netlist, trim codes and a
sign-off run over corners, temperatures and mismatch. It is written for designers of current-mode converters, who
read SPICE, open xschem and KLayout, and trust a figure only when they can rerun the simulation that made it: every
figure here names the run that made it. Its second block, the trimmed Banba current reference (`ref`) that feeds
the cell, is drawn and measured on its schematic (its layout, its trim solver and its sizing by the tool are not
built yet); the study of an algorithmic RSD converter stage built from both is not built yet (signoff/pending).

## What it makes: si_cell, a switched-current memory cell

The second-generation switched-current memory cell: a regulated-cascode memory M1 with its hold capacitance on
the gate G (MIM, 24 x 24 um, about 0.9 pF), S1 with its dummy on an advanced phase, a Miller amplifier that speeds
the sampling, and a cascoded PMOS source J = 2 R. `hoard-bias size si-cell --range 10u --clock 1M --settle 0.1%`
sizes every device of the template schematic blocks/si_cell/template/si_cell.sch by gm/ID and writes the sized
schematic and netlist that are committed (blocks/si_cell/si_cell.sch and .spice; signoff's [[rebuilt]] holds them
equal to a fresh run); blocks/si_cell/layout.py draws the layout from that netlist with the kit's PCells.

![si_cell: the sized schematic (make docs/si_cell/schematic.svg)](docs/si_cell/schematic.svg)

![si_cell: the layout, 50.7 x 25.3 um (make docs/si_cell/layout.png)](docs/si_cell/layout.png)

Its datasheet, docs/si_cell/datasheet.md: `signoff run signoff/si_cell.toml` in the 2-core CI run at a804f3a, on the
netlist extracted from the layout with R and C, at the three corners (typ, slow, fast) and -40, 27 and 85 C; the
worst of the nine points of each row (offset_mc: mean +- 3 sigma of 40 mismatch samples at each point; the pattern
rows at 27 C):

| row | limit | worst | where | state |
|---|---|---|---|---|
| nonlinearity | <= 0.5 % of full scale | 0.180 % | fast, 85 C | met |
| gain | -2 .. 2 % | -0.272 % | fast, 85 C | met |
| offset | -200 .. 200 nA | -17.5 nA | fast, 27 C | met |
| offset_mc | -400 .. 400 nA | -26.1 nA | fast, 27 C | met |
| settling | <= 400 ns | 228.2 ns | slow, 85 C | met |
| droop | -10 .. 10 nA | -4.93 nA | fast, 85 C | met |
| supply | <= 60 uA | 40.4 uA | fast, 27 C | met |
| area (stretch) | <= 1500 um2 | 1283 um2 | layout | met |
| noise (stretch) | <= 19.5 nA rms | not measured: no noise bench (signoff/pending) | | the tool's estimate, 31.2 nA at fast, -40 C, and ngspice's .noise, 30.3 nA (`hoard-bias size si-cell --compare` after the run above, docs/si_cell/estimates.md), are over it |
| offset_skew | -200 .. 200 nA | -27.5 nA | fast, -40 C | met |
| supply_step | -10 .. 10 nA | -41.1 nA | slow, -40 C | missed (signoff/pending) |
| ground_step | -10 .. 10 nA | -47.9 nA | slow, -40 C | missed (signoff/pending) |
| pattern | <= 40 nA | 0.58 nA | slow, 27 C | met |
| pattern_gain | -7.7 .. 8.2 % | -0.50 % | fast, 27 C | met |
| pattern_error | <= 1800 nA | 58.2 nA | fast, 27 C | met |

The run's verdict is SIGNOFF OPEN: DRC, LVS, extraction, the rebuilt netlist and three of the four faults pass;
what is not built or not met is listed in signoff/pending, which CI prints. The rows offset_skew through
pattern_error are the project's own (signoff/si_cell.toml), each with the limits of a row of the specification.

## What it makes: ref, a trimmed Banba current reference

The sub-1 V Banba reference with its 5-bit trim: two sets of npn13G2 diodes (8 : 64 units), rppd resistors R1 and
R2, a cascoded PMOS mirror held by an NMOS-input op-amp, and a start-up that holds the mirror on until the diodes
conduct; one common trim mirror (a fixed leg and five binary legs steered to the summing node or to a dump held at
its voltage) ahead of a fold and three cascoded PMOS outputs, Iref = 10 uA, Iref/2 and Iref/4, which source into the
si_cell's input (docs/ref/design-notes.md, section 7). Drawn by hand for now: blocks/ref/ref.sch and ref.sym are
made by blocks/ref/ref_sch.py from its device table, the netlist blocks/ref/ref.spice by xschem (`make ref`;
signoff's [[rebuilt]] holds the two equal). Design notes with hand calculations beside ngspice:
docs/ref/design-notes.md; benches: blocks/ref/benches/README.md; the crossings of the kit's corners:
docs/ref/crossings.md.

`signoff run signoff/ref.toml` (`make signoff-ref`) on the schematic's netlist, at the three corners and -40, 27 and
85 C, run on the tree of 6223f8e (noopiter in its [spice] options; docs/ref/design-notes.md, section 10); every row of ref's specification is stretch; mean +- 3 sigma of 40 mismatch samples for
untrimmed_mc and ratios:

| row | limit | worst | where | state |
|---|---|---|---|---|
| post_trim | -1 .. 1 % | not measured | | the trim solver is not built (signoff/pending) |
| untrimmed (mid code) | -15 .. 15 % | -9.71 % | slow, -40 C | met |
| untrimmed_mc | -15 .. 15 % | +14.42 % | fast, 85 C | met |
| drift | -1 .. 1 % | -9.71 % at the mid code | slow, -40 C | not at the solver's code yet (signoff/pending) |
| ratios | -0.5 .. 0.5 % | -0.431 % | slow, -40 C | met |
| startup | 9.5 .. 10.5 uA | 9.896 uA | slow, -40 C | met (the worst of two ramps and three offsets) |
| startup_mc (own row, 10 samples at -40 C) | 9.5 .. 10.5 uA | 9.935 uA | slow, -40 C | met |
| line | -1 .. 1 % | 0.614 % | slow, 85 C | met |
| supply | <= 50 uA | 47.19 uA | fast, 27 C | met |

line, startup and startup_mc run at the code nearest 10 uA that the bench finds by a search, not yet at the trim
solver's. The verdict is SIGNOFF OPEN: signoff's spec check fails a configuration whose rows are all stretch, which
stands in signoff/pending with the reason (ref:spec:run); DRC, LVS and extraction wait for the layout.

## On a fresh machine: two commands

Set-up and main job (sizes si_cell with `hoard-bias size`, which first makes the gm/ID tables it needs, builds
its layout and runs its sign-off):

    bash .ci/setup && make signoff-si_cell

(`make signoff-ref` runs the reference's sign-off on its schematic the same way.)

The sign-off takes 23 to 29 minutes on two cores (spec check 1022 s and faults 309 s in the CI run at
a804f3a, 1298 s and 414 s in the one at b4073be, 1211 s and 392 s at 0dc1474; the plan's budget for one run is 25 minutes, and the runs
over it stand in signoff/pending as plan:budget:signoff_si_cell). Its spec check, the first long step, prints nothing for 17 to
22 minutes on two cores: it is running, not stuck; build/signoff/si_cell/spec fills with its runs meanwhile. `make
signoff-si_cell` exits 0 on `SIGNOFF OPEN` as on `SIGNOFF PASS` (signoff exits 1 on `SIGNOFF FAIL` and 2
on a configuration it can't read, and make then exits 2), so only the last line tells PASS from OPEN.
That line is signoff's last line on stdout, such as
`SIGNOFF OPEN si_cell (not signed off): 6 passed; open: faults; ...`. A script reads it:

    mkdir -p build && make signoff-si_cell | tee build/signoff-si_cell.out
    tail -n 1 build/signoff-si_cell.out | grep -q '^SIGNOFF PASS'    # true only when signed off

or reads `verdict` (`PASS`, `OPEN`, `FAIL`, ...) from build/signoff/si_cell/report.json, which each run
writes anew.

Set-up and tests:

    bash .ci/run

`.ci/setup` checks the tools listed under "Tools the project needs" below, installs Debian's package for any that is missing (all but
`signoff`, which has none), checks the kit, makes the virtual environment `.venv` in the repository root
without the system's site packages (`python3 -m venv .venv`; an existing one is kept when it runs and does
not see the system's packages) and installs this package there with its test extra
(`.venv/bin/python3 -m pip install -e '.[test]'`, which declares every package the project imports); it
stops with one line naming anything missing. On success its last line, on stderr, says what `.venv` holds and
how to use it, such as `.ci/setup: ready: REPO/.venv holds hoard-bias 0.1.0 and its test extra (pytest 9.2.0);
run `. REPO/.venv/bin/activate` to use it in this shell, or the make targets, which use .venv by themselves`
(sourced, as `.ci/run` does, it says that the shell now uses it). The Makefile puts `.venv/bin` first on PATH, so every
`python3` of a recipe, and of the post scripts that signoff starts from it, is the environment's; without
`.venv` the targets that run the package stop with one line saying to run `bash .ci/setup` first. `.ci/run`
does the same set-up, then runs the test command `make test` (pytest, the gm/ID tables, every block's
views with si_cell sized by `hoard-bias size`, every block's sign-off) and prints `signoff/pending`.

CI time on two cores with ref's sign-off added: the run at dc881d1 (a clean clone, empty HOME, `taskset -c 0,1`,
`/usr/bin/time -v`, 2026-12-24, this host; short probes and test runs shared the host on cores 2-7 now and then
while it ran) took 51 min 18 s and 93.8 CPU minutes (user): pytest 635 passed in 194 s, si_cell's spec check 1389
s and faults 465 s, ref's spec check 950 s. ngspice's noopiter, added to ref's options after that run, cut ref's
sign-off from 36.7 to 27.3 CPU minutes on 6 cores (docs/ref/design-notes.md, section 10); the run at the
following commits is not in this README (the closing note of the issue gives it). ref's 950 s are over the plan's
5-minute estimate (signoff/pending: plan:budget:ref_schematic). The table below is the earlier pair, without ref.

Host: AMD EPYC (`lscpu`: 8 cores, one thread each), 2026-12-24. Two runs
of `.ci/run` on clean clones, empty HOME, under `/usr/bin/time -v`, started together at 10:47 UTC and run side by
side: commit 0dc1474 pinned to cores 4 and 5 (`taskset -c 4,5`), and commit 5f254c4 to cores 2 and 3. A third
run (below) ran beside them for their first 15 minutes; nothing else ran.

| commit | wall | CPU minutes (user) | system | pytest on two cores | spec check | faults |
|---|---:|---:|---:|---:|---:|---:|
| 0dc1474 | 29 min 56 s | 53.3 | 0.8 min | 611 passed in 136 s | 1211 s | 392 s |
| 5f254c4 | 32 min 50 s | 55.1 | 0.8 min | 542 passed in 365 s | 1180 s | 355 s |

The CPU minutes (`/usr/bin/time`'s user time) travel between hosts better than the wall time: the run at
5f254c4 on a slower host of the same kind took 52 min 45 s and 90 CPU minutes (the issue "Sizing in seconds
and CI with room for the reference"). Both runs signed off the same figures, equal to the last digit
(docs/si_cell/cost.md compares them bench by bench). pytest is 2.7 times quicker, since a sizing takes about
1.2 s in place of 17 s (docs/perf/size.md), but the sign-off's benches are nearly all of the CPU time and are
unchanged, so the run at 0dc1474 takes 0.97 of 5f254c4's CPU minutes, not the two thirds the issue asks
(signoff/pending: plan:budget:ci_cpu, and plan:budget:supply_step_cost for the bench that could not be halved
within its numerical floor). A third run, 0dc1474 on cores 0 and 1 and started 13 minutes before the pair,
took 27 min 37 s and 49.9 CPU minutes (611 passed in 124 s): on this host the same run moves by a tenth with what
else is running. Earlier runs: b4073be 35 min 44 s (56.9 CPU minutes of benches), a804f3a 27 min 13 s,
14aa0ef 19 min 05 s, ea0a6aa 45 min 45 s before the benches were cut (KLU, 10 ns steps, a one-period offset
bench). Before this issue the README gave no CPU minutes of a whole run; the CI run at 0447a8c, 2026-12-24,
took 31 min 42 s and 53.7 CPU minutes (user), 601 passed in 335 s.
The limit is 60 minutes on a 2-core machine.

## Tools the project needs

- ngspice (batch simulation)
- xschem (schematics and netlists)
- KLayout (layout in klayout.db, DRC)
- Magic and netgen (extraction and LVS)
- the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`, so the kit is `/opt/pdk/ihp-sg13g2`),
  used with `PDK=ihp-sg13g2`
- `signoff`, the project's sign-off command. Only its last line `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that what is listed in `signoff/pending` is still open. Both exit 0, so the exit
  code does not tell them apart (see "On a fresh machine" for how a script reads the verdict).
- Python 3.11 or newer (with its venv module) and make; the Python packages matplotlib (for the gm/ID plots),
  NumPy (the gm/ID tables as arrays), PyYAML (for the CACE datasheet) and klayout (klayout.db, which the tests read layouts with; the layout scripts
  themselves run in KLayout's own Python), which the set-up installs with this package into the virtual
  environment `.venv`

## si_cell in detail


The second-generation switched-current memory cell (regulated cascode, dummy switch, Miller amplifier,
MIM hold capacitance of about 0.9 pF), sized by `hoard-bias size si-cell --range 10u --clock 1M --settle 0.1%`
from the template schematic blocks/si_cell/template/si_cell.sch: the committed schematic and netlist are the
tool's, and signoff's [[rebuilt]] holds them equal to a fresh run. The hand calculation it repeats, its rules
and what it changed from the hand-sized cell: docs/si_cell/design-notes.md (section 10); its estimates against
ngspice: docs/si_cell/estimates.md.

Ports, in order: `in out phi1 phi1b phi2 ibias vdd vss phi2b phimb phi1a phi1ab`. phi1/phi1b drive the
input switch and phi2/phi2b the output switch; S1 and its dummy run on the advanced pair phi1a/phi1ab,
which falls 5 ns before phi1, so S1 has opened before the input switch does; phimb enables the Miller
amplifier while low, inside the sampling phase. 5 uA into ibias. The phases come from the bench
(blocks/si_cell/benches/clocks.inc). The project assumes 0.5 ns of skew between a clock and its complement
and 10 mV of movement of the 1.2 V rail; the row offset_skew of signoff/si_cell.toml holds the cell to the
first (design notes, section 9), and the rows supply_step and ground_step step its vdd, and its own vss against
the clocks' ground, by 10 mV in the hold and at the end of sampling (design notes, section 11): the cell holds
a step in the hold but not one 10 ns before S1 opens, and both rows stand in signoff/pending. As a current memory the cell also passes a write-and-read
pattern test: a chain of four cells clocked as in a converter, written with 16 currents over +-10 uA (each
value twice, after predecessors at least 10 uA apart) and read two periods later; the rows pattern (history,
at most 40 nA), pattern_gain (-7.7 to +8.2 %) and pattern_error (at most 1.8 uA) of signoff/si_cell.toml
take four cells at the specification's rows, and the fault dead_chain (the third cell's output switch held
open) is aimed at them.

| make target | what it builds |
|---|---|
| `make build/size/si_cell-10u-1M-0.1pct/si_cell.spice` | `hoard-bias size si-cell --range 10u --clock 1M --settle 0.1%` into the specification's target's own folder, build/size/si_cell-10u-1M-0.1pct/: si_cell.sch (sized schematic), si_cell.spice (its xschem netlist), si_cell.yaml (CACE datasheet), si_cell.estimates.json |
| `make netlist` | copies that folder's sized schematic and netlist to blocks/si_cell/ (committed; signoff's [[rebuilt]] holds both equal to fresh ones); it refuses, in one line, files whose headers name another target |
| `make estimates` | docs/si_cell/estimates.md: each hand estimate against its ngspice figure (`hoard-bias size si-cell --compare`), after a sign-off run |
| `make build/gds/si_cell.gds` | the layout, from blocks/si_cell/layout.py (klayout.db, the kit's PCells) |
| `make signoff-si_cell` | the sizing and the layout, then `signoff run signoff/si_cell.toml` |
| `make prelayout` | the benches on the schematic, for the design and for each layout fault drawn into the schematic: docs/si_cell/prelayout.md |
| `make mc` | the offset bench with 300 fixed-seed mismatch samples at every point, extracted netlist: docs/si_cell/mc.md (outside CI) |
| `make datasheet` | docs/si_cell/datasheet.md from the last sign-off run |
| `make pattern` | the write-and-read pattern test (a chain of four cells, 16 writes) at all nine points, extracted netlist: docs/si_cell/pattern.md (outside CI; the sign-off holds its three rows at the three corners at 27 C) |
| `make crossings` | the offset and settle benches at the crossings of the corners (mos_ss with cap_bcs cold, mos_ff with cap_wcs hot, mos_sf and mos_fs at -40 and 85 C), extracted netlist: docs/si_cell/crossings.md (outside CI) |
| `make docs/si_cell/layout.png` | a picture of the layout |
| `make docs/si_cell/schematic.svg` | a picture of the sized schematic (blocks/si_cell/si_cell.sch, drawn by xschem; open it full size to read the device sizes) |
| `make ref` | build/ref/ref.spice, xschem's netlist of blocks/ref/ref.sch (design review DR7) |
| `make ref-schematic` | blocks/ref/ref.sch and ref.sym from blocks/ref/ref_sch.py's device table (committed) |
| `make ref-netlist` | copies build/ref/ref.spice to blocks/ref/ref.spice (committed; signoff's [[rebuilt]] holds the two equal) |
| `make signoff-ref` | the netlist, then `signoff run signoff/ref.toml` (schematic, nine points; about 5 minutes on 6 cores, 27 CPU minutes) |
| `make ref-op` | build/ref/op_points.md: the design notes' tables A-E (operating points, loop gain, headroom, trim, supply by branch) at the nine points (JOBS=N runs N decks side by side) |
| `make ref-crossings` | the untrimmed bench at the crossings of the kit's corners (HBT against rppd, mos_sf, mos_fs, fast at 1.08 V): docs/ref/crossings.md (outside CI) |

What is not built or not met yet is listed in signoff/pending, which CI prints.

## Repository

    blocks/      one folder per block: si_cell/ holds its template schematic (template/), the sized
                 schematic and netlist that `hoard-bias size` makes, the symbol, layout.py (sizes read
                 from the netlist), benches/ (the sign-off decks, with a table of them in its README), probes/ and the report scripts; ref/
                 holds the reference's schematic and symbol with their generator (ref_sch.py), its netlist,
                 benches/ (with their table), probes/ and the crossings script; si_cell's CACE testbenches
                 (cace/) are not built yet (signoff/pending)
    hoard_bias/  the tool (Python; matplotlib for the plots, NumPy for the tables, PyYAML for the CACE datasheet): one module per
                 command (gmid.py, size.py with the cell's hand calculation in si_cell.py), and one place
                 for each fact they share: the one reader of numbers, with a command-line and a SPICE
                 grammar (units.py), the one reader of limits files (limits.py), the one deck head
                 (deckhead.py: corner sections, options, temperature, vdd), the corners (corners.py),
                 what the sizing knows of the kit (kit.py: gm/ID tables, the MIM model), the loops that
                 stop when they do not converge (solve.py), the provenance line of every report
                 (provenance.py); xschem as netlister (xschem.py), the ngspice runner (ngspice.py), the
                 table lookup (lookup.py), output files written all or none (files.py), signals
                 (signals.py), the benches' post scripts (measure.py: best line of the transfer, settling
                 search; measure_ref.py: the worst of ref's ratio and start-up cases), reports (report.py, mc.py) and the gmid benchmark (perf_gmid.py)
    signoff/     each block's sign-off file, the locked limits, pending (what is not built or not met)
    tests/       pytest cases; faults/ (deliberate test bugs)
    docs/        datasheets and short reports, each naming the run that made its figures
    doc/         design_review.rst, the one review table: the plan's design review (DR1-DR28), its second
                 list of cases (R2-1 to R2-5) and the circuit review of the cell (C1-C5), each with what
                 covers it and its state

## Commands

`hoard-bias --version` prints the version; `hoard-bias --help` lists the commands and says which are
built, and `hoard-bias COMMAND --help` gives each option with its default. Default paths (the template, the
limits, the tables, the output folders under build/) are the repository's, from any folder; a path you type is
taken from the current folder. Bad input, a missing tool or kit, a file or folder that can't be written, or a
failed simulation stops a command with one line, `hoard-bias COMMAND: why`, naming the option as typed; nothing
half-written replaces a file. SIGTERM or SIGINT (Ctrl-C) stops it with one line, `hoard-bias COMMAND: stopped
by SIGTERM; ...`, after every ngspice run it started has been ended and its temporary files removed. Only
SIGKILL, which no program can catch, leaves ngspice runs going.

| exit | means |
|---|---|
| 0 | done |
| 1 | bad input (a value that can't be read or is out of range), a missing tool, kit or file, a file or folder that can't be written, a failed simulation, a refused target: one line `hoard-bias COMMAND: why` |
| 2 | a usage error (an unknown option, a missing argument or command, a `-j` that is not a count of at least 1): one line `hoard-bias COMMAND: what; see `hoard-bias COMMAND --help`` |
| 3 | the command, or the block, is not built yet: one line `hoard-bias COMMAND: not built yet` |
| 130, 143 | stopped by SIGINT or SIGTERM (128 plus the signal's number, as a shell reports it) |

| command | does | status |
|---|---|---|
| `hoard-bias gmid` | batch ngspice sweeps of the kit's devices into gm/ID tables per corner and temperature | built |
| `hoard-bias size` | sizes a block (si-cell, ref) from the tables: sized schematic, netlist, datasheet, hand estimates | built for si-cell; `size ref` not built yet (says so, exits 3) |
| `hoard-bias trim` | solves the reference's 5-bit trim code at a corner and temperature from one run at the mid code and checks it with a second run | not built yet (says so, exits 3) |
| `hoard-bias rsd` | runs the RSD converter study with the simulated cell's errors: missing codes, DNL, INL | not built yet (says so, exits 3) |
| `hoard-bias check` | runs a block's benches and holds each estimate against the figure it predicts | not built yet (says so, exits 3) |

### hoard-bias gmid

    hoard-bias gmid --dev sg13_lv_nmos,sg13_lv_pmos --corners typ,slow,fast [--temps -40,27,85] \
                    [--grid ci|full] [-j N] [--out build/gmid]

One ngspice process per device and corner (`-j` of them at once, default the cores this process may use,
one thread each, each in its own folder under OUT/runs.new with the kit's .spiceinit). Its deck starts with
the project's one deck head (hoard_bias/deckhead.py): the corner's cornerMOSlv.lib, cornerHBT.lib,
cornerRES.lib and cornerCAP.lib sections, loaded once (typ = mos_tt, hbt_typ, res_typ, cap_typ; slow =
mos_ss, hbt_wcs, res_wcs, cap_wcs; fast = mos_ff, hbt_bcs, res_bcs, cap_bcs, as in the limits), and the
sign-off's accuracy, reltol = 1e-5. It runs, for every length
(alterparam and reset), temperature and VSB, one nested DC sweep of VGS and VDS from 0 to 1.2 V, saving
the PSP model's operating-point values at every point. The transistor is one finger, W = 5 um.

| grid | lengths [um] | VGS step | VDS step | VSB [V] |
|---|---|---|---|---|
| full (default) | 0.13 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3 5 10 | 25 mV | 50 mV | 0, 0.2, 0.4 |
| ci | 0.13 0.25 0.5 1 2 3 5 10 | 50 mV | 100 mV | 0, 0.2, 0.4 |

It writes OUT/DEVICE_CORNER.csv, whose header names the command, the tool's commit, the date, ngspice's
version and the kit (its folder and a hash of its model files), then one row per point: temp_c, l_um,
vsb_v, vds_v, vgs_v, id_per_w [A/um], gm_id, gds_id [1/V], ft_hz (gm / (2 pi cgg)), cgg_per_w [F/um, the
whole gate capacitance, intrinsic plus overlaps], ig_per_area [A/um2, the gate current over W L], vth_v,
vdsat_v, gamma (PSP's white drain current noise sid over 4 k T gm) and fknee_hz (PSP's flicker knee: the drain
current noise is 4 k T gamma gm (1 + fknee / f)). A pmos is tabled as magnitudes from its source. gm_id, gds_id, ft_hz, gamma and fknee_hz are `nan` where the
device draws no drain current, at VDS = 0 (there PSP's gm is near zero and of either sign, so gm / (2 pi
cgg) means nothing; before this was said, ft_hz held negative values there). It also writes
OUT/DEVICE_CORNER.png: gm/ID against ID/W, and ft against gm/ID, at |VDS| = 0.6 V, VSB = 0, the
temperature nearest 27 C, a line for each length, each length with its own colour (viridis, short L
dark) and neighbours in different line styles, one legend to the right of both panels, and the run
that made it along the foot; the run draws every PNG on one figure with a fixed layout (`hoard_bias/gmid.py`,
`Plotter`), which cut their cost (docs/perf/gmid_png.md). Beside each table it writes OUT/DEVICE_CORNER.npz: the
table's lines as parsed and checked by `hoard_bias/lookup.py`, keyed by the SHA-256 of the table's text. lookup
holds each quantity as a NumPy array on the table's grid and interpolates the tables for `size` (linear in
temperature, VSB, VDS and VGS, in log L between lengths; nothing extrapolated). It reads the .npz in place of the
text only when the key matches the text it has just read; a table without one, or changed since, is parsed from
its text, and either way is checked the same (tests/test_lookup.py). With the arrays a sizing takes about 1.7 s on
one core, against 12.5 s before (docs/perf/size.md).

Files, failures and signals:
- `--out` is checked before the kit is asked and before any run: an empty name, a path that is a file or
  lies under one, a folder that can't be made, or a table or plot path that is a folder stops the
  command with one line and exit 1, and nothing is written.
- The sweeps run in OUT/runs.new (emptied first). The tables and plots are written to hidden temporary
  names beside their final ones, and only when every run, every table and every plot is made are they
  and the sweeps put in place together: each old file (and the old OUT/runs) is set aside, each new one
  renamed in, and if any rename fails, all that was done is undone, so OUT holds either the whole new
  run or the whole old one, and no temporary file. A signal that comes during the renames waits until
  they are done. (A machine that stops in the middle of the renames can still leave a mix: several
  renames are not one step for the filesystem.)
- A failed run (an ngspice error, a missing or garbled sweep, a file that can't be written) keeps OUT's
  tables, plots and runs/ as they were, and its one line ends with where the failed run's sweeps are:
  `...; the tables in OUT are unchanged, this run's sweeps are in OUT/runs.new`.
- SIGTERM or SIGINT ends every ngspice run the command started (each runs in its own process group) and
  stops it with one line, for example `hoard-bias gmid: stopped by SIGINT; 4 ngspice runs ended, 0 of 4
  had finished; the tables in build/gmid are unchanged, this run's sweeps are in build/gmid/runs.new`,
  and exit 130 (SIGINT) or 143 (SIGTERM).

Each case is held by a test in tests/test_gmid_out.py (the command as a user runs it; the signal case
with a stand-in ngspice on PATH that waits) and tests/test_files.py (every rename failing in turn).

Checked against a second simulation (tests/test_gmid_second_sim.py): at one point per device (slow, 85 C,
L = 1 um, |VGS| = |VDS| = 0.6 V, VSB = 0.2 V) the table's id, gm, gds and cgg agree within 1 % with an
`op` and two 1 MHz `ac` runs of one transistor, and its ft with gm / (2 pi cgg) from those runs; its gamma and
fknee_hz agree within 1 and 2 % with a `.noise` analysis of that transistor read at 100 kHz and 10 MHz.
Benchmark: docs/perf/gmid.md, made by `taskset -c 0,1 make perf-gmid JOBS=2` at b0d9a84 with the machine's
other six cores idle: on the full grid at nine corner-temperature pairs, 23 us of wall time per stored
point, 1.6 times fewer seconds per point than one ngspice process per length and temperature and about
2,000 times fewer than one process per point.
What the PNGs cost: docs/perf/gmid_png.md, on one core (`taskset -c 3 hoard-bias gmid --dev
sg13_lv_nmos,sg13_lv_pmos --corners typ,slow,fast --temps -40,27,85 --grid full -j 1`) at a379bca with the
plotting change uncommitted: 2.0 s of a 32 to 35 s run (6 %); before it, 4.8 to 4.9 s (13 to 14 %).

| make target | what it runs |
|---|---|
| `make gmid` | the full grid, both devices, three corners, -40, 27 and 85 C. The whole command, plots included, took 43.4 and 46.1 s wall (60.4 and 64.8 s of CPU, user + sys) on two cores: its command with `-j 2` under `taskset -c 6,7`, twice, at 5f254c4 with issue 33's progress lines uncommitted, 2026-12-24, AMD EPYC, the other six cores partly busy. Of that, 20 s are the ngspice runs, about 20 s the reading of the sweeps into tables and 3 to 4 s the plots, each step a line on stderr; the benchmark's 18.4 s was the ngspice runs alone. Writing each table's .npz beside it (issue "Sizing in seconds and CI with room for the reference") adds about a second: `taskset -c 3,4 make gmid` took 29.2 s wall (38.1 s user) at 0447a8c and 30.7 s (38.2 s) with the change, 2026-12-24, one run each |
| `make gmid-ci` | the ci grid at 27 C (6.1 s wall on two cores, `taskset -c 0,1 make gmid-ci` at b0d9a84); not enough for `size`, which needs the full grid at three temperatures. `make test` now runs `make gmid` (the full grid, timed in the row above), against a budget of 5 minutes |
| `make perf-gmid` | the benchmark, docs/perf/gmid.md (`JOBS=2` sets -j; pin cores with taskset) |

### hoard-bias size

    hoard-bias size si-cell --range 10u --clock 1M --settle 0.1% [--out FOLDER] [--gmid build/gmid]
                            [--template blocks/si_cell/template/si_cell.sch] [--limits signoff/si_cell.limits.toml]
                            [--config signoff/si_cell.toml] [-j N]
    hoard-bias size si-cell --range 10u --clock 1M --settle 0.1% --compare [--out FOLDER]
                            [--report build/signoff/si_cell/report.json] [-j N]

Numbers take the suffixes f p n u m k M meg G (m is milli, M mega), and `--range` takes 100 nA to 100 uA, where
the sizing stays on the gm/ID tables (`--range 10`, 10 A, is refused); `--settle` is a share with its % sign
(0.1%; a bare 0.1 is refused, as it could mean 0.1 % or 10 %). The default output folder names the target,
build/size/si_cell-RANGE-CLOCK-BANDpct (build/size/si_cell-10u-1M-0.1pct at the specification's target, the folder
that the make rule of the committed cell writes), so a sizing of another target never replaces the specification's
cell. The output folder is made, and a file written into it, before any simulation; a run that fails removes the
folders it made. The command reads the gm/ID tables of `--gmid`; when they are missing, not the full grid at -40, 27 and 85 C for both
devices at typ, slow and fast, or without this version's columns, it runs `hoard-bias gmid` there first and says
so on stderr. It sizes every device of the template schematic by gm/ID (hoard_bias/si_cell.py: a gm/ID and a
length for each role, W from the table's current density at typ and 27 C, rounded to the drawn widths 0.5, 1,
1.5, 2, 3, 4, 6, 8, 12, 16, 24 and 32 um; a width more than half a step outside them is drawn at the end and said;
the switches and the Miller amplifier by fixed rules; the hold capacitance as the smallest square that meets droop
and the kT/C rule, gm sqrt(kT / C_G) within the noise row, at every point), checks the constraints with the tables
at the three corners, -40, 27 and 85 C and the memory currents J - R, J, J + R (headroom of each device that must
stay saturated, A1 included; settling; droop from the gate currents on the held G; supply current; the held noise),
and writes, all or none: OUT/si_cell.sch (opens in xschem with the kit's xschemrc), OUT/si_cell.spice (netlisted
by xschem as design review DR7 says), OUT/si_cell.yaml (a CACE 2.x datasheet, format 5.2) and
OUT/si_cell.estimates.json.

Every quantity of the target enters the sizing ("hoard-bias: architecture", section 3, Targets). The
specification's rows are written for 10 uA, 1 MHz and 0.1 %; at another target each row's limit is the locked one
times R / 10 uA, s / 0.1 % or 1 MHz / f as that section's table says (offset, supply, noise and the pattern error
by R; droop, the rail steps and the pattern history by R and s; settling, a time, by 1 MHz / f; nonlinearity,
gain, the chain gain and area not at all), rounded inward to four digits; at the specification's own target every
ratio is exactly 1 and the limits are the locked values (DR22). The range sets the currents and every width; the
clock sets the phases (sampling 0.479 T, S1 opening 5 ns before its end, the Miller amplifier 0.01-0.16 T, the hold
T / 2), the settling limit and the droop's hold; the band sets the settling estimate and the droop, step and
pattern limits. The run prints one line for each quantity with what it set and the figure it is held to, what
set C_H, the table of limits at the target, every constraint with its state (met, MISSED, or MISSED for a stretch
row, which gates nothing), and, for another target, the devices that differ from the cell at the specification's
target, or that none does (at 2 MHz, 500 kHz, 4 MHz and 0.05 % none does: C_H is set by the kT/C rule, and the
estimates and limits printed are the target's). A constraint whose estimate is met but within 15 % of its bound
(the tolerance the estimates are held to) prints "met, but within the estimate's 15 % of the bound: the bench
decides": settling at 4 MHz (97.1 ns against 100 ns), droop at 500 kHz and at 0.05 %. The benches, which take
clocks.inc's period, bear that out at 4 MHz and 500 kHz: on the schematic the 4 MHz cell settles in 100.7 ns and
the 500 kHz cell droops 10.1 nA (blocks/si_cell/probes/targets.sh; design notes, section 13.1). `make targets`,
which would run every bench of each target, is not built (signoff/pending, plan:command:targets). The CACE datasheet holds every row that signoff judges (the
specification's and signoff/si_cell.toml's own), each with its limits at the target, and names each bench's
sign-off deck; a row whose bench is not built (noise) has `status: skip` and names no file.

A target that a constraint that gates can't meet is refused with one line and exit 1, nothing written: the line
names the binding constraint with its figure, its point and its bound (of those missed at the target, the first to
cross its bound on the way from the specification's target, in eight steps on a log scale), then the others
missed and each width drawn at an end of the series. For example (the tool at a804f3a) `--range 7u`: XMB1's headroom, -19.0 mV at slow,
-40 C against -10 mV, crossed near 9.6 uA (M2's headroom misses too, from 7 uA); `--range 5u`: XMB1's headroom,
-128 mV, with XMBN drawn at 0.5 um where its rule gives 0.2 um. Every current of the line is in one unit, that of
its smallest bound in current. Bad input (a range of 0 or below or outside 100 nA to 100 uA, a number it can't
read such as `10q`, a band without its % sign, a clock at which the phases leave no time to settle, `-j` below 1,
a missing or garbled template or limits file, a `--gmid` or `--out` that is not a folder or can't be written)
stops it with one line and exit 1 before any simulation and before anything is written.

The held noise is estimated from the channel noise of M1 and J's XMP1 at X and of J's bias mirror (XMPB, XMB1,
XMB0) copied four times into J through vbp's pole, each 4 k T gamma gm (1 + fknee / f) with gamma and fknee from
the gm/ID tables (PSP's white noise sid and flicker knee), integrated through the sampling loop from 1 kHz to
100 GHz (design notes, section 13). At the specification's target it is 31.2 nA rms at fast, -40 C (ngspice's
.noise: 30.3 nA; `make estimates` after the 2-core CI run at a804f3a, docs/si_cell/estimates.md), over the
noise row's 19.5 nA: printed as a miss of a stretch row. C_H is still set by the kT/C rule (its own kT/C within
19.5 nA): the rest of the noise is the bias mirror's and J's, which a larger C_H does not remove.

`--compare` takes the target as sizing does and reads that target's estimates (OUT/si_cell.estimates.json, OUT the
target's folder unless `--out` names one); estimates of another target, a target that can't be read, or no
estimates are refused in one line (the line names `make signoff-si_cell`, which sizes the specification's target
and signs it off), and so is any target but the specification's, as the sign-off run is of that cell. It holds
each estimate within 15 % of the ngspice figure it predicts: the sign-off run's figure
(report.json) for settling, droop and supply current, and ngspice runs of OUT/si_cell.spice that it makes
itself: operating points for gm, gate capacitance and V(G)'s range, and a .noise analysis of the sampling cell at
each of the nine points for the held noise (the worst of the nine, as the estimate). It prints a Markdown table
with each ratio, marks each miss (a missing figure is a miss) and exits 1 when any estimate misses; each miss is a
row `estimate:si_cell:NAME` in signoff/pending. Tests: tests/test_size.py.
