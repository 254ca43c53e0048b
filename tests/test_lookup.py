"""The lookup in the gm/ID tables: interpolation by hand on a small made table, the crossing it picks,
nothing extrapolated, and a missing or garbled table fails to load."""

import math

import numpy as np
import pytest

from hoard_bias import gmid, lookup
from hoard_bias.errors import HoardError

NAMES = [c for c, _ in gmid.COLUMNS]
TEMPS, LS, VSBS, VDSS, VGSS = (27.0, 85.0), (1.0, 4.0), (0.0, 0.2), (0.0, 0.6), (0.0, 0.3, 0.6, 0.9)


def idw(t, l_um, vsb, vds, vgs):
    """A made id/W: linear in each of t, vsb, vds, vgs, and in log2(L)."""
    return 1e-6 * (1 + 0.01 * t + math.log2(l_um) + 2 * vsb + 3 * vds + 10 * vgs)


def gmid_made(vgs):
    """A made gm/ID that rises and falls along vgs: 10, 20, 15, 5."""
    return {0.0: 10.0, 0.3: 20.0, 0.6: 15.0, 0.9: 5.0}[vgs]


def ft_made(vgs):
    """A made ft that falls and rises along vgs: 5, 1, 3, 8 GHz."""
    return {0.0: 5e9, 0.3: 1e9, 0.6: 3e9, 0.9: 8e9}[vgs]


def table_text(device="sg13_lv_nmos", corner="typ", rows=None, columns=None, title=True):
    head = [f"# hoard-bias gmid table: {device} at corner {corner} (made by hand for a test)"] if title else []
    head.append(",".join(columns or NAMES))
    if rows is None:
        rows = []
        for t in TEMPS:
            for l_um in LS:
                for vsb in VSBS:
                    for vds in VDSS:
                        for vgs in VGSS:
                            # gm_id and ft_hz are nan at vds = 0, as in a table that gmid writes
                            gi = "nan" if vds == 0 else f"{gmid_made(vgs):g}"
                            ft = "nan" if vds == 0 else f"{ft_made(vgs):g}"
                            rows.append(f"{t:g},{l_um:g},{vsb:g},{vds:g},{vgs:g},{idw(t, l_um, vsb, vds, vgs):.12g},"
                                        f"{gi},0.1,{ft},1e-15,1e-12,0.3,0.1,{'nan' if vds == 0 else '0.8'},"
                                        f"{'nan' if vds == 0 else '1e6'}")
    return "\n".join(head + rows) + "\n"


@pytest.fixture
def table(tmp_path):
    p = gmid.table_path(tmp_path, "sg13_lv_nmos", "typ")
    p.write_text(table_text())
    return lookup.table(tmp_path, "sg13_lv_nmos", "typ")


def test_grid_point_is_the_tabled_value(table):
    assert table.value("id_per_w", temp=85, l_um=4, vsb=0.2, vds=0.6, vgs=0.3) == pytest.approx(
        idw(85, 4, 0.2, 0.6, 0.3), rel=1e-12)


@pytest.mark.parametrize("where", [
    dict(temp=56, l_um=1, vsb=0, vds=0.6, vgs=0.3),          # halfway in temperature
    dict(temp=27, l_um=2, vsb=0, vds=0.6, vgs=0.3),          # halfway in log(L): 2 um between 1 and 4
    dict(temp=27, l_um=1, vsb=0.1, vds=0.6, vgs=0.3),
    dict(temp=27, l_um=1, vsb=0, vds=0.45, vgs=0.3),
    dict(temp=27, l_um=1, vsb=0, vds=0.6, vgs=0.4),
    dict(temp=40, l_um=1.7, vsb=0.05, vds=0.2, vgs=0.75),   # everywhere off the grid
])
def test_interpolation_by_hand(table, where):
    """The made id/W is linear in every axis (log2 in L), so multilinear interpolation returns it exactly."""
    want = idw(where["temp"], where["l_um"], where["vsb"], where["vds"], where["vgs"])
    assert table.value("id_per_w", **where) == pytest.approx(want, rel=1e-9)


def test_length_is_interpolated_in_log_not_linear(table):
    # linear in L would give a quarter of the way (0.25 * log2(4) = 0.5) at 1.75 um, log gives log2(1.75)
    got = table.value("id_per_w", temp=27, l_um=1.75, vsb=0, vds=0.6, vgs=0.3)
    assert got == pytest.approx(idw(27, 1.75, 0, 0.6, 0.3), rel=1e-9)
    assert got != pytest.approx(1e-6 * (1 + 0.27 + 0.5 + 1.8 + 3), rel=1e-3)


