"""Every si_cell bench, when its measurements find nothing, prints figures that fail their rows (DR4).

Each bench presets what it reads to a value that fails, so that a measure that finds nothing is no pass. This
test makes every measure find nothing: it runs each [[bench]] of signoff/si_cell.toml on the schematic (typ,
27 C) with its transient cut to 10 ns, so that every read window lies past the end of the run, runs the bench's
post script on that run as signoff does, and puts every figure printed under a row's name through that row's
limits, the specification's rows (signoff/si_cell.limits.toml) and the project's own (signoff/si_cell.toml).
A row whose bench prints nothing fails here too, and so does a bench without a row.
"""

import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from si_cell_deck import copy_includes, run_typ_deck

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "si_cell.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def config():
    cfg = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / cfg["include"]).read_text())
    return cfg["bench"], limits["spec"] + cfg.get("spec", [])


BENCHES, ROWS = config()


def cut_deck(text: str) -> str:
    """The deck with every transient cut to 10 ns (same step), so that no read window is reached."""
    cut, n = re.subn(r"^(\s*tran\s+\S+\s+)\S+(.*)$", r"\g<1>10n\2", text, flags=re.M)
    if n == 0:
        pytest.fail("the deck has no tran line to cut")
    return cut


def figures(text: str) -> dict[str, list[float]]:
    out: dict[str, list[float]] = {}
    for ln in text.splitlines():
        m = FIGURE.match(ln)
        if m:
            try:
                out.setdefault(m.group(1), []).append(float(m.group(2)))
            except ValueError:
                pass
    return out


def fails(row: dict, value: float) -> bool:
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def run_void_bench(bench: dict, tmp_path: Path) -> dict[str, list[float]]:
    deck = ROOT / bench["deck"]
    copy_includes(deck, tmp_path)
    body = cut_deck(deck.read_text()).splitlines()[1:]                # the deck without its title
    run = run_typ_deck(tmp_path, f"{bench['name']}, typ 27 C, schematic, transient cut to 10 ns", body)
    got = figures(run.stdout)
    if "post" in bench:
        env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
        post = subprocess.run(shlex.split(bench["post"].replace("python3", sys.executable, 1)), cwd=ROOT,
                              env=env, capture_output=True, text=True, timeout=120)
        for name, values in figures(post.stdout).items():
            got.setdefault(name, []).extend(values)
    return got


@pytest.mark.parametrize("bench", BENCHES, ids=[b["name"] for b in BENCHES])
def test_a_bench_whose_reads_find_nothing_fails_its_rows(bench, tmp_path):
    rows = [r for r in ROWS if r["figure"].split(".", 1)[0] == bench["name"]]
    assert rows, f"bench {bench['name']} feeds no row"
    got = run_void_bench(bench, tmp_path)
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        values = got.get(name)
        assert values, f"row {row['name']}: the bench printed no {name}"
        passing = [v for v in values if not fails(row, v)]
        assert not passing, f"row {row['name']}: preset figure(s) {passing} meet the row"


def test_the_check_itself_sees_a_passing_preset():
    # a case just inside and just outside each kind of limit, as fails() reads them
    assert fails({"max": 60}, 60.01) and not fails({"max": 60}, 59.99)
    assert fails({"max": 60}, 1e6) and not fails({"max": 60}, -1e6)   # supply.sp's old preset: -1e6 uA
    assert fails({"min": -200, "max": 200}, -200.1) and fails({"min": -200, "max": 200}, 200.1)
    assert not fails({"min": -200, "max": 200}, 0.0)


# --- every read, step and length from the clock's parameters (issue 28, item 5) -----------------------------
#
# Each bench writes its read windows, its input's steps and its transients' lengths from clocks.inc's period and
# edges (per, tedge, t1f, t2r, t2f, adv; .csparam passes them to the control scripts), never as a written time.
# The tests below read the benches' text for written times, and run each bench's control script dry in ngspice
# (nothing simulated: each tran line prints its length, each meas prints the instants that it would read), so
# that ngspice itself evaluates every expression, at 1 us and 1 ns edges, with 4x slower edges and at 2 MHz.

BENCH_DIR = ROOT / "blocks" / "si_cell" / "benches"
DECKS = sorted(BENCH_DIR.glob("*.sp"))
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a time as SPICE writes it: a number with a scale factor of a time (f p n u m, not meg or mil), or a bare number
# below 1 ms (1.472e-6); the fractions of a period that the benches use (0.002 .. 18.5) and their scales (1e9)
# are neither
_SUFFIXED = re.compile(rf"(?<![\w.$&]){_NUMBER}(?:[fpnum])s?(?![a-z0-9])", re.I)
_BARE = re.compile(rf"(?<![\w.$&]){_NUMBER}(?![\w.])")


