"""`hoard-bias gmid` and its output folder: filesystem errors as one line, a run's tables and plots
replaced all or none, the ngspice runs ended with the command on a signal, and a failed run that keeps
the sweeps of the good tables (the failing cases of the gmid repair issue, each run first on the code
before the repair, where each of them failed)."""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from hoard_bias import files, gmid
from hoard_bias.errors import HoardError

from test_gmid import SMALL, needs_ngspice

CI = ["--grid", "ci", "--temps", "27"]


def run(*args, cwd, env=None):
    return subprocess.run([sys.executable, "-m", "hoard_bias", "gmid", *args], cwd=cwd, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=300, env=env)


def one_line(r):
    assert r.returncode == 1, r.stderr
    assert r.stdout == ""
    lines = r.stderr.splitlines()
    assert lines and lines[-1].startswith("hoard-bias gmid: ")
    assert "Traceback" not in r.stderr
    return lines[-1]


def listing(folder: Path) -> dict[str, bytes | None]:
    """Every path below folder with its bytes (None for a folder)."""
    return {str(p.relative_to(folder)): (None if p.is_dir() else p.read_bytes())
            for p in sorted(folder.rglob("*"))}


# --- --out that is no folder -------------------------------------------------------------------------

@pytest.mark.parametrize("out, why", [
    ("afile/tables", "--out afile/tables: can't make the folder (Not a directory)"),  # under a file
    ("afile", "--out afile: not a folder"),                                           # a file itself
])
def test_out_that_is_or_lies_under_a_regular_file_is_one_line(tmp_path, out, why):
    (tmp_path / "afile").write_text("keep\n")
    r = run("--dev", "sg13_lv_nmos", "--corners", "typ", *CI, "--out", out, cwd=tmp_path)
    assert one_line(r) == f"hoard-bias gmid: {why}"
    assert listing(tmp_path) == {"afile": b"keep\n"}


@pytest.mark.parametrize("out", ["", " "])
def test_empty_out_is_one_line_and_writes_nothing(tmp_path, out):
    r = run("--dev", "sg13_lv_nmos", "--corners", "typ", *CI, "--out", out, cwd=tmp_path)
    assert "--out: empty" in one_line(r)
    assert list(tmp_path.iterdir()) == []


@needs_ngspice
def test_missing_matplotlib_is_one_line(tmp_path):
    """matplotlib hidden (a sitecustomize that blocks its import): one line, exit 1, no table."""
    hide = tmp_path / "hide"
    hide.mkdir()
    (hide / "sitecustomize.py").write_text("import sys\nsys.modules['matplotlib'] = None\n")
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(hide), os.environ.get("PYTHONPATH")])))
    r = run("--dev", "sg13_lv_nmos", "--corners", "typ", *CI, "--out", "tables", cwd=tmp_path, env=env)
    assert "the plots need matplotlib, which can't be imported (" in one_line(r)
    assert not list((tmp_path / "tables").glob("*.csv"))


# --- all or none ---------------------------------------------------------------------------------------

def old_set(out: Path, devices, corners):
    """An earlier run's tables, plots and sweeps in out."""
    out.mkdir(parents=True, exist_ok=True)
    for d in devices:
        for c in corners:
            (out / f"{d}_{c}.csv").write_text(f"old table {d} {c}\n")
            (out / f"{d}_{c}.png").write_text(f"old plot {d} {c}\n")
    (out / "runs").mkdir(exist_ok=True)
    (out / "runs" / "old_sweep.txt").write_text("old sweep\n")


def test_a_target_that_is_a_folder_replaces_nothing(tmp_path):
    devs, corners = ["sg13_lv_nmos", "sg13_lv_pmos"], ["typ", "fast"]
    out = tmp_path / "tables"
    old_set(out, devs, corners)
    (out / "sg13_lv_pmos_typ.csv").unlink()
    (out / "sg13_lv_pmos_typ.csv").mkdir()
    before = listing(out)
    r = run("--dev", ",".join(devs), "--corners", ",".join(corners), *CI, "--out", "tables", cwd=tmp_path)
    line = one_line(r)
    assert "sg13_lv_pmos_typ.csv" in line and "folder" in line
    after = listing(out)
    assert {k: v for k, v in after.items() if not k.startswith("runs.new")} == before
    assert not [k for k in after if k.endswith(".tmp") or k.endswith(".old")]


