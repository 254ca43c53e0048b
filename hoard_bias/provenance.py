"""The one writer of a figure's provenance: the command and the commit that made it, and the day.

    commit(["blocks", "signoff"])         'abc1234', or 'abc1234 with uncommitted changes in blocks signoff'
    line("signoff run signoff/si_cell.toml", ["blocks", "signoff"], day="2026-12-23")
        -> 'Run: `signoff run signoff/si_cell.toml`, 2026-12-23, commit abc1234.'

    python3 -m hoard_bias.provenance --command "signoff run signoff/si_cell.toml" --dirs blocks signoff \\
        [--day-of build/signoff/si_cell/report.json]

RUN_COMMIT, when set, names the commit of runs that were made before the report is written at a later commit
(make datasheet RUN_COMMIT=abc1234); otherwise the checkout's short hash, with a note naming the given folders
that hold uncommitted changes. The day is today's (UTC), or the day a file was last written (--day-of), such as
the sign-off run's report.json. Every generated report and table header takes its "Run:" line from here.
"""

from __future__ import annotations

import argparse
import datetime
import os
import subprocess
import sys
from pathlib import Path

from hoard_bias.errors import HoardError, one_line, reason

ROOT = Path(__file__).resolve().parent.parent


def _git(args: list[str]) -> subprocess.CompletedProcess | None:
    try:
        return subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except OSError:
        return None


def commit(dirs: list[str] | tuple[str, ...] = ()) -> str:
    """RUN_COMMIT, or the checkout's short hash with a note when any of `dirs` has uncommitted changes."""
    given = os.environ.get("RUN_COMMIT", "").strip()
    if given:
        return given
    r = _git(["rev-parse", "--short", "HEAD"])
    if r is None:
        return "not in a git checkout (no git)"
    if r.returncode != 0:
        return "not in a git checkout"
    out = r.stdout.strip()
    if dirs:
        s = _git(["status", "--porcelain", "--", *dirs])
        if s is not None and s.stdout.strip():
            out += f" with uncommitted changes in {' '.join(dirs)}"
    return out


def day(of: str | Path | None = None) -> str:
    """Today (UTC), or the UTC day a file was last written."""
    if of is None:
        return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    try:
        t = Path(of).stat().st_mtime
    except OSError as e:
        raise HoardError(f"{of}: can't read its date ({reason(e)})") from None
    return datetime.datetime.fromtimestamp(t, datetime.timezone.utc).strftime("%Y-%m-%d")


def stamp() -> str:
    """Now, to the minute (UTC), for tables that name the hour of their run."""
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def line(command: str, dirs: list[str] | tuple[str, ...] = (), *, day_text: str | None = None) -> str:
    """'Run: `COMMAND`, DAY, commit HASH.'"""
    if not command.strip() or "\n" in command:
        raise HoardError("a provenance line needs a one-line command")
    return f"Run: `{command}`, {day_text or day()}, commit {commit(dirs)}."


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m hoard_bias.provenance", description=__doc__.split("\n\n")[0])
    ap.add_argument("--command", required=True, help="the command that made the figures")
    ap.add_argument("--dirs", nargs="*", default=[], help="folders whose uncommitted changes the line names")
    ap.add_argument("--day-of", help="take the day from this file's time (the run's report)")
    ap.add_argument("--commit-only", action="store_true", help="print only the commit")
    a = ap.parse_args(argv)

    def body() -> None:
        if a.commit_only:
            print(commit(a.dirs))
        else:
            print(line(a.command, a.dirs, day_text=day(a.day_of) if a.day_of else None))

    return one_line("provenance", body)


if __name__ == "__main__":
    sys.exit(main())
