"""A si_cell bench deck on the schematic at typ, 27 C, run by ngspice outside signoff, for the tests that
read more than signoff prints (tests/test_settle_second_sim.py) or change a bench first
(tests/test_bench_presets.py). The deck starts with the project's deck head at typ, 27 C
(hoard_bias/deckhead.py: the corner's sections, the options that signoff/si_cell.toml's [spice] options
equal, .temp, vdd), then the cell's netlist; it runs in its own folder, with the kit's .spiceinit, in one
ngspice process.
"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from hoard_bias import deckhead

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "blocks" / "si_cell" / "si_cell.spice"


def kit_models() -> Path:
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / "models" / "cornerMOSlv.lib").is_file():
        pytest.fail(f"the kit's ngspice models are not under {models}")      # a check that can't run fails
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return models


def typ_head(title: str) -> list[str]:
    """The deck's head: the deck head at typ, 27 C (its first line is the title), then the cell's netlist."""
    return [*deckhead.head(title, "typ", 27), f".include {NETLIST}"]


def run_typ_deck(folder: Path, title: str, body: list[str], env: dict[str, str] | None = None):
    """Write folder/run.sp (typ_head, then body: a bench deck without its title) and run it there with the
    kit's .spiceinit, which puts the models folder on the sourcepath; its stdout and stderr go to
    folder/run.log. Returns the finished process."""
    ngs = kit_models()
    shutil.copy(ngs / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text("\n".join(typ_head(title) + body) + "\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                         env=dict(os.environ, PDK="ihp-sg13g2", **(env or {})))
    (folder / "run.log").write_text(run.stdout + run.stderr)
    return run


def copy_includes(deck: Path, folder: Path) -> None:
    """Copy the files that a bench deck includes, and those that they include, from its folder into folder."""
    import re

    todo = [deck]
    while todo:
        for inc in re.findall(r"^\.include\s+(\S+)", todo.pop().read_text(), flags=re.M):
            if not (folder / inc).exists():
                shutil.copy(deck.parent / inc, folder / inc)
                todo.append(deck.parent / inc)
