"""`hoard-bias gmid`: bad input, the deck (one process per device and corner), the sweep files it reads,
the table it writes, and the files written only whole."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hoard_bias import gmid
from hoard_bias.errors import HoardError

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None,
                                   reason="never skipped in CI: .ci/setup fails when ngspice is missing")

SMALL = gmid.Grid("test", (0.5, 1.0), 0.3, 0.6, (0.0, 0.2))


def run(*args, cwd):
    return subprocess.run([sys.executable, "-m", "hoard_bias", "gmid", *args], cwd=cwd, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=300)


# --- bad input: one line, a non-zero exit, no file ---------------------------------------------------

@pytest.mark.parametrize("args, line", [
    (["--dev", "nokit_lv_nmos", "--corners", "typ"], "unknown device 'nokit_lv_nmos'"),
    (["--dev", "sg13_lv_nmos,nokit_lv_pmos", "--corners", "typ"], "unknown device 'nokit_lv_pmos'"),
    (["--dev", "sg13_lv_nmos", "--corners", "typ,worst"], "unknown corner 'worst'"),
    (["--dev", "sg13_lv_nmos", "--corners", "typ", "--temps", "27,hot"], "--temps: can't read 'hot'"),
    (["--dev", "sg13_lv_nmos", "--corners", "typ", "--temps", "27C"], "--temps: can't read '27C'"),
    (["--dev", "sg13_lv_nmos", "--corners", "typ", "--temps", "nan"], "--temps: can't read 'nan'"),
    (["--dev", "sg13_lv_nmos", "--corners", "typ", "--temps", "-300"], "-300 C is outside -40 to 125 C"),
    # outside the temperatures the kit's models are swept over (issue 33, item 4: 500 wrote tables)
    (["--dev", "sg13_lv_nmos", "--corners", "typ", "--temps", "500"], "--temps: 500 C is outside -40 to 125 C, the "
                                                                      "temperatures the kit's MOS models are swept "
                                                                      "over by the kit's own benches"),
    (["--dev", "sg13_lv_nmos", "--corners", "typ", "--temps", "27,125.01"], "125.01 C is outside -40 to 125 C"),
    (["--dev", "sg13_lv_nmos", "--corners", "typ", "--temps", "-40.01"], "-40.01 C is outside -40 to 125 C"),
    (["--dev", "", "--corners", "typ"], "--dev: empty list"),
    (["--dev", "sg13_lv_nmos", "--corners", ""], "--corners: empty list"),
    (["--dev", "sg13_lv_nmos", "--corners", "typ", "--temps", ""], "--temps: empty list"),
    (["--dev", "sg13_lv_nmos,", "--corners", "typ"], "--dev: empty list or empty item"),
    (["--dev", "sg13_lv_nmos", "--corners", "typ,typ"], "--corners: an item is listed twice"),
    (["--dev", "sg13_lv_nmos", "--corners", "typ", "--grid", "nogrid"], "unknown grid 'nogrid'"),
])
def test_bad_input_is_one_line_and_writes_nothing(tmp_path, args, line):
    r = run(*args, "--out", "tables", cwd=tmp_path)
    assert r.returncode == 1
    assert r.stdout == ""
    assert len(r.stderr.splitlines()) == 1
    assert r.stderr.startswith("hoard-bias gmid: ") and line in r.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("value, why", [("two", "can't read 'two' as a count"),
                                        ("0", "must be at least 1, got 0")])
def test_a_bad_count_of_runs_is_a_usage_error_and_writes_nothing(tmp_path, value, why):
    """-j is read by argparse: one line naming -j and the command's --help, exit 2 (issue 33, item 4)."""
    r = run("--dev", "sg13_lv_nmos", "--corners", "typ", "-j", value, "--out", "tables", cwd=tmp_path)
    assert r.returncode == 2
    assert r.stdout == ""
    assert r.stderr.splitlines() == [f"hoard-bias gmid: argument -j: {why}; see `hoard-bias gmid --help`"]
    assert list(tmp_path.iterdir()) == []


def test_the_temperatures_at_the_ends_are_taken():
    assert gmid.parse_temps("-40,27,125") == [-40.0, 27.0, 125.0]