def written_times(text: str) -> list[str]:
    """The written times in a piece of a bench: numbers with a time's scale factor, or bare and below 1 ms."""
    found = [m.group(0) for m in _SUFFIXED.finditer(text)]
    found += [m.group(0) for m in _BARE.finditer(text) if 0 < abs(float(m.group(0))) < 1e-3]
    return found


def _joined(text: str) -> list[str]:
    """The deck's lines with SPICE's continuation lines (+) joined to the line that they continue."""
    out: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    return out


def _source_times(line: str) -> list[str]:
    """The time fields of a pwl or pulse source: each pwl pair's time, the pulse's delay, edges, width and period."""
    out = []
    for kind, args in re.findall(r"\b(pwl|pulse)\s*\(([^()]*(?:\{[^}]*\}[^()]*)*)\)", line, re.I):
        tok = re.findall(r"\{[^}]*\}|[^\s{}]+", args)
        out += tok[0::2] if kind.lower() == "pwl" else tok[2:7]
    return out


def written_reads(text: str) -> list[tuple[int, str, str]]:
    """(line, what, text) of every written time in a bench's reads, guards, printed instants, transients' lengths
    and sources' time fields: the meas, let, if and echo lines, the tran lines' lengths, the pwl and pulse times."""
    bad = []
    for k, ln in enumerate(_joined(text), start=1):
        body = ln.strip()
        if body.startswith("*"):
            continue
        word = body.split(maxsplit=1)[0].lower() if body else ""
        if word in ("meas", "let", "if", "echo"):
            bad += [(k, word, t) for t in written_times(body)]
        elif word == "tran":
            f = body.split()
            if len(f) < 3 or not re.fullmatch(r"\$&\w+", f[2]):
                bad.append((k, "tran length", f[2] if len(f) > 2 else body))
        elif re.search(r"\b(pwl|pulse)\s*\(", body, re.I):
            for t in _source_times(body):
                if t != "0" and not t.startswith("{"):
                    bad.append((k, "source time", t))
                else:
                    bad += [(k, "source time", x) for x in written_times(t)]
    return bad


def test_the_scan_sees_a_written_time():
    # every kind of written time that a bench once held is found, and the parameters' forms are not
    assert written_times("if t_end >= 1.472u") == ["1.472u"]
    assert written_times("meas tran iout avg i(vmeas) from=0.80u to=0.95u") == ["0.80u", "0.95u"]
    assert written_times("let ref_from = 2 * per + ti_hold - 15n") == ["15n"]
    assert written_times("let t_from = (j + 1 + 0.80) * 1u") == ["1u"]
    assert written_times("let t = 2.475e-6") == ["2.475e-6"]
    assert written_times('echo "settle_step dut up 1.999e-6 2.474e-6 $&vg1 $&vg3 $&vg7 1"') == ["1.999e-6", "2.474e-6"]
    assert written_times("let droop_na = -(i_late - i_early) * 1e9 * (per / 2) / (l_from - e_from)") == []
    assert written_times("let t_from = (j + 1) * per + t2r + 0.30 * per") == []
    assert written_times("let rd_dut = t1f - adv - 0.002 * per") == []
    assert written_times("let x_na = (-10 + j) * 1e3") == []
    assert written_times("let meg = 2meg") == []
    bench = "\n".join(["istep 0 nin pwl(0 -10u 1.699u -10u {per + tin} 10u", "+ {3*per + 5n} 10u)",
                       "vx a 0 pulse(0 {dv} 3u {tedge} {tedge} {per - 10n} {per})", "  tran 1n 8u",
                       "  tran 2n $&t_stop", "* if t_end >= 1.472u (a comment)"])
    assert [(w, t) for _, w, t in written_reads(bench)] == [
        ("source time", "1.699u"), ("source time", "5n"), ("source time", "3u"), ("source time", "10n"),
        ("tran length", "8u")]


@pytest.mark.parametrize("deck", DECKS, ids=[d.stem for d in DECKS])
def test_no_bench_writes_a_time_for_a_read_or_a_step(deck):
    """No read window, guard, printed instant, input step or transient's length of a bench is a written time:
    each comes from clocks.inc's parameters (only clocks.inc's .param lines define times; a bench's own .param
    lines, such as supply_step's instants 40 and 10 ns before S1 opens, are definitions, not reads)."""
    assert BENCH_DIR.joinpath("clocks.inc").is_file()
    assert written_reads(deck.read_text()) == [], f"{deck.name}: written times (line, where, text)"


