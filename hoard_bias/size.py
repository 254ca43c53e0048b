"""`hoard-bias size`: a block from its target to the sized schematic, netlist, CACE datasheet and hand
estimates ("hoard-bias: architecture", sections 3 and 5).

    hoard-bias size si-cell --range 10u --clock 1M --settle 0.1% [--out FOLDER] [--gmid build/gmid]
    hoard-bias size si-cell --range 10u --clock 1M --settle 0.1% --compare [--out FOLDER]
                            [--report build/signoff/si_cell/report.json]

The default paths are the repository's, from any folder (hoard_bias/repo.py); the default output folder names
the target, build/size/si_cell-10u-1M-0.1pct at the specification's target, so that a sizing of one target never
replaces another's (the make rule of the committed cell writes that folder). The output folder is made and written
into before any simulation, and a run that fails removes the folders it made.

The first form reads the gm/ID tables (running `hoard-bias gmid` first, and saying so, when they are missing
or do not cover typ, slow and fast at -40, 27 and 85 C on the full grid), sizes every device of the template
schematic blocks/si_cell/template/si_cell.sch (hoard_bias/si_cell.py) and writes, all or none:

    OUT/si_cell.sch             the sized xschem schematic (the template with its size names filled in)
    OUT/si_cell.spice           its netlist, made by xschem as the make rule of design review DR7 made it
    OUT/si_cell.yaml            a CACE 2.x datasheet (format 5.2): every judged row, its limits at the target
    OUT/si_cell.estimates.json  the sizes, the constraints at their worst points and the hand estimates

then prints what each quantity of the target set, what set C_H, the limits at the target (the specification's,
scaled by hoard_bias/si_cell.py scaled_rows; the locked values themselves at 10 uA, 1 MHz, 0.1 %), every
constraint with its state, the devices that differ from the cell at the specification's target, and the table of
hand estimates. A target that a gating constraint can't meet is refused with one line naming the binding one
(hoard_bias/si_cell.py refusal). The schematic and netlist hold no date or path of the run, so a rebuild in any
folder gives the same bytes (signoff's [[rebuilt]] holds the committed copies equal to them).

`--compare` holds each estimate of OUT/si_cell.estimates.json, which must be of the target given, against the
ngspice figure it predicts (the sign-off run is of the specification's target, so only that target is compared): the
sign-off run's figures (report.json's spec.ROW, the row's worst over its points) for settling, droop and supply
current, and a direct simulation of OUT/si_cell.spice (operating points at the nine points, and a .noise
analysis at each of the nine points) for the memory gm, the gate capacitance, the V(G) range and the noise of
the held current (the worst of the nine). It prints each pair with its ratio and marks a pair whose ratio is
outside 0.85-1.15 as a MISS; a figure that is missing is a MISS too. It exits 1 when any pair misses.

`size ref` is not built yet: it says so and exits 3.
"""

from __future__ import annotations

import argparse
import json
import math
import re
import sys
import tempfile
from pathlib import Path

import yaml

from hoard_bias import __version__, deckhead, files, gmid, limits, ngspice, provenance, repo, si_cell, xschem
from hoard_bias.kit import Kit
from hoard_bias.errors import HoardError, reason
from hoard_bias.units import cli, fraction

CELL = "si_cell"
TEMPLATE = "blocks/si_cell/template/si_cell.sch"
LIMITS = "signoff/si_cell.limits.toml"
CONFIG = "signoff/si_cell.toml"
BENCHES = "blocks/si_cell/benches"
REPORT = "build/signoff/si_cell/report.json"
TOLERANCE = si_cell.ESTIMATE_TOL   # each estimate within 15 % of the figure it predicts (architecture, section 3)
_TOKEN = re.compile(r"\b([WLM])_([A-Z][A-Z0-9]*)\b")
_TEMPLATE_NOTE = re.compile(r"^T \{template: [^}]*\}(.*)$", re.M)


GMID = "build/gmid"
OUT_ROOT = "build/size"      # each target's files in a folder of its own, named by the target


def add_arguments(p: argparse.ArgumentParser) -> None:
    p.description = (p.description or "") + (
        ". Default paths are the repository's (from any folder). The files are written to a folder named by "
        "the target, build/size/si_cell-RANGE-CLOCK-BANDpct, so that no target replaces another's; the "
        "committed cell is the specification's target's (make netlist).")
    p.add_argument("block", help="si-cell (ref: not built yet)")
    p.add_argument("--range", dest="range_", metavar="RANGE",
                   help=f"input range R with its suffix, such as 10u (A); the tool takes "
                        f"{si_cell._eng(si_cell.RANGE_MIN_A, 'A')} to {si_cell._eng(si_cell.RANGE_MAX_A, 'A')}")
    p.add_argument("--clock", metavar="CLOCK", help="clock frequency with its suffix, such as 1M (Hz)")
    p.add_argument("--settle", metavar="BAND",
                   help="settling band as a share of the range, with its %% sign, such as 0.1%%")
    p.add_argument("--out", metavar="FOLDER",
                   help=f"folder of the written files (default {OUT_ROOT}/si_cell-RANGE-CLOCK-BANDpct, "
                        f"such as {OUT_ROOT}/{si_cell.SPEC_TARGET.folder()})")
    p.add_argument("--gmid", metavar="FOLDER",
                   help=f"folder of the gm/ID tables (default {GMID}); when the tables are missing, "
                        f"hoard-bias gmid makes them there first")
    p.add_argument("--template", metavar="SCH", help=f"template schematic (default {TEMPLATE})")
    p.add_argument("--limits", metavar="TOML", help=f"the specification's limits (default {LIMITS})")
    p.add_argument("--config", metavar="TOML",
                   help=f"the block's sign-off file, for its own rows (default {CONFIG})")
    p.add_argument("--compare", action="store_true",
                   help="hold this target's estimates (OUT/si_cell.estimates.json, from an earlier run of the same "
                        "target) against their ngspice figures; it reads --out, --report and -j and ignores "
                        "--gmid, --template, --limits and --config")
    p.add_argument("--report", metavar="JSON",
                   help=f"the sign-off run's report.json, which only --compare reads (default {REPORT})")
    p.add_argument("-j", metavar="N", type=gmid.jobs_count,
                   help="ngspice runs at once, at least 1 (default: the cores this process may use)")


