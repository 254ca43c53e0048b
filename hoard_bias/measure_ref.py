"""Measurements of the ref benches that pick a worst case: the ratio errors of the Iref/2 and Iref/4 outputs
over the outputs' voltage range, and the start-up's Iref over its ramps and op-amp offsets. signoff runs them
as the `post` script of the ratios and startup benches (blocks/ref/benches/); each reads what its bench printed
into the run's log and prints the row's figure as `name = number`.

    python3 -m hoard_bias.measure_ref ratios [RUN.log]
    python3 -m hoard_bias.measure_ref startup [RUN.log]
    python3 -m hoard_bias.measure_ref startup_mc [RUN.log]

Without a file argument it reads $SIGNOFF_DIR/run.log. A missing file, a garbled line, a missing or repeated
case, or a value that is not a finite number prints the figure's failing value and exits 1: a voided
measurement is never a pass (DR4).
"""

from __future__ import annotations

import math
import re
import sys

from hoard_bias.measure import MeasureError, _number, _run_file, _tagged

# the ratios bench's cases (blocks/ref/benches/ratios.sp): 0 all three outputs at the middle of their range,
# then each output at the low and the high end of the range while the other two sit in the middle
RATIO_CASES = ("0", "1", "2", "3", "4", "5", "6")
RATIO_CASE_NAMES = {"0": "all at mid-range", "1": "Iref low", "2": "Iref high", "3": "Iref/2 low",
                    "4": "Iref/2 high", "5": "Iref/4 low", "6": "Iref/4 high"}
RATIO_OUTPUTS = ("iref2", "iref4")
FAIL_RATIO_ERR_PCT = 100.0     # far outside the ratios row's +-0.5 %
# the startup bench's cases (blocks/ref/benches/startup.sp): two supply ramps, three op-amp offsets; the
# startup_mc bench's (startup_mc.sp): the two ramps with no added offset, the sample's mismatch being its offset
STARTUP_RAMPS = ("10u", "1m")
STARTUP_OFFSETS = ("-5m", "0", "5m")
STARTUP_MC_OFFSETS = ("0",)
STARTUP_TARGET_UA = 10.0       # the row's 9.5 .. 10.5 uA is 10 uA +- 5 %
FAIL_IREF_UA = 0.0             # a reference that did not start: outside the startup row's 9.5 .. 10.5 uA

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_RATIO = re.compile(rf"^ratios_case\s+(\S+)\s+(\S+)\s+({_NUM}|\S+)$")
_STARTUP = re.compile(rf"^startup_case\s+(\S+)\s+(\S+)\s+({_NUM}|\S+)\s+(\d+)$")


def _finite(text: str, where: str) -> float:
    v = _number(text, where)
    if not math.isfinite(v):
        raise MeasureError(f"{where}: {text!r} is not a finite number")
    return v


def _cases(path: str, tag: str, pattern: re.Pattern[str], keys: list[tuple[str, str]], value) -> dict:
    """The lines 'TAG A B ...' of a run log, keyed by (A, B): every key of `keys` exactly once, no other;
    `value(match, where)` reads a line's value."""
    got: dict = {}
    for where, m in _tagged(path, tag, pattern):
        key = (m.group(1), m.group(2))
        if key not in keys:
            raise MeasureError(f"{where}: unknown {tag} {key[0]} {key[1]}")
        if key in got:
            raise MeasureError(f"{where}: {tag} {key[0]} {key[1]} printed twice")
        got[key] = value(m, where)
    missing = [f"{a} {b}" for a, b in keys if (a, b) not in got]
    if missing:
        raise MeasureError(f"{path}: {tag} lines missing: {', '.join(missing)}")
    return got


def read_ratio_cases(path: str) -> dict[tuple[str, str], float]:
    """The lines 'ratios_case CASE OUT ERR_PCT' of a run log: each CASE of RATIO_CASES with each OUT of
    RATIO_OUTPUTS exactly once."""
    keys = [(c, o) for c in RATIO_CASES for o in RATIO_OUTPUTS]
    return _cases(path, "ratios_case", _RATIO, keys, lambda m, where: _finite(m.group(3), where))