@pytest.mark.parametrize("where, axis", [
    (dict(temp=-40, l_um=1, vsb=0, vds=0.6, vgs=0.3), "temp_c"),
    (dict(temp=27, l_um=0.5, vsb=0, vds=0.6, vgs=0.3), "l_um"),
    (dict(temp=27, l_um=5, vsb=0, vds=0.6, vgs=0.3), "l_um"),
    (dict(temp=27, l_um=1, vsb=0.4, vds=0.6, vgs=0.3), "vsb_v"),
    (dict(temp=27, l_um=1, vsb=0, vds=0.7, vgs=0.3), "vds_v"),
    (dict(temp=27, l_um=1, vsb=0, vds=0.6, vgs=-0.1), "vgs_v"),
])
def test_nothing_is_extrapolated(table, where, axis):
    with pytest.raises(HoardError, match=f"{axis} = .* is outside the table"):
        table.value("id_per_w", **where)


def test_undefined_ratio_is_an_error(table):
    with pytest.raises(HoardError, match="gm_id is not defined"):
        table.value("gm_id", temp=27, l_um=1, vsb=0, vds=0.3, vgs=0.3)  # half its weight at vds = 0
    with pytest.raises(HoardError, match="ft_hz is not defined"):
        table.value("ft_hz", temp=27, l_um=1, vsb=0, vds=0.3, vgs=0.3)
    assert table.value("ft_hz", temp=27, l_um=1, vsb=0, vds=0.6, vgs=0.3) == pytest.approx(1e9, rel=1e-12)


def test_unknown_quantity_is_an_error(table):
    with pytest.raises(HoardError, match="unknown table quantity 'gm'"):
        table.value("gm", temp=27, l_um=1, vsb=0, vds=0.6, vgs=0.3)


def test_vgs_at_a_monotonic_quantity(table):
    target = idw(27, 1, 0, 0.6, 0.45)
    assert table.vgs_at("id_per_w", target, temp=27, l_um=1, vsb=0, vds=0.6) == pytest.approx(0.45, rel=1e-9)


def test_vgs_at_takes_the_greatest_crossing(table):
    """gm/ID 10, 20, 15, 5 along vgs 0, 0.3, 0.6, 0.9 crosses 12 twice: at 0.06 V (10 + 2/10 of the way
    to 20) and at 0.69 V (15 - 3/10 of the way to 5)."""
    assert table.vgs_at("gm_id", 12, temp=27, l_um=1, vsb=0, vds=0.6) == pytest.approx(0.69, rel=1e-9)
    # and 17.5 at 0.225 V and at 0.45 V
    assert table.vgs_at("gm_id", 17.5, temp=27, l_um=1, vsb=0, vds=0.6) == pytest.approx(0.45, rel=1e-9)


def test_vgs_at_takes_the_greatest_crossing_of_a_rising_end(table):
    """The other order: ft 5, 1, 3, 8 GHz falls, then rises; 4 GHz at 0.075 V and at 0.66 V."""
    assert table.vgs_at("ft_hz", 4e9, temp=27, l_um=1, vsb=0, vds=0.6) == pytest.approx(0.66, rel=1e-9)


def test_vgs_at_an_unreached_value_is_an_error(table):
    with pytest.raises(HoardError, match="gm_id = 25 is not reached"):
        table.vgs_at("gm_id", 25, temp=27, l_um=1, vsb=0, vds=0.6)


# --- missing and garbled tables ------------------------------------------------------------------

def test_missing_table_names_the_command(tmp_path):
    with pytest.raises(HoardError, match="run hoard-bias gmid --dev sg13_lv_pmos --corners slow first"):
        lookup.table(tmp_path, "sg13_lv_pmos", "slow")


def test_table_of_another_device_is_refused(tmp_path):
    gmid.table_path(tmp_path, "sg13_lv_nmos", "typ").write_text(table_text(device="sg13_lv_pmos"))
    with pytest.raises(HoardError, match="holds sg13_lv_pmos at typ"):
        lookup.table(tmp_path, "sg13_lv_nmos", "typ")


def garble(kind):
    good = table_text().splitlines()
    if kind == "empty":
        return ""
    if kind == "title":
        return table_text(title=False)
    if kind == "columns":
        return table_text(columns=NAMES[:-1] + ["vdsat"])
    if kind == "short_line":
        return "\n".join(good[:5] + [good[5].rsplit(",", 1)[0]] + good[6:]) + "\n"
    if kind == "text":
        return "\n".join(good[:5] + [good[5].replace(",0.3,0.1", ",0.3,x")] + good[6:]) + "\n"
    if kind == "nan_where_not_allowed":
        return "\n".join(good[:5] + [good[5].replace(",0.3,0.1", ",nan,0.1")] + good[6:]) + "\n"
    if kind == "missing_row":
        return "\n".join(good[:-1]) + "\n"
    if kind == "order":
        return "\n".join(good[:2] + [good[3], good[2]] + good[4:]) + "\n"
    if kind == "no_data":
        return "\n".join(good[:2]) + "\n"
    raise AssertionError(kind)


