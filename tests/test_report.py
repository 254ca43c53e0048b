"""The datasheet table writer: worst pick, limits, figures at every point, and inputs that must fail."""

from pathlib import Path

import pytest

from hoard_bias import limits, report
from hoard_bias.errors import HoardError
from hoard_bias.limits import Row
from hoard_bias.report import Figure, ReportError, check_points, read_values, table, worst

ROOT = Path(__file__).resolve().parent.parent
LIMITS = str(ROOT / "signoff/si_cell.limits.toml")
OWN = str(ROOT / "signoff/si_cell.toml")


def row(name, lo, hi, unit):
    return Row(name, f"b.{name}", lo, hi, unit, False, "", (), None, None, None, "test")


OFFSET = row("offset", -200.0, 200.0, "nA")
SUPPLY = row("supply", None, 60.0, "uA")


def fig(v, where="typ temp=27", row="offset"):
    return Figure(row, where, v, "nA", "schematic")


def test_margin_just_past_each_limit():
    assert OFFSET.margin(200.001) < 0 < OFFSET.margin(199.999)
    assert OFFSET.margin(-200.001) < 0 < OFFSET.margin(-199.999)
    assert SUPPLY.margin(60.001) < 0 < SUPPLY.margin(59.999)


# the worst is the least margin to either limit: unequal values of both signs, in both orders. (1, -150) and
# (150, -160) alone would also pass a pick of the least value; (180, -20) is what tells the two apart.
@pytest.mark.parametrize("values, want", [((1, -150), -150), ((-150, 1), -150), ((150, -160), -160),
                                          ((-160, 150), -160), ((180, -20), 180), ((-20, 180), 180),
                                          ((-180, 20), -180), ((20, -180), -180)])
def test_worst_picks_least_margin_in_both_orders(values, want):
    figs = [fig(values[0], "a"), fig(values[1], "b")]
    assert worst(figs, OFFSET).value == want


def test_worst_of_nothing_fails():
    with pytest.raises(ReportError):
        worst([], OFFSET)