def not_built_part(args: argparse.Namespace) -> str | None:
    """'size ref' while the reference's sizing is not built (the command line says so and exits 3)."""
    return "size ref" if args.block == "ref" else None


def parse_target(args: argparse.Namespace) -> si_cell.Target:
    """The target of --range, --clock and --settle, all three needed, each read and checked."""
    missing = [o for o, v in (("--range", args.range_), ("--clock", args.clock), ("--settle", args.settle))
               if v is None]
    if missing:
        raise HoardError(f"{', '.join(missing)} {'is' if len(missing) == 1 else 'are'} needed "
                         f"(such as --range 10u --clock 1M --settle 0.1%)")
    target = si_cell.Target(cli(args.range_, "--range"), cli(args.clock, "--clock"),
                            fraction(args.settle, "--settle")).check()
    si_cell.timing(target)
    return target


def out_path(args: argparse.Namespace, target: si_cell.Target) -> Path:
    """--out as typed, else the target's own folder under the repository's build/size."""
    return repo.path(args.out, f"{OUT_ROOT}/{target.folder()}", "--out")


def run(args: argparse.Namespace, argv_text: str) -> int:
    if args.block != "si-cell":
        raise HoardError(f"unknown block '{args.block}' (known: si-cell; ref is not built yet)")
    n_jobs = args.j
    target = parse_target(args)
    if args.compare:
        return compare_main(args, target, n_jobs)
    template_path = repo.path(args.template, TEMPLATE, "--template", "file")
    try:
        template = template_path.read_text()
    except OSError as e:
        raise HoardError(f"template {template_path} can't be read ({reason(e)})") from None
    check_template(template, template_path)
    limits_path = repo.path(args.limits, LIMITS, "--limits", "file")
    lim = limits.read_all([limits_path, repo.path(args.config, CONFIG, "--config", "file")])
    si_cell.Budget.of(lim, target)        # a row the sizing needs, missing or garbled, stops it here
    gmid_dir = files.folder_path(str(repo.path(args.gmid, GMID, "--gmid")), "--gmid")
    # the output folder is made and written into now, before any simulation, and removed if the run fails
    with files.NewFolder(out_path(args, target), "--out") as out:
        names = {k: out / f"{CELL}.{k}" for k in ("sch", "spice", "yaml")}
        names["json"] = out / f"{CELL}.estimates.json"
        files.check_targets(list(names.values()))
        ensure_tables(gmid_dir, n_jobs)
        tables = si_cell.load_kit(gmid_dir)
        design = si_cell.size(target, tables, lim)
        # the cell at the specification's own target, to say which sizes this target moved (None when these
        # files refuse it: then the run says so in place of the comparison)
        base: si_cell.Design | str = design
        if not si_cell.is_spec(target):
            try:
                base = si_cell.size(si_cell.SPEC_TARGET, tables, lim)
            except HoardError as e:
                base = str(e)
        # the files name the template as the user typed it, or by its name in the repository
        template_name = args.template if args.template is not None else TEMPLATE
        sch = render_schematic(template, design, template_name)
        spice = netlist_text(sch, design, template_name)
        yaml_text = datasheet_yaml(design, lim, spice)
        est = estimates_json(design, tables, str(gmid_dir), args.limits or LIMITS)
        files.write_all({
            names["sch"]: lambda p: p.write_text(sch),
            names["spice"]: lambda p: p.write_text(spice),
            names["yaml"]: lambda p: p.write_text(yaml_text),
            names["json"]: lambda p: p.write_text(est),
        })
    print_table(design, base)
    for p in names.values():
        print(f"wrote {p}")
    return 0


# ------------------------------------------------------------------------------------------------------
# gm/ID tables
# ------------------------------------------------------------------------------------------------------
def tables_ok(folder: Path) -> str | None:
    """None when the tables are there on the full grid at -40, 27 and 85 C, else why not."""
    for dev in (si_cell.NMOS, si_cell.PMOS):
        for corner in si_cell.CORNERS:
            p = gmid.table_path(folder, dev, corner)
            try:
                with p.open() as f:
                    head = []
                    for ln in f:
                        head.append(ln)
                        if not ln.startswith("#") or len(head) > 40:
                            break
            except OSError:
                return f"no table {p}"
            if not head or head[-1].startswith("#"):
                return f"{p} is cut short"
            if head[-1].strip() != ",".join(c for c, _ in gmid.COLUMNS):
                return f"{p} has not the columns of this version ({', '.join(c for c, _ in gmid.COLUMNS)})"
            grid = [h for h in head if h.startswith("# grid ")]
            if not grid or not grid[0].startswith("# grid full:"):
                return f"{p} is not on the full grid"
            temps = grid[0].split("temp_c", 1)[-1].split()
            if any(t not in temps for t in ("-40", "27", "85")):
                return f"{p} lacks -40, 27 or 85 C"
    return None


