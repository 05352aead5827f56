"""Wrapper input fault (tests/test_postlayout.py): the stand-in extraction of gyrator_core_active
whose .subckt does not list c2s as a port (a layout whose c2s pin label is missing: the net is then
internal to the extracted cell).  pgflow/postlayout.py wrap() must refuse it (an expected pin
missing) and write nothing."""
from __future__ import annotations

from postlayout_standin import ORDER, build  # type: ignore  # noqa: E402


def plant(active_sim_text: str) -> str:
    text = build(active_sim_text)
    old = f".subckt gyrator_core_active {' '.join(ORDER)}"
    if text.count(old) != 1:
        raise RuntimeError("stand-in .subckt line not found once")
    return text.replace(old, f".subckt gyrator_core_active {' '.join(p for p in ORDER if p != 'c2s')}")
