"""Process corners: each maps to one section of the kit's cornerMOSlv.lib, cornerHBT.lib and cornerRES.lib
("hoard-bias: architecture", section 4), the same corners as the specification's limits
(signoff/si_cell.limits.toml: typ = tt, slow = ss with wcs resistors and HBTs, fast = ff with bcs).
The MIM capacitors' section of cornerCAP.lib follows the same corners (cap_section); the gm/ID decks,
which hold no capacitor, do not load it.

A deck loads a corner with lib_lines(corner), once, at its top; every sweep, length and temperature of
that corner then runs in the same process.
"""

from __future__ import annotations

from hoard_bias.errors import HoardError

# corner -> (cornerMOSlv.lib section, cornerHBT.lib section, cornerRES.lib section)
CORNERS: dict[str, tuple[str, str, str]] = {
    "typ": ("mos_tt", "hbt_typ", "res_typ"),
    "slow": ("mos_ss", "hbt_wcs", "res_wcs"),
    "fast": ("mos_ff", "hbt_bcs", "res_bcs"),
}
LIBS = ("cornerMOSlv.lib", "cornerHBT.lib", "cornerRES.lib")
# corner -> cornerCAP.lib section (the limits' cap = wcs / bcs)
CAP_SECTIONS: dict[str, str] = {"typ": "cap_typ", "slow": "cap_wcs", "fast": "cap_bcs"}


def check(corner: str) -> str:
    if corner not in CORNERS:
        raise HoardError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    return corner


def sections(corner: str) -> dict[str, str]:
    """{library file: section} of a corner."""
    return dict(zip(LIBS, CORNERS[check(corner)]))


def cap_section(corner: str) -> str:
    """The cornerCAP.lib section of a corner."""
    return CAP_SECTIONS[check(corner)]


def lib_lines(corner: str) -> list[str]:
    """The .lib lines that load a corner; the kit's .spiceinit puts its models folder on the
    sourcepath, so the library names need no folder."""
    return [f".lib {lib} {sec}" for lib, sec in sections(corner).items()]