def ensure_tables(folder: Path, n_jobs: int | None) -> None:
    why = tables_ok(folder)
    if why is None:
        return
    cmd = ("hoard-bias gmid --dev sg13_lv_nmos,sg13_lv_pmos --corners typ,slow,fast --temps -40,27,85 "
           f"--grid full --out {folder}")
    print(f"hoard-bias size: {why}; running `{cmd}` first", file=sys.stderr)
    gmid.build([si_cell.NMOS, si_cell.PMOS], list(si_cell.CORNERS), list(si_cell.TEMPS_C), gmid.GRIDS["full"],
               folder, n_jobs=n_jobs, command=cmd, option="--gmid")
    why = tables_ok(folder)
    if why is not None:
        raise HoardError(f"after running gmid: {why}")


# ------------------------------------------------------------------------------------------------------
# The sized schematic and its netlist
# ------------------------------------------------------------------------------------------------------
def check_template(text: str, path: Path) -> None:
    if not text.startswith("v {xschem version="):
        raise HoardError(f"template {path} is not an xschem schematic")
    if not _TOKEN.search(text):
        raise HoardError(f"template {path} names no size (W_..., L_..., M_...)")


def _um(v: float) -> str:
    return f"{v:g}u"


def render_schematic(template: str, design: si_cell.Design, template_name: str) -> str:
    """The template with each size name replaced by its value; every name must be one the sizing makes and
    every device the sizing makes must appear."""
    sizes = design.sizes
    used: set[str] = set()
    note = (f"GENERATED by {design.target.command()} from the template {template_name}: do not edit, "
            f"size again")
    template, n = _TEMPLATE_NOTE.subn(lambda m: "T {" + note + "}" + m.group(1), template)
    if n != 1:
        raise HoardError(f"template {template_name} needs one 'T {{template: ...}}' note, it has {n}")

    def fill(m: re.Match[str]) -> str:
        kind, dev = m.group(1), m.group(2)
        d = sizes.get(dev)
        if d is None:
            raise HoardError(f"template names {m.group(0)}, but the sizing makes no device {dev}")
        used.add(dev)
        if kind == "W":
            return _um(d.w_um)
        if kind == "L":
            return _um(d.l_um)
        if not isinstance(d, si_cell.Mos):
            raise HoardError(f"template names {m.group(0)}, but {dev} is a capacitor")
        return str(d.m)

    text = _TOKEN.sub(fill, template)
    lacking = sorted(set(sizes) - used)
    if lacking:
        raise HoardError(f"template has no size names for {', '.join(lacking)}")
    return text.replace("J_UA", f"{design.currents.j * 1e6:g}").replace("IBIAS_UA", f"{design.currents.ib * 1e6:g}")


def netlist_header(design: si_cell.Design, template_name: str) -> str:
    return (
        "* GENERATED -- do not edit. Netlist of the sized schematic that\n"
        f"*   {design.target.command()}\n"
        f"* writes (OUT/si_cell.sch, from the template {template_name}), made by\n"
        f"*   {xschem.COMMAND}\n"
        "* with xschem's sch_path comment line dropped (design review DR7). `make netlist` copies the\n"
        "* schematic and this netlist of the specification's target from build/size/ to blocks/si_cell/.\n"
    )


def netlist_text(sch: str, design: si_cell.Design, template_name: str) -> str:
    with tempfile.TemporaryDirectory(prefix="hoard-size-") as tmp:
        p = Path(tmp) / f"{CELL}.sch"
        p.write_text(sch)
        body = xschem.netlist(p, CELL)
    return netlist_header(design, template_name) + body


# ------------------------------------------------------------------------------------------------------
# CACE datasheet
# ------------------------------------------------------------------------------------------------------
def _ports(spice: str) -> list[str]:
    m = re.search(rf"^\.subckt {CELL} (.*)$", spice, re.M)
    if not m:
        raise HoardError(f"the netlist has no .subckt {CELL} line")
    return m.group(1).split()


PORT_ABOUT = {
    "in": ("input current while sampling (phi1)", "input", "signal"),
    "out": ("held output current (phi2)", "output", "signal"),
    "phi1": ("input switch, NMOS half (sampling phase)", "input", "digital"),
    "phi1b": ("input switch, PMOS half (complement of phi1)", "input", "digital"),
    "phi2": ("output switch, NMOS half (hold phase)", "input", "digital"),
    "ibias": ("bias current input", "input", "signal"),
    "vdd": ("supply, 1.2 V", "inout", "power"),
    "vss": ("ground, substrate tie", "inout", "ground"),
    "phi2b": ("output switch, PMOS half (complement of phi2)", "input", "digital"),
    "phimb": ("Miller amplifier enable, active low", "input", "digital"),
    "phi1a": ("S1, advanced sampling phase", "input", "digital"),
    "phi1ab": ("S1's dummy, complement of phi1a", "input", "digital"),
}


def bench_deck(bench: str) -> Path:
    return Path(BENCHES) / f"{bench}.sp"