def test_missing_kit_writes_nothing(tmp_path):
    env_root = tmp_path / "nokit"
    r = subprocess.run([sys.executable, "-m", "hoard_bias", "gmid", "--dev", "sg13_lv_nmos", "--corners", "typ",
                        "--out", str(tmp_path / "tables")], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, timeout=60, env={**__import__("os").environ,
                                                                    "PDK_ROOT": str(env_root)})
    assert r.returncode == 1
    assert r.stderr.splitlines() == [f"hoard-bias gmid: the kit ihp-sg13g2 is not under PDK_ROOT={env_root} "
                                     f"(no ihp-sg13g2/libs.tech/ngspice/.spiceinit)"]
    assert not (tmp_path / "tables").exists()


# --- the deck ------------------------------------------------------------------------------------------

def test_one_deck_holds_every_length_temperature_and_vsb():
    text, outputs = gmid.deck("sg13_lv_pmos", "fast", SMALL, [-40.0, 85.0])
    lines = text.splitlines()
    # the deck head at fast, without .temp (the deck loops `option temp`)
    assert lines[1:7] == [".lib cornerMOSlv.lib mos_ff", ".lib cornerHBT.lib hbt_bcs", ".lib cornerRES.lib res_bcs",
                          ".lib cornerCAP.lib cap_bcs", ".option reltol=1e-5 klu", ".param vdd=1.2"]
    assert sum(ln.startswith((".lib", ".option", ".temp")) for ln in lines) == 5
    assert lines.count("reset") == 2
    assert [ln for ln in lines if ln.startswith("alterparam")] == ["alterparam lx=0.5u", "alterparam lx=1u"]
    assert sum(ln.startswith("option temp=") for ln in lines) == 4
    assert sum(ln.startswith("dc ") for ln in lines) == len(outputs) == 2 * 2 * 2
    # a pmos is swept to negative gate and drain voltages, its bulk above the source
    assert "dc vg 0 -1.2 -0.3 vd 0 -1.2 -0.6" in lines
    assert "alter vb dc=0.2" in lines
    assert lines[lines.index(".control") + 1] == "set num_threads=1"


def test_nmos_bulk_goes_below_its_source():
    text, _ = gmid.deck("sg13_lv_nmos", "typ", SMALL, [27.0])
    assert "alter vb dc=-0.2" in text.splitlines()
    assert "dc vg 0 1.2 0.3 vd 0 1.2 0.6" in text.splitlines()


def test_grids_meet_the_plan():
    """At least 8 lengths from 0.13 to 10 um, vgs and vds 0 to 1.2 V, vsb 0, 0.2 and 0.4 V."""
    for g in gmid.GRIDS.values():
        assert len(g.lengths_um) >= 8 and g.lengths_um[0] == 0.13 and g.lengths_um[-1] == 10.0
        assert g.vgs()[0] == 0 and g.vgs()[-1] == 1.2 and g.vds()[0] == 0 and g.vds()[-1] == 1.2
        assert g.vsb == (0.0, 0.2, 0.4)
    assert gmid.GRIDS["ci"].points_per_sweep() < gmid.GRIDS["full"].points_per_sweep()


# --- reading a sweep file ----------------------------------------------------------------------------

def sweep_text(device, grid, *, drop_row=False, bad=None, header=None):
    pol = gmid.DEVICES[device]
    names = ["v-sweep"] + gmid.vectors(device)
    out = [" ".join(header or names)]
    for vd in grid.vds():
        for vg in grid.vgs():
            # i(vd) is -1e-5 * pol: an nmos draws 10 uA out of the drain source
            row = [pol * vg, pol * vg, pol * vd, -pol * 1e-5, -pol * 1e-12, 2e-4, 1e-6, 1e-14, 2e-15, 2e-15,
                   0.3, 0.1, 2.5e-24, 1e6]
            out.append(" ".join(f"{v:.10e}" for v in row))
    if drop_row:
        out.pop()
    if bad is not None:
        out[bad[0]] = bad[1]
    return "\n".join(out) + "\n"


TINY = gmid.Grid("tiny", (1.0,), 0.6, 0.6, (0.0,))


