"""Lookup in the gm/ID tables that `hoard-bias gmid` writes (build/gmid/DEVICE_CORNER.csv), for `size`.

    t = lookup.table("build/gmid", "sg13_lv_nmos", "typ")
    t.value("gm_id", temp=27, l_um=1, vsb=0, vds=0.6, vgs=0.55)      # one quantity at a bias
    t.vgs_at("gm_id", 15, temp=27, l_um=1, vsb=0, vds=0.6)           # the vgs that gives gm/ID = 15

Interpolation is linear in temperature, vsb, vds and vgs and linear in log(L) between the tabled lengths;
a point on the grid gives the tabled value itself. Nothing is extrapolated: a bias, length or temperature
outside the table is an error, and so is a value that the table leaves undefined (gm/ID and gds/ID at
vds = 0). A table that is missing, garbled or not a complete grid fails to load with one line.

Each quantity is held as a numpy array on the table's grid, indexed (temp, L, vsb, vds, vgs). A lookup finds
its two neighbours on each axis by bisection and adds their weighted values in the grid's order (vgs fastest),
each weight the product of its axes' fractions, so a figure is the same to the last bit as a sum taken point by
point; vgs_at() takes the whole vgs axis at once, one weighted row of the grid for each neighbour on the other
four axes.
"""

from __future__ import annotations

import bisect
import hashlib
import math
import zipfile
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np

from hoard_bias.errors import HoardError
from hoard_bias.gmid import COLUMNS, table_path

AXES = ("temp_c", "l_um", "vsb_v", "vds_v", "vgs_v")
QUANTITIES = tuple(c for c, _ in COLUMNS if c not in AXES)
# ratios to the drain current, undefined where the device draws none
MAY_BE_NAN = ("gm_id", "gds_id", "ft_hz", "gamma", "fknee_hz")  # nan where the device draws no drain current
_TITLE = "# hoard-bias gmid table: "
_EXACT = 1e-9


