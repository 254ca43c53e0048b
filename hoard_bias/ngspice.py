"""The simulation layer: ngspice in batch, one process per job, jobs side by side
("hoard-bias: architecture", section 4, Simulation layer).

Each job is a deck and the files it must write. It runs as `ngspice -b deck.sp` in a run folder of its
own, which is emptied first and gets the kit's .spiceinit (copied from
$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice), with PDK=ihp-sg13g2 and one thread (`set num_threads=1` is the
first line of the deck's .control block). Up to `n_jobs` processes run at once (default: the cores this
process may use).

Results are read from the files that ngspice writes, never from its screen text; the screen text goes
to the run folder's ngspice.log and is only searched for errors. A job fails on a non-zero exit, an
error line in its log, or an output file that is missing or empty; then the jobs still running are
stopped and the whole call fails with one line (HoardError). There is no partial result.

Each ngspice runs in a process group of its own, and the runner ends every group it started when a job
fails, when SIGTERM or SIGINT reaches the command (then it raises signals.Stopped), or on any other
exception, and waits for them before it returns: no ngspice outlives the call. Only SIGKILL of the
command itself, which no process can catch, leaves its ngspice runs to finish on their own.
"""

from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from hoard_bias import signals
from hoard_bias.errors import HoardError, reason

KIT = "ihp-sg13g2"
DECK = "deck.sp"
LOG = "ngspice.log"
THREADS_LINE = "set num_threads=1"

# Lines of ngspice's screen text that mean the job failed even when it exits 0: its own error and
# fatal messages, aborted analyses, convergence failures, vectors it could not find, and lines or
# parameters of the deck that it ignored (a bad element line is only a warning to ngspice).
_ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no convergence|singular matrix"
    r"|no such vector|not found|unknown (subckt|model|parameter)|can't find|\bignored\b",
    re.IGNORECASE,
)


@dataclass(frozen=True)
class Job:
    """One ngspice process. name: the run folder under the work folder (unique among the jobs);
    deck: the deck's text, with a .control block; outputs: the files, relative to the run folder,
    that the deck must write; label: what the progress line calls it."""

    name: str
    deck: str
    outputs: tuple[str, ...]
    label: str = ""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def kit_dir() -> Path:
    """The kit's folder; a missing kit is an error."""
    kit = pdk_root() / KIT
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise HoardError(f"the kit {KIT} is not under PDK_ROOT={pdk_root()} "
                         f"(no {KIT}/libs.tech/ngspice/.spiceinit)")
    return kit


def find_ngspice() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise HoardError("ngspice not found on PATH")
    return exe


