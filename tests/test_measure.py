"""Short cases for hoard_bias/measure.py, the post script of the transfer and settle benches: a case just
past each limit of the rows it feeds, both orders where it picks a worst, missing and garbled inputs that
must fail, and hand calculations (a parabola's nonlinearity, a first-order step's 6.9 tau)."""

import math

import pytest

from hoard_bias import measure as m

X_NA = [-10000.0 + 1000.0 * j for j in range(21)]      # the transfer bench's inputs, in nA


def parabola(height_na, slope=1.0):
    """y = slope x + height (x / 10 uA)^2: a bow of `height_na` at both ends of the range."""
    return [slope * x + height_na * (x / 10000.0) ** 2 for x in X_NA]


# --- transfer -------------------------------------------------------------------------------------

def test_parabola_by_hand():
    # Hand calculation: on 21 even points over [-1, 1] the best line of x^2 is flat at its mean,
    # 2 * 0.01 * (1 + 4 + ... + 100) / 21 = 7.7 / 21 = 0.36667; the largest deviation is at the ends,
    # 1 - 0.36667 = 0.63333 of the bow. A 50 nA bow is then 31.667 nA = 0.31667 % of 10 uA.
    assert m.nonlinearity_pct(X_NA, parabola(50.0)) == pytest.approx(0.316667, abs=1e-5)
    assert m.gain_err_pct(X_NA, parabola(50.0)) == pytest.approx(0.0, abs=1e-9)


def test_nonlinearity_just_past_the_limit():
    # the row's limit is 0.5 % (50 nA): bows of 0.501 and 0.499 % by the hand formula above
    bow = 50.0 / (1 - 7.7 / 21)
    assert m.nonlinearity_pct(X_NA, parabola(bow * 1.002)) == pytest.approx(0.501, abs=1e-6)
    assert m.nonlinearity_pct(X_NA, parabola(bow * 0.998)) == pytest.approx(0.499, abs=1e-6)
    assert m.nonlinearity_pct(X_NA, parabola(-bow * 1.002)) > 0.5      # a bow of the other sign


def test_gain_just_past_both_limits():
    assert m.gain_err_pct(X_NA, parabola(0.0, slope=1.0201)) == pytest.approx(2.01)
    assert m.gain_err_pct(X_NA, parabola(0.0, slope=0.9799)) == pytest.approx(-2.01)
    assert m.gain_err_pct(X_NA, parabola(0.0, slope=1.0199)) == pytest.approx(1.99)


def test_flat_and_inverted_transfers_fail_the_gain_row():
    # DR4: a dead cell is a flat transfer; nonlinearity alone would pass it, the gain row may not
    flat = [-3.0] * 21
    assert m.nonlinearity_pct(X_NA, flat) == 0.0
    assert m.gain_err_pct(X_NA, flat) == pytest.approx(-100.0)
    # the inversion not taken out: slope -1
    assert m.gain_err_pct(X_NA, [-x for x in X_NA]) == pytest.approx(-200.0)


def test_nonlinearity_takes_the_larger_deviation_in_either_order():
    # spikes of 30 and -60 nA at x = -7 and +7 uA, then swapped: the mirror image has the same
    # largest deviation, which is the 60 nA spike's (less what the line takes of it), not the 30 nA one's
    got = []
    for first, second in ((30.0, -60.0), (-60.0, 30.0)):
        y = list(X_NA)
        y[3] += first
        y[17] += second
        got.append(m.nonlinearity_pct(X_NA, y))
    assert got[0] == pytest.approx(got[1])
    assert 0.5 < got[0] < 0.6          # 30 nA alone could not pass 0.30 %


def write_transfer(tmp_path, lines):
    p = tmp_path / "run.log"
    p.write_text("\n".join(lines) + "\n")
    return str(p)


def good_transfer_lines():
    return [f"transfer_sample {j} {x:g} {x * 1.001 + 3:g}" for j, x in enumerate(X_NA)]