@dataclass
class Table:
    path: Path
    device: str
    corner: str
    header: list[str]
    axes: dict[str, list[float]]       # each axis's grid values, rising
    data: dict[str, np.ndarray]        # each quantity on the grid, shape (temp, L, vsb, vds, vgs)

    def _bracket(self, name: str, x: float) -> list[tuple[int, float]]:
        """The grid points of one axis around x, each with its weight: one point of weight 1 where x is on the
        grid (within _EXACT), else its two neighbours (in log(L) for the length)."""
        a = self.axes[name]
        j = bisect.bisect_left(a, x)
        for i in (j - 1, j):
            if 0 <= i < len(a) and abs(a[i] - x) <= _EXACT * max(1.0, abs(a[i])):
                return [(i, 1.0)]
        if not a[0] < x < a[-1]:
            raise HoardError(f"{self.path.name}: {name} = {x:g} is outside the table "
                             f"({a[0]:g} to {a[-1]:g})")
        i = j - 1          # the greatest grid value below x
        if name == "l_um":
            f = (math.log(x) - math.log(a[i])) / (math.log(a[i + 1]) - math.log(a[i]))
        else:
            f = (x - a[i]) / (a[i + 1] - a[i])
        return [(i, 1.0 - f), (i + 1, f)]

    def _check_quantity(self, q: str) -> None:
        if q not in self.data:
            raise HoardError(f"unknown table quantity '{q}' (known: {', '.join(QUANTITIES)})")

    def _undefined(self, q: str, temp: float, l_um: float, vsb: float, vds: float, vgs: float) -> HoardError:
        return HoardError(f"{self.path.name}: {q} is not defined at temp {temp:g} C, L {l_um:g} um, "
                          f"vsb {vsb:g} V, vds {vds:g} V, vgs {vgs:g} V (no drain current)")

    def value(self, q: str, *, temp: float, l_um: float, vsb: float, vds: float, vgs: float) -> float:
        self._check_quantity(q)
        where = dict(temp_c=temp, l_um=l_um, vsb_v=vsb, vds_v=vds, vgs_v=vgs)
        brackets = [self._bracket(name, where[name]) for name in AXES]
        a = self.data[q]
        total = 0.0
        for combo in product(*brackets):
            w = math.prod(f for _, f in combo)
            if w == 0.0:
                continue
            v = float(a[tuple(i for i, _ in combo)])
            if math.isnan(v):
                raise self._undefined(q, temp, l_um, vsb, vds, vgs)
            total += w * v
        return total

    def along_vgs(self, q: str, *, temp: float, l_um: float, vsb: float, vds: float) -> np.ndarray:
        """q at every vgs of the grid, interpolated on the other four axes: value() at each grid vgs, in one
        pass (the same weights, added in the same order)."""
        self._check_quantity(q)
        where = dict(temp_c=temp, l_um=l_um, vsb_v=vsb, vds_v=vds)
        brackets = [self._bracket(name, where[name]) for name in AXES[:-1]]
        a = self.data[q]
        total = np.zeros(len(self.axes["vgs_v"]))
        for combo in product(*brackets):
            w = math.prod(f for _, f in combo)
            if w == 0.0:
                continue
            total += w * a[tuple(i for i, _ in combo)]
        nan = np.flatnonzero(np.isnan(total))
        if nan.size:
            raise self._undefined(q, temp, l_um, vsb, vds, self.axes["vgs_v"][nan[0]])
        return total

    def vgs_at(self, q: str, target: float, *, temp: float, l_um: float, vsb: float, vds: float) -> float:
        """The vgs at which q equals target, with the interpolation of value(); where q crosses the
        target more than once along vgs, the crossing at the greatest vgs."""
        g = self.axes["vgs_v"]
        c = (self.along_vgs(q, temp=temp, l_um=l_um, vsb=vsb, vds=vds) - target).tolist()
        for i in range(len(g) - 1, 0, -1):
            if c[i] == 0.0:
                return g[i]
            if (c[i - 1] < 0.0) != (c[i] < 0.0):
                return g[i - 1] + (g[i] - g[i - 1]) * c[i - 1] / (c[i - 1] - c[i])
        if c[0] == 0.0:
            return g[0]
        raise HoardError(f"{self.path.name}: {q} = {target:g} is not reached for vgs {g[0]:g} to {g[-1]:g} V "
                         f"at temp {temp:g} C, L {l_um:g} um, vsb {vsb:g} V, vds {vds:g} V")


def _line_error(p: Path, body: list[str]) -> HoardError:
    """The one-line error for data lines that numpy could not read: the first line with a wrong count of
    fields or a field that is not a number."""
    n = len(COLUMNS)
    for k, ln in enumerate(body[1:], start=2):
        fields = ln.split(",")
        if len(fields) != n:
            return HoardError(f"{p}: data line {k} has {len(fields)} fields, expected {n}")
        try:
            [float(f) for f in fields]
        except ValueError:
            return HoardError(f"{p}: data line {k} holds a field that is not a number")
    return HoardError(f"{p}: its data lines can't be read as numbers")


def _parse(p: Path, text: str) -> tuple[list[str], np.ndarray]:
    """The table's header lines and its data lines as an array, one row a line; garbled text fails."""
    lines = text.splitlines()
    head = [ln for ln in lines if ln.startswith("#")]
    body = [ln for ln in lines if ln.strip() and not ln.startswith("#")]
    _title(p, head)
    names = [c for c, _ in COLUMNS]
    if not body or body[0].split(",") != names:
        raise HoardError(f"{p}: column line is not '{','.join(names)}'")
    if len(body) == 1:
        raise HoardError(f"{p}: no data lines")
    try:
        rows = np.loadtxt(body[1:], delimiter=",", comments=None, dtype=np.float64, ndmin=2)
    except ValueError:
        raise _line_error(p, body) from None
    if rows.shape[1] != len(names):
        raise _line_error(p, body)
    return head, rows


def _title(p: Path, head: list[str]) -> tuple[str, str]:
    """The device and corner that the table's first line names."""
    if not head or not head[0].startswith(_TITLE) or " at corner " not in head[0]:
        raise HoardError(f"{p}: not a hoard-bias gmid table (no '{_TITLE.strip()}' line)")
    device, _, rest = head[0][len(_TITLE):].partition(" at corner ")
    return device, (rest.split()[0] if rest.split() else "")