@pytest.mark.parametrize("device", list(gmid.DEVICES))
def test_sweep_file_read_by_hand(tmp_path, device):
    p = tmp_path / "s.txt"
    p.write_text(sweep_text(device, TINY))
    rows = gmid.parse_sweep(p, device, TINY)
    assert len(rows) == 9
    vgs, vds, i_d, i_g, gm, gds, cgg, vth, vdss, sid, fknee = rows[4]
    assert (vgs, vds) == (0.6, 0.6) and (sid, fknee) == (2.5e-24, 1e6)
    assert i_d == pytest.approx(1e-5) and i_g == pytest.approx(1e-12)  # magnitudes from the source
    assert cgg == pytest.approx(1e-14 + 2e-15 + 2e-15)  # intrinsic plus both overlaps


@pytest.mark.parametrize("case, why", [
    ("missing", "can't read"),
    ("empty", "header is not"),
    ("header", "header is not"),
    ("short", "8 rows, expected 9"),
    ("fields", "row 3 has 3 fields"),
    ("text", "row 3"),
    ("nan", "not finite"),
    ("order", "row 1 is at vgs"),
])
def test_garbled_sweep_file_fails(tmp_path, case, why):
    p = tmp_path / "s.txt"
    good = sweep_text("sg13_lv_nmos", TINY).splitlines()
    if case == "empty":
        p.write_text("")
    elif case == "header":
        p.write_text(sweep_text("sg13_lv_nmos", TINY, header=["v-sweep", "v(g)"]))
    elif case == "short":
        p.write_text(sweep_text("sg13_lv_nmos", TINY, drop_row=True))
    elif case == "fields":
        p.write_text(sweep_text("sg13_lv_nmos", TINY, bad=(3, "1 2 3")))
    elif case == "text":
        p.write_text(sweep_text("sg13_lv_nmos", TINY, bad=(3, good[3].replace("e-05", "e-0x", 1))))
    elif case == "nan":
        p.write_text(sweep_text("sg13_lv_nmos", TINY, bad=(3, good[3].replace(good[3].split()[5], "nan"))))
    elif case == "order":
        p.write_text("\n".join([good[0], good[2], good[1], *good[3:]]) + "\n")
    with pytest.raises(HoardError, match=why):
        gmid.parse_sweep(p, "sg13_lv_nmos", TINY)


def test_table_rows_by_hand():
    """One point: id 10 uA, gm 200 uS, gds 1 uS, cgg 10 fF, W = 5 um, L = 2 um: id/W = 2 uA/um,
    gm/ID = 20/V, gds/ID = 0.1/V, ft = 200e-6 / (2 pi 10e-15) = 3.183 GHz, cgg/W = 2 fF/um,
    ig/(W L) = 1 pA / 10 um2."""
    g = gmid.Grid("one", (2.0,), 1.2, 1.2, (0.0,))
    raw = {(0, 0, 0): [[1.2, 1.2, 10e-6, 1e-12, 200e-6, 1e-6, 10e-15, 0.3, 0.2, 2.5e-24, 1e6]] * 4}
    r = gmid.table_rows(raw, g, [27.0])[0]
    names = [c for c, _ in gmid.COLUMNS]
    got = dict(zip(names, r))
    assert got["id_per_w"] == pytest.approx(2e-6, rel=1e-12)
    assert got["gm_id"] == pytest.approx(20.0, rel=1e-12)
    assert got["gds_id"] == pytest.approx(0.1, rel=1e-12)
    assert got["ft_hz"] == pytest.approx(3.1831e9, rel=1e-4)
    assert got["cgg_per_w"] == pytest.approx(2e-15, rel=1e-12)
    assert got["ig_per_area"] == pytest.approx(1e-13, rel=1e-12)
    # gamma = sid / (4 k T gm): 2.5e-24 / (4 x 1.380649e-23 x 300.15 x 200e-6) = 0.7541
    assert got["gamma"] == pytest.approx(0.75412, rel=1e-4) and got["fknee_hz"] == 1e6


