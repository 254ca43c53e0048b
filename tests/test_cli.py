"""The command line: every planned command exists; those not built yet say so."""

import os
import subprocess
import sys

import pytest

from hoard_bias import __version__
from hoard_bias.cli import COMMANDS, EXIT_NOT_BUILT, join_negative_values, main

PLANNED = ["gmid", "size", "trim", "rsd", "check"]
NOT_BUILT = ["trim", "rsd", "check"]


def run(*args):
    return subprocess.run([sys.executable, "-m", "hoard_bias", *args],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)


def test_commands_are_the_plans():
    assert list(COMMANDS) == PLANNED


@pytest.mark.parametrize("cmd", NOT_BUILT)
def test_not_built_yet(cmd):
    r = run(cmd, "--dev", "x")  # further arguments are accepted and ignored
    assert r.returncode == EXIT_NOT_BUILT != 0
    assert r.stderr.splitlines() == [f"hoard-bias {cmd}: not built yet"]
    assert r.stdout == ""


@pytest.mark.parametrize("args, line", [
    ([], "hoard-bias: the following arguments are required: command; see `hoard-bias --help`"),
    (["nocommand"], "hoard-bias: argument command: invalid choice: 'nocommand' (choose from 'gmid', 'size', 'trim', "
                    "'rsd', 'check'); see `hoard-bias --help`"),
])
def test_no_or_unknown_command_fails(args, line):
    r = run(*args)
    assert r.returncode == 2
    assert r.stderr.splitlines() == [line]


# usage errors: one line that names the option and the command's --help, exit 2 (issue 33, item 4; argparse
# printed the whole usage before)
@pytest.mark.parametrize("args, line", [
    (["size", "si-cell", "--range", "10u", "--nooption", "1"],
     "hoard-bias size: unrecognized arguments: --nooption 1; see `hoard-bias size --help`"),
    (["size", "si-cell", "--range"], "hoard-bias size: argument --range: expected one argument; see "
                                     "`hoard-bias size --help`"),
    (["size"], "hoard-bias size: the following arguments are required: block; see `hoard-bias size --help`"),
    (["gmid", "--dev", "sg13_lv_nmos", "--corners"],
     "hoard-bias gmid: argument --corners: expected one argument; see `hoard-bias gmid --help`"),
])
def test_a_usage_error_is_one_line_naming_the_command_s_help(args, line):
    r = run(*args)
    assert r.returncode == 2
    assert r.stdout == ""
    assert r.stderr.splitlines() == [line]


@pytest.mark.parametrize("value, line", [
    ("two", "hoard-bias size: argument -j: can't read 'two' as a count; see `hoard-bias size --help`"),
    ("0", "hoard-bias size: argument -j: must be at least 1, got 0; see `hoard-bias size --help`"),
    ("-1", "hoard-bias size: argument -j: must be at least 1, got -1; see `hoard-bias size --help`"),
])
def test_size_refuses_a_count_of_runs_below_one_before_anything_runs(tmp_path, value, line):
    """-j 0 was taken by size and started gmid '0 at a time' when the tables were missing; now it is refused
    before any file or folder is made, and `-j two` is a usage error like the others, exit 2 (issue 33, item 4)."""
    r = subprocess.run([sys.executable, "-m", "hoard_bias", "size", "si-cell", "--range", "10u", "--clock", "1M",
                        "--settle", "0.1%", "-j", value, "--gmid", "nogmid", "--out", "out"], cwd=tmp_path,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)
    assert r.returncode == 2
    assert r.stdout == ""
    assert r.stderr.splitlines() == [line]
    assert list(tmp_path.iterdir()) == []


def test_jobs_take_the_nearest_good_count():
    from hoard_bias.gmid import jobs_count
    assert jobs_count("1") == 1 and jobs_count("16") == 16


def test_version(capsys):
    with pytest.raises(SystemExit) as exc:
        main(["--version"])
    assert exc.value.code == 0
    assert capsys.readouterr().out.strip() == f"hoard-bias {__version__}"


def test_gmid_is_built_and_checks_its_arguments():
    r = run("gmid", "--dev", "sg13_lv_nmos")  # --corners is required
    assert r.returncode == 2
    assert "--corners" in r.stderr
    assert "not built yet" not in r.stderr


