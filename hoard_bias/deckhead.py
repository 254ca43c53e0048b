"""The one head of every deck that the project writes and runs itself ("hoard-bias: architecture",
section 4): the corner's library sections (hoard_bias/corners.py), the simulator's options, the temperature
and the supply. The gm/ID decks, `size --compare`'s operating points, the operating-point and offset decks of
docs/si_cell/op, the probes in blocks/si_cell/probes and the tests' decks all start with it:

    head("droop probe", "slow", 85)       ->  * droop probe
                                              .lib cornerMOSlv.lib mos_ss
                                              .lib cornerHBT.lib hbt_wcs
                                              .lib cornerRES.lib res_wcs
                                              .lib cornerCAP.lib cap_wcs
                                              .option reltol=1e-5
                                              .temp 85
                                              .param vdd=1.2

    python3 -m hoard_bias.deckhead --corner slow --temp 85 --title "droop probe"    (the same, for scripts)

The sign-off's benches get their head from signoff, which writes the same sections and the options of
signoff/si_cell.toml's [spice] table; tests/test_deckhead.py holds that table's options equal to OPTIONS,
so a change of the simulator's accuracy or solver is made here and in that one line, and a test fails
until both say the same.

OPTIONS is the accuracy the sign-off runs at: the held current is read to 1 nA of 10-30 uA, and ngspice's
default reltol (1e-3) moves it by tens of nA (docs/si_cell/accuracy.md; design notes, section 7). SOLVER, KLU,
solves the matrix in place of ngspice's own Sparse 1.3: the same accuracy, about half the time on the extracted
cells (docs/si_cell/cost.md), and the same gm/ID tables to the sizing (the sized netlist is the same byte for
byte). A deck that runs a .noise analysis asks for "sparse", since ngspice-45 runs no .noise with KLU ("Noise
simulation is not (yet) supported with 'option KLU'"), and so does a deck whose operating point KLU does not
find, saying so in a line "* solver sparse: why" (blocks/si_cell/probes/second_review.sh, the cell loaded by a
0.5 V source: "Transient op failed, timestep too small" with KLU, found with Sparse). Nowhere else.
"""

from __future__ import annotations

import argparse
import sys

from hoard_bias import corners, units
from hoard_bias.errors import HoardError, one_line

VDD_V = 1.2
OPTIONS = "reltol=1e-5"
SOLVER = "klu"
SOLVERS = ("klu", "sparse")


def options(solver: str = SOLVER) -> str:
    """The options' text, as signoff/si_cell.toml's [spice] options holds it for the default solver."""
    if solver not in SOLVERS:
        raise HoardError(f"unknown solver '{solver}' (known: {', '.join(SOLVERS)})")
    return f"{OPTIONS} {solver}"


def option_line(solver: str = SOLVER) -> str:
    """The .option line."""
    return f".option {options(solver)}"


def head(title: str, corner: str, temp: float | None = None, *, solver: str = SOLVER) -> list[str]:
    """The head's lines: a title line (a deck's first line is its title), the corner's sections, the options,
    the temperature (none for a deck that sets it itself with `option temp=` in its .control block) and vdd."""
    if "\n" in title:
        raise HoardError("a deck's title is one line")
    lines = [f"* {title}", *corners.lib_lines(corner), option_line(solver)]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines.append(f".param vdd={VDD_V:g}")
    return lines


def text(title: str, corner: str, temp: float | None = None, *, solver: str = SOLVER) -> str:
    return "\n".join(head(title, corner, temp, solver=solver)) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m hoard_bias.deckhead", description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", required=True, help="typ, slow or fast")
    ap.add_argument("--temp", help="temperature in C (none: the deck sets it itself)")
    ap.add_argument("--title", default="deck", help="the deck's title line")
    ap.add_argument("--solver", default=SOLVER, help=f"{' or '.join(SOLVERS)} (default {SOLVER})")
    a = ap.parse_args(argv)

    def body() -> None:
        temp = None if a.temp is None else units.cli(a.temp, "--temp")
        sys.stdout.write(text(a.title, a.corner, temp, solver=a.solver))

    return one_line("deckhead", body)


if __name__ == "__main__":
    sys.exit(main())
