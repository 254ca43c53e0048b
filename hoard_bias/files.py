"""A command's output files, written all or none ("hoard-bias: architecture", section 3: nothing
half-written replaces a good file).

`out_folder` makes the output folder or says in one line why it can't. `check_targets` refuses, before
any long run, a target that exists and is not of the kind that will replace it. `write_all` writes every
file to a temporary name beside it, then `replace_all` puts all of them (and any folder staged beside
them, such as a run's sweeps) in place: each final path that exists is first set aside, and if any
rename fails, whatever was put in place goes back to its staged name, everything set aside comes back,
and the temporary files are removed. A signal waits until the renames are done or undone. A machine
that stops in the middle of the renames (power, SIGKILL) can still leave a mix: renames of several
files are not one step for the filesystem.
"""

from __future__ import annotations

import os
import shutil
from collections.abc import Callable
from pathlib import Path

from hoard_bias import signals
from hoard_bias.errors import HoardError, reason


def check_folder_name(text: str, option: str = "--out") -> None:
    """An empty or blank folder name is an error (Path("") would be the current folder)."""
    if not text.strip():
        raise HoardError(f"{option}: empty path (name a folder)")


def folder_path(text: str, option: str = "--out") -> Path:
    """The folder named by an option, not made: an empty name, or a path that exists and is not a folder, is an
    error naming the option."""
    check_folder_name(text, option)
    path = Path(text)
    if path.exists() and not path.is_dir():
        raise HoardError(f"{option} {text}: not a folder")
    return path


def out_folder(text: str, option: str = "--out") -> Path:
    """The output folder named by an option, made if missing; an empty name, a path that is a file or
    lies under one, or a folder that can't be made is an error."""
    path = folder_path(text, option)
    try:
        path.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise HoardError(f"{option} {text}: can't make the folder ({reason(e)})") from None
    return path


class NewFolder:
    """The output folder of a long run, checked before the run and removed again if the run fails:

        with files.NewFolder(args.out, "--out") as out:   # made now, and a file written into it and removed
            ...                                           # the long run, then files.write_all into `out`

    An empty name, a path that is a file or lies under one, a folder that can't be made or one that can't be
    written is one HoardError line naming the option, before anything runs. When the block ends with an
    exception, every folder that this run made and that is still empty is removed, so a failed run leaves no
    folder behind; a folder that was there before is kept."""

    def __init__(self, text: str | Path, option: str = "--out"):
        self.text, self.option = str(text), option
        self.made: list[Path] = []

    def __enter__(self) -> Path:
        path = folder_path(self.text, self.option)
        missing = [p for p in (path, *path.parents) if not p.exists()]
        try:
            for p in reversed(missing):
                p.mkdir()
                self.made.append(p)
            probe = path / f".hoard-bias-write-probe.{os.getpid()}"
            probe.write_text("")
            probe.unlink()
        except OSError as e:
            what = "can't write in the folder" if path.is_dir() else "can't make the folder"
            self._remove_made()
            raise HoardError(f"{self.option} {self.text}: {what} ({reason(e)})") from None
        return path

    def __exit__(self, kind, value, tb) -> bool:
        if kind is not None:
            self._remove_made()
        return False

    def _remove_made(self) -> None:
        for p in reversed(self.made):
            try:
                p.rmdir()      # only an empty folder: a file that another process put there is kept
            except OSError:
                break
        self.made = []


def check_targets(targets: list[Path], folders: tuple[Path, ...] = ()) -> None:
    """Each target that exists must be a file, and each of `folders` that exists a folder."""
    for t in targets:
        if t.is_dir():
            raise HoardError(f"{t} is a folder; this command writes a file there (move the folder away)")
        if os.path.lexists(t) and not t.is_file():
            raise HoardError(f"{t} exists and is not a regular file")
    for f in folders:
        if os.path.lexists(f) and not f.is_dir():
            raise HoardError(f"{f} exists and is not a folder")


def staged_name(final: Path) -> Path:
    return final.with_name(f".{final.name}.{os.getpid()}.tmp")


def _aside_name(final: Path) -> Path:
    return final.with_name(f".{final.name}.{os.getpid()}.old")


def _remove(path: Path) -> None:
    if path.is_dir() and not path.is_symlink():
        shutil.rmtree(path)
    else:
        path.unlink(missing_ok=True)


def _undo(moved: list[tuple[Path, Path, Path | None]]) -> None:
    """Puts back, in reverse order, what replace_all moved: the new path to its staged name, the set-aside
    final to its place."""
    for staged, final, aside in reversed(moved):
        if not os.path.lexists(staged) and os.path.lexists(final):
            os.replace(final, staged)
        if aside is not None and os.path.lexists(aside):
            os.replace(aside, final)


def replace_all(pairs: list[tuple[Path, Path]]) -> None:
    """Moves each staged path (file or folder) onto its final path, all or none."""
    moved: list[tuple[Path, Path, Path | None]] = []
    with signals.deferred():
        try:
            for staged, final in pairs:
                if final.is_dir() and not staged.is_dir():
                    raise HoardError(f"{final} is a folder; this command writes a file there")
                aside = None
                if os.path.lexists(final):
                    aside = _aside_name(final)
                    os.replace(final, aside)
                moved.append((staged, final, aside))
                os.replace(staged, final)
        except (OSError, HoardError) as e:
            why = str(e) if isinstance(e, HoardError) else f"can't put {final} in place ({reason(e)})"
            try:
                _undo(moved)
            except OSError as e2:
                raise HoardError(f"{why}; undoing the other renames failed too ({reason(e2)}): the old files "
                                 f"are at their .old names beside them") from None
            raise HoardError(f"{why}; no file of this run was put in place") from None
        for _, _, aside in moved:
            if aside is not None:
                try:
                    _remove(aside)
                except OSError:
                    pass  # the new files are in place; an old copy under a hidden .old name is left


def write_all(writers: dict[Path, Callable[[Path], None]],
              folders: list[tuple[Path, Path]] | None = None) -> list[Path]:
    """Writes each file through its writer (given the temporary path) and puts them all in place with
    `folders` (staged folder, final folder) pairs; returns the files' final paths. On any failure or
    signal no file is replaced, no temporary file is left, and each staged folder stays where it was."""
    folders = folders or []
    check_targets(list(writers), tuple(final for _, final in folders))
    staged: list[tuple[Path, Path]] = []
    try:
        for final, write in writers.items():
            tmp = staged_name(final)
            staged.append((tmp, final))
            try:
                write(tmp)
            except OSError as e:
                raise HoardError(f"can't write {final} ({reason(e)})") from None
        replace_all(staged + folders)
    finally:
        for tmp, _ in staged:
            try:
                tmp.unlink(missing_ok=True)
            except OSError:
                pass
    return list(writers)