@needs_ngspice
@pytest.mark.parametrize("fail_at", [1, 2, 4, 5])
def test_a_failed_rename_puts_every_old_file_back(tmp_path, monkeypatch, fail_at):
    """Four files and the runs folder are replaced by renames; whichever rename fails, every old file
    and the old sweeps are back, and no temporary or set-aside file is left."""
    out = tmp_path / "tables"
    old_set(out, ["sg13_lv_nmos"], ["typ", "fast"])
    before = listing(out)
    real = os.replace
    puts = []

    def replace(src, dst):
        # the renames that put this run's files in place (a temporary file or the new sweeps folder onto
        # its final name) are counted; the fail_at-th of them fails
        if str(src).endswith(".tmp") or Path(src).name == "runs.new":
            puts.append(src)
            if len(puts) == fail_at:
                raise OSError(28, "No space left on device (planted by the test)")
        return real(src, dst)

    monkeypatch.setattr(files.os, "replace", replace)
    with pytest.raises(HoardError, match="No space left on device") as e:
        gmid.build(["sg13_lv_nmos"], ["typ", "fast"], [27.0], SMALL, out, n_jobs=2)
    assert "\n" not in str(e.value)
    after = listing(out)
    assert {k: v for k, v in after.items() if not k.startswith("runs.new")} == before
    assert not [k for k in after if k.endswith(".tmp") or k.endswith(".old")]


@needs_ngspice
def test_a_good_run_replaces_every_file_and_the_sweeps(tmp_path):
    out = tmp_path / "tables"
    old_set(out, ["sg13_lv_nmos"], ["typ", "fast"])
    gmid.build(["sg13_lv_nmos"], ["typ", "fast"], [27.0], SMALL, out, n_jobs=2)
    after = listing(out)
    assert not [k for k, v in after.items() if v is not None and v.startswith(b"old")]
    assert "runs/old_sweep.txt" not in after
    assert "runs/sg13_lv_nmos_typ/t0_l0_b0.txt" in after
    assert not [k for k in after if k.endswith(".tmp") or k.endswith(".old") or k.startswith("runs.new")]


# --- a failed run keeps the good tables and their sweeps -------------------------------------------------

@needs_ngspice
def test_failed_run_keeps_the_good_sweeps_and_says_where_its_own_are(tmp_path, monkeypatch):
    out = tmp_path / "tables"
    gmid.build(["sg13_lv_nmos"], ["typ"], [27.0], SMALL, out, n_jobs=1, plots=False)
    good = listing(out)
    real_deck = gmid.deck

    def broken(*a, **k):
        text, outputs = real_deck(*a, **k)
        return text.replace("wrdata t0_l1_b1.txt", "wrdata elsewhere.txt"), outputs

    monkeypatch.setattr(gmid, "deck", broken)
    with pytest.raises(HoardError, match="wrote no t0_l1_b1.txt") as e:
        gmid.build(["sg13_lv_nmos"], ["typ"], [27.0], SMALL, out, n_jobs=1, plots=False)
    after = listing(out)
    assert {k: v for k, v in after.items() if not k.startswith("runs.new")} == good
    where = out / "runs.new"
    assert f"this run's sweeps are in {where}" in str(e.value)
    assert (where / "sg13_lv_nmos_typ" / "elsewhere.txt").is_file()


# --- a signal ends the ngspice runs --------------------------------------------------------------------

FAKE_NGSPICE = """#!/bin/sh
# A stand-in for ngspice (test only): says its version, and as a batch run writes its pid and waits.
if [ "$1" = "-v" ]; then echo "******  ngspice-45 : Circuit level simulation program"; exit 0; fi
echo $$ > started.pid
exec sleep 300
"""


def alive(pid: int) -> bool:
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (FileNotFoundError, ProcessLookupError):
        return False
    return state != "Z"