def datasheet_yaml(design: si_cell.Design, lim: limits.Limits, spice: str) -> str:
    """CACE datasheet, format 5.2: one parameter per bench, one spec entry per row that signoff judges (the
    specification's rows and the block's own), each limit the row's at the design's target (design.limits: at
    the specification's target the locked value itself). A parameter names the sign-off deck of its bench,
    blocks/si_cell/benches/BENCH.sp; a bench that is not built is named by no file and marked `status: skip`,
    CACE's mark for a parameter that was not evaluated. CACE's own xschem testbenches come with `check`."""
    corners = [c.name for c in lim.corners]
    if not corners:
        raise HoardError(f"limits: {', '.join(lim.paths)} has no [[corner]]")
    params: dict = {}
    for row in lim.rows.values():
        name, bench, result = row.name, row.bench, row.result
        here = design.limits.get(name)
        if here is None:
            raise HoardError(f"the sizing has no limits for the row '{name}'")
        spec: dict = {"display": name, "description": row.about or name, "unit": row.unit,
                      "source": row.source}
        for bound, cace in ((here.lo, "minimum"), (here.hi, "maximum")):
            if bound is not None:
                spec[cace] = {"value": bound, "fail": not row.stretch}
        if here.factor != 1.0:
            spec["scaled"] = (f"the locked {row.text()} times {here.scale} = {here.factor:.6g}, rounded inward")
        key = f"{result}_{name}" if row.statistic else result
        if bench == CELL:
            p = params.setdefault("area", {"description": "layout area", "tool": {"magic_area": None},
                                           "spec": {}})
            p["spec"]["area"] = spec
            continue
        temps = [int(t) if float(t).is_integer() else t for t in row.temps] or [27]
        deck = bench_deck(bench)
        if repo.here(str(deck)).is_file():
            entry = {"description": f"bench {bench}: {deck}, as signoff runs it",
                     "tool": {"ngspice": {"template": str(deck), "format": "ascii", "suffix": ".data",
                                          "variables": []}}}
        else:
            entry = {"description": f"bench {bench}: not built ({deck} does not exist; signoff/pending)",
                     "status": "skip"}
        p = params.setdefault(bench, {**entry,
                                      "conditions": {"corner": {"enumerate": row.corners and list(row.corners)
                                                                or corners},
                                                     "temperature": {"enumerate": temps}},
                                      "spec": {}})
        if "tool" in p and key not in p["tool"]["ngspice"]["variables"]:
            p["tool"]["ngspice"]["variables"].append(key)
        if row.samples:
            p["conditions"]["mismatch_samples"] = {"typical": row.samples}
            spec["description"] += f" ({row.statistic} over {row.samples} mismatch samples)"
        p["spec"][key] = spec
    pins = {}
    for port in _ports(spice):
        about, direction, kind = PORT_ABOUT.get(port, (port, "inout", "signal"))
        pins[port] = {"description": about, "direction": direction, "type": kind}
    sheet = {
        "name": CELL,
        "description": "second-generation switched-current memory cell (regulated cascode, dummy switch, "
                       "Miller amplifier), sized by hoard-bias",
        "PDK": "ihp-sg13g2",
        "cace_format": 5.2,
        "authorship": {"designer": f"hoard-bias {__version__} ({design.target.command()})",
                       "license": "Apache 2.0"},
        "paths": {"root": "..", "schematic": "blocks/si_cell", "netlist": "build", "layout": "build/gds",
                  "documentation": "docs/si_cell"},
        "pins": pins,
        "default_conditions": {
            "vdd": {"description": "supply", "unit": "V", "typical": si_cell.VDD_V},
            "ibias": {"description": "bias current into ibias", "unit": "uA",
                      "typical": round(design.currents.ib * 1e6, 6)},
            "clock": {"description": "clock", "unit": "MHz", "typical": round(design.target.clock_hz / 1e6, 6)},
            "range": {"description": "input range R (the input is within +-R)", "unit": "uA",
                      "typical": round(design.target.range_a * 1e6, 6)},
            "settle": {"description": "settling band as a share of R", "unit": "%",
                       "typical": round(design.target.settle_frac * 100, 6)},
            "corner": {"description": "process corner", "enumerate": corners},
            "temperature": {"description": "temperature", "unit": "C", "typical": 27},
        },
        "parameters": params,
    }
    scaled = not si_cell.is_spec(design.target)
    head = (f"# GENERATED by {design.target.command()} (hoard_bias/size.py): do not edit.\n"
            f"# One spec entry for every row that signoff judges, read from {' and '.join(lim.paths)} (each entry's "
            f"source); a stretch row has fail: false.\n"
            + ("# This target is not the specification's (10 uA, 1 MHz, 0.1 %): each limit is the locked one "
               "scaled as its entry's 'scaled' says (hoard-bias: architecture, section 3, Targets).\n" if scaled
               else "# At the specification's own target every limit is the locked one, copied.\n")
            + "# A parameter names the sign-off deck of its bench; one whose bench is not built has status: skip.\n"
            "# CACE's own xschem testbenches (blocks/si_cell/cace/) come with `hoard-bias check` (signoff/pending).\n")
    return head + yaml.safe_dump(sheet, sort_keys=False, default_flow_style=False)


# ------------------------------------------------------------------------------------------------------
# Estimates file and table
# ------------------------------------------------------------------------------------------------------
def _table_run(tables: Kit) -> str:
    t = tables.t(si_cell.NMOS, "typ")
    runs = [h for h in t.header if h.startswith("# run: ")]
    return runs[0][len("# run: "):] if runs else "(no run line)"


