"""Operating points of ref at the nine points of its specification, for docs/ref/design-notes.md.

    PDK_ROOT=/opt/pdk python3 blocks/ref/probes/op_points.py [-j N] > build/ref/op_points.md

Runs ngspice on the committed netlist (blocks/ref/ref.spice) with the benches' core.inc and common.inc (mid code
16, outputs at the middle of their range), one deck per point, each with the project's deck head
(hoard_bias/deckhead.py, its .option line replaced by signoff/ref.toml's [spice] options). The PTAT and CTAT
currents are read by 0 V sources put in series with R1 and R2a in a copy of the netlist. Prints Markdown tables:
the core (V_BE, Delta V_BE, currents, PTAT share), the op-amp and its loop (offset, tail, gain, unity-gain
frequency, phase margin; loop broken at the op-amp's b input by a 0 V / 1 V AC source), headroom margins
(V_SD - V_dsat, PSP's vdss, of each stacked device), the trim's span and step (codes 0, 13, 31), and the
supply current by branch at each point. A deck that ngspice fails or a value it does not print stops the script
with one line (exit 1).
"""

from __future__ import annotations

import argparse
import concurrent.futures as cf
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from hoard_bias import deckhead  # noqa: E402

POINTS = [(c, t) for c in ("typ", "slow", "fast") for t in (-40, 27, 85)]
BENCH = ROOT / "blocks" / "ref" / "benches"
DEV = {  # device: its PSP instance, for ids, vds and vdss
    "XP1": "n.xref.xp1.nsg13_lv_pmos", "XP1C": "n.xref.xp1c.nsg13_lv_pmos",
    "XPF": "n.xref.xpf.nsg13_lv_pmos", "XPFC": "n.xref.xpfc.nsg13_lv_pmos",
    "XNS": "n.xref.xns.nsg13_lv_nmos", "XNSC": "n.xref.xnsc.nsg13_lv_nmos",
    "XNF": "n.xref.xnf.nsg13_lv_nmos", "XNFC": "n.xref.xnfc.nsg13_lv_nmos",
    "XPO": "n.xref.xpo.nsg13_lv_pmos", "XPOC": "n.xref.xpoc.nsg13_lv_pmos",
    "XPR1": "n.xref.xpr1.nsg13_lv_pmos", "XPR1C": "n.xref.xpr1c.nsg13_lv_pmos",
    "XNI1": "n.xref.xni1.nsg13_lv_nmos", "XNT": "n.xref.xnt.nsg13_lv_nmos", "XPL2": "n.xref.xpl2.nsg13_lv_pmos",
    "XPB": "n.xref.xpb.nsg13_lv_pmos", "XPCN": "n.xref.xpcn.nsg13_lv_pmos", "XDT": "n.xref.xdt.nsg13_lv_pmos",
    "XPSD": "n.xref.xpsd.nsg13_lv_pmos", "XPSM": "n.xref.xpsm.nsg13_lv_pmos",
    "XNCB": "n.xref.xncb.nsg13_lv_nmos", "XNCB2": "n.xref.xncb2.nsg13_lv_nmos", "XNTL": "n.xref.xntl.nsg13_lv_nmos",
    **{f"XPT{k}": f"n.xref.xpt{k}.nsg13_lv_pmos" for k in range(5)},
}
NODES = ("a", "b", "c", "vgp", "vcp", "vcp2", "vcn", "s", "dmp", "o", "ot", "o1", "nsu", "pr1", "po")


def probe_netlist(tmp: Path) -> Path:
    """The committed netlist with 0 V sources in series with R1 (vpr1, b -> R1) and R2a (vpr2, a -> R2a)."""
    text = (ROOT / "blocks" / "ref" / "ref.spice").read_text()
    text, n1 = re.subn(r"^(XR1_1) b ", r"\1 b_r1 ", text, flags=re.M)
    text, n2 = re.subn(r"^(XR2a_1) a ", r"\1 a_r2 ", text, flags=re.M)
    if (n1, n2) != (1, 1):
        raise SystemExit("op_points: the netlist's R1 or R2a first segment is not where the probe expects it")
    text = text.replace("\n.ends", "\nvpr1 b b_r1 0\nvpr2 a a_r2 0\n.ends", 1)
    out = tmp / "ref_probe.spice"
    out.write_text(text)
    return out


def options() -> str:
    """signoff/ref.toml's [spice] options: the probe runs at the sign-off's accuracy and with its helps."""
    with open(ROOT / "signoff" / "ref.toml", "rb") as f:
        return tomllib.load(f)["spice"]["options"]


def deck(corner: str, temp: int, netlist: Path, body: str, title: str) -> str:
    head = [f".option {options()}" if ln.startswith(".option") else ln
            for ln in deckhead.head(title, corner, temp, solver="sparse")]
    return "\n".join([*head, f".include {netlist}",
                      f".include {BENCH / 'common.inc'}", body, ".end", ""])