@pytest.mark.parametrize("kind, why", [
    ("empty", "not a hoard-bias gmid table"),
    ("title", "not a hoard-bias gmid table"),
    ("columns", "column line is not"),
    ("short_line", "data line 5 has 14 fields"),
    ("text", "not a number"),
    ("nan_where_not_allowed", "vth_v = nan is not a finite number"),
    ("missing_row", "do not fill the grid"),
    ("order", "out of the grid's order"),
    ("no_data", "no data lines"),
])
def test_garbled_table_fails_to_load(tmp_path, kind, why):
    p = tmp_path / "t.csv"
    p.write_text(garble(kind))
    with pytest.raises(HoardError, match=why):
        lookup.load(p)


# --- one lookup between grid points, by hand from its neighbours ---------------------------------

def test_one_lookup_between_grid_points_against_its_neighbours_by_hand(tmp_path):
    """A table of values with no pattern (fixed seed), and a point between grid points on all five axes: the
    lookup is the sum of its 32 neighbours' values, read from the table's text, each weighted by the product
    of its axes' fractions (the length's in log(L)), worked out here without the module."""
    import random
    rnd = random.Random(36)
    vals = {}
    rows = []
    for t in TEMPS:
        for l_um in LS:
            for vsb in VSBS:
                for vds in VDSS:
                    for vgs in VGSS:
                        v = rnd.uniform(1e-7, 1e-5)
                        vals[(t, l_um, vsb, vds, vgs)] = float(f"{v:.12g}")
                        rows.append(f"{t:g},{l_um:g},{vsb:g},{vds:g},{vgs:g},{v:.12g},10,0.1,1e9,1e-15,1e-12,"
                                    f"0.3,0.1,0.8,1e6")
    p = tmp_path / "t.csv"
    p.write_text(table_text(rows=rows))
    at = dict(temp=40.0, l_um=1.7, vsb=0.05, vds=0.2, vgs=0.75)
    # fractions along each axis: (40-27)/(85-27); log(1.7/1)/log(4/1); 0.05/0.2; 0.2/0.6; (0.75-0.6)/0.3
    frac = [13 / 58, math.log(1.7) / math.log(4), 0.25, 1 / 3, 0.5]
    lo_hi = [TEMPS, LS, VSBS, VDSS, (0.6, 0.9)]
    want = 0.0
    for bits in range(32):
        w, key = 1.0, []
        for k in range(5):
            hi = (bits >> (4 - k)) & 1
            w *= frac[k] if hi else 1 - frac[k]
            key.append(lo_hi[k][hi])
        want += w * vals[tuple(key)]
    got = lookup.load(p).value("id_per_w", **at)
    assert got == pytest.approx(want, rel=1e-12)


# --- the arrays that gmid keeps beside each table ------------------------------------------------

def _with_arrays(tmp_path, text):
    p = tmp_path / "sg13_lv_nmos_typ.csv"
    p.write_text(text)
    lookup.write_arrays(lookup.arrays_path(p), p, text)
    return p


def _same(a, b):
    assert a.axes == b.axes and a.header == b.header and (a.device, a.corner) == (b.device, b.corner)
    for q in lookup.QUANTITIES:
        assert np.array_equal(a.data[q], b.data[q], equal_nan=True), q


def test_the_arrays_beside_a_table_are_read_in_place_of_its_text(tmp_path, monkeypatch):
    p = _with_arrays(tmp_path, table_text())
    from_text = lookup.load(p)
    monkeypatch.setattr(lookup, "_parse", lambda *a: pytest.fail("the text was parsed, not the arrays read"))
    _same(lookup.load(p), from_text)
    monkeypatch.undo()
    lookup.arrays_path(p).unlink()
    _same(lookup.load(p), from_text)


@pytest.mark.parametrize("kind, why", [
    ("short_line", "data line 5 has 14 fields"),
    ("nan_where_not_allowed", "vth_v = nan is not a finite number"),
    ("order", "out of the grid's order"),
    ("missing_row", "do not fill the grid"),
])
def test_a_table_changed_after_its_arrays_is_read_from_its_text_and_fails(tmp_path, kind, why):
    """Arrays made from the good text stay beside a table garbled later: they are not used for it."""
    p = _with_arrays(tmp_path, table_text())
    p.write_text(garble(kind))
    with pytest.raises(HoardError, match=why):
        lookup.load(p)


@pytest.mark.parametrize("garbled", [b"", b"PK\x03\x04 not a zip", b"\x93NUMPY"])
def test_garbled_arrays_beside_a_good_table_leave_the_text_to_be_read(tmp_path, garbled):
    p = _with_arrays(tmp_path, table_text())
    from_arrays = lookup.load(p)
    lookup.arrays_path(p).write_bytes(garbled)
    _same(lookup.load(p), from_arrays)


def test_arrays_are_not_written_for_a_garbled_table(tmp_path):
    p = tmp_path / "t.csv"
    with pytest.raises(HoardError, match="out of the grid's order"):
        lookup.write_arrays(tmp_path / "t.npz", p, garble("order"))
    assert not (tmp_path / "t.npz").exists()