def test_every_bench_deck_is_a_bench_of_the_configuration():
    # the scan above covers every [[bench]] of signoff/si_cell.toml
    assert sorted(ROOT / b["deck"] for b in BENCHES) == DECKS


def dry_body(text: str, params: tuple[str, ...] = ()) -> list[str]:
    """A bench deck (without its title) whose control script simulates nothing: each tran line prints
    'dry_tran LENGTH', the run's end t_end is 1 s (so that every guard lets its read through), each meas prints
    'dry_read NAME key=value...' with the instants that it would read, and wrdata is left out. params: .param
    lines added at the end, which ngspice takes over the earlier values of the same names."""
    body = []
    for ln in text.splitlines()[1:]:
        ind = ln[: len(ln) - len(ln.lstrip())]
        f = ln.split()
        if f and f[0] == "tran":
            body.append(f'{ind}echo "dry_tran {f[2]}"')
        elif re.fullmatch(r"\s*let t_end = time\[length\(time\) - 1\]\s*", ln):
            body.append(f"{ind}let t_end = 1")
        elif f and f[0] == "meas":
            keys = " ".join(x for x in f if re.match(r"(from|to|at)=", x))
            body.append(f'{ind}echo "dry_read {f[2]} {keys}"')
        elif f and f[0] == "wrdata":
            continue
        elif ln.strip() == ".end":
            body += list(params)
            body.append(ln)
        else:
            body.append(ln)
    return body


def dry_run(bench: str, tmp_path: Path, params: tuple[str, ...] = ()):
    """The bench's control script run dry (dry_body) on the schematic at typ, 27 C: its tran lengths, its reads
    as (name, from, to) (a find's instant is both) and its other printed lines."""
    from hoard_bias import units

    deck = ROOT / next(b["deck"] for b in BENCHES if b["name"] == bench)
    copy_includes(deck, tmp_path)
    run = run_typ_deck(tmp_path, f"{bench}, dry run of its control script {' '.join(params)}",
                       dry_body(deck.read_text(), params))
    # ngspice in batch mode says at the end that nothing was simulated, which a dry run means; any other error fails
    log = (run.stdout + run.stderr).replace("Error: incomplete or empty netlist", "")
    assert not re.search(r"\berror\b", log, re.I), f"{bench}: ngspice reported an error:\n{log[-3000:]}"
    ends, reads = [], []
    for ln in run.stdout.splitlines():
        if ln.startswith("dry_tran "):
            ends.append(units.spice(ln.split()[1], f"{bench} tran"))
        elif ln.startswith("dry_read "):
            f = ln.split()
            kv = dict(x.split("=", 1) for x in f[2:])
            if "at" in kv:
                reads.append((f[1], units.spice(kv["at"], bench), units.spice(kv["at"], bench)))
            else:
                reads.append((f[1], units.spice(kv["from"], bench), units.spice(kv["to"], bench)))
    assert ends, f"{bench}: the dry run printed no transient's length"
    assert reads, f"{bench}: the dry run printed no read"
    return ends, reads, run.stdout


CLOCKS = {"1 MHz, 1 ns edges": (), "4x slower edges": (".param tedge=4n",), "2 MHz": (".param per=500n",)}


@pytest.mark.parametrize("clock", CLOCKS)
@pytest.mark.parametrize("bench", [b["name"] for b in BENCHES])
def test_every_written_read_ends_before_the_transient_does(bench, clock, tmp_path):
    """A read that needs the transient's very last point can miss it: ngspice's last time point fell 4e-22 s
    short of 3 us once the clock's edges were written as sums of parameters, and the supply bench's `if t_end >=
    3u` then kept its failing preset at every point (the CI run at 974ebe3). Every read of a bench, as ngspice
    evaluates it from the clock's parameters, must lie strictly before the end of each of its transients, and
    each window must have a length (a find's instant is its own window)."""
    ends, reads, _ = dry_run(bench, tmp_path, CLOCKS[clock])
    for name, t_from, t_to in reads:
        assert 0 < t_from <= t_to, f"{bench}, {clock}: read {name} from {t_from:g} to {t_to:g} s"
        assert t_to < min(ends) * (1 - 1e-9), \
            f"{bench}, {clock}: read {name} needs {t_to:g} s, the transient ends at {min(ends):g} s"


def _us(*pairs):
    return [(a * 1e-6, b * 1e-6) for a, b in pairs]


