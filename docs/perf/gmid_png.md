# What the PNGs cost in `hoard-bias gmid` (issue 28, item 6)

Written without a generator, from the runs below (a generator could not rerun the "before" runs, which need the code before the change).
A measure from two runs each on one machine, not a timed test.

The goal: making the PNGs costs at most a fifth of `hoard-bias gmid`'s time for the CI tables (the
full grid, both devices, corners typ, slow and fast, -40, 27 and 85 C: what `make gmid` builds), on
one core.

## Where and on what

- Commit a379bca. "Before" is a379bca as committed; "after" is a379bca with the uncommitted change to
  the plotting part of hoard_bias/gmid.py (`plot_points`, `Plotter`, `figure`, `plot`, and the two lines
  in `build` that make the run's one figure), nothing else. Each ran from its own clone of the checkout
  (`git clone /work/main /tmp/gmidperf-src`, `git checkout a379bca`; the after clone with the change
  copied in), with `PYTHONPATH` set to the clone: the shared working tree held other people's
  uncommitted changes at the time (among them new table columns in gmid.py), which neither run has.
- Machine: `nproc` 8, CPU "AMD EPYC" (8 cores, 1 thread each); ngspice-45, Python 3.11.7,
  matplotlib 3.11.2. Other people's jobs ran on the machine at the same time (load average 2 to 3.4,
  free to run on any core, core 3 included), so the whole-command seconds vary by several seconds
  from run to run; the PNG seconds vary far less.
- 2026-12-23, 23:19 to 23:31 UTC; before and after runs alternated.

## Commands

Whole command, wall and CPU (user + system, ngspice's included), on core 3, in each clone:

    cd /tmp/gmidperf-src        # after: /tmp/gmidperf-src-after
    export PATH=/work/main/.venv/bin:$PATH PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 PYTHONPATH=$PWD
    /usr/bin/time -f "wall %e s, user %U s, sys %S s" taskset -c 3 hoard-bias gmid \
        --dev sg13_lv_nmos,sg13_lv_pmos --corners typ,slow,fast --temps -40,27,85 --grid full -j 1 \
        --out /tmp/gmidperf-before       # after: --out /tmp/gmidperf-after

PNG seconds: the same command run in a Python driver (below) that times every call of `gmid.plot` and,
after the change, the making of the run's one figure, `gmid.Plotter(...)`, where matplotlib is first
imported; it prints the whole run's wall and CPU seconds and the PNG seconds of the same run:

    taskset -c 3 python3 png_driver.py gmid --dev sg13_lv_nmos,sg13_lv_pmos --corners typ,slow,fast \
        --temps -40,27,85 --grid full -j 1 --out /tmp/gmidperf-before-drv   # after: /tmp/gmidperf-after-drv

png_driver.py:

```python
import resource
import sys
import time

t0 = time.monotonic()
from hoard_bias import cli, gmid

spent = {"wall": 0.0, "cpu": 0.0, "n": 0}
real_plot = gmid.plot


def timed_plot(*a, **k):
    w, c = time.monotonic(), time.process_time()
    try:
        return real_plot(*a, **k)
    finally:
        spent["wall"] += time.monotonic() - w
        spent["cpu"] += time.process_time() - c
        spent["n"] += 1


gmid.plot = timed_plot
if hasattr(gmid, "Plotter"):  # the run's one figure (and matplotlib's import) is made before the first plot
    real_init = gmid.Plotter.__init__

    def timed_init(*a, **k):
        w, c = time.monotonic(), time.process_time()
        try:
            return real_init(*a, **k)
        finally:
            spent["wall"] += time.monotonic() - w
            spent["cpu"] += time.process_time() - c

    gmid.Plotter.__init__ = timed_init
rc = cli.main(sys.argv[1:])
wall = time.monotonic() - t0
own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
cpu = own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime
print(f"exit {rc}; whole: wall {wall:.2f} s, CPU {cpu:.2f} s; PNG: {spent['n']} plots, wall {spent['wall']:.2f} s,"
      f" CPU {spent['cpu']:.2f} s; PNG share of wall {spent['wall'] / wall:.3f}", file=sys.stderr)
sys.exit(rc)
```

## Results, one core (`taskset -c 3`, `-j 1`)

| | run | command wall s | command CPU s | driver: whole wall s | driver: whole CPU s | PNG wall s (6 PNGs) | PNG CPU s | PNG share of the run's wall |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| before | 1 | 34.06 | 34.04 | 34.15 | 34.17 | 4.81 | 4.81 | 0.141 |
| before | 2 | 39.14 | 38.86 | 38.28 | 37.59 | 4.92 | 4.92 | 0.129 |
| after | 1 | 33.37 | 33.07 | 31.64 | 31.48 | 1.93 | 1.92 | 0.061 |
| after | 2 | 32.60 | 32.38 | 34.93 | 34.69 | 2.05 | 2.05 | 0.059 |

The PNGs now cost about 2.0 s of a run of about 32 to 35 s, 6 % of it, against 4.8 to 4.9 s (13 to
14 %) before: the goal, at most a fifth, is met, and it was already met on one core before the change.
The share "more than half" that the issue saw was not reproduced on one core here; the share grows
with the cores, as ngspice's runs go side by side and the plots stay on one core (table below).

Two earlier "after" driver runs (1.53 and 1.52 s of PNG) are left out: that driver timed `gmid.plot`
only and missed the making of the run's figure, where matplotlib is imported (about 0.4 s). Two earlier
"before" runs in the shared working tree (gmid.py as committed; 36.70 and 40.50 s command wall, driver
39.87 and 40.17 s with 5.24 and 5.91 s of PNG) agree with the table.

For comparison, the same driver on more cores (the same clones; not the measure the goal names):

| cores | before: whole wall s, PNG wall s, share | after: whole wall s, PNG wall s, share |
|---|---|---|
| 2 (`taskset -c 2,3`, `-j 2`), run 1 | 29.51, 5.15, 0.174 | 21.95, 2.06, 0.094 |
| 2 (`taskset -c 2,3`, `-j 2`), run 2 | 23.53, 4.95, 0.210 | 23.02, 1.98, 0.086 |
| 8 (no taskset, `-j` default: 6 runs at once), run 1 | 17.00, 5.06, 0.298 | 17.36, 2.06, 0.119 |
| 8 (no taskset, `-j` default: 6 runs at once), run 2 | 17.09, 5.02, 0.294 | 14.89, 1.97, 0.132 |

## What changed, and where the time went

The six plots before, timed on the tables' rows in memory (one core): 4.45 s. Under cProfile (which
doubles the time, to 9.2 s) 45 % of it was the layout engine (`tight_layout`, which lays out every tick
label), 43 % the second draw inside `savefig`, and a fifth of the whole mathtext's parsing of the log
axes' tick labels: each new figure, and each of its two draws (layout at 100 dpi, save at 90), had a new
renderer whose parse cache starts empty. matplotlib's import took about 0.4 s; picking the plotted rows
out of a table's 132,300 took 5 ms.