@pytest.mark.parametrize("signum", [signal.SIGTERM, signal.SIGINT])
def test_a_signal_ends_every_ngspice_run(tmp_path, signum):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    (bindir / "ngspice").write_text(FAKE_NGSPICE)
    (bindir / "ngspice").chmod(0o755)
    env = dict(os.environ, PATH=f"{bindir}{os.pathsep}{os.environ['PATH']}")
    proc = subprocess.Popen([sys.executable, "-m", "hoard_bias", "gmid", "--dev", "sg13_lv_nmos,sg13_lv_pmos",
                             "--corners", "typ,fast", *CI, "-j", "2", "--out", "tables"],
                            cwd=tmp_path, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)
    pids: list[int] = []
    try:
        for _ in range(600):  # at most 600 looks, 0.05 s apart
            found = sorted(tmp_path.glob("tables/**/started.pid"))
            pids = [int(p.read_text()) for p in found if p.read_text().strip()]
            if len(pids) == 2:
                break
            time.sleep(0.05)
        assert len(pids) == 2, "the two stand-in ngspice runs did not start"
        assert all(alive(p) for p in pids)
        proc.send_signal(signum)
        out, err = proc.communicate(timeout=60)
        assert proc.returncode == 128 + signum
        assert err.splitlines()[-1].startswith(f"hoard-bias gmid: stopped by {signal.Signals(signum).name}")
        assert "Traceback" not in err
        for _ in range(100):
            if not any(alive(p) for p in pids):
                break
            time.sleep(0.05)
        assert not [p for p in pids if alive(p)], "ngspice runs left running"
        assert not list(tmp_path.glob("tables/*.csv"))
    finally:
        for p in pids:
            try:
                os.kill(p, signal.SIGKILL)
            except ProcessLookupError:
                pass
        if proc.poll() is None:
            proc.kill()
            proc.communicate()


# --- the plots: one figure for the run, each PNG that of its own table ------------------------------------

@needs_ngspice
def test_a_run_draws_every_plot_on_one_figure_and_each_png_is_its_tables(tmp_path, monkeypatch):
    """The command makes one figure and draws each table's plot on it; each PNG it puts in place is byte
    for byte the PNG a figure of its own draws from the same table's rows."""
    made, calls = [], []
    real_plotter, real_plot = gmid.Plotter, gmid.plot

    def plotter(grid):
        made.append(real_plotter(grid))
        return made[-1]

    def plot(path, device, corner, grid, temps, rows, info, plotter=None):
        calls.append((device, corner, grid, temps, rows, info, plotter))
        return real_plot(path, device, corner, grid, temps, rows, info, plotter)

    monkeypatch.setattr(gmid, "Plotter", plotter)
    monkeypatch.setattr(gmid, "plot", plot)
    out = tmp_path / "tables"
    gmid.build(["sg13_lv_nmos", "sg13_lv_pmos"], ["typ", "fast"], [27.0], SMALL, out, n_jobs=2,
               command="hoard-bias gmid (pytest)")
    assert len(made) == 1 and len(calls) == 4
    assert all(c[6] is made[0] for c in calls)
    alone = tmp_path / "alone"
    alone.mkdir()
    for device, corner, grid, temps, rows, info, _ in calls:
        real_plot(alone / f"{device}_{corner}.png", device, corner, grid, temps, rows, info)
        assert (out / f"{device}_{corner}.png").read_bytes() == (alone / f"{device}_{corner}.png").read_bytes()
        # the plotted rows are the table's (to the table's 7 digits)
        body = [ln for ln in (out / f"{device}_{corner}.csv").read_text().splitlines() if not ln.startswith("#")]
        assert len(body) - 1 == len(rows)
        assert [float(x) for x in body[1].split(",")[:6]] == pytest.approx(list(rows[0][:6]), rel=1e-6)


@needs_ngspice
def test_the_tables_and_plots_after_the_runs_say_their_progress(tmp_path, capsys):
    """After the last run, one line says what comes, then each table read and each plot drawn says so
    with its seconds (the seconds after the runs were silent before)."""
    gmid.build(["sg13_lv_nmos"], ["typ", "fast"], [27.0], SMALL, tmp_path / "tables", n_jobs=2)
    err = capsys.readouterr().err.splitlines()
    assert err[2].startswith("hoard-bias gmid: 2/2 runs done: ")
    assert err[3] == "hoard-bias gmid: reading the sweeps into 2 tables, then drawing 2 plots"
    assert [ln.rsplit(" (", 1)[0] for ln in err[4:]] == [
        "hoard-bias gmid: table 1/2: sg13_lv_nmos typ", "hoard-bias gmid: table 2/2: sg13_lv_nmos fast",
        "hoard-bias gmid: plot 1/2: sg13_lv_nmos typ", "hoard-bias gmid: plot 2/2: sg13_lv_nmos fast"]
    assert all(ln.endswith(" s)") for ln in err[4:])
