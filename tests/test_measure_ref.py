"""Short cases for hoard_bias/measure_ref.py, the post script of ref's ratios, startup and startup_mc benches: the
worst pick in both orders, a case just past each limit of the rows it feeds (read from the locked limits and the
block's own configuration), and missing or garbled logs that must fail with a failing figure."""

import pytest

from hoard_bias import limits
from hoard_bias import measure_ref as m

LIM = limits.read_all(["signoff/ref.limits.toml", "signoff/ref.toml"])
RATIO_ORDER = [(c, o) for c in m.RATIO_CASES for o in m.RATIO_OUTPUTS]


def figure(out, name):
    lines = [ln for ln in out.splitlines() if ln.startswith(f"{name} = ")]
    assert len(lines) == 1, out
    return float(lines[0].split("=")[1])


# --- ratios -----------------------------------------------------------------------------------------

def ratio_log(tmp_path, values, extra=(), drop=None):
    """A run log with the fourteen ratios cases, values in RATIO_CASES x RATIO_OUTPUTS order (%)."""
    lines = [f"ratios_case {c} {o} {v}" for (c, o), v in zip(RATIO_ORDER, values) if (c, o) != drop]
    (tmp_path / "run.log").write_text("\n".join(["some ngspice line", *lines, *extra]) + "\n")
    return str(tmp_path / "run.log")


def test_ratios_worst_is_the_largest_magnitude_in_either_order(tmp_path, capsys):
    # -0.3 and +0.2 %: the worst is -0.3 whichever case holds it, and its sign is kept
    for k_neg, k_pos in ((3, 10), (10, 3)):
        values = [0.01] * 14
        values[k_neg], values[k_pos] = -0.3, 0.2
        assert m.main(["ratios", ratio_log(tmp_path, values)]) == 0
        assert figure(capsys.readouterr().out, "ratio_err_pct") == -0.3
    for k_pos, k_neg in ((0, 13), (13, 0)):
        values = [0.0] * 14
        values[k_pos], values[k_neg] = 0.3, -0.2
        assert m.main(["ratios", ratio_log(tmp_path, values)]) == 0
        assert figure(capsys.readouterr().out, "ratio_err_pct") == 0.3


def test_ratios_just_past_both_limits(tmp_path, capsys):
    row = LIM.row("ratios")
    assert (row.lo, row.hi) == (-0.5, 0.5)
    for past in (0.501, -0.501):
        values = [0.499, -0.499] * 7
        values[9] = past
        assert m.main(["ratios", ratio_log(tmp_path, values)]) == 0
        got = figure(capsys.readouterr().out, "ratio_err_pct")
        assert got == past and row.margin(got) < 0
    assert m.main(["ratios", ratio_log(tmp_path, [0.499, -0.499] * 7)]) == 0
    assert row.margin(figure(capsys.readouterr().out, "ratio_err_pct")) > 0


@pytest.mark.parametrize("bad", ["missing case", "repeated case", "unknown case", "unknown output",
                                 "garbled number", "nan", "no log"])
def test_ratios_bad_logs_fail(tmp_path, capsys, bad):
    extra = {"repeated case": ["ratios_case 4 iref2 0.1"],
             "unknown case": ["ratios_case 7 iref2 0.1"],
             "unknown output": ["ratios_case 4 iref 0.1"],
             "garbled number": ["ratios_case 4 iref2 zero.1"],
             "nan": ["ratios_case 4 iref2 nan"]}.get(bad, [])
    drop = ("4", "iref2") if bad in ("missing case", "garbled number", "nan") else None
    path = ratio_log(tmp_path, [0.1] * 14, extra, drop=drop)
    if bad == "no log":
        (tmp_path / "run.log").unlink()
    assert m.main(["ratios", path]) == 1
    got = figure(capsys.readouterr().out, "ratio_err_pct")
    assert got == m.FAIL_RATIO_ERR_PCT and LIM.row("ratios").margin(got) < 0


# --- startup and startup_mc -------------------------------------------------------------------------