def test_no_drain_current_gives_no_ratio():
    g = gmid.Grid("one", (1.0,), 1.2, 1.2, (0.0,))
    raw = {(0, 0, 0): [[0.0, 0.0, 0.0, 0.0, 1e-9, 1e-9, 1e-15, 0.3, 0.1, 2e-24, 1e6],
                       [1.2, 0.0, -1e-13, 1e-12, 1e-9, 1e-3, 1e-14, 0.3, 0.1, 2e-24, 1e6],
                       [0.0, 1.2, 1e-12, 0.0, 1e-11, 1e-13, 1e-15, 0.3, 0.1, 2e-24, 1e6],
                       [1.2, 1.2, 1e-4, 0.0, 1e-3, 1e-5, 1e-14, 0.3, 0.1, 2e-24, 1e6]]}
    rows = gmid.table_rows(raw, g, [27.0])
    assert [math.isnan(r[6]) for r in rows] == [True, True, False, False]
    assert [math.isnan(r[7]) for r in rows] == [True, True, False, False]
    # ft too: at vds = 0 PSP's gm can be of either sign, and gm / (2 pi cgg) means nothing there
    assert [math.isnan(r[8]) for r in rows] == [True, True, False, False]
    # and the noise columns, which divide by gm too
    assert [math.isnan(r[13]) for r in rows] == [True, True, False, False]
    assert [math.isnan(r[14]) for r in rows] == [True, True, False, False]


def test_ft_is_nan_where_gm_is_negative_at_vds_zero():
    """The case seen in the CI table: vds = 0 with a drain current of either sign and a negative gm gave a
    negative ft; now nan."""
    g = gmid.Grid("one", (1.0,), 1.2, 1.2, (0.0,))
    raw = {(0, 0, 0): [[0.0, 0.0, 1e-12, 0.0, -1e-9, 1e-9, 1e-15, 0.3, 0.1, 2e-24, 1e6],
                       [1.2, 0.0, 1e-9, 0.0, -2e-6, 1e-3, 1e-14, 0.3, 0.1, 2e-24, 1e6],
                       [0.0, 1.2, 1e-12, 0.0, 1e-11, 1e-13, 1e-15, 0.3, 0.1, 2e-24, 1e6],
                       [1.2, 1.2, 1e-4, 0.0, 1e-3, 1e-5, 1e-14, 0.3, 0.1, 2e-24, 1e6]]}
    ft = [r[8] for r in gmid.table_rows(raw, g, [27.0])]
    assert math.isnan(ft[0]) and math.isnan(ft[1])
    assert ft[3] == pytest.approx(1e-3 / (2 * math.pi * 1e-14), rel=1e-12)


# --- the plot --------------------------------------------------------------------------------------------

def test_every_length_has_its_own_colour_and_neighbours_differ_in_style():
    styles = gmid.length_styles(len(gmid.GRIDS["full"].lengths_um))
    assert len(styles) == 12
    colours = [c for c, _ in styles]
    # no two colours closer than 0.05 in any RGB channel's sum of differences
    for i in range(12):
        for j in range(i + 1, 12):
            assert sum(abs(a - b) for a, b in zip(colours[i][:3], colours[j][:3])) > 0.05, (i, j)
    assert all(styles[k][1] != styles[k + 1][1] for k in range(11))
    assert len(set((c, s) for c, s in styles)) == 12


def test_legend_lies_outside_both_panels_and_the_run_line_is_readable():
    g = gmid.GRIDS["full"]
    rows = []
    for k, length in enumerate(g.lengths_um):
        for i in range(1, 9):
            # temp, L, vsb, vds, vgs, id/W, gm/ID, gds/ID, ft, ...
            rows.append((27.0, length, 0.0, 0.6, 0.1 * i, 10.0 ** (i - 9), 30.0 - 3 * i, 0.1,
                         10.0 ** (10 - k / 4 - i / 8), 1e-15, 1e-13, 0.3, 0.1))
    info = gmid.RunInfo("hoard-bias gmid --dev sg13_lv_nmos --corners typ (pytest)", "2026-12-22 00:00 UTC",
                        "abc1234", "ngspice-45", "kit")
    fig = gmid.figure("sg13_lv_nmos", "typ", g, [27.0], rows, info)
    try:
        fig.canvas.draw()
        r = fig.canvas.get_renderer()
        assert len(fig.legends) == 1
        assert [t.get_text() for t in fig.legends[0].get_texts()] == [f"L = {gmid._num(x)} um"
                                                                      for x in g.lengths_um]
        box = fig.legends[0].get_window_extent(r)
        for ax in fig.axes:
            assert not box.overlaps(ax.get_window_extent(r)), "the legend covers a panel"
            assert ax.get_legend() is None
        run = [t for t in fig.texts if t.get_text().startswith("run: ")]
        assert len(run) == 1 and run[0].get_fontsize() >= 8
        assert run[0].get_window_extent(r).x1 <= fig.bbox.x1
    finally:
        import matplotlib.pyplot as plt
        plt.close(fig)