def _table(p: Path, head: list[str], rows: np.ndarray) -> Table:
    """The table from its parsed lines: every number finite (nan only in MAY_BE_NAN), a complete grid in the
    grid's order (temp slowest, vgs fastest, each axis rising)."""
    device, corner = _title(p, head)
    names = [c for c, _ in COLUMNS]
    nan_ok = [names.index(c) for c in MAY_BE_NAN]
    bad = ~np.isfinite(rows)
    bad[:, nan_ok] &= ~np.isnan(rows[:, nan_ok])
    if bad.any():
        r, c = np.argwhere(bad)[0]
        raise HoardError(f"{p}: data line {r + 2}: {names[c]} = {rows[r, c]} is not a finite number")
    axes = {name: np.unique(rows[:, i]).tolist() for i, name in enumerate(AXES)}
    shape = tuple(len(axes[a]) for a in AXES)
    n = math.prod(shape)
    if n != len(rows):
        raise HoardError(f"{p}: {len(rows)} data lines do not fill the grid of {n} points")
    grid = np.stack([np.asarray(axes[a])[ix].ravel() for a, ix in zip(AXES, np.indices(shape))], axis=1)
    off = np.flatnonzero((rows[:, :len(AXES)] != grid).any(axis=1))
    if off.size:
        raise HoardError(f"{p}: data line {off[0] + 2} is out of the grid's order (temp, L, vsb, vds, vgs)")
    data = {q: np.ascontiguousarray(rows[:, names.index(q)].reshape(shape)) for q in QUANTITIES}
    return Table(path=p, device=device, corner=corner, header=head, axes=axes, data=data)


def arrays_path(csv: Path) -> Path:
    """Where `hoard-bias gmid` keeps a table's parsed lines beside it: DEVICE_CORNER.npz."""
    return csv.with_suffix(".npz")


def write_arrays(dest: Path, csv: Path, text: str) -> None:
    """Writes the table text's parsed lines to dest (a .npz file), keyed by the text's SHA-256, for load() to
    read in place of parsing the text again; the text is checked as load() checks it."""
    head, rows = _parse(csv, text)
    _table(csv, head, rows)
    with open(dest, "wb") as f:
        np.savez(f, sha256=np.array(hashlib.sha256(text.encode()).hexdigest()), head=np.array(head), rows=rows)


def _arrays(csv: Path, key: str) -> tuple[list[str], np.ndarray] | None:
    """The parsed lines kept beside the table, if they were made from this very text; else None."""
    try:
        with np.load(arrays_path(csv), allow_pickle=False) as z:
            if str(z["sha256"]) != key:
                return None
            head, rows = [str(h) for h in z["head"]], z["rows"]
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile):
        return None  # none, or not readable: the text is parsed
    if rows.dtype != np.float64 or rows.ndim != 2 or rows.shape[1] != len(COLUMNS):
        return None
    return head, rows


def load(path: str | Path) -> Table:
    """The table in the file; its parsed lines come from the .npz beside it when that was made from the same
    text (same SHA-256), else from the text, and are checked the same way in both cases."""
    p = Path(path)
    try:
        raw = p.read_bytes()
    except OSError as e:
        raise HoardError(f"gm/ID table {p} can't be read ({e.strerror})") from None
    parsed = _arrays(p, hashlib.sha256(raw).hexdigest())
    if parsed is None:
        try:
            text = raw.decode()
        except UnicodeDecodeError:
            raise HoardError(f"{p}: not a hoard-bias gmid table (not text)") from None
        parsed = _parse(p, text)
    return _table(p, *parsed)


def table(out: str | Path, device: str, corner: str) -> Table:
    p = table_path(out, device, corner)
    if not p.is_file():
        raise HoardError(f"no gm/ID table {p}: run hoard-bias gmid --dev {device} --corners {corner} first")
    t = load(p)
    if (t.device, t.corner) != (device, corner):
        raise HoardError(f"{p} holds {t.device} at {t.corner}, not {device} at {corner}")
    return t
