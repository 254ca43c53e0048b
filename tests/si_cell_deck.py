"""A si_cell bench deck on the schematic at typ, 27 C, run by ngspice outside signoff, for the tests that
read more than signoff prints (tests/test_settle_second_sim.py) or change a bench first
(tests/test_bench_presets.py). The deck gets the kit's corner sections, the simulator accuracy of
signoff/si_cell.toml's [spice] options (reltol = 1e-5), the cell's netlist and the kit's .spiceinit, and
runs in its own folder with one ngspice process.
"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "blocks" / "si_cell" / "si_cell.spice"


def kit_models() -> Path:
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / "models" / "cornerMOSlv.lib").is_file():
        pytest.fail(f"the kit's ngspice models are not under {models}")      # a check that can't run fails
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return models


def run_typ_deck(folder: Path, title: str, body: list[str], env: dict[str, str] | None = None):
    """Write folder/run.sp (a title line, the typ 27 C head, then body: a bench deck without its title) and
    run it there; its stdout and stderr go to folder/run.log. Returns the finished process."""
    ngs = kit_models()
    shutil.copy(ngs / ".spiceinit", folder / ".spiceinit")
    head = [f"* {title}"]
    for lib, sec in (("cornerMOSlv.lib", "mos_tt"), ("cornerCAP.lib", "cap_typ"), ("cornerRES.lib", "res_typ")):
        head.append(f".lib {ngs / 'models' / lib} {sec}")
    head += [".option reltol=1e-5", ".temp 27", ".param vdd=1.2", f".include {NETLIST}"]
    (folder / "run.sp").write_text("\n".join(head + body) + "\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                         env=dict(os.environ, PDK="ihp-sg13g2", **(env or {})))
    (folder / "run.log").write_text(run.stdout + run.stderr)
    return run