def test_temperature_nearest_27_is_plotted_either_order():
    assert gmid.plot_temp([-40.0, 85.0]) == 85.0 and gmid.plot_temp([85.0, -40.0]) == 85.0  # 58 K from 27 C, not 67
    assert gmid.plot_temp([85.0, 30.0]) == 30.0 and gmid.plot_temp([30.0, 85.0]) == 30.0
    assert gmid.plot_temp([24.0, 30.0]) == 24.0 and gmid.plot_temp([30.0, 24.0]) == 24.0


PLOT_GRID = gmid.Grid("plot", (0.13, 1.0, 10.0), 0.2, 0.2, (0.0, 0.2))  # vds 0 0.2 ... 1.2, nearest 0.6: 0.6
PLOT_INFO = gmid.RunInfo("hoard-bias gmid --dev sg13_lv_nmos --corners typ (pytest)", "2026-12-23 00:00 UTC",
                         "abc1234", "ngspice-45", "kit")


def plot_rows(grid, temps, scale=1.0):
    """Rows in the table's order (temp, length, vsb, vds, vgs), every value set from the point so that
    each row can be told apart: id/W rises with vgs from 1e-13 A/um (below PLOT_FLOOR at vgs = 0),
    gm/ID is nan at vgs = 1.2 V; the columns the plot does not read are zeros."""
    rows = []
    pad = (0.0,) * (len(gmid.COLUMNS) - 9)
    for ti, temp in enumerate(temps):
        for li, length in enumerate(grid.lengths_um):
            for vsb in grid.vsb:
                for vds in grid.vds():
                    for vgs in grid.vgs():
                        idw = scale * 1e-13 * 10.0 ** (10 * vgs) * (1 + vds + vsb + ti) * (1 + li)
                        gm_id = math.nan if vgs == 1.2 else 30.0 - 20 * vgs - vds - li
                        ft = scale * 1e9 * (1 + vgs + vsb + ti) / length
                        rows.append((temp, length, vsb, vds, vgs, idw, gm_id, 0.1, ft, *pad))
    return rows


def test_plotted_points_are_those_at_vds_0_6_vsb_0_and_the_plotted_temperature():
    temps = [-40.0, 27.0, 85.0]
    rows = plot_rows(PLOT_GRID, temps)
    temp, vds, points = gmid.plot_points(PLOT_GRID, temps, rows)
    assert (temp, vds) == (27.0, 0.6)
    want = {length: [(r[5] * 1e6, r[6], r[8]) for r in rows
                     if r[0] == 27.0 and r[1] == length and r[2] == 0.0 and r[3] == 0.6
                     and r[5] >= gmid.PLOT_FLOOR and not math.isnan(r[6])]
            for length in PLOT_GRID.lengths_um}
    assert points == want
    # by hand: vgs 0 (id/W 1e-13 A/um, under the floor) and 1.2 V (gm/ID nan) are left out, vgs 0.2 to 1 kept
    for li, pts in enumerate(points.values()):
        assert len(pts) == 5
        assert [p[0] for p in pts] == pytest.approx([1e-7 * 10.0 ** (10 * v) * 2.6 * (1 + li)
                                                     for v in (0.2, 0.4, 0.6, 0.8, 1.0)])
        assert [p[1] for p in pts] == pytest.approx([30.0 - 20 * v - 0.6 - li for v in (0.2, 0.4, 0.6, 0.8, 1.0)])
    # the figure's lines hold exactly these points, in this order
    fig = gmid.figure("sg13_lv_nmos", "typ", PLOT_GRID, temps, rows, PLOT_INFO)
    ax1, ax2 = fig.axes
    for k, length in enumerate(PLOT_GRID.lengths_um):
        pts = points[length]
        assert list(ax1.lines[k].get_xdata()) == [p[0] for p in pts]
        assert list(ax1.lines[k].get_ydata()) == [p[1] for p in pts]
        assert list(ax2.lines[k].get_xdata()) == [p[1] for p in pts]
        assert list(ax2.lines[k].get_ydata()) == [p[2] for p in pts]
    assert fig.texts[-1].get_text().startswith("run: hoard-bias gmid --dev sg13_lv_nmos")
    assert fig.get_suptitle().startswith("sg13_lv_nmos, corner typ, 27 C, |VDS| = 0.6 V, VSB = 0")


