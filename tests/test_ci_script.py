""".ci/run and .ci/setup stop with one clear line naming a missing tool or kit, before any install or
long step."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent


def path_without(tmp_path, tool):
    """A bin folder with links to every program on PATH except `tool`."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for folder in os.environ["PATH"].split(os.pathsep):
        if not os.path.isdir(folder):
            continue
        for entry in os.scandir(folder):
            link = bindir / entry.name
            if entry.name == tool or link.exists() or link.is_symlink():
                continue
            if os.access(entry.path, os.X_OK) and not entry.is_dir():
                link.symlink_to(entry.path)
    return str(bindir)


def run_script(tmp_path, script, path, cwd=REPO, root=REPO, **env_more):
    """Runs .ci/SCRIPT with an empty HOME and no apt; returns the result and its stderr lines."""
    home = tmp_path / "home"
    home.mkdir()
    env = {"PATH": path, "HOME": str(home), "CI": "true", "HOARD_NO_APT": "1", **env_more}
    r = subprocess.run(["bash", str(root / ".ci" / script)], cwd=cwd, env=env,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    return r, r.stderr.splitlines()


@pytest.mark.parametrize("tool", ["signoff", "ngspice"])
def test_missing_tool_fails_clearly(tmp_path, tool):
    r, lines = run_script(tmp_path, "run", path_without(tmp_path, tool))
    assert r.returncode != 0
    assert len(lines) == 1, r.stderr
    assert "not found" in lines[0] and tool in lines[0].split()
    assert "signoff/pending:" not in r.stdout  # stopped before the test command


def test_missing_kit_fails_clearly(tmp_path):
    """PDK_ROOT without the kit: one line naming the kit, before the install and the test command."""
    r, lines = run_script(tmp_path, "run", os.environ["PATH"], PDK_ROOT=str(tmp_path / "nopdk"))
    assert r.returncode != 0
    assert len(lines) == 1, r.stderr
    assert "ihp-sg13g2" in lines[0] and "nopdk" in lines[0]
    assert "signoff/pending:" not in r.stdout


def test_setup_alone_fails_clearly(tmp_path):
    """The README's main-job command starts with `bash .ci/setup`: it too stops on a missing tool,
    from any folder."""
    r, lines = run_script(tmp_path, "setup", path_without(tmp_path, "xschem"), cwd=tmp_path)
    assert r.returncode != 0
    assert len(lines) == 1, r.stderr
    assert "not found" in lines[0] and "xschem" in lines[0].split()


NO_VENV_PYTHON = """#!/bin/sh
# python3 that makes no virtual environment (test only); anything else runs the real one
if [ "$1" = "-m" ] && [ "$2" = "venv" ]; then echo "Error: stand-in python3 makes no venv" >&2; exit 1; fi
exec {real} "$@"
"""


def test_setup_stops_when_the_venv_cant_be_made(tmp_path):
    """.ci/setup (copied alone into an empty tree) with a python3 that fails on `-m venv`: one line,
    and no half-made .venv left."""
    root, bindir = standin_setup(tmp_path, NO_VENV_PYTHON)
    r, lines = run_script(tmp_path, "setup", bindir, cwd=tmp_path, root=root)
    assert r.returncode != 0
    assert len(lines) == 1, r.stderr
    assert "venv" in lines[0] and "stand-in python3 makes no venv" in lines[0]
    assert not (root / ".venv").exists()


# python3 whose `-m venv DIR` makes a stand-in environment (test only): its python3 answers `-m pip` with
# exit PIP_RC (1 says why on stderr) and runs anything else on the real python, which has this package
# and pytest; so .ci/setup runs to its end without the network and without the repository's .venv.
STANDIN_VENV_PYTHON = """#!/bin/sh
if [ "$1" = "-m" ] && [ "$2" = "venv" ]; then
    mkdir -p "$3/bin" || exit 1
    printf 'include-system-site-packages = false\\n' >"$3/pyvenv.cfg"
    cat >"$3/bin/python3" <<'PY'
#!/bin/sh
if [ "$1" = "-m" ] && [ "$2" = "pip" ]; then
    [ "$PIP_RC" = 0 ] && exit 0
    echo "ERROR: stand-in pip installs nothing" >&2; exit 1
fi
exec {real} "$@"
PY
    chmod +x "$3/bin/python3"
    exit 0
fi
exec {real} "$@"
"""


def standin_setup(tmp_path, python=STANDIN_VENV_PYTHON):
    """.ci/setup copied alone into an empty tree, and a PATH whose python3 is the stand-in `python` (by default
    one that makes a stand-in .venv)."""
    root = tmp_path / "repo"
    (root / ".ci").mkdir(parents=True)
    shutil.copy(REPO / ".ci" / "setup", root / ".ci" / "setup")
    bindir = Path(path_without(tmp_path, "python3"))
    (bindir / "python3").write_text(python.format(real=sys.executable))
    (bindir / "python3").chmod(0o755)
    return root, str(bindir)


@pytest.mark.parametrize("how", ["run", "sourced"])
def test_setup_ends_with_one_line_saying_what_venv_holds(tmp_path, how):
    """A good set-up ends with one line on stderr naming the package's and pytest's versions and how to
    use .venv, both as `bash .ci/setup` and sourced (as .ci/run does); nothing is printed before it."""
    import hoard_bias
    root, path = standin_setup(tmp_path)
    venv = root / ".venv"
    if how == "run":
        r, lines = run_script(tmp_path, "setup", path, cwd=tmp_path, root=root, PIP_RC="0")
        use = f"run `. {venv}/bin/activate` to use it in this shell, or the make targets, which use .venv by themselves"
    else:
        home = tmp_path / "home"
        home.mkdir()
        env = {"PATH": path, "HOME": str(home), "CI": "true", "HOARD_NO_APT": "1", "PIP_RC": "0"}
        r = subprocess.run(["bash", "-c", 'source "$1" || exit 1; echo "sourced: $VIRTUAL_ENV"', "-",
                            str(root / ".ci" / "setup")], cwd=tmp_path, env=env, stdin=subprocess.DEVNULL,
                           capture_output=True, text=True, timeout=60)
        lines = r.stderr.splitlines()
        assert r.stdout == f"sourced: {venv}\n"
        use = "this shell now uses it (.venv/bin first on PATH), and the make targets use .venv by themselves"
    assert r.returncode == 0, r.stderr
    assert lines == [f".ci/setup: ready: {venv} holds hoard-bias {hoard_bias.__version__} and its test extra "
                     f"(pytest {pytest.__version__}); {use}"]


def test_a_failed_setup_prints_no_ready_line(tmp_path):
    """The install fails: its one FAIL line is the last, and no line says the set-up is ready."""
    root, path = standin_setup(tmp_path)
    r, lines = run_script(tmp_path, "setup", path, cwd=tmp_path, root=root, PIP_RC="1")
    assert r.returncode != 0
    assert len(lines) == 1, r.stderr
    assert lines[0].startswith(".ci/setup: FAIL: ") and "stand-in pip installs nothing" in lines[0]
    assert "ready" not in r.stderr
