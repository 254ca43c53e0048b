"""The one reader of numbers in the project, with the two grammars that numbers come in.

    cli("1M", "--clock")        1e6      the command line: an engineer's suffix, case-sensitive
    spice("1M")                 1e-3     a netlist or a log: SPICE's scale factors, case-insensitive
    spice("2meg") == cli("2meg", "--clock") == 2e6
    spice("10uA")               1e-5     a unit after the scale factor is allowed and ignored

Command line (`cli`): a number and at most one suffix, f p n u m k M G or meg (m is milli, M mega); no unit
letters after it (`10uA` is refused: the option says its unit). A share (`fraction`) is a percentage with its
sign, `0.1%`; a bare number is refused, as it could be meant either way.

SPICE (`spice`): a number, at most one of SPICE's scale factors, case-insensitive (t g meg k mil m u n p f; m is
milli, meg mega, as ngspice reads them), then at most one unit name (a v f h s hz ohm w, any case), which is
ignored. Anything else is refused, `1x` included: ngspice itself would read `1x` as 1, which hides a typing
error, so this reader is stricter than the simulator and says so.

Every failure is one HoardError line that names where the text came from. No other module reads a number
with a suffix.
"""

from __future__ import annotations

import math
import re

from hoard_bias.errors import HoardError

_MANTISSA = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# command line: case-sensitive
CLI_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
              "k": 1e3, "M": 1e6, "meg": 1e6, "G": 1e9}
_CLI = re.compile(rf"({_MANTISSA})(meg|[fpnumkMG]?)")

# SPICE: case-insensitive scale factors, longest first so that 'meg' and 'mil' are not read as 'm'
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
               "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}
SPICE_UNITS = ("a", "v", "f", "h", "s", "hz", "ohm", "w")
_SPICE = re.compile(rf"({_MANTISSA})(meg|mil|[tgkmunpf]?)({'|'.join(sorted(SPICE_UNITS, key=len, reverse=True))})?",
                    re.IGNORECASE)


def _finite(v: float, text: str, where: str) -> float:
    if not math.isfinite(v):
        raise HoardError(f"{where}: '{text}' is not a finite number")
    return v


def cli(text: str, option: str) -> float:
    """A number of the command line: '10u' -> 1e-05, '1M' -> 1e6; anything else than a number with one known
    suffix is an error naming the option."""
    m = _CLI.fullmatch(text.strip())
    if not m:
        raise HoardError(f"{option}: can't read '{text}' (a number with one of the suffixes "
                         f"f p n u m k M meg G, such as 10u or 1M)")
    return _finite(float(m.group(1)) * CLI_SUFFIX[m.group(2)], text, option)


def spice(text: str, where: str = "netlist") -> float:
    """A number as SPICE writes it: '1M' -> 1e-3, '2meg' -> 2e6, '10uA' -> 1e-5, '5e-6' -> 5e-6; an empty or
    garbled text (such as '1x') is an error naming `where`."""
    m = _SPICE.fullmatch(text.strip())
    if not m:
        raise HoardError(f"{where}: can't read '{text}' as a SPICE number (a number, one of the scale factors "
                         f"t g meg k mil m u n p f, and at most a unit such as A or V)")
    return _finite(float(m.group(1)) * SPICE_SCALE[m.group(2).lower()], text, where)


def fraction(text: str, option: str) -> float:
    """A share of the command line, written with its % sign: '0.1%' -> 0.001. A bare number is refused: '0.1'
    could be meant as 0.1 % or as 10 %."""
    t = text.strip()
    if re.fullmatch(_MANTISSA, t):
        raise HoardError(f"{option}: '{text}' has no % sign: write the share as a percentage, such as 0.1% "
                         f"(a bare number could be meant as a percentage or as a fraction)")
    if not t.endswith("%") or not re.fullmatch(_MANTISSA, t[:-1].strip()):
        raise HoardError(f"{option}: can't read '{text}' (a share with its % sign, such as 0.1%)")
    return _finite(float(t[:-1]) * 0.01, text, option)
