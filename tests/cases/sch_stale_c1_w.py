"""Schematic fault (xschem/gyrator_core.sch itself, not its netlist): C1 drawn 0.05 um narrower
than design/gyrator_core.yaml says (W = sqrt(c1/2e-15) - 0.2 instead of - 0.15), i.e. a committed
schematic that is stale against the yaml.  `make netlist` (xschem/gen_gyrator_core.py make_netlists)
must refuse it and write no netlist."""
from __future__ import annotations

from _netlist_faults import sub_once  # type: ignore  # noqa: E402


def plant(sch_text: str) -> str:
    return sub_once(sch_text, r"(\{name=C1 model=cap_mim_m3_1 W=\"'sqrt\(c1/2e-15\))-0\.15'\"",
                    r"\1-0.2'\"")
