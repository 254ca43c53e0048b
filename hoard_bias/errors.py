"""The one error type of the tool's commands: its message is the one line the command prints."""


class HoardError(Exception):
    """Bad input, a missing tool or kit, a failed or unreadable simulation; the message is one line."""


def reason(e: OSError) -> str:
    """The short reason of a filesystem error for a HoardError line ("Not a directory")."""
    return e.strerror or str(e)