def estimates_json(design: si_cell.Design, tables: Kit, gmid_text: str, limits_text: str) -> str:
    sizes = {}
    for k, d in design.sizes.items():
        if isinstance(d, si_cell.Mos):
            sizes[k] = {"model": d.model, "w_um": d.w_um, "l_um": d.l_um, "m": d.m}
        else:
            sizes[k] = {"model": "cap_cmim", "w_um": d.w_um, "l_um": d.l_um}
        sizes[k]["rule"] = si_cell.RULES.get(k, "")
        if k in design.computed_w_um:
            sizes[k]["w_computed_um"] = design.computed_w_um[k]
    doc = {
        "generated_by": design.target.command(),
        "tool": f"hoard-bias {__version__} at commit {provenance.commit(['hoard_bias'])}",
        "gmid_tables": f"{gmid_text} ({_table_run(tables)})",
        "limits": limits_text,
        "target": {"range_a": design.target.range_a, "clock_hz": design.target.clock_hz,
                   "settle_frac": design.target.settle_frac},
        "currents_a": {"j": design.currents.j, "ibias": design.currents.ib, "cascode_gate_leg": design.currents.cn},
        "sizes": sizes,
        "constraints": [{"name": c[0], "where": c[1], "value": c[2], "limit": c[3], "unit": c[4],
                         "kind": "at least" if c[0].startswith("headroom") else "at most",
                         "state": si_cell.state(c)}
                        for c in design.constraints],
        "ch_side_um": design.ch_side_um, "ch_set_by": list(design.set_by),
        "drawn_at_series_end": {k: {"computed_um": w, "drawn_um": d} for k, (w, d) in design.clamps.items()},
        "limits_at_target": {k: {"unit": r.unit, "locked_min": r.locked_lo, "locked_max": r.locked_hi,
                                 "scaled_by": r.scale, "factor": r.factor, "min": r.lo, "max": r.hi,
                                 "stretch": r.stretch} for k, r in design.limits.items()},
        "estimates": {e.name: {"value": e.value, "unit": e.unit, "where": e.where, "predicts": e.predicts,
                               "about": e.about} for e in design.estimates.values()},
    }
    return json.dumps(doc, indent=1) + "\n"


def _size_text(d) -> str:
    return f"{d.w_um:g}/{d.l_um:g} (m={d.m})" if isinstance(d, si_cell.Mos) else f"{d.w_um:g} x {d.l_um:g} um"


def target_lines(design: si_cell.Design, base: si_cell.Design | str) -> list[str]:
    """What each quantity of the target did: the currents and widths (range), the phases and the limits in time
    (clock), the band (settle); the scale of the limits; what set C_H; the devices that differ from the cell at
    the specification's target."""
    t, tim, cur = design.target, design.timing, design.currents
    r = si_cell.scale_ratios(t)
    cons = {c[0]: c for c in design.constraints}
    st, dr = cons["settling"], cons["droop"]
    own = si_cell.is_spec(t)
    out = [f"target: range {si_cell._eng(t.range_a, 'A')}, clock {si_cell._eng(t.clock_hz, 'Hz')}, settle "
           f"{t.settle_frac * 100:g} % "
           + ("(the specification's own target: every limit is its locked value)" if own else
              "(the specification's rows are written for 10 uA, 1 MHz and 0.1 %: each limit below is scaled to "
              "this target)"),
           f"  range:  J = {cur.j * 1e6:g} uA (2 R) and ibias = {cur.ib * 1e6:g} uA (R / 2) set every gm/ID width; "
           f"limits in current x R / 10 uA = {r['R']:g}",
           f"  clock:  S1 opens {tim.s1_open_s * 1e9:.4g} ns into the {tim.period_s * 1e9:.4g} ns period, A2 is on "
           f"{tim.a2_on_s * 1e9:.3g}-{tim.a2_off_s * 1e9:.4g} ns, the hold is {tim.hold_s * 1e9:.4g} ns: settling "
           f"{si_cell._fmt(st[2], 's')} against {si_cell._fmt(st[3], 's')} (the settling row x 1 MHz / f = "
           f"{r['T']:g}, at most S1's opening), droop over the hold {si_cell._fmt(dr[2], 'A', dr[3])} against "
           f"{si_cell._fmt(dr[3], 'A')}, A2's share of the supply current",
           f"  settle: a band of {si_cell._fmt(t.band_a, 'A')} for the settling estimate; droop, step and pattern "
           f"limits x s / 0.1 % = {r['S']:g}"]
    side = design.ch_side_um
    rule = cons[si_cell.KTC_RULE]
    set_by = ", ".join(design.set_by) if design.set_by else f"the smallest side drawn, {si_cell.CH_SIDE_MIN_UM} um"
    out.append(f"C_H = {side} x {side} um: the smallest square that meets droop ({si_cell._fmt(dr[2], 'A', dr[3])} against "
               f"{si_cell._fmt(dr[3], 'A', dr[3])}) and the kT/C rule ({si_cell._fmt(rule[2], 'A', dr[3])} against "
               f"{si_cell._fmt(rule[3], 'A', dr[3])}); set by {set_by}")
    if design.clamps:
        out.append("drawn at an end of the width series (the constraints are checked with these): " + ", ".join(
            f"X{d} {drawn:g} um where its rule gives {w:.3g} um" for d, (w, drawn) in design.clamps.items()))
    if isinstance(base, str):
        out.append(f"the cell at the specification's target (10 uA, 1 MHz, 0.1 %) is refused with these files, so "
                   f"nothing is compared with it: {base}")
    elif not own:
        moved = [f"X{k} {_size_text(base.sizes[k])} -> {_size_text(v)}" for k, v in design.sizes.items()
                 if base.sizes.get(k) != v]
        if moved:
            out.append("against the cell at the specification's target (10 uA, 1 MHz, 0.1 %), this target moved: "
                       + ", ".join(moved))
        else:
            out.append("against the cell at the specification's target (10 uA, 1 MHz, 0.1 %): the same devices; "
                       "this target moves no constraint that sets a size past its bound (the estimates and limits "
                       "above are this target's)")
    return out


