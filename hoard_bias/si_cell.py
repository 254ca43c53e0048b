"""Sizing of si_cell, the second-generation switched-current memory cell, from its target by gm/ID
("hoard-bias: architecture", section 2.1 and section 3; docs/si_cell/design-notes.md, sections 1-6 and 10,
whose hand calculation this module repeats with the gm/ID tables in place of the hand's device model).

    kit = load_kit("build/gmid")                  # the gm/ID tables at typ, slow, fast and -40, 27, 85 C,
                                                  # and the kit's cmim model (hoard_bias/kit.py)
    design = size(Target(10e-6, 1e6, 1e-3), kit, Budget.of(limits.read("signoff/si_cell.limits.toml")))
    design.sizes["M1"]                            # Mos(w_um=2.0, l_um=1.0, m=2)
    design.estimates                              # the hand estimates, {name: Estimate}

The cell's topology is the template schematic's (blocks/si_cell/template/si_cell.sch). Every device is sized
here: the ones that carry a bias current by gm/ID at typ and 27 C (a choice of gm/ID and length for each role,
class Choices, then W from the table's current density), the switches and the Miller amplifier's parts by
fixed rules, the hold capacitance C_H by the constraints. The constraints are then checked with the tables at
every corner and temperature (typ, slow, fast; -40, 27, 85 C) and at the three memory currents J - R, J, J + R:
headroom of every device that must stay saturated (the regulating amplifier A1 included), settling, droop from
gate current (design review DR1), supply current, C_H's kT/C rule and the held noise of the stretch noise row.

Each function is one step of the hand calculation; none starts a process or writes a file.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from hoard_bias import limits, lookup, solve
from hoard_bias.gmid import K_BOLTZMANN
from hoard_bias.kit import NMOS, PMOS, Kit
from hoard_bias.kit import models_dir as kit_models_dir
from hoard_bias.errors import HoardError

VDD_V = 1.2
CORNERS = ("typ", "slow", "fast")
TEMPS_C = (-40.0, 27.0, 85.0)
NOMINAL = ("typ", 27.0)
L_MIN_UM = 0.13
# widths a device is drawn with, um (one finger); a computed width goes to the nearest on a log scale
PREFERRED_W_UM = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 24.0, 32.0)
# a device that must stay saturated may sit this far below its V_dsat (PSP's vdss, the middle of a smooth
# knee): design notes section 1 and section 10, where the cascode M2 at J - R sits 0-6 mV under it
KNEE_V = 0.010
# the hold capacitance's side is searched in whole um between these (a 60 x 60 um cmim is about 5.4 pF)
CH_SIDE_MIN_UM, CH_SIDE_MAX_UM = 4, 60
# C_H's rule: the hold capacitance's own kT/C, gm sqrt(kT / C_G), within the noise row (design notes, section
# 13.3: the rest of the held noise, J's and its bias mirror's, is the template's, not C_H's)
KTC_RULE = "kT/C rule (C_H)"
NOISE_ROW = "noise (stretch)"
CAP_BOUND = ("droop", KTC_RULE)   # the constraints that set C_H
# a refused target: the path from the specification's target to it, in this many steps, on which the
# constraint that crosses its bound first is the one named as binding
PATH_STEPS = 8
# the iterations of the hand calculation: a fixed point to 10 uV in 30 steps, a bisection to 1 nV in 60 halvings
# (hoard_bias/solve.py stops either, naming it, when it runs out of steps)
FP_TOL_V, FP_COUNT = 1e-5, 30
BISECT_TOL_V, BISECT_COUNT = 1e-9, 60


# The input ranges the tool takes: between them every target is sized or refused by a named constraint, while
# outside them the sizing's currents leave the gm/ID tables (a device's current density is not reached for any
# V_GS from 0 to 1.2 V). Probed with the tool at 5f254c4 on `make gmid`'s tables: 90 nA to 120 uA each sized or
# refused by a constraint (the kT/C rule below 180 nA, headroom above 13 uA), 10 nA and 200 uA off the tables.
RANGE_MIN_A, RANGE_MAX_A = 100e-9, 100e-6


# ------------------------------------------------------------------------------------------------------
# Target, timing, limits
# ------------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Target:
    """The command's target: input range R (A), clock (Hz), settling band as a share of R."""
    range_a: float
    clock_hz: float
    settle_frac: float

    def check(self) -> "Target":
        if not self.range_a > 0:
            raise HoardError(f"--range: must be above 0, got {self.range_a:g} A")
        if not RANGE_MIN_A <= self.range_a <= RANGE_MAX_A:
            raise HoardError(f"--range: {_eng(self.range_a, 'A')} is outside the ranges the tool takes, "
                             f"{_eng(RANGE_MIN_A, 'A')} to {_eng(RANGE_MAX_A, 'A')}, where the sizing stays on the "
                             f"gm/ID tables (a range is written with its suffix: 10u is 10 uA)")
        if not self.clock_hz > 0:
            raise HoardError(f"--clock: must be above 0, got {self.clock_hz:g} Hz")
        if not 0 < self.settle_frac < 1:
            raise HoardError(f"--settle: must be above 0 and below 100 %, got {self.settle_frac * 100:g} %")
        return self

    @property
    def band_a(self) -> float:
        """The settling band, 0.1 % of 10 uA = 10 nA (the settling row's band)."""
        return self.settle_frac * self.range_a

    def folder(self) -> str:
        """The name of this target's output folder under build/size: si_cell-10u-1M-0.1pct."""
        return f"si_cell-{_eng_arg(self.range_a)}-{_eng_arg(self.clock_hz)}-{self.settle_frac * 100:g}pct"

    def command(self) -> str:
        """The canonical command line, as generated files name it."""
        return (f"hoard-bias size si-cell --range {_eng_arg(self.range_a)} --clock {_eng_arg(self.clock_hz)} "
                f"--settle {self.settle_frac * 100:g}%")


