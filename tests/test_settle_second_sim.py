"""The settle bench's figure against a second measurement of the same run (typ, 27 C, the schematic), for
both cells the bench reads: the cell under test and the load cell.

signoff runs the settle bench on the extracted netlist, where devices are renumbered, so the bench reads the
memory gate V(G) and turns its error into a current with the memory's own gm (hoard_bias/measure.py). On the
schematic M1's drain current can be read directly. This test runs the bench's own deck once on the schematic,
with M1's drain current saved as well, and holds the V(G) figure to the drain-current figure, each step
within 5 %: enough to catch a factor of 2 in the band, a swapped step or a wrong final value. It uses the
simulator accuracy of signoff/si_cell.toml's [spice] options (reltol = 1e-5).
"""

from pathlib import Path

import pytest
from si_cell_deck import copy_includes, run_typ_deck

from hoard_bias import measure as m

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "blocks" / "si_cell" / "benches"
ID = {"dut": "@n.xdut.xm1.nsg13_lv_nmos[ids]", "load": "@n.xload.xm1.nsg13_lv_nmos[ids]"}
# where each step's start and final value are read: 2 ns before S1 opens in the periods the bench names
READS = {("dut", "up"): (1.472e-6, 3.472e-6), ("dut", "down"): (3.472e-6, 5.472e-6),
         ("load", "down"): (1.973e-6, 3.973e-6), ("load", "up"): (3.973e-6, 5.973e-6)}


def test_settle_from_gate_voltage_matches_the_drain_current(tmp_path):
    copy_includes(BENCHES / "settle.sp", tmp_path)
    body = (BENCHES / "settle.sp").read_text().splitlines()[1:]        # the deck without its title
    deck = []
    for ln in body:
        if ln.startswith("save v(xdut.g)"):
            ln = f"{ln} {ID['dut']} {ID['load']}"
        if ln.startswith("wrdata settle_vg_load.txt"):
            deck.append(ln)
            deck.append(f"wrdata settle_id.txt {ID['dut']}")
            ln = f"wrdata settle_id_load.txt {ID['load']}"
        deck.append(ln)
    run = run_typ_deck(tmp_path, "settle bench, typ 27 C, schematic, with M1's drain current saved", deck)
    assert run.returncode == 0, run.stderr[-2000:]

    steps = m.read_steps(str(tmp_path / "run.log"))
    assert set(steps) == set(READS)
    for cell, vg_file, id_file in (("dut", "settle_vg.txt", "settle_id.txt"),
                                   ("load", "settle_vg_load.txt", "settle_id_load.txt")):
        t, vg = m.read_waveform(str(tmp_path / vg_file))
        ti, i_d = m.read_waveform(str(tmp_path / id_file))

        def at(x):                                   # drain current at time x, linear between samples
            k = next(k for k, tk in enumerate(ti) if tk >= x)
            return i_d[k - 1] + (i_d[k] - i_d[k - 1]) * (x - ti[k - 1]) / (ti[k] - ti[k - 1])

        # the same steps read in current: start, final and a 1 uA calibration that makes gm = 1, so the
        # band is 10 nA of drain current
        for d in ("up", "down"):
            s = steps[(cell, d)]
            start, final = (at(x) for x in READS[(cell, d)])
            by_vg = m.settle_time(t, vg, s)
            direct = m.Step(s.t0, s.tend, start, final, final - 1e-6 * (1 if final > start else -1), 1e-6)
            by_id = m.settle_time(ti, i_d, direct)
            print(f"{cell} {d}: from V(G) {by_vg.settle_s * 1e9:.1f} ns, "
                  f"from the drain current {by_id.settle_s * 1e9:.1f} ns")
            assert by_vg.why == by_id.why == "settled", (cell, d, by_vg, by_id)
            assert by_vg.settle_s == pytest.approx(by_id.settle_s, rel=0.05), (cell, d, by_vg, by_id)
            assert 100e-9 < by_id.settle_s < 400e-9          # the Miller turn-off at 160 ns is inside it
