"""The one reader of limits files, hoard_bias/limits.py: the locked rows and corners as written, the project's
own rows added, the points of a row, and files that must fail."""

from pathlib import Path

import pytest

from hoard_bias import limits
from hoard_bias.errors import HoardError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/si_cell.limits.toml"
OWN = ROOT / "signoff/si_cell.toml"


def test_locked_rows_are_kept_as_written():
    lim = limits.read(LIMITS)
    assert [c.name for c in lim.corners] == ["typ", "slow", "fast"]
    assert (lim.corner("slow").process, lim.corner("slow").cap, lim.corner("fast").res) == ("ss", "wcs", "bcs")
    off = lim.row("offset")
    assert (off.lo, off.hi, off.unit, off.bench, off.result) == (-200, 200, "nA", "offset", "offset_na")
    assert type(off.lo) is int                         # the file's own number, not a recomputed one
    assert lim.row("noise").stretch and not lim.row("droop").stretch
    assert lim.row("offset_mc").samples == 40 and lim.row("offset_mc").statistic == "3sigma"
    assert lim.row("area").of_layout and not lim.row("offset").of_layout


def test_points_of_a_row():
    lim = limits.read(LIMITS)
    assert lim.points(lim.row("offset_mc")) == [(c, t) for c in ("typ", "slow", "fast") for t in (-40.0, 27.0, 85.0)]
    assert lim.points(lim.row("area")) == [("typ", 27.0), ("slow", 27.0), ("fast", 27.0)]   # the corners' own


def test_own_rows_add_up_and_a_row_twice_fails():
    both = limits.read_all([LIMITS, OWN])
    assert {"offset", "offset_skew", "supply_step"} <= set(both.rows)
    assert both.row("offset_skew").lo == -200 and both.row("supply_step").hi == 10
    assert both.row("offset_skew").source == str(OWN)
    with pytest.raises(HoardError, match="row 'nonlinearity' is already in"):
        limits.read_all([LIMITS, LIMITS])


@pytest.mark.parametrize("body, match", [
    ("[[spec]\n", "not TOML"),
    ('[[spec]]\nfigure = "a.b"\n', "has no name"),
    ('[[spec]]\nname = "x"\nfigure = "ab"\n', "no BENCH.NAME figure"),
    ('[[spec]]\nname = "x"\nfigure = "a.b"\nmax = "10"\n', "max is not a number"),
    ('[[spec]]\nname = "x"\nfigure = "a.b"\nmax = true\n', "max is not a number"),
    ('[[spec]]\nname = "x"\nfigure = "a.b"\nmax = nan\n', "max is not a number"),
    ('[[spec]]\nname = "x"\nfigure = "a.b"\nat = {temp = ["hot"]}\n', "temperature is not a number"),
    ('[[spec]]\nname = "x"\nfigure = "a.b"\nsamples = 0\n', "samples that are not a count"),
    ('[[corner]]\nname = "typ"\n[[spec]]\nname = "x"\nfigure = "a.b"\n', "without name or process"),
    ('kind = "analog"\n', "has no \\[\\[spec\\]\\] rows"),
])
def test_garbled_files_fail(tmp_path, body, match):
    p = tmp_path / "l.toml"
    p.write_text(body)
    with pytest.raises(HoardError, match=match):
        limits.read(p)


def test_a_missing_file_or_row_fails(tmp_path):
    with pytest.raises(HoardError, match="can't be read"):
        limits.read(tmp_path / "absent.toml")
    with pytest.raises(HoardError, match="no \\[\\[spec\\]\\] row 'nokit'"):
        limits.read(LIMITS).row("nokit")


def test_a_row_of_an_unknown_corner_fails(tmp_path):
    p = tmp_path / "l.toml"
    p.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\n[[spec]]\nname = "x"\nfigure = "a.b"\n'
                 'corners = ["nokit"]\n')
    lim = limits.read(p)
    with pytest.raises(HoardError, match="names the corner 'nokit'"):
        lim.points(lim.row("x"))
