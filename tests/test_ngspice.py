"""The ngspice runner: run folders, the kit's .spiceinit, one thread, results from files, and one clear
line for a missing ngspice or kit, an ngspice error or a missing output, with no partial result."""

import os
import shutil
import tomllib
from pathlib import Path

import pytest

from hoard_bias import corners, deckhead, ngspice
from hoard_bias.errors import HoardError

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None,
                                   reason="never skipped in CI: .ci/setup fails when ngspice is missing")

OP_DECK = """* one resistor divider
r1 a 0 1k
r2 a b 1k
vb b 0 1
.control
op
wrdata out.txt v(a)
.endc
.end
"""

KIT_DECK = deckhead.text("one kit transistor at typ", "typ") + """\
vg g 0 0.6
vd d 0 0.6
xm d g 0 0 sg13_lv_nmos w=1u l=1u ng=1
.control
op
wrdata out.txt i(vd)
.endc
.end
"""


def job(name="a", deck=OP_DECK, outputs=("out.txt",)):
    return ngspice.Job(name=name, deck=deck, outputs=outputs)


@needs_ngspice
def test_run_folder_gets_spiceinit_one_thread_and_the_result_file(tmp_path):
    folders = ngspice.run_jobs([job("a"), job("b")], tmp_path, n_jobs=2)
    assert set(folders) == {"a", "b"}
    for f in folders.values():
        kit_init = ngspice.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
        assert (f / ".spiceinit").read_bytes() == kit_init.read_bytes()
        lines = (f / ngspice.DECK).read_text().splitlines()
        assert lines[lines.index(".control") + 1] == "set num_threads=1"
        v_a = float((f / "out.txt").read_text().split()[-1])
        assert v_a == pytest.approx(0.5, rel=1e-9)  # 1 V over two equal resistors, by hand


