"""Mismatch statistics of one bench figure from the run folders that `signoff sim --samples N` leaves.

`signoff sim CONFIG BENCH --samples N` runs the bench once for each fixed-seed mismatch sample at each point
(corner and temperature) and keeps each run's folder, POINT_sample_K, with its deck (run.sp, which carries the
seed) and its log (run.log, with the figures as `name = number`). This module reads FIGURE from every sample's
log and writes a Markdown table: for each point the count, mean, sigma (n - 1), mean - 3 sigma,
mean + 3 sigma, the least and the greatest sample.

    python3 -m hoard_bias.mc --runs build/signoff/si_cell.sim.offset/spec/offset --figure offset_na \\
        --samples 300 --limits signoff/si_cell.limits.toml --row offset_mc --unit nA --title "..." --run "..."

The points that must be there are the row's in the limits file (its corners times its temperatures: nine for
offset_mc). Every one of them must have samples 1..N, each with exactly one value of FIGURE, and no other
point may be there: a missing point, folder, log or value, a value printed twice, a value that is not a finite
number or an empty folder is an error (one line naming what was expected, exit 1, nothing printed on stdout),
never a skipped sample or point.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from hoard_bias import limits, units
from hoard_bias.errors import HoardError

_FOLDER = re.compile(r"^(?P<corner>[A-Za-z0-9]+)_temp_(?P<temp>-?\d+(?:\.\d+)?)_sample_(?P<k>\d+)$")
_SEED = re.compile(r"^\.option\s+.*\bseed=(\d+)", re.IGNORECASE | re.MULTILINE)


class McError(Exception):
    """Run folders that do not hold what the samples should have left; the message is one line."""


@dataclass(frozen=True)
class Stats:
    point: str
    n: int
    mean: float
    sigma: float
    least: float
    greatest: float
    seeds: tuple[int, int]

    @property
    def lo3(self) -> float:
        return self.mean - 3 * self.sigma

    @property
    def hi3(self) -> float:
        return self.mean + 3 * self.sigma


def stats(values: list[float]) -> tuple[float, float]:
    """Mean and sample standard deviation (n - 1) of at least two values."""
    n = len(values)
    if n < 2:
        raise McError(f"statistics need at least 2 samples, got {n}")
    mean = sum(values) / n
    return mean, math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))


def read_figure(log: Path, figure: str) -> float:
    if not log.is_file():
        raise McError(f"{log}: no such log")
    pat = re.compile(rf"^{re.escape(figure)}\s*=\s*(\S+)\s*$")
    found = []
    for ln in log.read_text(errors="replace").splitlines():
        m = pat.match(ln.strip())
        if m:
            found.append(m.group(1))
    if len(found) != 1:
        raise McError(f"{log}: {figure} printed {len(found)} times, expected once")
    try:
        return units.spice(found[0], f"{log}: {figure}")
    except HoardError as e:
        raise McError(str(e)) from None


def read_seed(deck: Path) -> int:
    if not deck.is_file():
        raise McError(f"{deck}: no such deck")
    m = _SEED.search(deck.read_text(errors="replace"))
    if not m:
        raise McError(f"{deck}: no .option seed")
    return int(m.group(1))


def _name(point: tuple[str, float]) -> str:
    return f"{point[0]} {point[1]:g} C"


def collect(runs: Path, figure: str, samples: int, expected: list[tuple[str, float]]) -> list[Stats]:
    """Stats for each of the expected points (corner, temperature), in their order; every one of them must
    be under `runs` with samples 1..N, and no other."""
    if not expected:
        raise McError("no points expected: the limits row names none")
    if len(set(expected)) != len(expected):
        raise McError("a point is expected twice")
    if not runs.is_dir():
        raise McError(f"{runs}: no such folder (expected {len(expected)} points of {samples} samples)")
    points: dict[tuple[str, float], dict[int, Path]] = {}
    for d in runs.iterdir():
        m = _FOLDER.match(d.name)
        if d.is_dir() and m:
            points.setdefault((m["corner"], float(m["temp"])), {})[int(m["k"])] = d
    if not points:
        raise McError(f"{runs}: no sample folders (POINT_sample_K); expected {len(expected)} points: "
                      + ", ".join(map(_name, expected)))
    missing = [p for p in expected if p not in points]
    extra = [p for p in points if p not in expected]
    if missing or extra:
        raise McError(f"{runs}: {len(expected) - len(missing)} of the {len(expected)} expected points"
                      + (f"; missing {', '.join(map(_name, missing))}" if missing else "")
                      + (f"; not expected {', '.join(map(_name, sorted(extra)))}" if extra else ""))
    out = []
    for corner, temp in expected:
        byk = points[(corner, temp)]
        point = _name((corner, temp))
        missing = [k for k in range(1, samples + 1) if k not in byk]
        extra = [k for k in byk if not 1 <= k <= samples]
        if missing or extra:
            raise McError(f"{runs}: {point}: samples missing {missing[:5]}{'...' if len(missing) > 5 else ''}"
                          f" or beyond {samples}: {extra[:5]}")
        vals = [read_figure(byk[k] / "run.log", figure) for k in range(1, samples + 1)]
        seeds = [read_seed(byk[k] / "run.sp") for k in range(1, samples + 1)]
        if len(set(seeds)) != samples:
            raise McError(f"{runs}: {point}: {samples - len(set(seeds))} samples share a seed")
        mean, sigma = stats(vals)
        out.append(Stats(point, samples, mean, sigma, min(vals), max(vals), (min(seeds), max(seeds))))
    return out


def widest(rows: list[Stats]) -> Stats:
    """The point whose mean - 3 sigma or mean + 3 sigma lies farthest from zero, on either side (the first of
    equals): the one the row's +-limit sees first."""
    if not rows:
        raise McError("no points")
    return max(rows, key=lambda s: max(abs(s.lo3), abs(s.hi3)))


