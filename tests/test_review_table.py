"""doc/design_review.rst, the project's one review table: parsed with docutils (a warning stops the parse), its
rows in order with their six cells, each severity and state one the table defines, and every pending key that
a state names a row of signoff/pending, so the table and the list of unmet items can't drift apart."""

from __future__ import annotations

import re
from pathlib import Path

import pytest
from docutils import nodes
from docutils.core import publish_doctree
from docutils.utils import SystemMessage

ROOT = Path(__file__).resolve().parents[1]
HEADER = ["id", "severity", "failing case", "fix, or why none", "covered by", "state"]
IDS = ([f"DR{i}" for i in range(1, 29)] + [f"R2-{i}" for i in range(1, 6)] + [f"C{i}" for i in range(1, 6)])
SEVERITIES = {"high", "medium", "low"}
STATES = ("fixed", "held", "listed in pending", "not built")
KEY = re.compile(r"\b(?:plan|si_cell|ref):[A-Za-z0-9_:]+")


def table_rows(text: str) -> list[list[str]]:
    """The rows of the file's one table, each a list of its cells' texts; a docutils warning, a second table or
    a row of another length is an error."""
    tree = publish_doctree(text, settings_overrides={"halt_level": 2, "report_level": 5})
    tables = list(tree.findall(nodes.table))
    if len(tables) != 1:
        raise ValueError(f"{len(tables)} tables, not one")
    rows = [[" ".join(e.astext().split()) for e in row.findall(nodes.entry)] for row in tables[0].findall(nodes.row)]
    if rows[0] != HEADER:
        raise ValueError(f"header {rows[0]}")
    for r in rows[1:]:
        if len(r) != len(HEADER):
            raise ValueError(f"row {r[:1]} has {len(r)} cells")
    return rows[1:]


def pending_keys() -> set[str]:
    return {ln.split()[0] for ln in (ROOT / "signoff/pending").read_text().splitlines()
            if ln.strip() and not ln.startswith("#")}


def state_problems(rows: list[list[str]], keys: set[str]) -> list[str]:
    """What is wrong with the rows' severities and states: an unknown severity or state, a pending key that
    signoff/pending does not hold, a row listed in pending or not built that names no key."""
    out = []
    for rid, severity, *_, state in rows:
        if severity not in SEVERITIES:
            out.append(f"{rid}: severity {severity!r}")
        if not state.startswith(STATES):
            out.append(f"{rid}: state {state!r}")
        named = KEY.findall(state)
        out += [f"{rid}: {k} is not in signoff/pending" for k in named if k not in keys]
        if ("not built" in state or "listed in pending" in state) and not named:
            out.append(f"{rid}: {state!r} names no pending key")
    return out


def test_the_table_has_every_finding_in_order_and_its_states_name_rows_of_pending():
    rows = table_rows((ROOT / "doc/design_review.rst").read_text())
    assert [r[0] for r in rows] == IDS
    assert state_problems(rows, pending_keys()) == []
    assert not (ROOT / "docs/review.md").exists()


TABLE = """\
.. list-table::
   :header-rows: 1

   * - id
     - severity
     - failing case
     - fix, or why none
     - covered by
     - state
   * - DR1
     - high
     - a case
     - a fix
     - a test
{last}
"""


@pytest.mark.parametrize("text, why", [
    (TABLE.format(last=""), "row 2 does not contain the same number of items"),          # a cell missing
    (TABLE.format(last="     - fixed\n   * - DR2"), "row 3 does not contain the same number"),  # a row of one cell
    (TABLE.format(last="     - fixed\n  * - DR2\n"), "unexpected unindent"),              # a garbled indent
    (TABLE.format(last="     - fixed").replace("     - state", "     - status"), "header"),
    (TABLE.format(last="     - fixed") + "\n" + TABLE.format(last="     - fixed"), "2 tables, not one"),
    ("no table here\n", "0 tables, not one"),
])
def test_a_garbled_table_fails(text, why):
    with pytest.raises((ValueError, SystemMessage), match=why):
        table_rows(text)


@pytest.mark.parametrize("severity, state, problem", [
    ("high", "fixed", None),
    ("severe", "fixed", "DR1: severity 'severe'"),
    ("high", "done", "DR1: state 'done'"),
    ("high", "not built (plan:cell:nokit)", "DR1: plan:cell:nokit is not in signoff/pending"),
    ("high", "not built (plan:cell:ref)", None),
    ("high", "not built", "DR1: 'not built' names no pending key"),
    ("low", "listed in pending (si_cell:spec:supply_step)", None),
])
def test_each_state_is_held_against_pending(severity, state, problem):
    rows = table_rows(TABLE.format(last=f"     - {state}").replace("     - high", f"     - {severity}", 1))
    got = state_problems(rows, {"plan:cell:ref", "si_cell:spec:supply_step"})
    assert got == ([] if problem is None else [problem])
