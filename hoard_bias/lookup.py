"""Lookup in the gm/ID tables that `hoard-bias gmid` writes (build/gmid/DEVICE_CORNER.csv), for `size`.

    t = lookup.table("build/gmid", "sg13_lv_nmos", "typ")
    t.value("gm_id", temp=27, l_um=1, vsb=0, vds=0.6, vgs=0.55)      # one quantity at a bias
    t.vgs_at("gm_id", 15, temp=27, l_um=1, vsb=0, vds=0.6)           # the vgs that gives gm/ID = 15

Interpolation is linear in temperature, vsb, vds and vgs and linear in log(L) between the tabled lengths;
a point on the grid gives the tabled value itself. Nothing is extrapolated: a bias, length or temperature
outside the table is an error, and so is a value that the table leaves undefined (gm/ID and gds/ID at
vds = 0). A table that is missing, garbled or not a complete grid fails to load with one line.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from itertools import product
from pathlib import Path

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
    axes: dict[str, list[float]]
    data: dict[str, list[float]]  # each quantity, flat, in the file's row order (vgs fastest)

    def _index(self, idx: tuple[int, ...]) -> int:
        k = 0
        for name, i in zip(AXES, idx):
            k = k * len(self.axes[name]) + i
        return k

    def _bracket(self, name: str, x: float) -> list[tuple[int, float]]:
        a = self.axes[name]
        for i, v in enumerate(a):
            if abs(v - x) <= _EXACT * max(1.0, abs(v)):
                return [(i, 1.0)]
        if not a[0] < x < a[-1]:
            raise HoardError(f"{self.path.name}: {name} = {x:g} is outside the table "
                             f"({a[0]:g} to {a[-1]:g})")
        i = max(k for k in range(len(a) - 1) if a[k] < x)
        if name == "l_um":
            f = (math.log(x) - math.log(a[i])) / (math.log(a[i + 1]) - math.log(a[i]))
        else:
            f = (x - a[i]) / (a[i + 1] - a[i])
        return [(i, 1.0 - f), (i + 1, f)]

    def _check_quantity(self, q: str) -> None:
        if q not in self.data:
            raise HoardError(f"unknown table quantity '{q}' (known: {', '.join(QUANTITIES)})")

    def value(self, q: str, *, temp: float, l_um: float, vsb: float, vds: float, vgs: float) -> float:
        self._check_quantity(q)
        where = dict(temp_c=temp, l_um=l_um, vsb_v=vsb, vds_v=vds, vgs_v=vgs)
        brackets = [self._bracket(name, where[name]) for name in AXES]
        total = 0.0
        for combo in product(*brackets):
            w = math.prod(f for _, f in combo)
            if w == 0.0:
                continue
            v = self.data[q][self._index(tuple(i for i, _ in combo))]
            if math.isnan(v):
                raise HoardError(f"{self.path.name}: {q} is not defined at temp {temp:g} C, L {l_um:g} um, "
                                 f"vsb {vsb:g} V, vds {vds:g} V, vgs {vgs:g} V (no drain current)")
            total += w * v
        return total

    def vgs_at(self, q: str, target: float, *, temp: float, l_um: float, vsb: float, vds: float) -> float:
        """The vgs at which q equals target, with the interpolation of value(); where q crosses the
        target more than once along vgs, the crossing at the greatest vgs."""
        self._check_quantity(q)
        g = self.axes["vgs_v"]
        c = [self.value(q, temp=temp, l_um=l_um, vsb=vsb, vds=vds, vgs=x) - target for x in g]
        for i in range(len(g) - 1, 0, -1):
            if c[i] == 0.0:
                return g[i]
            if (c[i - 1] < 0.0) != (c[i] < 0.0):
                return g[i - 1] + (g[i] - g[i - 1]) * c[i - 1] / (c[i - 1] - c[i])
        if c[0] == 0.0:
            return g[0]
        raise HoardError(f"{self.path.name}: {q} = {target:g} is not reached for vgs {g[0]:g} to {g[-1]:g} V "
                         f"at temp {temp:g} C, L {l_um:g} um, vsb {vsb:g} V, vds {vds:g} V")


def load(path: str | Path) -> Table:
    p = Path(path)
    try:
        lines = p.read_text().splitlines()
    except OSError as e:
        raise HoardError(f"gm/ID table {p} can't be read ({e.strerror})") from None
    head = [ln for ln in lines if ln.startswith("#")]
    body = [ln for ln in lines if ln.strip() and not ln.startswith("#")]
    if not head or not head[0].startswith(_TITLE) or " at corner " not in head[0]:
        raise HoardError(f"{p}: not a hoard-bias gmid table (no '{_TITLE.strip()}' line)")
    device, _, rest = head[0][len(_TITLE):].partition(" at corner ")
    corner = rest.split()[0] if rest.split() else ""
    names = [c for c, _ in COLUMNS]
    if not body or body[0].split(",") != names:
        raise HoardError(f"{p}: column line is not '{','.join(names)}'")
    rows = []
    for k, ln in enumerate(body[1:], start=2):
        fields = ln.split(",")
        if len(fields) != len(names):
            raise HoardError(f"{p}: data line {k} has {len(fields)} fields, expected {len(names)}")
        try:
            vals = [float(f) for f in fields]
        except ValueError:
            raise HoardError(f"{p}: data line {k} holds a field that is not a number") from None
        for name, v in zip(names, vals):
            if not math.isfinite(v) and not (math.isnan(v) and name in MAY_BE_NAN):
                raise HoardError(f"{p}: data line {k}: {name} = {v} is not a finite number")
        rows.append(vals)
    if not rows:
        raise HoardError(f"{p}: no data lines")
    axes = {name: sorted({r[i] for r in rows}) for i, name in enumerate(AXES)}
    n = math.prod(len(a) for a in axes.values())
    if n != len(rows):
        raise HoardError(f"{p}: {len(rows)} data lines do not fill the grid of {n} points")
    for k, (r, idx) in enumerate(zip(rows, product(*(range(len(axes[a])) for a in AXES))), start=2):
        if any(r[i] != axes[a][j] for i, (a, j) in enumerate(zip(AXES, idx))):
            raise HoardError(f"{p}: data line {k} is out of the grid's order (temp, L, vsb, vds, vgs)")
    data = {q: [r[names.index(q)] for r in rows] for q in QUANTITIES}
    return Table(path=p, device=device, corner=corner, header=head, axes=axes, data=data)


def table(out: str | Path, device: str, corner: str) -> Table:
    p = table_path(out, device, corner)
    if not p.is_file():
        raise HoardError(f"no gm/ID table {p}: run hoard-bias gmid --dev {device} --corners {corner} first")
    t = load(p)
    if (t.device, t.corner) != (device, corner):
        raise HoardError(f"{p} holds {t.device} at {t.corner}, not {device} at {corner}")
    return t