def run(text: str, tmp: Path, name: str) -> dict[str, float]:
    d = tmp / name
    d.mkdir()
    (d / "run.sp").write_text(text)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (d / ".spiceinit").write_text(spiceinit.read_text())
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, env=env, capture_output=True, text=True, timeout=600)
    vals = {}
    for ln in r.stdout.splitlines():
        m = re.match(r"^(\w+) = ([-+0-9.eE]+)$", ln.strip())
        if m:
            vals[m.group(1)] = float(m.group(2))
    if r.returncode != 0 or not vals:
        raise SystemExit(f"op_points: ngspice failed on {name} (exit {r.returncode})")
    return vals


def op_body() -> str:
    lines = [".control", "set num_threads=1", "op"]
    lines += [f"let n_{n} = v(xref.{n})" for n in NODES]
    lines += [f"echo \"n_{n} = $&n_{n}\"" for n in NODES]
    for k, p in DEV.items():
        for q in ("ids", "vds", "vdss"):
            v = f"{k.lower()}_{q}"
            lines += [f"let {v} = @{p}[{q}]", f"echo \"{v} = $&{v}\""]
    lines += ["let iptat = i(v.xref.vpr1)", "let ictat = i(v.xref.vpr2)", "let idd = -i(vsup)", "let iref = i(vl1)",
              "let iref2 = i(vl2)", "let iref4 = i(vl4)"]
    lines += [f"echo \"{x} = $&{x}\"" for x in ("iptat", "ictat", "idd", "iref", "iref2", "iref4")]
    lines += [".endc"]
    return "\n".join(lines)


def trim_body() -> str:
    lines = [".control", "set num_threads=1"]
    for code in (0, 13, 16, 31):
        lines += [f"alterparam code = {code}", "reset", "op", "let x = i(vl1)", f"echo \"iref_{code} = $&x\""]
    return "\n".join([*lines, ".endc"])


def ac_body() -> str:
    # the loop broken at XNI1's gate: vinj (0 V, AC 1) between b and the gate, in a copy of the netlist
    return "\n".join([".control", "set num_threads=1", "op", "ac dec 20 1 1g",
                      "let t = -(v(xref.b) - v(xref.a)) / (v(xref.bi) - v(xref.a))", "let tdb = db(t)",
                      "let tph = 180 / pi * cph(t)", "meas ac t0 find tdb at=1", "meas ac fu when tdb=0 cross=1",
                      "meas ac ph find tph when tdb=0 cross=1", "let pm = 180 + ph",
                      "echo \"t0_db = $&t0\"", "echo \"fu_hz = $&fu\"", "echo \"pm_deg = $&pm\"", ".endc"])


def ac_netlist(tmp: Path) -> Path:
    text = (ROOT / "blocks" / "ref" / "ref.spice").read_text()
    text, n = re.subn(r"^(XNI1 o1) b ", r"\1 bi ", text, flags=re.M)
    if n != 1:
        raise SystemExit("op_points: the netlist's XNI1 is not where the probe expects it")
    text = text.replace("\n.ends", "\nvinj bi b dc 0 ac 1\n.ends", 1)
    out = tmp / "ref_ac.spice"
    out.write_text(text)
    return out


def point(corner: str, temp: int, tmp: Path, netlist: Path, acnet: Path) -> tuple:
    name = f"{corner}_{temp}"
    op = run(deck(corner, temp, netlist, op_body(), f"ref op {name}"), tmp, f"op_{name}")
    tr = run(deck(corner, temp, netlist, trim_body(), f"ref trim {name}"), tmp, f"trim_{name}")
    ac = run(deck(corner, temp, acnet, ac_body(), f"ref loop {name}"), tmp, f"ac_{name}")
    return (corner, temp), op, tr, ac


