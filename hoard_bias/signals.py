"""SIGTERM and SIGINT while a command runs.

`raised()`: the signal becomes the exception Stopped in the main thread, so that the ngspice runner ends
the processes it started and a half-made set of files is removed, instead of the interpreter dying and
leaving both behind. `deferred()`: a stretch that a signal must not cut in two (the renames that put a
run's files in place, or their undoing) runs to its end, and Stopped is raised after it.

Python calls signal handlers only in the main thread; from any other thread both are no-ops.
"""

from __future__ import annotations

import contextlib
import signal
import threading
from collections.abc import Iterator

SIGNALS = (signal.SIGINT, signal.SIGTERM)


class Stopped(BaseException):
    """A signal stopped the command. A BaseException, as KeyboardInterrupt is, so that no `except
    Exception` swallows it; `signum` gives the command's exit code, 128 + signum."""

    def __init__(self, signum: int, text: str | None = None):
        self.signum = signum
        super().__init__(text or f"stopped by {signal.Signals(signum).name}")

    def more(self, text: str) -> Stopped:
        """The same stop with text added to its line."""
        return Stopped(self.signum, f"{self}{text}")


def _main_thread() -> bool:
    return threading.current_thread() is threading.main_thread()


@contextlib.contextmanager
def _handlers(handler) -> Iterator[None]:
    old = {s: signal.signal(s, handler) for s in SIGNALS}
    try:
        yield
    finally:
        for s, h in old.items():
            # None: the old handler was not set from Python; the default is the nearest to it
            signal.signal(s, signal.SIG_DFL if h is None else h)


def _raise(signum, frame):
    raise Stopped(signum)


@contextlib.contextmanager
def raised() -> Iterator[None]:
    """SIGINT and SIGTERM raise Stopped inside the block."""
    if not _main_thread():
        yield
        return
    with _handlers(_raise):
        yield


@contextlib.contextmanager
def deferred() -> Iterator[None]:
    """SIGINT and SIGTERM wait until the block has ended, then raise Stopped (the first one seen)."""
    if not _main_thread():
        yield
        return
    seen: list[int] = []
    with _handlers(lambda signum, frame: seen.append(signum)):
        yield
    if seen:
        raise Stopped(seen[0])