def old_reads(bench: str) -> tuple[list[float], list[tuple[float, float]]]:
    """The transients' lengths and the reads (from, to) of each bench as they were written before their times
    came from the clock's parameters (the benches at a379bca), in the order the control script makes them."""
    if bench in ("offset", "offset_skew"):
        n = 1 if bench == "offset" else 6
        return [1e-6] * n, _us(*[(0.80, 0.95)] * n)
    if bench == "droop":
        return [3e-6] * 3, _us(*[(2.795, 2.805), (2.965, 2.975)] * 3)
    if bench == "supply":
        return [3.01e-6] * 3, _us(*[(2.0, 3.0)] * 3)
    if bench == "supply_step":
        one = [(2.7255, 2.7355)]
        for p in range(3, 23):
            if (p - 3) % 5 == 0:
                one.append((p + 0.7255, p + 0.7355))
            one.append((p + 0.965, p + 0.975))
        one.append((23.7255, 23.7355))
        return [24e-6] * 3, _us(*one * 3)
    if bench == "transfer":
        return [22e-6], _us(*[(j + 1.80, j + 1.95) for j in range(21)])
    if bench == "settle":
        at = [k + 0.472 for k in (1, 3, 5, 6, 7)] + [k + 0.973 for k in (1, 3, 5, 6, 7)]
        return [8e-6], _us(*[(t, t) for t in at])
    if bench == "pattern":
        return [18.5e-6], _us(*[(k + 3.30, k + 3.45) for k in range(16)])
    raise AssertionError(f"no old reads for bench {bench}")


@pytest.mark.parametrize("bench", [b["name"] for b in BENCHES])
def test_at_1_mhz_every_read_and_length_is_where_it_was(bench, tmp_path):
    """At per = 1 us and 1 ns edges every read window and transient's length, as ngspice evaluates it from the
    clock's parameters, is the time that the bench wrote before (to ngspice's printing of 6 digits)."""
    import math

    ends, reads, _ = dry_run(bench, tmp_path)
    want_ends, want_reads = old_reads(bench)
    assert len(ends) == len(want_ends) and all(math.isclose(a, b, rel_tol=1e-12) for a, b in zip(ends, want_ends))
    got = [(a, b) for _, a, b in reads]
    assert len(got) == len(want_reads), f"{bench}: {len(got)} reads, {len(want_reads)} before"
    for (a, b), (wa, wb) in zip(got, want_reads):
        assert math.isclose(a, wa, rel_tol=1e-12) and math.isclose(b, wb, rel_tol=1e-12), (a, b, wa, wb)


SETTLE_OLD = ["settle_step dut up 1.999e-6 2.474e-6", "settle_step dut down 3.999e-6 4.474e-6",
              "settle_step load down 2.5e-6 2.975e-6", "settle_step load up 4.5e-6 4.975e-6"]


def _settle_windows(out: str) -> list[tuple[str, str, float, float]]:
    got = []
    for ln in out.splitlines():
        f = ln.split()
        if f and f[0] == "settle_step":
            got.append((f[1], f[2], float(f[3]), float(f[4])))
    return got


@pytest.mark.parametrize("clock, per, tedge", [("1 MHz, 1 ns edges", 1e-6, 1e-9), ("4x slower edges", 1e-6, 4e-9),
                                               ("2 MHz", 0.5e-6, 1e-9)])
def test_the_settle_windows_follow_the_clock(clock, per, tedge, tmp_path):
    """settle.sp's printed windows: T0 at the start of the sampling phase's rise (phi1: k per - tedge; phi2:
    k per + t2r), TEND at the start of the advanced phase's fall, when S1 opens (k per + t1f - adv, k per + t2f -
    adv), with t1f = 0.479 per, t2r = per/2, t2f = 0.98 per, adv = 5 ns; at 1 MHz the times written before."""
    import math

    _, _, out = dry_run("settle", tmp_path, CLOCKS[clock])
    adv = 5e-9
    want = [("dut", "up", 2 * per - tedge, 2 * per + 0.479 * per - adv),
            ("dut", "down", 4 * per - tedge, 4 * per + 0.479 * per - adv),
            ("load", "down", 2 * per + per / 2, 2 * per + 0.98 * per - adv),
            ("load", "up", 4 * per + per / 2, 4 * per + 0.98 * per - adv)]
    got = _settle_windows(out)
    assert [g[:2] for g in got] == [w[:2] for w in want]
    for g, w in zip(got, want):
        assert math.isclose(g[2], w[2], rel_tol=1e-6) and math.isclose(g[3], w[3], rel_tol=1e-6), (g, w)
    if clock == "1 MHz, 1 ns edges":
        old = [(f[1], f[2], float(f[3]), float(f[4])) for f in (s.split() for s in SETTLE_OLD)]
        assert got == old