def need(d: dict, k: str, where: str) -> float:
    if k not in d:
        raise SystemExit(f"op_points: {where}: ngspice printed no {k}")
    return d[k]


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=1, help="decks run side by side (each ngspice on one thread)")
    a = ap.parse_args()
    with tempfile.TemporaryDirectory(prefix="ref-op-") as t:
        tmp = Path(t)
        net, acn = probe_netlist(tmp), ac_netlist(tmp)
        with cf.ThreadPoolExecutor(a.j) as ex:
            res = list(ex.map(lambda p: point(p[0], p[1], tmp, net, acn), POINTS))
    rows = {p: (op, tr, ac) for p, op, tr, ac in res}
    w = sys.stdout.write
    w("Table A. Core at the mid code (code 16), outputs at mid-range. V_BE(Q1) = V(a), V_BE(QN) = V(c).\n\n")
    w("| corner | T (C) | V_BE(Q1) (V) | V_BE(QN) (V) | Delta V_BE (mV) | I_core (uA) | I_PTAT = I(R1) (uA) | "
      "I_CTAT = I(R2a) (uA) | PTAT share | Iref (uA) |\n|---|---|---|---|---|---|---|---|---|---|\n")
    for (c, t), (op, tr, ac) in rows.items():
        g = lambda k: need(op, k, f"{c} {t}")  # noqa: E731
        w(f"| {c} | {t} | {g('n_a'):.4f} | {g('n_c'):.4f} | {(g('n_a') - g('n_c')) * 1e3:.2f} | "
          f"{g('xp1_ids') * 1e6:.3f} | {g('iptat') * 1e6:.3f} | {g('ictat') * 1e6:.3f} | "
          f"{g('iptat') / g('xp1_ids') * 100:.1f} % | {g('iref') * 1e6:.3f} |\n")
    w("\nTable B. Op-amp and core loop. Offset = V(a) - V(b); tail margin = V(ot) - V_dsat(XNT) - V(nt); loop "
      "gain T0 at 1 Hz, unity-gain frequency f_u and phase margin PM (loop broken at XNI1's gate).\n\n")
    w("| corner | T (C) | V(a) - V(b) (mV) | input CM (V) | V(vgp) (V) | V(ot) (V) | T0 (dB) | f_u (kHz) | PM (deg) |\n"
      "|---|---|---|---|---|---|---|---|---|\n")
    for (c, t), (op, tr, ac) in rows.items():
        g = lambda k: need(op, k, f"{c} {t}")  # noqa: E731
        h = lambda k: need(ac, k, f"{c} {t} ac")  # noqa: E731
        w(f"| {c} | {t} | {(g('n_a') - g('n_b')) * 1e3:+.3f} | {g('n_a'):.3f} | {g('n_vgp'):.3f} | {g('n_ot'):.3f} | "
          f"{h('t0_db'):.1f} | {h('fu_hz') / 1e3:.0f} | {h('pm_deg'):.1f} |\n")
    w("\nTable C. Headroom: |V_DS| - V_dsat (PSP's vdss) in mV of the stacked devices, at the corner's 1.2 V, "
      "outputs at mid-range.\n\n")
    devs = ("XP1", "XP1C", "XPF", "XPFC", "XNS", "XNSC", "XNF", "XNFC", "XPO", "XPOC", "XPR1", "XPR1C", "XNI1", "XNT")
    w("| corner | T (C) | " + " | ".join(devs) + " |\n|---|---|" + "---|" * len(devs) + "\n")
    for (c, t), (op, tr, ac) in rows.items():
        g = lambda k: need(op, k, f"{c} {t}")  # noqa: E731
        w(f"| {c} | {t} | " + " | ".join(f"{(abs(g(d.lower() + '_vds')) - abs(g(d.lower() + '_vdss'))) * 1e3:+.0f}"
                                         for d in devs) + " |\n")
    w("\nTable D. Trim: Iref at codes 0, 13 (G = 1 by design: the summed legs equal the core leg), 16 and 31; "
      "G = Iref(code) / Iref(13); step = (Iref(31) - Iref(0)) / 31.\n\n")
    w("| corner | T (C) | Iref(0) (uA) | Iref(13) | Iref(16) | Iref(31) | G(0) | G(31) | step (% of 10 uA) |\n"
      "|---|---|---|---|---|---|---|---|---|\n")
    for (c, t), (op, tr, ac) in rows.items():
        g = lambda k: need(tr, k, f"{c} {t} trim")  # noqa: E731
        i0, i13, i16, i31 = (g(f"iref_{k}") * 1e6 for k in (0, 13, 16, 31))
        w(f"| {c} | {t} | {i0:.3f} | {i13:.3f} | {i16:.3f} | {i31:.3f} | {i0 / i13:.4f} | {i31 / i13:.4f} | "
          f"{(i31 - i0) / 31 / 10 * 100:.3f} |\n")
    w("\nTable E. Supply current by branch (uA) at the mid code, outputs at mid-range: the core's two legs, the trim "
      "mirror (fixed leg and the five legs, to s or dmp), the fold leg, the three outputs, the op-amp's tail, the "
      "dump follower's tail, the bias legs (vbn, vcp, vcp2, vcn) and the start-up (QS's sensing leg and its "
      "mirror); the total is ngspice's supply current.\n\n")
    w("| corner | T (C) | core | trim | fold | outputs | op-amp | dump | bias | start-up | total |\n"
      "|---|---|---|---|---|---|---|---|---|---|---|\n")
    for (c, t), (op, tr, ac) in rows.items():
        g = lambda k: abs(need(op, k, f"{c} {t}")) * 1e6  # noqa: E731
        trim = g("xpf_ids") + sum(g(f"xpt{k}_ids") for k in range(5))
        bias = g("xpb_ids") + g("xncb_ids") + g("xncb2_ids") + g("xpcn_ids")
        out = g("iref") + g("iref2") + g("iref4")
        w(f"| {c} | {t} | {2 * g('xp1_ids'):.2f} | {trim:.2f} | {g('xnf_ids'):.2f} | {out:.2f} | {g('xnt_ids'):.2f} | "
          f"{g('xdt_ids'):.2f} | {bias:.2f} | {g('xpsd_ids') + g('xpsm_ids'):.2f} | {g('idd'):.2f} |\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