def png(plotter_or_none, path, device, corner, temps, rows):
    gmid.plot(path, device, corner, PLOT_GRID, temps, rows, PLOT_INFO, plotter_or_none)
    return path.read_bytes()


def test_one_figure_drawn_again_writes_the_png_a_figure_of_its_own_writes(tmp_path):
    """A run draws every plot on one figure: after a table with other ranges, the next table's PNG is
    byte for byte the PNG of a figure made for that table alone."""
    temps = [27.0]
    a, b = plot_rows(PLOT_GRID, temps, scale=1e3), plot_rows(PLOT_GRID, temps, scale=1e-2)
    shared = gmid.Plotter(PLOT_GRID)
    shared_a = png(shared, tmp_path / "shared_a.png", "sg13_lv_pmos", "slow", temps, a)
    shared_b = png(shared, tmp_path / "shared_b.png", "sg13_lv_nmos", "fast", temps, b)
    assert shared_a[:8] == b"\x89PNG\r\n\x1a\n"
    assert shared_a != shared_b
    assert png(None, tmp_path / "own_b.png", "sg13_lv_nmos", "fast", temps, b) == shared_b
    assert png(None, tmp_path / "own_a.png", "sg13_lv_pmos", "slow", temps, a) == shared_a


def test_a_plotter_draws_only_its_own_grid(tmp_path):
    with pytest.raises(HoardError, match="the plotter's grid is plot, the table's test"):
        gmid.plot(tmp_path / "x.png", "sg13_lv_nmos", "typ", SMALL, [27.0], [], PLOT_INFO,
                  gmid.Plotter(PLOT_GRID))
    assert not (tmp_path / "x.png").exists()


def test_fixed_layout_holds_the_widest_ranges_and_a_long_run_line():
    """The layout is fixed (no layout engine): with ID/W from 1e-5 to 1e3 uA/um, ft from 1e4 to 1e12 Hz and a
    run line of three lines, every panel with its tick and axis labels lies inside the figure, clear of
    the other panel, the legend, the title and the run line."""
    g = gmid.GRIDS["full"]
    rows = []
    pad = (0.0,) * (len(gmid.COLUMNS) - 9)
    for k, length in enumerate(g.lengths_um):
        for i in range(9):
            rows.append((27.0, length, 0.0, 0.6, 0.1 * i, 1e-11 * 10.0 ** i, 38.0 - 4 * i, 0.1,
                         10.0 ** (4 + i) * (1 + k / 12), *pad))
    info = gmid.RunInfo("hoard-bias gmid " + " ".join(["--out build/gmid-with-a-long-folder-name"] * 8),
                        "2026-12-23 00:00 UTC", "abc1234 with uncommitted changes in hoard_bias", "ngspice-45",
                        "kit")
    fig = gmid.figure("sg13_lv_pmos", "slow", g, [-40.0, 27.0, 85.0], rows, info)
    fig.canvas.draw()
    r = fig.canvas.get_renderer()
    ax1, ax2 = fig.axes
    assert ax1.get_xlim()[0] <= 1e-5 and ax1.get_xlim()[1] >= 1e3
    assert ax2.get_ylim()[0] <= 1e4 and ax2.get_ylim()[1] >= 1e12
    run = fig.texts[-1]
    assert run.get_text().startswith("run: ") and run.get_text().count("\n") == 2
    others = [fig.legends[0].get_window_extent(r), fig._suptitle.get_window_extent(r), run.get_window_extent(r)]
    boxes = [ax.get_tightbbox(r) for ax in (ax1, ax2)]
    for box in boxes + others:
        assert fig.bbox.x0 <= box.x0 and box.x1 <= fig.bbox.x1 and fig.bbox.y0 <= box.y0 and box.y1 <= fig.bbox.y1
    assert not boxes[0].overlaps(boxes[1]), "the panels' labels run into each other"
    for box in boxes:
        for other in others:
            assert not box.overlaps(other)