def test_transfer_main_reads_a_log(tmp_path, capsys):
    assert m.main(["transfer", write_transfer(tmp_path, ["noise", *good_transfer_lines()])]) == 0
    out = capsys.readouterr().out
    figures = dict(ln.split(" = ") for ln in out.splitlines())
    assert float(figures["gain_err_pct"]) == pytest.approx(0.1, abs=1e-4)
    assert float(figures["nonlinearity_pct"]) < 1e-4      # a straight line, up to the printed digits


@pytest.mark.parametrize("edit", ["drop", "garble", "twice", "nan", "no file"])
def test_transfer_bad_logs_fail(tmp_path, capsys, edit):
    lines = good_transfer_lines()
    if edit == "drop":
        del lines[7]
    elif edit == "garble":
        lines[7] = "transfer_sample 7 -3000 oops"
    elif edit == "twice":
        lines.append(lines[7])
    elif edit == "nan":
        lines[7] = "transfer_sample 7 -3000 nan"
    path = write_transfer(tmp_path, lines) if edit != "no file" else str(tmp_path / "missing.log")
    assert m.main(["transfer", path]) == 1
    out = capsys.readouterr().out
    assert "nonlinearity_pct = 100.0" in out and "gain_err_pct = -100.0" in out


def test_transfer_without_log_or_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert m.main(["transfer"]) == 1
    assert "gain_err_pct = -100.0" in capsys.readouterr().out


# --- settle ---------------------------------------------------------------------------------------

GM = 200e-6           # memory transconductance of the synthetic cell, A/V
T0, TEND = 2e-6, 2.48e-6


def first_order(step_a, tau, up=True, dt=0.2e-9, t_from=1.5e-6, t_to=2.6e-6):
    """V(G) of a first-order cell: a step of step_a at T0 through gm, time constant tau; and its Step."""
    vs = 0.40
    vf = vs + (step_a / GM if up else -step_a / GM)
    vcal = vf - (1e-6 / GM if up else -1e-6 / GM)      # 1 uA less in magnitude
    n = int(round((t_to - t_from) / dt))
    t = [t_from + k * dt for k in range(n + 1)]
    v = [vs if ti < T0 else vf - (vf - vs) * math.exp(-(ti - T0) / tau) for ti in t]
    return t, v, m.Step(T0, TEND, vs, vf, vcal, 1e-6)


@pytest.mark.parametrize("up", [True, False])
def test_first_order_step_is_6_9_tau(up):
    # Hand calculation (design notes, section 3): settling to 0.1 % of a full-scale step takes
    # ln(1000) = 6.91 tau; the bench's 20 uA step to 10 nA takes ln(2000) = 7.60 tau.
    tau = 10e-9
    t, v, s = first_order(10e-6, tau, up)
    r = m.settle_time(t, v, s, step_a=10e-6)
    assert r.why == "settled"
    assert r.settle_s == pytest.approx(math.log(1000) * tau, rel=2e-3)
    t, v, s = first_order(20e-6, tau, up)
    assert m.settle_time(t, v, s).settle_s == pytest.approx(math.log(2000) * tau, rel=2e-3)


def test_settle_just_past_the_limit():
    # the row's limit is 400 ns: tau chosen for 401 and 399 ns with the 20 uA step
    for target in (401e-9, 399e-9):
        t, v, s = first_order(20e-6, target / math.log(2000))
        assert m.settle_time(t, v, s).settle_s == pytest.approx(target, rel=1e-3)


def test_a_kick_late_in_the_phase_sets_the_time():
    # DR2: the Miller amplifier's turn-off kick after the step has settled is inside the window
    t, v, s = first_order(20e-6, 5e-9)
    kick_at = T0 + 160e-9
    v = [vi + (0.5e-6 / GM) * math.exp(-(ti - kick_at) / 5e-9) if ti >= kick_at else vi
         for ti, vi in zip(t, v)]
    r = m.settle_time(t, v, s)
    assert r.settle_s == pytest.approx(160e-9 + 5e-9 * math.log(50), rel=5e-3)


