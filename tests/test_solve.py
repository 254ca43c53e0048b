"""The sizing's loops stop: hoard_bias/solve.py meets its tolerance within its count, or stops with one line
naming the loop, the count and the last residual; nothing goes on with the last value."""

import math

import pytest

from hoard_bias import solve
from hoard_bias.errors import HoardError


def test_fixed_point_by_hand():
    # x = cos(x): 0.739085...
    assert solve.fixed_point(math.cos, 1.0, tol=1e-9, count=200, name="cos") == pytest.approx(0.7390851332, abs=1e-8)


def test_fixed_point_one_past_its_count_stops():
    # x = cos(x) from 1.0 moves by less than 1e-9 only after about 50 steps: 10 are too few
    with pytest.raises(HoardError) as e:
        solve.fixed_point(math.cos, 1.0, tol=1e-9, count=10, name="V_SD of XMP1 at slow, 85 C")
    msg = str(e.value)
    assert "\n" not in msg
    assert msg.startswith("V_SD of XMP1 at slow, 85 C: ") and "in 10 steps" in msg and "last residual" in msg


def test_fixed_point_that_never_settles_stops():
    with pytest.raises(HoardError, match="did not converge in 30 steps"):
        solve.fixed_point(lambda x: -x + 1.0, 0.0, tol=1e-5, count=30, name="swing")


def test_bisect_by_hand():
    assert solve.bisect(lambda x: x * x - 2.0, 0.0, 2.0, tol=1e-12, count=60, name="sqrt 2") == \
        pytest.approx(math.sqrt(2), abs=1e-11)
    # the same root with f of the other sign: the bracket's ends in either order of sign
    assert solve.bisect(lambda x: 2.0 - x * x, 0.0, 2.0, tol=1e-12, count=60, name="sqrt 2") == \
        pytest.approx(math.sqrt(2), abs=1e-11)


def test_bisect_one_past_its_count_stops():
    # [0, 2] halves to under 1e-12 in 41 steps; 40 leave it wider
    solve.bisect(lambda x: x * x - 2.0, 0.0, 2.0, tol=1e-12, count=41, name="sqrt 2")
    with pytest.raises(HoardError, match="V\\(m\\): the iteration did not converge in 40 steps"):
        solve.bisect(lambda x: x * x - 2.0, 0.0, 2.0, tol=1e-12, count=40, name="V(m)")


def test_bisect_without_a_sign_change_fails():
    with pytest.raises(HoardError, match="no sign change"):
        solve.bisect(lambda x: x * x + 1.0, 0.0, 2.0, tol=1e-9, count=60, name="none")
