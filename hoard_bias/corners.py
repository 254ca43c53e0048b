"""Process corners: each maps to one section of the kit's cornerMOSlv.lib, cornerHBT.lib, cornerRES.lib and
cornerCAP.lib ("hoard-bias: architecture", section 4), the same corners as the specification's limits
(signoff/si_cell.limits.toml: typ = tt, slow = ss with wcs resistors, capacitors and HBTs, fast = ff with bcs;
tests/test_ngspice.py holds the two equal, section by section).

A deck loads a corner once, at its top, through the one deck head (hoard_bias/deckhead.py); every sweep,
length and temperature of that corner then runs in the same process.
"""

from __future__ import annotations

from hoard_bias.errors import HoardError

LIBS = ("cornerMOSlv.lib", "cornerHBT.lib", "cornerRES.lib", "cornerCAP.lib")
# corner -> the section of each of LIBS, in that order
CORNERS: dict[str, tuple[str, str, str, str]] = {
    "typ": ("mos_tt", "hbt_typ", "res_typ", "cap_typ"),
    "slow": ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs"),
    "fast": ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs"),
}


def check(corner: str) -> str:
    if corner not in CORNERS:
        raise HoardError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    return corner


def sections(corner: str) -> dict[str, str]:
    """{library file: section} of a corner, all four libraries."""
    return dict(zip(LIBS, CORNERS[check(corner)]))


def cap_section(corner: str) -> str:
    """The cornerCAP.lib section of a corner (the MIM capacitors' area capacitance moves with it)."""
    return sections(corner)["cornerCAP.lib"]


def lib_lines(corner: str) -> list[str]:
    """The .lib lines that load a corner; the kit's .spiceinit puts its models folder on the
    sourcepath, so the library names need no folder."""
    return [f".lib {lib} {sec}" for lib, sec in sections(corner).items()]