def worst_ratio(cases: dict[tuple[str, str], float]) -> tuple[tuple[str, str], float]:
    """The case of largest magnitude with its signed error (the first such case in RATIO_CASES, RATIO_OUTPUTS
    order)."""
    order = [(c, o) for c in RATIO_CASES for o in RATIO_OUTPUTS]
    if not cases:
        raise MeasureError("no ratios cases")
    key = max(order, key=lambda k: abs(cases[k]))
    return key, cases[key]


def read_startup_cases(path: str, offsets: tuple[str, ...] = STARTUP_OFFSETS) -> dict[tuple[str, str], tuple[float, int]]:
    """The lines 'startup_case RAMP OFFSET IREF_UA CODE' of a run log: each RAMP of STARTUP_RAMPS with each
    OFFSET of `offsets` exactly once, with Iref in uA and the trim code (0..31) it ran at."""
    def value(m: re.Match[str], where: str) -> tuple[float, int]:
        code = int(m.group(4))
        if not 0 <= code <= 31:
            raise MeasureError(f"{where}: trim code {code} is not 0..31")
        return _finite(m.group(3), where), code
    keys = [(r, o) for r in STARTUP_RAMPS for o in offsets]
    return _cases(path, "startup_case", _STARTUP, keys, value)


def worst_startup(cases: dict[tuple[str, str], tuple[float, int]],
                  offsets: tuple[str, ...] = STARTUP_OFFSETS) -> tuple[tuple[str, str], float]:
    """The case whose Iref is farthest from 10 uA, with that Iref (the first such case in STARTUP_RAMPS,
    `offsets` order)."""
    order = [(r, o) for r in STARTUP_RAMPS for o in offsets]
    if not cases:
        raise MeasureError("no startup cases")
    key = max(order, key=lambda k: abs(cases[k][0] - STARTUP_TARGET_UA))
    return key, cases[key][0]


def ratios_main(args: list[str]) -> int:
    try:
        cases = read_ratio_cases(_run_file(args, 0, "run.log"))
        (case, out), worst = worst_ratio(cases)
    except MeasureError as e:
        print(f"measure_ref ratios: {e}", file=sys.stderr)
        print(f"ratio_err_pct = {FAIL_RATIO_ERR_PCT}")
        return 1
    for c in RATIO_CASES:
        print(f"# ratios, {RATIO_CASE_NAMES[c]}: Iref/2 {cases[(c, 'iref2')]:.4g} %, Iref/4 {cases[(c, 'iref4')]:.4g} %")
    print(f"# ratios, worst: {out} with {RATIO_CASE_NAMES[case]}")
    print(f"ratio_err_pct = {worst:.6g}")
    return 0


def startup_main(args: list[str], offsets: tuple[str, ...] = STARTUP_OFFSETS, what: str = "startup") -> int:
    try:
        cases = read_startup_cases(_run_file(args, 0, "run.log"), offsets)
        (ramp, off), worst = worst_startup(cases, offsets)
    except MeasureError as e:
        print(f"measure_ref {what}: {e}", file=sys.stderr)
        print(f"iref_ua = {FAIL_IREF_UA}")
        return 1
    for r in STARTUP_RAMPS:
        for o in offsets:
            i, code = cases[(r, o)]
            print(f"# startup, {r}s ramp, offset {o}V: Iref {i:.6g} uA at code {code}")
    print(f"# startup, farthest from 10 uA: {ramp}s ramp, offset {off}V")
    print(f"iref_ua = {worst:.6g}")
    return 0


def startup_mc_main(args: list[str]) -> int:
    return startup_main(args, STARTUP_MC_OFFSETS, "startup_mc")


COMMANDS = {"ratios": ratios_main, "startup": startup_main, "startup_mc": startup_mc_main}


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print("usage: python3 -m hoard_bias.measure_ref ratios|startup|startup_mc [RUN.log]", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
