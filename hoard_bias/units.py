"""Numbers with SI suffixes on the command line: `--range 10u`, `--clock 1M`, `--settle 0.1%`.

A suffix is an engineer's, case-sensitive: f p n u m k M G (m is milli, M mega; `meg` is mega too, as
SPICE writes it). A trailing unit letter is not allowed (`10uA` is refused): the option says the unit.
"""

from __future__ import annotations

import math
import re

from hoard_bias.errors import HoardError

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
          "k": 1e3, "M": 1e6, "meg": 1e6, "G": 1e9}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkMG]?)")


def si(text: str, option: str) -> float:
    """'10u' -> 1e-05; anything else than a number with one known suffix is an error naming the option."""
    m = _NUMBER.fullmatch(text.strip())
    if not m:
        raise HoardError(f"{option}: can't read '{text}' (a number with one of the suffixes "
                         f"f p n u m k M meg G, such as 10u or 1M)")
    v = float(m.group(1)) * SUFFIX[m.group(2)]
    if not math.isfinite(v):
        raise HoardError(f"{option}: '{text}' is not a finite number")
    return v


def fraction(text: str, option: str) -> float:
    """'0.1%' -> 0.001; a plain number is a fraction ('0.001')."""
    t = text.strip()
    if t.endswith("%"):
        try:
            v = float(t[:-1]) / 100.0
        except ValueError:
            raise HoardError(f"{option}: can't read '{text}' (a share such as 0.1% or 0.001)") from None
    else:
        try:
            v = float(t)
        except ValueError:
            raise HoardError(f"{option}: can't read '{text}' (a share such as 0.1% or 0.001)") from None
    if not math.isfinite(v):
        raise HoardError(f"{option}: '{text}' is not a finite number")
    return v

