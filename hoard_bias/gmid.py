"""`hoard-bias gmid`: device tables of the kit's transistors over corners and temperatures
("hoard-bias: architecture", section 3, The tool; section 4, Simulation layer).

One ngspice process per device and corner. It loads the corner's three libraries once and, for every
length (alterparam and reset), temperature (option temp) and source-bulk voltage (alter), runs one nested
DC sweep of VGS inside VDS, each written by wrdata to its own file. Stored per point: id/W, gm/ID,
gds/ID, ft = gm / (2 pi cgg), cgg/W, the gate current per gate area (design review DR1), vth and vdsat,
taken from the PSP model's operating-point values at every sweep point and from the sources' currents.

    hoard-bias gmid --dev sg13_lv_nmos,sg13_lv_pmos --corners typ,slow,fast [--temps -40,27,85]
                    [--grid ci|full] [-j N] [--out build/gmid]

writes OUT/DEVICE_CORNER.csv (a header naming the command, the kit and the run, then one row per point)
and OUT/DEVICE_CORNER.png (gm/ID against ID/W and ft against gm/ID, a line for each length). Each
file is written to a temporary name and renamed only when every run and every table is complete; the
sweeps run in OUT/runs.new and replace OUT/runs in the same step, so a failed or stopped run leaves
the tables and sweeps of the last good one as they were (hoard_bias/files.py).
A pmos is tabled as magnitudes from its source: vgs = V(S) - V(G), vds = V(S) - V(D), vsb = V(B) - V(S),
and its drain current, vth and vdsat are positive where it conducts.
"""

from __future__ import annotations

import argparse
import hashlib
import math
import os
import shutil
import sys
import textwrap
import time
from dataclasses import dataclass
from pathlib import Path

from hoard_bias import __version__
from hoard_bias import corners as corners_mod
from hoard_bias import deckhead, files, ngspice, provenance, repo, signals, units
from hoard_bias.errors import HoardError, reason

W_UM = 5.0  # width of the tabled transistor, one finger
NG = 1


@dataclass(frozen=True)
class Grid:
    name: str
    lengths_um: tuple[float, ...]
    vgs_step: float
    vds_step: float
    vsb: tuple[float, ...]
    vmax: float = 1.2

    @staticmethod
    def _axis(step: float, vmax: float) -> list[float]:
        n = round(vmax / step)
        return [round(i * step, 9) for i in range(n + 1)]

    def vgs(self) -> list[float]:
        return self._axis(self.vgs_step, self.vmax)

    def vds(self) -> list[float]:
        return self._axis(self.vds_step, self.vmax)

    def points_per_sweep(self) -> int:
        return len(self.vgs()) * len(self.vds())

    def text(self) -> str:
        return (f"l_um = {' '.join(_num(x) for x in self.lengths_um)}; "
                f"vgs_v 0 to {_num(self.vmax)} in steps of {_num(self.vgs_step)}; "
                f"vds_v 0 to {_num(self.vmax)} in steps of {_num(self.vds_step)}; "
                f"vsb_v {' '.join(_num(x) for x in self.vsb)}")


GRIDS = {
    "full": Grid("full", (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0),
                 0.025, 0.05, (0.0, 0.2, 0.4)),
    "ci": Grid("ci", (0.13, 0.25, 0.5, 1.0, 2.0, 3.0, 5.0, 10.0), 0.05, 0.1, (0.0, 0.2, 0.4)),
}

# device -> polarity (+1 nmos, -1 pmos); each is a subcircuit of cornerMOSlv.lib's models around a
# PSP device N<name>, whose operating-point values the sweep saves.
DEVICES = {"sg13_lv_nmos": +1, "sg13_lv_pmos": -1}

