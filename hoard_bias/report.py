"""Figures tables for datasheets: signoff's spec/values.csv laid out beside the specification's limits.

`signoff run` and `signoff sim` leave spec/values.csv (row, where, value, unit, netlist) and
spec/table.md for datasheets.  This module turns one or more values.csv files into a Markdown table
with one line per row of the specification and one column per corner and temperature, the limit
beside it, and the run that made the figures.  It judges nothing: met or missed is signoff's word,
kept in its table.md.  It does refuse figures that are not all there: each row in the files must have a
figure at every point (corner and temperature) at which the limits say it holds, unless the points are
named on purpose with --corner and --temp (a run of some points only, or of more temperatures than a row's).

    python3 -m hoard_bias.report --limits signoff/si_cell.limits.toml --run "..." \
        --title "..." VALUES.csv [VALUES.csv ...] > out.md
"""

from __future__ import annotations

import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from hoard_bias import limits as limits_mod
from hoard_bias import units
from hoard_bias.errors import HoardError
from hoard_bias.limits import Row

COLUMNS = ("row", "where", "value", "unit", "netlist")


class ReportError(Exception):
    """A values or limits file that can't be read, or figures that are not all there; one line."""


@dataclass(frozen=True)
class Figure:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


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
                v = units.spice(rec["value"] or "", f"{p}:{n}")
            except HoardError as e:
                raise ReportError(f"{e} (the value of row {rec['row']!r})") from None
            if not rec["row"] or not rec["where"]:
                raise ReportError(f"{p}:{n}: empty row or where")
            figures.append(Figure(rec["row"], rec["where"], v, rec["unit"] or "", rec["netlist"] or ""))
    if not figures:
        raise ReportError(f"{p}: no figures")
    return figures


def point_of(where: str) -> tuple[str, float | None]:
    """signoff's where, 'typ temp=27.0' or 'typ temp=-40, 3sigma of 40 samples' (more words may follow), as
    (corner, temperature)."""
    words = [w for w in re.split(r"[\s,]+", where) if w]
    if not words or "=" in words[0]:
        raise ReportError(f"where '{where}' does not start with a corner")
    temp = None
    for w in words[1:]:
        key, _, val = w.partition("=")
        if key == "temp":
            try:
                temp = float(val)
            except ValueError:
                raise ReportError(f"where '{where}': temperature '{val}' is not a number") from None
    return words[0], temp


def check_points(figures: list[Figure], lim: limits_mod.Limits, corners: list[str] | None = None,
                 temps: list[float] | None = None) -> None:
    """Every row that has figures has one at each point the limits give it, and none elsewhere: its corners
    times its temperatures, or the run's own `corners` and `temps` where they are given (a run of some points,
    or of more temperatures than the row's, such as make pattern's nine); a row of a layout figure
    (CELL.area_um2) has no points."""
    seen: dict[str, set[tuple[str, float | None]]] = {}
    for f in figures:
        if f.row not in lim.rows:
            raise ReportError(f"row {f.row}: not in the limits files")
        if not lim.rows[f.row].of_layout:
            seen.setdefault(f.row, set()).add(point_of(f.where))
    for row, got in seen.items():
        base = lim.points(lim.rows[row])
        row_corners = list(dict.fromkeys(c for c, _ in base)) if corners is None else corners
        row_temps = list(dict.fromkeys(t for _, t in base)) if temps is None else temps
        want = [(c, t) for c in row_corners for t in row_temps]
        missing = [p for p in want if p not in got]
        extra = sorted(got - set(want), key=str)
        if missing:
            raise ReportError(f"row {row}: figures at {len(want) - len(missing)} of {len(want)} points; missing "
                              + ", ".join(f"{c} {t:g} C" if t is not None else c for c, t in missing))
        if extra:
            raise ReportError(f"row {row}: figures at points the limits do not name: "
                              + ", ".join(f"{c} {t:g} C" if t is not None else c for c, t in extra))


def worst(figures: list[Figure], limit: Row) -> Figure:
    """The figure with the least margin to the row's limits (the first of equals)."""
    if not figures:
        raise ReportError(f"row {limit.name}: no figures")
    return min(figures, key=lambda f: limit.margin(f.value))


def table(figures: list[Figure], rows: dict[str, Row]) -> list[str]:
    """Markdown lines: one line per (row, where), in file order, with every value printed there
    (a bench that prints a figure at several inputs gives several values), and the worst by margin."""
    wheres: dict[str, list[str]] = {}
    cells: dict[tuple[str, str], list[float]] = {}
    for f in figures:
        if f.row not in rows:
            raise ReportError(f"row {f.row}: not in the limits file")
        wheres.setdefault(f.row, [])
        if f.where not in wheres[f.row]:
            wheres[f.row].append(f.where)
        cells.setdefault((f.row, f.where), []).append(f.value)
    lines = ["| row | limit | unit | where | values | worst of the row |", "|---|---|---|---|---|---|"]
    for row, ws in wheres.items():
        lim = rows[row]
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
    ap.add_argument("--corner", action="append", help="the run's corners, in place of the rows' (repeat for more)")
    ap.add_argument("--temp", action="append", type=float, help="the run's temperatures, in place of the rows'")
    ap.add_argument("values", nargs="+")
    a = ap.parse_args(argv)
    try:
        lim = limits_mod.read_all(a.limits)
        figures = [f for v in a.values for f in read_values(v)]
        check_points(figures, lim, a.corner, a.temp)
        lines = [f"### {a.title}", "", a.run if a.run.startswith("Run:") else f"Run: {a.run}", ""] \
            + table(figures, lim.rows)
    except (ReportError, HoardError) as e:
        print(f"report: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
