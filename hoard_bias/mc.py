"""Mismatch statistics of one bench figure from the run folders that `signoff sim --samples N` leaves.

`signoff sim CONFIG BENCH --samples N` runs the bench once for each fixed-seed mismatch sample at each point
(corner and temperature) and keeps each run's folder, POINT_sample_K, with its deck (run.sp, which carries the
seed) and its log (run.log, with the figures as `name = number`). This module reads FIGURE from every sample's
log and writes a Markdown table: for each point the count, mean, sigma (n - 1), mean - 3 sigma,
mean + 3 sigma, the least and the greatest sample.

    python3 -m hoard_bias.mc --runs build/signoff/si_cell.sim.offset/spec/offset --figure offset_na \\
        --samples 300 --unit nA --title "..." --run "..." > docs/si_cell/mc.md

Every point must have samples 1..N, each with exactly one value of FIGURE: a missing folder, log or value,
a value printed twice, or a value that is not a finite number is an error (exit 1), never a skipped sample.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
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
    if not re.fullmatch(_NUM, found[0]):
        raise McError(f"{log}: {figure} = {found[0]} is not a number")
    v = float(found[0])
    if not math.isfinite(v):
        raise McError(f"{log}: {figure} = {found[0]} is not finite")
    return v


def read_seed(deck: Path) -> int:
    if not deck.is_file():
        raise McError(f"{deck}: no such deck")
    m = _SEED.search(deck.read_text(errors="replace"))
    if not m:
        raise McError(f"{deck}: no .option seed")
    return int(m.group(1))


def collect(runs: Path, figure: str, samples: int) -> list[Stats]:
    """Stats for each point under `runs`, in the order the folders sort by corner and temperature."""
    if not runs.is_dir():
        raise McError(f"{runs}: no such folder")
    points: dict[tuple[str, float], dict[int, Path]] = {}
    for d in runs.iterdir():
        m = _FOLDER.match(d.name)
        if d.is_dir() and m:
            points.setdefault((m["corner"], float(m["temp"])), {})[int(m["k"])] = d
    if not points:
        raise McError(f"{runs}: no sample folders (POINT_sample_K)")
    order = {"typ": 0, "slow": 1, "fast": 2}
    out = []
    for (corner, temp), byk in sorted(points.items(), key=lambda p: (order.get(p[0][0], 9), p[0][0], p[0][1])):
        point = f"{corner} {temp:g} C"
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
    ap.add_argument("--unit", required=True)
    ap.add_argument("--title", required=True)
    ap.add_argument("--run", required=True, help="the command and commit that made the runs")
    a = ap.parse_args(argv)
    try:
        rows = collect(Path(a.runs), a.figure, a.samples)
    except McError as e:
        print(f"mc: {e}", file=sys.stderr)
        return 1
    print(f"## {a.title}\n\nRun: {a.run}.\n")
    print(table(rows, a.unit))
    worst = max(rows, key=lambda s: max(abs(s.lo3), abs(s.hi3)))
    print(f"Widest mean +- 3 sigma: {worst.lo3:.1f} .. {worst.hi3:.1f} {a.unit} at {worst.point}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
