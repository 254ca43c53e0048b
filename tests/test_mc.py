"""Short cases for hoard_bias/mc.py (make mc): a hand calculation of mean and sigma, the widest point picked in
either order and on either side of zero, the nine points of the limits row all there, and run folders that
are missing, garbled, short or repeat a seed, which must fail with one line and nothing on stdout."""

import math
from pathlib import Path

import pytest

from hoard_bias import mc

ROOT = Path(__file__).resolve().parent.parent
LIMITS = str(ROOT / "signoff" / "si_cell.limits.toml")
NINE = [(c, t) for c in ("typ", "slow", "fast") for t in (-40, 27, 85)]


def make_runs(tmp_path, points, seed0=1):
    """points: {(corner, temp): [values]} -> signoff sim's folders POINT_sample_K with run.log and run.sp
    (signoff writes the temperature as 27.0); the seeds run from seed0 at every point, as signoff's do."""
    runs = tmp_path / "offset"
    runs.mkdir(exist_ok=True)
    for (corner, temp), vals in points.items():
        seed = seed0
        (runs / f"{corner}_temp_{float(temp)}").mkdir(parents=True)          # the nominal run: not a sample
        for k, v in enumerate(vals, start=1):
            d = runs / f"{corner}_temp_{float(temp)}_sample_{k}"
            d.mkdir(parents=True)
            d.joinpath("run.log").write_text(f"noise\noffset_na = {v}\n")
            d.joinpath("run.sp").write_text(f"* run\n.option seed={seed} reltol=1e-5\n")
            seed += 1
    return runs


def run_main(runs, samples=4):
    return mc.main(["--runs", str(runs), "--figure", "offset_na", "--samples", str(samples), "--limits", LIMITS,
                    "--row", "offset_mc", "--unit", "nA", "--title", "t", "--run", "r"])


def nine(tmp_path, values=(1, 2, 3, 4), special=None):
    pts = {p: list(values) for p in NINE}
    pts.update(special or {})
    return make_runs(tmp_path, pts)


def test_mean_and_sigma_by_hand(tmp_path):
    # 1, 2, 3, 4: mean 2.5; sigma = sqrt((2.25 + 0.25 + 0.25 + 2.25) / 3) = sqrt(5/3) = 1.29099
    runs = make_runs(tmp_path, {("typ", 27): [1, 2, 3, 4]})
    (s,) = mc.collect(runs, "offset_na", 4, [("typ", 27.0)])
    assert s.mean == pytest.approx(2.5)
    assert s.sigma == pytest.approx(math.sqrt(5 / 3))
    assert (s.lo3, s.hi3) == pytest.approx((2.5 - 3 * math.sqrt(5 / 3), 2.5 + 3 * math.sqrt(5 / 3)))
    assert (s.least, s.greatest, s.seeds) == (1, 4, (1, 4))


def test_all_nine_points_are_accepted_in_the_limits_order(tmp_path, capsys):
    runs = nine(tmp_path)
    assert run_main(runs) == 0
    out = capsys.readouterr().out
    assert [ln.split("|")[1].strip() for ln in out.splitlines() if ln.startswith("| ") and " C |" in ln] == \
        [f"{c} {t} C" for c, t in NINE]


def test_one_point_of_nine_is_refused_in_one_line(tmp_path, capsys):
    runs = make_runs(tmp_path, {("typ", 27): [1, 2, 3, 4]})
    assert run_main(runs) == 1
    cap = capsys.readouterr()
    assert cap.out == ""
    (line,) = cap.err.strip().splitlines()
    assert "1 of the 9 expected points" in line and "missing typ -40 C" in line and "fast 85 C" in line


def test_a_point_the_row_does_not_name_is_refused(tmp_path, capsys):
    runs = nine(tmp_path, special={("typ", 60): [1, 2, 3, 4]})
    assert run_main(runs) == 1
    assert "not expected typ 60 C" in capsys.readouterr().err


@pytest.mark.parametrize("bad", ["one sample short", "garbled", "twice", "nan", "no log", "same seed",
                                 "empty folder", "no folder"])
def test_bad_runs_fail(tmp_path, capsys, bad):
    runs = nine(tmp_path)
    s2 = runs / "slow_temp_85.0_sample_2"
    if bad == "one sample short":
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
    elif bad == "empty folder":
        runs = tmp_path / "empty"
        runs.mkdir()
    elif bad == "no folder":
        runs = tmp_path / "nowhere"
    assert run_main(runs) == 1
    cap = capsys.readouterr()
    assert cap.out == ""
    assert len(cap.err.strip().splitlines()) == 1
    if bad in ("empty folder", "no folder"):
        assert "9 points" in cap.err


def test_fewer_samples_than_asked_fail(tmp_path):
    runs = make_runs(tmp_path, {("typ", 27): [1, 2, 3]})
    with pytest.raises(mc.McError):
        mc.collect(runs, "offset_na", 300, [("typ", 27.0)])


# the widest point: unequal values of both signs, in both orders; picking the greatest mean + 3 sigma (value
# for magnitude) or the least mean - 3 sigma alone would pick the other point
@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_widest_point_on_either_side_in_either_order(tmp_path, capsys, order, sign):
    # wide: mean sign*100, sigma ~ 1.3: its far side is at about sign*104; narrow: mean -sign*20, sigma ~ 16:
    # its sides are -sign*(20 +- 49), the far one at -sign*69, nearer zero than 104 but beyond it on the
    # other side of zero
    wide = [sign * 100 + d for d in (-1.5, -0.5, 0.5, 1.5)]
    narrow = [-sign * 20 + d for d in (-18, -6, 6, 18)]
    pts = {("typ", 27): wide, ("fast", 85): narrow} if order == 0 else {("typ", 27): narrow, ("fast", 85): wide}
    runs = make_runs(tmp_path, pts)
    rows = mc.collect(runs, "offset_na", 4, [("typ", 27.0), ("fast", 85.0)])
    w = mc.widest(rows)
    assert w.mean == pytest.approx(sign * 100)
    assert w.point == ("typ 27 C" if order == 0 else "fast 85 C")
