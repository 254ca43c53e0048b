"""Benchmark of `hoard-bias gmid` (a benchmark, not a timed test): seconds per stored operating point of
the command, of a baseline that starts one ngspice process per length and temperature on the same grid,
and of a fixed-seed sample of points run one ngspice process per point, on one machine in one run.

    python3 -m hoard_bias.perf_gmid [--grid full] [--temps -40,27,85] [-j N] [--sample 200] \\
        [--work build/perf] > docs/perf/gmid.md

1. `gmid`: gmid.build over both devices and the three corners, one process per device and corner
   (every length and temperature in it), the tables written; the plots are left out of both runs.
2. per length and temperature: the same decks (gmid.deck) cut to one length and one temperature each,
   one process for each, every sweep parsed and the same tables written.
3. per point: SAMPLE points drawn with random.Random(1) from the same grid, each one process that loads
   the corner and runs one `op`; its seconds per point stand for a whole sweep run that way, which would
   take hours.

Wall seconds are per stored point; CPU seconds are ngspice's and this process's user + system time.
The three runs use the same -j. The report is Markdown on stdout and names the command, the commit,
the machine and the date.
"""

from __future__ import annotations

import argparse
import os
import platform
import random
import resource
import shlex
import sys
import tempfile
import time
from pathlib import Path

from hoard_bias import corners as corners_mod
from hoard_bias import deckhead, gmid, ngspice, provenance
from hoard_bias.cli import join_negative_values
from hoard_bias.errors import HoardError

DEVICES = list(gmid.DEVICES)
CORNERS = list(corners_mod.CORNERS)


def _cpu() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def timed(fn):
    w0, c0 = time.monotonic(), _cpu()
    result = fn()
    return result, time.monotonic() - w0, _cpu() - c0


def run_gmid(grid, temps, work: Path, n_jobs: int) -> int:
    files = gmid.build(DEVICES, CORNERS, temps, grid, work / "gmid", n_jobs=n_jobs, plots=False,
                       command="python3 -m hoard_bias.perf_gmid (its gmid part, without plots)")
    return sum(_data_lines(f) for f in files if f.suffix == ".csv")  # not the .npz beside each table


def _data_lines(path: Path) -> int:
    n = sum(1 for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("#")) - 1
    if n <= 0:
        raise HoardError(f"{path}: no data lines")
    return n


def run_per_length_temp(grid, temps, work: Path, n_jobs: int) -> int:
    """The same tables, from one process per device, corner, length and temperature."""
    jobs, keys = [], []
    for dev in DEVICES:
        for corner in CORNERS:
            for li, length in enumerate(grid.lengths_um):
                one = gmid.Grid(grid.name, (length,), grid.vgs_step, grid.vds_step, grid.vsb, grid.vmax)
                for ti, temp in enumerate(temps):
                    text, outputs = gmid.deck(dev, corner, one, [temp])
                    name = f"{dev}_{corner}_l{li}_t{ti}"
                    jobs.append(ngspice.Job(name=name, deck=text, outputs=tuple(outputs)))
                    keys.append((name, dev, corner, li, ti, one))
    folders = ngspice.run_jobs(jobs, work / "per_length_temp", n_jobs=n_jobs)
    raw: dict[tuple[str, str], dict] = {}
    for name, dev, corner, li, ti, one in keys:
        for bi in range(len(grid.vsb)):
            raw.setdefault((dev, corner), {})[(ti, li, bi)] = gmid.parse_sweep(
                folders[name] / gmid.sweep_file(0, 0, bi), dev, one)
    info = gmid.RunInfo(command="python3 -m hoard_bias.perf_gmid (its baseline)", stamp="", commit="",
                        simulator="", kit="")
    points = 0
    out = work / "per_length_temp_tables"
    out.mkdir(parents=True, exist_ok=True)
    for (dev, corner), r in raw.items():
        rows = gmid.table_rows(r, grid, temps)
        gmid.table_path(out, dev, corner).write_text(gmid.csv_text(dev, corner, grid, temps, info, rows))
        points += len(rows)
    return points


def point_deck(dev: str, corner: str, l_um: float, temp: float, vsb: float, vds: float, vgs: float) -> str:
    pol = gmid.DEVICES[dev]
    vec = " ".join(gmid.vectors(dev)[2:])
    return "\n".join([
        *deckhead.head(f"one point of {dev} at {corner}", corner, temp),
        f"vg g 0 {pol * vgs:g}", f"vd d 0 {pol * vds:g}", f"vb b 0 {-pol * vsb:g}",
        f"xm d g 0 b {dev} w={gmid.W_UM:g}u l={l_um:g}u ng={gmid.NG}",
        ".control", ngspice.THREADS_LINE, "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
        f"save {vec}", "op", f"wrdata point.txt {vec}", ".endc", ".end", ""])


def run_per_point(grid, temps, work: Path, n_jobs: int, sample: int) -> int:
    rng = random.Random(1)
    jobs = []
    for k in range(sample):
        dev, corner = rng.choice(DEVICES), rng.choice(CORNERS)
        args = (rng.choice(grid.lengths_um), rng.choice(temps), rng.choice(grid.vsb),
                rng.choice(grid.vds()), rng.choice(grid.vgs()))
        jobs.append(ngspice.Job(name=f"p{k}", deck=point_deck(dev, corner, *args), outputs=("point.txt",)))
    folders = ngspice.run_jobs(jobs, work / "per_point", n_jobs=n_jobs)
    for f in folders.values():
        lines = [ln for ln in (f / "point.txt").read_text().splitlines() if ln.strip()]
        if len(lines) != 2 or len(lines[1].split()) != len(gmid.vectors(DEVICES[0])) - 2 + 1:
            raise HoardError(f"{f / 'point.txt'}: not one row of the point's values")
    return sample


