"""The sizing's iterations, each with a tolerance and a count: a loop that has not met its tolerance when its
count runs out stops with one line naming the loop, the count and the last residual, and never goes on with
its last value ("hoard-bias: architecture", section 4: limits are counts, never seconds).

    v = fixed_point(lambda v: g(v), 0.6, tol=1e-5, count=30, name="V_GS of XMPB at slow, 85 C")
    x = bisect(lambda x: i_n(x) - i_p(x), 0.05, 1.15, tol=1e-9, count=60, name="V(m) of A2 at fast, 85 C")
"""

from __future__ import annotations

from collections.abc import Callable

from hoard_bias.errors import HoardError


def _stop(name: str, count: int, residual: float, unit: str) -> HoardError:
    return HoardError(f"{name}: the iteration did not converge in {count} steps "
                      f"(last residual {residual:.3g}{unit})")


def fixed_point(f: Callable[[float], float], x0: float, *, tol: float, count: int, name: str,
                unit: str = " V") -> float:
    """x = f(x) from x0, until two iterates differ by less than tol; at most `count` evaluations of f."""
    x = x0
    residual = float("inf")
    for _ in range(count):
        nx = f(x)
        residual = abs(nx - x)
        if residual < tol:
            return nx
        x = nx
    raise _stop(name, count, residual, unit)


def bisect(f: Callable[[float], float], lo: float, hi: float, *, tol: float, count: int, name: str,
           unit: str = " V") -> float:
    """The x in [lo, hi] where f changes sign, until the bracket is narrower than tol; at most `count` halvings.
    f(lo) and f(hi) of the same sign is an error."""
    flo, fhi = f(lo), f(hi)
    if (flo > 0) == (fhi > 0):
        raise HoardError(f"{name}: no sign change between {lo:g} and {hi:g}{unit}")
    for _ in range(count):
        if hi - lo < tol:
            return 0.5 * (lo + hi)
        mid = 0.5 * (lo + hi)
        if (f(mid) > 0) == (flo > 0):
            lo = mid
        else:
            hi = mid
    if hi - lo < tol:
        return 0.5 * (lo + hi)
    raise _stop(name, count, hi - lo, unit)
