"""Schematic fault (xschem/gyrator_core_active.sch itself): M7 drawn 1 um wider than
design/gyrator_core.yaml says, i.e. a committed active schematic that is stale against the yaml.
`make netlist` (xschem/gen_gyrator_core.py make_netlists) must refuse it and write none of the four
netlists (gyrator_core's and gyrator_core_active's)."""
from __future__ import annotations

from _netlist_faults import sub_once  # type: ignore  # noqa: E402


def plant(sch_text: str) -> str:
    return sub_once(sch_text, r"(\{name=M7\nL=\S+\nW=)480\n", r"\g<1>481\n")