def startup_log(tmp_path, values, offsets=m.STARTUP_OFFSETS, extra=(), drop=None):
    """A run log with one startup case for each ramp and offset, Iref values (uA) in that order."""
    cases = [(r, o) for r in m.STARTUP_RAMPS for o in offsets]
    lines = [f"startup_case {r} {o} {v} 16" for (r, o), v in zip(cases, values) if (r, o) != drop]
    (tmp_path / "run.log").write_text("\n".join([*lines, *extra]) + "\n")
    return str(tmp_path / "run.log")


def test_startup_worst_is_the_farthest_from_10_ua_in_either_order(tmp_path, capsys):
    # 9.7 (0.3 below) and 10.2 (0.2 above): 9.7 is the figure wherever it stands; then 10.3 against 9.8
    for values in ([10.0, 9.7, 10.2, 10.0, 10.0, 10.0], [10.0, 10.2, 10.0, 10.0, 9.7, 10.0]):
        assert m.main(["startup", startup_log(tmp_path, values)]) == 0
        assert figure(capsys.readouterr().out, "iref_ua") == 9.7
    for values in ([10.3, 9.8, 10.0, 10.0, 10.0, 10.0], [9.8, 10.0, 10.0, 10.0, 10.0, 10.3]):
        assert m.main(["startup", startup_log(tmp_path, values)]) == 0
        assert figure(capsys.readouterr().out, "iref_ua") == 10.3


def test_startup_just_past_both_limits(tmp_path, capsys):
    row = LIM.row("startup")
    assert (row.lo, row.hi) == (9.5, 10.5)
    for past in (9.499, 10.501):
        assert m.main(["startup", startup_log(tmp_path, [9.501, 10.499, past, 10.0, 10.0, 10.0])]) == 0
        got = figure(capsys.readouterr().out, "iref_ua")
        assert got == past and row.margin(got) < 0
    assert m.main(["startup", startup_log(tmp_path, [9.501, 10.499, 10.0, 10.0, 10.0, 10.0])]) == 0
    assert row.margin(figure(capsys.readouterr().out, "iref_ua")) > 0


def test_startup_mc_reads_the_two_ramps_without_offset(tmp_path, capsys):
    row = LIM.row("startup_mc")
    assert (row.lo, row.hi, row.samples) == (9.5, 10.5, 10)
    for values in ([9.49, 10.2], [10.2, 9.49]):
        assert m.main(["startup_mc", startup_log(tmp_path, values, m.STARTUP_MC_OFFSETS)]) == 0
        got = figure(capsys.readouterr().out, "iref_ua")
        assert got == 9.49 and row.margin(got) < 0
    # a log of the six-case bench is not the startup_mc bench's
    assert m.main(["startup_mc", startup_log(tmp_path, [10.0] * 6)]) == 1
    assert figure(capsys.readouterr().out, "iref_ua") == m.FAIL_IREF_UA


@pytest.mark.parametrize("bad", ["missing case", "repeated case", "unknown ramp", "code out of range",
                                 "garbled number", "inf", "no log"])
def test_startup_bad_logs_fail(tmp_path, capsys, bad):
    extra = {"repeated case": ["startup_case 1m 0 10.0 16"],
             "unknown ramp": ["startup_case 100u 0 10.0 16"],
             "code out of range": ["startup_case 1m 0 10.0 32"],
             "garbled number": ["startup_case 1m 0 ten 16"],
             "inf": ["startup_case 1m 0 inf 16"]}.get(bad, [])
    drop = ("1m", "0") if bad in ("missing case", "code out of range", "garbled number", "inf") else None
    path = startup_log(tmp_path, [10.0] * 6, extra=extra, drop=drop)
    if bad == "no log":
        (tmp_path / "run.log").unlink()
    assert m.main(["startup", path]) == 1
    got = figure(capsys.readouterr().out, "iref_ua")
    assert got == m.FAIL_IREF_UA and LIM.row("startup").margin(got) < 0


def test_usage():
    assert m.main([]) == 2
    assert m.main(["transfer"]) == 2
