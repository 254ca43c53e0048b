"""Short cases for hoard_bias/mc.py (make mc): a hand calculation of mean and sigma, the widest point picked in
either order, and run folders that are missing, garbled or repeat a seed, which must fail."""

import math

import pytest

from hoard_bias import mc


def make_runs(tmp_path, points, seed0=1):
    """points: {(corner, temp): [values]} -> signoff sim's folders POINT_sample_K with run.log and run.sp."""
    runs = tmp_path / "offset"
    seed = seed0
    for (corner, temp), vals in points.items():
        (runs / f"{corner}_temp_{temp}").mkdir(parents=True)          # the nominal run: not a sample
        for k, v in enumerate(vals, start=1):
            d = runs / f"{corner}_temp_{temp}_sample_{k}"
            d.mkdir(parents=True)
            d.joinpath("run.log").write_text(f"noise\noffset_na = {v}\n")
            d.joinpath("run.sp").write_text(f"* run\n.option seed={seed} reltol=1e-5\n")
            seed += 1
    return runs


def test_mean_and_sigma_by_hand(tmp_path):
    # 1, 2, 3, 4: mean 2.5; sigma = sqrt((2.25 + 0.25 + 0.25 + 2.25) / 3) = sqrt(5/3) = 1.29099
    runs = make_runs(tmp_path, {("typ", 27): [1, 2, 3, 4]})
    (s,) = mc.collect(runs, "offset_na", 4)
    assert s.mean == pytest.approx(2.5)
    assert s.sigma == pytest.approx(math.sqrt(5 / 3))
    assert (s.lo3, s.hi3) == pytest.approx((2.5 - 3 * math.sqrt(5 / 3), 2.5 + 3 * math.sqrt(5 / 3)))
    assert (s.least, s.greatest, s.seeds) == (1, 4, (1, 4))


@pytest.mark.parametrize("wide_first", [True, False])
def test_widest_point_in_either_order(tmp_path, capsys, wide_first):
    wide, narrow = [-30, 0, 30, 0], [9, 10, 11, 10]
    pts = {("typ", 27): wide if wide_first else narrow, ("fast", 85): narrow if wide_first else wide}
    runs = make_runs(tmp_path, pts)
    assert mc.main(["--runs", str(runs), "--figure", "offset_na", "--samples", "4", "--unit", "nA",
                    "--title", "t", "--run", "r"]) == 0
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last.endswith("at typ 27 C." if wide_first else "at fast 85 C.")
    rows = mc.collect(runs, "offset_na", 4)
    assert [r.point for r in rows] == ["typ 27 C", "fast 85 C"]      # typ, slow, fast order


@pytest.mark.parametrize("bad", ["missing sample", "garbled", "twice", "nan", "no log", "same seed", "no runs"])
def test_bad_runs_fail(tmp_path, capsys, bad):
    runs = make_runs(tmp_path, {("typ", 27): [1, 2, 3, 4]})
    s2 = runs / "typ_temp_27_sample_2"
    if bad == "missing sample":
        for f in s2.iterdir():
            f.unlink()
        s2.rmdir()
    elif bad == "garbled":
        s2.joinpath("run.log").write_text("offset_na = 1.2.3\n")
    elif bad == "twice":
        s2.joinpath("run.log").write_text("offset_na = 1\noffset_na = 2\n")
    elif bad == "nan":
        s2.joinpath("run.log").write_text("offset_na = nan\n")
    elif bad == "no log":
        s2.joinpath("run.log").unlink()
    elif bad == "same seed":
        s2.joinpath("run.sp").write_text(".option seed=1\n")
    elif bad == "no runs":
        runs = tmp_path / "nowhere"
    assert mc.main(["--runs", str(runs), "--figure", "offset_na", "--samples", "4", "--unit", "nA",
                    "--title", "t", "--run", "r"]) == 1
    assert capsys.readouterr().out == ""


def test_fewer_samples_than_asked_fail(tmp_path):
    runs = make_runs(tmp_path, {("typ", 27): [1, 2, 3]})
    with pytest.raises(mc.McError):
        mc.collect(runs, "offset_na", 300)
