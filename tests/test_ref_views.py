"""ref's committed views are what their generators make: the schematic and symbol from blocks/ref/ref_sch.py's
device table, byte for byte, and the netlist from xschem's netlist of the schematic (design review DR7), which
signoff's [[rebuilt]] also holds in every sign-off run. A garbled device table is refused by the generator."""

import importlib.util
import shutil
from pathlib import Path

import pytest

from hoard_bias import xschem
from hoard_bias.errors import HoardError

REF = Path("blocks/ref")


def generator():
    spec = importlib.util.spec_from_file_location("ref_sch", REF / "ref_sch.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_schematic_and_symbol_are_the_generators():
    g = generator()
    g.check()
    assert (REF / "ref.sch").read_text() == g.schematic()
    assert (REF / "ref.sym").read_text() == g.symbol()


def test_a_repeated_instance_is_refused():
    g = generator()
    first = next(d for grp in g.TABLE for d in grp.devices if d is not g.ROW)
    g.TABLE[0].devices.append(first)
    with pytest.raises(SystemExit, match="twice in the table"):
        g.check()


@pytest.mark.skipif(shutil.which("xschem") is None, reason="no xschem: the netlist is held by signoff's [[rebuilt]]")
def test_netlist_is_xschems_netlist_of_the_schematic(tmp_path):
    committed = (REF / "ref.spice").read_text()
    body = xschem.netlist(REF / "ref.sch", "ref")
    head = xschem.HEADER.format(sch="blocks/ref/ref.sch", cell="ref", command=xschem.COMMAND)
    assert committed == head + body
    assert committed.splitlines()[4] == ".subckt ref iref iref2 iref4 trim0 trim1 trim2 trim3 trim4 vdd vss"
    # every HBT's thermal node (5th pin of npn13G2_5t) at vss: no self-heating (design notes, section 10)
    q = [ln.split() for ln in committed.splitlines() if ln.startswith("XQ")]
    assert len(q) == 76 and all(w[5] == "vss" and w[6] == "npn13G2_5t" for w in q)


def test_xschem_cli_refuses_a_missing_schematic(tmp_path, capsys):
    assert xschem.main([str(tmp_path / "none.sch"), "ref"]) != 0
    assert xschem.main(["only-one-argument"]) == 2
