"""The one deck head (hoard_bias/deckhead.py): its lines at one corner by hand, one line for a corner it doesn't
know, the sign-off's options equal to its own, and every deck that the project writes starting
with it: one .option line, the head's, and no corner section or reltol written by hand anywhere else."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from hoard_bias import corners, deckhead, gmid, ngspice, perf_gmid, size
from hoard_bias.errors import HoardError
from si_cell_deck import typ_head

ROOT = Path(__file__).resolve().parent.parent
# `python3` in the scripts and the Makefile is this interpreter, and finds the package of this tree
ENV = dict(os.environ, PATH=f"{Path(sys.executable).parent}:{os.environ.get('PATH', '')}", PYTHONPATH=str(ROOT),
           PDK_ROOT=str(ngspice.pdk_root()))


def test_head_at_one_corner_by_hand():
    assert deckhead.head("droop probe", "fast", -40) == [
        "* droop probe", ".lib cornerMOSlv.lib mos_ff", ".lib cornerHBT.lib hbt_bcs", ".lib cornerRES.lib res_bcs",
        ".lib cornerCAP.lib cap_bcs", ".option reltol=1e-5 klu", ".temp -40", ".param vdd=1.2"]
    # no temperature: the deck sets it itself; a deck that runs .noise asks for Sparse
    assert deckhead.head("t", "typ")[5:] == [".option reltol=1e-5 klu", ".param vdd=1.2"]
    assert deckhead.head("t", "typ", solver="sparse")[5] == ".option reltol=1e-5 sparse"
    with pytest.raises(HoardError, match="unknown solver 'nokit'"):
        deckhead.head("t", "typ", solver="nokit")


def test_unknown_corner_is_one_line():
    corner = "nokit"
    with pytest.raises(HoardError, match="unknown corner 'nokit'") as e:
        deckhead.head("t", corner, 27)
    assert "\n" not in str(e.value)
    cli = subprocess.run([sys.executable, "-m", "hoard_bias.deckhead", "--corner", corner, "--title", "t"],
                         cwd=ROOT, env=ENV, capture_output=True, text=True, timeout=60)
    assert cli.returncode == 1 and cli.stdout == ""
    assert cli.stderr.splitlines() == [f"deckhead: {e.value}"]


def test_signoff_runs_at_the_deck_head_options():
    """The sign-off's benches (headed by signoff) and the project's own decks run at the same accuracy."""
    toml = tomllib.loads((ROOT / "signoff" / "si_cell.toml").read_text())
    assert toml["spice"]["options"] == deckhead.options() == "reltol=1e-5 klu"


def assert_headed(name, text):
    """One .option line, the head's, right after the title and one corner's four sections: KLU, or Sparse in a
    deck that runs a .noise analysis (ngspice runs none with KLU) or says why in a '* solver sparse:' line."""
    lines = text.splitlines()
    sparse = re.search(r"^\s*noise\s", text, re.M) or re.search(r"^\* solver sparse: \S", text, re.M)
    want = deckhead.option_line("sparse" if sparse else deckhead.SOLVER)
    assert [ln for ln in lines if ln.lower().startswith(".option")] == [want], name
    assert any(lines[1:6] == [*corners.lib_lines(c), want] for c in corners.CORNERS), name


def test_the_tools_decks_carry_the_head():
    grid = gmid.Grid("test", (0.5,), 0.3, 0.6, (0.0,))
    cli = subprocess.run([sys.executable, "-m", "hoard_bias.deckhead", "--corner", "slow", "--temp", "-40",
                          "--title", "cli"], cwd=ROOT, env=ENV, capture_output=True, text=True, timeout=60)
    assert cli.returncode == 0, cli.stderr
    assert cli.stdout == deckhead.text("cli", "slow", -40)
    for name, text in [("gmid.deck", gmid.deck("sg13_lv_nmos", "slow", grid, [27.0])[0]),
                       ("size.op_deck", size.op_deck("fast", Path("si_cell.spice"))),
                       ("size.op_deck with .noise", size.op_deck("typ", Path("si_cell.spice"))),
                       ("perf_gmid.point_deck", perf_gmid.point_deck("sg13_lv_pmos", "typ", 1.0, 85.0, 0.2, 0.6, 0.6)),
                       ("deckhead CLI", cli.stdout),
                       ("tests/si_cell_deck.py", "\n".join(typ_head("t")))]:
        assert_headed(name, text)


def probe_decks(tmp_path, probe):
    """A probe run in tmp_path with a stand-in ngspice that simulates nothing: the probe writes its decks under
    build/probes, then fails for want of figures."""
    (tmp_path / "bin").mkdir()
    fake = tmp_path / "bin" / "ngspice"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    (tmp_path / "blocks").symlink_to(ROOT / "blocks")
    env = dict(ENV, PATH=f"{tmp_path / 'bin'}:{ENV['PATH']}")
    run = subprocess.run(["sh", str(ROOT / "blocks" / "si_cell" / "probes" / f"{probe}.sh")], cwd=tmp_path,
                         env=env, capture_output=True, text=True, timeout=120)
    assert run.returncode != 0 and "no figure" in run.stdout + run.stderr, run.stdout + run.stderr
    return sorted((tmp_path / "build" / "probes").rglob("*.sp"))


@pytest.mark.parametrize("probe, n", [("droop_window", 6), ("second_review", 12)])
def test_probe_decks_carry_the_head(tmp_path, probe, n):
    decks = probe_decks(tmp_path, probe)
    assert len(decks) == n
    for d in decks:
        assert_headed(str(d), d.read_text())


def test_op_and_offset_decks_carry_the_head(tmp_path):
    """docs/si_cell/op's Makefile writes its decks without running them (target decks)."""
    run = subprocess.run(["make", "-s", "-C", str(ROOT / "docs" / "si_cell" / "op"), f"RUN={tmp_path}", "decks"],
                         env=ENV, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    decks = sorted(tmp_path.rglob("*.sp"))
    assert len(decks) == 3 + 2 * 9          # op at three corners; offset, two variants at nine points
    for d in decks:
        assert_headed(str(d), d.read_text())


# files that hold head lines as a test's expected value, not as a deck's head
EXPECTED_VALUES = {
    "tests/test_deckhead.py": "the head at one corner by hand",
    "tests/test_ngspice.py": "the corners' .lib lines by hand",
    "tests/test_gmid.py": "the gm/ID deck's head lines",
    "tests/test_mc.py": "a stand-in for a sign-off run folder's deck, which signoff heads",
}
BY_HAND = re.compile(r"\.lib\s[^\n]*corner|\.options?\s[^\n]*reltol", re.IGNORECASE)


def test_no_head_line_written_by_hand():
    """No file under blocks/, docs/ or tests/ writes a corner's .lib line or an .option reltol line itself:
    the benches get theirs from signoff, blocks/si_cell/probes/accuracy.sh sets reltol in copies of
    signoff/si_cell.toml, and every other deck from the deck head."""
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard", "blocks", "docs",
                            "tests"], cwd=ROOT, capture_output=True, text=True, timeout=60, check=True).stdout.split()
    assert "tests/test_deckhead.py" in files and "docs/si_cell/op/Makefile" in files
    found = []
    for f in files:
        if f in EXPECTED_VALUES or not (ROOT / f).is_file():     # not a file: deleted in the work tree
            continue
        try:
            text = (ROOT / f).read_text()
        except UnicodeDecodeError:
            continue                           # GDS and other binary views hold no deck
        found += [f"{f}: {m.group(0)}" for m in BY_HAND.finditer(text)]
    assert found == []