def test_never_settling_and_no_step_print_the_whole_window():
    t, v, s = first_order(20e-6, 200e-9)
    assert m.settle_time(t, v, s) == m.Settle(TEND - T0, "never settles")
    t, v, s = first_order(20e-6, 5e-9)
    stuck = [s.vg_start] * len(t)                  # a dead cell: V(G) never moves
    dead = m.Step(T0, TEND, s.vg_start, s.vg_start, s.vg_start, 1e-6)
    assert m.settle_time(t, stuck, dead) == m.Settle(TEND - T0, "no step")
    small = m.Step(T0, TEND, s.vg_start, s.vg_start + 9.9e-6 / GM, s.vg_start + 8.9e-6 / GM, 1e-6)
    assert m.settle_time(t, stuck, small).why == "no step"   # a 9.9 uA step: under half of 20 uA


def settle_files(up_tau, down_tau):
    """One cell's two steps, as the settle bench prints and writes them: (lines without the cell, wave lines)."""
    tu, vu, su = first_order(20e-6, up_tau, True)
    # the down step: the same shape 2 us later, from the up step's final value
    td, vd, sd = first_order(20e-6, down_tau, False)
    shift = 2e-6
    t = tu + [ti + shift for ti in td if ti + shift > tu[-1]]
    v = vu + [vi - sd.vg_start + su.vg_final for ti, vi in zip(td, vd) if ti + shift > tu[-1]]
    lines = [f"up {su.t0:e} {su.tend:e} {su.vg_start:.9g} {su.vg_final:.9g} {su.vg_cal:.9g} 1",
             f"down {sd.t0 + shift:e} {sd.tend + shift:e} {su.vg_final:.9g} "
             f"{sd.vg_final - sd.vg_start + su.vg_final:.9g} {sd.vg_cal - sd.vg_start + su.vg_final:.9g} 1"]
    return lines, [f" {ti:.9e}  {vi:.9e} " for ti, vi in zip(t, v)]


def write_settle(tmp_path, up_tau, down_tau, load_taus=(20e-9, 20e-9), drop=None, garble=None):
    """The run log and the two waveform files of a settle run: the cell under test's steps with up_tau and
    down_tau, the load cell's with load_taus."""
    lines, files = [], {}
    for cell, (tu, td) in (("dut", (up_tau, down_tau)), ("load", load_taus)):
        cl, wave = settle_files(tu, td)
        lines += [f"settle_step {cell} {ln}" for ln in cl]
        files[m.SETTLE_CELLS[cell]] = wave
    if drop:
        lines = [ln for ln in lines if not ln.startswith(f"settle_step {drop}")]
    if garble == "step":
        lines[0] = lines[0].replace(" 1", " one")
    if garble == "wave":
        files["settle_vg_load.txt"][100] = " 2.0e-6 0.4 0.5"
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    for name, wave in files.items():
        (tmp_path / name).write_text("\n".join(wave) + "\n")
    return [str(tmp_path / "run.log"), *(str(tmp_path / name) for name in m.SETTLE_CELLS.values())]


@pytest.mark.parametrize("up_tau,down_tau", [(20e-9, 40e-9), (40e-9, 20e-9)])
def test_settle_main_prints_the_slower_step_in_either_order(tmp_path, capsys, up_tau, down_tau):
    assert m.main(["settle", *write_settle(tmp_path, up_tau, down_tau)]) == 0
    out = capsys.readouterr().out
    got = float(out.rsplit("settle_ns = ", 1)[1])
    assert got == pytest.approx(math.log(2000) * 40, rel=3e-3)