@needs_ngspice
def test_kit_models_load_with_pdk_set(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK", raising=False)  # the runner sets PDK=ihp-sg13g2 itself
    f = ngspice.run_jobs([job(deck=KIT_DECK)], tmp_path)["a"]
    i_d = -float((f / "out.txt").read_text().split()[-1])
    assert 1e-6 < i_d < 1e-4


@needs_ngspice
def test_old_files_of_a_run_folder_do_not_count(tmp_path):
    stale = tmp_path / "a"
    stale.mkdir()
    (stale / "other.txt").write_text("1 2\n")
    with pytest.raises(HoardError, match="wrote no other.txt"):
        ngspice.run_jobs([job(outputs=("out.txt", "other.txt"))], tmp_path)


def test_missing_ngspice_is_one_line(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(HoardError, match="^ngspice not found on PATH$"):
        ngspice.run_jobs([job()], tmp_path)


@needs_ngspice
def test_missing_kit_is_one_line(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    with pytest.raises(HoardError, match=r"the kit ihp-sg13g2 is not under PDK_ROOT=.*empty"):
        ngspice.run_jobs([job()], tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


@needs_ngspice
@pytest.mark.parametrize("deck, why", [
    (OP_DECK.replace("r2 a b 1k", "r2 a b"), "ngspice failed"),                           # bad element line
    (KIT_DECK.replace("sg13_lv_nmos", "nokit_nmos"), "ngspice failed"),                    # unknown subcircuit
    (OP_DECK.replace("wrdata out.txt v(a)", "wrdata out.txt v(nonode)"), "ngspice failed"),  # no such vector
    (OP_DECK.replace("wrdata out.txt v(a)", "echo nothing written"), "wrote no out.txt"),
])
def test_ngspice_error_or_missing_output_fails(tmp_path, deck, why):
    with pytest.raises(HoardError, match=why) as e:
        ngspice.run_jobs([job(deck=deck)], tmp_path)
    assert "\n" not in str(e.value)


@needs_ngspice
def test_one_failing_job_fails_the_call_with_no_result(tmp_path):
    jobs = [job(f"ok{k}") for k in range(5)] + [job("bad", deck=OP_DECK.replace("r2 a b 1k", "r2 a b"))]
    with pytest.raises(HoardError, match="bad"):
        ngspice.run_jobs(jobs, tmp_path, n_jobs=3)


def test_deck_without_control_block_is_refused():
    with pytest.raises(HoardError, match="exactly one .control block"):
        ngspice.with_one_thread("* no control\nr1 a 0 1\n.end\n")
    with pytest.raises(HoardError, match="exactly one .control block"):
        ngspice.with_one_thread(".control\n.endc\n.control\n.endc\n")


def test_thread_line_is_not_doubled():
    once = ngspice.with_one_thread(OP_DECK)
    assert ngspice.with_one_thread(once).count("set num_threads=1") == 1


@pytest.mark.parametrize("n", [0, -1])
def test_jobs_count_below_one_is_refused(tmp_path, n):
    with pytest.raises(HoardError, match="-j must be at least 1"):
        ngspice.run_jobs([job()], tmp_path, n_jobs=n)


def test_no_jobs_and_shared_names_are_refused(tmp_path):
    with pytest.raises(HoardError, match="no ngspice jobs"):
        ngspice.run_jobs([], tmp_path)
    with pytest.raises(HoardError, match="share a run folder"):
        ngspice.run_jobs([job("a"), job("a")], tmp_path)


def test_default_jobs_is_the_cores_allowed():
    assert ngspice.default_jobs() == len(os.sched_getaffinity(0))


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1 a b nokit", "ERROR: no such vector v(x)",
                                  "run simulation(s) aborted", "doAnalyses: TRAN:  Timestep too small",
                                  "Warning: 'r2 a b' is not a valid resistor instance line, ignored!"])
def test_error_lines_are_found(line):
    assert ngspice.first_error(f"Circuit: x\n{line}\nNote: done\n") == line.strip()


def test_quiet_log_has_no_error():
    assert ngspice.first_error("Circuit: x\nNote: No compatibility mode selected!\n"
                               "Doing analysis at TEMP = 27.000000\n") is None


# --- corners -----------------------------------------------------------------------------------------

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "si_cell.limits.toml"


def test_corners_are_the_specifications():
    """typ, slow and fast load the sections that the locked limits name: process tt/ss/ff as mos_tt,
    mos_ss, mos_ff; hbt, res and cap wcs/bcs as themselves, and typ where the limits name none."""
    spec = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    assert set(spec) == set(corners.CORNERS)
    for name, c in spec.items():
        secs = corners.sections(name)
        assert list(secs) == ["cornerMOSlv.lib", "cornerHBT.lib", "cornerRES.lib", "cornerCAP.lib"]
        assert secs["cornerMOSlv.lib"] == f"mos_{c['process']}"
        assert secs["cornerHBT.lib"] == f"hbt_{c.get('hbt', 'typ')}"
        assert secs["cornerRES.lib"] == f"res_{c.get('res', 'typ')}"
        assert secs["cornerCAP.lib"] == corners.cap_section(name) == f"cap_{c.get('cap', 'typ')}"


def test_corner_lib_lines_by_hand():
    assert corners.lib_lines("slow") == [".lib cornerMOSlv.lib mos_ss", ".lib cornerHBT.lib hbt_wcs",
                                         ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs"]


def test_corner_sections_exist_in_the_kit():
    models = ngspice.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    for name in corners.CORNERS:
        assert len(corners.sections(name)) == 4
        for lib, sec in corners.sections(name).items():     # cornerMOSlv, cornerHBT, cornerRES, cornerCAP
            text = (models / lib).read_text().lower()
            assert f".lib {sec}\n" in text, f"{lib} has no section {sec}"


@pytest.mark.parametrize("name", ["worst", "TYP", "", "nokit"])
def test_unknown_corner_is_one_line(name):
    with pytest.raises(HoardError, match=f"unknown corner '{name}'"):
        corners.lib_lines(name)


SLOW_DECK = """* a transient of about a second: 300,000 steps of 1 ns, only the last microsecond saved
r1 a 0 1k
c1 a 0 1n
v1 b 0 sin(0 1 1meg)
r2 b a 1k
.control
tran 1n 300u 299u
wrdata done.txt v(a)
.endc
.end
"""


@needs_ngspice
def test_progress_is_reported_as_each_job_ends(tmp_path):
    """The quick job's progress line comes while the slow job still runs, not when all have ended."""
    seen = []

    def progress(done, total, j, secs):
        seen.append((done, total, j.name, (tmp_path / "slow" / "done.txt").exists()))

    ngspice.run_jobs([job("slow", deck=SLOW_DECK, outputs=("done.txt",)), job("quick")], tmp_path,
                     n_jobs=2, progress=progress)
    assert seen == [(1, 2, "quick", False), (2, 2, "slow", True)]
