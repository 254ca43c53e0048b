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


@pytest.mark.parametrize("bench", [b["name"] for b in BENCHES])
def test_every_written_read_ends_before_the_transient_does(bench):
    """A read that needs the transient's very last point can miss it: ngspice's last time point fell 4e-22 s
    short of 3 us once the clock's edges were written as sums of parameters, and the supply bench's `if t_end >=
    3u` then kept its failing preset at every point (the CI run at 974ebe3). Every time that a bench writes as a
    number in `if t_end >= T` must lie strictly before the end of each of its transients."""
    from hoard_bias import units

    text = (ROOT / next(b["deck"] for b in BENCHES if b["name"] == bench)).read_text()
    ends = [units.spice(m, bench) for m in re.findall(r"^\s*tran\s+\S+\s+(\S+)", text, re.M)]
    needs = [units.spice(m, bench) for m in re.findall(r"^\s*if\s+t_end\s*>=\s*([0-9.]+[a-z]*)\s*$", text, re.M)]
    assert ends, f"{bench}: no tran line"
    for t in needs:
        assert t < min(ends) * (1 - 1e-9), f"{bench}: a read needs t_end >= {t:g} s, the transient ends at {min(ends):g} s"