# The table's columns and units, in order.
COLUMNS = (
    ("temp_c", "C"), ("l_um", "um"), ("vsb_v", "V"), ("vds_v", "V"), ("vgs_v", "V"),
    ("id_per_w", "A/um"), ("gm_id", "1/V"), ("gds_id", "1/V"), ("ft_hz", "Hz"),
    ("cgg_per_w", "F/um"), ("ig_per_area", "A/um2"), ("vth_v", "V"), ("vdsat_v", "V"),
    ("gamma", "1"), ("fknee_hz", "Hz"),
)
# PSP's cgg is the intrinsic gate capacitance; cgsol and cgdol are the gate's overlap and fringe
# capacitances to source and drain, which the table's cgg includes (the gate's whole capacitance: what
# an AC run sees at the gate, and what ft needs).
# sid is PSP's white noise density of the drain current (A^2/Hz) and fknee the frequency above which it
# exceeds the flicker noise: the table keeps gamma = sid / (4 k T gm) and fknee, from which the sizing builds a
# device's drain current noise, 4 k T gamma gm (1 + fknee / f).
OPVARS = ("gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss", "sid", "fknee")
K_BOLTZMANN = 1.380649e-23
PLOT_FLOOR = 1e-11  # A/um: the plots start here


def _num(x: float) -> str:
    return f"{x:g}"


def opvar(device: str, name: str) -> str:
    return f"@n.xm.n{device}[{name}]"


def vectors(device: str) -> list[str]:
    """The vectors each sweep writes, after wrdata's scale column."""
    return ["v(g)", "v(d)", "i(vd)", "i(vg)"] + [opvar(device, v) for v in OPVARS]


def sweep_file(ti: int, li: int, bi: int) -> str:
    return f"t{ti}_l{li}_b{bi}.txt"


