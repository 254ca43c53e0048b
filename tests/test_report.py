"""The datasheet table writer: worst pick, limits, and inputs that must fail."""

import pytest

from hoard_bias.report import Figure, Limit, ReportError, margin, read_limits, read_values, table, worst

LIMITS = "signoff/si_cell.limits.toml"
OFFSET = Limit("offset", -200.0, 200.0, "nA", False)
SUPPLY = Limit("supply", None, 60.0, "uA", False)


def fig(v, where="typ temp=27", row="offset"):
    return Figure(row, where, v, "nA", "schematic")


def test_margin_just_past_each_limit():
    assert margin(200.001, OFFSET) < 0 < margin(199.999, OFFSET)
    assert margin(-200.001, OFFSET) < 0 < margin(-199.999, OFFSET)
    assert margin(60.001, SUPPLY) < 0 < margin(59.999, SUPPLY)


@pytest.mark.parametrize("order", [(1, -150), (-150, 1)])
def test_worst_picks_least_margin_in_both_orders(order):
    figs = [fig(order[0], "a"), fig(order[1], "b")]
    assert worst(figs, OFFSET).value == -150


@pytest.mark.parametrize("order", [(150, -160), (-160, 150)])
def test_worst_compares_both_limits(order):
    figs = [fig(v) for v in order]
    assert worst(figs, OFFSET).value == -160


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
    lines = table(figs, read_limits(LIMITS))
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
        table([fig(1, row="nosuchrow")], read_limits(LIMITS))


def test_limits_garbled_fails(tmp_path):
    p = tmp_path / "x.toml"
    p.write_text("[[spec]\n")
    with pytest.raises(ReportError):
        read_limits(p)


def test_limits_files_add_up_and_a_row_twice_fails():
    from hoard_bias.report import merge_limits
    both = merge_limits([read_limits(LIMITS), read_limits("signoff/si_cell.toml")], [LIMITS, "signoff/si_cell.toml"])
    assert {"offset", "offset_skew", "supply_step"} <= set(both)
    assert both["offset_skew"].lo == -200 and both["supply_step"].hi == 10
    with pytest.raises(ReportError, match="already in another"):
        merge_limits([read_limits(LIMITS), read_limits(LIMITS)], [LIMITS, LIMITS])