def report(argv: list[str], grid, temps, n_jobs: int, sample: int, results: dict) -> str:
    g_pts, g_wall, g_cpu = results["gmid"]
    b_pts, b_wall, b_cpu = results["per_length_temp"]
    p_pts, p_wall, p_cpu = results["per_point"]

    def per(x, n):
        return x / n * 1e6

    cpu_model = "unknown"
    try:
        for ln in Path("/proc/cpuinfo").read_text().splitlines():
            if ln.startswith("model name"):
                cpu_model = ln.split(":", 1)[1].strip()
                break
    except OSError:
        pass
    stamp = provenance.stamp()
    cmd = shlex.join(["python3", "-m", "hoard_bias.perf_gmid", *argv])
    lines = [
        "# Benchmark: `hoard-bias gmid`, seconds per stored operating point",
        "",
        "GENERATED by hoard_bias/perf_gmid.py; do not edit. A benchmark from one run on one machine, not a"
        " timed test.",
        "",
        f"Run: `{cmd}` at commit {provenance.commit(['hoard_bias'])}, {stamp}; {ngspice.ngspice_version()}; "
        f"{cpu_model}, {ngspice.default_jobs()} cores allowed to the run, -j {n_jobs}; "
        f"Python {platform.python_version()}.",
        "",
        "Both sweep runs write the same tables (the plots are left out of both); the per-point run "
        "loads the corner and runs one `op` in each process.",
        "",
        f"Grid {grid.name}: {grid.text()}; temperatures {', '.join(f'{t:g}' for t in temps)} C; "
        f"devices {', '.join(DEVICES)}; corners {', '.join(CORNERS)} "
        f"({len(CORNERS) * len(temps)} corner-temperature pairs).",
        "",
        "| run | ngspice processes | stored points | wall s | wall us/point | CPU s | CPU us/point |",
        "|---|---:|---:|---:|---:|---:|---:|",
        f"| `hoard-bias gmid` (one process per device and corner) | "
        f"{len(DEVICES) * len(CORNERS)} | {g_pts} | {g_wall:.1f} | {per(g_wall, g_pts):.2f} | {g_cpu:.1f} | "
        f"{per(g_cpu, g_pts):.2f} |",
        f"| baseline: one process per length and temperature | "
        f"{len(DEVICES) * len(CORNERS) * len(grid.lengths_um) * len(temps)} | {b_pts} | {b_wall:.1f} | "
        f"{per(b_wall, b_pts):.2f} | {b_cpu:.1f} | {per(b_cpu, b_pts):.2f} |",
        f"| one process per point (a sample of {p_pts} points, random.Random(1)) | {p_pts} | {p_pts} | "
        f"{p_wall:.1f} | {per(p_wall, p_pts):.0f} | {p_cpu:.1f} | {per(p_cpu, p_pts):.0f} |",
        "",
        f"Ratio, seconds per point of the baseline over `hoard-bias gmid`: "
        f"{(b_wall / b_pts) / (g_wall / g_pts):.2f} in wall time, {(b_cpu / b_pts) / (g_cpu / g_pts):.2f} "
        f"in CPU time.",
        "",
        f"Ratio, seconds per point of one process per point over `hoard-bias gmid`: "
        f"{(p_wall / p_pts) / (g_wall / g_pts):.0f} in wall time, {(p_cpu / p_pts) / (g_cpu / g_pts):.0f} in CPU "
        f"time (the goal: at least 10).",
        "",
    ]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    p = argparse.ArgumentParser(prog="python3 -m hoard_bias.perf_gmid", description=__doc__.split("\n")[0])
    p.add_argument("--grid", default="full")
    p.add_argument("--temps", default="-40,27,85")
    p.add_argument("-j", dest="jobs", default=None, type=gmid.jobs_count)
    p.add_argument("--sample", type=int, default=200)
    p.add_argument("--work", default=None, help="folder for the runs (default: a temporary one)")
    args = p.parse_args(join_negative_values(argv))
    try:
        grid = gmid.parse_grid(args.grid)
        temps = gmid.parse_temps(args.temps)
        n_jobs = args.jobs or ngspice.default_jobs()
        if args.sample < 2:
            raise HoardError(f"--sample must be at least 2, got {args.sample}")
        with tempfile.TemporaryDirectory(prefix="hoard-perf-") as tmp:
            work = Path(args.work) if args.work else Path(tmp)
            results = {
                "gmid": timed(lambda: run_gmid(grid, temps, work, n_jobs)),
                "per_length_temp": timed(lambda: run_per_length_temp(grid, temps, work, n_jobs)),
                "per_point": timed(lambda: run_per_point(grid, temps, work, n_jobs, args.sample)),
            }
    except HoardError as e:
        print(f"perf_gmid: {e}", file=sys.stderr)
        return 1
    print(report(argv, grid, temps, n_jobs, args.sample, results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
