# hoard-bias

hoard-bias carries a current-mode block on IHP SG13G2 at 1.2 V from a target to a sized netlist,
trim codes and a sign-off run over corners, temperatures and mismatch. It is proved on a
second-generation switched-current memory cell (`si_cell`), on the trimmed current reference that
feeds it (`ref`), and on a study of the algorithmic RSD converter stage built from both. It is
written for designers of current-mode converters, who read SPICE, open xschem and KLayout, and
trust a figure only when they can rerun the simulation that made it: every figure here names the
run that made it.

## Tools the project needs

- ngspice (batch simulation)
- xschem (schematics and netlists)
- KLayout (layout in klayout.db, DRC)
- Magic and netgen (extraction and LVS)
- the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`, so the kit is `/opt/pdk/ihp-sg13g2`),
  used with `PDK=ihp-sg13g2`
- `signoff`, the project's sign-off command. Only its last line `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that what is listed in `signoff/pending` is still open.
- Python 3.11 or newer and make

## On a fresh machine

Set-up and main job (builds si_cell's netlist and layout and runs its sign-off):

    bash .ci/setup && make signoff-si_cell

Set-up and tests:

    bash .ci/run

`.ci/setup` checks the tools above, installs Debian's package for any that is missing (all but
`signoff`, which has none), checks the kit and installs this package with its test extra
(`python3 -m pip install -e '.[test]'`); it stops with one line naming anything missing. `.ci/run`
does the same set-up, then runs the test command `make test` (pytest, every block's views, every
block's sign-off) and prints `signoff/pending`.

CI time on two cores: 25 min 0 s wall clock for `taskset -c 0,1 bash .ci/run` on a clean clone of
commit 9eb2dd2, empty HOME, 2026-12-22, with the machine's other cores idle (SIGNOFF OPEN, 65 pytest
cases passed; of the si_cell sign-off, the spec check took 18 min 55 s and the faults check 5 min 52 s;
peak memory 0.4 GB). The same run of commit 6b39da3, with the other six cores busy with simulations,
took 33 min 0 s. The limit is 60 minutes on a 2-core machine.

## si_cell

The second-generation switched-current memory cell (regulated cascode, dummy switch, Miller amplifier,
1 pF MIM hold capacitance), sized by hand for now: docs/si_cell/design-notes.md.

| make target | what it builds |
|---|---|
| `make netlist` | blocks/si_cell/si_cell.spice from the xschem schematic (committed; signoff's [[rebuilt]] holds it equal to a fresh one) |
| `make build/gds/si_cell.gds` | the layout, from blocks/si_cell/layout.py (klayout.db, the kit's PCells) |
| `make signoff-si_cell` | both, then `signoff run signoff/si_cell.toml` |
| `make prelayout` | the benches on the schematic, for the design and for each layout fault drawn into the schematic: docs/si_cell/prelayout.md |
| `make mc` | the offset bench with 300 fixed-seed mismatch samples at every point, extracted netlist: docs/si_cell/mc.md (outside CI) |
| `make datasheet` | docs/si_cell/datasheet.md from the last sign-off run |
| `make docs/si_cell/layout.png` | a picture of the layout |

What is not built or not met yet is listed in signoff/pending, which CI prints.

## Repository

    blocks/      one folder per block (si_cell, ref): schematic, symbol, sized netlist, layout.py,
                 benches/, cace/
    hoard_bias/  the tool (Python, standard library only), with the benches' post scripts
                 (measure.py: best line of the transfer, settling search) and reports
    signoff/     each block's sign-off file, the locked limits, pending (what is not built or not met)
    tests/       pytest cases, faults/ (deliberate test bugs), fixtures/
    docs/        datasheets and short reports, each naming the run that made its figures

## Commands

`hoard-bias --version` prints the version. The commands of the plan, none built yet (each says
`hoard-bias <command>: not built yet` and exits 3):

| command | will do | status |
|---|---|---|
| `hoard-bias gmid` | batch ngspice sweeps of the kit's devices into gm/ID tables per corner and temperature | not built yet |
| `hoard-bias size` | sizes a block (si-cell, ref) from the tables: sized schematic, netlist, datasheet, hand estimates | not built yet |
| `hoard-bias trim` | solves the reference's 5-bit trim code at a corner and temperature from one run at the mid code and checks it with a second run | not built yet |
| `hoard-bias rsd` | runs the RSD converter study with the simulated cell's errors: missing codes, DNL, INL | not built yet |
| `hoard-bias check` | runs a block's benches and holds each estimate against the figure it predicts | not built yet |