def test_gmid_refuses_an_unknown_option():
    r = run("gmid", "--dev", "sg13_lv_nmos", "--corners", "typ", "--nooption", "1")
    assert r.returncode == 2
    assert "unrecognized arguments: --nooption 1" in r.stderr


@pytest.mark.parametrize("argv, want", [
    (["--temps", "-40,27,85"], ["--temps=-40,27,85"]),
    (["--temps", "27"], ["--temps", "27"]),
    (["--temps", "-.5"], ["--temps=-.5"]),
    (["--temps", "--grid"], ["--temps", "--grid"]),
    (["--dev", "-40"], ["--dev", "-40"]),
])
def test_negative_temperatures_reach_the_option(argv, want):
    assert join_negative_values(argv) == want


def test_help_says_which_commands_are_built():
    r = run("--help")
    assert r.returncode == 0
    text = " ".join(r.stdout.split())  # argparse wraps lines
    assert "Built: gmid, size. Not built yet: trim, rsd, check (each says so and exits 3)." in text
    for cmd in NOT_BUILT:
        line = [ln for ln in r.stdout.splitlines() if ln.strip().startswith(cmd + " ")]
        assert line, cmd
    assert text.count(f"(not built yet: it says so and exits {EXIT_NOT_BUILT})") == len(NOT_BUILT)


@pytest.mark.parametrize("cmd", NOT_BUILT)
def test_a_command_not_built_says_so_in_its_help(cmd):
    r = run(cmd, "--help")
    assert r.returncode == 0
    assert f"Not built yet: it says so and exits {EXIT_NOT_BUILT}." in " ".join(r.stdout.split())


def test_gmid_help_does_not_say_not_built():
    r = run("gmid", "--help")
    assert r.returncode == 0 and "not built" not in r.stdout.lower()


def test_help_shows_the_defaults():
    """A newcomer reads the defaults in --help (issue 33, item 5): gmid's temperatures, grid and folder; size's
    output folder, tables, template, limits and report, what --compare ignores, and RANGE as the metavar."""
    def run(*args):   # a wide terminal: argparse would break a path at its hyphens
        return subprocess.run([sys.executable, "-m", "hoard_bias", *args], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=60, env={**os.environ, "COLUMNS": "300"})
    g = " ".join(run("gmid", "--help").stdout.split())
    for want in ("(default -40,27,85)", "(default full;", "(default build/gmid,", "at least 1 (default: the cores"):
        assert want in g, want
    r = run("size", "--help")
    assert r.returncode == 0
    text = " ".join(r.stdout.split())
    for want in ("--range RANGE", "(default build/size/si_cell-RANGE-CLOCK-BANDpct, such as "
                 "build/size/si_cell-10u-1M-0.1pct)", "(default build/gmid)",
                 "(default blocks/si_cell/template/si_cell.sch)", "(default signoff/si_cell.limits.toml)",
                 "(default signoff/si_cell.toml)", "(default build/signoff/si_cell/report.json)",
                 "ignores --gmid, --template, --limits and --config", "with its %% sign".replace("%%", "%")):
        assert want in text, want
    assert "RANGE_" not in text


def test_size_ref_is_not_built_yet():
    """size is built for si-cell; its other block, ref, says it is not built and exits 3."""
    r = run("size", "ref", "--iref", "10u")
    assert r.returncode == EXIT_NOT_BUILT
    assert r.stderr.splitlines() == ["hoard-bias size ref: not built yet"]


def test_size_refuses_an_unknown_block():
    r = run("size", "nocell", "--range", "10u", "--clock", "1M", "--settle", "0.1%")
    assert r.returncode == 1
    assert r.stderr.splitlines() == ["hoard-bias size: unknown block 'nocell' (known: si-cell; ref is not built yet)"]


def test_a_file_error_no_check_named_is_still_one_line(monkeypatch, capsys):
    """The net under the command: an OSError that no check turned into a HoardError."""
    from hoard_bias import gmid

    def fails(*a, **k):
        raise PermissionError(13, "Permission denied", "build/gmid/x.csv")

    monkeypatch.setattr(gmid, "build", fails)
    assert main(["gmid", "--dev", "sg13_lv_nmos", "--corners", "typ"]) == 1
    assert capsys.readouterr().err.splitlines() == ["hoard-bias gmid: build/gmid/x.csv: Permission denied"]
