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
    root = tmp_path / "repo"
    (root / ".ci").mkdir(parents=True)
    shutil.copy(REPO / ".ci" / "setup", root / ".ci" / "setup")
    bindir = Path(path_without(tmp_path, "python3"))
    (bindir / "python3").write_text(NO_VENV_PYTHON.format(real=sys.executable))
    (bindir / "python3").chmod(0o755)
    r, lines = run_script(tmp_path, "setup", str(bindir), cwd=tmp_path, root=root)
    assert r.returncode != 0
    assert len(lines) == 1, r.stderr
    assert "venv" in lines[0] and "stand-in python3 makes no venv" in lines[0]
    assert not (root / ".venv").exists()
