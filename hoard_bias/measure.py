"""Measurements of the si_cell benches that need more than ngspice's meas: the best straight line of the
transfer, the settling search, the worst of the skewed offsets, the write-and-read pattern's three figures and
the worst of the rail steps. signoff runs them as the `post` script of the transfer, settle, offset_skew, pattern
and supply_step benches
(blocks/si_cell/benches/); each reads what its bench
printed into the run's log (and, for settle, the V(G) waveforms the bench wrote) and prints its figures
as `name = number`.

    python3 -m hoard_bias.measure transfer [RUN.log]
    python3 -m hoard_bias.measure settle [RUN.log [settle_vg.txt settle_vg_load.txt]]
    python3 -m hoard_bias.measure offset_skew [RUN.log]
    python3 -m hoard_bias.measure pattern [RUN.log]
    python3 -m hoard_bias.measure supply_step [RUN.log]

Without file arguments it reads $SIGNOFF_DIR/run.log (and, for settle, $SIGNOFF_DIR/settle_vg.txt and
$SIGNOFF_DIR/settle_vg_load.txt). A missing file, a garbled line or a missing sample prints the figure's
failing value and exits 1: a voided measurement is never a pass (DR4).
"""

from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass

from hoard_bias import units
from hoard_bias.errors import HoardError

FULL_SCALE_NA = 10e3       # the specification's full-scale input, 10 uA: 0.5 % of it is 50 nA
TRANSFER_STEPS = 21        # -10 .. +10 uA in 1 uA steps
SETTLE_BAND_A = 10e-9      # 0.1 % of the 10 uA full scale
SETTLE_STEP_A = 20e-6      # the settle bench's steps: -10 to +10 uA and back
# failing values, printed when a measurement finds nothing
FAIL_NONLINEARITY_PCT = 100.0
FAIL_GAIN_ERR_PCT = -100.0
FAIL_SETTLE_NS = 1000.0    # a whole clock period: more than any sampling phase
FAIL_OFFSET_NA = 1e6       # 1 mA: far outside the offset row's +-200 nA
FAIL_HISTORY_NA = 1e6      # 1 mA: far outside the pattern row's 40 nA
FAIL_ERROR_NA = 1e6        # 1 mA: far outside the pattern_error row's 1800 nA
# the pattern bench: 16 writes, each value twice (blocks/si_cell/benches/pattern.sp)
PATTERN_WRITES = 16
# the offset_skew bench's cases: each complementary pair's complement delayed by -0.5 and +0.5 ns
SKEW_PAIRS = ("phi1a", "phi1", "phi2")
SKEWS = ("-0.5n", "0.5n")
# the supply_step bench's cases (blocks/si_cell/benches/supply_step.sp): each rail stepped by +10 and -10 mV at
# each instant, at each input; the rows: supply_step (vdd) and ground_step (vss), +-10 nA (the droop row's)
STEP_RAILS = ("vdd", "vss")
STEP_SIGNS = ("+", "-")
STEP_INSTANTS = ("hold", "s1m40", "s1m10", "edge", "gap")
STEP_INPUTS = ("-10u", "0", "10u")
FAIL_STEP_NA = 1e6         # 1 mA: far outside the supply_step and ground_step rows' +-10 nA
STEP_DRIFT_NA = 1.0        # the most the held output may move between the bench's two periods without a step
                           # (a tenth of the rows' 10 nA) before its reference is taken as not holding


class MeasureError(Exception):
    """A log or waveform that does not hold what the bench should have written; the message is one line."""


# ------------------------------------------------------------------------------------------------
# transfer: best straight line
# ------------------------------------------------------------------------------------------------

def best_line(x: list[float], y: list[float]) -> tuple[float, float]:
    """Least-squares line y = a + b x: returns (a, b)."""
    n = len(x)
    if n != len(y) or n < 3:
        raise MeasureError(f"best line needs at least 3 pairs, got {n} x and {len(y)} y")
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((xi - mx) ** 2 for xi in x)
    if sxx == 0:
        raise MeasureError("best line: all inputs are equal")
    b = sum((xi - mx) * (yi - my) for xi, yi in zip(x, y)) / sxx
    return my - b * mx, b