def print_table(design: si_cell.Design, base: si_cell.Design | str) -> None:
    print(f"si_cell sized for {design.target.command()}")
    for ln in target_lines(design, base):
        print(ln)
    print(f"J = {design.currents.j * 1e6:g} uA, ibias = {design.currents.ib * 1e6:g} uA, "
          f"C_H = {design.sizes['CH'].w_um:g} x {design.sizes['CH'].l_um:g} um")
    print()
    print("device  rule                                           computed W   drawn W/L (m)")
    for k, d in design.sizes.items():
        c = design.computed_w_um.get(k)
        print(f"X{k:6s} {si_cell.RULES.get(k, ''):46s} {'' if c is None else f'{c:.3g} um':>10s}   {_size_text(d)}")
    print()
    print("constraint                         worst at          value        bound         state")
    for c in design.constraints:
        n, w, v, lim, u = c
        bound = ('>= ' if n.startswith('headroom') else '<= ') + si_cell._fmt(lim, u)
        st = si_cell.state(c)
        if n == si_cell.KTC_RULE:
            st = "met (a rule of C_H, not the noise row)" if st == "met" else st
        print(f"{n:34s} {w:17s} {si_cell._fmt(v, u, lim):>12s} {bound:>12s}   {st}")
    key = "M1 (may be linear)"
    lo = min(design.points, key=lambda p: p.margins[key])
    hi = max(design.points, key=lambda p: p.margins[key])
    print(f"M1 at J + R, V(D) - V_dsat (not a constraint: the regulated cascode holds V(D) when M1 is linear): "
          f"{lo.margins[key] * 1e3:.0f} mV at {lo.where} to {hi.margins[key] * 1e3:.0f} mV at {hi.where}")
    print()
    print("limits at this target (row: locked, scaled by, here)")
    for name, r in design.limits.items():
        def txt(lo_, hi_):
            if lo_ is not None and hi_ is not None:
                return f"{lo_:g} .. {hi_:g}"
            return f"<= {hi_:g}" if hi_ is not None else f">= {lo_:g}"
        how = "not scaled" if r.scale == "none" else f"x {r.scale} = {r.factor:.4g}"
        print(f"  {name:14s} {txt(r.locked_lo, r.locked_hi):>14s} {r.unit:16s} {how:34s} {txt(r.lo, r.hi)}"
              f"{'  (stretch)' if r.stretch else ''}")
    print()
    print("hand estimate   value            where                              predicts")
    for e in design.estimates.values():
        print(f"{e.name:15s} {e.value:9.4g} {e.unit:6s} {e.where:34s} {e.predicts}")


# ------------------------------------------------------------------------------------------------------
# --compare
# ------------------------------------------------------------------------------------------------------
def compare_pair(estimate: float, figure: float | None, tol: float = TOLERANCE) -> tuple[float | None, bool]:
    """(ratio estimate / figure, missed). A missing figure, a zero figure or a ratio outside 1 +- tol
    (or of the other sign) is a miss."""
    if figure is None or not math.isfinite(figure) or figure == 0:
        return None, True
    ratio = estimate / figure
    return ratio, not (1 - tol <= ratio <= 1 + tol)


def read_estimates(path: Path) -> dict[str, dict]:
    try:
        doc = json.loads(path.read_text())
    except OSError as e:
        raise HoardError(f"{path} can't be read ({reason(e)}): run hoard-bias size si-cell first") from None
    except json.JSONDecodeError as e:
        raise HoardError(f"{path} is not JSON ({e.msg}, line {e.lineno})") from None
    est = doc.get("estimates") if isinstance(doc, dict) else None
    if not isinstance(est, dict) or not est:
        raise HoardError(f"{path} holds no estimates")
    for k, v in est.items():
        if not isinstance(v, dict) or not isinstance(v.get("value"), (int, float)) or "predicts" not in v:
            raise HoardError(f"{path}: estimate {k} has no value or predicts")
    return est


def signoff_figures(report: Path) -> dict[str, float]:
    """{row: figure} of the sign-off run: report.json's spec.ROW figures, each the row's worst over its points
    as signoff picked it. A report that is missing, not JSON or without figures is an error."""
    try:
        doc = json.loads(report.read_text())
    except OSError as e:
        raise HoardError(f"no sign-off report {report} ({reason(e)}): run signoff run signoff/si_cell.toml "
                         f"first") from None
    except json.JSONDecodeError as e:
        raise HoardError(f"{report} is not JSON ({e.msg}, line {e.lineno})") from None
    figs = doc.get("figures") if isinstance(doc, dict) else None
    if not isinstance(figs, dict):
        raise HoardError(f"{report} holds no figures")
    out = {}
    for k, v in figs.items():
        if k.startswith("spec."):
            if not isinstance(v, (int, float)) or not math.isfinite(v):
                raise HoardError(f"{report}: figure {k} = {v!r} is not a number")
            out[k[5:]] = float(v)
    if not out:
        raise HoardError(f"{report} holds no spec figures: the run's spec check did not run")
    return out


def compare_rows(est: dict[str, dict], signoff: dict[str, float],
                 op: dict[str, float]) -> list[tuple[str, float, str, float | None, str, float | None, bool]]:
    """(name, estimate, unit, figure, figure's source, ratio, missed) for each estimate."""
    rows = []
    for name, e in est.items():
        src = e["predicts"]
        if src.startswith("op:"):
            fig = op.get(src[3:])
        elif src.startswith("spec:"):
            fig = signoff.get(src[5:])
        else:
            raise HoardError(f"estimate {name}: unknown source '{src}'")
        ratio, miss = compare_pair(float(e["value"]), fig)
        rows.append((name, float(e["value"]), e.get("unit", ""), fig, src, ratio, miss))
    return rows


