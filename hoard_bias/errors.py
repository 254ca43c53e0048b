"""The one error type of the tool's commands: its message is the one line the command prints."""


class HoardError(Exception):
    """Bad input, a missing tool or kit, a failed or unreadable simulation; the message is one line."""


def reason(e: OSError) -> str:
    """The short reason of a filesystem error for a HoardError line ("Not a directory")."""
    return e.strerror or str(e)


def one_line(prog: str, body) -> int:
    """Run a module's command body: 0 when it returns, its HoardError as the one line 'PROG: why' and 1."""
    import sys

    try:
        body()
    except HoardError as e:
        print(f"{prog}: {e}", file=sys.stderr)
        return 1
    return 0