def nonlinearity_pct(x_na: list[float], y_na: list[float], full_scale_na: float = FULL_SCALE_NA) -> float:
    """Largest deviation of y from its best straight line, in % of the full-scale input."""
    a, b = best_line(x_na, y_na)
    return max(abs(yi - (a + b * xi)) for xi, yi in zip(x_na, y_na)) / full_scale_na * 100.0


def gain_err_pct(x_na: list[float], y_na: list[float]) -> float:
    """Slope of y (the held output with the cell's inversion taken out) against x, less one, in %."""
    return (best_line(x_na, y_na)[1] - 1.0) * 100.0


# ------------------------------------------------------------------------------------------------
# settle: the last time the memory current is outside the band
# ------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    """One step of the settle bench, as it prints it (times in s, voltages in V, cal in A)."""
    t0: float
    tend: float
    vg_start: float
    vg_final: float
    vg_cal: float
    cal_a: float


@dataclass(frozen=True)
class Settle:
    settle_s: float
    why: str            # "settled", "never settles" or "no step"


def settle_time(t: list[float], vg: list[float], step: Step,
                step_a: float = SETTLE_STEP_A, band_a: float = SETTLE_BAND_A) -> Settle:
    """Settling time of the memory current from its gate voltage V(G) against time.

    The memory's transconductance at the final value is gm = cal_a / |vg_final - vg_cal|, so the band is
    band_a / gm in V(G). The settling time runs from t0 to the point where |V(G) - vg_final| last comes
    down through the band inside [t0, tend] (linear between samples). The whole window tend - t0 is
    returned when V(G) is still outside the band at tend, and when the step did not happen: gm times the
    V(G) change from vg_start to vg_final is less than half of step_a (a dead or stuck cell).
    """
    if len(t) != len(vg) or len(t) < 2:
        raise MeasureError(f"settle needs a waveform, got {len(t)} times and {len(vg)} values")
    if not step.tend > step.t0:
        raise MeasureError(f"settle window ends ({step.tend}) before it starts ({step.t0})")
    if step.cal_a <= 0:
        raise MeasureError(f"settle calibration step {step.cal_a} A is not positive")
    win = [(ti, vi) for ti, vi in zip(t, vg) if step.t0 <= ti <= step.tend]
    if len(win) < 2 or win[0][0] - step.t0 > 0.01 * (step.tend - step.t0) \
            or step.tend - win[-1][0] > 0.01 * (step.tend - step.t0):
        raise MeasureError(f"the waveform does not cover the window {step.t0:g}..{step.tend:g} s")
    window = step.tend - step.t0
    dv_cal = abs(step.vg_final - step.vg_cal)
    if dv_cal == 0 or step.cal_a / dv_cal * abs(step.vg_final - step.vg_start) < 0.5 * step_a:
        return Settle(window, "no step")
    band_v = band_a * dv_cal / step.cal_a
    dev = [abs(vi - step.vg_final) for _, vi in win]
    last_out = None
    for k, d in enumerate(dev):
        if d > band_v:
            last_out = k
    if last_out is None:
        return Settle(0.0, "settled")
    if last_out == len(win) - 1:
        return Settle(window, "never settles")
    (ta, _), (tb, _) = win[last_out], win[last_out + 1]
    da, db = dev[last_out], dev[last_out + 1]
    t_cross = ta + (tb - ta) * (da - band_v) / (da - db)
    return Settle(t_cross - step.t0, "settled")