- The layout is fixed (`FIG_EDGES`: the panels' edges as fractions of the figure), with no layout
  engine and no tight bounding box; the figure is 12.5 x 5.4 in at 90 dpi as before, drawn once per PNG.
- One figure for the run (`Plotter`): the panels, labels, legend and a line pair per length are made
  once; each table sets the lines' points, the free axis of each panel, the title and the run's line.
  Its ticks and the renderer's parse cache stay from table to table. A test holds that a PNG drawn on
  the shared figure is byte for byte the PNG a figure of its own draws for that table.
- matplotlib's Figure on the Agg canvas, without pyplot, imported once per run.
- The plotted points are still those at |VDS| = 0.6 V, VSB = 0, the temperature nearest 27 C, ID/W
  from 1e-11 A/um up, from the rows already in memory (`plot_points`, now a function of its own, with a
  test); dpi unchanged.

After the change, on the same rows: the first PNG about 1.1 s (matplotlib's import, the figure, the
first draw), each further one about 0.2 s, 2.1 s in all.

The tables are unchanged: the six CSVs of the before and after runs are byte-identical apart from their
`# command:` (the --out folder) and `# run:` (commit note, date) lines.

The PNG is the same plot: before (/tmp/gmidperf-before/sg13_lv_nmos_typ.png) and after
(/tmp/gmidperf-after/sg13_lv_nmos_typ.png), looked at side by side, show the same curves, axes, ticks,
title, legend and run line; the panels sit a few pixels from where the layout engine put them (the
left panel about 7 px to the right, both panels' foot about 8 px higher).

## At the commit that holds the change

The change was committed in a804f3a together with two more table columns (gamma and fknee_hz: PSP's sid and
fknee saved at every sweep point). One driver run there, the same command on core 3
(`taskset -c 3 python3 png_driver.py gmid ... -j 1 --out /tmp/gmidperf-a804f3a`, 2026-12-23 23:48 UTC, with a
CI run on cores 0 and 1 and `make prelayout` on cores 4-7 at the same time): whole run 37.67 s wall, 37.67 s
CPU; PNG 2.03 s wall (6 plots), a share of 0.054.
