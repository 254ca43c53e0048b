"""Command line of hoard-bias: one subcommand per step of the flow
("hoard-bias: architecture", section 3, The tool).

Built: gmid, size (si-cell; `size ref` says it is not built yet and exits EXIT_NOT_BUILT). Each other command says that it is not built yet in one line on stderr and exits with
EXIT_NOT_BUILT; --help says which are built. A built command that meets bad input, a missing tool or
kit, a file it can't write or a failed simulation prints one line, "hoard-bias COMMAND: why", and exits
1; a usage error (an unknown option, a missing argument, a value argparse can't read) prints one line that
names the option and the command's --help, and exits 2. SIGTERM or SIGINT stops a command with one line, "hoard-bias COMMAND:
stopped by SIGTERM; ...", after the ngspice runs it started are ended and its half-made files removed,
and exits 128 plus the signal's number (143, 130), as a shell reports a process ended by it.
"""

import argparse
import re
import shlex
import sys

from hoard_bias import __version__, gmid, signals, size
from hoard_bias.errors import HoardError, reason

PROG = "hoard-bias"

# argparse exits 2 on a usage error; 3 says the command exists but is not built yet; 1 is a failure.
EXIT_NOT_BUILT = 3
EXIT_FAIL = 1
BUILT = {"gmid": gmid, "size": size}

# Subcommand and its one-line help, in the order of the flow.
COMMANDS = {
    "gmid": "batch ngspice sweeps of kit devices into gm/ID tables per corner and temperature",
    "size": "size a block (si-cell, ref) from the gm/ID tables and print the hand estimates",
    "trim": "solve the reference's trim code at a corner and temperature and check it in ngspice",
    "rsd": "run the RSD converter study with the simulated cell's errors: missing codes, DNL, INL",
    "check": "run a block's benches (CACE or plain ngspice) and compare each estimate with its figure",
}


NOT_BUILT_NOTE = f"not built yet: it says so and exits {EXIT_NOT_BUILT}"
EXIT_USAGE = 2


class Parser(argparse.ArgumentParser):
    """argparse with a usage error as one line, "hoard-bias size: argument -j: can't read 'two' as a count; see
    `hoard-bias size --help`", and exit 2 (argparse's own code for it), in place of the whole usage. The top
    parser's `commands` holds each command's own parser, so that an error found after parsing names that
    command's --help."""

    commands: dict[str, argparse.ArgumentParser]

    def error(self, message: str):
        self.exit(EXIT_USAGE, f"{self.prog}: {message}; see `{self.prog} --help`\n")


def build_parser() -> Parser:
    not_built = [n for n in COMMANDS if n not in BUILT]
    parser = Parser(
        prog=PROG,
        description="Sizing tool for current-mode blocks on IHP SG13G2 at 1.2 V.",
        epilog=f"Built: {', '.join(BUILT)}. Not built yet: {', '.join(not_built)} (each says so and exits "
               f"{EXIT_NOT_BUILT}).",
    )
    parser.add_argument("--version", action="version", version=f"{PROG} {__version__}")
    sub = parser.add_subparsers(dest="command", metavar="command", required=True)
    parser.commands = {}
    for name, help_line in COMMANDS.items():
        if name in BUILT:
            p = sub.add_parser(name, help=help_line, description=help_line)
            BUILT[name].add_arguments(p)
        else:
            p = sub.add_parser(name, help=f"{help_line} ({NOT_BUILT_NOTE})",
                               description=f"{help_line}. {NOT_BUILT_NOTE[0].upper()}{NOT_BUILT_NOTE[1:]}.")
        parser.commands[name] = p
    return parser


# options whose value may start with a minus sign (a bad --range of -1u must reach the check that names it)
NUMBER_OPTIONS = ("--temps", "--range", "--clock", "--settle")


def join_negative_values(argv: list[str]) -> list[str]:
    """`--temps -40,27,85` as `--temps=-40,27,85`: argparse takes a value that starts with '-' and is
    not a plain number for an option."""
    out: list[str] = []
    i = 0
    while i < len(argv):
        a = argv[i]
        if a in NUMBER_OPTIONS and i + 1 < len(argv) and re.match(r"-[\d.]", argv[i + 1]):
            out.append(f"{a}={argv[i + 1]}")
            i += 2
            continue
        out.append(a)
        i += 1
    return out


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = build_parser()
    # Arguments of commands not built yet are accepted and ignored; a built command's are checked.
    args, rest = parser.parse_known_args(join_negative_values(argv))
    if args.command not in BUILT:
        print(f"{PROG} {args.command}: not built yet", file=sys.stderr)
        return EXIT_NOT_BUILT
    # a built command may still have a part not built yet (size ref): it says so before its options are checked
    part = getattr(BUILT[args.command], "not_built_part", lambda a: None)(args)
    if part is not None:
        print(f"{PROG} {part}: not built yet", file=sys.stderr)
        return EXIT_NOT_BUILT
    if rest:
        parser.commands[args.command].error(f"unrecognized arguments: {' '.join(rest)}")
    try:
        with signals.raised():
            return BUILT[args.command].run(args, shlex.join([PROG, *argv]))
    except HoardError as e:
        print(f"{PROG} {args.command}: {e}", file=sys.stderr)
        return EXIT_FAIL
    except signals.Stopped as e:
        print(f"{PROG} {args.command}: {e}", file=sys.stderr)
        return 128 + e.signum
    except OSError as e:
        # a file error that no check named more closely: still one line, never a traceback
        name = f"{e.filename}: " if e.filename else ""
        print(f"{PROG} {args.command}: {name}{reason(e)}", file=sys.stderr)
        return EXIT_FAIL


if __name__ == "__main__":
    sys.exit(main())
