"""Where the commands' default paths lie: in the hoard-bias repository, wherever the command is run from.

    repo.default("signoff/si_cell.limits.toml")   # Path("signoff/si_cell.limits.toml") in the repository's root,
                                                  # /work/main/signoff/si_cell.limits.toml from any other folder

The defaults of `gmid` and `size` (the template schematic, the limits, the sign-off file, the gm/ID tables, the
output folders under build/) are files and folders of the repository. Run from its root they are the relative
names the help shows; run from any other folder they are the same names under the repository that holds this
package (an editable install, as `bash .ci/setup` makes). A package installed elsewhere has no repository: then
a default that is needed stops the command with one line that says which folder to run from. A path that the
user types is taken as typed, relative to the current folder.
"""

from __future__ import annotations

from pathlib import Path

from hoard_bias.errors import HoardError

# a file that only the repository's root holds
MARK = "signoff/si_cell.limits.toml"


def root() -> Path | None:
    """The repository's root: the current folder when it is one, else the one that holds this package, else None."""
    if (Path.cwd() / MARK).is_file():
        return Path(".")
    here = Path(__file__).resolve().parents[1]
    return here if (here / MARK).is_file() else None


def default(rel: str, option: str) -> Path:
    """The default path `rel` of `option`, in the repository's root (see the module's docstring)."""
    r = root()
    if r is None:
        raise HoardError(f"{option}: its default {rel} is a path of the hoard-bias repository, and neither the "
                         f"current folder nor this installation is in one: run from the repository's root "
                         f"(the folder that holds {MARK}), or name {option}")
    return r / rel


def path(given: str | None, rel: str, option: str, kind: str = "folder") -> Path:
    """The path of an option: as typed when given (an empty one is an error: Path("") would be the current
    folder), else its default in the repository. `kind` (folder, file) words the error."""
    if given is not None and not given.strip():
        raise HoardError(f"{option}: empty path (name a {kind})")
    return Path(given) if given is not None else default(rel, option)


def here(rel: str) -> Path:
    """A file of the repository that a command reads but no option names (a bench deck): in the repository's
    root, or relative to the current folder when there is no repository (then it is reported missing there)."""
    r = root()
    return Path(rel) if r is None else r / rel