# ------------------------------------------------------------------------------------------------
# reading what the benches wrote
# ------------------------------------------------------------------------------------------------

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_TRANSFER = re.compile(rf"^transfer_sample\s+(\d+)\s+({_NUM})\s+({_NUM})$")
_SETTLE = re.compile(rf"^settle_step\s+(dut|load)\s+(up|down)((?:\s+{_NUM}){{6}})$")
# the settle bench's two cells: the cell under test, driven by the ideal input, and the load cell, driven by
# the held output of the cell under test through two transmission gates; V(G) of each in its own file
SETTLE_CELLS = {"dut": "settle_vg.txt", "load": "settle_vg_load.txt"}
_SKEW = re.compile(rf"^offset_skew_case\s+(\S+)\s+(\S+)\s+({_NUM})$")
_STEP = re.compile(rf"^supply_step_case\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+({_NUM})$")
_DRIFT = re.compile(rf"^supply_step_drift\s+(\S+)\s+({_NUM})$")
_PATTERN = re.compile(rf"^pattern_read\s+(\d+)\s+({_NUM})\s+({_NUM})$")


def _lines(path: str) -> list[str]:
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, errors="replace") as f:
        return [ln.strip() for ln in f]


def _number(text: str, where: str) -> float:
    """A number that the bench printed, read by the project's one reader (hoard_bias/units.py, SPICE grammar)."""
    try:
        return units.spice(text, where)
    except HoardError as e:
        raise MeasureError(str(e)) from None


def _tagged(path: str, tag: str, pattern: re.Pattern[str]) -> list[tuple[str, re.Match[str]]]:
    """Each line of the log that starts with `tag`, matched by `pattern`; a line that does not match is an error."""
    out = []
    for n, ln in enumerate(_lines(path), start=1):
        if ln.startswith(tag):
            m = pattern.match(ln)
            if not m:
                raise MeasureError(f"{path}:{n}: garbled {tag} line: {ln!r}")
            out.append((f"{path}:{n}", m))
    return out


def _indexed_pairs(path: str, tag: str, pattern: re.Pattern[str], count: int) -> tuple[list[float], list[float]]:
    """The lines 'TAG K X Y' of a run log, K = 0..count-1, each once: (x by K, y by K)."""
    got: dict[int, tuple[float, float]] = {}
    for where, m in _tagged(path, tag, pattern):
        k = int(m.group(1))
        if k in got or k >= count:
            raise MeasureError(f"{where}: {tag} {k} is repeated or out of range")
        got[k] = (_number(m.group(2), where), _number(m.group(3), where))
    missing = [k for k in range(count) if k not in got]
    if missing:
        raise MeasureError(f"{path}: {tag} lines missing: {missing}")
    return [got[k][0] for k in range(count)], [got[k][1] for k in range(count)]


def read_transfer(path: str) -> tuple[list[float], list[float]]:
    """(x_na, y_na) from the lines 'transfer_sample J X_NA Y_NA' of a run log: J = 0..20, each once."""
    return _indexed_pairs(path, "transfer_sample", _TRANSFER, TRANSFER_STEPS)


def read_steps(path: str) -> dict[tuple[str, str], Step]:
    """The lines 'settle_step CELL DIR T0 TEND VG_START VG_FINAL VG_CAL CAL_UA': for each cell of
    SETTLE_CELLS (dut, load), one up and one down step; keyed (cell, dir)."""
    out: dict[tuple[str, str], Step] = {}
    for where, m in _tagged(path, "settle_step", _SETTLE):
        key = (m.group(1), m.group(2))
        if key in out:
            raise MeasureError(f"{where}: the {key[0]} {key[1]} step twice")
        t0, tend, vs, vf, vc, cal_ua = (_number(x, where) for x in m.group(3).split())
        out[key] = Step(t0, tend, vs, vf, vc, cal_ua * 1e-6)
    for c in SETTLE_CELLS:
        for d in ("up", "down"):
            if (c, d) not in out:
                raise MeasureError(f"{path}: no line for the {c} {d} step")
    return out


def read_waveform(path: str) -> tuple[list[float], list[float]]:
    """Time and V(G) from ngspice's wrdata file (two columns, time ascending)."""
    t: list[float] = []
    v: list[float] = []
    for n, ln in enumerate(_lines(path), start=1):
        if not ln:
            continue
        parts = ln.split()
        if len(parts) != 2:
            raise MeasureError(f"{path}:{n}: expected two columns, got {ln!r}")
        try:
            ti, vi = (_number(p, f"{path}:{n}") for p in parts)
        except ValueError:
            raise MeasureError(f"{path}:{n}: garbled line {ln!r}") from None
        if t and ti < t[-1]:
            raise MeasureError(f"{path}:{n}: time goes back")
        t.append(ti)
        v.append(vi)
    if len(t) < 2:
        raise MeasureError(f"{path}: no waveform")
    return t, v