def deck(device: str, corner: str, grid: Grid, temps: list[float]) -> tuple[str, list[str]]:
    """The deck of one device at one corner, and the files it writes."""
    pol = DEVICES[device]
    vec = " ".join(vectors(device))
    vmax = pol * grid.vmax
    lines = [*deckhead.head(f"hoard-bias gmid: {device} at corner {corner}, grid {grid.name}", corner),
             f".param lx={_num(grid.lengths_um[0])}u",
             "vg g 0 0", "vd d 0 0", "vb b 0 0",
             f"xm d g 0 b {device} w={_num(W_UM)}u l={{lx}} ng={NG}",
             ".control",
             ngspice.THREADS_LINE,
             "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    outputs = []
    for li, length in enumerate(grid.lengths_um):
        lines += [f"alterparam lx={_num(length)}u", "reset"]
        for ti, temp in enumerate(temps):
            lines.append(f"option temp={_num(temp)}")
            for bi, vsb in enumerate(grid.vsb):
                # the bulk sits vsb below an nmos source and vsb above a pmos source
                lines.append(f"alter vb dc={_num(-pol * vsb)}")
                lines.append(f"save {vec}")
                lines.append(f"dc vg 0 {_num(vmax)} {_num(pol * grid.vgs_step)} "
                             f"vd 0 {_num(vmax)} {_num(pol * grid.vds_step)}")
                name = sweep_file(ti, li, bi)
                lines.append(f"wrdata {name} {vec}")
                lines.append("destroy all")
                outputs.append(name)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", outputs


def parse_sweep(path: Path, device: str, grid: Grid) -> list[list[float]]:
    """Rows of one wrdata file, each [vgs, vds, id, ig, gm, gds, cgg, vth, vdss, sid, fknee] (cgg with the overlaps),
    with the voltages and currents as magnitudes from the source (times the polarity); the file must
    hold the whole sweep in order, every value a finite number."""
    pol = DEVICES[device]
    want = ["v-sweep"] + vectors(device)
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise HoardError(f"{path}: can't read ({e.strerror})") from e
    if not lines or lines[0].split() != want:
        raise HoardError(f"{path}: header is not '{' '.join(want)}'")
    vgs, vds = grid.vgs(), grid.vds()
    body = [ln for ln in lines[1:] if ln.strip()]
    if len(body) != len(vgs) * len(vds):
        raise HoardError(f"{path}: {len(body)} rows, expected {len(vgs) * len(vds)}")
    rows = []
    for k, ln in enumerate(body):
        fields = ln.split()
        if len(fields) != len(want):
            raise HoardError(f"{path}: row {k + 1} has {len(fields)} fields, expected {len(want)}")
        try:
            vals = [float(f) for f in fields]
        except ValueError as e:
            raise HoardError(f"{path}: row {k + 1}: {e}") from e
        if not all(math.isfinite(v) for v in vals):
            raise HoardError(f"{path}: row {k + 1} holds a value that is not finite")
        _, v_g, v_d, i_d, i_g, gm, gds, cgg_i, cgsol, cgdol, vth, vdss, sid, fknee = vals
        eg, ed = vgs[k % len(vgs)], vds[k // len(vgs)]
        if abs(pol * v_g - eg) > 1e-6 or abs(pol * v_d - ed) > 1e-6:
            raise HoardError(f"{path}: row {k + 1} is at vgs {pol * v_g:g}, vds {pol * v_d:g}, "
                             f"expected {eg:g}, {ed:g}")
        # source currents flow into the source's + node: a conducting nmos draws i(vd) < 0
        rows.append([eg, ed, -pol * i_d, -pol * i_g, gm, gds, cgg_i + cgsol + cgdol, vth, vdss, sid, fknee])
    return rows


def table_rows(raw: dict[tuple[int, int, int], list[list[float]]], grid: Grid,
               temps: list[float]) -> list[tuple[float, ...]]:
    """The table's rows in the order temp, length, vsb, vds, vgs (vgs fastest)."""
    out = []
    for ti, temp in enumerate(temps):
        for li, length in enumerate(grid.lengths_um):
            for bi, vsb in enumerate(grid.vsb):
                for vgs, vds, i_d, i_g, gm, gds, cgg, vth, vdss, sid, fknee in raw[(ti, li, bi)]:
                    conducts = vds > 0 and i_d > 0
                    noisy = conducts and gm > 0
                    out.append((
                        temp, length, vsb, vds, vgs,
                        i_d / W_UM,
                        gm / i_d if conducts else math.nan,
                        gds / i_d if conducts else math.nan,
                        gm / (2 * math.pi * cgg) if conducts and cgg > 0 else math.nan,
                        cgg / W_UM,
                        i_g / (W_UM * length),
                        vth, vdss,
                        sid / (4 * K_BOLTZMANN * (temp + 273.15) * gm) if noisy else math.nan,
                        fknee if noisy else math.nan,
                    ))
    return out


@dataclass(frozen=True)
class RunInfo:
    command: str
    stamp: str
    commit: str
    simulator: str
    kit: str

    def version_text(self) -> str:
        return f"{__version__} at commit {self.commit}"


def kit_text(kit: Path) -> str:
    models = kit / "libs.tech" / "ngspice" / "models"
    files = [models / "cornerMOSlv.lib", models / "sg13g2_moslv_mod.lib",
             models / "sg13g2_moslv_parm.lib", kit / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"]
    h = hashlib.sha256()
    for f in files:
        try:
            h.update(f.read_bytes())
        except OSError as e:
            raise HoardError(f"the kit's model file {f} can't be read ({e.strerror})") from e
    return (f"{ngspice.KIT} at {kit}; sha256 of cornerMOSlv.lib, sg13g2_moslv_mod.lib, "
            f"sg13g2_moslv_parm.lib and psp103.osdi: {h.hexdigest()[:16]}")


def header(device: str, corner: str, grid: Grid, temps: list[float], info: RunInfo) -> list[str]:
    secs = ", ".join(f"{lib} {sec}" for lib, sec in corners_mod.sections(corner).items())
    cols = ", ".join(f"{c} [{u}]" for c, u in COLUMNS)
    pmos = ("; as magnitudes from the source: vgs = V(S) - V(G), vds = V(S) - V(D), vsb = V(B) - V(S)"
            if DEVICES[device] < 0 else "; vsb = V(S) - V(B)")
    return [
        f"# hoard-bias gmid table: {device} at corner {corner} ({secs})",
        f"# command: {info.command}",
        f"# run: hoard-bias {info.version_text()}, {info.stamp}; {info.simulator}, "
        f"one ngspice process for this device and corner",
        f"# kit: {info.kit}",
        f"# device: one {device}, w = {_num(W_UM)} um, ng = {NG}, source at 0 V{pmos}",
        f"# grid {grid.name}: {grid.text()}; temp_c {' '.join(_num(t) for t in temps)}",
        f"# columns: {cols}",
        "# id_per_w is the drain current; ig_per_area the gate current over W*L, positive into an nmos gate"
        " and out of a pmos gate; gm_id, gds_id and ft_hz are nan where the device draws no drain current"
        " (vds_v = 0); cgg_per_w is the whole gate capacitance, PSP's intrinsic cgg plus the overlaps cgsol"
        " and cgdol; ft_hz = gm / (2 pi cgg); vth_v and vdsat_v are the PSP model's vth and vdss; gamma is the"
        " PSP model's white drain current noise sid over 4 k T gm and fknee_hz its flicker knee fknee (the drain"
        " current noise is 4 k T gamma gm (1 + fknee / f)), both nan where gm_id is",
    ]


def csv_text(device: str, corner: str, grid: Grid, temps: list[float], info: RunInfo,
             rows: list[tuple[float, ...]]) -> str:
    out = header(device, corner, grid, temps, info)
    out.append(",".join(c for c, _ in COLUMNS))
    for r in rows:
        out.append(",".join("nan" if math.isnan(v) else f"{v + 0.0:.7g}" for v in r))
    return "\n".join(out) + "\n"


def plot_temp(temps: list[float]) -> float:
    """The temperature the plots show: the one nearest 27 C, the colder of two as near."""
    return min(temps, key=lambda t: (abs(t - 27), t))


LINE_STYLES = ("-", "--", "-.", ":")


def length_styles(n: int) -> list[tuple[tuple[float, float, float, float], str]]:
    """A colour and a line style for each of n lengths, shortest first: colours run along viridis
    (short L dark, long L light; its yellow end, hard to see on white, left out), line styles cycle
    through four, so neighbours differ in both and no two lengths share a colour."""
    from matplotlib import colormaps

    cmap = colormaps["viridis"]
    return [(cmap(0.85 * k / max(n - 1, 1)), LINE_STYLES[k % len(LINE_STYLES)]) for k in range(n)]


def plot_points(grid: Grid, temps: list[float], rows: list[tuple[float, ...]]
                ) -> tuple[float, float, dict[float, list[tuple[float, float, float]]]]:
    """What the figure shows: the temperature (see `plot_temp`), the VDS (the grid's nearest 0.6 V) and,
    for each length, the points (ID/W in uA/um, gm/ID, ft) at that temperature and VDS, VSB = 0, with
    gm/ID a number and ID/W from PLOT_FLOOR up, in the rows' order."""
    temp = plot_temp(temps)
    vds = min(grid.vds(), key=lambda v: abs(v - 0.6))
    lines: dict[float, list[tuple[float, float, float]]] = {length: [] for length in grid.lengths_um}
    for r in rows:
        if r[0] == temp and r[2] == 0.0 and r[3] == vds and r[1] in lines and not math.isnan(r[6]) \
                and r[5] >= PLOT_FLOOR:
            lines[r[1]].append((r[5] * 1e6, r[6], r[8]))
    return temp, vds, lines


# The figure's layout, fixed (a layout engine measures every tick label before each save, which cost
# more than the drawing): the panels' edges as fractions of the figure, the legend to their right, the
# title above, the run's line along the foot. Set for the figure's size and fonts below; the labels
# of both panels fit inside it for any table (ID/W 1e-5 to 1e3 uA/um, ft 1e4 to 1e12 Hz) and a run's
# line of up to three lines (tests/test_gmid.py).
FIG_SIZE = (12.5, 5.4)  # inches
FIG_DPI = 90
FIG_EDGES = dict(left=0.055, right=0.84, bottom=0.19, top=0.855, wspace=0.2)


class Plotter:
    """The figure of a run's tables (all on one grid), made once and drawn again for each table: its
    panels, labels, legend and a line pair for each length stay; each table sets the lines' points,
    the free axis of each panel (ID/W, ft), the title and the run's line. A matplotlib Figure on the
    Agg canvas, outside pyplot (nothing to close). Drawn again, it is the figure a fresh Plotter draws
    for the same table (tests/test_gmid.py holds the PNG's bytes equal)."""

    def __init__(self, grid: Grid):
        try:
            from matplotlib.backends.backend_agg import FigureCanvasAgg
            from matplotlib.figure import Figure
        except ImportError as e:
            raise HoardError(f"the plots need matplotlib, which can't be imported ({e})") from None
        self.grid = grid
        fig = self.fig = Figure(figsize=FIG_SIZE, dpi=FIG_DPI)
        FigureCanvasAgg(fig)
        fig.subplots_adjust(**FIG_EDGES)
        ax1, ax2 = self.axes = fig.subplots(1, 2)
        self.lines = {}
        for length, (colour, style) in zip(grid.lengths_um, length_styles(len(grid.lengths_um))):
            kw = dict(color=colour, linestyle=style, linewidth=1.6)
            self.lines[length] = (ax1.plot([], [], label=f"L = {_num(length)} um", **kw)[0],
                                  ax2.plot([], [], **kw)[0])
        ax1.set_xscale("log")
        ax1.set_xlabel("ID/W [uA/um]")
        ax1.set_ylabel("gm/ID [1/V]")
        ax2.set_yscale("log")
        ax2.set_xlabel("gm/ID [1/V]")
        ax2.set_ylabel("ft = gm / (2 pi cgg) [Hz]")
        for ax in (ax1, ax2):
            ax.grid(True, which="both", alpha=0.3)
        ax1.set_ylim(0, 40)
        ax2.set_xlim(0, 40)
        fig.legend(*ax1.get_legend_handles_labels(), loc="center right", fontsize=9, handlelength=3,
                   title="length", title_fontsize=9, frameon=False)
        self.title = fig.suptitle("")
        self.run_line = fig.text(0.01, 0.015, "", fontsize=8, va="bottom")

    def draw(self, device: str, corner: str, temps: list[float], rows: list[tuple[float, ...]],
             info: RunInfo):
        """The figure for one table (see `figure`)."""
        temp, vds, points = plot_points(self.grid, temps, rows)
        for length, (left, right) in self.lines.items():
            pts = points[length]
            idw = [p[0] for p in pts]  # uA/um
            gmid = [p[1] for p in pts]
            ft = [p[2] for p in pts]
            left.set_data(idw, gmid)
            right.set_data(gmid, ft)
        for ax in self.axes:
            ax.relim()
            ax.autoscale_view()  # the free axis only: gm/ID's stays at 0 to 40 in both panels
        self.title.set_text(f"{device}, corner {corner}, {_num(temp)} C, |VDS| = {_num(vds)} V, VSB = 0, "
                            f"W = {_num(W_UM)} um, ID/W from {PLOT_FLOOR * 1e6:g} uA/um")
        self.run_line.set_text(textwrap.fill(f"run: {info.command}; hoard-bias {info.version_text()}, "
                                             f"{info.stamp}", 150))
        return self.fig

    def save(self, path: Path, device: str, corner: str, temps: list[float], rows: list[tuple[float, ...]],
             info: RunInfo) -> None:
        """The figure for one table as a PNG, at FIG_DPI, the whole figure (no bounding box trimmed)."""
        self.draw(device, corner, temps, rows, info).savefig(path, format="png", dpi=FIG_DPI)


def figure(device: str, corner: str, grid: Grid, temps: list[float], rows: list[tuple[float, ...]],
           info: RunInfo):
    """gm/ID against ID/W and ft against gm/ID at vds = 0.6 V, vsb = 0, 27 C (or the temperature
    nearest 27 C), a line for each length, from ID/W = 10 pA/um up: below it the drain current is
    mostly leakage and gm/ID means nothing (the table keeps those points). One legend, to the right of
    both panels; the run that made the figure along its foot. A figure of its own (see `Plotter`)."""
    return Plotter(grid).draw(device, corner, temps, rows, info)


def plot(path: Path, device: str, corner: str, grid: Grid, temps: list[float],
         rows: list[tuple[float, ...]], info: RunInfo, plotter: Plotter | None = None) -> None:
    """The figure (see `figure`) as a PNG, drawn on `plotter` (a run's one figure, on the same grid) or
    on a figure of its own."""
    if plotter is None:
        plotter = Plotter(grid)  # one line (HoardError) without matplotlib
    elif plotter.grid != grid:
        raise HoardError(f"plot: the plotter's grid is {plotter.grid.name}, the table's {grid.name}")
    plotter.save(path, device, corner, temps, rows, info)


# --- command line -------------------------------------------------------------------------------------

def parse_list(text: str, what: str) -> list[str]:
    items = [x.strip() for x in text.split(",")]
    if not text.strip() or any(not x for x in items):
        raise HoardError(f"--{what}: empty list or empty item in '{text}'")
    if len(set(items)) != len(items):
        raise HoardError(f"--{what}: an item is listed twice in '{text}'")
    return items


# The temperatures the tables are made at: the span over which the kit's own test benches sweep its MOS models
# (the kit's xschem test collection, dc_mos_temp and dc_mos_cs_temp: -40 to 125 C); the kit's model cards give
# no wider one (cornerMOSlv.lib: measured at 27 C).
TEMP_MIN_C, TEMP_MAX_C = -40.0, 125.0


def parse_temps(text: str) -> list[float]:
    temps = []
    for item in parse_list(text, "temps"):
        t = units.cli(item, "--temps")
        if not TEMP_MIN_C <= t <= TEMP_MAX_C:
            raise HoardError(f"--temps: {item} C is outside {TEMP_MIN_C:g} to {TEMP_MAX_C:g} C, the temperatures "
                             f"the kit's MOS models are swept over by the kit's own benches")
        temps.append(t)
    return temps


def parse_devices(text: str) -> list[str]:
    devs = parse_list(text, "dev")
    for d in devs:
        if d not in DEVICES:
            raise HoardError(f"unknown device '{d}' (known: {', '.join(DEVICES)})")
    return devs


def parse_corners(text: str) -> list[str]:
    return [corners_mod.check(c) for c in parse_list(text, "corners")]


def parse_grid(name: str) -> Grid:
    if name not in GRIDS:
        raise HoardError(f"--grid: unknown grid '{name}' (known: {', '.join(GRIDS)})")
    return GRIDS[name]


def jobs_count(text: str) -> int:
    """-j as a count of at least 1, the `type` of each command's -j: argparse turns the refusal into a usage
    error, one line naming -j and the command's --help, exit 2, before anything runs."""
    try:
        n = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"can't read '{text}' as a count") from None
    if n < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, got {n}")
    return n


OUT = "build/gmid"


def add_arguments(p) -> None:
    p.add_argument("--dev", required=True, metavar="DEVICES",
                   help=f"devices, comma-separated ({', '.join(DEVICES)})")
    p.add_argument("--corners", required=True, metavar="CORNERS", help="corners, comma-separated (typ, slow, fast)")
    p.add_argument("--temps", default="-40,27,85", metavar="TEMPS",
                   help=f"temperatures in C, comma-separated, each from {TEMP_MIN_C:g} to {TEMP_MAX_C:g} "
                        f"(default -40,27,85)")
    p.add_argument("--grid", default="full", metavar="GRID",
                   help="ci (coarse, for CI) or full (default full; the README gives both grids)")
    p.add_argument("-j", dest="jobs", default=None, metavar="N", type=jobs_count,
                   help="ngspice processes at once, at least 1 (default: the cores this process may use)")
    p.add_argument("--out", default=None, metavar="FOLDER",
                   help=f"folder for the tables and plots (default {OUT}, in the repository from any folder)")


def table_path(out: str | Path, device: str, corner: str) -> Path:
    return Path(out) / f"{device}_{corner}.csv"


def run(args, argv_text: str) -> int:
    devices = parse_devices(args.dev)
    corners = parse_corners(args.corners)
    temps = parse_temps(args.temps)
    grid = parse_grid(args.grid)
    n_jobs = args.jobs
    out = repo.path(args.out, OUT, "--out")   # an empty name stops here, before the kit and ngspice are asked
    written = build(devices, corners, temps, grid, out, n_jobs=n_jobs, command=argv_text)
    for f in written:
        print(f)
    return 0


def build(devices: list[str], corners: list[str], temps: list[float], grid: Grid, out: Path, *,
          n_jobs: int | None = None, command: str = "", plots: bool = True, option: str = "--out") -> list[Path]:
    """Run the sweeps and write the tables (and plots); return the files written. Every target is
    checked before the first run; the sweeps run in OUT/runs.new, and the tables, plots and sweeps
    replace the old ones all at once (files.write_all) or not at all. Each run, table and plot says on
    stderr when it is done, with its seconds."""
    kit = ngspice.kit_dir()
    info = RunInfo(command=command or "(called from Python)",
                   stamp=provenance.stamp(), commit=provenance.commit(["hoard_bias"]),
                   simulator=ngspice.ngspice_version(), kit=kit_text(kit))
    out = files.out_folder(str(out), option)   # `option`: the option that named the folder, in its messages
    runs, runs_new = out / "runs", out / "runs.new"
    targets = [table_path(out, d, c) for d in devices for c in corners]
    if plots:
        targets += [t.with_suffix(".png") for t in targets]
    files.check_targets(targets, folders=(runs, runs_new))
    try:
        if runs_new.exists():
            shutil.rmtree(runs_new)  # an earlier failed run's sweeps
        runs_new.mkdir()
    except OSError as e:
        raise HoardError(f"can't make the run folder {runs_new} ({reason(e)})") from None

    jobs = []
    for dev in devices:
        for corner in corners:
            text, outputs = deck(dev, corner, grid, temps)
            jobs.append(ngspice.Job(name=f"{dev}_{corner}", deck=text, outputs=tuple(outputs),
                                    label=f"{dev} {corner}"))
    n = ngspice.default_jobs() if n_jobs is None else n_jobs
    per_job = grid.points_per_sweep() * len(grid.lengths_um) * len(grid.vsb) * len(temps)
    print(f"hoard-bias gmid: {len(jobs)} ngspice runs ({len(devices)} devices x {len(corners)} corners), "
          f"{min(n, len(jobs))} at a time, {per_job} points each", file=sys.stderr, flush=True)

    def progress(done: int, total: int, job: ngspice.Job, secs: float) -> None:
        print(f"hoard-bias gmid: {done}/{total} runs done: {job.label} ({secs:.1f} s)",
              file=sys.stderr, flush=True)

    def where() -> str:
        """What the files of OUT are after a failure: runs.new is gone only once it replaced runs."""
        if os.path.lexists(runs_new):
            return f"; the tables in {out} are unchanged, this run's sweeps are in {runs_new}"
        return f"; this run's tables, plots and sweeps were all put in place in {out}"

    try:
        folders = ngspice.run_jobs(jobs, runs_new, n_jobs=n, progress=progress)
        # the tables and plots take seconds after the last run: one line says what comes, then one line
        # per table read and one per plot drawn
        n_files = len(devices) * len(corners)
        print(f"hoard-bias gmid: reading the sweeps into {n_files} tables"
              + (f", then drawing {n_files} plots" if plots else ""), file=sys.stderr, flush=True)
        drawn = []

        def draw(tmp: Path, dev: str, corner: str, rows: list[tuple[float, ...]]) -> None:
            start = time.monotonic()
            plot(tmp, dev, corner, grid, temps, rows, info, plotter)
            drawn.append(tmp)
            print(f"hoard-bias gmid: plot {len(drawn)}/{n_files}: {dev} {corner} "
                  f"({time.monotonic() - start:.1f} s)", file=sys.stderr, flush=True)

        from hoard_bias import lookup  # here, not at the top: lookup reads this module's COLUMNS

        # every table is parsed and made before any file is written
        writers = {}
        plotter = None
        read = 0
        for dev in devices:
            for corner in corners:
                start = time.monotonic()
                folder = folders[f"{dev}_{corner}"]
                raw = {}
                for ti in range(len(temps)):
                    for li in range(len(grid.lengths_um)):
                        for bi in range(len(grid.vsb)):
                            raw[(ti, li, bi)] = parse_sweep(folder / sweep_file(ti, li, bi), dev, grid)
                rows = table_rows(raw, grid, temps)
                text = csv_text(dev, corner, grid, temps, info, rows)
                csv = table_path(out, dev, corner)
                writers[csv] = lambda tmp, text=text: tmp.write_text(text)
                # the same table as parsed arrays, which lookup reads in place of the text (lookup.load)
                writers[lookup.arrays_path(csv)] = (
                    lambda tmp, csv=csv, text=text: lookup.write_arrays(tmp, csv, text))
                read += 1
                print(f"hoard-bias gmid: table {read}/{n_files}: {dev} {corner} "
                      f"({time.monotonic() - start:.1f} s)", file=sys.stderr, flush=True)
                if plots:
                    if plotter is None:
                        plotter = Plotter(grid)  # one figure for every plot of the run
                    writers[csv.with_suffix(".png")] = (
                        lambda tmp, dev=dev, corner=corner, rows=rows: draw(tmp, dev, corner, rows))
        return files.write_all(writers, folders=[(runs_new, runs)])
    except HoardError as e:
        raise HoardError(f"{e}{where()}") from None
    except signals.Stopped as e:
        raise e.more(where()) from None