@pytest.mark.parametrize("dut_tau,load_tau", [(20e-9, 40e-9), (40e-9, 20e-9)])
def test_settle_main_prints_the_slower_cell_in_either_order(tmp_path, capsys, dut_tau, load_tau):
    # issue: the settle bench reads the load cell too and prints the slower of the two cells
    args = write_settle(tmp_path, dut_tau, dut_tau, load_taus=(load_tau, 10e-9))
    assert m.main(["settle", *args]) == 0
    out = capsys.readouterr().out
    assert float(out.rsplit("settle_ns = ", 1)[1]) == pytest.approx(math.log(2000) * 40, rel=3e-3)
    assert f"the slower: {'dut' if dut_tau > load_tau else 'load'} " in out


@pytest.mark.parametrize("bad", ["no dut down line", "no load lines", "garbled step", "garbled load wave",
                                 "no load wave", "no wave", "no log"])
def test_settle_bad_inputs_fail(tmp_path, capsys, bad):
    args = write_settle(tmp_path, 20e-9, 20e-9,
                        drop={"no dut down line": "dut down", "no load lines": "load"}.get(bad),
                        garble={"garbled step": "step", "garbled load wave": "wave"}.get(bad))
    if bad == "no wave":
        (tmp_path / "settle_vg.txt").unlink()
    if bad == "no load wave":
        (tmp_path / "settle_vg_load.txt").unlink()
    if bad == "no log":
        (tmp_path / "run.log").unlink()
    assert m.main(["settle", *args]) == 1
    assert capsys.readouterr().out.strip().endswith("settle_ns = 1000.0")


def test_settle_window_outside_the_waveform_fails():
    t, v, s = first_order(20e-6, 10e-9, t_to=2.3e-6)       # the waveform stops before the window ends
    with pytest.raises(m.MeasureError):
        m.settle_time(t, v, s)


def test_unknown_measurement_is_a_usage_error(capsys):
    assert m.main(["nokind"]) == 2


# --- offset_skew ----------------------------------------------------------------------------------

def skew_log(tmp_path, values, extra=(), drop=None):
    """A run log with the six offset_skew cases, values in SKEW_PAIRS x SKEWS order (nA)."""
    cases = [(p, k) for p in m.SKEW_PAIRS for k in m.SKEWS]
    lines = [f"offset_skew_case {p} {k} {v}" for (p, k), v in zip(cases, values) if (p, k) != drop]
    (tmp_path / "run.log").write_text("\n".join([*lines, *extra]) + "\n")
    return str(tmp_path / "run.log")


def test_offset_skew_worst_is_the_largest_magnitude_in_either_order(tmp_path, capsys):
    # -150 and +120 nA: the worst is -150 whichever case holds it, and its sign is kept
    for values in ([10, -150, 20, 120, 5, 0], [10, 120, 20, -150, 5, 0]):
        assert m.main(["offset_skew", skew_log(tmp_path, values)]) == 0
        assert capsys.readouterr().out.strip().endswith("offset_na = -150")
    for values in ([10, 150, 20, -120, 5, 0], [10, -120, 20, 150, 5, 0]):
        assert m.main(["offset_skew", skew_log(tmp_path, values)]) == 0
        assert capsys.readouterr().out.strip().endswith("offset_na = 150")


def test_offset_skew_just_past_the_limit(tmp_path, capsys):
    # the row's limit is +-200 nA: a case at 200.1 nA must come out as the figure, not be averaged away
    assert m.main(["offset_skew", skew_log(tmp_path, [0, 0, 0, 0, 200.1, -199.9])]) == 0
    assert capsys.readouterr().out.strip().endswith("offset_na = 200.1")
    assert m.main(["offset_skew", skew_log(tmp_path, [0, -200.1, 0, 0, 199.9, 0])]) == 0
    assert capsys.readouterr().out.strip().endswith("offset_na = -200.1")


@pytest.mark.parametrize("bad", ["missing case", "repeated case", "unknown pair", "garbled number", "no log"])
def test_offset_skew_bad_logs_fail(tmp_path, capsys, bad):
    values = [1, 2, 3, 4, 5, 6]
    extra = {"repeated case": ["offset_skew_case phi2 0.5n 7"],
             "unknown pair": ["offset_skew_case phi3 0.5n 7"],
             "garbled number": ["offset_skew_case phi1 0.5n seven"]}.get(bad, [])
    path = skew_log(tmp_path, values, extra, drop=("phi1a", "-0.5n") if bad == "missing case" else None)
    if bad == "no log":
        (tmp_path / "run.log").unlink()
    assert m.main(["offset_skew", path]) == 1
    assert capsys.readouterr().out.strip().endswith(f"offset_na = {m.FAIL_OFFSET_NA}")


