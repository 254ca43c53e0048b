"""The one provenance line, hoard_bias/provenance.py: the command, the day and the commit, RUN_COMMIT first."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from hoard_bias import provenance
from hoard_bias.errors import HoardError

ROOT = Path(__file__).resolve().parent.parent


def test_line_names_command_day_and_commit(monkeypatch):
    monkeypatch.setenv("RUN_COMMIT", "abc1234")
    assert provenance.line("signoff run signoff/si_cell.toml", day_text="2026-12-23") == \
        "Run: `signoff run signoff/si_cell.toml`, 2026-12-23, commit abc1234."


def test_commit_is_the_checkout_without_run_commit(monkeypatch):
    monkeypatch.delenv("RUN_COMMIT", raising=False)
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True).stdout.strip()
    if not head:
        pytest.fail("the tests run in a git checkout")
    assert provenance.commit().startswith(head)


def test_day_of_a_file(tmp_path):
    f = tmp_path / "report.json"
    f.write_text("{}")
    os.utime(f, (1766448000, 1766448000))          # 2025-12-23 00:00 UTC
    assert provenance.day(f) == "2025-12-23"
    with pytest.raises(HoardError, match="can't read its date"):
        provenance.day(tmp_path / "absent.json")


@pytest.mark.parametrize("command", ["", "a\nb"])
def test_a_command_must_be_one_line(command):
    with pytest.raises(HoardError):
        provenance.line(command)


def test_command_line(tmp_path):
    env = dict(os.environ, RUN_COMMIT="f00ba12")
    r = subprocess.run([sys.executable, "-m", "hoard_bias.provenance", "--command", "make mc"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout.startswith("Run: `make mc`, ") and r.stdout.rstrip().endswith("commit f00ba12.")
    r = subprocess.run([sys.executable, "-m", "hoard_bias.provenance", "--command", "x", "--day-of",
                        str(tmp_path / "absent")], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode == 1 and len(r.stderr.strip().splitlines()) == 1
