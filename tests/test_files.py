"""hoard_bias.files: the output folder, targets checked before a run, and a set of files and folders put in
place all or none; hoard_bias.signals: a signal raised as Stopped, or held until the renames are done."""

import os
import signal
from pathlib import Path

import pytest

from hoard_bias import files, signals
from hoard_bias.errors import HoardError


def listing(folder: Path) -> dict[str, bytes | None]:
    return {str(p.relative_to(folder)): (None if p.is_dir() else p.read_bytes())
            for p in sorted(folder.rglob("*"))}


# --- the output folder ---------------------------------------------------------------------------------

def test_out_folder_is_made(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert files.out_folder("a/b") == Path("a/b") and (tmp_path / "a" / "b").is_dir()
    assert files.out_folder("a/b") == Path("a/b")  # an existing folder is fine


@pytest.mark.parametrize("text, why", [
    ("", "--out: empty path (name a folder)"),
    ("  ", "--out: empty path (name a folder)"),
    ("afile", "--out afile: not a folder"),
    ("afile/sub", "--out afile/sub: can't make the folder (Not a directory)"),
])
def test_out_folder_that_cannot_be(tmp_path, monkeypatch, text, why):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "afile").write_text("keep\n")
    with pytest.raises(HoardError) as e:
        files.out_folder(text)
    assert str(e.value) == why
    assert listing(tmp_path) == {"afile": b"keep\n"}


def test_targets_checked_before_a_run(tmp_path):
    (tmp_path / "t.csv").mkdir()
    (tmp_path / "runs").write_text("x")
    files.check_targets([tmp_path / "new.csv"], folders=(tmp_path / "newruns",))  # missing is fine
    with pytest.raises(HoardError, match="t.csv is a folder"):
        files.check_targets([tmp_path / "new.csv", tmp_path / "t.csv"])
    with pytest.raises(HoardError, match="runs exists and is not a folder"):
        files.check_targets([], folders=(tmp_path / "runs",))


# --- all or none -----------------------------------------------------------------------------------------

def staged_set(tmp_path):
    """Three old files and an old folder; three new files and a new folder staged beside them."""
    for k in range(3):
        (tmp_path / f"f{k}.txt").write_text(f"old {k}\n")
        (tmp_path / f".f{k}.txt.new").write_text(f"new {k}\n")
    (tmp_path / "runs").mkdir()
    (tmp_path / "runs" / "s.txt").write_text("old sweep\n")
    (tmp_path / "runs.new").mkdir()
    (tmp_path / "runs.new" / "s.txt").write_text("new sweep\n")
    pairs = [(tmp_path / f".f{k}.txt.new", tmp_path / f"f{k}.txt") for k in range(3)]
    return pairs + [(tmp_path / "runs.new", tmp_path / "runs")]


def test_replace_all_puts_everything_in_place(tmp_path):
    files.replace_all(staged_set(tmp_path))
    assert listing(tmp_path) == {"f0.txt": b"new 0\n", "f1.txt": b"new 1\n", "f2.txt": b"new 2\n",
                                 "runs": None, "runs/s.txt": b"new sweep\n"}


@pytest.mark.parametrize("fail_at", range(1, 9))
def test_replace_all_undoes_every_rename_whichever_fails(tmp_path, monkeypatch, fail_at):
    """Eight renames (each old path set aside, each new one put in place); the fail_at-th fails."""
    pairs = staged_set(tmp_path)
    before = listing(tmp_path)
    real, calls = os.replace, []

    def replace(src, dst):
        calls.append(src)
        if len(calls) == fail_at:
            raise OSError(28, "No space left on device")
        return real(src, dst)

    monkeypatch.setattr(files.os, "replace", replace)
    with pytest.raises(HoardError, match="No space left on device.*no file of this run was put in place"):
        files.replace_all(pairs)
    monkeypatch.setattr(files.os, "replace", real)
    assert listing(tmp_path) == before


def test_replace_all_will_not_put_a_file_over_a_folder(tmp_path):
    (tmp_path / "a.txt").write_text("old\n")
    (tmp_path / ".a.txt.new").write_text("new\n")
    (tmp_path / ".b.txt.new").write_text("new b\n")
    (tmp_path / "b.txt").mkdir()
    before = listing(tmp_path)
    with pytest.raises(HoardError, match="b.txt is a folder"):
        files.replace_all([(tmp_path / ".a.txt.new", tmp_path / "a.txt"),
                           (tmp_path / ".b.txt.new", tmp_path / "b.txt")])
    assert listing(tmp_path) == before


def test_write_all_leaves_no_temporary_file_when_a_writer_fails(tmp_path):
    (tmp_path / "a.txt").write_text("old a\n")

    def fails(tmp):
        tmp.write_text("half")
        raise OSError(5, "Input/output error")

    with pytest.raises(HoardError, match=r"can't write .*b.txt \(Input/output error\)"):
        files.write_all({tmp_path / "a.txt": lambda t: t.write_text("new a\n"), tmp_path / "b.txt": fails})
    assert listing(tmp_path) == {"a.txt": b"old a\n"}


def test_write_all_refuses_a_target_folder_before_writing(tmp_path):
    (tmp_path / "b.txt").mkdir()
    written = []
    with pytest.raises(HoardError, match="b.txt is a folder"):
        files.write_all({tmp_path / "a.txt": written.append, tmp_path / "b.txt": written.append})
    assert written == []


# --- signals ---------------------------------------------------------------------------------------------

def test_a_signal_is_raised_as_stopped_and_the_old_handler_comes_back():
    before = signal.getsignal(signal.SIGTERM)
    with pytest.raises(signals.Stopped) as e:
        with signals.raised():
            os.kill(os.getpid(), signal.SIGTERM)
            for _ in range(10**6):  # the handler runs at the next bytecode; a bounded loop waits for it
                pass
    assert e.value.signum == signal.SIGTERM and str(e.value) == "stopped by SIGTERM"
    assert signal.getsignal(signal.SIGTERM) == before


def test_a_signal_during_the_renames_waits_until_they_are_done(tmp_path, monkeypatch):
    pairs = staged_set(tmp_path)
    real, calls = os.replace, []

    def replace(src, dst):
        calls.append(src)
        if len(calls) == 2:
            os.kill(os.getpid(), signal.SIGINT)
        return real(src, dst)

    monkeypatch.setattr(files.os, "replace", replace)
    with pytest.raises(signals.Stopped, match="stopped by SIGINT"):
        with signals.raised():
            files.replace_all(pairs)
    assert len(calls) == 8  # every rename was made
    assert listing(tmp_path)["runs/s.txt"] == b"new sweep\n"
    assert not [k for k in listing(tmp_path) if k.endswith(".old")]