def test_offset_skew_failing_value_fails_the_row():
    assert abs(m.FAIL_OFFSET_NA) > 200


# --- pattern ----------------------------------------------------------------------------------------------

SEQ_UA = [-10, 3, -5, -2, -8, -5, 0, 3, 6, 0, 10, -10, 10, -8, 6, -2]


def pattern_log(tmp_path, reads_na, written_ua=SEQ_UA, extra=(), drop=None):
    lines = [f"pattern_read {k} {w * 1e3} {r}" for k, (w, r) in enumerate(zip(written_ua, reads_na)) if k != drop]
    (tmp_path / "run.log").write_text("\n".join([*lines, *extra]) + "\n")
    return str(tmp_path / "run.log")


def pattern_figures(out):
    return {k.strip(): float(v) for k, v in (ln.split("=") for ln in out.splitlines() if "=" in ln and
                                             not ln.startswith("#"))}


def test_pattern_figures_by_hand(tmp_path, capsys):
    # reads 1 % high (a chain slope of 1.01) plus 5 nA, and the second read of 6 uA 12 nA higher than the first:
    # history 12 nA; error at +10 uA: 100 + 5 = 105 nA; gain: the line through the reads is 1.01 x, bent by
    # one 12 nA point out of 16: 12 nA at 6.75 uA from the writes' mean (-0.75 uA) over their spread (16 writes,
    # sum of squares about 670 uA2) adds about 0.012 %, so the gain error is 1.01 % within 0.02 %
    reads = [w * 1e3 * 1.01 + 5 for w in SEQ_UA]
    reads[14] += 12
    assert m.main(["pattern", pattern_log(tmp_path, reads)]) == 0
    f = pattern_figures(capsys.readouterr().out)
    assert f["history_na"] == pytest.approx(12.0)
    assert f["error_na"] == pytest.approx(105.0)
    assert f["gain_err_pct"] == pytest.approx(1.01, abs=0.02)