def table(rows: list[Stats], unit: str) -> str:
    head = (f"| point | samples | seeds | mean ({unit}) | sigma ({unit}) | mean - 3 sigma | mean + 3 sigma "
            f"| least | greatest |\n|---|---|---|---|---|---|---|---|---|\n")
    body = "".join(f"| {s.point} | {s.n} | {s.seeds[0]}..{s.seeds[1]} | {s.mean:.2f} | {s.sigma:.2f} "
                   f"| {s.lo3:.1f} | {s.hi3:.1f} | {s.least:.1f} | {s.greatest:.1f} |\n" for s in rows)
    return head + body


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m hoard_bias.mc", description=__doc__.split("\n\n")[0])
    ap.add_argument("--runs", required=True, help="signoff sim's spec/BENCH folder")
    ap.add_argument("--figure", required=True)
    ap.add_argument("--samples", type=int, required=True)
    ap.add_argument("--limits", required=True, help="the limits file whose row names the points")
    ap.add_argument("--row", required=True, help="the row whose corners and temperatures must all be there")
    ap.add_argument("--unit", required=True)
    ap.add_argument("--title", required=True)
    ap.add_argument("--run", required=True, help="the command and commit that made the runs")
    a = ap.parse_args(argv)
    try:
        lim = limits.read(a.limits)
        expected = []
        for corner, temp in lim.points(lim.row(a.row)):
            if temp is None:
                raise McError(f"row {a.row} names no temperatures")
            expected.append((corner, temp))
        rows = collect(Path(a.runs), a.figure, a.samples, expected)
    except (McError, HoardError) as e:
        print(f"mc: {e}", file=sys.stderr)
        return 1
    print(f"## {a.title}\n\n{a.run if a.run.startswith('Run:') else f'Run: {a.run}.'}\n")
    print(table(rows, a.unit))
    worst = widest(rows)
    print(f"Widest mean +- 3 sigma: {worst.lo3:.1f} .. {worst.hi3:.1f} {a.unit} at {worst.point}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