def test_read_values_and_table(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text(
        "row,where,value,unit,netlist\n"
        "offset,typ temp=27,3.5,nA,schematic\n"
        "offset,fast temp=85,-120,nA,schematic\n"
        "supply,typ temp=27,38,uA,schematic\n"
        "supply,typ temp=27,39,uA,schematic\n"
    )
    figs = read_values(p)
    assert [f.value for f in figs] == [3.5, -120.0, 38.0, 39.0]
    lines = table(figs, limits.read(LIMITS).rows)
    text = "\n".join(lines)
    assert "-120 at fast temp=85" in text
    assert "| typ temp=27 | 38, 39 |" in text
    assert "-200 .. 200" in text and "<= 60" in text


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(ReportError, match="no such values file"):
        read_values(tmp_path / "absent.csv")


@pytest.mark.parametrize(
    "body",
    [
        "row,where,value\noffset,typ,1\n",  # a column missing
        "row,where,value,unit,netlist\noffset,typ,abc,nA,schematic\n",  # garbled number
        "row,where,value,unit,netlist\noffset,typ,nan,nA,schematic\n",  # not finite
        "row,where,value,unit,netlist\noffset,typ,,nA,schematic\n",  # empty
        "row,where,value,unit,netlist\n",  # no figures at all
    ],
)
def test_garbled_values_fail(tmp_path, body):
    p = tmp_path / "values.csv"
    p.write_text(body)
    with pytest.raises(ReportError):
        read_values(p)


def test_row_not_in_limits_fails():
    with pytest.raises(ReportError, match="not in the limits"):
        table([fig(1, row="nosuchrow")], limits.read(LIMITS).rows)


# --- every point there -------------------------------------------------------------------------------------
NINE = [f"{c} temp={t}.0" for c in ("typ", "slow", "fast") for t in (-40, 27, 85)]


def test_all_nine_points_pass_and_one_of_nine_fails():
    lim = limits.read_all([LIMITS, OWN])
    check_points([fig(1.0, w) for w in NINE], lim)
    with pytest.raises(ReportError, match="figures at 1 of 9 points; missing typ -40 C"):
        check_points([fig(1.0, "typ temp=27.0")], lim)
    with pytest.raises(ReportError, match="missing fast 85 C"):
        check_points([fig(1.0, w) for w in NINE[:-1]], lim)


def test_a_point_the_limits_do_not_name_fails():
    lim = limits.read(LIMITS)
    with pytest.raises(ReportError, match="do not name: typ 60 C"):
        check_points([fig(1.0, w) for w in NINE] + [fig(1.0, "typ temp=60")], lim)


def test_a_narrowed_run_holds_its_own_points():
    lim = limits.read(LIMITS)
    check_points([fig(1.0, "fast temp=27")], lim, corners=["fast"], temps=[27.0])
    with pytest.raises(ReportError, match="missing fast 85 C"):
        check_points([fig(1.0, "fast temp=27")], lim, corners=["fast"], temps=[27.0, 85.0])


def test_a_layout_figure_has_no_points():
    lim = limits.read(LIMITS)
    check_points([Figure("area", "si_cell", 1283.0, "um2", "layout")], lim)


def test_report_command_refuses_one_point_of_nine(tmp_path, capsys):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\noffset,typ temp=27.0,3.5,nA,rc\n")
    assert report.main(["--limits", LIMITS, "--run", "r", "--title", "t", str(p)]) == 1
    cap = capsys.readouterr()
    assert cap.out == "" and len(cap.err.strip().splitlines()) == 1 and "1 of 9 points" in cap.err
    p.write_text("row,where,value,unit,netlist\n" + "".join(f"offset,{w},3.5,nA,rc\n" for w in NINE))
    assert report.main(["--limits", LIMITS, "--run", "r", "--title", "t", str(p)]) == 0


@pytest.mark.parametrize("where", ["temp=27 typ", "", "typ temp=hot"])
def test_garbled_where_fails(where):
    with pytest.raises(ReportError):
        report.point_of(where)


def test_limits_garbled_fails(tmp_path):
    p = tmp_path / "x.toml"
    p.write_text("[[spec]\n")
    with pytest.raises(HoardError, match="not TOML"):
        limits.read(p)


def test_where_of_a_statistic_row():
    # signoff writes a mismatch row's where with the statistic after a comma
    assert report.point_of("typ temp=-40, 3sigma of 40 samples") == ("typ", -40.0)
    assert report.point_of("fast temp=27.0") == ("fast", 27.0)


def test_a_run_at_more_temperatures_than_the_row_names():
    # make pattern runs rows written at 27 C at all nine points: --temp names them
    lim = limits.read_all([LIMITS, OWN])
    figs = [Figure("pattern", w, 1.0, "nA", "rc") for w in NINE]
    with pytest.raises(ReportError, match="do not name"):
        check_points(figs, lim)
    check_points(figs, lim, temps=[-40.0, 27.0, 85.0])
    with pytest.raises(ReportError, match="missing typ -40 C"):
        check_points(figs[1:], lim, temps=[-40.0, 27.0, 85.0])


def test_a_row_without_temperatures_holds_at_the_corners_own(tmp_path):
    # a row that names no at.temp is judged at each corner's own temperature (27 C here), as signoff runs it
    p = tmp_path / "l.toml"
    p.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\ntemp = 27\n[[corner]]\nname = "fast"\nprocess = "ff"\n'
                 'temp = 27\n[[spec]]\nname = "x"\nfigure = "b.x"\nmax = 1\n')
    lim = limits.read(p)
    check_points([fig(0.5, "typ temp=27.0", "x"), fig(0.5, "fast temp=27.0", "x")], lim)
    with pytest.raises(ReportError, match="missing fast 27 C"):
        check_points([fig(0.5, "typ temp=27.0", "x")], lim)
