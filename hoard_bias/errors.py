"""The one error type of the tool's commands: its message is the one line the command prints."""


class HoardError(Exception):
    """Bad input, a missing tool or kit, a failed or unreadable simulation; the message is one line."""
