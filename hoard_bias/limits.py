"""The one reader of limits files: the specification's locked rows (signoff/BLOCK.limits.toml, copied from the
lock) and the rows of a block's own configuration (signoff/BLOCK.toml), as signoff reads them
(`signoff help spec`).

    lim = limits.read("signoff/si_cell.limits.toml")
    lim.row("droop").hi                      # 10.0, in the row's unit, nA
    lim.points(lim.row("offset_mc"))         # [("typ", -40.0), ("typ", 27.0), ..., ("fast", 85.0)]
    both = limits.read_all(["signoff/si_cell.limits.toml", "signoff/si_cell.toml"])

Only [[corner]] and [[spec]] are read; every other table of a configuration is signoff's. A file that is
missing or not TOML, a row without a name or a BENCH.NAME figure, a bound that is not a number, a row named
twice (in one file or across several: none may override another) and a corner without a name or process are
errors, each one HoardError line naming the file. A locked value is kept exactly as the file writes it (a
number is never recomputed here), so a limit derived from it can be held equal to it.
"""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hoard_bias.errors import HoardError, reason


LAYOUT_FIGURES = ("area_um2", "width_um", "height_um")   # signoff's figures of a layout (`signoff help spec`)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    hbt: str
    vdd: float | None
    temp: float | None              # the corner's own temperature, where a row names none


@dataclass(frozen=True)
class Row:
    name: str
    figure: str                     # BENCH.NAME, or CELL.area_um2
    lo: float | None
    hi: float | None
    unit: str
    stretch: bool
    about: str
    temps: tuple[float, ...]        # the row's at.temp; empty: each corner's own temperature
    corners: tuple[str, ...] | None  # the row's corners; None: every corner
    samples: int | None
    statistic: str | None
    source: str                     # the file the row is written in

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]

    @property
    def result(self) -> str:
        return self.figure.split(".", 1)[1]

    @property
    def of_layout(self) -> bool:
        """A figure of the cell's layout (CELL.area_um2, width_um, height_um), measured once, at no corner."""
        return self.result in LAYOUT_FIGURES

    def text(self) -> str:
        """'-200 .. 200', '<= 60', '>= 1' or '(none)'."""
        if self.lo is not None and self.hi is not None:
            return f"{_num(self.lo)} .. {_num(self.hi)}"
        if self.hi is not None:
            return f"<= {_num(self.hi)}"
        if self.lo is not None:
            return f">= {_num(self.lo)}"
        return "(none)"

    def margin(self, value: float) -> float:
        """Distance to the nearer limit, in the row's unit: negative when the value is outside."""
        m = math.inf
        if self.lo is not None:
            m = min(m, value - self.lo)
        if self.hi is not None:
            m = min(m, self.hi - value)
        return m


@dataclass(frozen=True)
class Limits:
    paths: tuple[str, ...]
    corners: tuple[Corner, ...]
    rows: dict[str, Row]

    def row(self, name: str) -> Row:
        r = self.rows.get(name)
        if r is None:
            raise HoardError(f"limits: {', '.join(self.paths)} has no [[spec]] row '{name}'")
        return r

    def corner(self, name: str) -> Corner:
        for c in self.corners:
            if c.name == name:
                return c
        raise HoardError(f"limits: {', '.join(self.paths)} has no [[corner]] '{name}'")

    def points(self, row: Row) -> list[tuple[str, float | None]]:
        """(corner, temperature) of every point at which the row must hold: its corners (all when it names
        none) times its temperatures (each corner's own when it names none; None where the corner has none)."""
        names = [c.name for c in self.corners]
        if not names:
            raise HoardError(f"limits: {', '.join(self.paths)} has no [[corner]]")
        chosen = names if row.corners is None else list(row.corners)
        unknown = [c for c in chosen if c not in names]
        if unknown:
            raise HoardError(f"limits: row '{row.name}' names the corner '{unknown[0]}', which is not a [[corner]]")
        own = {c.name: c.temp for c in self.corners}
        return [(c, t) for c in chosen for t in (row.temps or (own[c],))]


