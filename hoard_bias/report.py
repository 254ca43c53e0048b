"""Figures tables for datasheets: signoff's spec/values.csv laid out beside the specification's limits.

`signoff run` and `signoff sim` leave spec/values.csv (row, where, value, unit, netlist) and
spec/table.md for datasheets.  This module turns one or more values.csv files into a Markdown table
with one line per row of the specification and one column per corner and temperature, the limit
beside it, and the run that made the figures.  It judges nothing: met or missed is signoff's word,
kept in its table.md.

    python3 -m hoard_bias.report --limits signoff/si_cell.limits.toml --run "..." \
        --title "..." VALUES.csv [VALUES.csv ...] > out.md
"""

from __future__ import annotations

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")


class ReportError(Exception):
    """A values or limits file that can't be read; the message is one line."""


@dataclass(frozen=True)
class Figure:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Limit:
    row: str
    lo: float | None
    hi: float | None
    unit: str
    stretch: bool

    def text(self) -> str:
        if self.lo is not None and self.hi is not None:
            return f"{_num(self.lo)} .. {_num(self.hi)}"
        if self.hi is not None:
            return f"<= {_num(self.hi)}"
        if self.lo is not None:
            return f">= {_num(self.lo)}"
        return "(none)"


def read_values(path: str | Path) -> list[Figure]:
    """Read signoff's spec/values.csv; a missing file, a missing column or a value that is not a
    finite number is an error, never a skipped line."""
    p = Path(path)
    if not p.is_file():
        raise ReportError(f"{p}: no such values file")
    with p.open(newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or any(c not in reader.fieldnames for c in COLUMNS):
            raise ReportError(f"{p}: header is not {','.join(COLUMNS)}")
        figures = []
        for n, rec in enumerate(reader, start=2):
            try:
                v = float(rec["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{p}:{n}: value {rec['value']!r} is not a number") from None
            if not math.isfinite(v):
                raise ReportError(f"{p}:{n}: value {rec['value']!r} is not finite")
            if not rec["row"] or not rec["where"]:
                raise ReportError(f"{p}:{n}: empty row or where")
            figures.append(Figure(rec["row"], rec["where"], v, rec["unit"] or "", rec["netlist"] or ""))
    if not figures:
        raise ReportError(f"{p}: no figures")
    return figures


def read_limits(path: str | Path) -> dict[str, Limit]:
    """The [[spec]] rows of a limits file, by name."""
    p = Path(path)
    if not p.is_file():
        raise ReportError(f"{p}: no such limits file")
    try:
        data = tomllib.loads(p.read_text())
    except tomllib.TOMLDecodeError as e:
        raise ReportError(f"{p}: not TOML: {e}") from None
    specs = data.get("spec")
    if not isinstance(specs, list) or not specs:
        raise ReportError(f"{p}: no [[spec]] rows")
    out = {}
    for s in specs:
        out[s["name"]] = Limit(s["name"], s.get("min"), s.get("max"), s.get("unit", ""), bool(s.get("stretch")))
    return out


def merge_limits(parts: list[dict[str, Limit]], names: list[str]) -> dict[str, Limit]:
    """The rows of several limits files together; a row in two of them is an error (none may override another)."""
    out: dict[str, Limit] = {}
    for part, name in zip(parts, names):
        for row, lim in part.items():
            if row in out:
                raise ReportError(f"{name}: row {row} is already in another limits file")
            out[row] = lim
    return out


def margin(value: float, limit: Limit) -> float:
    """Distance to the nearer limit, in the row's unit: negative when the value is outside."""
    m = math.inf
    if limit.lo is not None:
        m = min(m, value - limit.lo)
    if limit.hi is not None:
        m = min(m, limit.hi - value)
    return m


def worst(figures: list[Figure], limit: Limit) -> Figure:
    """The figure with the least margin to the row's limits (the first of equals)."""
    if not figures:
        raise ReportError(f"row {limit.row}: no figures")
    return min(figures, key=lambda f: margin(f.value, limit))


def table(figures: list[Figure], limits: dict[str, Limit]) -> list[str]:
    """Markdown lines: one line per (row, where), in file order, with every value printed there
    (a bench that prints a figure at several inputs gives several values), and the worst by margin."""
    wheres: dict[str, list[str]] = {}
    cells: dict[tuple[str, str], list[float]] = {}
    for f in figures:
        if f.row not in limits:
            raise ReportError(f"row {f.row}: not in the limits file")
        wheres.setdefault(f.row, [])
        if f.where not in wheres[f.row]:
            wheres[f.row].append(f.where)
        cells.setdefault((f.row, f.where), []).append(f.value)
    lines = ["| row | limit | unit | where | values | worst of the row |", "|---|---|---|---|---|---|"]
    for row, ws in wheres.items():
        lim = limits[row]
        w = worst([f for f in figures if f.row == row], lim)
        for i, where in enumerate(ws):
            vals = ", ".join(_num(v) for v in cells[(row, where)])
            first = i == 0
            lines.append(
                f"| {row if first else ''} | {lim.text() if first else ''} | {lim.unit if first else ''} "
                f"| {where} | {vals} | {(_num(w.value) + ' at ' + w.where) if first else ''} |"
            )
    return lines


def _num(v: float) -> str:
    return f"{v:.4g}"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m hoard_bias.report", description=__doc__.splitlines()[0])
    ap.add_argument("--limits", required=True, action="append",
                    help="a file of [[spec]] rows; given more than once (the locked limits and the project's own rows), "
                         "their rows add up and a row named twice is an error")
    ap.add_argument("--run", required=True, help="the command, date and commit that made the figures")
    ap.add_argument("--title", required=True)
    ap.add_argument("values", nargs="+")
    a = ap.parse_args(argv)
    try:
        limits = merge_limits([read_limits(p) for p in a.limits], a.limits)
        figures = [f for v in a.values for f in read_values(v)]
        lines = [f"### {a.title}", "", f"Run: {a.run}", ""] + table(figures, limits)
    except ReportError as e:
        print(f"report: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
