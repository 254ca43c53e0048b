""".ci/run stops with one clear line naming a missing tool, before any install or long step."""

import os
import subprocess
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


@pytest.mark.parametrize("tool", ["signoff", "ngspice"])
def test_missing_tool_fails_clearly(tmp_path, tool):
    home = tmp_path / "home"
    home.mkdir()
    env = {"PATH": path_without(tmp_path, tool), "HOME": str(home), "CI": "true",
           "HOARD_NO_APT": "1"}
    r = subprocess.run(["bash", str(REPO / ".ci" / "run")], cwd=REPO, env=env,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    lines = r.stderr.splitlines()
    assert len(lines) == 1, r.stderr
    assert "not found" in lines[0] and tool in lines[0].split()
    assert "signoff/pending:" not in r.stdout  # stopped before the test command
