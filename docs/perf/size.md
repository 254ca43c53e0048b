# What `hoard-bias size si-cell` costs, before and after the tables became arrays (issue 36, item 2)

Written without a generator, from the runs below (a generator could not rerun the "before" run, which needs the
code before the change). A measure from one run each on one core, not a timed test.

The aim: the specification's sizing, with its tables built, in under 2 s on one core.

## Where and on what

- Before: commit 0447a8c, checked out in its own worktree (/tmp/oldtree) and run with `PYTHONPATH` set to it
  (the same virtual environment, /work/main/.venv); its tables made there by its own `hoard-bias gmid` (the
  full grid, both devices, typ, slow and fast, -40, 27 and 85 C: what `make gmid` builds).
- After: commit f64527e in /work/main, its tables made by `make gmid` at that commit (so with the .npz beside
  each table).
- Machine: `nproc` 8, CPU "AMD EPYC" (`lscpu`: 8 cores, 1 thread each); Python 3.11.7, NumPy 2.4.6. Other jobs
  ran on other cores at the time (a CI run pinned to cores 0 and 1, bench runs on 6 and 7; load average 3.0).
- 2026-12-24, 08:12 UTC; the two runs back to back on core 5.

## Commands

    # before, in the 0447a8c worktree
    /usr/bin/time -f "before: %e s wall, %U s user, %S s sys" taskset -c 5 \
        env PYTHONPATH=/tmp/oldtree /work/main/.venv/bin/python -m hoard_bias \
        size si-cell --range 10u --clock 1M --settle 0.1% --out /tmp/perf_before
    # after, in /work/main at f64527e
    /usr/bin/time -f "after: %e s wall, %U s user, %S s sys" taskset -c 5 \
        .venv/bin/hoard-bias size si-cell --range 10u --clock 1M --settle 0.1% --out /tmp/perf_after

## Result

| run | wall | user | sys |
|---|---:|---:|---:|
| before (0447a8c) | 16.84 s | 16.23 s | 0.55 s |
| after (f64527e) | 1.20 s | 0.99 s | 0.18 s |
| after, the tables' text only (the .csv files copied to a folder without their .npz) | 3.32 s | 2.93 s | 0.37 s |

The other runs of this session on the same core gave 11.8 to 13.0 s before and 1.69 to 1.72 s after (with the
change uncommitted): the machine's other jobs move the seconds by a third, not the ratio of about ten.

## Where the time went

Under Python's profiler (`python -m cProfile -s cumtime -m hoard_bias size si-cell ...`, core 5), before the
change: 14.6 s of 37.3 s reading the six tables (132,300 lines of 15 fields each, parsed field by field) and
21.4 s in 271,224 lookups, 15 s of it in 1.36 million calls of the bracket search, which scanned each axis
from its first value. After: reading a table is its SHA-256, the .npz and the checks of its grid, a lookup
brackets each axis by bisection, and vgs_at(), which asks for the whole vgs axis, adds at most 16 weighted rows
of the grid at once instead of making 49 lookups. Under the profiler after the change (same command, f64527e,
2.1 s in all): 0.41 s reading the six tables, 0.65 s in 19,168 lookups of one point and 0.25 s in 5,144 of
vgs_at(), 0.26 s in the loop integral of the settling estimate (hoard_bias/si_cell.py, not changed), and the rest
Python's start, its imports and the writing of the files.

## What stayed the same

The files that `size` writes (si_cell.sch, si_cell.spice, si_cell.yaml, si_cell.estimates.json) and its
printed lines were compared byte for byte between the two codes, on the same tables, at the specification's
target and at 20u, 2M, 0.2 %, 50u with 500k, and the 5u refusal: equal in all, except the line that names the
tool's commit. The sums are taken in the same order with the same weights, so the figures are equal to the
last bit, not only to their printed digits.