def read_skew_cases(path: str) -> dict[tuple[str, str], float]:
    """The lines 'offset_skew_case PAIR SKEW OFFSET_NA' of a run log: each pair of SKEW_PAIRS at each skew of
    SKEWS exactly once."""
    got: dict[tuple[str, str], float] = {}
    for where, m in _tagged(path, "offset_skew_case", _SKEW):
        key = (m.group(1), m.group(2))
        if key[0] not in SKEW_PAIRS or key[1] not in SKEWS:
            raise MeasureError(f"{where}: unknown case {key[0]} {key[1]}")
        if key in got:
            raise MeasureError(f"{where}: the case {key[0]} {key[1]} twice")
        got[key] = _number(m.group(3), where)
    missing = [f"{p} {k}" for p in SKEW_PAIRS for k in SKEWS if (p, k) not in got]
    if missing:
        raise MeasureError(f"{path}: offset_skew cases missing: {', '.join(missing)}")
    return got


def _largest_magnitude(cases: dict, order: list, what: str) -> tuple:
    """Of the cases in `order` that `cases` holds, the one of largest magnitude with its signed value (the first
    such case in `order`); the worst pick of offset_skew and supply_step."""
    present = [k for k in order if k in cases]
    if not present:
        raise MeasureError(f"no {what}")
    key = max(present, key=lambda c: abs(cases[c]))
    return key, cases[key]


def worst_offset(cases: dict[tuple[str, str], float]) -> tuple[tuple[str, str], float]:
    """The case of largest magnitude, with its signed offset (the first such case in SKEW_PAIRS, SKEWS order)."""
    return _largest_magnitude(cases, [(p, k) for p in SKEW_PAIRS for k in SKEWS], "offset_skew cases")


# ------------------------------------------------------------------------------------------------
# pattern: the write-and-read test of a chain of cells
# ------------------------------------------------------------------------------------------------

def read_pattern(path: str) -> tuple[list[float], list[float]]:
    """(written_na, read_na) from the lines 'pattern_read K WRITTEN_NA READ_NA' of a run log: K = 0..15, each
    once; every written value twice."""
    w, r = _indexed_pairs(path, "pattern_read", _PATTERN, PATTERN_WRITES)
    for v in set(w):
        if w.count(v) != 2:
            raise MeasureError(f"{path}: the value {v:g} nA is written {w.count(v)} times, not twice")
    return w, r


def history_na(written: list[float], read: list[float]) -> tuple[float, tuple[int, int]]:
    """The largest difference between the two reads of one written value, and the two writes (the first of
    equals): what the cells' history leaves in the held value."""
    pairs = [(i, j) for i in range(len(written)) for j in range(i + 1, len(written)) if written[i] == written[j]]
    if not pairs:
        raise MeasureError("no value is written twice")
    i, j = max(pairs, key=lambda p: abs(read[p[0]] - read[p[1]]))
    return abs(read[i] - read[j]), (i, j)


def error_na(written: list[float], read: list[float]) -> tuple[float, int]:
    """The largest |read - written| and its write (the first of equals)."""
    if not written or len(written) != len(read):
        raise MeasureError(f"error needs pairs, got {len(written)} written and {len(read)} read")
    k = max(range(len(written)), key=lambda i: abs(read[i] - written[i]))
    return abs(read[k] - written[k]), k


# ------------------------------------------------------------------------------------------------
# supply_step: the worst of the rail steps
# ------------------------------------------------------------------------------------------------

StepCase = tuple[str, str, str, str]     # (rail, sign, instant, input)