def _num(v: float) -> str:
    return f"{v:.4g}"


def _number(v: object, what: str) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise HoardError(f"{what} is not a number: {v!r}")
    return v


def _load(path: str | Path) -> dict:
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise HoardError(f"limits: {p} can't be read ({reason(e)})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise HoardError(f"limits: {p} is not TOML ({e})") from None


def _corner(c: object, where: str) -> Corner:
    if not isinstance(c, dict) or not isinstance(c.get("name"), str) or not isinstance(c.get("process"), str):
        raise HoardError(f"{where}: a [[corner]] without name or process")
    vdd, temp = c.get("vdd"), c.get("temp")
    return Corner(c["name"], c["process"], str(c.get("res", "typ")), str(c.get("cap", "typ")),
                  str(c.get("hbt", "typ")), None if vdd is None else _number(vdd, f"{where}: corner {c['name']} vdd"),
                  None if temp is None else float(_number(temp, f"{where}: corner {c['name']} temp")))


def _row(s: object, where: str) -> Row:
    if not isinstance(s, dict) or not isinstance(s.get("name"), str) or not s["name"]:
        raise HoardError(f"{where}: a [[spec]] row has no name")
    name = s["name"]
    fig = s.get("figure")
    if not isinstance(fig, str) or "." not in fig or not all(fig.split(".", 1)):
        raise HoardError(f"{where}: row '{name}' has no BENCH.NAME figure")
    lo = None if "min" not in s else _number(s["min"], f"{where}: row '{name}' min")
    hi = None if "max" not in s else _number(s["max"], f"{where}: row '{name}' max")
    at = s.get("at", {})
    temps = at.get("temp", []) if isinstance(at, dict) else None
    if not isinstance(temps, list):
        raise HoardError(f"{where}: row '{name}' has an 'at' that is not a table of lists")
    corners = s.get("corners")
    if corners is not None and (not isinstance(corners, list) or not all(isinstance(c, str) for c in corners)):
        raise HoardError(f"{where}: row '{name}' has corners that are not a list of names")
    samples = s.get("samples")
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 1):
        raise HoardError(f"{where}: row '{name}' has samples that are not a count")
    return Row(name, fig, lo, hi, str(s.get("unit", "")), bool(s.get("stretch", False)), str(s.get("about", "")),
               tuple(float(_number(t, f"{where}: row '{name}' temperature")) for t in temps),
               None if corners is None else tuple(corners), samples,
               None if s.get("statistic") is None else str(s["statistic"]), where)


def read(path: str | Path) -> Limits:
    """The [[corner]] and [[spec]] tables of one file."""
    return read_all([path])


def read_all(paths: list[str | Path]) -> Limits:
    """The rows of several files together (a row in two of them is an error); the corners of the ones that
    have any (two files that both name corners must name the same)."""
    if not paths:
        raise HoardError("limits: no limits file given")
    rows: dict[str, Row] = {}
    corners: tuple[Corner, ...] = ()
    for path in paths:
        data = _load(path)
        where = str(path)
        specs = data.get("spec", [])
        cs = data.get("corner", [])
        if not isinstance(specs, list) or not isinstance(cs, list):
            raise HoardError(f"limits: {where}: [[spec]] and [[corner]] must be arrays of tables")
        here = tuple(_corner(c, where) for c in cs)
        if here:
            if corners and here != corners:
                raise HoardError(f"limits: {where} names other corners than {paths[0]}")
            corners = here
        for s in specs:
            r = _row(s, where)
            if r.name in rows:
                raise HoardError(f"limits: {where}: row '{r.name}' is already in {rows[r.name].source}")
            rows[r.name] = r
    if not rows:
        raise HoardError(f"limits: {', '.join(map(str, paths))} has no [[spec]] rows")
    return Limits(tuple(map(str, paths)), corners, rows)