def test_pattern_just_past_each_limit(tmp_path, capsys):
    # history: 40.1 nA between the two reads of -5 uA (writes 2 and 5); error: 1800.1 nA at both reads of
    # -10 uA (writes 0 and 11), which leaves that value's history at 0
    reads = [w * 1e3 for w in SEQ_UA]
    reads[5] += 40.1
    reads[0] -= 1800.1
    reads[11] -= 1800.1
    assert m.main(["pattern", pattern_log(tmp_path, reads)]) == 0
    f = pattern_figures(capsys.readouterr().out)
    assert f["history_na"] == pytest.approx(40.1) and f["error_na"] == pytest.approx(1800.1)
    # gain: slopes of 1.0821 and 0.9229 are 8.21 % and -7.71 %, just past +8.2 % and -7.7 %
    for slope, pct in ((1.0821, 8.21), (0.9229, -7.71)):
        assert m.main(["pattern", pattern_log(tmp_path, [w * 1e3 * slope for w in SEQ_UA])]) == 0
        assert pattern_figures(capsys.readouterr().out)["gain_err_pct"] == pytest.approx(pct, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_pattern_history_takes_the_larger_difference_in_either_order(tmp_path, capsys, order):
    # 3 uA (writes 1 and 7) read 30 nA apart, 0 (writes 6 and 9) 35 nA apart with the other sign: 35 whichever
    # pair comes first and whichever read of a pair is the higher
    reads = [w * 1e3 for w in SEQ_UA]
    if order == 0:
        reads[1] += 30
        reads[9] -= 35
    else:
        reads[7] += 30
        reads[6] -= 35
    assert m.main(["pattern", pattern_log(tmp_path, reads)]) == 0
    assert pattern_figures(capsys.readouterr().out)["history_na"] == pytest.approx(35.0)


@pytest.mark.parametrize("order", [0, 1])
def test_pattern_error_takes_the_larger_in_size_in_either_order(tmp_path, capsys, order):
    reads = [w * 1e3 for w in SEQ_UA]
    reads[3 if order else 12] -= 300        # -300 nA
    reads[12 if order else 3] += 250        # +250 nA
    assert m.main(["pattern", pattern_log(tmp_path, reads)]) == 0
    assert pattern_figures(capsys.readouterr().out)["error_na"] == pytest.approx(300.0)


def test_a_dead_chain_fails_gain_and_error_not_history(tmp_path, capsys):
    # DR13: a chain that reads a constant passes the history figure; gain and error are what catch it
    assert m.main(["pattern", pattern_log(tmp_path, [-3.0] * 16)]) == 0
    f = pattern_figures(capsys.readouterr().out)
    assert f["history_na"] == 0.0 and f["gain_err_pct"] == pytest.approx(-100.0) and f["error_na"] > 1800


@pytest.mark.parametrize("bad", ["missing read", "repeated read", "garbled number", "value once", "no log",
                                 "out of range"])
def test_pattern_bad_logs_fail(tmp_path, capsys, bad):
    reads = [w * 1e3 for w in SEQ_UA]
    written = list(SEQ_UA)
    extra = {"repeated read": ["pattern_read 3 -2000 -2000"], "garbled number": ["pattern_read 16x 1 1"],
             "out of range": ["pattern_read 16 1 1"]}.get(bad, [])
    if bad == "value once":
        written[15] = 7
    if bad == "garbled number":
        extra = []
        path = pattern_log(tmp_path, reads, drop=4)
        with open(path, "a") as f:
            f.write("pattern_read 4 -8000 -8000.0.1\n")
    else:
        path = pattern_log(tmp_path, reads, written, extra, drop=2 if bad == "missing read" else None)
    if bad == "no log":
        (tmp_path / "run.log").unlink()
    assert m.main(["pattern", path]) == 1
    out = capsys.readouterr().out
    assert f"history_na = {m.FAIL_HISTORY_NA}" in out and f"error_na = {m.FAIL_ERROR_NA}" in out
    assert f"gain_err_pct = {m.FAIL_GAIN_ERR_PCT}" in out


def test_pattern_failing_values_fail_the_rows():
    assert m.FAIL_HISTORY_NA > 40 and m.FAIL_ERROR_NA > 1800 and m.FAIL_GAIN_ERR_PCT < -7.7


def test_the_pattern_bench_writes_what_it_reads():
    """blocks/si_cell/benches/pattern.sp: the input's steps and the list the reads name are one sequence of 16,
    each value twice, the two predecessors of each value at least 10 uA apart (0 before the first write), with
    the full-scale reversal +10, -10, +10; each step falls at k+0.7 us, 0.3 us before its sampling period (the
    step's times are written from clocks.inc's per, read here at 1 us)."""
    import re
    from pathlib import Path

    text = (Path(__file__).resolve().parent.parent / "blocks/si_cell/benches/pattern.sp").read_text()
    listed = [float(x) for x in re.search(r"^foreach w_ua (.*)$", text, re.M).group(1).split()]
    pwl = re.findall(r"\{[^}]*\}|[^\s{}]+",
                     re.search(r"^istep 0 nin pwl\((.*?)\)$", text, re.M | re.S).group(1).replace("\n+", " "))
    clock = {"per": 1.0, "tedge": 1e-3}                                   # in us

    def us(t):
        return eval(t.strip("{}"), {"__builtins__": {}}, clock) if t.startswith("{") else float(t.rstrip("u"))

    pts = [(us(t), float(v.rstrip("u")) if v != "0" else 0.0) for t, v in zip(pwl[0::2], pwl[1::2])]
    steps = [v for t, v in pts if abs((t - 0.7) - round(t - 0.7)) < 1e-9]
    assert steps == listed == SEQ_UA
    assert [round(t - 0.7) for t, v in pts if abs((t - 0.7) - round(t - 0.7)) < 1e-9] == list(range(16))
    pred = [0] + SEQ_UA[:-1]
    for v in set(SEQ_UA):
        i, j = [k for k, x in enumerate(SEQ_UA) if x == v]
        assert abs(pred[i] - pred[j]) >= 10, v
    assert ",10,-10,10," in "," + ",".join(map(str, SEQ_UA)) + ","
    assert min(SEQ_UA) == -10 and max(SEQ_UA) == 10


# --- supply_step: the worst of the rail steps -------------------------------------------------------------

def step_log(tmp_path, values=None, extra=(), drop=None, drift=None):
    """A run log with every supply_step case, in the bench's order; values maps a case to its change (nA),
    every other case reads 0.5 nA."""
    values, drift = values or {}, drift or {}
    lines = [f"supply_step_case {' '.join(k)} {values.get(k, 0.5)}" for k in m._step_order() if k != drop]
    lines += [f"supply_step_drift {x} {drift.get(x, 0.2)}" for x in m.STEP_INPUTS if ("drift", x) != drop]
    (tmp_path / "run.log").write_text("\n".join([*lines, *extra]) + "\n")
    return str(tmp_path / "run.log")


def step_figures(out):
    return {k.strip(): float(v) for k, v in (ln.split("=") for ln in out.splitlines()
                                             if "=" in ln and not ln.startswith("#"))}


def test_supply_step_worst_is_the_largest_magnitude_at_two_instants_in_either_order(tmp_path, capsys):
    # unequal figures of both signs at two instants: -7 nA at s1m10, +6 nA at edge, then the other way round;
    # the worst is the larger magnitude with its sign, whichever instant holds it
    a, b = ("vdd", "+", "s1m10", "0"), ("vdd", "-", "edge", "10u")
    for va, vb, want in ((-7, 6, -7), (6, -7, -7), (7, -6, 7), (-6, 7, 7)):
        assert m.main(["supply_step", step_log(tmp_path, {a: va, b: vb})]) == 0
        out = capsys.readouterr().out
        assert step_figures(out) == {"vdd_na": want, "vss_na": 0.5}
        assert f"# supply_step, vdd at s1m10: {va} nA" in out and f"# supply_step, vdd at edge: {vb} nA" in out


def test_supply_step_rails_are_apart(tmp_path, capsys):
    # a large vss figure is ground_step's, never supply_step's
    assert m.main(["supply_step", step_log(tmp_path, {("vss", "-", "gap", "-10u"): -9.5})]) == 0
    assert step_figures(capsys.readouterr().out) == {"vdd_na": 0.5, "vss_na": -9.5}


@pytest.mark.parametrize("rail", m.STEP_RAILS)
@pytest.mark.parametrize("value, passes", [(10.01, False), (9.99, True), (-10.01, False), (-9.99, True)])
def test_supply_step_just_past_the_limit(tmp_path, capsys, rail, value, passes):
    # the rows' limits are -10 and +10 nA (the droop row's): 10.01 nA fails and 9.99 passes, in both signs
    assert m.main(["supply_step", step_log(tmp_path, {(rail, "+", "hold", "-10u"): value})]) == 0
    got = step_figures(capsys.readouterr().out)[f"{rail}_na"]
    assert got == value
    assert (-10 <= got <= 10) == passes


@pytest.mark.parametrize("bad", ["missing instant", "repeated case", "unknown instant", "unknown rail",
                                 "garbled number", "garbled line", "no log", "missing drift", "garbled drift",
                                 "repeated drift"])
def test_supply_step_bad_logs_fail(tmp_path, capsys, bad):
    extra = {"repeated case": ["supply_step_case vdd + hold 0 1.0"],
             "garbled drift": ["supply_step_drift 0"],
             "repeated drift": ["supply_step_drift 10u 0.1"],
             "unknown instant": ["supply_step_case vdd + s1m20 0 1.0"],
             "unknown rail": ["supply_step_case vcc + hold 0 1.0"],
             "garbled number": ["supply_step_case vss - gap 10u one"],
             "garbled line": ["supply_step_case vss - gap"]}.get(bad, [])
    drop = {"missing instant": ("vss", "-", "s1m10", "10u"), "missing drift": ("drift", "-10u")}.get(bad)
    path = step_log(tmp_path, {}, extra, drop)
    if bad == "no log":
        (tmp_path / "run.log").unlink()
    assert m.main(["supply_step", path]) == 1
    assert step_figures(capsys.readouterr().out) == {"vdd_na": m.FAIL_STEP_NA, "vss_na": m.FAIL_STEP_NA}


@pytest.mark.parametrize("drift, ok", [(1.01, False), (-1.01, False), (0.99, True), (-0.99, True)])
def test_supply_step_a_drift_past_a_tenth_of_the_limit_leaves_the_figures_failing(tmp_path, capsys, drift, ok):
    # the reference period stands for every later one only in the cell's steady state: a drift of more than
    # 1 nA between the two periods without a step fails both figures, however small the steps' changes
    assert m.main(["supply_step", step_log(tmp_path, {}, drift={"0": drift})]) == (0 if ok else 1)
    want = 0.5 if ok else m.FAIL_STEP_NA
    assert step_figures(capsys.readouterr().out) == {"vdd_na": want, "vss_na": want}


def test_supply_step_failing_value_fails_the_rows():
    assert abs(m.FAIL_STEP_NA) > 10


def test_the_supply_step_bench_steps_each_rail_at_every_instant_from_the_clock():
    """blocks/si_cell/benches/supply_step.sp: one pulse source for each rail, sign and instant, in the order the
    reads name them (periods 3 to 22), each instant written from clocks.inc's parameters, never as a time; the
    reads are the cases that the post script expects."""
    import re
    from pathlib import Path

    bench = Path(__file__).resolve().parent.parent / "blocks/si_cell/benches"
    text = (bench / "supply_step.sp").read_text()
    src = re.findall(r"^v(vdd|vss)(\d+) \S+ \S+ pulse\(0 \{(-?)dv\} \{(\d+)\*per \+ ti_(\w+) - tedge/2\}", text, re.M)
    want, p = [], 3
    for rail in m.STEP_RAILS:
        for sign in m.STEP_SIGNS:
            for inst in m.STEP_INSTANTS:
                want.append((rail, "-" if sign == "-" else "", str(p), inst))
                p += 1
    assert [(r, s, per, i) for r, _, s, per, i in src] == want
    # the instants come from the clock's parameters
    params = dict(re.findall(r"^\.param (ti_\w+|t_ret) = \{(.*)\}$", text, re.M))
    assert set(params) == {f"ti_{i}" for i in m.STEP_INSTANTS} | {"t_ret"}
    for expr in params.values():
        assert not re.search(r"\d+(\.\d+)?[np]\b", expr.replace("40n", "").replace("10n", "")), expr
    clocks = (bench / "clocks.inc").read_text()
    for name in ("per", "tedge", "t1f", "t2r", "t2f", "adv"):
        assert re.search(rf"^\.param .*\b{name}=", clocks, re.M), name
    assert re.search(r"^foreach iin_a " + " ".join(m.STEP_INPUTS) + "$", text, re.M)
    assert re.search(r"^  foreach rail " + " ".join(m.STEP_RAILS) + "$", text, re.M)
    assert re.search(r"^      foreach inst " + " ".join(m.STEP_INSTANTS) + "$", text, re.M)
    # period 23, without a step, closes the transient: the drift read
    # (24 periods, 24 us at 1 MHz: its length from clocks.inc's period too)
    assert "  let t_stop = 24 * per\n  tran 2n $&t_stop" in text and "23 * per + ti_hold" in text
