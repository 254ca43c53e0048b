"""What a sign-off run cost, bench by bench, from the folders it leaves ("hoard-bias: architecture", section 8).

`signoff run` leaves build/signoff/NAME/: report.json (each check with its wall seconds) and, for every
ngspice run of a bench, a folder spec/BENCH/POINT/ (and faults/FAULT/run/spec/BENCH/POINT/ for a fault's
re-runs) in which signoff writes run.sp as the run starts and ngspice's output run.log until it ends. Each run
is one ngspice process with one thread, so the time from run.sp to run.log's last write is the run's
seconds on one core, its CPU time when no two runs share a core.

    python3 -m hoard_bias.cost minutes build/signoff/si_cell --run "..." > table.md
    python3 -m hoard_bias.cost compare BEFORE/spec/values.csv AFTER/spec/values.csv > table.md

`minutes` prints a Markdown table: each check's wall minutes, then for each bench (and each fault's bench) the
runs, the CPU minutes they took in all, and the seconds of the shortest and the longest. A folder without
report.json, a run folder without run.sp or run.log, a run that ends before it starts, or no run at all is an
error (one line, exit 1, nothing on stdout).

`compare` sets two runs' figures side by side (a change of a bench's step, solver or length is held against
the figures before it at every point): for each row and point of the run before, its values before and after
and the largest change. A row or point of the run before that the run after lacks, or a different count of
values at a point, is an error; a row that only the run after has is listed as new.
"""

from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from hoard_bias.errors import HoardError, one_line
from hoard_bias.report import ReportError, read_values


@dataclass(frozen=True)
class Bench:
    name: str            # BENCH, or "FAULT: BENCH" for a fault's re-runs
    seconds: tuple[float, ...]

    @property
    def cpu_min(self) -> float:
        return sum(self.seconds) / 60.0


def run_seconds(folder: Path) -> float:
    """Seconds from run.sp's write (the run's start) to run.log's last write (its end)."""
    sp, log = folder / "run.sp", folder / "run.log"
    if not sp.is_file() or not log.is_file():
        raise HoardError(f"{folder}: a run folder without run.sp or run.log")
    s = log.stat().st_mtime - sp.stat().st_mtime
    if s < 0:
        raise HoardError(f"{folder}: run.log was last written before run.sp ({s:.3g} s)")
    return s


def benches(spec: Path, prefix: str = "") -> list[Bench]:
    """Each bench folder under spec/, with the seconds of each of its run folders."""
    out = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        if not runs:
            raise HoardError(f"{bench}: a bench folder without runs")
        out.append(Bench(prefix + bench.name, tuple(run_seconds(r) for r in runs)))
    return out


def collect(run: Path) -> tuple[dict[str, float], list[Bench]]:
    """({check: wall seconds}, benches, the faults' last) of a sign-off run's folder."""
    report = run / "report.json"
    try:
        doc = json.loads(report.read_text())
        checks = {name: float(c["seconds"]) for name, c in doc["checks"].items() if c.get("seconds") is not None}
    except OSError:
        raise HoardError(f"{report}: no report (run signoff run first)") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError):
        raise HoardError(f"{report}: not a signoff report with checks and their seconds") from None
    found = []
    if (run / "spec").is_dir():
        found += benches(run / "spec")
    faults = run / "faults"
    if faults.is_dir():
        for f in sorted(p for p in faults.iterdir() if p.is_dir()):
            if (f / "run" / "spec").is_dir():
                found += benches(f / "run" / "spec", f"{f.name}: ")
    if not found:
        raise HoardError(f"{run}: no bench runs (spec/BENCH/POINT)")
    return checks, found


def table(checks: dict[str, float], found: list[Bench]) -> str:
    lines = ["| check | wall minutes |", "|---|---:|"]
    lines += [f"| {name} | {s / 60:.1f} |" for name, s in checks.items()]
    lines += ["", "| bench | runs | CPU minutes | seconds a run, least | greatest |", "|---|---:|---:|---:|---:|"]
    lines += [f"| {b.name} | {len(b.seconds)} | {b.cpu_min:.1f} | {min(b.seconds):.1f} | {max(b.seconds):.1f} |"
              for b in found]
    total = sum(b.cpu_min for b in found)
    lines.append(f"| all | {sum(len(b.seconds) for b in found)} | {total:.1f} | | |")
    return "\n".join(lines)


def compare(before: Path, after: Path) -> tuple[list[tuple[str, str, list[float], list[float], float]], list[str]]:
    """([(row, where, values before, values after, largest change)], rows new in the run after)."""
    try:
        b, a = read_values(before), read_values(after)
    except ReportError as e:
        raise HoardError(str(e)) from None

    def grouped(figs) -> dict[tuple[str, str], list[float]]:
        out: dict[tuple[str, str], list[float]] = {}
        for f in figs:
            out.setdefault((f.row, f.where), []).append(f.value)
        return out

    gb, ga = grouped(b), grouped(a)
    rows = []
    for key, vb in gb.items():
        va = ga.get(key)
        if va is None:
            raise HoardError(f"{after}: no figure of row {key[0]} at {key[1]}, which {before} has")
        if len(va) != len(vb):
            raise HoardError(f"{after}: row {key[0]} at {key[1]} has {len(va)} values, {before} {len(vb)}")
        rows.append((key[0], key[1], vb, va, max(abs(x - y) for x, y in zip(va, vb))))
    new = list(dict.fromkeys(r for r, _ in ga if r not in {r for r, _ in gb}))
    return rows, new


def compare_table(rows, new) -> str:
    lines = ["| row | where | before | after | largest change |", "|---|---|---|---|---:|"]
    lines += [f"| {r} | {w} | {', '.join(f'{v:.4g}' for v in vb)} | {', '.join(f'{v:.4g}' for v in va)} "
              f"| {d:.3g} |" for r, w, vb, va, d in rows]
    if new:
        lines += ["", f"Rows only in the run after: {', '.join(new)}."]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m hoard_bias.cost", description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="what", required=True)
    m = sub.add_parser("minutes", help="a run's minutes by check and by bench")
    m.add_argument("run", help="a sign-off run's folder, build/signoff/NAME")
    m.add_argument("--run", dest="line", required=True, help="the provenance line of the run")
    c = sub.add_parser("compare", help="two runs' figures side by side")
    c.add_argument("before")
    c.add_argument("after")
    a = ap.parse_args(argv)

    def body() -> None:
        if a.what == "minutes":
            checks, found = collect(Path(a.run))
            print(a.line + "\n\n" + table(checks, found))
        else:
            print(compare_table(*compare(Path(a.before), Path(a.after))))

    return one_line("cost", body)


if __name__ == "__main__":
    sys.exit(main())
