"""xschem as the netlister of a schematic (design review DR7): the top cell as a `.subckt` with the
schematic's port order and the kit's devices with their X prefix.

    text = xschem.netlist(Path("build/size/si_cell-10u-1M-0.1pct/si_cell.sch"), "si_cell")

runs `xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set top_is_subckt 1;
set undo_type memory'` in a private HOME (one that holds .xschem, so runs side by side do not meet, and an
empty HOME works) with PDK=ihp-sg13g2, and returns the netlist without xschem's absolute `** sch_path:` line,
so that a netlist made in any folder is the same. A log line with error, warning or 'not found', a missing
or empty netlist, or one without `.subckt CELL` is an error.
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from hoard_bias import ngspice
from hoard_bias.errors import HoardError, reason

TCL = "set top_is_subckt 1; set undo_type memory"
COMMAND = ("xschem -n -s -q -x --rcfile $PDK_ROOT/$PDK/libs.tech/xschem/xschemrc "
           f"--tcl '{TCL}'")
_PROBLEM = re.compile(r"error|warning|not found", re.IGNORECASE)


def rcfile() -> Path:
    rc = ngspice.kit_dir() / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise HoardError(f"the kit has no xschemrc at {rc}")
    return rc


def netlist(sch: Path, cell: str) -> str:
    exe = shutil.which("xschem")
    if exe is None:
        raise HoardError("xschem not found on PATH")
    rc = rcfile()
    with tempfile.TemporaryDirectory(prefix="hoard-xschem-") as tmp:
        t = Path(tmp)
        (t / "home" / ".xschem").mkdir(parents=True)
        env = dict(os.environ, HOME=str(t / "home"), PDK=ngspice.KIT, PDK_ROOT=str(ngspice.pdk_root()))
        try:
            r = subprocess.run([exe, "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", TCL,
                                "-l", str(t / "xschem.log"), "-o", str(t), "-N", f"{cell}.spice", str(sch)],
                               env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
        except subprocess.TimeoutExpired:
            raise HoardError(f"xschem did not finish netlisting {sch} in 300 s") from None
        except OSError as e:
            raise HoardError(f"xschem can't be run ({reason(e)})") from None
        log = (t / "xschem.log").read_text(errors="replace") if (t / "xschem.log").is_file() else ""
        bad = [ln for ln in (log + r.stdout + r.stderr).splitlines() if _PROBLEM.search(ln)]
        if bad:
            raise HoardError(f"xschem reported problems netlisting {sch}: {bad[0].strip()}")
        if r.returncode != 0:
            raise HoardError(f"xschem exited {r.returncode} netlisting {sch}")
        out = t / f"{cell}.spice"
        if not out.is_file() or out.stat().st_size == 0:
            raise HoardError(f"xschem wrote no netlist for {sch}")
        text = out.read_text()
    if not re.search(rf"^\.subckt {re.escape(cell)} ", text, re.M):
        raise HoardError(f"xschem's netlist of {sch} has no '.subckt {cell}' line")
    return "".join(ln for ln in text.splitlines(keepends=True) if not ln.startswith("** sch_path:"))


HEADER = """* GENERATED -- do not edit. Netlist of the schematic {sch}, made by
*   python3 -m hoard_bias.xschem {sch} {cell}
* which runs {command}
* and drops xschem's sch_path comment line (design review DR7).
"""


def main(argv: list[str] | None = None) -> int:
    """`python3 -m hoard_bias.xschem SCH CELL`: the cell's netlist with its generated-file header, on stdout."""
    import sys
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python3 -m hoard_bias.xschem SCH CELL", file=sys.stderr)
        return 2
    try:
        text = netlist(Path(args[0]), args[1])
    except HoardError as e:
        print(f"hoard_bias.xschem: {e}", file=sys.stderr)
        return 1
    sys.stdout.write(HEADER.format(sch=args[0], cell=args[1], command=COMMAND) + text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
