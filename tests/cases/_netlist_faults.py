"""Shared bits of the gyrator_core schematic-netlist fault cases (not a cell).

Each netlist_fault_*.py plants ONE text fault in a finished xschem netlist of gyrator_core
(tests/test_gyrator_core_schematic.py hands it the fresh netlist of the variant its VARIANT names,
"lvs" unless it says "sim"); the generator's own checker (xschem/gen_gyrator_core.py check_netlist)
must report it.  Each netlist_ok_*.py rewrites the netlist inside the checker's tolerance: the
checker must pass it.  A fault whose anchor text is not found exactly once raises, so a renamed net
cannot turn a case into a silent no-op.
"""
from __future__ import annotations

import re


def replace_once(text: str, old: str, new: str) -> str:
    n = text.count(old)
    if n != 1:
        raise RuntimeError(f"fault anchor {old!r} found {n} times (want exactly 1)")
    return text.replace(old, new)


def sub_once(text: str, pattern: str, repl) -> str:
    out, n = re.subn(pattern, repl, text, flags=re.M)
    if n != 1:
        raise RuntimeError(f"fault pattern {pattern!r} matched {n} times (want exactly 1)")
    return out
