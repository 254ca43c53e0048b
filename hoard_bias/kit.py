"""What the sizing knows of the kit: the gm/ID tables of its transistors (`hoard-bias gmid`, read through
hoard_bias/lookup.py) and the MIM capacitor's model (cornerCAP.lib and capacitors_mod.lib), by corner. A block's
sizing module takes a Kit and imports nothing of another block.

    kit = Kit.load("build/gmid", models_dir(), devices=(NMOS, PMOS), corners=("typ", "slow", "fast"),
                   temps=(-40.0, 27.0, 85.0))
    kit.t(NMOS, "slow").value("gm_id", temp=85, l_um=1, vsb=0, vds=0.6, vgs=0.5)
    kit.cmim_f(24, 24, "fast")          # F, the kit's cmim_core model: area x cap_carea + perimeter x CJSW
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from hoard_bias import corners, lookup, ngspice, units
from hoard_bias.errors import HoardError

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def models_dir() -> Path:
    """The kit's ngspice models folder; a missing kit is an error."""
    return ngspice.kit_dir() / "libs.tech" / "ngspice" / "models"


@dataclass
class Kit:
    tables: dict[tuple[str, str], lookup.Table]
    carea_f_per_um2: dict[str, float]     # cmim area capacitance by corner
    cjsw_f_per_um: float                  # cmim perimeter capacitance

    @staticmethod
    def load(gmid_dir: str | Path, models: str | Path, *, devices: tuple[str, ...], corners: tuple[str, ...],
             temps: tuple[float, ...]) -> "Kit":
        """The tables of each device at each corner, each holding every temperature of `temps`, and the cmim
        model at each corner; a table or temperature that is missing is an error."""
        tables = {(dev, c): lookup.table(gmid_dir, dev, c) for dev in devices for c in corners}
        for (dev, c), t in tables.items():
            missing = [x for x in temps if not any(abs(x - v) < 1e-9 for v in t.axes["temp_c"])]
            if missing:
                raise HoardError(f"{t.path}: no table at {', '.join(f'{x:g}' for x in missing)} C")
        carea, cjsw = read_cmim(Path(models), corners)
        return Kit(tables, carea, cjsw)

    def t(self, dev: str, corner: str) -> lookup.Table:
        return self.tables[(dev, corner)]

    def cmim_f(self, w_um: float, l_um: float, corner: str) -> float:
        """C = area x cap_carea + perimeter x CJSW (the kit's cmim_core model)."""
        return w_um * l_um * self.carea_f_per_um2[corner] + 2 * (w_um + l_um) * self.cjsw_f_per_um


def read_cmim(models: Path, corner_names: tuple[str, ...]) -> tuple[dict[str, float], float]:
    """cap_carea of each corner's section of cornerCAP.lib (a SPICE number or a product of them, as the kit
    writes it: 1.5E-15 is F per um2) and CJSW of the cmim_core model (F per um) in capacitors_mod.lib."""
    corner_lib, mod_lib = models / "cornerCAP.lib", models / "capacitors_mod.lib"
    try:
        ctext, mtext = corner_lib.read_text(), mod_lib.read_text()
    except OSError as e:
        raise HoardError(f"the kit's capacitor model {e.filename} can't be read ({e.strerror})") from None
    carea = {}
    for corner in corner_names:
        sec = corners.cap_section(corner)
        m = re.search(rf"^\.LIB\s+{sec}\s*$(.*?)^\.ENDL\s+{sec}\s*$", ctext, re.M | re.S | re.I)
        if not m:
            raise HoardError(f"{corner_lib}: no section {sec}")
        p = re.search(r"^\.param\s+cap_carea\s*=\s*(.+?)\s*$", m.group(1), re.M | re.I)
        if not p:
            raise HoardError(f"{corner_lib}: section {sec} sets no cap_carea")
        carea[corner] = product(p.group(1), f"{corner_lib} {sec} cap_carea")
    m = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", mtext, re.M | re.I)
    j = re.search(r"\bCJSW\s*=\s*(\S+)", m.group(1)) if m else None
    if not j:
        raise HoardError(f"{mod_lib}: no CJSW in the cmim_core model")
    # the subcircuit hands the model its geometry in um (l=l/sf, sf = 1e-6), so CJ (cap_carea) is F per um2
    # and CJSW F per um: 1.5E-15 and 40E-18 are 1.5 fF/um2 and 0.04 fF/um (design notes, section 2)
    return carea, units.spice(j.group(1), f"{mod_lib} CJSW")


def product(text: str, what: str) -> float:
    """A product of SPICE numbers, '0.9*1.5E-15'; it must be positive."""
    v = math.prod(units.spice(x, what) for x in text.replace(" ", "").split("*"))
    if not v > 0:
        raise HoardError(f"{what}: '{text.strip()}' is not positive")
    return v