def ngspice_version() -> str:
    """ngspice's own version line, such as 'ngspice-45'."""
    exe = find_ngspice()
    r = subprocess.run([exe, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    m = re.search(r"ngspice-\S+", r.stdout + r.stderr)
    if r.returncode != 0 or m is None:
        raise HoardError(f"{exe} -v printed no ngspice version")
    return m.group(0)


def default_jobs() -> int:
    """The cores this process may use (taskset and cgroups included)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:  # not Linux
        return max(1, os.cpu_count() or 1)


def with_one_thread(deck: str) -> str:
    """The deck with `set num_threads=1` as the first line of its .control block; a deck without
    exactly one .control block is an error."""
    lines = deck.splitlines()
    idx = [i for i, ln in enumerate(lines) if ln.strip().lower() == ".control"]
    if len(idx) != 1:
        raise HoardError(f"a deck needs exactly one .control block, this one has {len(idx)}")
    i = idx[0]
    if i + 1 < len(lines) and lines[i + 1].strip() == THREADS_LINE:
        return deck if deck.endswith("\n") else deck + "\n"
    return "\n".join(lines[: i + 1] + [THREADS_LINE] + lines[i + 1:]) + "\n"


def first_error(log_text: str) -> str | None:
    for ln in log_text.splitlines():
        if _ERROR.search(ln):
            return ln.strip()
    return None


class _Runner:
    def __init__(self, workdir: Path, exe: str, spiceinit: Path):
        self.workdir = workdir
        self.exe = exe
        self.spiceinit = spiceinit
        self.env = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
        self.lock = threading.Lock()
        self.procs: set[subprocess.Popen] = set()
        self.stopping = False

    def prepare(self, job: Job) -> Path:
        folder = self.workdir / job.name
        try:
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            shutil.copyfile(self.spiceinit, folder / ".spiceinit")
            (folder / DECK).write_text(with_one_thread(job.deck))
        except OSError as e:
            raise HoardError(f"can't prepare the run folder {folder} ({reason(e)})") from None
        return folder

    def run(self, job: Job) -> Path:
        folder = self.prepare(job)
        with open(folder / LOG, "w") as log:
            with self.lock:
                if self.stopping:
                    raise HoardError(f"{folder}: not started, the run was stopped")
                # a process group of its own: stop_all ends ngspice and anything it starts
                proc = subprocess.Popen([self.exe, "-b", DECK], cwd=folder, env=self.env,
                                        stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                        start_new_session=True)
                self.procs.add(proc)
            try:
                rc = proc.wait()
            finally:
                with self.lock:
                    self.procs.discard(proc)
        text = (folder / LOG).read_text(errors="replace")
        err = first_error(text)
        if err is not None:
            raise HoardError(f"ngspice failed in {folder}: {err}")
        if rc != 0:
            raise HoardError(f"ngspice exited {rc} in {folder} (see {folder / LOG})")
        for name in job.outputs:
            out = folder / name
            if not out.is_file() or out.stat().st_size == 0:
                raise HoardError(f"ngspice wrote no {name} in {folder} (see {folder / LOG})")
        return folder

    def stop_all(self) -> int:
        """Ends every running ngspice (its whole process group) and lets no further one start; returns
        how many were running."""
        with self.lock:
            self.stopping = True
            for p in self.procs:
                if p.returncode is not None:
                    continue  # reaped by its thread already: its pid may belong to another process now
                try:
                    os.killpg(p.pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass  # already ended; wait() in its thread reaps it
            return len(self.procs)


def run_jobs(jobs: list[Job], workdir: str | Path, *, n_jobs: int | None = None,
             progress: Callable[[int, int, Job, float], None] | None = None) -> dict[str, Path]:
    """Run every job; return each job's run folder by name, or raise HoardError for the first
    failure (after stopping the others)."""
    if not jobs:
        raise HoardError("no ngspice jobs to run")
    names = [j.name for j in jobs]
    if len(set(names)) != len(names):
        raise HoardError("two ngspice jobs share a run folder name")
    n = default_jobs() if n_jobs is None else n_jobs
    if n < 1:
        raise HoardError(f"-j must be at least 1, got {n}")
    exe = find_ngspice()
    spiceinit = kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
    workdir = Path(workdir)
    try:
        workdir.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise HoardError(f"can't make the run folder {workdir} ({reason(e)})") from None
    runner = _Runner(workdir, exe, spiceinit)

    def timed(job: Job) -> tuple[Job, Path, float]:
        t0 = time.monotonic()
        folder = runner.run(job)
        return job, folder, time.monotonic() - t0

    done: dict[str, Path] = {}
    failure: BaseException | None = None
    with signals.raised():
        pool = ThreadPoolExecutor(max_workers=min(n, len(jobs)))
        pending = set()
        try:
            pending = {pool.submit(timed, j) for j in jobs}
            while pending:
                finished, pending = wait(pending, return_when=FIRST_COMPLETED)
                for f in finished:
                    exc = f.exception()
                    if exc is not None:
                        if failure is None:
                            failure = exc
                        continue
                    job, folder, secs = f.result()
                    done[job.name] = folder
                    if progress is not None and failure is None:
                        progress(len(done), len(jobs), job, secs)
                if failure is not None:
                    break
        except signals.Stopped as stop:
            ended = runner.stop_all()
            raise stop.more(f"; {ended} ngspice run{'s' if ended != 1 else ''} ended, "
                            f"{len(done)} of {len(jobs)} had finished") from None
        finally:
            runner.stop_all()  # ends whatever still runs after a failure or an exception
            for f in pending:
                f.cancel()
            pool.shutdown(wait=True)
    if failure is not None:
        if isinstance(failure, HoardError):
            raise failure
        raise HoardError(f"an ngspice job failed: {type(failure).__name__}: {failure}") from failure
    return done