# --- a whole run on a small grid ---------------------------------------------------------------------

@needs_ngspice
def test_small_run_writes_tables_and_plots_with_the_run(tmp_path):
    files = gmid.build(["sg13_lv_nmos"], ["typ", "fast"], [27.0], SMALL, tmp_path, n_jobs=2,
                       command="hoard-bias gmid (pytest)")
    names = sorted(f.name for f in files)
    assert names == ["sg13_lv_nmos_fast.csv", "sg13_lv_nmos_fast.npz", "sg13_lv_nmos_fast.png",
                     "sg13_lv_nmos_typ.csv", "sg13_lv_nmos_typ.npz", "sg13_lv_nmos_typ.png"]
    assert not list(tmp_path.glob(".*tmp"))
    text = (tmp_path / "sg13_lv_nmos_typ.csv").read_text().splitlines()
    head = [ln for ln in text if ln.startswith("#")]
    assert head[0].startswith("# hoard-bias gmid table: sg13_lv_nmos at corner typ (cornerMOSlv.lib mos_tt")
    assert any(ln.startswith("# command: hoard-bias gmid (pytest)") for ln in head)
    assert any(ln.startswith("# run: hoard-bias ") and "commit" in ln and "ngspice-" in ln for ln in head)
    assert any(ln.startswith("# kit: ihp-sg13g2 at ") for ln in head)
    body = [ln for ln in text if not ln.startswith("#")]
    assert body[0] == ",".join(c for c, _ in gmid.COLUMNS)
    assert len(body) - 1 == 2 * 2 * 3 * 5  # lengths x vsb x vds x vgs
    assert (tmp_path / "sg13_lv_nmos_typ.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    ft = [float(ln.split(",")[8]) for ln in body[1:]]
    assert not [f for f in ft if f <= 0], "ft_hz must be nan or positive"
    assert sum(math.isnan(f) for f in ft) == 2 * 2 * 5  # nan at vds = 0 only: lengths x vsb x vgs
    # fast draws more current than typ at the same bias
    def id_at(corner):
        for ln in (tmp_path / f"sg13_lv_nmos_{corner}.csv").read_text().splitlines():
            if ln.startswith("27,1,0,0.6,0.6,"):
                return float(ln.split(",")[5])
        raise AssertionError("no row at L 1 um, vds = vgs = 0.6 V")
    assert id_at("fast") > 1.1 * id_at("typ")


@needs_ngspice
def test_failed_run_leaves_the_old_table(tmp_path, monkeypatch):
    old = tmp_path / "sg13_lv_nmos_typ.csv"
    old.write_text("old table\n")
    real_deck = gmid.deck

    def broken(*a, **k):
        text, outputs = real_deck(*a, **k)
        return text.replace("wrdata t0_l1_b1.txt", "wrdata elsewhere.txt"), outputs

    monkeypatch.setattr(gmid, "deck", broken)
    with pytest.raises(HoardError, match="wrote no t0_l1_b1.txt"):
        gmid.build(["sg13_lv_nmos"], ["typ"], [27.0], SMALL, tmp_path, n_jobs=1, plots=False)
    assert old.read_text() == "old table\n"
    # the failed run's sweeps stay in runs.new; there was no earlier good run, so there is no runs/
    assert sorted(p.name for p in tmp_path.iterdir()) == ["runs.new", "sg13_lv_nmos_typ.csv"]