def pwl_times(text: str, **clock: float) -> list[list[float]]:
    """The time of each point of each pwl source of a bench, its brace expressions evaluated in Python with the
    clock's parameters (per, tedge)."""
    out = []
    for ln in _joined(text):
        if re.search(r"\bpwl\s*\(", ln):
            out.append([0.0 if t == "0" else eval(t.strip("{}"), {"__builtins__": {}}, dict(clock))
                        for t in _source_times(ln)])
    return out


STEP_PERIODS = {"settle": [1, 3, 5, 6], "transfer": list(range(1, 21)), "pattern": list(range(16))}


@pytest.mark.parametrize("bench", STEP_PERIODS)
def test_the_input_steps_follow_the_clock(bench):
    """Each input step goes from 0.699 to 0.7 per into its period (0.3 per before the next sampling phase, while
    the input is switched to the dump node): at 1 MHz, k+0.699 to k+0.700 us, as written before; at 2 MHz and with
    4x slower edges, the same plan."""
    import math

    text = (BENCH_DIR / f"{bench}.sp").read_text()
    for per, tedge in ((1e-6, 1e-9), (0.5e-6, 1e-9), (1e-6, 4e-9)):
        (times,) = pwl_times(text, per=per, tedge=tedge)
        want = [0.0] + [t for k in STEP_PERIODS[bench] for t in ((k + 0.699) * per, (k + 0.7) * per)]
        assert len(times) == len(want)
        assert all(math.isclose(a, b, rel_tol=1e-12, abs_tol=1e-21) for a, b in zip(times, want)), (per, tedge)


def _ngspice_differences(tmp_path: Path, pairs: list[tuple[str, str]]) -> list[float]:
    """ngspice's own value of each (expression, old number) pair, the expression evaluated with clocks.inc's
    parameters at their defaults, less the old number as ngspice reads it: one number each."""
    lines = ["* differences", f".include {BENCH_DIR / 'clocks.inc'}", ".param vdd=1.2"]
    for k, (expr, old) in enumerate(pairs):
        lines += [f".param q{k}={{{expr}}} o{k}={old}", f".csparam q{k}={{q{k}}}", f".csparam o{k}={{o{k}}}"]
    lines += ["r1 a 0 1", "v1 a 0 1", ".control"]
    lines += [f"let d = q{k} - o{k}\necho \"diff {k} $&d\"" for k in range(len(pairs))]
    lines += [".endc", ".end"]
    (tmp_path / "diff.sp").write_text("\n".join(lines) + "\n")
    import shutil
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")                     # a check that can't run fails
    run = subprocess.run(["ngspice", "-b", "diff.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    got = {int(f[1]): float(f[2]) for f in (ln.split() for ln in run.stdout.splitlines()) if f[:1] == ["diff"]}
    assert sorted(got) == list(range(len(pairs))), run.stdout + run.stderr
    return [got[k] for k in range(len(pairs))]


def test_at_1_us_the_phase_plan_is_the_old_one_to_the_last_bit(tmp_path):
    """clocks.inc's phase plan, written from per, is at per = 1 us the very number that was written before (479n,
    500n, 980n, 10n, 150n) as ngspice reads both: a rounding would move ngspice's time points (per/2 is 1.06e-22 s
    less than ngspice's 500n)."""
    old = {"t1f": "479n", "t2r": "500n", "t2f": "980n", "tmil": "10n", "wmil": "150n"}
    assert _ngspice_differences(tmp_path, list(old.items())) == [0.0] * len(old)
    # the check itself sees a rounding
    assert _ngspice_differences(tmp_path, [("per/2", "500n")]) != [0.0]


@pytest.mark.parametrize("bench", STEP_PERIODS)
def test_at_1_us_the_input_steps_are_the_old_ones_to_the_last_bit(bench, tmp_path):
    """Each input step's two times, as ngspice evaluates the bench's expressions at per = 1 us, are the very numbers
    that the bench wrote before (k.699u and k.700u), as ngspice reads them. (ngspice then writes a brace's value
    back into the source's line with 16 digits, which this does not hold: that rounding moved the transfer and
    pattern figures within their numerical floor; design notes section 12, blocks/si_cell/probes/period_windows.sh.)"""
    (times,) = [[t for t in _source_times(ln)] for ln in _joined((BENCH_DIR / f"{bench}.sp").read_text())
                if re.search(r"\bpwl\s*\(", ln)]
    exprs = [t.strip("{}") for t in times[1:]]
    old = [f"{k}.{frac}u" for k in STEP_PERIODS[bench] for frac in ("699", "700")]
    assert len(exprs) == len(old)
    assert _ngspice_differences(tmp_path, list(zip(exprs, old))) == [0.0] * len(old)