def _eng_arg(v: float) -> str:
    for s, f in (("G", 1e9), ("M", 1e6), ("k", 1e3), ("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
                 ("p", 1e-12)):
        if abs(v) >= f * 0.9995:
            return f"{v / f:.6g}{s}"
    return f"{v:.6g}"


# The specification's own target: its rows are written for a 10 uA input range (the settling row's "10 uA full
# scale"), a 1 MHz clock (the settling row's "1 MHz clock"; the droop row's 500 ns is half its period) and a
# settling band of 0.1 % (the settling row's "10 nA ... (0.1 % of the 10 uA full scale)").
SPEC_TARGET = Target(10e-6, 1e6, 1e-3)

# How each row's limit follows the target ("hoard-bias: architecture", section 3, Targets): R by the range
# over 10 uA, S by the band over 0.1 %, T by 1 MHz over the clock (a time). A row that is not here stops the
# sizing: a new row must be given its scale first. Area is not in the architecture's table: not scaled.
ROW_SCALES = {
    "nonlinearity": "", "gain": "", "pattern_gain": "", "area": "",
    "offset": "R", "offset_skew": "R", "offset_mc": "R", "supply": "R", "noise": "R", "pattern_error": "R",
    "droop": "RS", "supply_step": "RS", "ground_step": "RS", "pattern": "RS",
    "settling": "T",
}
SCALE_WORDS = {"R": "R / 10 uA", "S": "s / 0.1 %", "T": "1 MHz / f"}
# a ratio this close to 1 is 1 (DR22: at the specification's target every limit is the locked one, verbatim)
EXACT_ONE = 1e-9
# a scaled limit is rounded inward to this many significant digits (never outward)
SCALED_DIGITS = 4


def scale_ratios(target: Target) -> dict[str, float]:
    """R, S and T of the target against the specification's; exactly 1.0 where the two agree."""
    raw = {"R": target.range_a / SPEC_TARGET.range_a, "S": target.settle_frac / SPEC_TARGET.settle_frac,
           "T": SPEC_TARGET.clock_hz / target.clock_hz}
    return {k: 1.0 if abs(v - 1.0) <= EXACT_ONE else v for k, v in raw.items()}


def is_spec(target: Target) -> bool:
    """The specification's own target (10u parses as 9.999999999999999e-06: compared by the ratios)."""
    return all(v == 1.0 for v in scale_ratios(target).values())


def round_inward(value: float, side: str) -> float:
    """A derived limit rounded to SCALED_DIGITS significant digits toward the passing side: a max down, a
    min up (200 x 0.7 = 140.00000000000003 nA becomes 140)."""
    if value == 0 or not math.isfinite(value):
        return value
    q = 10.0 ** (math.floor(math.log10(abs(value))) - SCALED_DIGITS + 1)
    n = value / q
    n = math.floor(n + 1e-9) if side == "max" else math.ceil(n - 1e-9)
    return float(f"{n * q:.{SCALED_DIGITS + 2}g}")


@dataclass(frozen=True)
class ScaledRow:
    """One row's limits at the target: the locked ones, the factor and its words, and the scaled ones."""
    name: str
    unit: str
    locked_lo: float | None
    locked_hi: float | None
    factor: float
    scale: str          # "R / 10 uA x s / 0.1 %", or "none"
    lo: float | None
    hi: float | None
    stretch: bool


def scaled_rows(lim: limits.Limits, target: Target) -> dict[str, ScaledRow]:
    """Every row of `lim` at the target: the locked limit times its ratio, rounded inward; at the
    specification's target the locked value itself."""
    r = scale_ratios(target)
    out = {}
    for row in lim.rows.values():
        if row.name not in ROW_SCALES:
            raise HoardError(f"limits: {', '.join(lim.paths)}: row '{row.name}' has no scale for other targets "
                             f"(hoard_bias/si_cell.py ROW_SCALES)")
        keys = ROW_SCALES[row.name]
        factor = 1.0
        for k in keys:
            factor *= r[k]
        words = " x ".join(SCALE_WORDS[k] for k in keys) or "none"

        def scaled(v: float | None, side: str) -> float | None:
            if v is None or factor == 1.0:
                return v
            return round_inward(v * factor, side)
        out[row.name] = ScaledRow(row.name, row.unit, row.lo, row.hi, factor, words, scaled(row.lo, "min"),
                                  scaled(row.hi, "max"), bool(row.stretch))
    return out


@dataclass(frozen=True)
class Timing:
    """The benches' phase plan (blocks/si_cell/benches/common.inc) at the target's clock: the sampling phase
    is high for 0.479 T; S1 opens on the advanced phase 5 ns before it falls; the Miller amplifier is on from
    0.01 T to 0.16 T of the sampling phase; the droop row holds for half a period (500 ns at 1 MHz)."""
    period_s: float
    edge_s: float = 1e-9
    advance_s: float = 5e-9

    @property
    def s1_open_s(self) -> float:
        return 0.479 * self.period_s - self.advance_s

    @property
    def a2_on_s(self) -> float:
        return 0.01 * self.period_s

    @property
    def a2_off_s(self) -> float:
        return 0.16 * self.period_s

    @property
    def a2_duty(self) -> float:
        return (self.a2_off_s - self.a2_on_s) / self.period_s

    @property
    def hold_s(self) -> float:
        return 0.5 * self.period_s


def timing(target: Target) -> Timing:
    """The phase plan at the target's clock; a clock at which S1 opens before the Miller amplifier's window
    ends leaves no time to settle, whatever the sizes."""
    target.check()
    tim = Timing(1.0 / target.clock_hz)
    if tim.s1_open_s <= tim.a2_off_s:
        raise HoardError(f"settling: at {target.clock_hz:g} Hz the sampling phase ({tim.s1_open_s * 1e9:.3g} ns "
                         f"to S1's opening) is not longer than the Miller amplifier's window "
                         f"({tim.a2_off_s * 1e9:.3g} ns); no sizing settles")
    return tim


@dataclass(frozen=True)
class Budget:
    """The specification's limits that the sizing uses, in SI units, taken from the limits file's rows
    (hoard_bias/limits.py), never typed here."""
    settle_max_s: float
    droop_max_a: float
    supply_max_a: float
    noise_max_a: float
    path: str

    ROWS = {"settling": ("ns", 1e-9), "droop": ("nA", 1e-9), "supply": ("uA", 1e-6), "noise": ("nA rms", 1e-9)}

    @staticmethod
    def of(lim: limits.Limits, target: Target = SPEC_TARGET) -> "Budget":
        """The rows the sizing holds, at the target (scaled_rows): at the specification's target the locked
        limits themselves."""
        got = {}
        where = ", ".join(lim.paths)
        for name in Budget.ROWS:
            lim.row(name)                       # a row the sizing needs and the file lacks is an error, first
        rows = scaled_rows(lim, target)
        for name, (unit, scale) in Budget.ROWS.items():
            row = rows[name]
            if row.unit != unit:
                raise HoardError(f"limits: {where}: row '{name}' is in '{row.unit}', expected '{unit}'")
            hi = row.hi
            if name == "droop":
                if row.lo is None or row.hi is None:
                    raise HoardError(f"limits: {where}: row 'droop' needs min and max")
                hi = min(-row.lo, row.hi)
            if hi is None or not hi > 0:
                raise HoardError(f"limits: {where}: row '{name}' has no positive max")
            got[name] = hi * scale
        return Budget(got["settling"], got["droop"], got["supply"], got["noise"], where)


# ------------------------------------------------------------------------------------------------------
# The designer's choices: gm/ID and length for each role, and the fixed rules
# ------------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Choices:
    """Each a choice of the design, with its reason in design notes section 10; none is a limit."""
    ibias_share: float = 0.5        # ibias = R/2: the bias current the benches (and ref) give the cell
    j_share: float = 2.0            # J = 2 R: M1 carries J + i_in from R to 3 R (architecture, section 2.1)
    gmid_p: float = 10.0            # PMOS mirror on vbp (XMPB, XMP1, XMPN, XMAL): moderate inversion
    l_p_um: float = 2.0
    gmid_n: float = 6.0             # NMOS mirror on ibias (XMB0-2): strong inversion, for the mirror ratio
    l_n_um: float = 4.0
    gmid_nc: float = 20.0           # the NMOS mirror's wide-swing cascodes XMB0C, XMB1C: weak inversion
    l_nc_um: float = 1.0
    cn_share: float = 0.75          # the cascodes' gate leg XMPN -> XMBN carries 3/4 of ibias
    l_bn_um: float = 4.0
    l_p2_um: float = 1.0            # J's cascode XMP2
    l_pc_um: float = 1.5            # XMPC, the diode that makes XMP2's gate vbpc
    margin_v: float = 0.06          # V_DS over V_dsat designed into XMP1 and XMB1 at typ, 27 C (XMP1 had
                                    # 59-66 mV in the hand design, design notes section 1)
    gmid_m1: float = 10.0           # memory M1 at J, typ 27 C: moderate inversion
    l_m1_um: float = 1.0
    m1_units: int = 2               # M1 in two equal halves, common centroid with its dummy MD (same halves)
    gmid_m2: float = 20.0           # cascode M2 at J - R: weak inversion, the smallest V_dsat
    l_m2_um: float = 0.5
    a1_share: float = 0.125         # A1's load XMAL: 1/8 of the vbp unit, so A1 carries ibias / 8
    gmid_ma: float = 24.0           # A1's input XMA: weak inversion, V(D) as low as the window allows
    l_ma_um: float = 1.0
    w_s1_um: float = 1.0            # S1: small, minimum length (its channel charge goes onto G)
    w_sw_n_um: float = 2.0          # S_in and S_out, NMOS half; the PMOS half twice as wide
    w_en_um: float = 1.0            # XMMT, A2's enable switch (PMOS); XMMC, the clamp of m (NMOS), half
    a2_share: float = 0.25          # A2's input XMM1: a quarter of M1, the same length
    a2_gain: float = 4.0            # A2's gain gm(XMM1)/gm(XMML) for the load's gm/ID
    l_ml_um: float = 2.0
    cm_area_share: float = 0.1      # C_M: a tenth of C_H's area


CHOICES = Choices()

# what sets each device (printed with the sizes; the reasons are in design notes section 10)
RULES = {
    "MPB": "vbp diode: ibias at gm/ID 10, L 2", "MP1": "J: J/ibias units of XMPB",
    "MP2": "J's cascode: XMP1's units at L 1", "MPC": "vbpc diode: XMP1 kept 60 mV over V_dsat",
    "MPN": "vcn leg: 3/4 of an XMPB unit", "MAL": "A1's load: 1/8 of an XMPB unit",
    "MB0": "ibias input: gm/ID 6, L 4", "MB1": "vbp leg: as XMB0", "MB2": "vbpc leg: as XMB0",
    "MB0C": "wide-swing cascode: gm/ID 20, L 1", "MB1C": "wide-swing cascode: as XMB0C",
    "MBN": "vcn diode: XMB1 kept 60 mV over V_dsat", "M1": "memory: gm/ID 10 at J, L 1, two halves",
    "MD": "M1's dummy: as M1", "M2": "cascode: gm/ID 20 at J - R, L 0.5", "MA": "A1's input: gm/ID 24, L 1",
    "S1": "gate switch: 1 um, minimum L", "S1D": "S1's dummy: half of S1", "SINN": "S_in, NMOS: 2 um, minimum L",
    "SINP": "S_in, PMOS: twice the NMOS", "SOUTN": "S_out, NMOS: as S_in", "SOUTP": "S_out, PMOS: as S_in",
    "MMT": "A2's enable: 1 um, minimum L", "MMC": "m's clamp: half of XMMT", "MM1": "A2's input: 1/4 of M1",
    "MML": "A2's load: gm/ID of M1 / 4, L 2", "CH": "smallest square meeting droop and the kT/C rule",
    "CM": "a tenth of C_H's area",
}


# ------------------------------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Mos:
    w_um: float
    l_um: float
    m: int = 1
    model: str = NMOS

    @property
    def w_total_um(self) -> float:
        return self.w_um * self.m

    @property
    def area_um2(self) -> float:
        return self.w_um * self.l_um * self.m


@dataclass(frozen=True)
class Cap:
    w_um: float
    l_um: float


def preferred_w(w_um: float, what: str, clamps: dict[str, tuple[float, float]] | None = None) -> float:
    """The drawn width nearest to w_um on a log scale among PREFERRED_W_UM. A width more than half a step
    outside the series is drawn at its end (the narrowest or the widest finger) and, where `clamps` is given,
    recorded there as {device: (computed, drawn)}: the constraints, checked with the drawn sizes, then say
    whether the cell still works; without `clamps` it is an error."""
    if not (w_um > 0 and math.isfinite(w_um)):
        raise HoardError(f"{what}: no width for {w_um:g} um")
    end = None
    if w_um > PREFERRED_W_UM[-1] * 1.5:
        end, words = PREFERRED_W_UM[-1], "above the widest finger drawn"
    elif w_um < PREFERRED_W_UM[0] / 1.5:
        end, words = PREFERRED_W_UM[0], "below the narrowest drawn"
    if end is not None:
        if clamps is None:
            raise HoardError(f"{what}: width {w_um:.3g} um is {words} ({end:g} um)")
        clamps[what[1:] if what.startswith("X") else what] = (w_um, end)
        return end
    return min(PREFERRED_W_UM, key=lambda p: abs(math.log(p / w_um)))


def load_kit(gmid_dir: str | Path) -> Kit:
    """The tables and the cmim model that the cell's sizing reads: both transistors at the three corners and
    three temperatures."""
    return Kit.load(gmid_dir, kit_models_dir(), devices=(NMOS, PMOS), corners=CORNERS, temps=TEMPS_C)


# ------------------------------------------------------------------------------------------------------
# Device equations on the tables (one lookup each)
# ------------------------------------------------------------------------------------------------------
def vgs_for(kit: Kit, dev: str, corner: str, temp: float, i_a: float, mos: Mos, vds: float,
            vsb: float = 0.0) -> float:
    """V_GS at which the device carries i_a (magnitudes for the pmos)."""
    t = kit.t(dev, corner)
    return t.vgs_at("id_per_w", i_a / mos.w_total_um, temp=temp, l_um=mos.l_um,
                    vsb=_clip(vsb, t, "vsb_v"), vds=_clip(vds, t, "vds_v", low=0.05))


def q_at(kit: Kit, dev: str, corner: str, temp: float, name: str, i_a: float, mos: Mos, vds: float,
         vsb: float = 0.0) -> float:
    """A table quantity of the device at the bias where it carries i_a."""
    t = kit.t(dev, corner)
    vds_c, vsb_c = _clip(vds, t, "vds_v", low=0.05), _clip(vsb, t, "vsb_v")
    v = t.vgs_at("id_per_w", i_a / mos.w_total_um, temp=temp, l_um=mos.l_um, vsb=vsb_c, vds=vds_c)
    return t.value(name, temp=temp, l_um=mos.l_um, vsb=vsb_c, vds=vds_c, vgs=v)


def _clip(x: float, t: lookup.Table, axis: str, low: float = 0.0) -> float:
    a = t.axes[axis]
    return min(max(x, max(a[0], low)), a[-1])


def density_a_per_um(kit: Kit, dev: str, gm_id: float, l_um: float, vds: float) -> float:
    """id/W at the gm/ID wanted, typ and 27 C, vsb = 0 (the gm/ID method: W = I / (id/W))."""
    t = kit.t(dev, NOMINAL[0])
    v = t.vgs_at("gm_id", gm_id, temp=NOMINAL[1], l_um=l_um, vsb=0.0, vds=vds)
    return t.value("id_per_w", temp=NOMINAL[1], l_um=l_um, vsb=0.0, vds=vds, vgs=v)


def diode_vgs(kit: Kit, dev: str, corner: str, temp: float, i_a: float, mos: Mos, vsb: float = 0.0) -> float:
    """V_GS of a diode-connected device (V_DS = V_GS), by fixed-point iteration."""
    return solve.fixed_point(lambda v: vgs_for(kit, dev, corner, temp, i_a, mos, v, vsb), 0.6, tol=FP_TOL_V,
                             count=FP_COUNT, name=f"V_GS of a diode {dev} {mos.w_um:g}/{mos.l_um:g} at {i_a * 1e6:.3g} uA, "
                                                  f"{corner}, {temp:g} C")


# ------------------------------------------------------------------------------------------------------
# Currents and sizes
# ------------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Currents:
    r: float        # input range
    j: float        # the cascoded PMOS source J
    ib: float       # ibias, and each vbp unit's current
    cn: float       # the cascode gate leg (XMPN, XMBN)

    @property
    def memory(self) -> tuple[float, float, float]:
        """M1's current at i_in = -R, 0, +R."""
        return (self.j - self.r, self.j, self.j + self.r)


def currents(target: Target, ch: Choices = CHOICES) -> Currents:
    """J = 2 R (M1 from R to 3 R), ibias = R / 2 (architecture, section 2.1; design notes, section 2)."""
    return Currents(target.range_a, ch.j_share * target.range_a, ch.ibias_share * target.range_a,
                    ch.cn_share * ch.ibias_share * target.range_a)


def size_devices(kit: Kit, cur: Currents, ch_side_um: int, ch: Choices = CHOICES,
                 computed: dict[str, float] | None = None,
                 clamps: dict[str, tuple[float, float]] | None = None) -> dict[str, Mos | Cap]:
    """Every device of the template, for a hold capacitance of ch_side_um x ch_side_um. `computed` receives
    the width each gm/ID rule gave before it was rounded to a drawn width (um, per finger), `clamps` each
    width drawn at an end of the series (preferred_w)."""
    s: dict[str, Mos | Cap] = {}
    rec = computed if computed is not None else {}
    ends = clamps if clamps is not None else {}

    def pw(w: float, what: str) -> float:
        rec[what[1:]] = w
        return preferred_w(w, what, ends)
    # PMOS mirror unit on vbp: one unit per ibias; J is j_share / ibias_share units (4)
    d_p = density_a_per_um(kit, PMOS, ch.gmid_p, ch.l_p_um, vds=0.25)
    w_unit = pw(cur.ib / d_p, "XMPB")
    units = round(cur.j / cur.ib)
    s["MPB"] = Mos(w_unit, ch.l_p_um, 1, PMOS)
    s["MP1"] = Mos(w_unit, ch.l_p_um, units, PMOS)
    s["MP2"] = Mos(w_unit, ch.l_p2_um, units, PMOS)
    s["MPN"] = Mos(pw(w_unit * ch.cn_share, "XMPN"), ch.l_p_um, 1, PMOS)
    s["MAL"] = Mos(pw(w_unit * ch.a1_share, "XMAL"), ch.l_p_um, 1, PMOS)
    i_a1 = cur.ib * s["MAL"].w_total_um / w_unit
    # NMOS mirror on ibias and its wide-swing cascodes
    d_n = density_a_per_um(kit, NMOS, ch.gmid_n, ch.l_n_um, vds=0.6)
    w_n = pw(cur.ib / d_n, "XMB0")
    for name in ("MB0", "MB1", "MB2"):
        s[name] = Mos(w_n, ch.l_n_um)
    d_nc = density_a_per_um(kit, NMOS, ch.gmid_nc, ch.l_nc_um, vds=0.4)
    w_nc = pw(cur.ib / d_nc, "XMB0C")
    s["MB0C"] = Mos(w_nc, ch.l_nc_um)
    s["MB1C"] = Mos(w_nc, ch.l_nc_um)
    # XMBN: vcn = V_GS(XMB1C) + V_dsat(XMB1) + margin at typ, 27 C
    c, t = NOMINAL
    vds_b1 = q_at(kit, NMOS, c, t, "vdsat_v", cur.ib, s["MB1"], 0.4) + ch.margin_v
    vcn = vgs_for(kit, NMOS, c, t, cur.ib, s["MB1C"], 0.4, vsb=vds_b1) + vds_b1
    s["MBN"] = Mos(_w_for_diode(kit, NMOS, cur.cn, ch.l_bn_um, vcn, "XMBN", rec, ends), ch.l_bn_um)
    # XMPC: vbpc so that XMP1 keeps V_dsat + margin: V_SG(XMPC) = V_SG(XMP2) + V_dsat(XMP1) + margin
    vsd_p1 = q_at(kit, PMOS, c, t, "vdsat_v", cur.j, s["MP1"], 0.25) + ch.margin_v
    vsg_p2 = vgs_for(kit, PMOS, c, t, cur.j, s["MP2"], 0.3, vsb=vsd_p1)
    s["MPC"] = Mos(_w_for_diode(kit, PMOS, cur.ib, ch.l_pc_um, vsg_p2 + vsd_p1, "XMPC", rec, ends), ch.l_pc_um, 1, PMOS)
    # memory M1 (two halves) and its dummy MD, the cascode M2, A1's input XMA
    d_m1 = density_a_per_um(kit, NMOS, ch.gmid_m1, ch.l_m1_um, vds=0.25)
    w_half = pw(cur.j / d_m1 / ch.m1_units, "XM1")
    s["M1"] = Mos(w_half, ch.l_m1_um, ch.m1_units)
    s["MD"] = Mos(w_half, ch.l_m1_um, ch.m1_units)
    d_m2 = density_a_per_um(kit, NMOS, ch.gmid_m2, ch.l_m2_um, vds=0.15)
    s["M2"] = Mos(pw(cur.memory[0] / d_m2, "XM2"), ch.l_m2_um)
    d_ma = density_a_per_um(kit, NMOS, ch.gmid_ma, ch.l_ma_um, vds=0.6)
    s["MA"] = Mos(pw(i_a1 / d_ma, "XMA"), ch.l_ma_um)
    # switches: minimum length; S1d half of S1 (the dummy's rule); the PMOS halves twice the NMOS
    s["S1"] = Mos(ch.w_s1_um, L_MIN_UM)
    s["S1D"] = Mos(ch.w_s1_um / 2, L_MIN_UM)
    for n in ("SINN", "SOUTN"):
        s[n] = Mos(ch.w_sw_n_um, L_MIN_UM)
    for n in ("SINP", "SOUTP"):
        s[n] = Mos(2 * ch.w_sw_n_um, L_MIN_UM, 1, PMOS)
    s["MMT"] = Mos(ch.w_en_um, L_MIN_UM, 1, PMOS)
    s["MMC"] = Mos(ch.w_en_um / 2, L_MIN_UM)
    # Miller amplifier A2: XMM1 a quarter of M1; its diode load XMML at gm/ID = gm/ID(XMM1) / a2_gain
    s["MM1"] = Mos(pw(s["M1"].w_total_um * ch.a2_share, "XMM1"), ch.l_m1_um)
    i_a2 = cur.j * ch.a2_share
    d_ml = density_a_per_um(kit, PMOS, ch.gmid_m1 / ch.a2_gain, ch.l_ml_um, vds=0.8)
    s["MML"] = Mos(pw(i_a2 / d_ml, "XMML"), ch.l_ml_um, 1, PMOS)
    # capacitors
    s["CH"] = Cap(float(ch_side_um), float(ch_side_um))
    cm_side = max(1, round(ch_side_um * math.sqrt(ch.cm_area_share)))
    s["CM"] = Cap(float(cm_side), float(cm_side))
    return s


def _w_for_diode(kit: Kit, dev: str, i_a: float, l_um: float, vgs: float, what: str,
                 rec: dict[str, float], ends: dict[str, tuple[float, float]]) -> float:
    """The drawn width at which a diode-connected device carries i_a at V_GS = vgs (typ, 27 C)."""
    t = kit.t(dev, NOMINAL[0])
    idw = t.value("id_per_w", temp=NOMINAL[1], l_um=l_um, vsb=0.0, vds=_clip(vgs, t, "vds_v"),
                  vgs=_clip(vgs, t, "vgs_v"))
    if not idw > 0:
        raise HoardError(f"{what}: no current at V_GS = {vgs:.3f} V")
    rec[what[1:]] = i_a / idw
    return preferred_w(i_a / idw, what, ends)


# ------------------------------------------------------------------------------------------------------
# Operating point at one corner and temperature (design notes, sections 1-6)
# ------------------------------------------------------------------------------------------------------
@dataclass
class Point:
    corner: str
    temp: float
    vd: float = 0.0
    vg: tuple[float, float, float] = (0.0, 0.0, 0.0)
    gm: tuple[float, float, float] = (0.0, 0.0, 0.0)
    c_g_f: float = 0.0
    margins: dict[str, float] = field(default_factory=dict)   # V_DS - V_dsat of each device, V
    settle_s: float = 0.0
    droop_a: float = 0.0
    supply_a: float = 0.0
    noise_a: float = 0.0
    vm: float = 0.0
    a2_gain: float = 0.0
    i_a2: float = 0.0
    ktc_a: float = 0.0                                        # gm sqrt(kT / C_G), the largest of the three
    noise_parts: dict[str, float] = field(default_factory=dict)   # held noise by source, A rms (i_in = 0)

    @property
    def where(self) -> str:
        return f"{self.corner}, {self.temp:g} C"


def operating_point(kit: Kit, s: dict, cur: Currents, tim: Timing, target: Target, corner: str,
                    temp: float) -> Point:
    p = Point(corner, temp)
    n, pm = NMOS, PMOS
    i_a1 = cur.ib * s["MAL"].w_total_um / s["MPB"].w_total_um
    # A1 holds V(D) at V_GS(XMA) (its output near mid-rail)
    p.vd = vgs_for(kit, n, corner, temp, i_a1, s["MA"], 0.6)
    # M1 at J - R, J, J + R: V(G) = V(X) in phi1, gm, V_DS - V_dsat (allowed below zero: the regulated
    # cascode holds V(D), design notes section 1; the cost is gm, counted at M1's real bias)
    vg, gm = [], []
    for i in cur.memory:
        vg.append(vgs_for(kit, n, corner, temp, i, s["M1"], p.vd))
        gm.append(q_at(kit, n, corner, temp, "gm_id", i, s["M1"], p.vd) * i)
    p.vg, p.gm = tuple(vg), tuple(gm)
    p.margins["M1 (may be linear)"] = p.vd - q_at(kit, n, corner, temp, "vdsat_v", cur.memory[2], s["M1"], p.vd)
    # M2 at J - R, where V(X) - V(D) is least
    vds2 = p.vg[0] - p.vd
    p.margins["M2"] = vds2 - q_at(kit, n, corner, temp, "vdsat_v", cur.memory[0], s["M2"], vds2, vsb=p.vd)
    # A1's output ncg must reach M2's gate at every current: XMAL and XMA saturated
    ncg = [p.vd + vgs_for(kit, n, corner, temp, i, s["M2"], vgx - p.vd, vsb=p.vd)
           for i, vgx in zip(cur.memory, p.vg)]
    vsg_pb = diode_vgs(kit, pm, corner, temp, cur.ib, s["MPB"])
    p.margins["MAL (A1 load)"] = (VDD_V - max(ncg)) - q_at(kit, pm, corner, temp, "vdsat_v", i_a1, s["MAL"],
                                                           VDD_V - max(ncg))
    p.margins["MA (A1 input)"] = min(ncg) - q_at(kit, n, corner, temp, "vdsat_v", i_a1, s["MA"], min(ncg))
    # J: XMP1 under XMP2, gates vbp and vbpc
    vsg_pc = diode_vgs(kit, pm, corner, temp, cur.ib, s["MPC"])
    def vsd_p1_next(vsd_p1: float) -> float:
        vsg_p2 = vgs_for(kit, pm, corner, temp, cur.j, s["MP2"], max(VDD_V - vsd_p1 - max(p.vg), 0.05),
                         vsb=vsd_p1)
        return max(vsg_pc - vsg_p2, 0.0)

    vsd_p1 = solve.fixed_point(vsd_p1_next, 0.2, tol=FP_TOL_V, count=FP_COUNT,
                               name=f"V_SD of XMP1 (J) at {p.where}")
    p.margins["MP1 (J)"] = vsd_p1 - q_at(kit, pm, corner, temp, "vdsat_v", cur.j, s["MP1"], max(vsd_p1, 0.05))
    vsd_p2 = VDD_V - vsd_p1 - max(p.vg)
    p.margins["MP2 (J cascode)"] = vsd_p2 - q_at(kit, pm, corner, temp, "vdsat_v", cur.j, s["MP2"], vsd_p2,
                                                 vsb=vsd_p1)
    # the NMOS mirror: XMB1 under its cascode XMB1C (gate vcn), XMB2 into the diode XMPC (vbpc)
    vcn = diode_vgs(kit, n, corner, temp, cur.cn, s["MBN"])
    def vds_b1_next(vds_b1: float) -> float:
        return max(vcn - vgs_for(kit, n, corner, temp, cur.ib, s["MB1C"], max(VDD_V - vsg_pb - vds_b1, 0.05),
                                 vsb=vds_b1), 0.0)

    vds_b1 = solve.fixed_point(vds_b1_next, 0.2, tol=FP_TOL_V, count=FP_COUNT,
                               name=f"V_DS of XMB1 (mirror) at {p.where}")
    p.margins["MB1 (mirror)"] = vds_b1 - q_at(kit, n, corner, temp, "vdsat_v", cur.ib, s["MB1"], max(vds_b1, 0.05))
    vds_b1c = VDD_V - vsg_pb - vds_b1
    p.margins["MB1C (mirror cascode)"] = vds_b1c - q_at(kit, n, corner, temp, "vdsat_v", cur.ib, s["MB1C"],
                                                        vds_b1c, vsb=vds_b1)
    vds_b2 = VDD_V - vsg_pc
    p.margins["MB2 (vbpc leg)"] = vds_b2 - q_at(kit, n, corner, temp, "vdsat_v", cur.ib, s["MB2"], vds_b2)
    vsd_pn = VDD_V - vcn
    p.margins["MPN (vcn leg)"] = vsd_pn - q_at(kit, pm, corner, temp, "vdsat_v", cur.cn, s["MPN"], vsd_pn)
    # gate capacitance in hold (design notes, section 2): C_H + C_M (m clamped) + M1 + XMM1
    cgg_m1 = q_at(kit, n, corner, temp, "cgg_per_w", cur.j, s["M1"], p.vd) * s["M1"].w_total_um
    i_mm1 = cur.j * s["MM1"].w_total_um / s["M1"].w_total_um
    cgg_mm1 = q_at(kit, n, corner, temp, "cgg_per_w", i_mm1, s["MM1"], 0.2) * s["MM1"].w_total_um
    c_h = kit.cmim_f(s["CH"].w_um, s["CH"].l_um, corner)
    c_m = kit.cmim_f(s["CM"].w_um, s["CM"].l_um, corner)
    p.c_g_f = c_h + c_m + cgg_m1 + cgg_mm1
    # the Miller amplifier, on: V(m) where XMM1 (gate at V(G)) and its diode load XMML carry the same current
    settle, noise, droop = [], [], []
    a2_currents = []
    for k, (i, vgi, gmi) in enumerate(zip(cur.memory, p.vg, p.gm)):
        vm, i_a2, gain = miller_point(kit, s, corner, temp, vgi)
        a2_currents.append(i_a2)
        if k == 1:
            p.vm, p.a2_gain, p.i_a2 = vm, gain, i_a2
        settle.append(settle_time_s(p.c_g_f, c_m, gmi, gain, vm, target, tim))
        noise.append(ktc_noise_a(gmi, p.c_g_f, temp))
        droop.append(droop_a(gmi, gate_leak_a(kit, s, corner, temp, i, vgi, p.vd), p.c_g_f, tim.hold_s))
    p.settle_s = max(settle)
    p.ktc_a = max(noise)
    # the held noise at i_in = 0 (the point of --compare's .noise analysis), from the channel noise of M1, J
    # and the bias mirror that J copies (held_noise)
    vsd_al = VDD_V - max(ncg)
    p.noise_parts = held_noise(kit, s, cur, corner, temp, p.gm[1], p.c_g_f, p.vd,
                               {"MP1": vsd_p1, "MPB": vsg_pb, "MB1": vds_b1, "MPN": vsd_pn, "MAL": vsd_al})
    p.noise_a = math.sqrt(sum(v * v for v in p.noise_parts.values()))
    p.droop_a = largest_in_size(droop)
    p.supply_a = supply_a(cur, i_a1, max(a2_currents), tim)
    return p


def miller_point(kit: Kit, s: dict, corner: str, temp: float, vg: float) -> tuple[float, float, float]:
    """A2 on: V(m) where XMM1 (gate V(G), drain m) and the PMOS diode XMML (from vdd through the enable
    switch, left out) carry the same current; returns V(m), that current and A2's gain
    gm(XMM1) / (gm(XMML) + gds(XMML) + gds(XMM1)) (design notes, section 3)."""
    tn, tp = kit.t(NMOS, corner), kit.t(PMOS, corner)
    mm1, ml = s["MM1"], s["MML"]

    def i_n(vm: float) -> float:
        return tn.value("id_per_w", temp=temp, l_um=mm1.l_um, vsb=0.0, vds=_clip(vm, tn, "vds_v"),
                        vgs=_clip(vg, tn, "vgs_v")) * mm1.w_total_um

    def i_p(vm: float) -> float:
        v = _clip(VDD_V - vm, tp, "vds_v")
        return tp.value("id_per_w", temp=temp, l_um=ml.l_um, vsb=0.0, vds=v, vgs=v) * ml.w_total_um

    lo, hi = 0.05, VDD_V - 0.05
    if i_n(lo) - i_p(lo) > 0:
        raise HoardError(f"A2 at {corner}, {temp:g} C: XMM1 pulls m below 0.05 V")
    vm = solve.bisect(lambda v: i_n(v) - i_p(v), lo, hi, tol=BISECT_TOL_V, count=BISECT_COUNT,
                      name=f"V(m) of the Miller amplifier A2 at {corner}, {temp:g} C")
    i = i_n(vm)
    vds_n, vsd_p = _clip(vm, tn, "vds_v"), _clip(VDD_V - vm, tp, "vds_v")
    g = {}
    for key, t, mos, vgs, vds in (("n", tn, mm1, _clip(vg, tn, "vgs_v"), vds_n), ("p", tp, ml, vsd_p, vsd_p)):
        g[key] = (t.value("gm_id", temp=temp, l_um=mos.l_um, vsb=0.0, vds=vds, vgs=vgs) * i,
                  t.value("gds_id", temp=temp, l_um=mos.l_um, vsb=0.0, vds=vds, vgs=vgs) * i)
    gain = g["n"][0] / (g["p"][0] + g["p"][1] + g["n"][1])
    return vm, i, gain


# ------------------------------------------------------------------------------------------------------
# The estimates' equations
# ------------------------------------------------------------------------------------------------------
def settle_time_s(c_g_f: float, c_m_f: float, gm_s: float, a2_gain: float, vm_v: float, target: Target,
                  tim: Timing) -> float:
    """Design notes, section 3: the loop is first order, tau = C_G / gm. The input step (2 R) settles with A2
    on, tau_A2 = (C_G + A C_M) / gm: edge + tau_A2 ln(2 R / band). A2's turn-off at a2_off steps m from V(m)
    to vss and puts C_M V(m) / C_G on G, which the loop removes: a2_off + tau ln(gm dV_G / band) (nothing when
    gm dV_G is inside the band). The later of the two."""
    tau = c_g_f / gm_s
    tau_a2 = (c_g_f + a2_gain * c_m_f) / gm_s
    t_step = tim.edge_s + tau_a2 * math.log(2 * target.range_a / target.band_a)
    kick_a = gm_s * c_m_f * vm_v / c_g_f
    t_kick = tim.a2_off_s + tau * math.log(kick_a / target.band_a) if kick_a > target.band_a else 0.0
    return max(t_step, t_kick)


def gate_leak_a(kit: Kit, s: dict, corner: str, temp: float, i_m1: float, vg: float, vd: float) -> float:
    """The net gate current drawn from the held G (design notes, sections 4 and 10.3), from the tables'
    gate current per gate area: M1 at its current and V(D); A2's input XMM1 with V_GS = V(G) and V_DS = 0
    (its drain m is clamped to vss in the hold); less what S1's dummy returns, its gate at VDD over a
    channel at V(G) (V_GS = VDD - V(G), V_DS = 0, V_SB = V(G)). S1 itself, off, is left out (under 1 pA
    at fast, 85 C by the probe blocks/si_cell/probes/droop_window.sh)."""
    tn = kit.t(NMOS, corner)
    ig_m1 = q_at(kit, NMOS, corner, temp, "ig_per_area", i_m1, s["M1"], vd) * s["M1"].area_um2

    def ig_on(mos: Mos, vgs: float, vsb: float) -> float:
        return tn.value("ig_per_area", temp=temp, l_um=mos.l_um, vsb=_clip(vsb, tn, "vsb_v"),
                        vds=_clip(0.0, tn, "vds_v"), vgs=_clip(vgs, tn, "vgs_v")) * mos.area_um2

    return ig_m1 + ig_on(s["MM1"], vg, 0.0) - ig_on(s["S1D"], VDD_V - vg, vg)


def droop_a(gm_s: float, ig_a: float, c_g_f: float, hold_s: float) -> float:
    """Design notes, section 4: the gate current ig drawn from G lowers V(G) by ig t / C_G in the hold,
    so the held current falls by gm ig t / C_G (negative, in the droop bench's sign)."""
    return -gm_s * ig_a * hold_s / c_g_f


def ktc_noise_a(gm_s: float, c_g_f: float, temp_c: float) -> float:
    """kT/C noise sampled on G, as a held current: gm sqrt(k T / C_G) (rms)."""
    return gm_s * math.sqrt(K_BOLTZMANN * (temp_c + 273.15) / c_g_f)


# the band of the held noise: that of the .noise analysis `size --compare` holds it against (hoard_bias/size.py)
NOISE_BAND_HZ = (1e3, 100e9)
NOISE_STEPS = 800         # log-spaced points of the integral over the band's eight decades (a count)


def noise_of(kit: Kit, dev: str, corner: str, temp: float, i_a: float, mos: Mos, vds: float) -> tuple[float, float, float]:
    """(gm, gamma, fknee) of a device carrying i_a at vds, vsb = 0, from the tables: its drain current noise
    is 4 k T gamma gm (1 + fknee / f), PSP's white noise sid and its flicker knee."""
    return (q_at(kit, dev, corner, temp, "gm_id", i_a, mos, vds) * i_a,
            q_at(kit, dev, corner, temp, "gamma", i_a, mos, vds),
            q_at(kit, dev, corner, temp, "fknee_hz", i_a, mos, vds))


def loop_integral(gm_s: float, c_g_f: float, fknee_hz: float, poles_hz: tuple[float, ...] = ()) -> float:
    """The integral over NOISE_BAND_HZ of (1 + fknee / f) / |gm + j 2 pi f C_G|^2, times 1 / (1 + (f / p)^2)
    for each pole p of a bias line the noise passes first (V^2 / (A^2 / Hz)): a current noise of one-sided
    density S at X, where the sampling loop closes through M1 (G tied to X by S1), puts S times this on G.
    Without flicker or poles it is 1 / (4 gm C_G) when the band holds the loop's pole."""
    f1, f2 = NOISE_BAND_HZ
    a, b = math.log(f1), math.log(f2)
    total, last = 0.0, None
    for k in range(NOISE_STEPS + 1):
        f = math.exp(a + (b - a) * k / NOISE_STEPS)
        h = (1 + fknee_hz / f) / (gm_s ** 2 + (2 * math.pi * f * c_g_f) ** 2)
        for pole in poles_hz:
            h /= 1 + (f / pole) ** 2
        if last is not None:
            total += 0.5 * (h + last[1]) * (f - last[0])
        last = (f, h)
    return total


def held_noise(kit: Kit, s: dict, cur: Currents, corner: str, temp: float, gm1: float, c_g_f: float, vd: float,
               v: dict[str, float]) -> dict[str, float]:
    """The rms noise of the held current at i_in = 0, by source (A): gm1 times the rms noise of V(G) that S1
    samples, each source's drain current noise (noise_of) at X times loop_integral. At X: M1's channel (through
    its cascode) and J's XMP1. Through the vbp line, copied into J by gm(XMP1) / gm(XMPB) and low-passed by
    vbp's pole gm(XMPB) / C(vbp): XMPB, XMB1 and XMB0 (XMB0's also by the ibias node's pole gm(XMB0) /
    C(ibias)). Left out: the cascodes XMP2, M2 and the mirror's, degenerated by the device under each, and A1
    (design notes, section 13.3: a probe with each bias node tied to AC ground). v holds the voltages the
    operating point found: V_SD of XMP1, XMPB, XMPN, XMAL and V_DS of XMB1 (XMB0 sits as XMB1 does)."""
    kt4 = 4 * K_BOLTZMANN * (temp + 273.15)
    n, pm = NMOS, PMOS
    g1, gam1, fk1 = noise_of(kit, n, corner, temp, cur.j, s["M1"], vd)
    gp1, gamp1, fkp1 = noise_of(kit, pm, corner, temp, cur.j, s["MP1"], v["MP1"])
    gpb, gampb, fkpb = noise_of(kit, pm, corner, temp, cur.ib, s["MPB"], v["MPB"])
    gb1, gamb1, fkb1 = noise_of(kit, n, corner, temp, cur.ib, s["MB1"], v["MB1"])
    gb0, gamb0, fkb0 = noise_of(kit, n, corner, temp, cur.ib, s["MB0"], v["MB1"])

    def cgg(dev: str, i_a: float, mos: Mos, vds: float) -> float:
        return q_at(kit, dev, corner, temp, "cgg_per_w", i_a, mos, vds) * mos.w_total_um
    i_al = cur.ib * s["MAL"].w_total_um / s["MPB"].w_total_um
    c_vbp = (cgg(pm, cur.ib, s["MPB"], v["MPB"]) + cgg(pm, cur.j, s["MP1"], v["MP1"])
             + cgg(pm, cur.cn, s["MPN"], v["MPN"]) + cgg(pm, i_al, s["MAL"], v["MAL"]))
    c_ib = sum(cgg(n, cur.ib, s[k], v["MB1"]) for k in ("MB0", "MB1", "MB2"))
    f_vbp = gpb / (2 * math.pi * c_vbp)
    f_ib = gb0 / (2 * math.pi * c_ib)
    copy = (gp1 / gpb) ** 2
    parts = {
        "M1": kt4 * gam1 * g1 * loop_integral(gm1, c_g_f, fk1),
        "XMP1": kt4 * gamp1 * gp1 * loop_integral(gm1, c_g_f, fkp1),
        "XMPB": copy * kt4 * gampb * gpb * loop_integral(gm1, c_g_f, fkpb, (f_vbp,)),
        "XMB1": copy * kt4 * gamb1 * gb1 * loop_integral(gm1, c_g_f, fkb1, (f_vbp,)),
        "XMB0": copy * (gb1 / gb0) ** 2 * kt4 * gamb0 * gb0 * loop_integral(gm1, c_g_f, fkb0, (f_vbp, f_ib)),
    }
    return {k: gm1 * math.sqrt(x) for k, x in parts.items()}


def supply_a(cur: Currents, i_a1: float, i_a2: float, tim: Timing) -> float:
    """Design notes, section 6: ibias (drawn from the cell's supply in the benches), the vbp and vbpc legs
    (ibias each), the cascode gate leg, J, A1, and A2 for its share of the period."""
    return cur.ib + cur.ib + cur.ib + cur.cn + cur.j + i_a1 + tim.a2_duty * i_a2


# ------------------------------------------------------------------------------------------------------
# The search and the result
# ------------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Estimate:
    name: str
    value: float
    unit: str
    where: str
    predicts: str          # the ngspice figure it is held against
    about: str


@dataclass
class Design:
    target: Target
    sizes: dict
    points: list[Point]
    currents: Currents
    timing: Timing
    estimates: dict[str, Estimate]
    constraints: list[tuple[str, str, float, float, str]]   # (name, where, value, limit, unit); gating ones met
    computed_w_um: dict[str, float] = field(default_factory=dict)  # each gm/ID rule's width before rounding
    clamps: dict[str, tuple[float, float]] = field(default_factory=dict)  # widths drawn at an end of the series
    limits: dict[str, ScaledRow] = field(default_factory=dict)     # every row's limits at the target
    ch_side_um: int = 0
    set_by: tuple[str, ...] = ()          # the constraints of CAP_BOUND missed one um below C_H's side


def largest_in_size(items, key=lambda x: x):
    """The item whose key is largest in size, either sign, kept as it is (the first of equals): the droop
    row holds -10 to +10 nA, so -5 nA is worse than +4 nA."""
    items = list(items)
    if not items:
        raise HoardError("no values to pick the largest from")
    return max(items, key=lambda x: abs(key(x)))


def check_constraints(points: list[Point], budget: Budget, tim: Timing) -> list[tuple[str, str, float, float, str]]:
    """Every constraint at its worst point: (name, where, value, limit, unit). A value past its limit
    is a miss: headroom margins below -KNEE_V, settling after the settling row's limit or S1's opening,
    droop, supply and the held noise past their rows, and C_H's kT/C rule past the noise row. The noise
    row is a stretch row: its miss is printed and gates nothing (gates())."""
    out = []
    names = [k for k in points[0].margins if not k.startswith("M1 ")]
    for k in names:
        w = min(points, key=lambda p: p.margins[k])
        out.append((f"headroom {k}", w.where, w.margins[k], -KNEE_V, "V"))
    w = max(points, key=lambda p: p.settle_s)
    out.append(("settling", w.where, w.settle_s, min(budget.settle_max_s, tim.s1_open_s), "s"))
    w = largest_in_size(points, key=lambda p: p.droop_a)
    out.append(("droop", w.where, abs(w.droop_a), budget.droop_max_a, "A"))
    w = max(points, key=lambda p: p.supply_a)
    out.append(("supply current", w.where, w.supply_a, budget.supply_max_a, "A"))
    w = max(points, key=lambda p: p.ktc_a)
    out.append((KTC_RULE, w.where, w.ktc_a, budget.noise_max_a, "A"))
    w = max(points, key=lambda p: p.noise_a)
    out.append((NOISE_ROW, w.where, w.noise_a, budget.noise_max_a, "A"))
    return out


def missed(c: tuple[str, str, float, float, str]) -> bool:
    name, _, value, limit, _ = c
    return value < limit if name.startswith("headroom") else value > limit


def gates(c: tuple[str, str, float, float, str]) -> bool:
    """A stretch row's miss is printed and gates nothing."""
    return not c[0].endswith("(stretch)")


def excess(c: tuple[str, str, float, float, str]) -> float:
    """How far past its bound, as a share of the bound (positive when missed)."""
    name, _, value, limit, _ = c
    return ((limit - value) if name.startswith("headroom") else (value - limit)) / abs(limit)


# each estimate is held within 15 % of the ngspice figure it predicts ("hoard-bias: architecture", section 3)
ESTIMATE_TOL = 0.15
# the constraints whose figure is such an estimate (a headroom is a margin, and the kT/C rule a rule)
ESTIMATED = ("settling", "droop", "supply current", NOISE_ROW)


def state(c: tuple[str, str, float, float, str]) -> str:
    """met; met but so near the bound that the estimate's own tolerance reaches past it (an ngspice figure
    up to estimate / (1 - 15 %) is within the tolerance: the bench decides); MISSED; or MISSED for a stretch
    row."""
    if not missed(c):
        if c[0] in ESTIMATED and c[2] > c[3] * (1 - ESTIMATE_TOL):
            return "met, but within the estimate's 15 % of the bound: the bench decides"
        return "met"
    return "MISSED" if gates(c) else "MISSED (stretch row: gates nothing)"


def between(a: Target, b: Target, x: float) -> Target:
    """The target a share x of the way from a to b, each quantity on a log scale."""
    def g(u: float, v: float) -> float:
        return u * (v / u) ** x
    return Target(g(a.range_a, b.range_a), g(a.clock_hz, b.clock_hz), g(a.settle_frac, b.settle_frac))


@dataclass
class _Tried:
    sizes: dict
    points: list[Point]
    constraints: list[tuple[str, str, float, float, str]]
    computed: dict[str, float]
    clamps: dict[str, tuple[float, float]]


def _attempt(target: Target, kit: Kit, lim: limits.Limits, side: int, ch: Choices) -> _Tried:
    tim = timing(target)
    cur = currents(target, ch)
    computed: dict[str, float] = {}
    clamps: dict[str, tuple[float, float]] = {}
    sizes = size_devices(kit, cur, side, ch, computed, clamps)
    pts = [operating_point(kit, sizes, cur, tim, target, c, t) for c in CORNERS for t in TEMPS_C]
    return _Tried(sizes, pts, check_constraints(pts, Budget.of(lim, target), tim), computed, clamps)


def size(target: Target, kit: Kit, lim: limits.Limits, ch: Choices = CHOICES) -> Design:
    """The sizing at the target, its limits scaled from `lim` (scaled_rows): every device from its rule; C_H
    the smallest square (whole um) that meets droop and the kT/C rule at every point; then every constraint at
    every point. A target that misses a constraint that gates is refused with one line (refusal)."""
    tim = timing(target)
    cur = currents(target, ch)
    tried: dict[int, _Tried] = {}

    def attempt(side: int) -> _Tried:
        if side not in tried:
            tried[side] = _attempt(target, kit, lim, side, ch)
        return tried[side]

    def cap_met(side: int) -> bool:
        return not any(c[0] in CAP_BOUND and missed(c) for c in attempt(side).constraints)

    # droop and the kT/C rule fall as C_H grows: the smallest side that meets both, by bisection
    lo, hi = CH_SIDE_MIN_UM, CH_SIDE_MAX_UM
    if not cap_met(hi):
        bad = [c for c in attempt(hi).constraints if c[0] in CAP_BOUND and missed(c)]
        raise HoardError(refusal(target, kit, lim, ch, hi, attempt(hi), bad))
    if not cap_met(lo):
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if cap_met(mid):
                hi = mid
            else:
                lo = mid
        lo = hi
    got = attempt(lo)
    bad = [c for c in got.constraints if missed(c) and gates(c)]
    if bad:
        raise HoardError(refusal(target, kit, lim, ch, lo, got, bad))
    below = attempt(lo - 1).constraints if lo > CH_SIDE_MIN_UM else []
    set_by = tuple(c[0] for c in below if c[0] in CAP_BOUND and missed(c))
    return Design(target, got.sizes, got.points, cur, tim, estimates(got.sizes, got.points, cur, tim),
                  got.constraints, dict(got.computed), dict(got.clamps), scaled_rows(lim, target), lo, set_by)


def _target_words(t: Target) -> str:
    return f"{_eng(t.range_a, 'A')}, {_eng(t.clock_hz, 'Hz')}, {t.settle_frac * 100:.4g} %"


def _eng(v: float, unit: str) -> str:
    """10e-6, "A" -> "10 uA" (the command line's number, its suffix before the unit)."""
    num = _eng_arg(v)
    return f"{num[:-1]} {num[-1]}{unit}" if num[-1].isalpha() else f"{num} {unit}"


def refusal(target: Target, kit: Kit, lim: limits.Limits, ch: Choices, side: int, got: _Tried,
            bad: list[tuple[str, str, float, float, str]]) -> str:
    """The one line of a refused target. Of the constraints missed at the target, the binding one is the
    first to cross its bound on the way from the specification's target to this one (PATH_STEPS steps, each
    quantity on a log scale, C_H as at the target); of several that cross at one step, the one furthest past
    its bound at the target. The others missed, and each width drawn at an end of the series, follow."""
    names = {c[0] for c in bad}
    first, at = None, target
    for k in range(1, PATH_STEPS):
        t_k = between(SPEC_TARGET, target, k / PATH_STEPS)
        try:
            cons = _attempt(t_k, kit, lim, side, ch).constraints
        except HoardError:
            continue
        crossed = [c[0] for c in cons if c[0] in names and missed(c)]
        if crossed:
            first, at = crossed, t_k
            break
    pool = [c for c in bad if first is None or c[0] in first]
    bind = max(pool, key=excess)
    name, where, value, limit, unit = bind
    # every current of the line in one unit: that of the smallest bound in current among the ones it names
    ref = min((abs(c[3]) for c in bad if c[4] == "A"), default=None)
    text = (f"{name}: no sizing meets it: {_fmt(value, unit, ref)} at {where} against "
            f"{'at least ' if name.startswith('headroom') else ''}{_fmt(limit, unit, ref)}, "
            f"with C_H = {side} x {side} um")
    if side == CH_SIDE_MAX_UM and name in CAP_BOUND:
        text += f" (the largest the sizing draws)"
    if not is_spec(target):
        text += (f"; the first to cross its bound on the way from the specification's target "
                 f"({_target_words(SPEC_TARGET)}) to this one ({_target_words(target)}), at "
                 f"{_target_words(at)}")
    others = [c for c in bad if c is not bind]
    if others:
        text += "; also missed: " + ", ".join(f"{c[0]} {_fmt(c[2], c[4], ref)} at {c[1]}" for c in others)
    if got.clamps:
        text += "; drawn at an end of the width series: " + ", ".join(
            f"X{d} {drawn:g} um (its rule: {w:.3g} um)" for d, (w, drawn) in got.clamps.items())
    return text


def _fmt(v: float, unit: str, ref: float | None = None) -> str:
    """A figure in ns, mV, or nA or uA; a current in the scale of `ref` when given (the bound it is held to, or
    the smallest current of its message), so that one message gives its currents in one unit."""
    if unit == "s":
        return f"{v * 1e9:.4g} ns"
    if unit == "A":
        return f"{v * 1e9:.4g} nA" if abs(v if ref is None else ref) < 1e-6 else f"{v * 1e6:.4g} uA"
    return f"{v * 1e3:.4g} mV"


def estimates(s: dict, pts: list[Point], cur: Currents, tim: Timing) -> dict[str, Estimate]:
    """The hand estimates that `size` prints, each with the ngspice figure it predicts."""
    nom = next(p for p in pts if (p.corner, p.temp) == NOMINAL)
    vg_all = [(v, p) for p in pts for v in p.vg]
    lo = min(vg_all, key=lambda x: x[0])
    hi = max(vg_all, key=lambda x: x[0])
    st = max(pts, key=lambda p: p.settle_s)
    dr = largest_in_size(pts, key=lambda p: p.droop_a)
    su = max(pts, key=lambda p: p.supply_a)
    no = max(pts, key=lambda p: p.noise_a)
    e = [
        Estimate("gm", nom.gm[1] * 1e6, "uS", "typ, 27 C, i_in = 0", "op:gm_m1_us",
                 "memory gm: gm/ID x J from the table at V(D)"),
        Estimate("c_g", nom.c_g_f * 1e15, "fF", "typ, 27 C, i_in = 0", "op:c_g_ff",
                 "gate capacitance in hold: C_H + C_M + C_gg(M1) + C_gg(XMM1)"),
        Estimate("vg_min", lo[0], "V", f"{lo[1].where}, i_in = -R", "op:vg_min",
                 "V(G) range, lowest: M1's V_GS at J - R"),
        Estimate("vg_max", hi[0], "V", f"{hi[1].where}, i_in = +R", "op:vg_max",
                 "V(G) range, highest: M1's V_GS at J + R"),
        Estimate("settle", st.settle_s * 1e9, "ns", f"worst of nine, {st.where}", "spec:settling",
                 "settling time: the later of the input step with A2 on and A2's turn-off kick"),
        Estimate("droop", dr.droop_a * 1e9, "nA", f"largest of nine, {dr.where}", "spec:droop",
                 "droop: gm ig t_hold / C_G, ig of M1 and XMM1 less S1D's"),
        Estimate("supply", su.supply_a * 1e6, "uA", f"largest of nine, {su.where}", "spec:supply",
                 "supply current: ibias, three bias legs, J, A1, A2 for its share of the period"),
        Estimate("noise", no.noise_a * 1e9, "nA rms", f"worst of nine, i_in = 0, {no.where}", "op:noise_held_na",
                 "held noise: the channel noise of M1 and of J's XMP1 at X, and of J's bias mirror (XMPB, XMB1, "
                 "XMB0) copied into J through vbp's pole, through the sampling loop, 1 kHz-100 GHz; by source: "
                 + ", ".join(f"{k} {v * 1e9:.3g}" for k, v in no.noise_parts.items()) + " nA"),
    ]
    return {x.name: x for x in e}