OP_TAGS = {"gm_m1_us", "c_g_ff", "vg"}   # each 'pt' line's figures


def op_deck(corner: str, netlist: Path) -> str:
    """An operating point of the cell sampling (phi1 state, the Miller amplifier off) at -40, 27 and 85 C and
    i_in = -R, 0, +R, and of a holding copy whose G is forced to the sampled V(G) for the gate capacitance:
    the part of docs/si_cell/op/cell_op.inc that the estimates need. At each temperature it adds a .noise
    analysis of the sampling cell at i_in = 0: the rms noise of V(G) from 1 kHz to 100 GHz (the band of
    hoard_bias/si_cell.py NOISE_BAND_HZ), which S1 samples when it opens, times M1's gm is the noise of the held
    current that the noise estimate predicts."""
    f_lo, f_hi = si_cell.NOISE_BAND_HZ
    noise = f"""  alter iin dc = 0
  op
  set gm_now = $&@n.xa.xm1.nsg13_lv_nmos[gm]
  noise v(xa.g) iin dec 20 {f_lo:g} {f_hi:g}
* the current plot is now the integrated noise (its number follows the op plots: not noise2)
  let vg_noise_uv = onoise_total * 1e6
  let held_na = onoise_total * $gm_now * 1e9
  echo "nz {corner} $t 0 vg_noise_uv=$&vg_noise_uv held_na=$&held_na" >> op.txt
"""
    # ngspice runs no .noise with KLU: the decks ask for Sparse (hoard_bias/deckhead.py)
    head = deckhead.text(f"hoard-bias size --compare: si_cell operating points at {corner}", corner,
                         solver="sparse")
    return f"""{head}.include {netlist.name}
.param iin=0
vp1 p1 0 1.2
vp0 p0 0 0
vdda vdda 0 1.2
iba vdda iba IBIAS
iin 0 ina dc 0 ac 1
voa oa 0 0.5
xa ina oa p1 p0 p0 iba vdda 0 p1 p1 p1 p0 si_cell
vddh vddh 0 1.2
ibh vddh ibh IBIAS
vinh inh 0 0.5
voh oh 0 0.5
xh inh oh p0 p1 p0 ibh vddh 0 p1 p1 p0 p1 si_cell
eh xh.g 0 xa.g 0 1
.control
foreach t -40 27 85
  option temp=$t
  foreach i -RANGE 0 RANGE
    alter iin dc = $i
    op
    let gm_m1_us = @n.xa.xm1.nsg13_lv_nmos[gm] * 1e6
    let vg = v(xa.g)
    let c_h = @c.xh.xch.c1[capacitance]
    let c_m = @c.xh.xcm.c1[capacitance]
    let cg1 = @n.xh.xm1.nsg13_lv_nmos[cgg] + @n.xh.xm1.nsg13_lv_nmos[cgsol] + @n.xh.xm1.nsg13_lv_nmos[cgdol]
    let cgm = @n.xh.xmm1.nsg13_lv_nmos[cgg] + @n.xh.xmm1.nsg13_lv_nmos[cgsol] + @n.xh.xmm1.nsg13_lv_nmos[cgdol]
    let c_g_ff = (c_h + c_m + cg1 + cgm) * 1e15
    echo "pt {corner} $t $i gm_m1_us=$&gm_m1_us c_g_ff=$&c_g_ff vg=$&vg" >> op.txt
    destroy all
  end
{noise}  destroy all
end
.endc
.end
"""


NOISE_TAGS = {"vg_noise_uv", "held_na"}


def parse_op(text: str, corner: str) -> tuple[list[tuple[float, float, dict[str, float]]], dict[float, dict[str, float]]]:
    """Lines 'pt CORNER TEMP IIN name=value ...' -> [(temp, iin, {name: value})], nine of them, and the lines
    'nz CORNER TEMP 0 vg_noise_uv=... held_na=...' of the noise analyses -> {temp: {name: value}}, one at each
    of -40, 27 and 85 C; a garbled, missing or extra line is an error."""
    out = []
    noise: dict[float, dict[str, float]] = {}
    for ln in text.splitlines():
        if not ln.strip():
            continue
        f = ln.split()
        if f[:1] == ["nz"]:
            if len(f) < 4 or f[1] != corner or f[3] != "0" or not all("=" in x for x in f[4:]):
                raise HoardError(f"noise output: line '{ln.strip()}' is not 'nz {corner} T 0 name=value ...'")
            try:
                temp = float(f[2])
                vals = {k: float(v) for k, v in (x.split("=", 1) for x in f[4:])}
            except ValueError:
                raise HoardError(f"noise output: line '{ln.strip()}' holds a field that is not a number") from None
            if set(vals) != NOISE_TAGS or not all(math.isfinite(v) and v > 0 for v in vals.values()):
                raise HoardError(f"noise output: line '{ln.strip()}' lacks a figure")
            if temp in noise:
                raise HoardError(f"noise output at {corner}: two lines at {temp:g} C")
            noise[temp] = vals
            continue
        if len(f) < 4 or f[0] != "pt" or f[1] != corner or not all("=" in x for x in f[4:]):
            raise HoardError(f"operating point output: line '{ln.strip()}' is not 'pt {corner} T I name=value ...'")
        try:
            vals = {k: float(v) for k, v in (x.split("=", 1) for x in f[4:])}
            temp, iin = float(f[2]), float(f[3])
        except ValueError:
            raise HoardError(f"operating point output: line '{ln.strip()}' holds a field that is not a number") from None
        if set(vals) != OP_TAGS or not all(math.isfinite(v) for v in vals.values()):
            raise HoardError(f"operating point output: line '{ln.strip()}' lacks a figure")
        out.append((temp, iin, vals))
    if len(out) != 9:
        raise HoardError(f"operating point output at {corner}: {len(out)} points, expected 9")
    want = set(si_cell.TEMPS_C)
    if set(noise) != want:
        raise HoardError(f"noise output at {corner}: lines at {', '.join(f'{t:g}' for t in sorted(noise)) or 'no'} "
                         f"C, expected one at each of -40, 27 and 85 C")
    return out, noise


