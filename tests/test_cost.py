"""hoard_bias/cost.py: a sign-off run's minutes by bench, from its run folders; by hand, and folders that must
fail."""

import json
import os

import pytest

from hoard_bias import cost
from hoard_bias.errors import HoardError

T0 = 1_800_000_000


def run_folder(root, rel, start, seconds):
    d = root / rel
    d.mkdir(parents=True)
    (d / "run.sp").write_text("* deck\n")
    (d / "run.log").write_text("offset_na = 1\n")
    os.utime(d / "run.sp", (start, start))
    os.utime(d / "run.log", (start + seconds, start + seconds))
    return d


def signoff_run(tmp_path):
    run = tmp_path / "si_cell"
    run.mkdir()
    (run / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 600.0},
                                                            "faults": {"seconds": 120.0}}}))
    run_folder(run, "spec/offset/typ_temp_27", T0, 30)
    run_folder(run, "spec/offset/typ_temp_27_sample_1", T0 + 5, 6)
    run_folder(run, "spec/transfer/fast_temp_85", T0, 54)
    run_folder(run, "faults/dead_chain/run/spec/pattern/typ_temp_27", T0, 48)
    return run


def test_minutes_by_hand(tmp_path, capsys):
    checks, found = cost.collect(signoff_run(tmp_path))
    assert checks == {"spec": 600.0, "faults": 120.0}
    by = {b.name: b for b in found}
    assert by["offset"].seconds == (30.0, 6.0) and by["offset"].cpu_min == pytest.approx(0.6)
    assert by["transfer"].cpu_min == pytest.approx(0.9)
    assert by["dead_chain: pattern"].cpu_min == pytest.approx(0.8)
    assert cost.main(["minutes", str(tmp_path / "si_cell"), "--run", "Run: x."]) == 0
    out = capsys.readouterr().out
    assert "| spec | 10.0 |" in out and "| offset | 2 | 0.6 | 6.0 | 30.0 |" in out and "| all | 4 | 2.3 | | |" in out


@pytest.mark.parametrize("bad", ["no report", "garbled report", "no run.log", "ends before it starts", "no runs",
                                 "empty bench"])
def test_bad_folders_fail(tmp_path, capsys, bad):
    run = signoff_run(tmp_path)
    if bad == "no report":
        (run / "report.json").unlink()
    elif bad == "garbled report":
        (run / "report.json").write_text('{"checks": {"spec": {"seconds": "ten"}}}')
    elif bad == "no run.log":
        (run / "spec/offset/typ_temp_27/run.log").unlink()
    elif bad == "ends before it starts":
        os.utime(run / "spec/transfer/fast_temp_85/run.log", (T0 - 1, T0 - 1))
    elif bad == "no runs":
        import shutil
        shutil.rmtree(run / "spec")
        shutil.rmtree(run / "faults")
    elif bad == "empty bench":
        (run / "spec/settle").mkdir()
    with pytest.raises(HoardError):
        cost.collect(run)
    assert cost.main(["minutes", str(run), "--run", "r"]) == 1
    cap = capsys.readouterr()
    assert cap.out == "" and len(cap.err.strip().splitlines()) == 1


def values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},nA,rc\n" for r, w, v in rows))
    return path


def test_compare_by_hand(tmp_path, capsys):
    b = values(tmp_path / "b.csv", [("offset", "typ temp=27", -6.396), ("droop", "typ temp=27", -1.0),
                                   ("droop", "typ temp=27", 2.0)])
    a = values(tmp_path / "a.csv", [("offset", "typ temp=27", -6.474), ("droop", "typ temp=27", -1.5),
                                   ("droop", "typ temp=27", 2.1), ("pattern", "typ temp=27", 0.4)])
    rows, new = cost.compare(b, a)
    assert [(r, w, d) for r, w, _, _, d in rows] == [("offset", "typ temp=27", pytest.approx(0.078)),
                                                   ("droop", "typ temp=27", pytest.approx(0.5))]
    assert new == ["pattern"]
    assert cost.main(["compare", str(b), str(a)]) == 0
    assert "| droop | typ temp=27 | -1, 2 | -1.5, 2.1 | 0.5 |" in capsys.readouterr().out


@pytest.mark.parametrize("bad", ["lost row", "lost value", "garbled"])
def test_compare_refuses_what_does_not_pair(tmp_path, capsys, bad):
    b = values(tmp_path / "b.csv", [("offset", "typ temp=27", 1.0), ("droop", "typ temp=27", 1.0),
                                   ("droop", "typ temp=27", 2.0)])
    rows = [("offset", "typ temp=27", 1.0), ("droop", "typ temp=27", 1.0), ("droop", "typ temp=27", 2.0)]
    if bad == "lost row":
        rows = rows[1:]
    elif bad == "lost value":
        rows = rows[:2]
    elif bad == "garbled":
        rows[0] = ("offset", "typ temp=27", "1.0.0")
    a = values(tmp_path / "a.csv", rows)
    with pytest.raises(HoardError):
        cost.compare(b, a)
    assert cost.main(["compare", str(b), str(a)]) == 1
    cap = capsys.readouterr()
    assert cap.out == "" and len(cap.err.strip().splitlines()) == 1