def read_step_cases(path: str) -> dict[StepCase, float]:
    """The lines 'supply_step_case RAIL SIGN INSTANT IIN CHANGE_NA' of a run log: every rail, sign, instant and
    input of STEP_RAILS, STEP_SIGNS, STEP_INSTANTS and STEP_INPUTS exactly once."""
    got: dict[StepCase, float] = {}
    for where, m in _tagged(path, "supply_step_case", _STEP):
        key = (m.group(1), m.group(2), m.group(3), m.group(4))
        if (key[0] not in STEP_RAILS or key[1] not in STEP_SIGNS or key[2] not in STEP_INSTANTS
                or key[3] not in STEP_INPUTS):
            raise MeasureError(f"{where}: unknown case {' '.join(key)}")
        if key in got:
            raise MeasureError(f"{where}: the case {' '.join(key)} twice")
        got[key] = _number(m.group(5), where)
    missing = [" ".join(k) for k in _step_order() if k not in got]
    if missing:
        raise MeasureError(f"{path}: supply_step cases missing: {', '.join(missing[:4])}"
                           + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return got


def read_step_drifts(path: str) -> dict[str, float]:
    """The lines 'supply_step_drift IIN DRIFT_NA' of a run log, one for each input of STEP_INPUTS: the held output
    of the last period without a step less that of the reference period."""
    got: dict[str, float] = {}
    for where, m in _tagged(path, "supply_step_drift", _DRIFT):
        x = m.group(1)
        if x not in STEP_INPUTS or x in got:
            raise MeasureError(f"{where}: the drift at {x} is unknown or repeated")
        got[x] = _number(m.group(2), where)
    missing = [x for x in STEP_INPUTS if x not in got]
    if missing:
        raise MeasureError(f"{path}: supply_step drift missing at {', '.join(missing)}")
    return got


def check_steady(drifts: dict[str, float]) -> None:
    """The reference period holds for every later period only if the cell is in its periodic steady state: a
    drift beyond STEP_DRIFT_NA leaves the figures undecided, which is a failure."""
    for x, v in drifts.items():
        if not abs(v) <= STEP_DRIFT_NA:
            raise MeasureError(f"the held output drifted by {v:.6g} nA at {x}A in between the two periods without "
                               f"a step (at most {STEP_DRIFT_NA:g} nA): no steady state, the reference does not hold")


def _step_order(rail: str | None = None, instant: str | None = None) -> list[StepCase]:
    return [(r, s, i, x) for r in STEP_RAILS for s in STEP_SIGNS for i in STEP_INSTANTS for x in STEP_INPUTS
            if (rail is None or r == rail) and (instant is None or i == instant)]


def worst_step(cases: dict[StepCase, float], rail: str, instant: str | None = None) -> tuple[StepCase, float]:
    """Of one rail's cases (of one instant, if named), the one of largest magnitude with its signed change (the
    first such case in the bench's order)."""
    return _largest_magnitude(cases, _step_order(rail, instant),
                              f"supply_step cases for {rail}" + (f" at {instant}" if instant else ""))


# ------------------------------------------------------------------------------------------------
# command line: signoff's post script
# ------------------------------------------------------------------------------------------------

def _run_file(args: list[str], k: int, name: str) -> str:
    if len(args) > k:
        return args[k]
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError(f"no {name} given and SIGNOFF_DIR is not set")
    return os.path.join(d, name)


def transfer_main(args: list[str]) -> int:
    try:
        x, y = read_transfer(_run_file(args, 0, "run.log"))
        nl, ge = nonlinearity_pct(x, y), gain_err_pct(x, y)
    except MeasureError as e:
        print(f"measure transfer: {e}", file=sys.stderr)
        print(f"nonlinearity_pct = {FAIL_NONLINEARITY_PCT}")
        print(f"gain_err_pct = {FAIL_GAIN_ERR_PCT}")
        return 1
    print(f"nonlinearity_pct = {nl:.6g}")
    print(f"gain_err_pct = {ge:.6g}")
    return 0


def settle_main(args: list[str]) -> int:
    try:
        steps = read_steps(_run_file(args, 0, "run.log"))
        res = {}
        for k, (cell, name) in enumerate(SETTLE_CELLS.items(), start=1):
            t, vg = read_waveform(_run_file(args, k, name))
            for d in ("up", "down"):
                res[(cell, d)] = settle_time(t, vg, steps[(cell, d)])
    except MeasureError as e:
        print(f"measure settle: {e}", file=sys.stderr)
        print(f"settle_ns = {FAIL_SETTLE_NS}")
        return 1
    for (cell, d), r in res.items():
        print(f"# settle, {cell} {d} step: {r.settle_s * 1e9:.6g} ns ({r.why})")
    slow = max(res, key=lambda key: res[key].settle_s)
    print(f"# settle, the slower: {slow[0]} {slow[1]} step")
    print(f"settle_ns = {res[slow].settle_s * 1e9:.6g}")
    return 0


def offset_skew_main(args: list[str]) -> int:
    try:
        cases = read_skew_cases(_run_file(args, 0, "run.log"))
        (pair, skew), worst = worst_offset(cases)
    except MeasureError as e:
        print(f"measure offset_skew: {e}", file=sys.stderr)
        print(f"offset_na = {FAIL_OFFSET_NA}")
        return 1
    for p in SKEW_PAIRS:
        for k in SKEWS:
            print(f"# offset_skew, {p}'s complement skewed by {k[:-1]} ns: {cases[(p, k)]:.6g} nA")
    print(f"# offset_skew, worst: {pair}'s complement skewed by {skew[:-1]} ns")
    print(f"offset_na = {worst:.6g}")
    return 0


def pattern_main(args: list[str]) -> int:
    try:
        w, r = read_pattern(_run_file(args, 0, "run.log"))
        hist, pair = history_na(w, r)
        ge, (err, k) = gain_err_pct(w, r), error_na(w, r)
    except MeasureError as e:
        print(f"measure pattern: {e}", file=sys.stderr)
        print(f"history_na = {FAIL_HISTORY_NA}")
        print(f"gain_err_pct = {FAIL_GAIN_ERR_PCT}")
        print(f"error_na = {FAIL_ERROR_NA}")
        return 1
    for i, (wi, ri) in enumerate(zip(w, r)):
        print(f"# pattern, write {i}: {wi:.6g} nA written, {ri:.6g} nA read")
    print(f"# pattern, largest history: the value {w[pair[0]]:.6g} nA, writes {pair[0]} and {pair[1]}")
    print(f"# pattern, largest error: write {k}")
    print(f"history_na = {hist:.6g}")
    print(f"gain_err_pct = {ge:.6g}")
    print(f"error_na = {err:.6g}")
    return 0


def supply_step_main(args: list[str]) -> int:
    try:
        log = _run_file(args, 0, "run.log")
        cases = read_step_cases(log)
        drifts = read_step_drifts(log)
        check_steady(drifts)
        per_instant = {(r, i): worst_step(cases, r, i) for r in STEP_RAILS for i in STEP_INSTANTS}
        worst = {r: worst_step(cases, r) for r in STEP_RAILS}
    except MeasureError as e:
        print(f"measure supply_step: {e}", file=sys.stderr)
        for r in STEP_RAILS:
            print(f"{r}_na = {FAIL_STEP_NA}")
        return 1
    print("# supply_step, drift of the held output between the periods without a step: "
          + ", ".join(f"{drifts[x]:.3g} nA at {x}A in" for x in STEP_INPUTS))
    for r in STEP_RAILS:
        for i in STEP_INSTANTS:
            (_, sign, _, x), v = per_instant[(r, i)]
            print(f"# supply_step, {r} at {i}: {v:.6g} nA (the worst of both signs and three inputs: "
                  f"{sign}10 mV, {x}A in)")
    for r in STEP_RAILS:
        (_, sign, i, x), v = worst[r]
        print(f"# supply_step, {r}'s worst: {sign}10 mV at {i}, {x}A in")
        print(f"{r}_na = {v:.6g}")
    return 0


COMMANDS = {"transfer": transfer_main, "settle": settle_main, "offset_skew": offset_skew_main,
            "pattern": pattern_main, "supply_step": supply_step_main}


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print("usage: python3 -m hoard_bias.measure transfer|settle|offset_skew|pattern|supply_step [RUN.log [settle_vg.txt ...]]",
              file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
