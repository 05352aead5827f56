"""Wrapper input fault (tests/test_postlayout.py): the stand-in extraction of gyrator_core_active
with one more port, VSUBS (what Magic adds when the substrate is not tied to a labelled net).  The
wrapper knows no net to connect it to: pgflow/postlayout.py wrap() must refuse it, not guess."""
from __future__ import annotations

from postlayout_standin import ORDER, build  # type: ignore  # noqa: E402


def plant(active_sim_text: str) -> str:
    text = build(active_sim_text)
    old = f".subckt gyrator_core_active {' '.join(ORDER)}"
    if text.count(old) != 1:
        raise RuntimeError("stand-in .subckt line not found once")
    return text.replace(old, old + " VSUBS")
