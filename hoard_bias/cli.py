"""Command line of hoard-bias: one subcommand per step of the flow
("hoard-bias: architecture", section 3, The tool).

No command is built yet: each says so in one line on stderr and exits with EXIT_NOT_BUILT.
"""

import argparse
import sys

from hoard_bias import __version__

PROG = "hoard-bias"

# argparse exits 2 on a usage error; 3 says the command exists but is not built yet.
EXIT_NOT_BUILT = 3

# Subcommand and its one-line help, in the order of the flow.
COMMANDS = {
    "gmid": "batch ngspice sweeps of kit devices into gm/ID tables per corner and temperature",
    "size": "size a block (si-cell, ref) from the gm/ID tables and print the hand estimates",
    "trim": "solve the reference's trim code at a corner and temperature and check it in ngspice",
    "rsd": "run the RSD converter study with the simulated cell's errors: missing codes, DNL, INL",
    "check": "run a block's benches (CACE or plain ngspice) and compare each estimate with its figure",
}


def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog=PROG,
        description="Sizing tool for current-mode blocks on IHP SG13G2 at 1.2 V.",
    )
    parser.add_argument("--version", action="version", version=f"{PROG} {__version__}")
    sub = parser.add_subparsers(dest="command", metavar="command", required=True)
    for name, help_line in COMMANDS.items():
        sub.add_parser(name, help=help_line, description=help_line)
    return parser


def main(argv: list[str] | None = None) -> int:
    parser = build_parser()
    # Further arguments belong to commands not built yet: accept them and ignore them.
    args, _rest = parser.parse_known_args(argv)
    print(f"{PROG} {args.command}: not built yet", file=sys.stderr)
    return EXIT_NOT_BUILT


if __name__ == "__main__":
    sys.exit(main())