def op_figures(netlist: Path, work: Path, range_a: float, ibias_a: float, n_jobs: int | None) -> dict[str, float]:
    """gm and C_G at typ, 27 C, i_in = 0, V(G)'s least and greatest over the nine points and three inputs, and
    the held current's noise from the .noise analysis at typ, 27 C."""
    try:
        text = netlist.read_text()
    except OSError as e:
        raise HoardError(f"{e.filename} can't be read ({reason(e)})") from None
    jobs = []
    for corner in si_cell.CORNERS:
        deck = (op_deck(corner, netlist)
                .replace("IBIAS", f"{ibias_a:g}").replace("-RANGE", f"{-range_a:g}")
                .replace("RANGE", f"{range_a:g}"))
        jobs.append(ngspice.Job(corner, deck.replace(f".include {netlist.name}", ".include si_cell.spice"),
                                ("op.txt",), corner))
    # the runner writes only the deck into a run folder: the netlist goes into the deck in place of its include
    inline = [ngspice.Job(j.name, j.deck.replace(".include si_cell.spice", text), j.outputs, j.label)
              for j in jobs]
    folders = ngspice.run_jobs(inline, work, n_jobs=n_jobs)
    parsed = {c: parse_op((folders[c] / "op.txt").read_text(), c) for c in si_cell.CORNERS}
    pts = {c: p[0] for c, p in parsed.items()}
    nominal = [v for t, i, v in pts["typ"] if t == 27 and i == 0]
    if len(nominal) != 1:
        raise HoardError("operating point output: no typ, 27 C, i_in = 0 point")
    vg = [v["vg"] for c in pts.values() for _, _, v in c]
    noise = [(v["held_na"], c, t, v["vg_noise_uv"]) for c, p in parsed.items() for t, v in p[1].items()]
    worst = max(noise)
    typ27 = parsed["typ"][1][27.0]
    return {"gm_m1_us": nominal[0]["gm_m1_us"], "c_g_ff": nominal[0]["c_g_ff"], "vg_min": min(vg),
            "vg_max": max(vg), "noise_held_na": worst[0],
            "noise_held_na_typ27": typ27["held_na"], "vg_noise_uv": typ27["vg_noise_uv"]}


def compare_main(args: argparse.Namespace, target: si_cell.Target, n_jobs: int | None) -> int:
    """--compare at the target of --range, --clock and --settle: its own estimates (OUT/si_cell.estimates.json,
    OUT the target's folder unless --out names one), which must be of that target, against the sign-off run,
    which is of the specification's target."""
    if not si_cell.is_spec(target):
        raise HoardError(f"--compare: the sign-off run is of the specification's target "
                         f"({si_cell.SPEC_TARGET.command()}), so the estimates of {target.command()} have no "
                         f"figures to be held against")
    out = out_path(args, target)
    est_path = out / f"{CELL}.estimates.json"
    if not est_path.is_file():
        raise HoardError(f"--compare: no estimates of {target.command()} in {est_path}: size the target first "
                         f"(`{target.command()}`), or run `make signoff-si_cell`, which sizes it and signs it off")
    est = read_estimates(est_path)
    try:
        doc = json.loads(est_path.read_text())
        range_a, ibias_a = float(doc["target"]["range_a"]), float(doc["currents_a"]["ibias"])
        got = si_cell.Target(range_a, float(doc["target"]["clock_hz"]), float(doc["target"]["settle_frac"]))
    except (KeyError, TypeError, ValueError):
        raise HoardError(f"{est_path}: no target range, clock, band or ibias") from None
    if got.command() != target.command():
        raise HoardError(f"--compare: {est_path} holds the estimates of {got.command()}, not of "
                         f"{target.command()}: size this target first, or name its folder with --out")
    report = repo.path(args.report, REPORT, "--report", "file")
    signoff = signoff_figures(report)
    op = op_figures(out / f"{CELL}.spice", out / "size_compare", range_a, ibias_a, n_jobs)
    rows = compare_rows(est, signoff, op)
    print(f"Estimates of {est_path} ({doc.get('generated_by', '?')}; gm/ID tables {doc.get('gmid_tables', '?')}) "
          f"against ngspice: spec:ROW is the sign-off run's figure ({report}, the row's worst of its nine "
          f"points as signoff reports it), op:NAME an operating point of {out / (CELL + '.spice')} (run folders {out / 'size_compare'}).")
    print()
    print("| estimate | hand | unit | ngspice | ratio | within 15 % | ngspice figure |")
    print("|---|---:|---|---:|---:|---|---|")
    misses = 0
    for name, value, unit, fig, where, ratio, miss in rows:
        misses += miss
        f = "missing" if fig is None else f"{fig:.4g}"
        r = "-" if ratio is None else f"{ratio:.3f}"
        print(f"| {name} | {value:.4g} | {unit} | {f} | {r} | {'MISS' if miss else 'yes'} | {where} |")
    print()
    print(f"{misses} of {len(rows)} estimates miss 15 %." if misses else f"All {len(rows)} estimates are within 15 %.")
    return 1 if misses else 0
